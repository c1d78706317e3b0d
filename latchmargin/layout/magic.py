"""Small helpers: a list of painted rectangles and ports, written out as Magic Tcl and run in batch.

Coordinates are microns on the 0.005 um grid. Shapes carry a tag so a planted fault can find and mutate
one shape of the generated layout (remove, move, resize, add) before the Tcl is written.
"""
from __future__ import annotations

import subprocess
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

from latchmargin import cells, tech
from latchmargin.layout import Layout

GRID = 0.005
# Paint order: Magic contact types must go on top of the layers they join, so they are painted last.
ORDER = ["nwell", "ndiff", "pdiff", "psubdiff", "nsubdiff", "poly", "locali", "metal1", "metal2", "metal3", "metal4",
         "ndiffc", "pdiffc", "psubdiffcont", "nsubdiffcont", "polycont", "viali", "via1", "via2", "via3"]


def snap(v: float) -> float:
    return round(round(v / GRID) * GRID, 3)


@dataclass
class Rect:
    layer: str
    x1: float
    y1: float
    x2: float
    y2: float
    tag: str = ""

    def moved(self, dx=0.0, dy=0.0) -> "Rect":
        return Rect(self.layer, self.x1 + dx, self.y1 + dy, self.x2 + dx, self.y2 + dy, self.tag)


@dataclass
class Port:
    name: str
    layer: str
    rect: tuple[float, float, float, float]
    cls: str = "inout"      # input / output / inout
    use: str = "signal"     # signal / power / ground


@dataclass
class Label:
    """A non-port label: names an internal net in the extracted netlist (Q, QB, ...) without adding a pin."""
    name: str
    layer: str
    rect: tuple[float, float, float, float]


@dataclass
class Drawing:
    rects: list[Rect] = field(default_factory=list)
    ports: list[Port] = field(default_factory=list)
    labels: list[Label] = field(default_factory=list)
    meta: dict = field(default_factory=dict)     # generator coordinates, for planting faults

    def label(self, name, layer, x1, y1, x2, y2):
        self.labels.append(Label(name, layer, (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))))

    def box(self, layer, x1, y1, x2, y2, tag=""):
        self.rects.append(Rect(layer, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2), tag))

    def tagged(self, tag) -> list[Rect]:
        found = [r for r in self.rects if r.tag == tag]
        if not found:
            raise KeyError(f"no shape tagged {tag!r}")
        return found

    def remove(self, tag):
        self.rects = [r for r in self.rects if r.tag != tag]


def _um(v):
    return f"{snap(v):g}um"


def tcl(d: Drawing, name: str) -> str:
    """Tcl that paints the drawing into a new cell `name`, sets ports, saves .mag and writes GDS."""
    lines = ["snap internal", f"load {name}", "box 0 0 0 0"]
    for layer in ORDER:
        for r in d.rects:
            if r.layer == layer:
                lines.append(f"box {_um(r.x1)} {_um(r.y1)} {_um(r.x2)} {_um(r.y2)}; paint {layer}")
    for i, p in enumerate(d.ports, 1):
        x1, y1, x2, y2 = p.rect
        lines += [f"box {_um(x1)} {_um(y1)} {_um(x2)} {_um(y2)}",
                  f"label {p.name} c {p.layer}", f"port make {i}",
                  f"port class {p.cls}", f"port use {p.use}"]
    for lb in d.labels:            # no `port make`: a net name, not a pin
        x1, y1, x2, y2 = lb.rect
        lines += [f"box {_um(x1)} {_um(y1)} {_um(x2)} {_um(y2)}", f"label {lb.name} c {lb.layer}"]
    lines += [f"save {name}", f"gds write {name}", "quit -noprompt"]
    return "\n".join(lines) + "\n"


def run(script: str, out_dir: Path, stem: str) -> str:
    """Run a Tcl script in Magic (batch, sky130A), in out_dir; return the log, raise on a Tcl error."""
    out_dir.mkdir(parents=True, exist_ok=True)
    path = out_dir / f"{stem}.tcl"
    path.write_text(script)
    rc = tech.MAGICRC
    p = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), path.name], cwd=out_dir,
                       stdin=subprocess.DEVNULL, capture_output=True, text=True)
    log = p.stdout + p.stderr
    (out_dir / f"{stem}.magic.log").write_text(log)
    if p.returncode != 0 or "Error" in log and "while executing" in log:
        raise RuntimeError(f"magic failed on {path}; log {out_dir / (stem + '.magic.log')}")
    return log


def write_cell(d: Drawing, name: str, out_dir: Path) -> tuple[Path, Path]:
    """Paint, save and stream out one cell; returns (.mag, .gds)."""
    out_dir = Path(out_dir)
    for ext in (".mag", ".gds"):
        (out_dir / f"{name}{ext}").unlink(missing_ok=True)   # `load` would otherwise reopen an old cell
    run(tcl(d, name), out_dir, name)
    mag, gds = out_dir / f"{name}.mag", out_dir / f"{name}.gds"
    if not mag.exists() or not gds.exists():
        raise RuntimeError(f"magic wrote no {mag.name}/{gds.name} in {out_dir}")
    return mag, gds


def build_cell(name: str, draw: Callable, plant: Callable, pins: list[str], out_dir: Path,
               sizes: dict | None = None, fault: str | None = None) -> Layout:
    """Draw cell `name` from sizes[name] (default cells.nominal()), plant `fault`, write its .mag and GDS."""
    d, W, H = draw((sizes or cells.nominal())[name])
    plant(d, fault)
    mag, gds = write_cell(d, name, Path(out_dir))
    return Layout(name, mag, gds, (W, H), list(pins))


def drc_count(out_dir: Path, name: str) -> dict[str, int]:
    """Magic drc(full) error boxes per rule, counted from `drc listall why` (not `drc count`)."""
    script = (f"load {name}\nselect top cell\nexpand\ndrc style drc(full)\ndrc euclidean on\n"
              "drc check\ndrc catchup\n"
              "foreach {why boxes} [drc listall why] { puts \"LMDRC [llength $boxes] $why\" }\n"
              "puts LMDRC_DONE\nquit -noprompt\n")
    log = run(script, Path(out_dir), f"{name}_drc")
    if "LMDRC_DONE" not in log:
        raise RuntimeError(f"magic DRC of {name} did not finish; see {out_dir}")
    counts: dict[str, int] = {}
    for line in log.splitlines():
        if line.startswith("LMDRC ") and not line.startswith("LMDRC_DONE"):
            n, why = line[6:].split(" ", 1)
            counts[why] = counts.get(why, 0) + int(n)
    return counts


def save_cell(lines: list[str], out_dir: Path, name: str) -> tuple[Path, Path]:
    """Run Tcl `lines` that built cell `name`, then save its .mag and GDS in out_dir (stale ones removed
    first, so a Magic failure cannot leave an old view behind)."""
    lines = lines + [f"save {name}", f"gds write {name}", "quit -noprompt"]
    for ext in (".mag", ".gds"):
        (out_dir / f"{name}{ext}").unlink(missing_ok=True)
    run("\n".join(lines) + "\n", out_dir, name)
    mag, gds = out_dir / f"{name}.mag", out_dir / f"{name}.gds"
    if not mag.exists() or not gds.exists():
        raise RuntimeError(f"magic wrote no {mag.name}/{gds.name} in {out_dir}")
    return mag, gds
