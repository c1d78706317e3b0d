"""The twin register file block `twin_rf` laid out whole: the rows x cols twin array (twin_rf.build) with
its periphery drawn by us (periphery.py gates), power straps, taps and pins on the boundary, in the pin
order of benches/pattern.pins; sign-off (DRC both tools, flat LVS against pattern.block_netlist) and
C / R+C extraction. The array is still drawn on the six-device twin (twin6_cell), so every schematic and
driver size here is pattern's twin=pattern.LAID_OUT form.

Floor plan (x right, y up; array origin at 0, 0):

    [corner: buses ]  [ file A column circuits: one column cell per column, above the array  ]
    [row cell r    ]  [ array rows x cols (lines reach 1.2 um left, VSS strap in that margin) ]
    [corner: buses ]  [ file B column circuits: the same column cell rotated, below the array ]

Row cell (left of each row, flipped top-bottom on odd rows like the array's rows), pitch-matched to the
row: two tiers of half the row pitch, each with three driver chains (upper: TA2B, RWL_B, WWL_B; lower, its
mirror image: TB2A, RWL_A, WWL_A), VDD rails on the row boundaries (shared with the neighbour rows), one
VSS rail in the middle shared by both tiers; the wide pfets fold into more fingers than their nfets so a
chain fits half a row. Vertical m2 buses on its left (VSS, VDD, PC) and through the ta2b/tb2a chains'
inputs (TA2B, TB2A; the lower tier sits DX to the right so the two buses clear each other); word-line
inputs come from the left edge on m3; every output climbs to m4 at its line's y and drops back to m1
(word lines) or m3 (transfer lines) beside the array.

Column cell (one per column and file, mirrored like the array's columns): six tiers of gates stacked
away from the array: wbl chain, wblb chain, precharge (inverter + pfet), sense (inverter + fan-out-of-4),
DIN inverter + nand(WE, DB), nand(WE, D); tiers alternate upright and flipped so neighbours share a rail
(tap band, n-well) instead of a spacing. Nets run vertically on m2 lanes (the three bitlines of the
file come out of the array as lanes) and each gate pin reaches its lane on m1 inside its tier; PC and
WE run across the whole width on m1 inside their tier. File B's bitlines sit at w - x - 0.335 of
file A's, so B's column cell is A's with lanes moved 0.335 um, rotated 180 degrees.
"""
from __future__ import annotations

import hashlib
import os
import re
from pathlib import Path

from latchmargin import cells, rel
from latchmargin.layout import Layout, drc, extract, lvs, magic, periphery, twin_rf
from latchmargin.layout.magic import Drawing, Rect

ROWS, COLS = twin_rf.ROWS, twin_rf.COLS
HALF, TAP = periphery.HALF, periphery.TAP
M2W = 0.28                 # m2 lane width (a via1 pad's width)
GAP = 0.25                 # between chains of a row tier
DX = 0.6                   # the lower row tier's offset (its TB2A bus clears the upper tier's TA2B bus)
COL_FIRST = 0.8            # first column tier's origin above the array edge
LI_SPACE = 0.17            # li.3: li to li (a column's chain ends half of it from the shared edge)
# lanes of the column cell (file A coordinates, column not mirrored)
LANES = {"WBLB": 0.28, "WBL": 2.42, "RBL": 2.98, "WBL_N": 3.56, "WBLB_N": 3.98, "DIN": 1.28, "DOUT": 0.86}
# file B (cell rotated 180 degrees): B's bitlines sit at w - x_A - 0.335, i.e. A's lanes + 0.335 before rotation
LANES_B = {"WBLB": 0.615, "WBL": 2.755, "RBL": 3.315, "WBL_N": 3.755, "WBLB_N": 1.895, "DIN": 1.475,
           "DOUT": 1.055}
# row cell: x of its buses, first chain
U_VSS, U_VDD, U_PC, U_WE, U_CHAIN = 0.35, 0.85, 1.35, 1.85, 2.0
# upper tier (file B's lines, near the row's top edge), then the lower tier (mirror image: file A's)
CHAIN_ORDER = [("TA2B", "xfer_stages"), ("RWL_B", "rwl_stages"), ("WWL_B", "wwl_stages"),
               ("TB2A", "xfer_stages"), ("RWL_A", "rwl_stages"), ("WWL_A", "wwl_stages")]
IN_Y = {"RWL_B": 5.22, "WWL_B": 5.88, "RWL_A": 7.87 - 5.22, "WWL_A": 7.87 - 5.88}   # m3 input tracks (row y)


def _pins(rows, cols):
    from latchmargin.benches import pattern
    return pattern.pins(rows, cols)


def _params(rows, cols):
    from latchmargin.benches import pattern
    return pattern.block_params(rows, cols, wires_on=False, twin=pattern.LAID_OUT)["blk"]


# ---- small painting helpers (Drawing coordinates in um)
def viali(d: Drawing, x, y):
    d.box("locali", x - HALF, y - HALF, x + HALF, y + HALF)
    d.box("viali", x - HALF, y - HALF, x + HALF, y + HALF)
    d.box("metal1", x - 0.145, y - 0.115, x + 0.145, y + 0.115)


def via1(d: Drawing, x, y):
    d.box("metal1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    d.box("via1", x - 0.13, y - 0.13, x + 0.13, y + 0.13)
    d.box("metal2", x - 0.14, y - 0.185, x + 0.14, y + 0.185)


def via2(d: Drawing, x, y):
    d.box("metal2", x - 0.14, y - 0.185, x + 0.14, y + 0.185)
    d.box("via2", x - 0.14, y - 0.14, x + 0.14, y + 0.14)
    d.box("metal3", x - 0.17, y - 0.17, x + 0.17, y + 0.17)


def via3(d: Drawing, x, y):
    d.box("metal3", x - 0.36, y - 0.17, x + 0.36, y + 0.17)      # m3 area >= 0.24 um2 on a lone stack
    d.box("via3", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
    d.box("metal4", x - 0.17, y - 0.17, x + 0.17, y + 0.17)


def vwire(d, layer, x, y1, y2, w=M2W):
    d.box(layer, x - w / 2, min(y1, y2) - (0.185 if layer == "metal2" else 0.17),
          x + w / 2, max(y1, y2) + (0.185 if layer == "metal2" else 0.17))


def hwire(d, layer, x1, x2, y, w=0.34):
    d.box(layer, min(x1, x2) - 0.17, y - w / 2, max(x1, x2) + 0.17, y + w / 2)


def jog(d: Drawing, x_pin, y_pin, y_track, x_lane):
    """li strip from a gate pin (li at y_pin) to y_track, viali, m1 along y_track to the lane, via1."""
    d.box("locali", x_pin - HALF, min(y_pin, y_track) - HALF, x_pin + HALF, max(y_pin, y_track) + HALF)
    viali(d, x_pin, y_track)
    d.box("metal1", min(x_pin, x_lane) - 0.13, y_track - 0.13, max(x_pin, x_lane) + 0.13, y_track + 0.13)
    via1(d, x_lane, y_track)


def _shift(d: Drawing, src: Drawing, dx: float, dy: float):
    d.rects += [r.moved(dx, dy) for r in src.rects]


# ---- the row cell
def row_cell(blk: dict, g_arr: dict) -> tuple[Drawing, float, dict]:
    """One row's drivers in two tiers of half the row pitch; returns (drawing, width, info). Row
    coordinates as the array's row 0. VDD rails on the row boundaries (shared with the flipped neighbour
    rows and the array's VDD rails), one VSS rail in the middle shared by both tiers."""
    d = Drawing()
    h = g_arr["h"]
    ym0 = magic.snap(h / 2)                       # the shared VSS rail
    stages = [s for _, k in CHAIN_ORDER for s in blk[k]]
    g = periphery.rows(stages, split=True)
    assert g["H"] <= ym0, (g["H"], ym0)           # a tier fits half a row
    g = dict(g, H=ym0)
    line_y = {n: (y1 + y2) / 2 for n, (_, y1, y2) in g_arr["rows"].items()}
    ins, outs, ymid, x_end = {}, {}, {}, 0.0
    for tier, (x0, sign) in enumerate(((U_CHAIN, 1), (U_CHAIN + DX, -1))):
        t = Drawing()
        x = x0
        for name, key in CHAIN_ORDER[tier * 3:tier * 3 + 3]:
            x_in = x + 0.30
            for k, s in enumerate(blk[key]):
                x = periphery.inverter(t, x, s, g, f"{name}_{k}")
            t.rects[-1].x2 = x                    # the last drain bar ends at the chain's edge
            ins[name], outs[name] = x_in, x - 0.1
            ymid[name] = ym0 + sign * g["y_mid"]
            x += GAP
        periphery.bands(t, x0, x - GAP, g)        # tap bands and n-well through the gaps
        x_end = max(x_end, x - GAP)
        for r in t.rects:
            if tier and r.layer in ("psubdiffcont", "nsubdiffcont", "viali") and abs(r.y1 + r.y2) < 0.01:
                continue                          # the VSS rail's contacts are the upper tier's
            y1, y2 = sorted((ym0 + sign * r.y1, ym0 + sign * r.y2))
            d.rects.append(Rect(r.layer, r.x1, round(y1, 3), r.x2, round(y2, 3), r.tag))
    x_j = x_end + 0.4                             # VSS drops from the middle rail to the array's VSS_A
    x_t = x_end + 1.0                             # the drop back to the array's line layers
    W = magic.snap(x_t + 0.6)
    y_vss = g_arr["vss"][0]
    # the lower tier's n-well on to the array's (which reaches left of the array on this boundary)
    d.box("nwell", U_CHAIN + DX, -TAP - 0.18, W, ym0 - g["y_p"] + 0.18)
    d.box("metal1", U_VSS - 0.2, ym0 - TAP, x_j + 0.17, ym0 + TAP)
    d.box("metal1", x_j - 0.17, y_vss - TAP, x_j + 0.17, ym0 + TAP)
    d.box("metal1", x_j - 0.17, y_vss - TAP, W, y_vss + TAP)
    via1(d, U_VSS, ym0)
    for yv in (0, h):                             # VDD on the row boundaries (meets the array's VDD rails)
        d.box("metal1", U_VSS - 0.2, yv - TAP, W, yv + TAP)
        via1(d, U_VDD, yv)
    for u in (U_VSS, U_VDD, U_PC):
        d.box("metal2", u - 0.15, 0, u + 0.15, h)
    for name, _ in CHAIN_ORDER:
        yl, ym = line_y[name], ymid[name]
        # output: viali + via1 on the drain bar, m2 to the line's y, via2 + via3, m4 to x_t
        xo = outs[name]
        viali(d, xo, ym)
        via1(d, xo, ym)
        vwire(d, "metal2", xo, ym, yl)
        via2(d, xo, yl)
        via3(d, xo, yl)
        hwire(d, "metal4", xo, x_t, yl)
        via3(d, x_t, yl)
        layer, a, b = g_arr["rows"][name]
        if layer == "metal1":
            via2(d, x_t, yl)
            via1(d, x_t, yl)
        d.box(layer, x_t - 0.13, a, W, b)
        # input
        xi = ins[name]
        viali(d, xi, ym)
        via1(d, xi, ym)
        if name in IN_Y:
            vwire(d, "metal2", xi, ym, IN_Y[name])
            via2(d, xi, IN_Y[name])
            d.box("metal3", 0, IN_Y[name] - 0.17, xi + 0.17, IN_Y[name] + 0.17)
        else:                                     # TA2B / TB2A: a bus through every row
            d.box("metal2", xi - 0.15, 0, xi + 0.15, h)
    return d, W, {"ins": ins}


# ---- the column cell (file A coordinates: y = 0 on the array's top edge, x as column 0)
def chain_end(stages: list[dict], g: dict, x0: float) -> float:
    """Right edge of an inverter chain drawn from x0 on the y plan g (its last li bar ends there)."""
    d, x = Drawing(), x0
    for s in stages:
        x = periphery.inverter(d, x, s, g)
    return x


def fit_rows(stages: list[dict], mf: float, x0: float, w: float) -> dict:
    """periphery.rows(stages, mf), with wider (taller) fingers while the chain is too wide for a column of
    width w: its last li bar must stay half the li spacing (li.3) from the edge where the mirrored
    neighbour column's chain ends too. (The write driver is sized for its bitline: on 16 rows it folds
    into 3 fingers at mf 2.0, 4.55 um against the 4.32 um column.)"""
    g = periphery.rows(stages, mf)
    while chain_end(stages, g, x0) > w - LI_SPACE / 2:
        n = max(periphery.nf(s, g["mf"]) for s in stages)
        if n == 1:
            raise ValueError(f"the chain {stages} does not fit a {w} um column even with one finger")
        g = periphery.rows(stages, max(max(s["wn"], s["wp"]) for s in stages) / (n - 1))
    return g


def column_cell(blk: dict, w: float, lanes: dict) -> tuple[Drawing, float, dict]:
    d = Drawing()
    L = lanes
    y = COL_FIRST
    info = {"rails": [], "pc": None, "we": []}
    lane_span = {k: [] for k in L}
    for k in ("WBLB", "WBL", "RBL"):
        lane_span[k].append(-0.2)

    tier = [0]

    def place(g, y0):
        t = Drawing()
        periphery.bands(t, 0, w, g)
        return t

    def finish(t: Drawing, g, y0):
        """Tiers alternate upright / flipped so each shares its first rail with the previous tier (VSS
        with VSS, VDD with VDD, one tap band and one n-well); the shared rail's tap contacts are the
        previous tier's."""
        k, H = tier[0], g["H"]
        tier[0] += 1
        flip = k % 2 == 1
        shared = H if flip else 0.0
        for r in t.rects:
            if k and r.layer in ("psubdiffcont", "nsubdiffcont", "viali") and abs((r.y1 + r.y2) / 2 - shared) < 0.01:
                continue
            if flip:
                r = Rect(r.layer, r.x1, round(H - r.y2, 3), r.x2, round(H - r.y1, 3), r.tag)
            d.rects.append(r.moved(0, y0))
        if not info["rails"]:
            info["rails"].append(y0)
        info["rails"].append(y0 + H)
        return y0 + H

    def ty(g, y_local):
        """Block-cell y of a tier-local y for the tier about to be finished (at y)."""
        return y + (g["H"] - y_local if tier[0] % 2 == 1 else y_local)

    def chain_in(t, x0, stages, g):
        x = x0
        for k, s in enumerate(stages):
            x = periphery.inverter(t, x, s, g)
        t.rects[-1].x2 = x
        return x

    # T1, T2: the write-bitline driver chains
    for lane_out, lane_in in (("WBL", "WBL_N"), ("WBLB", "WBLB_N")):
        g = fit_rows(blk["wd_stages"], 2.0, 0.2, w)
        t = place(g, y)
        x1 = chain_in(t, 0.2, blk["wd_stages"], g)
        ym = g["y_mid"]
        jog(t, 0.5, ym, ym - 0.6, L[lane_in])
        jog(t, x1 - 0.1, ym, ym + 0.6, L[lane_out])
        lane_span[lane_in].append(ty(g, ym - 0.6))
        lane_span[lane_out].append(ty(g, ym + 0.6))
        y = finish(t, g, y)
    # T3: precharge: driver inverter, then the pfet alone (drain = the read bitline)
    pre = blk["pre"]
    g = periphery.rows([pre["driver"], {"wn": 0.42, "wp": pre["w"]}])
    t = place(g, y)
    x = periphery.inverter(t, 0.2, pre["driver"], g)
    x = periphery.inverter(t, x, {"wn": 0.42, "wp": pre["w"]}, g, nmos=False)
    t.rects[-1].x2 = x
    ym = g["y_mid"]
    t.box("locali", 0.5 - HALF, ym - 0.6 - HALF, 0.5 + HALF, ym + HALF)
    viali(t, 0.5, ym - 0.6)
    t.box("metal1", 0, ym - 0.6 - 0.13, w, ym - 0.6 + 0.13)          # PC across the whole width
    info["pc"] = ty(g, ym - 0.6)
    jog(t, x - 0.1, ym, ym + 0.6, L["RBL"])
    lane_span["RBL"].append(ty(g, ym + 0.6))
    y = finish(t, g, y)
    # T4: sense inverter on the read bitline, fan-out-of-4 load; DOUT is the middle node
    sen = blk["sen"]
    st = [sen, {"wn": 4 * sen["wn"], "wp": 4 * sen["wp"]}]
    g = periphery.rows(st, 2.6)
    t = place(g, y)
    x = periphery.inverter(t, 0.2, st[0], g)
    xm = x - 0.1
    x = periphery.inverter(t, x, st[1], g)
    t.rects[-1].x2 = x
    ym = g["y_mid"]
    jog(t, 0.5, ym, ym - 0.6, L["RBL"])
    jog(t, xm, ym, ym + 0.6, L["DOUT"])
    lane_span["RBL"].append(ty(g, ym - 0.6))
    lane_span["DOUT"].append(ty(g, ym + 0.6))
    y = finish(t, g, y)
    # T5: DIN inverter into nand(WE, DB) -> WBL_N;  T6: nand(WE, DIN) -> WBLB_N
    nand = blk["nand"]
    for stages, lane_out in (([blk["din_inv"]], "WBL_N"), ([], "WBLB_N")):
        g = periphery.rows([blk["din_inv"], nand])
        t = place(g, y)
        ym = g["y_mid"]
        x0 = 0.0 if stages else 0.2
        x = x0
        for s in stages:
            x = periphery.inverter(t, x, s, g)
        x = periphery.nand2(t, x, nand, g, "nand")
        m = t.meta["nand"]
        jog(t, x0 + 0.3, ym, ym - 0.6, L["DIN"])
        lane_span["DIN"].append(ty(g, ym - 0.6))
        # WE pad up to the m1 track across the width
        t.box("locali", m["a"] - HALF, ym - HALF, m["a"] + HALF, ym + 0.6 + HALF)
        viali(t, m["a"], ym + 0.6)
        t.box("metal1", 0, ym + 0.6 - 0.13, w, ym + 0.6 + 0.13)
        info["we"].append(ty(g, ym + 0.6))
        # Y (c2's li strip) at the middle track to the lane
        jog(t, m["y"], ym, ym, L[lane_out])
        lane_span[lane_out].append(ty(g, ym))
        y = finish(t, g, y)
    top = magic.snap(y + TAP + 0.18 + 0.3)
    lane_span["DIN"].append(top)
    lane_span["DOUT"].append(top)
    for k, ys in lane_span.items():
        wl = 0.32 if k in ("WBLB", "WBL", "RBL") else M2W
        d.box("metal2", L[k] - wl / 2, min(ys), L[k] + wl / 2, max(ys))
    info["top"] = top
    return d, top, info


def _write(d: Drawing, name: str, out_dir: Path):
    d.ports = []
    return magic.write_cell(d, name, out_dir)


def build(out_dir: Path, rows: int = ROWS, cols: int = COLS, fault: tuple[str, int, int] | None = None,
          sizes: dict | None = None) -> Layout:
    """Build cell twin_rf (rows x cols) in out_dir: array, periphery, straps, pins (pattern.pins order).
    fault = ("read_gate_open", row, col): that cell's file-A read gate opened, as twin_rf.build."""
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    sizes = sizes or cells.nominal()
    blk = _params(rows, cols)
    arr = twin_rf.build(out_dir, rows, cols, sizes, fault, block=True)
    g = twin_rf.cell_geometry(sizes)
    w, h = g["w"], g["h"]
    rd, Wr, rinfo = row_cell(blk, g)
    _write(rd, "twin_rf_rows", out_dir)
    cd, Hc, cinfo = column_cell(blk, w, LANES)
    _write(cd, "twin_rf_col", out_dir)
    cdb, Hcb, cinfo_b = column_cell(blk, w, LANES_B)
    assert (Hcb, cinfo_b["rails"], cinfo_b["pc"], cinfo_b["we"]) == (Hc, cinfo["rails"], cinfo["pc"], cinfo["we"])
    _write(cdb, "twin_rf_col_b", out_dir)
    um = magic._um
    XR = -twin_rf.LEFT - Wr                    # the row cells' left edge = the block's left edge
    top_y, bot_y = rows * h + Hc, -Hc
    lines = ["snap internal", f"addpath {out_dir.resolve()}", f"load {arr.name}", "load twin_rf_rows",
             "load twin_rf_col", "load twin_rf_col_b", "load twin_rf", f"getcell {arr.name} 0 child 0 0 parent 0 0"]
    for j in range(rows):
        orient, py = ("v", (j + 1) * h) if j % 2 else ("0", j * h)
        lines.append(f"getcell twin_rf_rows {orient} child 0 0 parent {um(XR)} {um(py)}")
    xa, xb = {}, {}                            # block x of a column cell's local x: file A, file B

    for c in range(cols):
        if c % 2 == 0:
            lines.append(f"getcell twin_rf_col 0 child 0 0 parent {um(c * w)} {um(rows * h)}")
            lines.append(f"getcell twin_rf_col_b 180 child 0 0 parent {um((c + 1) * w)} 0")
            xa[c] = (lambda u, c=c: c * w + u)
            xb[c] = (lambda u, c=c: (c + 1) * w - u)
        else:
            lines.append(f"getcell twin_rf_col h child 0 0 parent {um((c + 1) * w)} {um(rows * h)}")
            lines.append(f"getcell twin_rf_col_b v child 0 0 parent {um(c * w)} 0")
            xa[c] = (lambda u, c=c: (c + 1) * w - u)
            xb[c] = (lambda u, c=c: c * w + u)
    t = Drawing()
    # joins to the array: VSS_A rail bridge (row cell edge -> array VSS stub), VDD on every row boundary
    for j in range(rows):
        yv = (j + 1) * h - g["vss"][0] if j % 2 else j * h + g["vss"][0]
        t.box("metal1", -twin_rf.LEFT - 0.1, yv - TAP, -0.9, yv + TAP)
    for k in range(rows + 1):
        t.box("metal1", -twin_rf.LEFT - 0.1, k * h - TAP, 0, k * h + TAP)
    # buses through the corners: VSS/VDD/TA2B/TB2A from the bottom edge to the top rails, PC bottom to top
    ua = {n: XR + u for n, u in rinfo["ins"].items()}
    x_left_a, x_left_b = 0.0, 0.0         # column cells' left edges (file A above, B below)

    def ya(v):
        return rows * h + v

    def yb(v):
        return -v
    rails_a = [ya(v) for v in cinfo["rails"]]
    rails_b = [yb(v) for v in cinfo["rails"]]
    for u, y1, y2 in ((U_VSS, bot_y, top_y), (U_VDD, bot_y, top_y), (U_PC, yb(cinfo["pc"]), ya(cinfo["pc"]))):
        t.box("metal2", XR + u - 0.15, y1, XR + u + 0.15, y2)
    for n in ("TA2B", "TB2A"):
        t.box("metal2", ua[n] - 0.15, bot_y, ua[n] + 0.15, 0)
    for rails, xl in ((rails_a, x_left_a), (rails_b, x_left_b)):
        for k, yr in enumerate(rails):
            t.box("metal1", XR + U_VSS - 0.2, yr - TAP, xl + 0.1, yr + TAP)
            via1(t, XR + (U_VSS if k % 2 == 0 else U_VDD), yr)
    for yp, xl in ((ya(cinfo["pc"]), x_left_a), (yb(cinfo["pc"]), x_left_b)):
        t.box("metal1", XR, yp - 0.13, xl + 0.1, yp + 0.13)
        via1(t, XR + U_PC, yp)
    for conv, xl in ((ya, x_left_a), (yb, x_left_b)):
        ys = [conv(v) for v in cinfo["we"]]
        for yw in ys:
            t.box("metal1", XR, yw - 0.13, xl + 0.1, yw + 0.13)
            via1(t, XR + U_WE, yw)
        t.box("metal2", XR + U_WE - 0.14, min(ys), XR + U_WE + 0.14, max(ys))
    # pins
    ports = []

    def pin(name, layer, x1, y1, x2, y2):
        ports.append((name, layer, (x1, y1, x2, y2)))
    line_in = dict(IN_Y)
    for j in range(rows):
        for f, names in (("A", ("RWL_A", "WWL_A")), ("B", ("RWL_B", "WWL_B"))):
            for n in names:
                yi = (j + 1) * h - line_in[n] if j % 2 else j * h + line_in[n]
                pin(f"{n}{j}", "metal3", XR, yi - 0.17, XR + 0.1, yi + 0.17)
    yp = ya(cinfo["pc"])
    pin("PC", "metal1", XR, yp - 0.13, XR + 0.1, yp + 0.13)
    for f, conv in (("A", ya), ("B", yb)):
        yw = conv(cinfo["we"][0])
        pin(f"WE_{f}", "metal1", XR, yw - 0.13, XR + 0.1, yw + 0.13)
    for n in ("TA2B", "TB2A"):
        pin(n, "metal2", ua[n] - 0.15, bot_y, ua[n] + 0.15, bot_y + 0.1)
    for c in range(cols):
        for lane, pn in (("DIN", "DIN"), ("DOUT", "DOUT")):
            xa_ = xa[c](LANES[lane])
            pin(f"{pn}_A{c}", "metal2", xa_ - M2W / 2, top_y - 0.1, xa_ + M2W / 2, top_y)
            xb_ = xb[c](LANES_B[lane])
            pin(f"{pn}_B{c}", "metal2", xb_ - M2W / 2, bot_y, xb_ + M2W / 2, bot_y + 0.1)
    pin("VDD", "metal2", XR + U_VDD - 0.15, bot_y, XR + U_VDD + 0.15, bot_y + 0.1)
    pin("VSS", "metal2", XR + U_VSS - 0.15, bot_y, XR + U_VSS + 0.15, bot_y + 0.1)
    order = _pins(rows, cols)
    assert sorted(p[0] for p in ports) == sorted(order), set(order) ^ {p[0] for p in ports}
    ports.sort(key=lambda p: order.index(p[0]))
    for layer in magic.ORDER:
        for r in t.rects:
            if r.layer == layer:
                lines.append(f"box {um(r.x1)} {um(r.y1)} {um(r.x2)} {um(r.y2)}; paint {layer}")
    for k, (pn, layer, (a, b, c_, e)) in enumerate(ports, 1):
        use = {"VDD": "power", "VSS": "ground"}.get(pn, "signal")
        lines += [f"box {um(a)} {um(b)} {um(c_)} {um(e)}", f"label {pn} c {layer}", f"port make {k}",
                  "port class inout", f"port use {use}"]
    mag, gds = magic.save_cell(lines, out_dir, "twin_rf")
    right = cols * w
    return Layout("twin_rf", mag, gds, (right - XR, top_y - bot_y), order)


def block_netlist(out_dir: Path, rows: int = ROWS, cols: int = COLS) -> Path:
    """The schematic the block must match: pattern.block_netlist without wires, on twin6_cell."""
    from latchmargin.benches import pattern
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    path = out_dir / f"twin_rf_{rows}x{cols}_schematic.spice"
    path.write_text(pattern.block_netlist(rows, cols, wires_on=False, twin=pattern.LAID_OUT))
    return path


def lvs_block(layout: Layout, rows: int, cols: int, workdir: Path | None = None) -> lvs.LvsResult:
    """Flat LVS of the whole block (every device at the top) against block_netlist(rows, cols)."""
    sch = block_netlist(Path(layout.mag).parent / "schematic", rows, cols)
    return twin_rf.lvs_flat(layout, sch, workdir)


def _sources() -> list[Path]:
    here = Path(__file__).parent
    return [here / f for f in ("block.py", "twin_rf.py", "twin6_cell.py", "cell8t.py", "periphery.py",
                               "magic.py", "extract.py")] + [Path(cells.__file__).parent / "sizes.yaml"]


# the layout sources as this process imported them: a file written by a process that ran other code (an
# older block.py still running while the file on disk changed) must not pass for current
_SOURCE_TEXT = b"".join(p.read_bytes() for p in _sources())


def _stamp(rows: int, cols: int, fault) -> str:
    """What an extracted block depends on: the layout sources and the periphery it is drawn with (driver
    sizes and lines from pattern.block_params: the sizes, the cells' layout views, the wire model)."""
    from latchmargin.benches import pattern
    h = hashlib.sha1(_SOURCE_TEXT)
    h.update(repr((rows, cols, fault, pattern.block_params(rows, cols, twin=pattern.LAID_OUT)["blk"])).encode())
    return h.hexdigest()


def _stamp_path(path: Path) -> Path:
    return path.with_name(path.name + ".stamp")


def _fresh(path: Path, stamp: str) -> bool:
    """path was written from these sources and inputs (its stamp file says so)."""
    sp = _stamp_path(path)
    return path.exists() and sp.exists() and sp.read_text() == stamp


def _mark(path: Path, stamp: str) -> None:
    _stamp_path(path).write_text(stamp)


def flat(layout: Layout, out_dir: Path) -> Layout:
    """The block flattened into one cell (so coupling between array and periphery is extracted and the
    netlist is one subckt); its .mag in out_dir, named twin_rf_flat."""
    out_dir = Path(out_dir).resolve()
    mag = Path(layout.mag).resolve()
    for ext in (".mag", ".gds"):
        (out_dir / f"twin_rf_flat{ext}").unlink(missing_ok=True)
    drc.magic(f"path search [concat {mag.parent} [path search]]\nload {mag.stem}\nselect top cell\nexpand\n"
              f"flatten twin_rf_flat\nload twin_rf_flat\ncd {out_dir}\nsave twin_rf_flat\n", out_dir, "flatten")
    if not (out_dir / "twin_rf_flat.mag").exists():
        raise drc.ToolError(f"flatten wrote no twin_rf_flat.mag in {out_dir}")
    return Layout("twin_rf_flat", out_dir / "twin_rf_flat.mag", layout.gds, layout.pitch_um, layout.pins)


# The long lines whose resistance matters to timing: word lines (read, write), bitlines (read, write pair)
# and transfer lines. Flat extraction names each after a cell label on it (<array>/<cell>.RWL_A ...).
LINE_NET = re.compile(r"^\S+\.(RWL_[AB]|WWL_[AB]|RBL_[AB]|WBLB?_[AB]|TA2B|TB2A)$")


def line_nets(c_spice: Path) -> list[str]:
    """The word, bit and transfer line nets of a C-extracted block, by their flat names."""
    names = set(re.findall(r"[^\s=]+", Path(c_spice).read_text()))
    nets = sorted(n for n in names if LINE_NET.match(n))
    if not nets:   # else extresist would silently take every net
        raise drc.ToolError(f"no word/bit/transfer line nets found in {c_spice}")
    return nets


def extracted(rows: int = 16, cols: int = 8, mode: str = "rc", fault: tuple | None = None,
              out_dir: Path | None = None) -> Path:
    """SPICE of the extracted block (mode "c": C with coupling; "rc": plus extresist wire resistance on the
    word, bit and transfer lines, line_nets),
    defining .subckt twin_rf with exactly pattern.pins(rows, cols) in that order. Built into
    build/block_<rows>x<cols>[_fault]/ unless one stamped with this code and these inputs is there (_stamp)."""
    from latchmargin import BUILD
    tag = f"_{'_'.join(map(str, fault))}" if fault else ""
    out_dir = Path(out_dir or BUILD / f"block_{rows}x{cols}{tag}")
    out = out_dir / f"twin_rf_{rows}x{cols}{tag}_{mode}.spice"
    stamp = _stamp(rows, cols, fault)
    if _fresh(out, stamp):
        return out
    mag = out_dir / "layout" / "twin_rf.mag"
    if _fresh(mag, stamp):
        lay = Layout("twin_rf", mag, mag.with_suffix(".gds"), (0, 0), _pins(rows, cols))
    else:
        lay = build(out_dir / "layout", rows, cols, fault)
        _mark(mag, stamp)
    f = flat(lay, out_dir / "flat")
    nets = line_nets(extracted(rows, cols, "c", fault, out_dir)) if mode == "rc" else None
    path = extract.extract(f, mode, _pins(rows, cols), out_dir / f"pex_{mode}", rc_nets=nets)
    text = path.read_text()
    text = re.sub(r"^(\.subckt|\.ends)\s+twin_rf_flat\b", r"\1 twin_rf", text, flags=re.M | re.I)
    tmp = out.with_suffix(".tmp")
    tmp.write_text(text)
    os.replace(tmp, out)
    _mark(out, stamp)
    return out


# The idle block draws leakage only (tt 27 C, measured: 16x8 92 nA, 4x4 22 nA); with PC low the floating
# bitlines drew 105 uA (16x8) and 0.47 uA (4x4) through the sense inverters, so 0.3 uA separates the two.
IDLE_IDD_MAX = 0.3e-6


def idle_current_ok(idd: float) -> bool:
    """The idle op's supply current is leakage: above 0 (a real solution drawing current; NaN fails) and
    below IDLE_IDD_MAX, both strict."""
    return 0 < idd < IDLE_IDD_MAX


def simulate_op(path: Path, rows: int, cols: int) -> float:
    """A DC operating point of the idle extracted block (VDD 1.8 V, PC high, every other input at 0 V) with
    the PDK's spinit options (pattern.SPICEINIT, read from .spiceinit in the deck's folder); returns the
    supply current. PC high is the state the block rests in (views/twin_rf16x8_pins.md, liberty.pins_job):
    with PC low the read bitlines float, and at 16 rows the operating point puts them at ~1.1 V, where
    each sense inverter conducts ~6.5 uA (105 uA on the 16x8 block, measured)."""
    from latchmargin.benches import pattern
    return extract.simulate(path, "twin_rf", _pins(rows, cols), high=("PC",), spiceinit=pattern.SPICEINIT,
                            nodeset=held_state(Path(path).read_text()))


def held_state(netlist: str) -> dict:
    """Every twin cell's storage nodes of an extracted block holding 0 (Q low, QB high), as .nodeset: a
    latch also has a metastable DC solution (Q = QB ~0.78 V at tt, ~9 uA through each half), and ngspice's
    op, started with every node at 0 V, lands on it or not by the path its Newton steps take (the 4x4 block
    with larger drivers did: 298 uA). The block at rest holds data; the guess only picks that solution."""
    cells = sorted(set(re.findall(r"(\S+)\.Q_A\b", netlist)))
    return {f"{c}.{n}": v for c in cells for n, v in (("Q_A", 0.0), ("QB_A", 1.8), ("Q_B", 0.0), ("QB_B", 1.8))}


def _expand(text: str, top: str) -> dict:
    """Device lines per model of subckt `top`, expanded through the hierarchy (an m= line is one device
    with parallel fingers, as netgen and the layout's merged fingers see it)."""
    text = re.sub(r"\n\+", " ", text)
    subs, cur = {}, None
    for line in text.splitlines():
        w = line.split()
        if not w:
            continue
        if w[0].lower() == ".subckt":
            cur = subs.setdefault(w[1], [])
        elif w[0].lower() == ".ends":
            cur = None
        elif cur is not None and w[0][:1] in "Xx":
            cur.append(w)

    def count(name):
        out: dict = {}
        for w in subs[name]:
            model = next((t for t in w[1:] if t.startswith("sky130_")), None)
            if model:
                out[model] = out.get(model, 0) + 1
            else:
                ref = next(t for t in reversed(w) if "=" not in t)
                for k, v in count(ref).items():
                    out[k] = out.get(k, 0) + v
        return out
    return count(top)


def device_counts(extracted_spice: Path, rows: int, cols: int) -> tuple[dict, dict]:
    """(extracted, schematic) devices per model. Parallel fingers (same model, gate, bulk and the same
    pair of source/drain nets) count as one device in the layout, as netgen merges them."""
    from latchmargin.benches import pattern
    groups = set()
    for line in re.sub(r"\n\+", " ", Path(extracted_spice).read_text()).splitlines():
        w = line.split()
        if w and w[0][:1] in "Xx" and len(w) > 5 and w[5].startswith("sky130_"):
            base = [re.sub(r"\.t\d+$", "", n) for n in w[1:5]]     # extresist node suffixes: same net
            groups.add((w[5], tuple(sorted((base[0], base[2]))), base[1], base[3]))
    got: dict = {}
    for g in groups:
        got[g[0]] = got.get(g[0], 0) + 1
    return got, _expand(pattern.block_netlist(rows, cols, wires_on=False, twin=pattern.LAID_OUT), "twin_rf")


def figures(rows: int, cols: int, lay: Layout, m: drc.DrcResult, k: drc.DrcResult, v: lvs.LvsResult,
            vb: lvs.LvsResult) -> list:
    """The block_layout.csv rows of one rows x cols block (twin cells: 2 bits each): DRC errors (NaN when no
    rule ran, as the cells' rows), LVS, the planted fault's LVS failing, area unrounded."""
    from latchmargin.results import Figure
    tag = f"{rows}x{cols}"
    return [Figure("block" + tag, "drc_magic_errors", "layout", 27, drc.error_count(m), "count"),
            Figure("block" + tag, "drc_klayout_errors", "layout", 27, drc.error_count(k), "count"),
            Figure("block" + tag, "lvs_ok", "layout", 27, float(v.ok), "bool"),
            Figure("block" + tag, "lvs_fault_caught", "layout", 27, float(not vb.ok), "bool"),
            Figure("block" + tag, "area_block", "layout", 27, lay.area_um2, "um2"),
            Figure("block" + tag, "area_per_bit", "layout", 27, lay.area_um2 / (rows * cols * 2), "um2")]


PNG_SCRIPT = """import pya
lv = pya.LayoutView()
lv.load_layout(gds, True)
lv.max_hier()
lv.zoom_fit()
lv.save_image(png, 900, 1400)
"""


def picture(layout: Layout, png: Path) -> Path:
    """The block's GDS drawn by KLayout in batch (all layers, every level of hierarchy)."""
    import subprocess
    script = Path(layout.gds).parent / "picture.py"
    script.write_text(PNG_SCRIPT)
    png.parent.mkdir(parents=True, exist_ok=True)
    subprocess.run(["klayout", "-b", "-r", str(script), "-rd", f"gds={Path(layout.gds).resolve()}",
                    "-rd", f"png={png.resolve()}"], check=True, capture_output=True,
                   stdin=subprocess.DEVNULL)
    return png


def main(args=None) -> bool:
    """The `block` step: the 16x8 block built, DRC (both tools), LVS, the read-gate fault through LVS,
    C and R+C extraction (devices, op), 4x4 likewise (the CI form), area beside peers, picture;
    writes reports/block_layout.md and build/results/block_layout.csv."""
    import time
    from latchmargin import BUILD, REPORTS, results
    d = BUILD / "layout_block" / "report"
    rows_md, figs, ok = [], [], True

    def check(name, passed, evidence):
        nonlocal ok
        ok &= bool(passed)
        rows_md.append(f"| {name} | {'PASS' if passed else 'FAIL'} | {str(evidence).replace('|', '/')} |")

    lays = {}
    for r_, c_ in ((16, 8), (4, 4)):
        t0 = time.time()
        tag = f"{r_}x{c_}"
        lay = lays[tag] = build(d / tag, r_, c_)
        m, k = drc.magic_drc(lay), drc.klayout_drc(lay)
        v = lvs_block(lay, r_, c_)
        check(f"block {tag}: Magic drc(full)", m.ok, m.evidence)
        check(f"block {tag}: KLayout feol+beol", k.ok, k.evidence)
        check(f"block {tag}: flat LVS (properties, pins) vs pattern.block_netlist({r_}, {c_})", v.ok, v.line)
        bad = build(d / f"{tag}_fault", r_, c_, fault=("read_gate_open", r_ // 2 + 1, c_ // 2 - 1))
        vb = lvs_block(bad, r_, c_)
        check(f"block {tag} with read_gate_open at row {r_ // 2 + 1} col {c_ // 2 - 1} (A): LVS must fail",
              not vb.ok, vb.line[:200] + "...")
        for mode in ("c", "rc"):
            p = extracted(r_, c_, mode, out_dir=d / f"pex_{tag}")
            pins_ok = extract.subckt_pins(p.read_text(), "twin_rf") == _pins(r_, c_)
            got, want = device_counts(p, r_, c_)
            # the 16x8 R+C op takes ~170 s alone: the block-extracted and pattern steps simulate that
            # netlist in full instead, so it is not run twice
            idd = simulate_op(p, r_, c_) if (r_ * c_ <= 16 or mode == "c") else None
            op = f"idle op (PC high, other inputs 0 V) I(VDD) {idd * 1e9:.3g} nA" if idd is not None else \
                "op not run here (simulated by block-extracted and pattern)"
            check(f"block {tag}: {mode.upper()} extraction, subckt twin_rf, pins in order, devices"
                  + (", op" if idd is not None else ""),
                  pins_ok and got == want and (idd is None or idle_current_ok(idd)),
                  f"`{rel(p)}` ({p.stat().st_size / 1e6:.1f} MB); pins in pattern.pins "
                  f"order: {pins_ok}; devices {sum(got.values())} (layout, parallel fingers merged) vs "
                  f"{sum(want.values())} (schematic); {op}")
        figs += figures(r_, c_, lay, m, k, v, vb)
        print(f"[block] {tag}: {time.time() - t0:.0f} s", flush=True)
    png = picture(lays["16x8"], REPORTS / "plots" / "block_layout.png")
    results.write("block_layout", figs)
    a = twin_rf.area_report()
    L16, L4 = lays["16x8"], lays["4x4"]
    text = [
        "# Twin register file: the whole block laid out (generated by `python -m latchmargin block`)", "",
        "Every figure below comes from the run that wrote this file (latchmargin/layout/block.py).", "",
        "Floor plan: the twin array in the middle; left of every row its six driver chains (read and write "
        "word lines of A and B, TA2B and TB2A lines) in two tiers of half the row pitch (VDD rails shared "
        "with the neighbour rows, VSS shared between the tiers) with the VSS/VDD/PC/TA2B/TB2A buses; file A's "
        "column circuits (write-bitline chains, precharge, sense, DIN inverter and two NAND2; six tiers at the "
        "column pitch sharing rails pairwise) above, file B's below; pins on the left (word lines, PC, WE), top (DIN_A, DOUT_A) and bottom (DIN_B, DOUT_B, "
        "TA2B, TB2A, VDD, VSS) edges, in pattern.pins order. Devices and sizes as cells/twin_rf.spice.j2.",
        "", f"![block layout 16x8](plots/{png.name})", "",
        "| check | verdict | evidence |", "|---|---|---|", *rows_md, "",
        "## Area (a twin cell holds 2 bits: the 16x8 block holds 256)", "",
        "| what | um x um | um2 | um2 per bit |", "|---|---|---|---|",
        f"| block 16x8 (bounding box, periphery and buses) | {L16.pitch_um[0]:.2f} x {L16.pitch_um[1]:.2f} | "
        f"{L16.area_um2:.0f} | {L16.area_um2 / 256:.2f} |",
        f"| block 4x4 (CI form) | {L4.pitch_um[0]:.2f} x {L4.pitch_um[1]:.2f} | {L4.area_um2:.0f} | "
        f"{L4.area_um2 / 32:.2f} |",
        f"| array 16x8 alone (cell pitches) | | {a['array_um2']:.0f} | {a['um2_per_bit']:.2f} |",
        *[f"| {n} | | | {v} |" for n, v in twin_rf.PEERS], "",
        f"The array is {a['array_um2'] / L16.area_um2 * 100:.0f} % of the 16x8 block. Packing (this layout "
        "against the first one, 67.50 x 191.96 um = 50.6 um2/bit): row drivers pitch-matched in two "
        "half-row tiers with shared rails (row cell about half as wide), column tiers sharing rails "
        "(no tier gap), tighter bus pitch and chain gaps; per bit " + ", ".join(
            f"{'above' if L16.area_um2 / 256 > v else 'below'} {n.split(' (')[0]} ({v})" for n, v in twin_rf.PEERS)
        + ". What is left: the column circuits are still one gate pair per tier at the 4.32 um pitch (six "
        "tiers, about 24 um per file); the corners (row-cell width x column height) are empty but inside "
        "the bounding box.", "",
        "## Notes", "",
        "- LVS is flat (the block flattened in Magic, every device at the top) against the template's "
        "subckts, which netgen flattens; parallel fingers of wide gates merge as netgen merges them.",
        "- Extraction runs on the flattened block, so coupling between array and periphery is in the C "
        "netlist; R+C adds Magic extresist (tolerance 10) resistance on the word, bit and transfer "
        "lines (`block.line_nets`). "
        "`block.extracted(rows, cols, mode)` rebuilds only when a layout source is newer than its file.",
        "- No spec row limits the block's area; the cell-area misses (area_8t, area_twin) are reported by "
        "the layout step.", ""]
    (REPORTS / "block_layout.md").write_text("\n".join(text))
    print(REPORTS / "block_layout.md", "PASS" if ok else "FAIL")
    return ok


if __name__ == "__main__":
    raise SystemExit(0 if main() else 1)
