"""The pseudo three-port 6T cell, painted from cells.nominal()['cell6t_p3'] (logic rules): the 6T part of
the 8T cell's row (cell8t.py) with each access gate on its own word line.

Floor plan (y up; rows mirror at the top and bottom edges, columns at the left and right edges):

    VDD m1 on the top edge; tap islands on the top corners: p-tap left, n-tap right (n-well)
    P row                 Q |pu1 QB| VDD |pu2 Q| QB              WL2 m1 track just below the P contacts
    pad row           WL1 pad,   QB pad, Q pad,   WL2 pad        WL1 m1 along the pad row
    N row    [BL |acc1 WL1| Q |pd1 QB| VSS |pd2 Q| QB |acc2 WL2| BLB]
    VSS m1 on the bottom edge

An li strap on the left edge ties the p-tap to the VSS rail. WL1's pad has a via to the pad-row m1;
WL2's pad runs li up beside the P row to its own m1 track (where the 8T's RWL runs). The P row sits
higher than pu's width alone asks, so that track clears the pad row's li. Bitlines BL, BLB vertical m2.
Shapes that run on into the neighbour (rails, word lines, taps, n-well, bitlines) are symmetric about
the edge.
"""
from __future__ import annotations

from pathlib import Path

from latchmargin.layout import Layout, magic
from latchmargin.layout.cell8t_row import CT, HALF, RAIL, Painter, latch
from latchmargin.layout.magic import Drawing, Port

PINS = ["BL", "BLB", "WL1", "WL2", "VDD", "VSS"]


def draw(s: dict) -> tuple[Drawing, float, float]:
    """Paint one cell with its lower-left at the origin. s: sizes['cell6t_p3']. Returns (drawing, W, H)."""
    d = Drawing()
    L, Lp = s["pd"]["l"], s["pu"]["l"]
    wn, wa, wu = s["pd"]["w"], s["acc"]["w"], s["pu"]["w"]
    hn = HALF + 0.055 + L / 2 + 0.005          # contact to nfet gate centre (licon.11)
    hpu = HALF + 0.055 + Lp / 2 + 0.005        # ... to a gate shared with a pfet
    dext = HALF + 0.06
    x = {}
    x["c0"] = 0.50                             # BL; n-well 1.27 from the mirrored column's (nwell.2a)
    x["g1"] = x["c0"] + hn
    x["c1"] = x["g1"] + hn + 0.02
    x["g2"] = x["c1"] + hpu
    x["g3"] = x["g2"] + 0.73                   # two cross-couple pads side by side between the gates
    x["c2"] = (x["g2"] + x["g3"]) / 2
    x["c3"] = x["g3"] + hpu
    x["g4"] = x["c3"] + hn + 0.02
    x["c4"] = x["g4"] + hn
    x = {k: magic.snap(v) for k, v in x.items()}
    W = magic.snap(x["c4"] + dext + 0.135)
    # y plan (as cell8t), the P row raised until the WL2 / Q track below its contacts clears the pad li
    y_n = 0.235
    y_pc = y_n + wn + 0.19                      # pad row: polycont 0.19 above ndiff (licon.14)
    track_min = y_pc + CT + 0.08 + 0.17         # li spacing above the pad li
    drop = 0.06 + HALF + HALF + 0.08 + 0.17 + CT   # from the P row top down to that track
    y_p = magic.snap(max(y_pc + CT + 0.235, track_min + drop - wu))
    y_pt = y_p + wu
    H = magic.snap(y_pt + 0.13 + 0.105)
    yc_n = y_n + 0.06 + HALF
    yc_p = y_pt - 0.06 - HALF
    y_bv = y_n + 0.28
    y_low = y_bv + HALF + 0.17
    y_high = yc_p - HALF - 0.08 - 0.17 - CT
    y_wl2 = y_high

    p = Painter(d, y_pc, yc_n, H, L)
    cut, dcont, pad, gate, vli, bitline = p.cut, p.dcont, p.pad, p.gate, p.vli, p.bitline
    p.rails_and_taps(W, x, y_p, ptap_cuts=1)   # no read stack on the left edge: the strap meets the rail only

    # N row: BL | acc1 | Q | pd1 | VSS | pd2 | QB | acc2 | BLB (as cell8t, no read stack)
    p.n_row(x, y_n, wn, wa, read_stack=False)
    for g in ("g1", "g4"):
        gate(x[g], y_n - 0.13, y_pc + CT + 0.08, g)
    bitline(x["c0"], y_bv, "bl_m2")
    bitline(x["c4"], y_bv, "blb_m2")

    # word lines: pads pushed outward (li spacing to the Q/QB columns). WL1: via to the pad-row m1.
    # WL2: li up beside the P row to its m1 track.
    for g, side in (("g1", -1), ("g4", 1)):
        xw = x[g] + side * 0.12
        pad(xw, f"wl_{g}")
        d.box("poly", min(xw, x[g]), y_pc - 0.08, max(xw, x[g]), y_pc + CT + 0.08)
        if g == "g1":
            cut("viali", xw, y_pc + HALF, "wl1_via")
        else:
            vli(xw, y_pc, y_wl2 + CT, "wl2_li")
            cut("viali", xw, y_wl2 + HALF, "wl2_via")
    d.box("metal1", 0, y_pc - 0.03, W, y_pc + CT + 0.03, "wl1_m1")
    d.box("metal1", 0, y_wl2 - 0.03, W, y_wl2 + CT + 0.03, "wl2_m1")

    # P row: Q | pu1 | VDD | pu2 | QB
    d.box("pdiff", x["c1"] - dext, y_p, x["c3"] + dext, y_pt, "p_diff")
    for c in ("c1", "c2", "c3"):
        dcont("pdiffc", x[c], yc_p)
    vli(x["c2"], yc_p, H + HALF, "vdd_stub")
    cut("viali", x["c2"], H)

    latch(p, x, y_n, y_pt, Lp, yc_p, y_low, y_high, read_gate=False)   # as cell8t, no read stack

    mid = x["c2"]
    d.ports = [
        Port("BL", "metal2", (x["c0"] - 0.16, H / 2 - 0.1, x["c0"] + 0.16, H / 2 + 0.1)),
        Port("BLB", "metal2", (x["c4"] - 0.16, H / 2 - 0.1, x["c4"] + 0.16, H / 2 + 0.1)),
        Port("WL1", "metal1", (mid - 0.1, y_pc - 0.03, mid + 0.1, y_pc + CT + 0.03), "input"),
        Port("WL2", "metal1", (mid - 0.1, y_wl2 - 0.03, mid + 0.1, y_wl2 + CT + 0.03), "input"),
        Port("VDD", "metal1", (mid - 0.1, H - RAIL, mid + 0.1, H), "inout", "power"),
        Port("VSS", "metal1", (mid - 0.1, 0, mid + 0.1, RAIL), "inout", "ground"),
    ]
    d.meta = dict(x=x, W=W, H=H, y_n=y_n, y_pc=y_pc, y_p=y_p, L=L, wn=wn, wa=wa)
    return d, W, H


def plant(d: Drawing, fault: str | None) -> None:
    if fault is not None:
        raise ValueError("cell6t_p3 has no planted layout faults (its planted fault is a sizing one)")


def build(out_dir: Path, sizes: dict | None = None, fault: str | None = None) -> Layout:
    return magic.build_cell("cell6t_p3", draw, plant, PINS, out_dir, sizes, fault)
