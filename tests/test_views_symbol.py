"""The committed xschem symbols netlist (xschem -n -s -q -x) with the subckt's pins, in order."""
import re

import pytest

from latchmargin.benches import pattern
from latchmargin.views import symbol



@pytest.fixture(scope="module")
def views():
    return symbol.views()


def test_block_pins_are_the_pin_table(views):
    block = next(v for v in views if v.subckt == pattern.BLOCK)
    assert block.pins == pattern.pins(*pattern.FULL)


def test_committed_symbols_are_current(views):
    for v in views:
        assert (symbol.VIEWS / f"{v.stem}.sym").read_text() == symbol.symbol_text(v), \
            f"views/{v.stem}.sym is stale: run python -m latchmargin.views.symbol"


def test_xschem_netlists_every_symbol_with_the_subckt_pins(views, tmp_path):
    syms = [symbol.VIEWS / f"{v.stem}.sym" for v in views]
    assert symbol.check(syms, [(v.subckt, v.pins) for v in views], tmp_path) == []


def _corrupt(text, how):
    lines = text.splitlines(keepends=True)
    idx = [i for i, ln in enumerate(lines) if ln.startswith("B 5 ")]
    if how == "missing":
        del lines[idx[3]]
    else:                                     # swap the names of two pins: misordered
        a, b = (re.search(r"name=(\S+?)[\s}]", lines[i]).group(1) for i in idx[1:3])
        lines[idx[1]] = lines[idx[1]].replace(f"name={a}", f"name={b}")
        lines[idx[2]] = lines[idx[2]].replace(f"name={b}", f"name={a}")
    return "".join(lines)


@pytest.mark.parametrize("how", ["missing", "swapped"])
def test_corrupted_symbol_fails(views, tmp_path, how):
    v = next(v for v in views if v.stem == "twin_cell")
    bad = tmp_path / "twin_cell.sym"
    bad.write_text(_corrupt((symbol.VIEWS / "twin_cell.sym").read_text(), how))
    diffs = symbol.check([bad], [(v.subckt, v.pins)], tmp_path / "run")
    assert len(diffs) == 1 and "twin_cell.sym" in diffs[0]
