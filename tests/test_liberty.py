"""The committed Liberty views (views/twin_rf16x8_<corner>.lib, `python -m latchmargin liberty`): OpenSTA
reads each one and links a tiny design around the block; the read tables grow with load; the read access
at the spec point agrees with the col16 read-access bench. No simulation here."""
from __future__ import annotations

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from latchmargin import ROOT
from latchmargin.views import liberty

CASES = Path(__file__).parent / "cases"
LIBS = [liberty.lib_path(name) for _, _, name in liberty.CORNERS]


def sta(lib: Path) -> str:
    exe = shutil.which("sta")
    assert exe, "OpenSTA (sta) not on PATH"
    env = {**os.environ, "LM_LIB": str(lib), "LM_TOP": str(CASES / "liberty_top.v")}
    p = subprocess.run([exe, "-no_init", "-no_splash", "-exit", str(CASES / "liberty_sta.tcl")],
                       capture_output=True, text=True, env=env, timeout=120)
    return p.returncode, p.stdout + p.stderr


def tables(text: str, kind: str) -> list[list[list[float]]]:
    """Every `kind` (cell_rise, ...) table of the .lib as rows of floats (index_1 x index_2)."""
    out = []
    for m in re.finditer(kind + r" \(slew_x_load\) \{\s*values \((.*?)\);", text, re.S):
        out.append([[float(v) for v in row.split(",")] for row in re.findall(r'"([^"]*)"', m.group(1))])
    return out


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


def col16_read_access(corner="ss 125 C") -> float:
    """The read_access figure of reports/tran.md (the tran step), in ns."""
    lines = (ROOT / "reports" / "tran.md").read_text().splitlines()
    head = next(ln for ln in lines if ln.startswith("| block | figure"))
    col = [c.strip() for c in head.split("|")].index(corner)
    row = next(ln for ln in lines if ln.startswith("| col16 | read_access |"))
    return float(re.match(r"([\d.]+) ns", [c.strip() for c in row.split("|")][col]).group(1))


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
