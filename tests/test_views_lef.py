"""LEF views read back by OpenROAD: macro size and pins against the layouts (cells built here; the block at
4x4; the committed 16x8 LEF against the pin table and the 16x8 layout built here)."""
import re

import pytest

from latchmargin.benches import pattern
from latchmargin.layout import cell8t, twin6_cell, twin_rf
from latchmargin.views import lef, symbol

BLOCK_STEM = f"twin_rf{pattern.FULL[0]}x{pattern.FULL[1]}"


@pytest.fixture(scope="module")
def cells(tmp_path_factory):
    """(lef written here, layout, view) of the drawn cells with a LEF: cell8t and twin6_cell."""
    d = tmp_path_factory.mktemp("lef_cells")
    views = {v.subckt: v for v in lef.cell_views()}
    out = []
    for mod in (cell8t, twin6_cell):
        lay = mod.build(d / mod.__name__.rsplit(".", 1)[1])
        v = views[lay.name]
        out.append((lef.write_view(lay, v, d / f"{v.stem}.lef", "-toplayer", lay.pitch_um), lay, v))
    return out


def test_cell_lefs_match_layouts(cells, tmp_path):
    macros = lef.read_openroad([p for p, _, _ in cells], tmp_path)
    for _, lay, v in cells:
        m = macros[lay.name]
        assert lef.compare(m, lay.name, lay.pins, lay.pitch_um, lambda p: symbol.direction(v, p)) == []
        assert m.pins["VDD"][1] == "POWER" and m.pins["VSS"][1] == "GROUND"


def test_committed_cell_lefs_are_current(cells):
    for path, _, v in cells:
        assert (symbol.VIEWS / f"{v.stem}.lef").read_text() == path.read_text(), \
            f"views/{v.stem}.lef is stale: run python -m latchmargin views"


def _drop_pin(text, pin):
    return re.sub(rf"\n  PIN {pin}\n.*?\n  END {pin}\n", "\n", text, flags=re.S)


@pytest.mark.parametrize("how", ["missing pin", "wrong size", "wrong use"])
def test_corrupted_lef_fails(cells, tmp_path, how):
    path, lay, v = cells[0]
    text = path.read_text()
    if how == "missing pin":
        text = _drop_pin(text, "RWL")
    elif how == "wrong size":
        text = re.sub(r"SIZE \S+ BY", "SIZE 4.100 BY", text)
    else:
        text = text.replace("USE GROUND", "USE SIGNAL")
    bad = tmp_path / path.name
    bad.write_text(text)
    m = lef.read_openroad([bad], tmp_path / "or")[lay.name]
    assert lef.compare(m, lay.name, lay.pins, lay.pitch_um, lambda p: symbol.direction(v, p)) != []


def test_array_lef_4x4_matches_gds(tmp_path):
    """The -hide form the block uses, on the 4x4 twin array: size = GDS bounding box (KLayout), pins."""
    lay = twin_rf.build(tmp_path / "arr", 4, 4)
    v = symbol.View("twin_rf_array4x4", lay.name, "", lay.pins)
    path = lef.write_view(lay, v, tmp_path / "twin_rf_array.lef", "-hide")
    x1, y1, x2, y2 = lef.gds_bbox(lay.gds)
    m = lef.read_openroad([path], tmp_path / "or")[lay.name]
    assert lef.compare(m, lay.name, twin_rf.pins(4, 4), (x2 - x1, y2 - y1), lambda p: symbol.direction(v, p)) == []


def test_block_lef_4x4_matches_layout(tmp_path):
    path, lay, v = lef.write_block(tmp_path, 4, 4, lef.block_layout(tmp_path / "blk", 4, 4))
    x1, y1, x2, y2 = lef.gds_bbox(lay.gds)
    m = lef.read_openroad([path], tmp_path / "or")[lay.name]
    assert lef.compare(m, pattern.BLOCK, pattern.pins(4, 4), (x2 - x1, y2 - y1),
                       lambda p: symbol.direction(v, p)) == []


def test_committed_block_lef(tmp_path):
    """The committed 16x8 LEF: pin set = the pin table; size = the 16x8 layout, built here."""
    path = symbol.VIEWS / f"{BLOCK_STEM}.lef"
    assert path.exists(), f"{path} missing: run `python -m latchmargin views`"
    m = lef.read_openroad([path], tmp_path)[pattern.BLOCK]
    v = lef.block_view(*pattern.FULL)
    lay = lef.block_layout(tmp_path / "blk", *pattern.FULL)
    x1, y1, x2, y2 = lef.gds_bbox(lay.gds)
    assert lef.compare(m, pattern.BLOCK, pattern.pins(*pattern.FULL), (x2 - x1, y2 - y1),
                       lambda p: symbol.direction(v, p)) == []
