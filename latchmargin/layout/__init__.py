"""Cell layouts: Python that writes Magic Tcl painting our own cells under sky130A logic rules.

cell8t.build / twin6_cell.build paint a cell from cells.nominal() sizes (optionally with a planted fault),
tiling.tile arrays a built cell. Each returns a Layout; the sign-off (drc/lvs/extract) works on those.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path


@dataclass
class Layout:
    name: str                        # cell name, equal to the schematic subckt name
    mag: Path                        # the saved .mag
    gds: Path                        # GDS written by Magic
    pitch_um: tuple[float, float]    # tile pitch (x, y); area per cell = x * y
    pins: list[str]                  # port names, in port order
    # a tapless cell: the bare bit cell the array tiles, the strap row that carries its taps, and the rows
    # between straps (tiling.tile places them); the Layout itself is then one bit cell over its strap
    bit: "Layout | None" = None
    strap: "Layout | None" = None
    strap_every: int = 0

    @property
    def area_um2(self) -> float:   # unrounded: rows are judged on it; round only where it is printed
        return self.pitch_um[0] * self.pitch_um[1]
