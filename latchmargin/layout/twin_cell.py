"""The twin cell (cells/twin_cell.spice.j2) as a thin cell: two thin 8T halves and one transfer pair, painted
from cells.nominal() sizes (logic rules), with the tap strap row that carries its well and substrate taps.

Floor plan (y up): file A's half at the bottom, file B's mirrored above it; the seam between them is the
transfer gate line T, a poly line along the row. Each half is the thin 8T (layout/cell8t.py) with its edge
that meets the seam opened up: the 8T shares the contacts on that edge with the mirrored row, but across
the seam they would join A's nets to B's (WBL_A to WBL_B, VSSA to VSSB), so every strip stops at a contact
S0 from the seam, and T runs between the two rows of contacts. The pair sits in two edge columns that cross
the seam: tp1 (Q_A - T - Q_B) at the left edge, tp2 (QB_A - T - QB_B) between N2 and the read stack.

Strips of one half, left to right (seam side | gate row 1 | middle | gate row 2 | outer edge):

    tp1: Q (above and below T; li to N1's Q contact)
    N1:  WBL (seam side)  | acc1 (WWL)   | Q  | pd1 (QB)    | VSSx (outer edge)
    P1:                                    Q  | pu1 (QB)    | VDD (outer edge)
    P2:  VDD (seam side)  | pu2 (Q)      | QB
    N2:  VSSx (seam side) | pd2 (Q)      | QB | acc2 (WWL)  | WBLB (outer edge)
    tp2: QB (above and below T; li to N2's QB contact)
    R:   VSS (seam side)  | rd (Q)       | RS | ra (RWL)    | RBL (outer edge)

(VSSx: the half's core ground rail, VSSA or VSSB.) Rows mirror at the twin's outer edges (A's edge meets
the next row's A, B's the next row's B: only same-file nets are shared there); columns mirror at the left
and right edges. Metal: the word lines WWL on m1 (one per half), RWL on m3 (one per half, over the half),
the core ground rails VSSA / VSSB on m3 along the twin's outer edges (shared with the mirrored row, whose
rail is the same file's), T on poly strapped by m1 along the seam; vertically on m2 the six bitlines, VDD
(over P1 and beside P2), VSS (over tp2) and a short VSSx line from N2's seam-side contact to its rail.

No taps in the cell: a strap row (draw_strap) with p-substrate and n-well taps and m1 VSS / VDD rails goes
between two A edges every STRAP_EVERY twin rows (an even number, so a strap always meets A's outer edge),
set from the latch-up rule. The signed-off unit "twin_cell" (build) is one twin over its strap, flat, so
DRC, LVS and extraction see the bodies tied as in the array; its pitch is the twin's (the strap's share is
reported beside it). Shapes that run on into a neighbour are drawn whole, symmetric about the edge.
"""
from __future__ import annotations

import math
from pathlib import Path

from latchmargin import cells
from latchmargin.layout import Layout, cell8t, magic
from latchmargin.layout.cell8t import (CT, DIFF_CT, DIFF_SP, ENDCAP, GATE_CT, HALF, LI_X, M1_CT, M1_CT_X, M1_SP,
                                       M2_W, NW_NDIFF, NW_NTAP, NW_PDIFF, NW_PTAP, PC_NDIFF, PC_PDIFF, PC_POLY,
                                       PC_POLY_X, POLY_SP, VIA_PAD, Painter)
from latchmargin.layout.magic import Drawing, Port

PINS = ["WBL_A", "WBLB_A", "RBL_A", "WWL_A", "RWL_A", "WBL_B", "WBLB_B", "RBL_B", "WWL_B", "RWL_B", "T",
        "VSSA", "VSSB", "VDD", "VSS"]
FAULTS = ["poly_spacing", "no_well_tap", "read_gate_open", "missized", "short", "open"]
STRAP_FAULTS = ("no_well_tap",)     # planted in the strap row; the others in file A's half

END_CT = 0.04             # diffusion past a contact at a strip's end (licon.5a; the 0.06 of licon.5c is on x)
VIA2, M3_PAD, M3_W = 0.28, 0.34, 0.30   # via2 as Magic draws it (cut + border), m3 pad, m3 line (met3.1)
VIA2_M2 = (0.28, 0.37)    # m2 pad around via2 (0.04 and 0.085 on one axis)
M2_OFF = 0.42             # a bitline's m2 beside a strip's centre line, clear of a via2 pad on the centre
VDD2_OFF = HALF + 0.17 + HALF   # P2's VDD line: left of its centre, over its seam contact's mcon (clear of QB's bar)


def plan(s: dict, t: dict) -> dict:
    """Every coordinate: x of strips and gaps, y of one half's rows measured from the seam (y = 0) towards
    its outer edge (y = Hh), the pitch W x 2 Hh. s: sizes['cell8t'], t: sizes['twin']."""
    n = {k: s[k]["w"] for k in ("pd", "acc", "rd", "ra")}
    wp, L, Lp = s["pu"]["w"], s["pd"]["l"], s["pu"]["l"]
    wt, Lt = t["pass"]["w"], t["pass"]["l"]
    if not (s["acc"]["l"] == s["rd"]["l"] == s["ra"]["l"] == L):
        raise ValueError("the thin twin draws every 8T nfet at one L (pd's); sizes give "
                         + ", ".join(f"{k} {s[k]['l']}" for k in ("pd", "acc", "rd", "ra")))
    wn1, wr = max(n["acc"], n["pd"]), max(n["rd"], n["ra"])
    e_end = HALF + END_CT                  # a strip past its end contact's centre
    nf = HALF + GATE_CT + L / 2            # contact centre to nfet gate centre
    pf = HALF + GATE_CT + Lp / 2           # ... to pfet gate centre
    y = {}
    # seam-side contacts: their diffusion clears T's poly (poly.4 0.075) and the other half's (diff 0.27)
    y["s0"] = max(Lt / 2 + 0.075 + e_end, DIFF_SP / 2 + e_end)
    y["t"] = HALF + GATE_CT + Lt / 2       # the pair's contacts, either side of T
    y["r1"] = y["s0"] + max(nf, pf)        # gate row 1 (acc1 | Q line: pu2, pd2, rd)
    y["mid"] = y["r1"] + nf                # N strips' middle contacts (Q on N1, QB on N2)
    y["p2d"] = y["r1"] + pf                # P2's drain (QB)
    # gate row 2 (QB line: pd1, pu1 | acc2 | ra): N's middle contact below it, and QB's li bar (P2's drain
    # to N2's middle, passing under acc2's poly contact) one li space from the seam-side contacts' li and
    # from the poly contact's li
    bar_lo = y["s0"] + HALF + 0.17
    y["bar"] = (bar_lo, bar_lo + CT)
    y["r2"] = max(y["mid"] + nf, y["bar"][1] + 0.17 + HALF,
                  y["r1"] + Lp / 2 + POLY_SP + HALF + PC_POLY)   # row 2's poly contacts clear pu2's gate
    y["p1d"] = y["r2"] - pf                # P1's drain (Q)
    y["yq"] = y["r2"] - 2 * (HALF + PC_POLY) - POLY_SP   # Q's poly contact, below QB's (pads 0.21 apart)
    # the seam-side contacts reach m1 at y_pad, their pads clear of T's m1 strap along the seam
    y["pad"] = max(y["s0"], 0.07 + M1_SP + VIA_PAD[1] / 2)
    Hh = y["r2"] + max(nf, pf)
    Hh = magic.snap(math.ceil(Hh / magic.GRID - 1e-6) * magic.GRID)
    y["Hh"] = Hh
    y["wwl"] = Hh - VIA_PAD[1] / 2 - M1_SP - 0.07      # WWL m1, just inside the outer edge's pads
    y["rwl"] = 0.45                                     # RWL m3 over the half
    x = {}
    pc_gap = 2 * PC_NDIFF + CT
    # left edge: tp1, at the distance from acc1's WWL poly contact (on the edge, at row 1) that licon.14
    # asks along the diagonal; the mirrored column's tp1 on the other side
    dy = y["r1"] - HALF - (y["t"] + e_end)
    dx = math.sqrt(max(PC_NDIFF ** 2 - dy ** 2, 0.0)) if dy < PC_NDIFF else 0.0
    x["t1l"] = math.ceil(max(DIFF_SP / 2, HALF + dx) / magic.GRID - 1e-6) * magic.GRID
    x["t1r"] = x["t1l"] + wt
    x["n1l"] = x["t1r"] + DIFF_SP
    x["n1r"] = x["n1l"] + wn1
    x["p1l"] = x["n1r"] + NW_NDIFF + NW_PDIFF
    x["p1r"] = x["p1l"] + wp
    x["pc"] = x["p1r"] + PC_PDIFF + HALF
    x["p2l"] = x["pc"] + HALF + PC_PDIFF
    x["p2r"] = x["p2l"] + wp
    x["wwl"] = x["p2r"] + PC_PDIFF + HALF
    x["n2l"] = max(x["wwl"] + HALF + PC_NDIFF, x["p2r"] + NW_PDIFF + NW_NDIFF)
    x["n2r"] = x["n2l"] + wn1
    x["t2l"] = x["n2r"] + DIFF_SP
    x["t2r"] = x["t2l"] + wt
    x["rl"] = x["t2r"] + DIFF_SP
    x["rr"] = x["rl"] + wr
    W = x["rr"] + pc_gap / 2
    for k in ("t1", "n1", "p1", "p2", "n2", "t2", "r"):
        x[k] = (x[k + "l"] + x[k + "r"]) / 2
    return dict(x={k: magic.snap(v) for k, v in x.items()}, y={k: (tuple(magic.snap(u) for u in v)
                if isinstance(v, tuple) else magic.snap(v)) for k, v in y.items()},
                W=magic.snap(W), Hh=Hh, H=2 * Hh, L=L, Lp=Lp, Lt=Lt, wt=wt, wn1=wn1, wr=wr, wp=wp, n=n)


class Half:
    """Paint one half in its own frame (y from the seam towards its outer edge): A is mirrored below the
    seam, B placed above it. Tags and net labels get the half's suffix."""

    def __init__(self, d: Drawing, Hh: float, side: str):
        self.d, self.Hh, self.sfx = d, Hh, "_" + side
        self.sign = -1 if side == "A" else 1

    def Y(self, y):
        return self.Hh + self.sign * y

    def box(self, layer, x1, y1, x2, y2, tag=""):
        self.d.box(layer, x1, self.Y(y1), x2, self.Y(y2), tag + self.sfx if tag else "")

    def cut(self, layer, x, y, tag=""):
        self.box(layer, x - HALF, y - HALF, x + HALF, y + HALF, tag)

    def dcont(self, layer, x, y, tag=""):
        self.cut(layer, x, y, tag)
        self.box("locali", x - HALF - LI_X, y - HALF, x + HALF + LI_X, y + HALF, tag + "_li" if tag else "")

    def pcont(self, x, y, tag=""):
        self.box("poly", x - HALF - PC_POLY_X, y - HALF - PC_POLY, x + HALF + PC_POLY_X, y + HALF + PC_POLY,
                 tag + "_poly" if tag else "")
        self.cut("polycont", x, y, tag + "_pc" if tag else "")
        self.box("locali", x - HALF - LI_X, y - HALF, x + HALF + LI_X, y + HALF, tag + "_li" if tag else "")

    def mcon(self, x, y, tag=""):
        self.cut("viali", x, y, tag)
        self.box("metal1", x - HALF - M1_CT_X, y - HALF - M1_CT, x + HALF + M1_CT_X, y + HALF + M1_CT,
                 tag + "_m1" if tag else "")

    def via(self, x, y, tag=""):
        a, b = VIA_PAD
        self.box("via1", x - 0.13, y - 0.13, x + 0.13, y + 0.13, tag)
        self.box("metal1", x - a / 2, y - b / 2, x + a / 2, y + b / 2, tag + "_m1" if tag else "")
        self.box("metal2", x - b / 2, y - a / 2, x + b / 2, y + a / 2, tag + "_m2" if tag else "")

    def via2(self, x, y, tag=""):
        a, b = VIA2_M2
        self.box("via2", x - VIA2 / 2, y - VIA2 / 2, x + VIA2 / 2, y + VIA2 / 2, tag)
        self.box("metal2", x - a / 2, y - b / 2, x + a / 2, y + b / 2, tag + "_m2" if tag else "")
        self.box("metal3", x - M3_PAD / 2, y - M3_PAD / 2, x + M3_PAD / 2, y + M3_PAD / 2, tag + "_m3" if tag else "")

    def vli(self, x, y1, y2, tag=""):
        self.box("locali", x - HALF, min(y1, y2) - HALF, x + HALF, max(y1, y2) + HALF, tag)

    def hli(self, x1, x2, y, tag=""):
        self.box("locali", min(x1, x2) - HALF, y - HALF, max(x1, x2) + HALF, y + HALF, tag)

    def label(self, name, layer, x, y):
        yy = self.Y(y)
        self.d.label(name + self.sfx, layer, x - 0.05, yy - 0.05, x + 0.05, yy + 0.05)


def draw_half(d: Drawing, p: dict, side: str) -> None:
    """One half (8 devices, its contacts, li, word lines and its side of the shared metal)."""
    x, y, W, Hh, L, Lp, n = p["x"], p["y"], p["W"], p["Hh"], p["L"], p["Lp"], p["n"]
    h = Half(d, Hh, side)
    e, e_end = HALF + DIFF_CT, HALF + END_CT
    s0, r1, r2, mid = y["s0"], y["r1"], y["r2"], y["mid"]
    off = -0.2 if side == "A" else 0.2          # A's and B's contacts on one strip, apart in x
    moff = -M2_OFF if side == "A" else M2_OFF

    # diffusion strips
    def strip(xl, w_seam, w_outer, y_split, tag):
        h.box("ndiff", xl, s0 - e_end, xl + w_seam, y_split, tag)
        h.box("ndiff", xl, y_split, xl + w_outer, Hh + e, tag)
    strip(x["n1l"], n["acc"], n["pd"], mid, "n1_diff")
    strip(x["n2l"], n["pd"], n["acc"], mid, "n2_diff")
    strip(x["rl"], n["rd"], n["ra"], (r1 + r2) / 2, "r_diff")
    h.box("pdiff", x["p1l"], y["p1d"] - e, x["p1r"], Hh + e, "p1_diff")
    h.box("pdiff", x["p2l"], s0 - e_end, x["p2r"], y["p2d"] + e, "p2_diff")

    # gates. Row 1: acc1 (WWL, contact on the left edge); Q line: pu2 (Lp) then pd2, rd (L)
    h.box("poly", 0, r1 - L / 2, x["n1r"] + ENDCAP, r1 + L / 2, "acc1")
    h.pcont(0, r1, "wwl_l")
    x_q, x_qb = (x["p2r"] + x["n2l"]) / 2, (x["n1r"] + x["p1l"]) / 2
    h.box("poly", x["pc"], r1 - Lp / 2, x_q, r1 + Lp / 2, "pu2")
    h.box("poly", x_q, r1 - L / 2, x["rr"] + ENDCAP, r1 + L / 2, "pd2_rd")
    h.pcont(x["pc"], y["yq"], "q")
    # row 2: QB line: pd1 (L), pu1 (Lp); acc2 (WWL); ra (RWL, contact on the right edge)
    h.box("poly", x["n1l"] - ENDCAP, r2 - L / 2, x_qb, r2 + L / 2, "pd1")
    h.box("poly", x_qb, r2 - Lp / 2, x["pc"], r2 + Lp / 2, "pu1")
    h.pcont(x["pc"], r2, "qb")
    h.box("poly", x["wwl"], r2 - L / 2, x["n2r"] + ENDCAP, r2 + L / 2, "acc2")
    h.pcont(x["wwl"], r2, "wwl_r")
    h.box("poly", x["rl"] - ENDCAP, r2 - L / 2, W, r2 + L / 2, "ra")
    h.pcont(W, r2, "rwl")

    # diffusion contacts
    h.dcont("ndiffc", x["n1"] + off, s0, "wbl_c")
    h.dcont("ndiffc", x["n1"], mid, "q_n1")
    h.dcont("ndiffc", x["n1"], Hh, "vssx_n1")
    h.dcont("pdiffc", x["p1"], y["p1d"], "q_p1")
    h.dcont("pdiffc", x["p1"], Hh, "vdd_p1")
    h.dcont("pdiffc", x["p2"], s0, "vdd_p2")
    h.dcont("pdiffc", x["p2"], y["p2d"], "qb_p2")
    h.dcont("ndiffc", x["n2"], s0, "vssx_n2")
    h.dcont("ndiffc", x["n2"], mid, "qb_n2")
    h.dcont("ndiffc", x["n2"] + off, Hh, "wblb_c")
    h.dcont("ndiffc", x["r"], s0, "vss_r")
    h.dcont("ndiffc", x["r"] + off, Hh, "rbl_c")
    h.dcont("ndiffc", x["t1"], y["t"], "q_tp")
    h.dcont("ndiffc", x["t2"], y["t"], "qb_tp")

    # Q: the pair's contact up to the middle row, one bar to N1's and P1's contacts, down P1's column to
    # Q's poly contact
    h.vli(x["t1"], y["t"], mid, "q_tp_up")
    h.box("locali", x["t1"] - HALF, min(mid, y["p1d"]) - HALF, x["p1"] + HALF, max(mid, y["p1d"]) + HALF, "q_bar")
    h.vli(x["p1"], y["yq"], y["p1d"], "q_down")
    h.box("locali", x["p1"] - HALF, y["yq"], x["p1"] + HALF + LI_X, y["p1d"], "q_fill")   # no li notch
    h.hli(x["p1"], x["pc"], y["yq"], "q_to_pc")
    # QB: P2's drain and N2's middle contact by a bar under acc2's poly contact, on to the pair's contact;
    # up P2's column to QB's poly contact
    b0, b1 = y["bar"]
    h.box("locali", x["p2"] - HALF, b0, x["n2"] + HALF, b1, "qb_bar")
    h.vli(x["p2"], b0 + HALF, y["p2d"], "qb_p2_li")
    h.vli(x["n2"], b0 + HALF, mid, "qb_n2_li")
    h.box("locali", x["n2"] - HALF, mid - HALF, x["t2"] + HALF, mid + HALF, "qb_to_tp")
    h.vli(x["t2"], y["t"], mid, "qb_tp_up")
    h.vli(x["p2"], y["p2d"], r2, "qb_up")
    h.box("locali", x["p2"] - HALF - LI_X, y["p2d"], x["p2"] + HALF, r2, "qb_fill")
    h.hli(x["pc"], x["p2"], r2, "qb_to_pc")
    ym = (r1 + r2) / 2
    h.label("Q", "locali", x["p1"], (y["yq"] + y["p1d"]) / 2)
    h.label("QB", "locali", x["p2"], (y["p2d"] + r2) / 2)
    h.label("RS", "ndiff", x["r"], ym)

    # write word line on m1; acc1's contact up to it on the left edge, acc2's through an li stub to the left
    # of its contact (QB's li bar passes below the contact)
    yw = y["wwl"]
    h.box("metal1", -0.2, yw - 0.07, W + 0.2, yw + 0.07, "wwl_m1")
    h.vli(0, r1, yw, "wwl_l_li")
    h.mcon(0, yw, "wwl_l_mc")
    xw = x["p2"] + HALF + LI_X + 0.17 + HALF     # clear of P2's drain contact li
    h.hli(xw, x["wwl"], r2, "wwl_r_li")
    h.mcon(xw, r2, "wwl_r_mc")
    h.box("metal1", xw - HALF - M1_CT_X, yw - 0.07, xw + HALF + M1_CT_X, r2, "wwl_r_m1")
    # read word line on m3: ra's contact down the right edge on li, up through m1, m2 to m3
    yr = y["rwl"]
    h.vli(W, yr, r2, "rwl_li")
    h.mcon(W, yr, "rwl_mc")
    h.via(W, yr, "rwl_via")
    h.via2(W, yr, "rwl_via2")
    h.box("metal3", -0.2, yr - M3_W / 2, W + 0.2, yr + M3_W / 2, "rwl_m3")

    # outer edge: core ground (N1's contact, up to the m3 rail), VDD (P1), WBLB (N2), RBL (R)
    h.mcon(x["n1"], Hh, "vssx_n1_mc")
    h.via(x["n1"], Hh, "vssx_n1_via")
    h.via2(x["n1"], Hh, "vssx_n1_via2")
    h.box("metal3", -0.2, Hh - M3_W / 2, W + 0.2, Hh + M3_W / 2, "vssx_m3")
    h.mcon(x["p1"], Hh, "vdd_p1_mc")
    h.via(x["p1"], Hh, "vdd_p1_via")
    xb = x["n2"] + moff                          # WBLB's m2 line, clear of the rail's via2 on N2's centre
    h.mcon(x["n2"] + off, Hh, "wblb_mc")          # the contact's m1 and the via's pad overlap
    h.via(xb, Hh, "wblb_via")
    h.mcon(x["r"] + off, Hh, "rbl_mc")
    h.via(x["r"] + off, Hh, "rbl_via")
    # seam side, each contact's li up (or over and up) to an mcon at y_pad, clear of T's m1 strap: WBL (N1,
    # jogged on m1 to its m2 line), VDD (P2: over to the left of QB's bar, the VDD line above it), VSS (R: on
    # m1 over to the VSS line above tp2), core ground (N2: over to the right of QB's bar, back on m1 to a
    # short m2 line out to the rail's via2)
    yp, jog = y["pad"], VDD2_OFF                            # an mcon one li space beside QB's bar
    xw2 = x["n1"] + moff
    h.vli(x["n1"] + off, s0, yp, "wbl_up")
    h.mcon(x["n1"] + off, yp, "wbl_mc")
    h.via(xw2, yp, "wbl_via")
    h.box("locali", x["p2"] - jog - HALF, s0 - HALF, x["p2"], s0 + HALF, "vdd_p2_over")
    h.vli(x["p2"] - jog, s0, yp, "vdd_p2_up")
    h.mcon(x["p2"] - jog, yp, "vdd_p2_mc")
    h.via(x["p2"] - jog, yp, "vdd_p2_via")
    h.vli(x["r"], s0, yp, "vss_r_up")
    h.mcon(x["r"], yp, "vss_r_mc")
    a, b = VIA_PAD
    h.box("metal1", x["t2"] - a / 2, yp - b / 2, x["r"] + HALF + M1_CT_X, yp + b / 2, "vss_bar")
    h.via(x["t2"], yp, "vss_via")
    h.box("locali", x["n2"], s0 - HALF, x["n2"] + jog + HALF, s0 + HALF, "vssx_n2_over")
    h.vli(x["n2"] + jog, s0, yp, "vssx_n2_up")
    h.mcon(x["n2"] + jog, yp, "vssx_n2_mc")
    h.via(x["n2"], yp, "vssx_n2_via")
    h.box("metal1", x["n2"], yp - b / 2, x["n2"] + jog, yp + b / 2, "vssx_n2_m1")
    h.box("metal2", x["n2"] - M2_W / 2, yp, x["n2"] + M2_W / 2, Hh, "vssx_m2")
    h.via2(x["n2"], Hh, "vssx_n2_via2")


def draw(s: dict, t: dict) -> tuple[Drawing, float, float]:
    """Paint one tapless twin with its lower-left at the origin. s: sizes['cell8t'], t: sizes['twin']."""
    p = plan(s, t)
    x, y, W, Hh, H = p["x"], p["y"], p["W"], p["Hh"], p["H"]
    d = Drawing()
    e, e_end = HALF + DIFF_CT, HALF + END_CT
    for side in ("A", "B"):
        draw_half(d, p, side)
    P = Painter(d)
    # the n-well column, whole (both halves and the overhang on the mirrored rows)
    d.box("nwell", x["p1l"] - NW_PDIFF, -e - NW_PDIFF, x["p2r"] + NW_PDIFF, H + e + NW_PDIFF, "nwell")
    # the pair: two strips across the seam, T (poly) along it
    Lt, yt = p["Lt"], y["t"]
    for k, tag in (("t1", "tp1"), ("t2", "tp2")):
        d.box("ndiff", x[k + "l"], Hh - yt - e_end, x[k + "r"], Hh + yt + e_end, tag + "_diff")
    # T: the pair's gates on a poly line along the seam, strapped by an m1 line over it (a poly line across
    # a row of twins would be tens of kilohms), joined at one poly contact per twin in the column between
    # P1 and P2
    d.box("poly", 0, Hh - Lt / 2, W, Hh + Lt / 2, "t_poly")
    P.pcont(x["pc"], Hh, "t")
    P.mcon(x["pc"], Hh, "t_mc")
    d.box("metal1", -0.2, Hh - 0.07, W + 0.2, Hh + 0.07, "t_m1")

    # vertical m2: bitlines of both files, VDD over P1 and P2, VSS over tp2
    def m2_line(xc, tag, w=M2_W):
        d.box("metal2", xc - w / 2, -0.2, xc + w / 2, H + 0.2, tag)
    for side, sg in (("A", -1), ("B", 1)):
        m2_line(x["n1"] + sg * M2_OFF, "wbl_m2_" + side)
        m2_line(x["n2"] + sg * M2_OFF, "wblb_m2_" + side)
        m2_line(x["r"] + sg * 0.2, "rbl_m2_" + side)
    m2_line(x["p1"], "vdd_m2_p1")
    m2_line(x["p2"] - VDD2_OFF, "vdd_m2_p2")
    m2_line(x["t2"], "vss_m2")

    # ports: bitlines on m2 in each half, word lines, T on its poly, rails on m3, supplies on m2
    ports = []
    for side, sg in (("A", -1), ("B", 1)):
        yc = Hh + sg * Hh / 2
        for name, xc in (("WBL", x["n1"] + sg * M2_OFF), ("WBLB", x["n2"] + sg * M2_OFF), ("RBL", x["r"] + sg * 0.2)):
            ports.append(Port(f"{name}_{side}", "metal2", (xc - 0.07, yc - 0.1, xc + 0.07, yc + 0.1),
                              "output" if name == "RBL" else "inout"))
        yw = Hh + sg * y["wwl"]
        yr = Hh + sg * y["rwl"]
        xm = (x["p1r"] + x["p2l"]) / 2
        ports.append(Port(f"WWL_{side}", "metal1", (xm - 0.1, yw - 0.07, xm + 0.1, yw + 0.07), "input"))
        ports.append(Port(f"RWL_{side}", "metal3", (xm - 0.1, yr - 0.1, xm + 0.1, yr + 0.1), "input"))
        yv = Hh + sg * Hh
        ports.append(Port(f"VSS{side}", "metal3", (xm - 0.1, yv - 0.1, xm + 0.1, yv + 0.1), "inout", "ground"))
    xm = (x["p1r"] + x["p2l"]) / 2
    ports.append(Port("T", "metal1", (xm - 0.1, Hh - 0.07, xm + 0.1, Hh + 0.07), "input"))
    ports.append(Port("VDD", "metal2", (x["p1"] - 0.07, Hh - 0.1, x["p1"] + 0.07, Hh + 0.1), "inout", "power"))
    ports.append(Port("VSS", "metal2", (x["t2"] - 0.07, Hh / 2 - 0.1, x["t2"] + 0.07, Hh / 2 + 0.1), "inout",
                      "ground"))
    d.ports = sorted(ports, key=lambda q: PINS.index(q.name))
    d.meta = dict(p, kind="bit")
    return d, W, H


def draw_strap(p: dict) -> tuple[Drawing, float]:
    """The tap strap row between two twins' A edges (its top edge is the twin's bottom edge, its bottom edge
    the mirrored twin's): cell8t.tap_row's taps and m1 VSS / VDD rails, the bitlines through on m2, and the
    two A edges' core ground rails as one m3 band across it (A's rails of the two rows are one net there, as
    at every A edge the rows share). Returns (drawing, height)."""
    x, W = p["x"], p["W"]
    nw_l, nw_r = x["p1l"] - NW_PDIFF, x["p2r"] + NW_PDIFF
    # implants (Magic adds them 0.125 around each diffusion) of one type stay 0.38 apart (nsdm.2, psdm.2):
    # the left p-tap keeps clear of P1's end (on A's edge), the n-tap of the n-strips' ends
    sdm = 2 * 0.125 + 0.38
    bitlines = [x[k] + sg * off for sg in (-1, 1) for k, off in (("n1", M2_OFF), ("n2", M2_OFF), ("r", 0.2))]
    d, Hs = cell8t.tap_row(W, (nw_l, nw_r), [(-0.2, min(nw_l - NW_PTAP, x["p1l"] - sdm)), (nw_r + NW_PTAP, W + 0.2)],
                           (max(nw_l + NW_NTAP, x["n1r"] + sdm), min(nw_r - NW_NTAP, x["n2l"] - sdm)),
                           vss_at=[x["t1"], x["n1"], x["t2"], x["r"]], vdd_at=[x["p1"], x["p2"]],
                           vss_vias=[x["t2"]], vdd_vias=[x["p1"], x["p2"] - VDD2_OFF], bitlines=bitlines,
                           supplies=[x["t2"], x["p1"], x["p2"] - VDD2_OFF])
    d.box("metal3", -0.2, -M3_W / 2, W + 0.2, Hs + M3_W / 2, "vssa_band")
    return d, Hs


def strap_every(H: float, Hs: float, y_t: float, tech_file: Path | None = None) -> int:
    """Twin rows between straps: the most, even (so a strap always meets A's edge), for which the farthest
    diffusion of a group, N rows plus its edge contact's overhang from the strap, is within the latch-up
    distance (LU.2, read from the tech file) of the far edge of the strap's tap contacts (at y_t in a strap
    of height Hs), even with a strap on one side only (an array's end group). Measured to the contact's far
    edge, not the tap's near edge as cell8t.strap_every does: at the twin's pitch that edge is what Magic
    drc(full) holds (six rows, 14.96 um to the tap's edge, fail LU.2 and LU.3)."""
    e = HALF + DIFF_CT
    n = int((cell8t.lu_distance_um(tech_file) - e - (Hs - y_t + HALF)) // H)
    return n - n % 2


def plant(d: Drawing, fault: str | None) -> None:
    """Mutate a drawing with one planted fault: the strap's into the strap drawing, the others into file A's
    half of the twin."""
    if fault is None:
        return
    if fault == "no_well_tap":
        d.remove("ntap")
        d.remove("ntap_c")
        return
    m = d.meta
    x, y, L, Hh = m["x"], m["y"], m["L"], m["Hh"]
    if fault == "poly_spacing":     # a poly stub 0.15 um right of A's acc1 poly end (rule 0.21)
        xe = x["n1r"] + ENDCAP + 0.15
        yc = Hh - y["r1"]
        d.box("poly", xe, yc - L / 2, xe + 0.15, yc + L / 2, "fault")
    elif fault == "read_gate_open":  # A's RWL poly contact removed: ra's gate floats
        d.remove("rwl_pc_A")
    elif fault == "missized":       # A's pd1 drawn 0.10 um wider than the schematic
        d.box("ndiff", x["n1l"] - 0.10, 0, x["n1l"], Hh - y["mid"], "fault")
    elif fault == "short":          # li bridge from A's Q bar to QB's column
        yc = Hh - y["mid"]
        d.box("locali", x["p1"], yc - HALF, x["p2"], yc + HALF, "fault")
    elif fault == "open":           # A's P2 VDD contact removed: pu2's source floats
        d.remove("vdd_p2_A")
    else:
        raise ValueError(f"unknown fault {fault!r}; known: {', '.join(FAULTS)}")


def build(out_dir: Path, sizes: dict | None = None, fault: str | None = None) -> Layout:
    """Write the twin (twin_cell_bit), its strap (twin_cell_strap) and the signed-off unit twin_cell (one twin
    over its strap, flat) to out_dir, `fault` planted in file A's half or, the tap's, in the strap."""
    sz = sizes or cells.nominal()
    bit, W, H = draw(sz["cell8t"], sz["twin"])
    strap, Hs = draw_strap(bit.meta)
    plant(strap if fault in STRAP_FAULTS else bit, fault)
    return cell8t.write_tapless("twin_cell", bit, strap, W, H, Hs, PINS, strap_every(H, Hs, strap.meta["y_t"]),
                                out_dir)
