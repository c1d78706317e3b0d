"""The transistor-level pattern test of the twin register file block (CI form: 4 rows x 4 bits, tt 27 C),
its read-gate fault, the block netlist's rules, and the Python model."""
import re

import pytest

from latchmargin import regfile_model, runner
from latchmargin.benches import pattern
from latchmargin.regfile_model import Cycle, TwinRegFile

FAULT = (1, 2, "A")    # row, column, file of the opened read-access gate


@pytest.fixture(scope="module")
def runs(pattern_runs):
    """The clean block and the block with one read-access gate tied off (conftest.py, FAULT)."""
    assert pattern_runs["fault"].job.params["faults"] == {"read_gate_open": FAULT}
    return pattern_runs


def test_pattern_passes_on_the_trimmed_block(runs):
    r = runs["clean"]
    pattern.print_cycles(r)
    c = pattern.check(r)
    rows, cols = pattern.SHORT
    want = regfile_model.expected_reads(rows, cols)
    assert c["bits"] == cols * sum(x is not None for w in want for x in w)
    assert c["mismatches"] == [], f"wrong bits (cycle, file, row, bit, want, volts): {c['mismatches']}"
    assert pattern.sampled_reads(r) == want
    assert c["worst_margin"] > 0.3     # the sense outputs are near the rails, not at the threshold


def test_open_read_gate_is_caught_at_its_address(runs):
    """The cell whose read-access gate is open never discharges its bitline: it reads 0. The pattern test
    must report exactly the reads of that cell that should have been 1, and nothing else."""
    r = runs["fault"]
    pattern.print_cycles(r)
    got = pattern.check(r)["mismatches"]
    row, col, f = FAULT
    vectors = r.job.params["vectors"]
    want = regfile_model.expected_reads(*pattern.SHORT)
    should_fail = [k for k, (v, w) in enumerate(zip(vectors, want))
                   if getattr(v, f"read_{f.lower()}") == row and w["AB".index(f)] >> col & 1]
    assert should_fail, "the pattern never reads a 1 from the faulty cell"
    assert got, "the pattern test missed the open read gate"
    assert {(mm[1], mm[2], mm[3], mm[4]) for mm in got} == {(f, row, col, 1)}
    assert sorted(mm[0] for mm in got) == should_fail


def render(**kw):
    job = pattern.jobs(*pattern.CI_POINT, **kw)[0]
    return runner.render(job, runner.BUILD / "runs" / "pattern_render")


def _subckt(deck, name):
    return re.search(rf"^\.subckt {name} .*?^\.ends {name}", deck, re.S | re.M).group(0)


def test_block_netlist_pins_and_elements():
    deck = render()
    rows, cols = pattern.SHORT
    head = _subckt(deck, "twin_rf").split("\n")[0].split()[2:]
    assert head == pattern.pins(rows, cols)
    subckts = set(re.findall(r"^\.subckt (\w+)", deck, re.M))
    # inside the block: only our subckts, sky130 nfet/pfet, and the line wires' R and C
    for line in _subckt(deck, "twin_rf").splitlines()[1:-1]:
        if not line.strip() or line.startswith("*"):
            continue
        assert line[0] in "XRC", line
        if line[0] == "X":
            assert line.split()[-1] in subckts, line
    for name in subckts - {"twin_rf"}:
        for line in _subckt(deck, name).splitlines()[1:-1]:
            if line.strip() and not line.startswith("*") and line[0] == "X":
                model = [w for w in line.split() if "=" not in w][-1]
                assert model in subckts or model in ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"), line
    assert len(re.findall(r"^Xc\d+_\d+ ", deck, re.M)) == rows * cols
    # sources only outside the block, one per input pin plus the supplies
    sources = re.findall(r"^V(\w+) ", deck, re.M)
    assert {s.upper() for s in sources} == {p for p in pattern.pins(rows, cols) if not p.startswith("DOUT")}


def test_fault_flag_changes_one_cell_only():
    clean, fault = render().splitlines(), render(faults={"read_gate_open": FAULT}).splitlines()
    diff = [(a, b) for a, b in zip(clean, fault) if a != b]
    assert len(diff) == 1 and diff[0][0].startswith(f"Xc{FAULT[0]}_{FAULT[1]} ")
    assert diff[0][1].split()[5] == "VSS"        # RWL_A pin of the twin cell tied off


def test_extracted_swap_includes_the_extracted_cell(tmp_path):
    cell = tmp_path / "twin_cell.spice"
    cell.write_text("* stand-in\n")
    deck = render(netlist="extracted", extracted={"cell8t": str(cell), "twin_cell": str(cell)})
    assert f".include {cell}" in deck and ".subckt twin_cell" not in deck


def test_model_semantics():
    m = TwinRegFile(2, 4)
    assert m.cycle(Cycle(write_a=0, din_a=0b1010, write_b=1, din_b=0b0110)) == (None, None)
    assert m.cycle(Cycle(read_a=0, write_a=1, din_a=0b0001)) == (0b1010, None)
    assert m.cycle(Cycle(ta2b=True, read_b=1)) == (None, 0b0001)   # transfer in P1, read in P2
    with pytest.raises(ValueError):
        m.cycle(Cycle(ta2b=True, tb2a=True))
    with pytest.raises(ValueError):
        m.cycle(Cycle(read_a=0, write_a=0))


def test_vectors_cover_the_patterns():
    rows, cols = pattern.FULL
    v = regfile_model.pattern_vectors(rows, cols)
    writes_a = {c.din_a for c in v if c.write_a is not None}
    writes_b = {c.din_b for c in v if c.write_b is not None}
    cb = {regfile_model.checkerboard(r, cols) for r in range(2)}
    walk = {1 << c for c in range(cols)}
    assert cb <= writes_a and cb <= writes_b           # checkerboard and its inverse, both files
    assert walk <= writes_a and walk <= writes_b       # walking one, both files
    assert sum(c.ta2b for c in v) == 1 and sum(c.tb2a for c in v) == 1
    reads = {(f, getattr(c, f"read_{f}")) for c in v for f in "ab"}
    assert {(f, r) for f in "ab" for r in range(rows)} <= reads


def test_lvs_form_of_the_full_block():
    """The 16 x 8 netlist without wires (what LVS compares): devices only, the full pin list."""
    deck = pattern.block_netlist(*pattern.FULL)
    assert not re.findall(r"^[RCV]", deck, re.M)
    assert _subckt(deck, "twin_rf").split("\n")[0].split()[2:] == pattern.pins(*pattern.FULL)
    assert len(re.findall(r"^Xc\d+_\d+ ", deck, re.M)) == 16 * 8


def test_read_access_and_transfer_are_timed(runs):
    """Every read of a 1 and every cell a copy changes has its delay measured, each under 2 ns."""
    d = pattern.delays(runs["clean"])
    assert d["read"] and d["transfer"]
    for kind, ts in d.items():
        assert all(0 < t < 2e-9 for t in ts), (kind, ts)


def test_supply_nets_cannot_be_taken_for_the_vdd_parameter():
    """ngspice 45 reads a node token beyond the 99th of an X line as a .param when the names match:
    with `.param vdd` the full block's VDD pin (token 102) floated. The bench's rails avoid that name,
    and the run uses the PDK's init (without it the model set-up is quadratic in the device count)."""
    job = pattern.jobs(*pattern.FULL_POINT, full=True)[0]
    deck = runner.render(job, runner.BUILD / "runs" / "pattern_render")
    params = {p.lower() for p in re.findall(r"^\.param (\w+)=", deck, re.M)}
    xrf = re.search(r"^Xrf (.*) twin_rf$", deck, re.M).group(1).split()
    assert len(xrf) == len(pattern.pins(*pattern.FULL)) > 99
    assert xrf[-2:] == ["vdd_rail", "vss_rail"] and not params & set(xrf)
    assert "ngbehavior=hsa" in job.spiceinit


# ---- the extracted block (latchmargin.layout.block.extracted), CI form: 4 x 4, C extraction, tt 27 C ----

EXT_FAULT = (1, 2)     # row, column of file A's read gate opened in the layout


@pytest.fixture(scope="module")
def extracted_runs():
    """The extracted 4x4 block (the whole pattern), and with the read gate opened in its layout (the
    pattern up to the first read of a 1 from that cell), simulated together."""
    clean = pattern.extracted_block(*pattern.SHORT, pattern.CI_MODE)
    bad = pattern.extracted_block(*pattern.SHORT, pattern.CI_MODE, fault=("read_gate_open", *EXT_FAULT))
    v = pattern.up_to_first_read_of(*pattern.SHORT, "A", *EXT_FAULT)
    js = (pattern.jobs(*pattern.CI_POINT, block=clean, netlist="extracted", tag="ext_")
          + pattern.jobs(*pattern.CI_POINT, block=bad, netlist="extracted", vectors=v, rshunt=1e12,
                         tag="ext_read_gate_open_"))
    return dict(zip(("clean", "fault"), runner.run(js)))


def test_pattern_passes_on_the_extracted_block(extracted_runs):
    r = extracted_runs["clean"]
    pattern.print_cycles(r)
    c = pattern.check(r)
    assert r.job.params["netlist"] == "extracted" and ".include" in (r.workdir / "deck.spice").read_text()
    assert c["mismatches"] == [], f"wrong bits (cycle, file, row, bit, want, volts): {c['mismatches']}"
    assert pattern.sampled_reads(r) == regfile_model.expected_reads(*pattern.SHORT)
    d = pattern.delays(r)
    assert d["read"] and all(0 < t < 2e-9 for t in d["read"]), d["read"]
    assert all(0 < t < 2e-9 for t in d["transfer"]), d["transfer"]


def test_open_read_gate_in_the_layout_is_caught_by_the_pattern_test(extracted_runs):
    r = extracted_runs["fault"]
    pattern.print_cycles(r)
    got = pattern.check(r)["mismatches"]
    assert got, "the pattern test on the extracted block missed the open read gate"
    assert {(mm[1], mm[2], mm[3], mm[4]) for mm in got} == {("A", *EXT_FAULT, 1)}
    assert [mm[0] for mm in got] == [len(r.job.params["vectors"]) - 1]     # the one read of a 1 there


def test_block_file_replaces_the_template(tmp_path):
    """With block= the deck includes that file and names no schematic-internal node unless the file
    shows the storage nodes (here: a stand-in with no twin cells, so nothing but pins is probed)."""
    stand_in = tmp_path / "twin_rf.spice"
    stand_in.write_text(f".subckt twin_rf {' '.join(pattern.pins(*pattern.SHORT))}\n.ends twin_rf\n")
    deck = render(block=stand_in, netlist="extracted")
    assert f".include {stand_in}" in deck and ".subckt" not in deck
    assert ".ic" not in deck and "xrf.xc" not in deck
    assert re.search(r"^meas tran ta_a_\w+ when v\(dout_a\d\)", deck, re.M)
