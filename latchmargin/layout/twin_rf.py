"""The twin register file's array: rows x cols six-device twins (twin6_cell.py, the cell the block layout is
still drawn on) placed by Magic, with its lines brought to the boundary, and the netlist it must match (rows x
cols twin6_cell instances of the cell template).

Placement as tiling.tile: odd columns flipped left-right (shared VDD strap, mirrored taps), odd rows flipped
top-bottom (shared VDD rails). Word lines (m1) and transfer lines (m3) run through the row and are carried
on to the left edge; bitlines (m2) run through the column and are carried on above the top edge. Each
row has two VSS rails (A's and B's) that no cell ties to the next row, so an m2 strap left of the array
joins every VSS rail (via1 on the rails); VDD rails are joined by the cells' own m2 straps.

Pins (one set per row r / column c):  WWL_A<r> RWL_A<r> WWL_B<r> RWL_B<r> TA2B<r> TB2A<r> (left edge),
WBL_A<c> WBLB_A<c> RBL_A<c> WBL_B<c> WBLB_B<c> RBL_B<c> (top edge), VDD VSS (left edge).
Bits: each twin cell holds two bits (one in file A, one in file B), so rows x cols x 2 bits.
"""
from __future__ import annotations

from pathlib import Path

from latchmargin import cells
from latchmargin.layout import Layout, drc, lvs, magic, twin6_cell

ROWS, COLS = 16, 8
ROW_LINES = ["WWL_A", "RWL_A", "WWL_B", "RWL_B", "TA2B", "TB2A"]
COL_LINES = ["WBL_A", "WBLB_A", "RBL_A", "WBL_B", "WBLB_B", "RBL_B"]
LEFT = 1.2            # the row lines' reach left of the array (room for the VSS strap)
TOP = 0.6             # the bitlines' reach above the array
X_VSS = -0.75         # centre of the VSS strap (m2) left of the array
VIA, PAD = 0.26, 0.32  # via1 as drawn in Magic; its m1/m2 pad


def pins(rows: int = ROWS, cols: int = COLS) -> list[str]:
    return ([f"{n}{r}" for r in range(rows) for n in ROW_LINES]
            + [f"{n}{c}" for c in range(cols) for n in COL_LINES] + ["VDD", "VSS"])


def cell_geometry(sizes: dict) -> dict:
    """From the drawn twin's (twin6_cell) drawing: y span of each row line (m1/m3 through the cell), x centre
    of each bitline, y centres of the VSS and VDD rails, and the pitch."""
    d, w, h = twin6_cell.draw(sizes)
    port = {p.name: p for p in d.ports}
    rows = {}
    for name in ROW_LINES:
        p = port[name]
        yc = (p.rect[1] + p.rect[3]) / 2
        r = next(r for r in d.rects if r.layer == p.layer and r.x1 <= 0 and r.x2 >= w and r.y1 <= yc <= r.y2)
        rows[name] = (p.layer, r.y1, r.y2)
    cols = {name: (port[name].rect[0] + port[name].rect[2]) / 2 for name in COL_LINES}
    rails = sorted((r.y1 + r.y2) / 2 for r in d.rects
                   if r.layer == "metal1" and r.x1 < 0 and r.x2 > w)       # VDD, VSS_A, VSS_B, VDD
    return {"w": w, "h": h, "rows": rows, "cols": cols, "vss": rails[1:3], "vdd": [rails[0], rails[3]],
            "half_bl": (port["WBL_A"].rect[2] - port["WBL_A"].rect[0]) / 2}


def _flip_y(y, j, h):           # odd rows are flipped top-bottom
    return (j + 1) * h - y if j % 2 else j * h + y


def _flip_x(x, i, w):
    return (i + 1) * w - x if i % 2 else i * w + x


def build(out_dir: Path, rows: int = ROWS, cols: int = COLS, sizes: dict | None = None,
          fault: tuple[str, int, int] | None = None, block: bool = False) -> Layout:
    """Build cell twin_rf_array (rows x cols). fault = (name, row, col): that one cell is a twin6_cell
    drawn with a twin6_cell fault (in its file A), e.g. ("read_gate_open", 3, 5). block=True: the form
    placed in the block (block.py): no ports and no bitline stubs above the array (the block's column
    circuits take the bitlines from the array's edges)."""
    out_dir = Path(out_dir)
    sizes = sizes or cells.nominal()
    cell = twin6_cell.build(out_dir, sizes)
    bad = None
    if fault is not None:
        fname, fr, fc = fault
        if fname not in twin6_cell.FAULTS:
            raise ValueError(f"unknown fault {fname!r}; known: {', '.join(twin6_cell.FAULTS)}")
        d, _, _ = twin6_cell.draw(sizes, fname)
        bad = f"twin6_cell_{fname}"
        magic.write_cell(d, bad, out_dir)
    g = cell_geometry(sizes)
    w, h = g["w"], g["h"]
    name = "twin_rf_array"
    um = magic._um
    lines = ["snap internal", f"addpath {out_dir.resolve()}", f"load {cell.name}"]
    if bad:
        lines.append(f"load {bad}")
    lines += [f"load {name}"]
    for j in range(rows):
        for i in range(cols):
            fx, fy = i % 2, j % 2
            orient = {(0, 0): "0", (1, 0): "h", (0, 1): "v", (1, 1): "180"}[(fx, fy)]
            which = bad if fault and (j, i) == (fault[1], fault[2]) else cell.name
            lines.append(f"getcell {which} {orient} child 0 0 parent {um((i + fx) * w)} {um((j + fy) * h)}")

    paint, ports = [], []

    def box(layer, x1, y1, x2, y2):
        paint.append(f"box {um(x1)} {um(y1)} {um(x2)} {um(y2)}; paint {layer}")

    def via1(x, y):
        box("metal1", x - PAD / 2 - 0.03, y - PAD / 2, x + PAD / 2 + 0.03, y + PAD / 2)
        box("metal2", x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
        box("via1", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)

    x0, top = -LEFT, rows * h + TOP
    for j in range(rows):
        for n in ROW_LINES:
            layer, y1, y2 = g["rows"][n]
            a, b = sorted((_flip_y(y1, j, h), _flip_y(y2, j, h)))
            box(layer, x0, a, 0, b)
            ports.append((f"{n}{j}", layer, (x0, a, x0 + 0.1, b)))
        for y in g["vss"]:
            yc = _flip_y(y, j, h)
            box("metal1", X_VSS - 0.3, yc - twin6_cell.RAIL, 0, yc + twin6_cell.RAIL)
            via1(X_VSS, yc)
    vss_ys = [_flip_y(y, j, h) for j in range(rows) for y in g["vss"]]
    box("metal2", X_VSS - 0.15, min(vss_ys) - PAD / 2, X_VSS + 0.15, max(vss_ys) + PAD / 2)
    # VDD: the bottom rail on to the left edge, where its pin is
    box("metal1", x0, -twin6_cell.RAIL, 0, twin6_cell.RAIL)
    ports.append(("VDD", "metal1", (x0, -twin6_cell.RAIL, x0 + 0.1, twin6_cell.RAIL)))
    ports.append(("VSS", "metal2", (X_VSS - 0.15, min(vss_ys) - PAD / 2, X_VSS + 0.15, min(vss_ys))))
    hb = g["half_bl"]
    for i in range(cols if not block else 0):
        for n in COL_LINES:
            xc = _flip_x(g["cols"][n], i, w)
            box("metal2", xc - hb, rows * h - 0.2, xc + hb, top)
            ports.append((f"{n}{i}", "metal2", (xc - hb, top - 0.1, xc + hb, top)))
    order = pins(rows, cols)
    if not block:
        ports.sort(key=lambda p: order.index(p[0]))
    lines += paint
    for k, (pn, layer, (a, b, c, e)) in enumerate([] if block else ports, 1):
        use = {"VDD": "power", "VSS": "ground"}.get(pn, "signal")
        lines += [f"box {um(a)} {um(b)} {um(c)} {um(e)}", f"label {pn} c {layer}", f"port make {k}",
                  "port class inout", f"port use {use}"]
    mag, gds = magic.save_cell(lines, out_dir, name)
    return Layout(name, mag, gds, (cols * w, rows * h), order)


def array_netlist(out_dir: Path, rows: int = ROWS, cols: int = COLS, sizes: dict | None = None) -> Path:
    """The array's schematic: the twin6_cell template's subckt and rows x cols instances of it."""
    out_dir = Path(out_dir)
    cell_text = lvs.schematic("twin6_cell", out_dir, sizes).read_text()
    out = [cell_text, f".subckt twin_rf_array {' '.join(pins(rows, cols))}"]
    for r in range(rows):
        for c in range(cols):
            bl = [f"{n}{c}" for n in COL_LINES]
            conn = bl[0:3] + [f"WWL_A{r}", f"RWL_A{r}"] + bl[3:6] + [f"WWL_B{r}", f"RWL_B{r}",
                                                                      f"TA2B{r}", f"TB2A{r}", "VDD", "VSS"]
            out.append(f"Xc{r}_{c} {' '.join(conn)} twin6_cell")
    out.append(".ends twin_rf_array\n")
    path = out_dir / f"twin_rf_array_{rows}x{cols}_schematic.spice"
    path.write_text("\n".join(out))
    return path


def area_report(rows: int = ROWS, cols: int = COLS, sizes: dict | None = None) -> dict:
    g = cell_geometry(sizes or cells.nominal())
    core = cols * g["w"] * rows * g["h"]
    with_pins = (cols * g["w"] + LEFT) * (rows * g["h"] + TOP)
    bits = rows * cols * 2
    return {"cell_um2": g["w"] * g["h"], "array_um2": core, "array_with_straps_um2": with_pins, "bits": bits,
            "um2_per_bit": core / bits, "um2_per_bit_with_straps": with_pins / bits}


def lvs_flat(layout: Layout, schematic: Path, workdir: Path | None = None) -> lvs.LvsResult:
    """LVS of the flattened layout (every device at the top: no subcell pin or seam can hide a difference)
    against the schematic's top subckt, which netgen flattens."""
    workdir = Path(workdir or Path(layout.mag).parent / "lvs_flat").resolve()
    mag = Path(layout.mag).resolve()
    flat = f"{layout.name}_flat"
    out = workdir / f"{flat}.spice"
    out.unlink(missing_ok=True)
    drc.magic(f"path search [concat {mag.parent} [path search]]\nload {mag.stem}\nselect top cell\nexpand\n"
              f"flatten {flat}\nload {flat}\nextract path {workdir}\nextract all\next2spice lvs\n"
              f"ext2spice -p {workdir} -o {out}\n", workdir, "extract_flat")
    if not out.exists():
        raise drc.ToolError(f"magic wrote no flat LVS netlist; log {workdir / 'extract_flat.log'}")
    return lvs.compare(out, flat, Path(schematic).resolve(), layout.name, workdir)


PEERS = [("DFFRAM (standard-cell RAM, published)", 38.0), ("OpenRAM sky130 1 kB (published)", 21.5),
         ("sky130_fd_sc_hd dlxtp_1 latch (cell area, 1 bit)", 15.01)]


def main(argv=None) -> bool:
    """The block step (the array is signed off inside the whole block): see block.main."""
    from latchmargin.layout import block
    return block.main(argv)


if __name__ == "__main__":
    raise SystemExit(0 if main() else 1)
