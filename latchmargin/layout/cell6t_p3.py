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

from latchmargin import cells
from latchmargin.layout import Layout, magic
from latchmargin.layout.cell8t import CT, HALF, RAIL, VIA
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

    def cut(layer, xc, yc, tag=""):
        d.box(layer, xc - HALF, yc - HALF, xc + HALF, yc + HALF, tag)

    def dcont(layer, xc, yc, tag=""):
        cut(layer, xc, yc, tag)
        d.box("locali", xc - HALF, yc - HALF - 0.08, xc + HALF, yc + HALF + 0.08)

    def pad(xc, tag=""):
        d.box("poly", xc - HALF - 0.05, y_pc - 0.08, xc + HALF + 0.05, y_pc + CT + 0.08, tag + "_poly")
        cut("polycont", xc, y_pc + HALF, tag + "_pc")
        d.box("locali", xc - HALF, y_pc - 0.08, xc + HALF, y_pc + CT + 0.08, tag + "_li")

    def gate(xc, y1, y2, tag, l=L):
        d.box("poly", xc - l / 2, y1, xc + l / 2, y2, tag)

    def vli(xc, y1, y2, tag=""):
        d.box("locali", xc - HALF, y1, xc + HALF, y2, tag)

    def hli(x1, x2, yb, tag=""):
        d.box("locali", x1 - HALF, yb, x2 + HALF, yb + CT, tag)

    def bitline(xc, yc, tag):
        vli(xc, yc_n, yc + HALF)
        cut("viali", xc, yc)
        d.box("metal1", xc - 0.16, yc - 0.16, xc + 0.16, yc + 0.16)
        d.box("via1", xc - VIA / 2, yc - VIA / 2, xc + VIA / 2, yc + VIA / 2)
        d.box("metal2", xc - 0.16, 0, xc + 0.16, H, tag)

    # rails and corner taps (one cut serves four cells)
    d.box("metal1", -0.2, -RAIL, W + 0.2, RAIL, "vss_m1")
    d.box("metal1", -0.2, H - RAIL, W + 0.2, H + RAIL, "vdd_m1")
    x_pl = x["c1"] - dext - 0.18               # n-well left edge: encloses the P row
    x_pt = x_pl - 0.13                          # p-tap island ends 0.13 short of the n-well
    x_nt = x["c3"] + dext + 0.27
    d.box("nwell", x_pl, y_p - 0.18, 2 * W - x_pl, H + RAIL + 0.18, "nwell")
    d.box("psubdiff", -x_pt, H - RAIL, x_pt, H + RAIL, "ptap")
    d.box("locali", -x_pt, H - RAIL, x_pt, H + RAIL, "ptap")
    d.box("nsubdiff", x_nt, H - RAIL, 2 * W - x_nt, H + RAIL, "ntap")
    d.box("locali", x_nt, H - RAIL, 2 * W - x_nt, H + RAIL, "ntap")
    cut("psubdiffcont", 0, H, "ptap_c")
    cut("nsubdiffcont", W, H, "ntap_c")
    cut("viali", W, H, "ntap_c")
    vli(0, -HALF, H, "vss_strap")               # p-tap down the left edge to the VSS rail
    cut("viali", 0, 0)

    # N row: BL | acc1 | Q | pd1 | VSS | pd2 | QB | acc2 | BLB (acc narrower than pd: notched diff)
    jl, jr = x["g1"] + L / 2 + 0.08, x["g4"] - L / 2 - 0.08
    d.box("ndiff", x["c0"] - dext, y_n, jl, y_n + wa, "n_diff")
    d.box("ndiff", jl, y_n, jr, y_n + wn, "pd_diff")
    d.box("ndiff", jr, y_n, x["c4"] + dext, y_n + wa, "n_diff")
    for c in ("c0", "c1", "c2", "c3", "c4"):
        dcont("ndiffc", x[c], yc_n)
    vli(x["c2"], -HALF, yc_n, "vss_stub")
    cut("viali", x["c2"], 0, "vss_stub")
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
    for g in ("g2", "g3"):
        gate(x[g], y_n - 0.13, y_pc, f"{g}_n")
        gate(x[g], y_pc - 0.08, y_pt + 0.13, f"{g}_p", Lp)

    # cross-couple, all li (as cell8t)
    off = 0.125
    vli(x["c1"], yc_n, yc_p, "q_col")
    vli(x["c3"], yc_n, yc_p, "qb_col")
    pad(x["g3"] - off, "q_pad")
    d.box("poly", x["g3"] - off, y_pc - 0.08, x["g3"], y_pc + CT + 0.08)
    vli(x["g3"] - off, y_pc, y_high + CT)
    hli(x["c1"], x["g3"] - off, y_high, "q_track")
    pad(x["g2"] + off, "qb_pad")
    d.box("poly", x["g2"], y_pc - 0.08, x["g2"] + off, y_pc + CT + 0.08)
    vli(x["g2"] + off, y_low, y_pc + CT)
    hli(x["g2"] + off, x["c3"], y_low, "qb_track")

    ym = (yc_n + yc_p) / 2
    d.label("Q", "locali", x["c1"] - HALF, ym, x["c1"] + HALF, ym)
    d.label("QB", "locali", x["c3"] - HALF, ym, x["c3"] + HALF, ym)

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


def build(out_dir: Path, sizes: dict | None = None, fault: str | None = None) -> Layout:
    if fault is not None:
        raise ValueError("cell6t_p3 has no planted layout faults (its planted fault is a sizing one)")
    d, W, H = draw((sizes or cells.nominal())["cell6t_p3"])
    mag, gds = magic.write_cell(d, "cell6t_p3", Path(out_dir))
    return Layout("cell6t_p3", mag, gds, (W, H), list(PINS))
