"""Tile a built cell into an nx x ny array, mirrored at every seam (rows share their edge contacts, columns
mirror left/right), so a DRC run of the tile checks the seams the array will have.

A tapless cell (Layout.bit and Layout.strap set) is tiled from its bare bit cell, with its strap row under
the first row and after every Layout.strap_every rows, as the array places them."""
from __future__ import annotations

from pathlib import Path

from latchmargin.layout import Layout, magic

ORIENT = {(0, 0): "0", (1, 0): "h", (0, 1): "v", (1, 1): "180"}


def tile(cell: Layout, nx: int, ny: int, out_dir: Path) -> Layout:
    out_dir = Path(out_dir)
    name = f"{cell.name}_{nx}x{ny}"
    unit = cell.bit or cell
    w, h = unit.pitch_um
    lines = ["snap internal", f"addpath {unit.mag.parent.resolve()}", f"load {unit.name}"]
    if cell.strap is not None:
        lines += [f"addpath {cell.strap.mag.parent.resolve()}", f"load {cell.strap.name}"]
    lines.append(f"load {name}")

    def place(child: str, i: int, y0: float, ch: float, flip: bool):
        # odd columns flip left-right, flipped rows top-bottom; the child's origin is pinned so the
        # abutment box (not the bounding box, which has the n-well overhang) tiles
        fx = i % 2
        px, py = (i + fx) * w, y0 + (ch if flip else 0)
        lines.append(f"getcell {child} {ORIENT[(fx, int(flip))]} child 0 0 parent {magic._um(px)} {magic._um(py)}")

    y, height = 0.0, 0.0
    for j in range(ny):
        k = j % cell.strap_every if cell.strap is not None else j
        if cell.strap is not None and k == 0:   # a strap under every group of strap_every rows
            hs = cell.strap.pitch_um[1]
            for i in range(nx):
                place(cell.strap.name, i, y, hs, False)
            y += hs
        for i in range(nx):
            place(unit.name, i, y, h, k % 2 == 1)
        y += h
    height = y
    mag, gds = magic.save_cell(lines, out_dir, name)
    return Layout(name, mag, gds, (w * nx, height), list(cell.pins))
