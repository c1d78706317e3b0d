"""LEF views written by Magic (`lef write`) from our built layouts, then given each pin's direction and use.

cell8t, twin6_cell (LEF_CELLS; the twin cell's LEF is not written yet, the views issue's): `-toplayer`
(each pin on the highest layer it reaches, lower layers as obstructions), SIZE = the tile pitch (FIXED_BBOX
at the origin), since the cells abut at their pitch and their wells and rails overhang it. The block: `-hide`
(pins where their labels are, everything else one obstruction per layer), SIZE = the layout's bounding box.
Directions come from the pins doc / symbol.direction, not from Magic's port classes; VDD, VSS get USE POWER /
GROUND.

    python -m latchmargin.views.lef     -> views/cell8t.lef, views/twin6_cell.lef, views/twin_rf16x8.lef
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from latchmargin import BUILD, tech
from latchmargin.layout import Layout, magic
from latchmargin.views import symbol

LEF_DIRECTION = {"in": "INPUT", "out": "OUTPUT", "inout": "INOUT", "supply": "INOUT"}
LEF_USE = {"VDD": "POWER", "VSS": "GROUND"}
LEF_CELLS = ("cell8t", "twin6_cell")   # drawn cells (latchmargin.layout.<cell>) with a LEF


def magic_lef(layout: Layout, out: Path, mode: str, size: tuple[float, float] | None = None) -> Path:
    """Magic `lef write <out> <mode>` of the built layout; size=(w, h) fixes the macro box at the origin."""
    out = Path(out).resolve()
    out.parent.mkdir(parents=True, exist_ok=True)
    out.unlink(missing_ok=True)
    mag = Path(layout.mag).resolve()
    lines = ["snap internal", f"path search [concat {mag.parent} [path search]]", f"load {layout.name}"]
    if size:
        lines += [f"box 0um 0um {magic._um(size[0])} {magic._um(size[1])}", "property FIXED_BBOX [box values]"]
    lines += [f"lef write {out} {mode}", "quit -noprompt"]
    magic.run("\n".join(lines) + "\n", out.parent, f"{out.stem}_lef")
    if not out.exists():
        raise RuntimeError(f"magic wrote no {out}; log {out.parent / (out.stem + '_lef.magic.log')}")
    return out


def set_pins(lef: str, direction) -> str:
    """Each PIN's DIRECTION from direction(pin) (in/out/inout/supply) and USE from LEF_USE; the obsolete
    NOWIREEXTENSIONATPIN line (LEF 5.6+) dropped."""
    out, pin = [], None
    for line in lef.splitlines():
        m = re.match(r"^\s*PIN\s+(\S+)", line)
        if m:
            pin = m.group(1)
        elif re.match(r"^\s*END\s+", line):
            pin = None if pin and line.split()[1] == pin else pin
        if "NOWIREEXTENSIONATPIN" in line:
            continue
        if pin and re.match(r"^\s*DIRECTION\s", line):
            line = f"    DIRECTION {LEF_DIRECTION[direction(pin)]} ;"
        elif pin and re.match(r"^\s*USE\s", line):
            line = f"    USE {LEF_USE.get(pin, 'SIGNAL')} ;"
        out.append(line)
    return "\n".join(out) + "\n"


@dataclass
class Macro:
    """What a LEF says about one macro: name, SIZE (um), pins {name: (direction, use, [(layer, rect)])}."""
    name: str
    size: tuple[float, float]
    pins: dict
    obstruction_layers: list[str]


def write_view(layout: Layout, view: symbol.View, out: Path, mode: str, size=None) -> Path:
    """A tapless cell's LEF is its bare bit cell's (what the array abuts; the strap row is a cell of its
    own), under the cell's name; FOREIGN keeps the GDS cell the array places."""
    work = BUILD / "views" / "lef"
    drawn = layout.bit or layout
    raw = magic_lef(drawn, work / f"{view.stem}_magic.lef", mode, size)
    text = raw.read_text()
    if drawn is not layout:
        text = re.sub(rf"^(MACRO|END) {re.escape(drawn.name)}$", rf"\1 {layout.name}", text, flags=re.M)
    out = Path(out)
    out.write_text(set_pins(text, lambda p: symbol.direction(view, p)))
    return out


def block_layout(out_dir: Path, rows: int, cols: int) -> Layout:
    """The whole block (latchmargin.layout.block: periphery placed, cell twin_rf)."""
    import importlib
    block = importlib.import_module("latchmargin.layout.block")
    return block.build(out_dir, rows=rows, cols=cols)


def block_view(rows: int, cols: int) -> symbol.View:
    from latchmargin.benches import pattern
    return symbol.View(f"twin_rf{rows}x{cols}", pattern.BLOCK, "latchmargin/cells/twin_rf.spice.j2",
                       pattern.pins(rows, cols))


def cell_views() -> list[symbol.View]:
    """The views of LEF_CELLS, pins from their templates."""
    return [symbol.cell_view(cell) for cell in LEF_CELLS]


def write_cells(out_dir: Path = symbol.VIEWS) -> list[tuple[Path, Layout, symbol.View]]:
    """LEFs of LEF_CELLS (cell8t, twin6_cell), built fresh in build/views/."""
    from latchmargin.layout import cell8t, twin6_cell
    build = {"cell8t": cell8t.build, "twin6_cell": twin6_cell.build}
    done = []
    for v in cell_views():
        lay = build[v.subckt](BUILD / "views" / v.stem)
        done.append((write_view(lay, v, Path(out_dir) / f"{v.stem}.lef", "-toplayer", lay.pitch_um), lay, v))
    return done


def write_block(out_dir: Path = symbol.VIEWS, rows: int = symbol.BLOCK[0], cols: int = symbol.BLOCK[1],
                layout: Layout | None = None) -> tuple[Path, Layout, symbol.View]:
    lay = layout or block_layout(BUILD / "views" / f"block_{rows}x{cols}", rows, cols)
    v = block_view(rows, cols)
    return write_view(lay, v, Path(out_dir) / f"{v.stem}.lef", "-hide"), lay, v


OPENROAD_DUMP = """
foreach lib [[ord::get_db] getLibs] {
  set dbu [$lib getDbUnitsPerMicron]
  foreach m [$lib getMasters] {
    puts "LM_MACRO [$m getName] [expr {[$m getWidth] / double($dbu)}] [expr {[$m getHeight] / double($dbu)}]"
    foreach t [$m getMTerms] {
      foreach mp [$t getMPins] { foreach b [$mp getGeometry] {
        puts "LM_PIN [$t getName] [$t getIoType] [$t getSigType] [[$b getTechLayer] getName]"
      } }
    }
    foreach b [$m getObstructions] { puts "LM_OBS [[$b getTechLayer] getName]" }
  }
}
"""


def tech_lef() -> Path:
    return tech.TECH_LEF


def read_openroad(lefs: list[Path], workdir: Path) -> dict[str, Macro]:
    """Read the LEFs with OpenROAD (`read_lef` after the kit's tech LEF) and return what it understood.
    Raises on any OpenROAD error or warning about our files."""
    import subprocess
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    script = workdir / "read_lef.tcl"
    script.write_text("\n".join([f"read_lef {tech_lef()}"] + [f"read_lef {Path(p).resolve()}" for p in lefs])
                      + OPENROAD_DUMP + "exit\n")
    p = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)], stdin=subprocess.DEVNULL,
                       capture_output=True, text=True, cwd=workdir)
    log = p.stdout + p.stderr
    (workdir / "read_lef.log").write_text(log)
    return parse_openroad(log, p.returncode)


def parse_openroad(log: str, returncode: int) -> dict[str, Macro]:
    """The macros of an OpenROAD read_lef log (OPENROAD_DUMP's LM_ lines). Raises on a non-zero exit or on
    any ERROR or WARNING line about our LEFs; only the lines naming the kit's tech LEF (.tlef) are not
    ours to fix and pass."""
    ours = [ln for ln in log.splitlines() if ("ERROR" in ln or "WARNING" in ln) and "tlef" not in ln]
    if returncode != 0 or ours:
        raise RuntimeError(f"openroad read_lef failed (exit {returncode}): {'; '.join(ours)[:2000]}")
    macros: dict[str, Macro] = {}
    cur = None
    for ln in log.splitlines():
        f = ln.split()
        if ln.startswith("LM_MACRO "):
            cur = macros[f[1]] = Macro(f[1], (float(f[2]), float(f[3])), {}, [])
        elif ln.startswith("LM_PIN "):
            d, u, layers = cur.pins.setdefault(f[1], (f[2], f[3], []))
            layers.append(f[4])
        elif ln.startswith("LM_OBS "):
            cur.obstruction_layers.append(f[1])
    return macros


def gds_bbox(gds: Path) -> tuple[float, float, float, float]:
    """Bounding box (um) of the top cell of a GDS, read by KLayout (not by Magic, who wrote the LEF)."""
    import subprocess
    import tempfile
    code = ("import pya\nly = pya.Layout()\nly.read(gds)\nb = ly.top_cell().dbbox()\n"
            "print('LM_BBOX', b.left, b.bottom, b.right, b.top)\n")
    with tempfile.NamedTemporaryFile("w", suffix=".py", delete=False) as f:
        f.write(code)
    p = subprocess.run(["klayout", "-b", "-rd", f"gds={Path(gds).resolve()}", "-r", f.name],
                       capture_output=True, text=True, stdin=subprocess.DEVNULL)
    Path(f.name).unlink()
    m = re.search(r"LM_BBOX (\S+) (\S+) (\S+) (\S+)", p.stdout)
    if not m:
        raise RuntimeError(f"klayout read no bbox of {gds}: {p.stdout}{p.stderr}")
    return tuple(round(float(x), 3) for x in m.groups())


# A LEF SIZE may differ from the layout's box by half the 0.005 um manufacturing grid (a box rounded to the
# grid); 0.0025 itself matches. The difference is rounded to 1 pm first, so that float noise in the
# subtraction (7.0025 - 7.0 = 0.0025000000000004) does not decide at the limit.
SIZE_TOL = 0.0025


def size_matches(got: tuple[float, float], want: tuple[float, float]) -> bool:
    """Both axes (um) within SIZE_TOL, inclusive."""
    return all(round(abs(a - b), 6) <= SIZE_TOL for a, b in zip(got, want))


def compare(macro: Macro, name: str, pins: list[str], size: tuple[float, float], direction) -> list[str]:
    """Differences between a macro as read back and what the layout and the pins doc say (empty: match)."""
    bad = []
    if macro.name != name:
        bad.append(f"macro {macro.name}, expected {name}")
    if not size_matches(macro.size, size):
        bad.append(f"{name}: SIZE {macro.size[0]:.3f} x {macro.size[1]:.3f}, layout {size[0]:.3f} x {size[1]:.3f}")
    missing = [p for p in pins if p not in macro.pins]
    extra = [p for p in macro.pins if p not in pins]
    if missing or extra:
        bad.append(f"{name}: pins missing {missing}, extra {extra}")
    for p, (d, use, layers) in macro.pins.items():
        if p not in pins:
            continue
        if not layers:
            bad.append(f"{name}: pin {p} has no shape")
        if d != LEF_DIRECTION[direction(p)] or use != LEF_USE.get(p, "SIGNAL"):
            bad.append(f"{name}: pin {p} is {d}/{use}")
    if not macro.obstruction_layers:
        bad.append(f"{name}: no obstructions")
    return bad


def main(argv=None) -> bool:
    """The `views` step: xschem symbols (checked by netlisting them with xschem) and LEFs (checked by reading
    them back with OpenROAD against the layouts) -> views/, reports/views.md."""
    from latchmargin import REPORTS
    work = BUILD / "views"
    syms = symbol.write()
    vs = symbol.views()
    sym_bad = symbol.check(syms, [(v.subckt, v.pins) for v in vs], work / "xschem")
    checks = [(p.name, len(v.pins), "; ".join(b for b in sym_bad if p.name in b) or "match")
              for p, v in zip(syms, vs)]
    # (LEF, layout, view, the size the LEF must state): cells at their pitch, the block at its GDS box
    lefs = [(p, lay, v, lay.pitch_um) for p, lay, v in write_cells()]
    block_missing, notes = "", []
    try:
        p, lay, v = write_block()
        x1, y1, x2, y2 = gds_bbox(lay.gds)
        lefs.append((p, lay, v, (x2 - x1, y2 - y1)))
        if not size_matches(lay.pitch_um, (x2 - x1, y2 - y1)):
            notes.append(f"The block's outline from layout.block is {lay.pitch_um[0]:.3f} x {lay.pitch_um[1]:.3f} um; "
                         f"its geometry reaches {x1:.3f} .. {x2:.3f} x {y1:.3f} .. {y2:.3f} um (wells and local "
                         "interconnect of the edge cells past the outline), so the LEF box is the geometry's box.")
    except ModuleNotFoundError as e:
        block_missing = f"block layout not built yet ({e.name}): no {block_view(*symbol.BLOCK).stem}.lef"
    macros = read_openroad([p for p, *_ in lefs], work / "openroad")
    rows, ok = [], not sym_bad and not block_missing
    for p, lay, v, size in lefs:
        m = macros.get(v.subckt)
        bad = compare(m, v.subckt, v.pins, size, lambda q: symbol.direction(v, q)) if m else ["not read"]
        ok &= not bad
        got = f"{m.size[0]:.3f} x {m.size[1]:.3f} | {len(m.pins)}" if m else "- | -"
        rows.append(f"| {p.name} | {v.subckt} | {got} | {size[0]:.3f} x {size[1]:.3f} | {'; '.join(bad) or 'match'} |")
    text = ["# Views: symbols and LEF (generated by `python -m latchmargin views`)", "",
            "## xschem symbols, netlisted by `xschem -n -s -q -x`, against the templates' subckt pins", "",
            "| symbol | pins | netlisted instance vs subckt |", "|---|---|---|",
            *[f"| {n} | {k} | {r} |" for n, k, r in checks], "",
            "## LEF (Magic `lef write`), read back by OpenROAD `read_lef`", "",
            "Cells: SIZE = tile pitch; block: SIZE = bounding box of its GDS (read by KLayout).", "",
            "| LEF | macro | SIZE read (um) | pins | layout (um) | vs layout and pins doc |",
            "|---|---|---|---|---|---|", *rows, "", *notes, ""]
    if block_missing:
        text += [f"FAIL: {block_missing}", ""]
    (REPORTS / "views.md").write_text("\n".join(text))
    print(REPORTS / "views.md", "PASS" if ok else "FAIL")
    return ok


if __name__ == "__main__":
    raise SystemExit(0 if main() else 1)
