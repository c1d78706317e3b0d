"""The twin register file block laid out whole (latchmargin/layout/block.py), in its 4x4 CI form: DRC clean
in both tools, flat LVS with properties and pins against pattern.block_netlist(4, 4), a read gate opened in
one cell caught by that LVS, and the extracted block (pins in order, devices as the schematic's, simulates).
The 16x8 sign-off is the `block` step. Also the driver chains one by one against the block netlist. The
block is drawn on the six-device twin, so its netlist is pattern's twin="twin6_cell" form (pattern.LAID_OUT)."""
import pytest

from latchmargin import BUILD, cells
from latchmargin.benches import pattern
from latchmargin.layout import block, drc, extract, periphery, twin_rf

ROWS, COLS = 4, 4


@pytest.fixture(scope="module")
def blk():
    return block.build(BUILD / "test_layout_block" / "block", ROWS, COLS)


def test_block_pins_on_the_boundary(blk):
    assert blk.name == "twin_rf" and blk.pins == pattern.pins(ROWS, COLS)
    lines = blk.mag.read_text().splitlines()
    mag = next((l.split() for l in lines if l.startswith("magscale")), ["magscale", "1", "1"])
    scale = 0.01 * float(mag[1]) / float(mag[2])
    labels = {l.split()[-1]: [float(v) * scale for v in l.split()[2:6]] for l in lines if l.startswith("rlabel")}
    assert sorted(labels) == sorted(blk.pins)
    xs = [v for r in labels.values() for v in (r[0], r[2])]
    ys = [v for r in labels.values() for v in (r[1], r[3])]
    x0, y0, y1 = min(xs), min(ys), max(ys)
    for pin, (a, b, c, d) in labels.items():      # each pin touches the left, bottom or top edge
        assert a == pytest.approx(x0, abs=0.01) or b == pytest.approx(y0, abs=0.01) \
            or d == pytest.approx(y1, abs=0.01), pin


def test_block_periphery_is_packed(blk):
    """The periphery pitch-matched and packed: left of the array (row drivers, buses, line reach) at most
    18.5 um, each file's column circuits at most 25.5 um tall (the first, unpacked layout: 30.3 and 33.0).
    25.5, not 25.0: the write-driver chain is sized by logical effort for its bitline's access-device load,
    and acc 0.64 -> 0.84 (sizes.yaml) grew it: 4x4 column circuits 25.19 um per file (16x8: 24.72 -> 25.20).
    18.5, not 18.0: the row drivers are sized by logical effort for their word lines' C as drawn (the twin
    cell's layout view, coupling included: 3.5-3.9x the isolated-wire C of the pre-layout model), which grew
    them: 4x4 left of the array 18.07 um."""
    g = twin_rf.cell_geometry(cells.nominal())
    left = blk.pitch_um[0] - COLS * g["w"]
    per_side = (blk.pitch_um[1] - ROWS * g["h"]) / 2
    assert 0 < left <= 18.5, left
    assert 0 < per_side <= 25.5, per_side


def test_block_magic_drc_full_clean(blk):
    r = drc.magic_drc(blk)
    assert r.ok, r.evidence


def test_block_klayout_feol_beol_clean(blk):
    r = drc.klayout_drc(blk)
    assert r.ok, r.evidence


def test_block_lvs_matches_block_netlist(blk):
    r = block.lvs_block(blk, ROWS, COLS)
    assert r.ok, r.line


def test_read_gate_open_fails_block_lvs():
    lay = block.build(BUILD / "test_layout_block" / "read_gate_open", ROWS, COLS, fault=("read_gate_open", 1, 2))
    r = block.lvs_block(lay, ROWS, COLS)
    assert not r.ok
    assert any("nets" in e for e in r.evidence), r.line


def test_extracted_block_pins_devices_and_op(tmp_path):
    path = block.extracted(ROWS, COLS, "c", out_dir=tmp_path)
    assert extract.subckt_pins(path.read_text(), "twin_rf") == pattern.pins(ROWS, COLS)
    got, want = block.device_counts(path, ROWS, COLS)
    assert got == want
    # idle (PC high): leakage only, tens of nA; the floating-bitline state (PC low) drew uA
    assert 0 < block.simulate_op(path, ROWS, COLS) < block.IDLE_IDD_MAX
    # the bound can fail: PC low leaves the read bitlines floating into the sense inverters' crowbar
    assert extract.simulate(path, "twin_rf", pattern.pins(ROWS, COLS)) > block.IDLE_IDD_MAX


def test_rc_extraction_puts_resistance_on_every_line_and_only_there(tmp_path):
    """R+C: every word, bit and transfer line is split by resistors; no other net is (supplies and cell
    internals keep C only)."""
    import re
    path = block.extracted(ROWS, COLS, "rc", out_dir=tmp_path)
    lines = block.line_nets(tmp_path / f"twin_rf_{ROWS}x{COLS}_c.spice")
    # per row: RWL and WWL of A and B, TA2B, TB2A; per column: RBL, WBL, WBLB of A and B
    assert len(lines) == 6 * ROWS + 6 * COLS
    res = re.findall(r"^R\S*\s+(\S+)\s+(\S+)\s", path.read_text(), re.M)
    on = {re.sub(r"\.(n|t)\d+$", "", n) for pair in res for n in pair}
    assert on == set(lines)
    got, want = block.device_counts(path, ROWS, COLS)
    assert got == want


def test_unknown_fault_is_an_error(tmp_path):
    with pytest.raises(ValueError):
        twin_rf.build(tmp_path, 2, 2, fault=("no_such_fault", 0, 0))


# ---- periphery drawn by us: the block netlist's driver chains, DRC clean and LVS-matched one by one
CHAINS = {"rwl_driver": "rwl_stages", "wwl_driver": "wwl_stages", "xfer_driver": "xfer_stages",
          "wbl_driver": "wd_stages"}


@pytest.fixture(scope="module")
def block_spice():
    d = BUILD / "test_layout_block" / "periphery"
    d.mkdir(parents=True, exist_ok=True)
    path = d / "twin_rf_block.spice"
    path.write_text(pattern.block_netlist(16, 8, wires_on=False, twin="twin6_cell"))
    return path, pattern.block_params(16, 8, wires_on=False, twin="twin6_cell")["blk"]


@pytest.mark.parametrize("name", sorted(CHAINS))
def test_driver_chain_drc_and_lvs(name, block_spice):
    from latchmargin.layout import lvs, periphery
    path, blk_ = block_spice
    lay = periphery.build_chain(path.parent / name, blk_[CHAINS[name]], name)
    for r in (drc.magic_drc(lay), drc.klayout_drc(lay)):
        assert r is None or r.ok, r.evidence
    v = lvs.lvs(lay, path, name)
    assert v.ok, v.line


def test_the_idle_op_starts_every_twin_cell_holding_data():
    """held_state: a .nodeset per storage node of every twin cell in an extracted block (Q low, QB high),
    so the op does not settle on the latch's metastable solution."""
    text = ("X1 arr/twin6_cell_0.Q_A arr/twin6_cell_0.QB_A VSS VSS n\n"
            "X2 arr/twin6_cell_1.QB_B arr/twin6_cell_1.Q_A VDD VDD p\nX3 a b c d n\n")
    got = block.held_state(text)
    assert got == {f"arr/twin6_cell_{k}.{n}": v for k in (0, 1) for n, v in
                   (("Q_A", 0.0), ("QB_A", 1.8), ("Q_B", 0.0), ("QB_B", 1.8))}
    assert block.held_state("X3 a b c d n\n") == {}


@pytest.mark.parametrize("rows, folded", [(4, False), (16, True)])
def test_write_driver_chain_fits_the_column(rows, folded):
    """The write driver is sized for its bitline (rows x the drawn pitch): on 16 rows its 2.0 um fingers
    make a chain wider than the column, so fit_rows draws fewer, taller fingers; on 4 rows it keeps 2.0."""
    stages = pattern.block_params(rows, 8, twin="twin6_cell")["blk"]["wd_stages"]
    w = twin_rf.cell_geometry(cells.nominal())["w"]
    edge = w - block.LI_SPACE / 2
    g = block.fit_rows(stages, 2.0, 0.2, w)
    assert block.chain_end(stages, g, 0.2) <= edge
    assert (g["mf"] > 2.0) == folded
    assert (block.chain_end(stages, periphery.rows(stages, 2.0), 0.2) > edge) == folded
    with pytest.raises(ValueError, match="does not fit"):
        block.fit_rows(stages, 2.0, 0.2, 1.0)


def test_an_extracted_block_is_reused_only_with_its_stamp(tmp_path, monkeypatch):
    """A cached block file counts only if stamped with this process's layout sources and the periphery it
    was drawn with: a file with no stamp (or written by other code) is rebuilt, and so is one whose driver
    sizes or lines changed (the cells' layout views feed them)."""
    out = tmp_path / "twin_rf_4x4_rc.spice"
    out.write_text("* cached\n")
    stamp = block._stamp(4, 4, None)
    assert stamp == block._stamp(4, 4, None) and not block._fresh(out, stamp)
    block._mark(out, stamp)
    assert block._fresh(out, stamp)
    assert block._stamp(4, 4, ("read_gate_open", 1, 2)) != stamp and block._stamp(16, 8, None) != stamp
    real = pattern.block_params

    def wider(rows, cols, *a, **k):
        p = real(rows, cols, *a, **k)
        p["blk"]["wd_stages"] = p["blk"]["wd_stages"][:-1] + [{"wn": 9.0, "wp": 18.0}]
        return p
    monkeypatch.setattr(pattern, "block_params", wider)
    assert not block._fresh(out, block._stamp(4, 4, None))
    monkeypatch.setattr(block, "_SOURCE_TEXT", block._SOURCE_TEXT + b"# edited")
    monkeypatch.setattr(pattern, "block_params", real)
    assert not block._fresh(out, block._stamp(4, 4, None))
