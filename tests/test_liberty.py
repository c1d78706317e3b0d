"""The committed Liberty views (views/twin_rf16x8_<corner>_1v80.lib, `python -m latchmargin liberty`, and
the 1.2 V mode's views/twin_rf16x8_<corner>_1v20.lib, `python -m latchmargin.views.liberty --vdd 1.2`):
OpenSTA reads each one and links a tiny design around the block; the read tables grow with load; each
view's supply is its own; the 1.2 V reads are slower than the 1.8 V ones; the read access at the spec
point agrees with the col16 read-access bench, simulated here."""
from __future__ import annotations

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from latchmargin import sweep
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


def col16_read_access(corner="ss", temp=125) -> float:
    """The col16 read-access bench (benches/read_access), simulated here, in ns."""
    ms = sweep.run_plan([("read_access", [(corner, temp)], {})])
    got = [m.value for m in ms if m.block == "col16" and m.figure == "read_access"]
    assert len(got) == 1 and 0 < got[0] < 1e-8, got
    return got[0] * 1e9


def test_read_access_matches_bench_at_spec_point():
    """ss 125 C, slew 0.04 ns (the col16 bench's 50 ps 0-100% edge), the smallest load (the bench has only
    the sense inverter's FO4 inside). The block differs from col16 by the twin-cell pitch (7.0 um instead
    of 3.2 um: a word line 2.2x as long, driven by a chain sized for it) and by the twin cells' read stacks
    on the bitline: the block read 8-9 % slower at tt 27 C and ss 125 C when this was written. 15 % leaves
    room for re-sizing yet catches a wrong arc (the next slew column is ~10 % slower, the last ~35 %)."""
    TOLERANCE = 0.15
    text = liberty.lib_path("ss_125C_1v80").read_text()
    assert liberty.SLEWS[0] == pytest.approx(40e-12)
    lib = max(t[0][0] for t in tables(text, "cell_rise"))
    bench = col16_read_access()
    assert abs(lib - bench) <= TOLERANCE * bench, f".lib {lib} ns vs col16 bench {bench} ns"
