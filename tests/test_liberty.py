"""The committed Liberty views (views/twin_rf16x8_<corner>_1v80.lib, `python -m latchmargin liberty`, and
the 1.2 V mode's views/twin_rf16x8_<corner>_1v20.lib, `python -m latchmargin.views.liberty --vdd 1.2`):
OpenSTA reads each one and links a tiny design around the block; the read tables grow with load; each
view's supply is its own; the 1.2 V reads are slower than the 1.8 V ones; the read access at the spec
point agrees with the block's read access from its own deck (benches/block_timing), simulated here."""
from __future__ import annotations

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from latchmargin import runner
from latchmargin.benches import block_timing, pattern
from latchmargin.views import liberty

CASES = Path(__file__).parent / "cases"
LOW_VDD = 1.2
LIBS = [liberty.lib_path(name) for vdd in (liberty.VDD, LOW_VDD) for _, _, name in liberty.corners(vdd)]


def sta(lib: Path) -> str:
    exe = shutil.which("sta")
    assert exe, "OpenSTA (sta) not on PATH"
    env = {**os.environ, "LM_LIB": str(lib), "LM_TOP": str(CASES / "liberty_top.v")}
    p = subprocess.run([exe, "-no_init", "-no_splash", "-exit", str(CASES / "liberty_sta.tcl")],
                       capture_output=True, text=True, env=env, stdin=subprocess.DEVNULL)
    return p.returncode, p.stdout + p.stderr


tables = liberty.lib_tables


@pytest.mark.parametrize("lib", LIBS, ids=lambda p: p.stem)
def test_opensta_reads_and_links(lib):
    assert lib.exists(), f"{lib} missing: run `python -m latchmargin liberty`"
    rc, out = sta(lib)
    bad = [ln for ln in out.splitlines() if re.search(r"\b(Error|Warning)\b", ln)]
    assert rc == 0 and not bad, out[-3000:]
    assert "No paths found" not in out, out[-3000:]
    # the read arc, the precharge arc and the DIN and WE checks against WWL are all there
    assert out.count("slack") >= 6, out[-3000:]
    assert "library setup time" in out and "library hold time" in out, out[-3000:]


@pytest.mark.parametrize("lib", LIBS, ids=lambda p: p.stem)
def test_read_tables_monotonic_in_load(lib):
    text = lib.read_text()
    for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        ts = tables(text, kind)
        assert len(ts) == 2, f"{kind}: one table per file expected"
        for t in ts:
            assert len(t) == len(liberty.SLEWS) and all(len(r) == len(liberty.LOADS) for r in t)
            for row in t:
                assert all(b > a for a, b in zip(row, row[1:])), f"{lib.name} {kind} not growing with load: {row}"


@pytest.mark.parametrize("vdd", [liberty.VDD, LOW_VDD])
def test_supply_is_the_views_own(vdd):
    for _, _, name in liberty.corners(vdd):
        text = liberty.lib_path(name).read_text()
        for pattern in (r"nom_voltage : ([\d.]+);", r"voltage_map \(VDD, ([\d.]+)\);", r"voltage : ([\d.]+);"):
            got = re.findall(pattern, text)
            assert got and all(float(v) == pytest.approx(vdd) for v in got), f"{name}: {pattern} -> {got}"


@pytest.mark.parametrize("corner", [c for c, _, _ in liberty.CORNERS])
def test_low_supply_reads_slower(corner):
    """Every RWL->DOUT entry (each slew x load, both files) of a 1.2 V view is larger than the same entry
    of the 1.8 V view at the same corner: the same arcs, simulated at the lower supply."""
    name = {vdd: next(n for c, _, n in liberty.corners(vdd) if c == corner) for vdd in (liberty.VDD, LOW_VDD)}
    hi, lo = (tables(liberty.lib_path(name[v]).read_text(), "cell_rise") for v in (liberty.VDD, LOW_VDD))
    assert len(hi) == len(lo) == 2
    for t18, t12 in zip(hi, lo):
        for r18, r12 in zip(t18, t12):
            assert all(b > a for a, b in zip(r18, r12)), f"{corner}: 1.2 V {r12} not above 1.8 V {r18}"


def block_read_access(corner="ss", temp=125) -> float:
    """The schematic 16x8 block's read access from its own deck (benches/block_timing: the pattern test's
    deck on a short vector, RWL pin 50 % -> DOUT rising through 50 %, worst read of a 1), in ns; the block of
    the views' cell (liberty.TWIN, the block as laid out)."""
    ms = block_timing.reduce(runner.run(block_timing.jobs(corner, temp, twin=liberty.TWIN)))
    got = [m.value for m in ms if m.figure == "read_access"]
    assert len(got) == 1 and 0 < got[0] < 1e-8, got
    return got[0] * 1e9


def at_slew(table_row_by_slew: list, slew: float) -> float:
    """A .lib entry at `slew` (s), linear between the two slew rows around it (smallest load column)."""
    s = liberty.SLEWS
    k = max(i for i in range(len(s) - 1) if s[i] <= slew)
    f = (slew - s[k]) / (s[k + 1] - s[k])
    return table_row_by_slew[k][0] + f * (table_row_by_slew[k + 1][0] - table_row_by_slew[k][0])


def test_read_access_matches_bench_at_spec_point():
    """ss 125 C: the RWL -> DOUT rise entry of the .lib against the block's read access simulated by another
    deck (block_timing: the pattern test's stimulus, whose RWL edges are 0.1 ns 0-100 %, i.e. a 0.08 ns slew,
    and DOUT loaded only by the block's own sense stage: the smallest load column). The 8T column bench
    (col16) is not the same circuit any more: its thin cells' read bitline is 16 x 1.06 um, the twin
    block's 16 x 7.87 um. 3 % catches a wrong arc: the next slew row is 6 % slower, the next load column
    7 %, and the PC -> DOUT fall entry at the same point 4 % faster (measured when this was written: .lib
    0.552 ns, block 0.543 ns)."""
    TOLERANCE = 0.03
    text = liberty.lib_path("ss_125C_1v80").read_text()
    slew = (pattern.T_EDGE * 0.8)                   # 10-90 % of the pattern's linear 0-100 % edge
    assert liberty.SLEWS[0] < slew < liberty.SLEWS[1]
    rise = [at_slew(t, slew) for t in tables(text, "cell_rise")]
    fall = [at_slew(t, slew) for t in tables(text, "cell_fall")]
    lib = max(rise)                                 # both files: the worst, as the bench's worst read
    bench = block_read_access()
    assert abs(lib - bench) <= TOLERANCE * bench, f".lib {lib} ns vs block_timing {bench} ns"
    # the edges this tolerance tells apart
    assert abs(max(fall) - bench) > TOLERANCE * bench
    assert abs(max(t[1][0] for t in tables(text, "cell_rise")) - bench) > TOLERANCE * bench
