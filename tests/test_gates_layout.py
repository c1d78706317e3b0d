"""Every pass/fail decision of the layout sign-off, tried just inside its limit (passes) and just past it
(fails): DRC counting and log parsing, DRC rules one grid step past on the real tools, LVS on real netgen
and the verdict's own rules, the planted-fault verdict, the area gate, the DRC rows, the block's idle
current window."""
import math
import sys
from pathlib import Path

import pytest

from latchmargin import BUILD, results, spec
from latchmargin.layout import Layout, block, drc, lvs, signoff

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import inverter_layout as inv  # noqa: E402

OUT = BUILD / "test_gates_layout"
STYLE = 'DRC style is now "drc(full)"\n'


# ---- DRC counting (drc.DrcResult.ok, drc.parse_magic_drc, drc.parse_lyrdb) ---------------------------

def test_drc_ok_only_at_zero_errors_with_a_rule_run():
    assert drc.DrcResult("t", {}, categories_run=1).ok
    assert not drc.DrcResult("t", {"poly.2": 1}, categories_run=1).ok
    assert not drc.DrcResult("t", {}, categories_run=0).ok        # nothing checked is no pass


def test_magic_log_one_error_line_is_one_error():
    r = drc.parse_magic_drc(STYLE + "LM_DRC 1 poly spacing < 0.21um (poly.2)\n" + drc.DONE, "x.log")
    assert r.errors == {"poly.2": 1} and r.total == 1 and not r.ok
    assert r.log == "x.log"


def test_magic_log_without_error_lines_is_clean():
    r = drc.parse_magic_drc(STYLE + drc.DONE)
    assert r.total == 0 and r.ok


@pytest.mark.parametrize("style", ["", 'DRC style is now "drc(fast)"\n'])
def test_magic_log_without_the_full_style_raises(style):
    # drc(fast) skips the tap and latch-up rules: its count must never be read as a drc(full) count
    with pytest.raises(drc.ToolError, match="drc\\(full\\)"):
        drc.parse_magic_drc(style + "LM_DRC 1 poly spacing < 0.21um (poly.2)\n" + drc.DONE)


def _lyrdb(path: Path, categories, items) -> Path:
    """A minimal KLayout report database: these categories, one item per entry of items."""
    cats = "".join(f"<category><name>{c}</name><description>{c}</description><categories/></category>"
                   for c in categories)
    its = "".join(f"<item><tags/><category>'{c}'</category><cell>inv</cell><values/></item>" for c in items)
    path.write_text(f'<?xml version="1.0" encoding="utf-8"?>\n<report-database><categories>{cats}</categories>'
                    f"<cells><cell><name>inv</name></cell></cells><items>{its}</items></report-database>\n")
    return path


@pytest.mark.parametrize("categories, items, ran, errors, ok", [
    (["poly.2", "poly_OFFGRID", "poly_angle"], ["poly.2"], 1, {"poly.2": 1}, False),   # one item: one error
    (["poly.2", "poly_OFFGRID", "poly_angle"], [], 1, {}, True),                       # a real rule ran: clean
    (["poly_OFFGRID", "poly_angle"], [], 0, {}, False),                                # only grid/angle: nothing ran
], ids=["one_item", "no_item_one_rule", "only_offgrid_angle"])
def test_lyrdb_counts_items_and_rules_run(tmp_path, categories, items, ran, errors, ok):
    got_ran, got_errors = drc.parse_lyrdb(_lyrdb(tmp_path / "x.lyrdb", categories, items))
    assert (got_ran, got_errors) == (ran, errors)
    assert drc.DrcResult("klayout", got_errors, categories_run=got_ran).ok is ok


# ---- one grid step past poly.2 on the real tools ----------------------------------------------------

@pytest.mark.parametrize("fault", ["poly_at_limit", "poly_one_step_close"])
def test_stray_poly_at_the_spacing_limit_is_clean_one_grid_step_closer_is_poly2(fault):
    """A stray poly exactly poly.2's 0.21 um from the gate: both tools clean; at 0.205 um both report
    poly.2 and nothing else."""
    lay = inv.build(OUT / f"inv_{fault}", fault=fault)
    m, k = drc.magic_drc(lay), drc.klayout_drc(lay)
    if fault == "poly_at_limit":
        assert m.ok and m.total == 0, m.evidence
        assert k.ok and k.total == 0 and k.categories_run > 100, k.evidence
    else:
        assert not m.ok and set(m.errors) == {"poly.2"}, m.evidence
        assert not k.ok and set(k.errors) == {"poly.2"}, k.evidence


# ---- LVS on real netgen: schematics one step off the inverter --------------------------------------

@pytest.fixture(scope="module")
def inv_layout():
    return inv.build(OUT / "inv_clean")


@pytest.mark.parametrize("variant, evidence", [
    ("clean", "Circuits match uniquely."),
    ("nfet_w_one_step", '"0.425"'),                         # W 0.42 vs 0.425: a property error
    ("split_net", "nets 4 (layout) vs 5 (schematic)"),      # one net more in the schematic
    ("pins_swapped", "pins differ"),                        # the layout's A drives the schematic's Y
])
def test_netgen_fails_a_schematic_one_step_off(inv_layout, variant, evidence):
    schem = inv.schematic(OUT / "lvs" / variant, variant)
    r = lvs.lvs(inv_layout, schem, "inv", workdir=OUT / "lvs" / variant)
    assert r.ok is (variant == "clean"), r.line
    assert evidence in r.line, r.line
    if variant == "nfet_w_one_step":
        assert "property error" in r.line, r.line


# ---- LVS verdict (lvs.verdict) on synthetic netgen output -------------------------------------------

MATCH = "Final result: Circuits match uniquely.\n"
NOMATCH = "Final result: Netlists do not match.\n"
NF, PF = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"


def clean_json():
    """netgen -json of the clean inverter, as netgen 1.5 writes it (device-class pin entries, then the cell)."""
    return [{"pins": [["1", "2", "3", "4"], ["1", "2", "3", "4"]]},
            {"pins": [["1", "2", "3", "4"], ["1", "2", "3", "4"]]},
            {"name": ["inv", "inv"], "devices": [[[PF, 1], [NF, 1]], [[PF, 1], [NF, 1]]], "nets": [4, 4],
             "badnets": [], "badelements": [], "pins": [["Y", "A", "VSS", "VDD"], ["Y", "A", "VSS", "VDD"]]}]


def with_cell(**kw):
    data = clean_json()
    data[-1].update(kw)
    return data


def test_verdict_clean_passes():
    r = lvs.verdict(MATCH, clean_json())
    assert r.ok, r.line


@pytest.mark.parametrize("change", [
    dict(badnets=[[["Y", []], ["(no matching net)", []]]]),
    dict(badelements=[[[NF, "1|3"], ["(no matching element)", ""]]]),
    dict(devices=[[[PF, 1], [NF, 1]], [[PF, 1], [NF, 2]]]),                 # one device more
    dict(nets=[4, 5]),                                                       # one net more
    dict(pins=[["Y", "A", "VSS", "VDD"], ["Y", "A", "VSS", "GND"]]),        # one pin name differs
], ids=["badnets", "badelements", "devices_by_one", "nets_by_one", "pins_by_one_name"])
def test_verdict_fails_one_difference(change):
    r = lvs.verdict(MATCH, with_cell(**change))
    assert not r.ok and r.evidence, r.line


def test_verdict_pins_in_another_order_pass():
    # netgen lists the matched pins in its own order: the same names in another order are no difference
    assert lvs.verdict(MATCH, with_cell(pins=[["Y", "A", "VSS", "VDD"], ["A", "Y", "VDD", "VSS"]])).ok


def test_verdict_judges_the_last_final_result():
    assert lvs.verdict(NOMATCH + "...\n" + MATCH, clean_json()).ok
    r = lvs.verdict(MATCH + "...\n" + NOMATCH, clean_json())
    assert not r.ok and "Netlists do not match." in r.line


@pytest.mark.parametrize("key", ["devices", "nets", "pins", "badnets", "badelements"])
def test_verdict_fails_json_missing_a_key_netgen_always_writes(key):
    data = clean_json()
    del data[-1][key]
    r = lvs.verdict(MATCH, data)
    assert not r.ok and f"'{key}' missing" in r.line, r.line


@pytest.mark.parametrize("key, value", [("devices", [[[PF, 1], [NF, 1]]]), ("nets", [4]),
                                        ("pins", [["Y", "A", "VSS", "VDD"]] * 3), ("nets", 4)])
def test_verdict_fails_json_entry_not_a_pair(key, value):
    r = lvs.verdict(MATCH, with_cell(**{key: value}))
    assert not r.ok and f"'{key}' missing or not a (layout, schematic) pair" in r.line, r.line


@pytest.mark.parametrize("data", [[], clean_json()[:2], ["inv"]], ids=["empty", "no_circuit", "not_object"])
def test_verdict_fails_json_without_a_compared_circuit(data):
    assert not lvs.verdict(MATCH, data).ok


# ---- planted-fault verdict (signoff.fault_verdict) ---------------------------------------------------

POLY = [("magic", r"^poly\.")]
BOTH = [("magic", r"^poly\."), ("klayout", r"^poly\.")]


def dr(**errors):
    return drc.DrcResult("t", errors, categories_run=1)


def test_fault_failing_its_check_on_a_clean_baseline_is_caught():
    caught, evidence = signoff.fault_verdict(POLY, {"magic": dr(**{"poly.2": 1})}, {"magic": True})
    assert caught and "poly.2 x1" in evidence


def test_fault_whose_clean_baseline_also_fails_is_not_caught():
    caught, evidence = signoff.fault_verdict(POLY, {"magic": dr(**{"poly.2": 1})}, {"magic": False})
    assert not caught and "already fails magic" in evidence


def test_drc_failing_on_another_rule_than_named_is_not_caught():
    caught, _ = signoff.fault_verdict(POLY, {"magic": dr(**{"licon.1": 1})}, {"magic": True})
    assert not caught


def test_one_of_two_named_checks_failing_is_not_caught():
    clean = {"magic": True, "klayout": True}
    assert not signoff.fault_verdict(BOTH, {"magic": dr(**{"poly.2": 1}), "klayout": dr()}, clean)[0]
    assert not signoff.fault_verdict(BOTH, {"magic": dr(), "klayout": dr(**{"poly.2": 2})}, clean)[0]
    assert signoff.fault_verdict(BOTH, {"magic": dr(**{"poly.2": 1}), "klayout": dr(**{"poly.2": 2})},
                                 clean)[0]


def test_lvs_failing_without_the_named_evidence_is_not_caught():
    checks = [("lvs", r"property error")]
    assert not signoff.fault_verdict(checks, {"lvs": lvs.LvsResult(False, ["inv: 1 badnets"])}, {"lvs": True})[0]
    assert signoff.fault_verdict(checks, {"lvs": lvs.LvsResult(False, ['inv: property error [..."0.55"...]'])},
                                 {"lvs": True})[0]


# ---- area gate (signoff.cell_figures -> results._row / results.write) ------------------------------

def signed(pitch, magic=None, klayout=None, cell="cell8t"):
    lay = Layout(cell, Path("x.mag"), Path("x.gds"), pitch, [])
    magic, klayout = magic or dr(), klayout or dr()
    return signoff.CellSignoff(cell, lay, magic, klayout, lvs.LvsResult(True), dr(), dr(), Path("x.spice"),
                               1e-12, 0.0)


@pytest.mark.parametrize("pitch, verdict", [
    ((2.0, 4.495), "PASS"),      # 8.99 um2: 0.01 inside
    ((2.0, 4.5), "PASS"),        # 9.00 um2: at the limit (the row is inclusive)
    ((2.0, 4.505), "FAIL"),      # 9.01 um2: 0.01 past
    ((1.0, 9.00004), "FAIL"),    # 9.00004 um2: rounded to 4 decimals it read 9.0 and passed
    ((2.5, 3.6), "PASS"),        # 9.000000000000002 in floats: exactly 9 um2 drawn, no float-noise miss
])
def test_area_8t_gate_just_inside_and_past(tmp_path, pitch, verdict):
    rows = spec.load()
    assert rows["area_8t"].limit == 9.0 and rows["area_8t"].sense == "max"
    fig = signoff.cell_figures(signed(pitch), "area_8t")[0]
    assert fig.figure == "area_8t" and fig.value == round(pitch[0] * pitch[1], 6)   # to 1e-6 um2 only
    assert results._row(fig, rows)["pass"] == verdict
    written = results.read_all(results.write("layout", [fig], rows, folder=tmp_path).parent)
    assert written[0]["pass"] == verdict and float(written[0]["value"]) == fig.value


def test_block_area_rows_are_unrounded():
    # the block has no area row; its figures must still be the measured area, not a rounded one
    lay = Layout("twin_rf", Path("x.mag"), Path("x.gds"), (30.005, 40.005), [])
    figs = {f.figure: f.value for f in block.figures(4, 4, lay, dr(), dr(), lvs.LvsResult(True),
                                                      lvs.LvsResult(False))}
    assert figs["area_block"] == 30.005 * 40.005 != round(30.005 * 40.005, 4)
    assert figs["area_per_bit"] == 30.005 * 40.005 / 32


# ---- DRC error rows: NaN when no rule ran (signoff.cell_figures, block.figures) ---------------------

@pytest.mark.parametrize("r, want", [(drc.DrcResult("t", {}, 1), 0.0), (drc.DrcResult("t", {"x": 1}, 1), 1.0),
                                     (drc.DrcResult("t", {}, 0), math.nan), (None, math.nan)],
                         ids=["clean", "one_error", "no_rule_ran", "no_result"])
def test_drc_error_rows_nan_when_nothing_was_checked(r, want):
    got = [drc.error_count(r)]
    if r is not None:   # both writers of the rows
        got.append({f.figure: f.value for f in signoff.cell_figures(signed((2.0, 4.5), klayout=r), "area_8t")}
                   ["drc_klayout_errors"])
        got += [f.value for f in block.figures(4, 4, Layout("twin_rf", Path("x"), Path("x"), (1, 1), []), r, r,
                                               lvs.LvsResult(True), lvs.LvsResult(False))
                if f.figure in ("drc_magic_errors", "drc_klayout_errors")]
    for g in got:
        assert (math.isnan(g) and math.isnan(want)) or g == want, got


# ---- block idle current window (block.idle_current_ok) -----------------------------------------------

MAX = block.IDLE_IDD_MAX


@pytest.mark.parametrize("idd, ok", [
    (-1e-12, False), (0.0, False), (1e-15, True),                 # the lower end: strictly above 0
    (MAX * (1 - 1e-9), True), (MAX, False), (MAX * (1 + 1e-9), False),   # the upper end: strictly below
    (math.nan, False),
])
def test_block_idle_current_window(idd, ok):
    assert block.idle_current_ok(idd) is ok


# ---- the strap spacing: set from the latch-up distance of the tech file -------------------------------

def _tech_with_lu(tmp_path, um):
    from latchmargin import tech
    text = tech.MAGIC_TECH.read_text()
    path = tmp_path / "sky130A.tech"
    path.write_text(text.replace("distance to P-tap must be < 15.0um (LU.2)", f"distance to P-tap must be < {um}um (LU.2)"))
    return path


@pytest.mark.parametrize("lu, rows", [(15.0, 12), (13.3, 12), (13.2, 10), (6.0, 4)])
def test_strap_every_follows_the_latch_up_distance(tmp_path, lu, rows):
    """N rows, the edge contact's overhang on both sides (2 x 0.145) and the tap band's spacing (0.27) within
    LU.2, N even: at the row pitch 1.06 um, 12 rows reach 12.72 + 0.29 + 0.27 = 13.28 um, so 12 rows under a
    13.3 um rule and 10 under 13.2 um (11, rounded down to even)."""
    from latchmargin.layout import cell8t
    assert cell8t.lu_distance_um(_tech_with_lu(tmp_path, lu)) == lu
    assert cell8t.strap_every(1.06, _tech_with_lu(tmp_path, lu)) == rows


def test_strap_every_without_the_rule_in_the_tech_file_raises(tmp_path):
    from latchmargin import tech
    from latchmargin.layout import cell8t
    path = tmp_path / "sky130A.tech"
    path.write_text(tech.MAGIC_TECH.read_text().replace("(LU.2)", "(LU.x)"))
    with pytest.raises(ValueError, match="LU.2"):
        cell8t.strap_every(1.06, path)


@pytest.mark.parametrize("lu, rows", [(15.23, 6), (15.225, 4), (15.0, 4)])
def test_twin_strap_every_counts_to_the_far_edge_of_the_tap_contacts(tmp_path, lu, rows):
    """The twin's strap spacing: N twin rows (2.40 um), the far row's edge-contact overhang (0.145) and the
    strap's tap contact out to its far edge (a 1.20 um strap, taps at 0.60: 0.60 + 0.085) within LU.2, N
    even: 6 rows reach 14.40 + 0.145 + 0.685 = 15.23 um, so 6 rows at a 15.23 um rule and 4 at 15.225 um
    (5, rounded down to even); the tech file's 15 um gives 4 (6 rows fail Magic's LU.2 there)."""
    from latchmargin.layout import twin_cell
    assert twin_cell.strap_every(2.4, 1.2, 0.6, _tech_with_lu(tmp_path, lu)) == rows
