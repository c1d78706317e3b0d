"""The behavioural Verilog model (views/twin_rf16x8.v) against the Python register-file model and the
transistor-level pattern test: the same vectors (regfile_model.pattern_vectors), the same timing
convention (views/twin_rf16x8_pins.md), identical read data."""
import subprocess

import pytest

from latchmargin import BUILD, ROOT, regfile_model
from latchmargin.benches import pattern

MODEL = ROOT / "views" / "twin_rf16x8.v"


def make_testbench(rows: int, cols: int, vectors) -> str:
    """A Verilog testbench that plays the vectors with the block's two-phase timing (ns) and prints
    `cycle dout_a dout_b` at the end of every access phase."""
    tp, g = 3.0, 0.4
    hot = lambda row: f"{rows}'d{1 << row if row is not None else 0}"
    body = []
    for k, v in enumerate(vectors):
        body += [f"  din_a = {cols}'d{v.din_a}; din_b = {cols}'d{v.din_b};",
                 f"  #{g} pc = 1; ta2b = {int(v.ta2b)}; tb2a = {int(v.tb2a)};",
                 f"  #{tp - 2 * g} pc = 0; ta2b = 0; tb2a = 0;",
                 f"  #{2 * g} rwl_a = {hot(v.read_a)}; rwl_b = {hot(v.read_b)}; wwl_a = {hot(v.write_a)}; "
                 f"wwl_b = {hot(v.write_b)}; we_a = {int(v.write_a is not None)}; we_b = {int(v.write_b is not None)};",
                 f"  #{tp - 2 * g} $display(\"R {k} %b %b\", dout_a, dout_b);",
                 "  rwl_a = 0; rwl_b = 0; wwl_a = 0; wwl_b = 0; we_a = 0; we_b = 0;",
                 f"  #{g};"]
    return f"""`timescale 1ns/1ps
module tb;
  reg pc = 0, ta2b = 0, tb2a = 0, we_a = 0, we_b = 0;
  reg [{rows - 1}:0] rwl_a = 0, wwl_a = 0, rwl_b = 0, wwl_b = 0;
  reg [{cols - 1}:0] din_a = 0, din_b = 0;
  wire [{cols - 1}:0] dout_a, dout_b;
  twin_rf16x8 #(.ROWS({rows}), .COLS({cols})) dut(.pc(pc), .ta2b(ta2b), .tb2a(tb2a), .rwl_a(rwl_a),
    .wwl_a(wwl_a), .rwl_b(rwl_b), .wwl_b(wwl_b), .we_a(we_a), .we_b(we_b), .din_a(din_a), .din_b(din_b),
    .dout_a(dout_a), .dout_b(dout_b));
  initial begin
{chr(10).join(body)}
    $finish;
  end
endmodule
"""


def verilog_reads(rows: int, cols: int, vectors) -> list[tuple]:
    """(dout_a, dout_b) per cycle from iverilog, as ints (None where the port did not read or gave x)."""
    work = BUILD / "verilog" / f"{rows}x{cols}"
    work.mkdir(parents=True, exist_ok=True)
    (work / "tb.v").write_text(make_testbench(rows, cols, vectors))
    subprocess.run(["iverilog", "-g2005", "-o", str(work / "sim"), str(work / "tb.v"), str(MODEL)],
                   check=True, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    out = subprocess.run(["vvp", "-n", str(work / "sim")], check=True, capture_output=True, text=True,
                         stdin=subprocess.DEVNULL).stdout
    got = {}
    for line in out.splitlines():
        if line.startswith("R "):
            _, k, a, b = line.split()
            got[int(k)] = tuple(int(x, 2) if set(x) <= {"0", "1"} else None for x in (a, b))
    assert sorted(got) == list(range(len(vectors))), "testbench did not print every cycle"
    return [(got[k][0] if v.read_a is not None else None, got[k][1] if v.read_b is not None else None)
            for k, v in enumerate(vectors)]


@pytest.mark.parametrize("rows,cols", [pattern.SHORT, pattern.FULL])
def test_verilog_matches_python_model(rows, cols):
    vectors = regfile_model.pattern_vectors(rows, cols)
    want = regfile_model.expected_reads(rows, cols, vectors)
    got = verilog_reads(rows, cols, vectors)
    bad = [(k, w, g) for k, (w, g) in enumerate(zip(want, got)) if w != g]
    assert not bad, f"cycles where Verilog and the Python model differ (cycle, model, verilog): {bad[:10]}"
    assert sum(x is not None for w in want for x in w) > 4 * rows   # the comparison covered real reads


def test_verilog_differs_when_vectors_differ():
    """The comparison can fail: a write of different data shows in the Verilog reads."""
    rows, cols = pattern.SHORT
    vectors = regfile_model.pattern_vectors(rows, cols)
    changed = list(vectors)
    changed[0] = regfile_model.Cycle(**{**vectors[0].__dict__, "din_a": vectors[0].din_a ^ 1})
    assert verilog_reads(rows, cols, changed) != regfile_model.expected_reads(rows, cols, vectors)


def test_verilog_matches_transistor_pattern(pattern_runs):
    """Identical read data to the transistor-level pattern test's sampled reads (this session's run of the
    clean 4x4 block, the conftest fixture tests/test_pattern.py shares)."""
    rows, cols = pattern.SHORT
    sim = pattern_runs["clean"]
    assert sim.job.params["rows"] == rows and sim.job.params["cols"] == cols
    assert pattern.sampled_reads(sim) == verilog_reads(rows, cols, sim.job.params["vectors"])
