"""Wire resistance and capacitance per um for li1, met1 and met2, read at run time from the PDK.

Source: $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech (tech.PDK_DIR), the file Magic extracts with:
  - `extract` section, `style ngspice`, block `variants (),(orig),(si)` (typical; hrhc/lrlc... are the
    high/low R and C corners):
      resist (allli)/locali 12800      sheet resistance, milliohm per square
      resist (allm1)/metal1 125
      resist (allm2)/metal2 125
      defaultareacap   allli locali 36.99  / allm1 metal1 25.78 / allm2 metal2 17.5   (aF/um^2 to substrate)
      defaultperimeter allli locali 40.70  / allm1 metal1 40.57 / allm2 metal2 37.76  (aF/um of edge, fringe)
  - `drc` section, minimum widths (nm): `width *li 170 (li.1)`, `width *m1,rm1 140 (met1.1)`,
    `width allm2,m2fill 140 (met2.1)`.
(numbers as read on this machine; the code reads them, it does not keep them.)

A wire of width W (default: the layer's minimum width) over field oxide, with no neighbours:
    R per um = Rsheet / W,   C per um = Carea * W + 2 * Cfringe   (two edges).
Coupling to same-layer neighbours (Magic's `defaultsidewall`) is left out: a pre-layout estimate; the
extracted netlists give the real figure.
"""
from __future__ import annotations

import re
from pathlib import Path

from latchmargin import tech

TECH_FILE = tech.MAGIC_TECH

# our name -> (Magic extract type list, plane, DRC minimum-width rule name)
LAYERS = {
    "li1": ("allli", "locali", "li.1"),
    "met1": ("allm1", "metal1", "met1.1"),
    "met2": ("allm2", "metal2", "met2.1"),
}

# Pre-layout pitch estimate (x, y) in um, logic rules, to be replaced by the layout helper's real pitches.
# cell8t: 8 nfet/pfet, two diffusion columns (n core + read stack) and one p column: like a sky130_fd_sc
#   2-high gate strip -> height about 2.72 um (the standard-cell track height: well, n and p diffusion,
#   li1 between), width: 4 poly pitches of about 0.48 um for the core + 2 for the read stack + contacted
#   diffusion ends -> about 3.2 um. 3.2 x 2.72 = 8.7 um2 (brief: <= 9 um2).
# twin_cell: two 8T cells side by side plus 6 transfer nfets (3 per direction, one extra column of 3
#   poly pitches): 2 * 3.2 + 0.6 = 7.0 x 2.72 = 19.0 um2 (brief: <= 20 um2).
CELL_PITCH_UM = {"cell8t": (3.2, 2.72), "twin_cell": (7.0, 2.72)}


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
    carea = _value(block, "defaultareacap", types, plane, path) * 1e-18  # aF/um^2 -> F/um^2
    cfringe = _value(block, "defaultperimeter", types, plane, path) * 1e-18  # aF/um -> F/um
    return rsheet / w, carea * w + 2 * cfringe
