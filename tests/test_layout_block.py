"""The twin register file's 16x8 array layout: DRC clean in both tools, flat LVS against 16x8 twin_cell
instances, pins on the boundary, and a read-stack gate opened in one cell caught by LVS."""
import shutil

import pytest

from latchmargin import BUILD
from latchmargin.layout import drc, twin_rf

pytestmark = pytest.mark.skipif(shutil.which("magic") is None or shutil.which("netgen") is None,
                                reason="magic/netgen not on PATH")
ROWS, COLS = twin_rf.ROWS, twin_rf.COLS


@pytest.fixture(scope="module")
def array():
    d = BUILD / "test_layout_block" / "array"
    return twin_rf.build(d, ROWS, COLS), d


def test_array_pins_and_pitch(array):
    lay, _ = array
    assert lay.pins == twin_rf.pins(ROWS, COLS) and len(lay.pins) == 6 * ROWS + 6 * COLS + 2
    g = twin_rf.cell_geometry(twin_rf.cells.nominal())
    w, h = g["w"], g["h"]
    assert lay.pitch_um == pytest.approx((COLS * w, ROWS * h))
    # every port label of the top cell sits on the boundary: row lines at the left edge, bitlines at the top
    x0, top = -twin_rf.LEFT, ROWS * h + twin_rf.TOP
    lines = lay.mag.read_text().splitlines()
    labels = {l.split()[-1]: [float(v) for v in l.split()[2:6]] for l in lines if l.startswith("flabel")
              or l.startswith("rlabel")}
    mag = next((l.split() for l in lines if l.startswith("magscale")), ["magscale", "1", "1"])
    scale = 0.01 * float(mag[1]) / float(mag[2])          # Magic internal units -> um
    for pin in lay.pins:
        if pin == "VSS":
            continue                      # on the strap's bottom end, inside the left margin
        x1, y1, x2, y2 = (v * scale for v in labels[pin])
        assert x1 == pytest.approx(x0, abs=0.01) or y2 == pytest.approx(top, abs=0.01), (pin, x1, y2)


def test_array_magic_drc_full_clean(array):
    r = drc.magic_drc(array[0])
    assert r.ok, r.evidence


@pytest.mark.skipif(shutil.which("klayout") is None, reason="klayout not on PATH")
def test_array_klayout_feol_beol_clean(array):
    r = drc.klayout_drc(array[0])
    assert r.ok, r.evidence


def test_array_lvs_flat_matches(array):
    lay, d = array
    r = twin_rf.lvs_flat(lay, twin_rf.array_netlist(d, ROWS, COLS))
    assert r.ok, r.line


def test_read_gate_open_in_one_cell_fails_lvs():
    d = BUILD / "test_layout_block" / "read_gate_open"
    lay = twin_rf.build(d, ROWS, COLS, fault=("read_gate_open", 5, 3))
    r = twin_rf.lvs_flat(lay, twin_rf.array_netlist(d, ROWS, COLS))
    assert not r.ok
    assert any("badnets" in e or "nets" in e for e in r.evidence), r.line


def test_unknown_fault_is_an_error(tmp_path):
    with pytest.raises(ValueError):
        twin_rf.build(tmp_path, 2, 2, fault=("no_such_fault", 0, 0))


# ---- periphery drawn by us: the block netlist's driver chains, DRC clean and LVS-matched one by one
CHAINS = {"rwl_driver": "rwl_stages", "wwl_driver": "wwl_stages", "xfer_driver": "xfer_stages",
          "wbl_driver": "wd_stages"}


@pytest.fixture(scope="module")
def block_spice():
    from latchmargin.benches import pattern
    d = BUILD / "test_layout_block" / "periphery"
    d.mkdir(parents=True, exist_ok=True)
    path = d / "twin_rf_block.spice"
    path.write_text(pattern.block_netlist(ROWS, COLS, wires_on=False))
    return path, pattern.block_params(ROWS, COLS, wires_on=False)["blk"]


@pytest.mark.parametrize("name", sorted(CHAINS))
def test_driver_chain_drc_and_lvs(name, block_spice):
    from latchmargin.layout import lvs, periphery
    path, blk = block_spice
    lay = periphery.build_chain(path.parent / name, blk[CHAINS[name]], name)
    for r in (drc.magic_drc(lay), drc.klayout_drc(lay) if shutil.which("klayout") else None):
        assert r is None or r.ok, r.evidence
    v = lvs.lvs(lay, path, name)
    assert v.ok, v.line
