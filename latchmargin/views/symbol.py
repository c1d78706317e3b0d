"""xschem symbols of the block and of each cell, their pins taken from the rendered SPICE templates.

One pin box per subckt pin (buses expanded), written in subckt order, so xschem's @pinlist netlists the
instance's nodes in exactly the subckt's order. Inputs on the left, outputs and bidirectional pins on the
right, VDD on top, VSS at the bottom. type=subcircuit; spice_sym_def names the template that defines the
subckt, so xschem does not look for a schematic of it.

    python -m latchmargin.views.symbol      -> views/cell8t.sym, views/twin_cell.sym, views/twin_rf16x8.sym
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from latchmargin import BUILD, ROOT, cells
from latchmargin.benches import pattern
from latchmargin.layout import extract, lvs

VIEWS = ROOT / "views"
PINS_DOC = VIEWS / "twin_rf16x8_pins.md"
PITCH = 20            # xschem units between pins
STUB = 20             # pin stub length outside the body
BLOCK = pattern.FULL  # rows, cols of the signed-off block


@dataclass
class View:
    """One symbol/LEF view: the file stem, the subckt it stands for, its template, and its pins."""
    stem: str
    subckt: str
    template: str
    pins: list[str]


def block_doc_directions(doc: Path = PINS_DOC) -> dict[str, str]:
    """Pin prefix (trailing index stripped) -> in / out / supply, from the block's pin table."""
    dirs = {}
    for line in doc.read_text().splitlines():
        m = re.match(r"^\|\s*([A-Z][^|]*?)\s*\|\s*(in|out|inout|supply)\s*\|", line)
        if not m:
            continue
        for name in re.split(r",\s*|\.\.", m.group(1)):
            dirs[re.sub(r"\d+$", "", name.strip())] = m.group(2)
    return dirs


# The cells' pins: word and transfer lines are driven into the cell; bitlines are driven or read. T: the twin
# cell's transfer gate line; VSSA / VSSB: its per-file core ground rails, driven low or raised for a copy.
# TA2B / TB2A: the six-device twin's transfer enables (its LEF, lef.LEF_CELLS).
CELL_DIRECTIONS = {"WWL": "in", "RWL": "in", "T": "in", "VSSA": "inout", "VSSB": "inout",
                   "TA2B": "in", "TB2A": "in", "VDD": "supply", "VSS": "supply"}
# the cells with a symbol: the 8T and the twin cell (its pins from its template; no layout needed)
SYMBOL_CELLS = ("cell8t", "twin_cell")


def direction(view: View, pin: str) -> str:
    """in / out / inout / supply of a pin of a view."""
    if view.subckt == pattern.BLOCK:
        return block_doc_directions()[re.sub(r"\d+$", "", pin)]
    return CELL_DIRECTIONS.get(re.sub(r"_[AB]$", "", pin), "inout")


def cell_view(cell: str) -> View:
    """The view of one cell, its pins read from its rendered template (not from a hand-kept list)."""
    text = lvs.schematic(cell, BUILD / "views").read_text()
    return View(cell, cell, f"latchmargin/cells/{cell}.spice.j2", extract.subckt_pins(text, cell))


def views() -> list[View]:
    """The symbols' views: SYMBOL_CELLS and the block, pins read from the rendered templates."""
    out = [cell_view(cell) for cell in SYMBOL_CELLS]
    rows, cols = BLOCK
    text = pattern.block_netlist(rows, cols)
    out.append(View(f"twin_rf{rows}x{cols}", pattern.BLOCK, "latchmargin/cells/twin_rf.spice.j2",
                    extract.subckt_pins(text, pattern.BLOCK)))
    return out


def symbol_text(view: View) -> str:
    """The .sym text: body box, one pin box + stub + name per pin, in subckt order."""
    sides = {"left": [], "right": [], "top": [], "bottom": []}
    for p in view.pins:
        d = direction(view, p)
        side = ("top" if p == "VDD" else "bottom") if d == "supply" else ("left" if d == "in" else "right")
        sides[side].append(p)
    n = max(len(sides["left"]), len(sides["right"]), 1)
    half_h = (n + 1) * PITCH // 2
    half_h += half_h % 10
    longest = max(len(p) for p in view.pins)
    half_w = max(80, 10 * ((longest * 9 + 20) // 10))
    where = {}
    for side, sign in (("left", -1), ("right", 1)):
        for k, p in enumerate(sides[side]):
            where[p] = (sign * (half_w + STUB), -half_h + PITCH * (k + 1), side)
    for side, sign in (("top", -1), ("bottom", 1)):
        for k, p in enumerate(sides[side]):
            where[p] = (-PITCH * (len(sides[side]) - 1) // 2 + PITCH * k, sign * (half_h + STUB), side)
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}",
             "K {type=subcircuit",
             f'format="@name @pinlist {view.subckt}"',
             'template="name=x1"',
             f'spice_sym_def="* {view.subckt}: subckt rendered from {view.template}"',
             "}", "V {}", "S {}", "E {}",
             f"B 4 {-half_w} {-half_h} {half_w} {half_h} {{}}"]
    xschem_dir = {"in": "in", "out": "out", "inout": "inout", "supply": "inout"}
    for p in view.pins:                       # subckt order: this is the netlisted order
        x, y, side = where[p]
        d = xschem_dir[direction(view, p)]
        if side in ("left", "right"):
            body = -half_w if side == "left" else half_w
            lines.append(f"L 4 {x} {y} {body} {y} {{}}")
            tx, align = (body + 5, 0) if side == "left" else (body - 5, 1)
            lines.append(f"T {{{p}}} {tx} {y - 6} 0 {align} 0.2 0.2 {{}}")
        else:
            body = -half_h if side == "top" else half_h
            lines.append(f"L 4 {x} {y} {x} {body} {{}}")
            ty = body + 4 if side == "top" else body - 16
            lines.append(f"T {{{p}}} {x - 12} {ty} 0 0 0.2 0.2 {{}}")
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={p} dir={d}}}")
    lines += [f"T {{@symname}} {-half_w + 10} {-half_h - 30} 0 0 0.3 0.3 {{}}",
              f"T {{@name}} {-half_w + 10} {half_h + 35} 0 0 0.2 0.2 {{}}"]
    return "\n".join(lines) + "\n"


def symbol_pins(sym_text: str) -> list[str]:
    """Pin names of a .sym in file order (xschem's @pinlist order)."""
    return re.findall(r"^B 5 [^{]*\{[^}]*\bname=(\S+?)[\s}]", sym_text, re.M)


def pin_centres(sym_text: str) -> list[tuple[str, float, float]]:
    """(name, x, y) of each pin box, in file order."""
    return [(m[5], (float(m[1]) + float(m[3])) / 2, (float(m[2]) + float(m[4])) / 2)
            for m in re.finditer(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{[^}]*\bname=(\S+?)[\s}]", sym_text, re.M)]


def instance_schematic(syms: list[Path]) -> str:
    """A schematic with one instance x<k> of each symbol, side by side, and a net label on every pin,
    named as the pin: the netlisted instance line then shows the pin names in @pinlist order."""
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    x0 = 0
    for k, sym in enumerate(syms):
        lines.append(f"C {{{Path(sym).resolve()}}} {x0} 0 0 0 {{name=x{k}}}")
        for j, (name, x, y) in enumerate(pin_centres(Path(sym).read_text())):
            lines.append(f"C {{lab_pin.sym}} {x0 + x:g} {y:g} 0 0 {{name=l{k}_{j} lab={name}}}")
        x0 += 1000
    return "\n".join(lines) + "\n"


def xschem_netlist(sch: Path, workdir: Path) -> str:
    """SPICE netlist of a schematic by xschem in batch (-n -s -q -x). An empty rcfile keeps a user's
    ~/.xschem/xschemrc out; the system xschemrc (device library path, lab_pin.sym) is still read.
    xschem exits 10 when its ERC finds undriven nets (every net here is a bare label), so the verdict is
    the netlist it writes, not the exit code."""
    import subprocess
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    rc = workdir / "empty_xschemrc"
    rc.write_text("# no user settings\n")
    out = workdir / f"{Path(sch).stem}.spice"
    out.unlink(missing_ok=True)
    p = subprocess.run(["xschem", "--rcfile", str(rc), "-n", "-s", "-q", "-x", "-r", "-o", str(workdir),
                        "-N", out.name, "-l", str(workdir / "xschem.log"), str(Path(sch).resolve())],
                       stdin=subprocess.DEVNULL, capture_output=True, text=True)
    if not out.exists():
        raise RuntimeError(f"xschem wrote no netlist (exit {p.returncode}): {p.stdout}{p.stderr}")
    return out.read_text()


def instance_pins(netlist: str, inst: str) -> tuple[list[str], str]:
    """(nodes, subckt name) of instance line `inst` in an xschem SPICE netlist."""
    text = re.sub(r"\n\+", " ", netlist)
    m = re.search(rf"^{re.escape(inst)}\s+(.*)$", text, re.M)
    if not m:
        raise ValueError(f"no instance {inst} in the netlist")
    toks = [t for t in m.group(1).split() if "=" not in t]
    return toks[:-1], toks[-1]


def check(sym_paths: list[Path], subckts: list[tuple[str, list[str]]], workdir: Path) -> list[str]:
    """Netlist an instance of each symbol with xschem and compare its nodes and subckt name with the
    subckt's (name, pins). Returns the differences (empty: all match)."""
    workdir = Path(workdir)
    sch = workdir / "symbols_top.sch"
    workdir.mkdir(parents=True, exist_ok=True)
    sch.write_text(instance_schematic(sym_paths))
    net = xschem_netlist(sch, workdir)
    return compare_netlist(net, [Path(sym).name for sym in sym_paths], subckts)


def compare_netlist(netlist: str, symbols: list[str], subckts: list[tuple[str, list[str]]]) -> list[str]:
    """Instance x<k> of an xschem netlist (instance_schematic's, one per symbol) against subckt k's
    (name, pins): the subckt name equal, the nodes equal to the pins in order (the order is what binds a
    node to a pin). Returns the differences (empty: all match)."""
    bad = []
    for k, (sym, (name, pins)) in enumerate(zip(symbols, subckts)):
        try:
            got, model = instance_pins(netlist, f"x{k}")
        except ValueError as e:
            bad.append(f"{sym}: {e}")
            continue
        if model != name:
            bad.append(f"{sym}: netlists subckt {model}, expected {name}")
        if got != pins:
            missing = [p for p in pins if p not in got]
            extra = [p for p in got if p not in pins]
            first = next((i for i, (a, b) in enumerate(zip(got, pins)) if a != b), min(len(got), len(pins)))
            bad.append(f"{sym}: {len(got)} pins vs {len(pins)}; missing {missing}, extra {extra}, "
                       f"first difference at position {first}")
    return bad


def write(out_dir: Path = VIEWS) -> list[Path]:
    out_dir.mkdir(parents=True, exist_ok=True)
    paths = []
    for v in views():
        path = out_dir / f"{v.stem}.sym"
        path.write_text(symbol_text(v))
        paths.append(path)
    return paths


def main(argv=None) -> bool:
    for p in write():
        print(p)
    return True


if __name__ == "__main__":
    raise SystemExit(0 if main() else 1)
