"""Tile a built cell into an nx x ny array, mirrored at every seam (rows share VDD/VSS rails and taps,
columns mirror left/right), so a DRC run of the tile checks the seams the array will have."""
from __future__ import annotations

from pathlib import Path

from latchmargin.layout import Layout, magic


def tile(cell: Layout, nx: int, ny: int, out_dir: Path) -> Layout:
    out_dir = Path(out_dir)
    name = f"{cell.name}_{nx}x{ny}"
    w, h = cell.pitch_um
    lines = ["snap internal", f"addpath {cell.mag.parent.resolve()}", f"load {cell.name}", f"load {name}"]
    for j in range(ny):
        for i in range(nx):
            # odd columns flip left-right, odd rows flip top-bottom; the cell's origin is pinned so
            # the abutment box (not the bounding box, which has the n-well overhang) tiles
            fx, fy = i % 2, j % 2
            orient = {(0, 0): "0", (1, 0): "h", (0, 1): "v", (1, 1): "180"}[(fx, fy)]
            px, py = (i + fx) * w, (j + fy) * h
            lines.append(f"getcell {cell.name} {orient} child 0 0 parent {magic._um(px)} {magic._um(py)}")
    mag, gds = magic.save_cell(lines, out_dir, name)
    return Layout(name, mag, gds, (w * nx, h * ny), list(cell.pins))
