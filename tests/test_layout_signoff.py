"""Layout sign-off tools (DRC x2, LVS, extraction, peers) on our Tcl inverter, then on the real cells.

Every planted fault goes through signoff.check_fault, the same code `latchmargin layout` runs."""
import math
import sys
from pathlib import Path

import pytest

from latchmargin import BUILD, rel
from latchmargin.layout import drc, extract, lvs, peers, signoff

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import inverter_layout as inv  # noqa: E402

OUT = BUILD / "test_layout"
PINS = ["A", "Y", "VDD", "VSS"]


@pytest.fixture(scope="module")
def clean():
    return inv.build(OUT / "inv_clean")


@pytest.fixture(scope="module")
def inv_schematic():
    return inv.schematic(OUT)


def test_clean_inverter_passes_both_drcs_and_lvs(clean, inv_schematic):
    m, k = drc.magic_drc(clean), drc.klayout_drc(clean)
    assert m.ok and m.total == 0, m.evidence
    assert k.ok and k.categories_run > 100, k.evidence
    r = lvs.lvs(clean, inv_schematic, "inv")
    assert r.ok, r.line


def test_klayout_with_feol_beol_off_is_a_failure(clean):
    k = drc.klayout_drc(clean, workdir=OUT / "inv_clean" / "drc_off", feol=False, beol=False)
    assert k.categories_run == 0 and k.total == 0
    assert not k.ok and "0 rule categories" in k.evidence


@pytest.fixture(scope="module")
def inv_baseline(inv_schematic):
    return signoff.baseline(inv.build, inv_schematic, "inv", OUT / "inv_baseline")


def test_fault_on_a_dirty_design_is_not_caught(inv_schematic):
    # if the clean design already fails LVS, an LVS "catch" proves nothing
    row = signoff.check_fault(inv.build, "short", inv_schematic, "inv", OUT / "inv_short_dirty",
                              clean={"magic": True, "klayout": True, "lvs": False})
    assert not row.caught and "already fails lvs" in row.evidence


@pytest.mark.parametrize("fault", list(signoff.EXPECT))
def test_inverter_fault_is_caught(fault, inv_schematic, inv_baseline):
    assert all(inv_baseline.values()), inv_baseline
    row = signoff.check_fault(inv.build, fault, inv_schematic, "inv", OUT / f"inv_{fault}", inv_baseline)
    assert row.caught, row.evidence
    want = {"poly_spacing": ["magic drc(full): ", "poly.2", "klayout sky130A_mr: "],
            "no_well_tap": ["LVS: ", "nwell.4"], "missized": ["property error", '"0.55"'],
            "short": ["pins differ"], "open": ["nets 5 (layout) vs 4"], "read_gate_open": ["badnets"]}[fault]
    for w in want:
        assert w in row.evidence, row.evidence


def test_poly_spacing_is_not_an_lvs_error(inv_schematic):
    # LVS must judge connectivity, not flag everything: a stray poly changes no net
    lay = inv.build(OUT / "inv_poly_lvs", fault="poly_spacing")
    assert lvs.lvs(lay, inv_schematic, "inv").ok


def test_netgen_unique_match_with_property_difference_fails():
    text = "Final result: Circuits match uniquely.\n"
    clean = [{"name": ["c", "c"], "devices": [[["n", 1]], [["n", 1]]], "nets": [4, 4], "badnets": [],
              "badelements": [], "properties": [], "pins": [["A", "B"], ["B", "A"]]}]
    assert lvs.verdict(text, clean).ok
    prop = [dict(clean[0], properties=[[["n:1", [["w", "0.5"]]], ["n:1", [["w", "0.42"]]]]])]
    assert not lvs.verdict(text, prop).ok
    assert not lvs.verdict(text + "Property errors were found.\n", clean).ok
    assert not lvs.verdict("Final result: Netlists do not match.\n", clean).ok
    assert not lvs.verdict(text, [dict(clean[0], nets=[5, 4])]).ok


@pytest.mark.parametrize("mode", ["c", "rc"])
def test_extracted_inverter_simulates(clean, mode):
    path = extract.extract(clean, mode, pins=["Y", "A", "VSS", "VDD"])   # re-ordered to these pins
    text = path.read_text()
    assert extract.subckt_pins(text, "inv") == ["Y", "A", "VSS", "VDD"]
    assert any(line.startswith("C") for line in text.splitlines())
    if mode == "rc":
        assert any(line.startswith("R") for line in text.splitlines())
    idd = extract.simulate(path, "inv", ["Y", "A", "VSS", "VDD"])
    assert math.isfinite(idd) and idd > 1e-6   # A=0, Y held at 0: the pfet conducts


def test_peers_read_from_pdk_lef():
    got = {p.macro: p for p in peers.peers()}
    assert set(got) == set(peers.PEERS)
    assert got["sky130_fd_sc_hd__dfxtp_1"].y_um == pytest.approx(2.72)
    assert all(p.lef.exists() and p.area_per_bit > 1 for p in got.values())


# ---- the real cells ---------------------------------------------------------------------------------

def _build(cell):
    build = signoff.generator(cell)
    assert build is not None, f"latchmargin.layout.{cell} (the cell generator) is missing"
    return build


def _thin_cell_signoff(cell: str, area_name: str, limit: float):
    """A tapless thin cell signed off as one cell over its strap: both DRCs alone and tiled, LVS, C and R+C
    extraction, the strap spacing, its area and its layout view; the report names its pitch and netlist."""
    s = signoff.signoff_cell(cell, _build(cell), OUT / cell)
    assert s.magic.ok, s.magic.evidence
    assert s.klayout.ok, s.klayout.evidence
    assert s.lvs.ok, s.lvs.line
    assert s.tile_magic is not None and s.tile_magic.ok, s.tile_magic and s.tile_magic.evidence
    assert s.tile_klayout is not None and s.tile_klayout.ok, s.tile_klayout and s.tile_klayout.evidence
    assert s.pex is not None, s.pex_note
    assert s.pex_rc is not None and "\nR" in s.pex_rc.read_text(), s.pex_note   # R+C: resistors in it
    # the strap every N rows: N rows over one strap (taps on one side) clean, N + 2 fail the latch-up rule
    assert s.strap_rows is not None and s.strap_rows.ok, s.strap_rows and s.strap_rows.evidence
    assert s.strap_rows_past is not None and {"LU.2", "LU.3"} <= set(s.strap_rows_past.errors), \
        s.strap_rows_past.evidence
    assert s.ok
    figs = {f.figure: f.value for f in signoff.cell_figures(s, area_name)}
    w, h = s.layout.pitch_um
    assert figs[area_name] == round(w * h, 6) <= limit
    assert figs[f"{area_name}_with_strap"] == pytest.approx(w * (h + s.layout.strap.pitch_um[1] /
                                                                    s.layout.strap_every))
    assert figs["layout_view_errors"] == 0
    # the report goes to its own file and leaves the extracted netlists as they were
    rc_text = s.pex_rc.read_text()
    md = OUT / f"{cell}_report" / "layout.md"
    signoff.report([s], {}, [], md)
    text = md.read_text()
    assert f"| {cell} (ours, logic rules) | {w:.3f} x {h:.3f} |" in text and f"`{rel(s.pex_rc)}`" in text
    assert s.pex_rc.read_text() == rc_text


def test_cell8t_signoff_clean():
    _thin_cell_signoff("cell8t", "area_8t", 9.0)


# Each cell's planted layout faults run in the CI's planted-fault stage (layout.signoff.faults over every
# signed-off cell, the same check_fault; tests/test_ci_signoff.py::test_every_planted_fault_caught), not here.
