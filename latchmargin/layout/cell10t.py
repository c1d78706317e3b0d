"""The 10T write-assist cell (cells/cell10t.spice.j2), painted from cells.nominal()['cell10t'] (logic rules):
the 8T's row (cell8t.py) with a second series nfet in each write stack and the pull-ups' source on the
column's own virtual supply.

Floor plan (y up; rows mirror at the top and bottom edges, columns at the left and right edges):

    VDD m1 on the top edge (n-well body only); tap islands on the top corners: p-tap left, n-tap right
    VVDD m1 pad over the pull-ups' shared source, via1 to the VVDD m2 column line
    P row                                              Q |pu1 QB| VVDD |pu2 Q| QB
    WCOL m1 strap (cs1 pad .. cs2 pad), via1 to the WCOL m2 column line over Q's li column; in the read
         region the RWL island: li from ra's pad, m1, m2, via2 to the RWL m3 word line
    pad row    rd's Q pad, RWL pad,   WCOL pad, WWL pad,   QB pad, Q pad,   WWL pad, WCOL pad
    N row  [VSS |rd Q| RS |ra RWL| RBL] [WBL |cs1 WCOL| W1 |acc1 WWL| Q |pd1 QB| VSS |pd2 Q| QB |acc2 WWL| W2 |cs2 WCOL| WBLB]
    VSS m1 on the bottom edge

Vertical m2: RBL, WBL, WCOL, VVDD, WBLB (one each per column). Horizontal: WWL m1 (pad row), RWL m3.
The P row is raised (as cell6t_p3) so the WCOL strap's track clears the pad row's li; the cell is taller
than that by what the VVDD pad needs between the strap and the VDD rail. Shapes that run on into the
neighbour (rails, taps, n-well, column lines, word lines) are symmetric about the edge.
"""
from __future__ import annotations

from pathlib import Path

from latchmargin.layout import Layout, magic
from latchmargin.layout.cell8t_row import CT, HALF, RAIL, VIA, Painter, latch
from latchmargin.layout.magic import Drawing, Port

PINS = ["WBL", "WBLB", "RBL", "WWL", "WCOL", "RWL", "VVDD", "VDD", "VSS"]
FAULTS = ["vvdd_cut"]
V2 = 0.28          # via2 as drawn in Magic


def draw(s: dict) -> tuple[Drawing, float, float]:
    """Paint one 10T cell with its lower-left at the origin. s: sizes['cell10t']. Returns (drawing, W, H)."""
    d = Drawing()
    L, Lp = s["pd"]["l"], s["pu"]["l"]
    wn, wa, wu = s["pd"]["w"], s["acc"]["w"], s["pu"]["w"]
    assert s["csel"]["w"] == wa and s["csel"]["l"] == L and s["acc"]["l"] == L
    assert s["rd"]["w"] == wn and s["ra"]["w"] == wn
    hn = HALF + 0.055 + L / 2 + 0.005          # contact to nfet gate centre (licon.11)
    hpu = HALF + 0.055 + Lp / 2 + 0.005
    dext = HALF + 0.06
    off = 0.12                                 # pads pushed outward from their gate
    x = {}
    x["g5"] = 0.385                            # rd
    x["g6"] = x["g5"] + L + 0.25               # ra
    x["c6"] = x["g6"] + hn                     # RBL
    x["c0"] = x["c6"] + 2 * dext + 0.27        # diff break; WBL
    x["k1"] = x["c0"] + hn                     # cs1
    x["g1"] = x["k1"] + 0.54                   # acc1: the cs1 gate and acc1 pad poly 0.21 apart
    x["c1"] = x["g1"] + hn + 0.02
    x["g2"] = x["c1"] + hpu
    x["g3"] = x["g2"] + 0.73
    x["c2"] = (x["g2"] + x["g3"]) / 2
    x["c3"] = x["g3"] + hpu
    x["g4"] = x["c3"] + hn + 0.02
    x["k4"] = x["g4"] + 0.54                   # cs2
    x["c4"] = x["k4"] + hn                     # WBLB
    x = {k: magic.snap(v) for k, v in x.items()}
    W = magic.snap(x["c4"] + dext + 0.135)
    # y plan
    y_n = 0.235
    y_pc = y_n + wn + 0.19
    track_min = y_pc + CT + 0.08 + 0.17        # li track clear of the pad row's li
    drop = 0.06 + HALF + HALF + 0.08 + 0.17 + CT
    y_p = magic.snap(max(y_pc + CT + 0.235, track_min + drop - wu))
    y_pt = y_p + wu
    yc_n = y_n + 0.06 + HALF
    yc_p = y_pt - 0.06 - HALF
    y_bv = y_n + 0.28
    y_low = y_bv + HALF + 0.17
    y_high = yc_p - HALF - 0.08 - 0.17 - CT    # WCOL strap (m1) and the Q track (li)
    yv = yc_p + 0.03                           # VVDD via1
    H = magic.snap(max(y_pt + 0.235, yv + 0.145 + 0.14 + RAIL))

    p = Painter(d, y_pc, yc_n, H, L)
    cut, dcont, pad, gate, vli, hli = p.cut, p.dcont, p.pad, p.gate, p.vli, p.hli

    def via1(xc, yc, tag=""):
        d.box("via1", xc - VIA / 2, yc - VIA / 2, xc + VIA / 2, yc + VIA / 2, tag)

    def column(xc, tag):
        d.box("metal2", xc - 0.16, 0, xc + 0.16, H, tag)

    def bitline(xc, yc, tag):
        p.bitline(xc, yc, tag)

    p.rails_and_taps(W, x, y_p)                 # as cell8t

    # N row (as cell8t; the cs gates join the list below)
    p.n_row(x, y_n, wn, wa)
    for g in ("g5", "g6", "k1", "g1", "g4", "k4"):
        gate(x[g], y_n - 0.13, y_pc + CT + 0.08, g)
    bitline(x["c6"], y_bv, "rbl_m2")
    bitline(x["c0"], y_bv, "wbl_m2")
    bitline(x["c4"], y_bv, "wblb_m2")

    # WWL: pads on the acc gates, m1 along the pad row
    for g, side in (("g1", -1), ("g4", 1)):
        xw = x[g] + side * off
        pad(xw, f"wwl_{g}")
        d.box("poly", min(xw, x[g]), y_pc - 0.08, max(xw, x[g]), y_pc + CT + 0.08)
        cut("viali", xw, y_pc + HALF)
    d.box("metal1", 0, y_pc - 0.03, W, y_pc + CT + 0.03, "wwl_m1")
    # WCOL: pads on the cs gates, li up to the m1 strap at y_high, via1 over Q's column to the m2 line
    xk = {}
    for g, side in (("k1", -1), ("k4", 1)):
        xk[g] = xw = x[g] + side * off
        pad(xw, f"wcol_{g}")
        d.box("poly", min(xw, x[g]), y_pc - 0.08, max(xw, x[g]), y_pc + CT + 0.08)
        vli(xw, y_pc, y_high + CT)
        cut("viali", xw, y_high + HALF)
    d.box("metal1", xk["k1"] - HALF - 0.06, y_high - 0.03, xk["k4"] + HALF + 0.06, y_high + CT + 0.03,
          "wcol_m1")
    xwc = x["c1"]
    d.box("metal1", xwc - 0.16, y_high + HALF - 0.145, xwc + 0.16, y_high + HALF + 0.145)
    via1(xwc, y_high + HALF, "wcol_via")
    column(xwc, "wcol_m2")
    # RWL: pad on ra, li up to y_high and left to an island: m1, via1, m2, via2, the m3 word line
    xr = x["g6"] + 0.045
    pad(xr, "rwl")
    d.box("poly", x["g6"] - L / 2, y_pc - 0.08, xr, y_pc + CT + 0.08)
    xi = 0.45
    yr = y_high + HALF
    vli(xr, y_pc, y_high + CT)
    hli(xi, xr, y_high)
    cut("viali", xi, yr)
    d.box("metal1", xi - 0.16, yr - 0.145, xi + 0.16, yr + 0.145)
    via1(xi, yr)
    d.box("metal2", xi - 0.16, yr - 0.2, xi + 0.16, yr + 0.2)
    d.box("via2", xi - V2 / 2, yr - V2 / 2, xi + V2 / 2, yr + V2 / 2)
    d.box("metal3", 0, yr - 0.2, W, yr + 0.2, "rwl_m3")

    # P row: Q | pu1 | VVDD | pu2 | QB; the shared source up to the VVDD column line
    d.box("pdiff", x["c1"] - dext, y_p, x["c3"] + dext, y_pt, "p_diff")
    for c in ("c1", "c2", "c3"):
        dcont("pdiffc", x[c], yc_p)
    cut("viali", x["c2"], yc_p)
    d.box("metal1", x["c2"] - 0.16, yc_p - 0.115, x["c2"] + 0.16, yv + 0.145, "vvdd_m1")
    via1(x["c2"], yv, "vvdd_via")
    column(x["c2"], "vvdd_m2")

    latch(p, x, y_n, y_pt, Lp, yc_p, y_low, y_high)   # storage gates, cross-couple (as cell8t)
    xs = (x["g5"] + x["g6"]) / 2
    d.label("RS", "ndiff", xs - 0.05, y_n + 0.05, xs + 0.05, y_n + wn - 0.05)
    for nm, a, b in (("W1", "k1", "g1"), ("W2", "g4", "k4")):
        xm = (x[a] + x[b]) / 2
        d.label(nm, "ndiff", xm - 0.05, y_n + 0.05, xm + 0.05, y_n + wa - 0.05)

    mid = x["c2"]

    def vport(name, xc, cls="inout", use="signal"):
        return Port(name, "metal2", (xc - 0.16, H / 2 - 0.1, xc + 0.16, H / 2 + 0.1), cls, use)
    d.ports = [
        vport("WBL", x["c0"]), vport("WBLB", x["c4"]), vport("RBL", x["c6"], "output"),
        Port("WWL", "metal1", (mid - 0.1, y_pc - 0.03, mid + 0.1, y_pc + CT + 0.03), "input"),
        vport("WCOL", xwc, "input"),
        Port("RWL", "metal3", (mid - 0.1, yr - 0.2, mid + 0.1, yr + 0.2), "input"),
        vport("VVDD", x["c2"], "inout", "power"),
        Port("VDD", "metal1", (mid - 0.1, H - RAIL, mid + 0.1, H), "inout", "power"),
        Port("VSS", "metal1", (mid - 0.1, 0, mid + 0.1, RAIL), "inout", "ground"),
    ]
    d.meta = dict(x=x, W=W, H=H)
    return d, W, H


def plant(d: Drawing, fault: str | None) -> None:
    if fault is None:
        return
    if fault == "vvdd_cut":      # the pull-ups' source loses its via1 to the VVDD column line
        d.remove("vvdd_via")
    else:
        raise ValueError(f"unknown fault {fault!r}; known: {', '.join(FAULTS)}")


def build(out_dir: Path, sizes: dict | None = None, fault: str | None = None) -> Layout:
    return magic.build_cell("cell10t", draw, plant, PINS, out_dir, sizes, fault)
