"""Wire R and C per um: of each array line as drawn (the cells' layout views), and of a bare layer from the PDK.

Array lines (what the benches' bitline and wordline RC models use): cell_pitch(cell) and line_rc(cell, line)
read latchmargin/cells/<cell>_layout.yaml, generated from the drawn cell by latchmargin/layout/cellview.py:
the pitch is the layout's, R per um the tech file's sheet resistance over the drawn width, C per um the
line's total capacitance (to substrate and coupling to every neighbour net) in Magic's C extraction of a
3x3 mirrored tile. A cell without a view is an error naming the file; nothing here is typed by hand.

A bare layer (rc_per_um: the isolated-wire reference, and the sheet resistance cellview divides): from
$PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech (tech.PDK_DIR), the file Magic extracts with:
  - `extract` section, `style ngspice`, block `variants (),(orig),(si)` (typical; hrhc/lrlc... are the
    high/low R and C corners):
      resist (allli)/locali 12800      sheet resistance, milliohm per square
      resist (allm1)/metal1 125        (metal2 125, metal3 47; poly: (allpolynonres)/active 48200)
      defaultareacap   allli locali 36.99  / allm1 metal1 25.78 / allm2 metal2 17.5   (aF/um^2 to substrate)
      defaultperimeter allli locali 40.70  / allm1 metal1 40.57 / allm2 metal2 37.76  (aF/um of edge, fringe)
  - `drc` section, minimum widths (nm): `width *li 170 (li.1)`, `width *m1,rm1 140 (met1.1)`,
    `width allm2,m2fill 140 (met2.1)`, `width allm3,m3fill 300 (met3.1)`.
(numbers as read on this machine; the code reads them, it does not keep them.)
A wire of width W (default: the layer's minimum width) over field oxide, with no neighbours:
    R per um = Rsheet / W,   C per um = Carea * W + 2 * Cfringe   (two edges).
"""
from __future__ import annotations

import re
from pathlib import Path

from latchmargin import cells, tech

TECH_FILE = tech.MAGIC_TECH

# our name -> (Magic extract type list, plane, DRC minimum-width rule name)
LAYERS = {
    "li1": ("allli", "locali", "li.1"),
    "met1": ("allm1", "metal1", "met1.1"),
    "met2": ("allm2", "metal2", "met2.1"),
    "met3": ("allm3", "metal3", "met3.1"),
    "poly": ("allpolynonres", "active", "poly.1a"),   # a gate line (the twin's T)
}
# the area and fringe capacitance entries name poly by another type list than its resistance does
CAP_TYPES = {"poly": "*poly"}
# Magic's layer a view's line is drawn on -> our name
MAGIC_LAYERS = {plane: name for name, (_, plane, _) in LAYERS.items() if plane != "active"} | {"poly": "poly"}


def cell_pitch(cell: str) -> tuple[float, float]:
    """The cell's tile pitch (x, y) in um, as drawn (its layout view)."""
    x, y = cells.view(cell)["pitch_um"]
    return float(x), float(y)


def line(cell: str, name: str) -> dict:
    """One array line of the cell's layout view: direction, layer, drawn width, R and C per um."""
    lines = cells.view(cell)["lines"]
    if name not in lines:
        raise KeyError(f"{cells.view_path(cell)}: no line {name!r}; lines: {', '.join(lines)}")
    return lines[name]


def line_rc(cell: str, name: str) -> tuple[float, float]:
    """(ohm per um, farad per um) of an array line as drawn: R from the drawn width, C with coupling."""
    v = line(cell, name)
    return float(v["r_ohm_per_um"]), float(v["c_fF_per_um"]) * 1e-15


def line_pitch(cell: str, name: str) -> float:
    """The length of the line per cell it crosses: the pitch along its direction."""
    x, y = cell_pitch(cell)
    return y if line(cell, name)["direction"] == "vertical" else x


def slowest_line(cell: str, names) -> str:
    """Of lines a bench models with one wire (WBL and WBLB, file A's and B's word line): the one with the
    largest R x C per um, so the shared model is the slower line."""
    return max(names, key=lambda n: line_rc(cell, n)[0] * line_rc(cell, n)[1])


def _extract_block(lines: list[str], variant: str) -> list[str]:
    """Lines of the first `extract` style that apply to `variant` ("" = the default typical style)."""
    out, inside, applies, styles = [], False, True, 0
    want = f"({variant})"
    for raw in lines:
        line = raw.split("#", 1)[0].strip()
        if not inside:
            inside = line == "extract"
            continue
        if line == "end":
            break
        if line.startswith("style "):
            styles += 1
            if styles > 1:
                break
            applies = True
            continue
        if line.startswith("variants"):
            v = line.split(None, 1)[1].replace(" ", "")
            applies = v == "*" or want in v.split(",")
            continue
        if applies and line:
            out.append(line)
    if not out:
        raise ValueError(f"no extract style for variant '{variant}' in the tech file")
    return out


def _value(block: list[str], keyword: str, types: str, plane: str | None, path: Path) -> float:
    for line in block:
        f = line.split()
        if f[0] == keyword and (f[1] == types or f[1] == f"({types})/{plane}") and \
                (plane is None or f[0] == "resist" or f[2] == plane):
            return float(f[2] if keyword == "resist" else f[3])
    raise ValueError(f"{path}: no '{keyword} {types}' entry in the extract section")


def min_width_um(layer: str, tech_file: Path | None = None) -> float:
    """Minimum width of a layer from its DRC width rule (nm in the tech file's drc section)."""
    path = Path(tech_file or TECH_FILE)
    rule = LAYERS[layer][2]
    for line in path.read_text().splitlines():
        m = re.match(r"\s*width\s+\S+\s+(\d+)\s+\".*\(" + re.escape(rule) + r"\)\"", line)
        if m:
            return int(m.group(1)) / 1000.0
    raise ValueError(f"{path}: no DRC width rule ({rule}) for {layer}")


def rc_per_um(layer: str, width_um: float | None = None, variant: str = "",
              tech_file: Path | None = None) -> tuple[float, float]:
    """(ohm per um, farad per um) of a `layer` wire ("li1", "met1", "met2") of width `width_um`
    (default: the layer's minimum width), from the Magic tech file's typical extract style."""
    if layer not in LAYERS:
        raise KeyError(f"unknown layer {layer!r}; known: {', '.join(LAYERS)}")
    path = Path(tech_file or TECH_FILE)
    types, plane, _ = LAYERS[layer]
    block = _extract_block(path.read_text().splitlines(), variant)
    w = width_um if width_um is not None else min_width_um(layer, path)
    rsheet = _value(block, "resist", types, plane, path) * 1e-3          # milliohm/sq -> ohm/sq
    ctypes = CAP_TYPES.get(layer, types)
    carea = _value(block, "defaultareacap", ctypes, plane, path) * 1e-18  # aF/um^2 -> F/um^2
    cfringe = _value(block, "defaultperimeter", ctypes, plane, path) * 1e-18  # aF/um -> F/um
    return rsheet / w, carea * w + 2 * cfringe


def sheet_ohm(layer: str, variant: str = "", tech_file: Path | None = None) -> float:
    """Sheet resistance (ohm per square) of a layer ("li1", "met1", ...) in the tech file's extract style."""
    return rc_per_um(layer, 1.0, variant, tech_file)[0]
