"""The 8T register-file cell as a thin cell, painted from cells.nominal() sizes (logic rules), with the tap
strap row that carries its well and substrate taps.

Thin-cell topology: poly runs along the word lines (x), one diffusion strip per device pair runs along the
bitlines (y), the n-well is a column along the bitlines. Rows mirror at their top and bottom edges (the
contacts there are shared), columns at their left and right edges. Strips, left to right:

    N1: WBL (bottom edge) | acc1 (WWL, lower row)  | Q  | pd1 (QB, upper row) | VSS (top edge)
    P1:                                              Q  | pu1 (QB, upper row) | VDD (top edge)
    P2: VDD (bottom edge) | pu2 (Q, lower row)     | QB
    N2: VSS (bottom edge) | pd2 (Q, lower row)     | QB | acc2 (WWL, upper row) | WBLB (top edge)
    R:  VSS (bottom edge) | rd  (Q, lower row)     | RS | ra (RWL, upper row)   | RBL (top edge)

The two inverters sit in opposite gate rows (the classic point-symmetric thin 6T), so their gate polys
cross the P1-P2 gap at different heights: QB's poly contact sits in the gap in the upper row, Q's in the
lower row, and the two cross-couple li paths (Q: N1 and P1 drains down to its contact; QB: P2 and N2 drains
up to its contact) never cross. The read stack shares Q's lower-row poly (rd beside pd2), so it costs one
strip and no contact. WWL: acc1's poly contact on the left edge (shared with the mirrored column), acc2's in
the P2-N2 gap, joined by an m1 line; RWL: ra's poly contact on the right edge, an m1 line. Vertical m2:
WBL and VSS over N1, VDD over P1, WBLB over N2, VSS in the N2-R gap, RBL over R.

No taps in the cell: a strap row (draw_strap) with p-substrate and n-well taps and m1 VSS/VDD rails is
placed every STRAP_EVERY rows, set from the latch-up rule (see strap_every). The signed-off unit "cell8t"
(build) is one cell over its strap, flat, so DRC, LVS and extraction see the bodies tied as in the array;
its pitch is the bit cell's (the strap's share is reported beside it). Shapes that run on into a neighbour
(edge contacts, edge poly contacts, rails, the n-well) are drawn whole, symmetric about the edge.
"""
from __future__ import annotations

import math
import re
from pathlib import Path

from latchmargin import cells, tech
from latchmargin.layout import Layout, magic
from latchmargin.layout.magic import Drawing, Port

PINS = ["WBL", "WBLB", "RBL", "WWL", "RWL", "VDD", "VSS"]
FAULTS = ["poly_spacing", "no_well_tap", "read_gate_open", "missized", "short", "open"]
STRAP_FAULTS = ("no_well_tap",)     # planted in the strap row; the others in the bit cell

# sky130 logic rules used below (um); the rule name is the Magic tech file's
CT, HALF = 0.17, 0.085    # licon / mcon cut and half of it
GATE_CT = 0.055           # diffusion contact to gate (licon.11)
DIFF_CT = 0.06            # diffusion enclosure of its contact (licon.5c; 0.04 would do on the long sides)
ENDCAP = 0.13             # poly past diffusion (poly.8)
POLY_SP = 0.21            # poly spacing (poly.2)
PC_POLY, PC_POLY_X = 0.05, 0.08   # poly enclosure of a poly contact (licon.8, licon.8a on one axis)
PC_NDIFF, PC_PDIFF = 0.19, 0.235  # poly contact to n-diffusion (licon.14), to p-diffusion (licon.9+psdm.5a)
DIFF_SP = 0.27            # diffusion / tap spacing (diff/tap.3)
NW_NDIFF, NW_PDIFF = 0.34, 0.18   # n-well to n-diffusion (diff/tap.9); n-well over p-diffusion (diff/tap.8)
NW_NTAP, NW_PTAP = 0.18, 0.13     # n-well over n-tap (diff/tap.10); p-tap to n-well (diff/tap.11)
LI_X = 0.08               # li past a contact on one axis (li.5)
M1_CT, M1_CT_X = 0.03, 0.06       # m1 enclosure of mcon (ct.4 and its one-axis 0.06)
VIA_PAD = (0.32, 0.26)    # m1/m2 pad around via1 (cut 0.15, enclosure 0.055 and 0.085 on one axis)
M1_SP, M2_W = 0.14, 0.14  # m1 spacing (met1.2), m2 line width (met2.1)
LU_TAP_UM_RULE = "LU.2"   # diffusion to a contacted tap of its well/substrate: Magic drc(full)'s distance


class Painter:
    """Contacts and pads on a Drawing (all centred on their point)."""

    def __init__(self, d: Drawing):
        self.d = d

    def cut(self, layer, x, y, tag=""):
        self.d.box(layer, x - HALF, y - HALF, x + HALF, y + HALF, tag)

    def dcont(self, layer, x, y, tag=""):
        """A diffusion (or tap) contact with its li, the li's 0.08 extension along x (keeps y short, so
        the li of contacts on a row edge stays clear of the strap's)."""
        self.cut(layer, x, y, tag)
        self.d.box("locali", x - HALF - LI_X, y - HALF, x + HALF + LI_X, y + HALF, tag + "_li" if tag else "")

    def pcont(self, x, y, tag=""):
        """A poly contact: poly pad (0.08 past the cut along x, 0.05 along y), cut, li."""
        self.d.box("poly", x - HALF - PC_POLY_X, y - HALF - PC_POLY, x + HALF + PC_POLY_X, y + HALF + PC_POLY,
                   tag + "_poly" if tag else "")
        self.cut("polycont", x, y, tag + "_pc" if tag else "")
        self.d.box("locali", x - HALF - LI_X, y - HALF, x + HALF + LI_X, y + HALF, tag + "_li" if tag else "")

    def mcon(self, x, y, tag=""):
        """li to m1: cut and its m1 (0.06 past along x)."""
        self.cut("viali", x, y, tag)
        self.d.box("metal1", x - HALF - M1_CT_X, y - HALF - M1_CT, x + HALF + M1_CT_X, y + HALF + M1_CT,
                   tag + "_m1" if tag else "")

    def via(self, x, y, tag=""):
        """m1 to m2: via1 with its m1 and m2 pads (long along x on m1, along y on m2)."""
        a, b = VIA_PAD
        self.d.box("via1", x - 0.13, y - 0.13, x + 0.13, y + 0.13, tag)
        self.d.box("metal1", x - a / 2, y - b / 2, x + a / 2, y + b / 2, tag + "_m1" if tag else "")
        self.d.box("metal2", x - b / 2, y - a / 2, x + b / 2, y + a / 2, tag + "_m2" if tag else "")

    def li(self, x1, y1, x2, y2, tag=""):
        self.d.box("locali", x1, y1, x2, y2, tag)

    def vli(self, x, y1, y2, tag=""):
        self.li(x - HALF, min(y1, y2) - HALF, x + HALF, max(y1, y2) + HALF, tag)

    def hli(self, x1, x2, y, tag=""):
        self.li(min(x1, x2) - HALF, y - HALF, max(x1, x2) + HALF, y + HALF, tag)


def plan(s: dict) -> dict:
    """Every coordinate of the cell from the sizes: x of the strips and gaps, y of the rows, pitch W x H."""
    n = {k: s[k]["w"] for k in ("pd", "acc", "rd", "ra")}
    wp, L, Lp = s["pu"]["w"], s["pd"]["l"], s["pu"]["l"]
    if not (s["acc"]["l"] == s["rd"]["l"] == s["ra"]["l"] == L):
        raise ValueError("the thin 8T draws every nfet at one L (pd's); sizes give "
                         + ", ".join(f"{k} {s[k]['l']}" for k in ("pd", "acc", "rd", "ra")))
    wn1 = max(n["acc"], n["pd"])        # strip N1 and N2: acc + pd; strip R: rd + ra
    wr = max(n["rd"], n["ra"])
    pc_gap = 2 * PC_NDIFF + CT           # an n-strip gap holding a poly contact
    x = {}
    x["n1l"] = pc_gap / 2                # left edge: acc1's WWL contact, shared with the mirrored column
    x["n1r"] = x["n1l"] + wn1
    x["p1l"] = x["n1r"] + NW_NDIFF + NW_PDIFF
    x["p1r"] = x["p1l"] + wp
    x["pc"] = x["p1r"] + PC_PDIFF + HALF     # Q's and QB's poly contacts, in the P1-P2 gap
    x["p2l"] = x["pc"] + HALF + PC_PDIFF
    x["p2r"] = x["p2l"] + wp
    x["wwl"] = x["p2r"] + PC_PDIFF + HALF    # acc2's WWL poly contact, in the P2-N2 gap
    x["n2l"] = max(x["wwl"] + HALF + PC_NDIFF, x["p2r"] + NW_PDIFF + NW_NDIFF)
    x["n2r"] = x["n2l"] + wn1
    x["rl"] = x["n2r"] + 2 * ENDCAP + POLY_SP   # acc2's and ra's poly ends face each other
    x["rr"] = x["rl"] + wr
    W = x["rr"] + pc_gap / 2              # right edge: ra's RWL contact, shared with the mirrored column
    for k in ("n1", "p1", "p2", "n2", "r"):
        x[k] = (x[k + "l"] + x[k + "r"]) / 2
    x["nr"] = (x["n2r"] + x["rl"]) / 2       # the N2-R gap: VSS's second m2 line
    x["wbl"], x["vss"] = x["n1"] - 0.2, x["n1"] + 0.2   # N1's bottom (WBL) and top (VSS) contacts, m2 lines
    # y: gate rows at one contact-to-gate pitch from the edges (the pfets' longer L sets it)
    pitch = HALF + GATE_CT + max(L, Lp) / 2
    y = {"l": pitch}
    H = max(2 * pitch + L + 2 * GATE_CT + CT,               # n strip: a contact between its two gates
            2 * pitch + 2 * (HALF + PC_POLY) + POLY_SP,     # Q's and QB's poly contacts, one above the other
            2 * (VIA_PAD[1] / 2 + M1_SP) + 2 * 0.14 + M1_SP,  # RWL and WWL m1 between the edge pads
            3 * pitch + CT + 0.17)                          # QB's li bar under acc2's contact (li.3)
    H = magic.snap(math.ceil(H / magic.GRID - 1e-6) * magic.GRID)   # up to the grid
    y["u"] = H - pitch
    y["p1d"] = y["u"] - pitch            # P1's drain (Q), below its gate
    y["p2d"] = y["l"] + pitch            # P2's drain (QB), above its gate
    y["m_q"] = y["p1d"]                  # N1's Q contact level with P1's drain (one li bar)
    y["m_qb"] = y["p2d"]                 # N2's QB contact level with P2's drain
    for k in ("m_q", "m_qb"):            # both inside N's window between the gates
        lo, hi = y["l"] + L / 2 + GATE_CT + HALF, y["u"] - L / 2 - GATE_CT - HALF
        y[k] = min(max(y[k], lo), hi)
    y["rwl"] = VIA_PAD[1] / 2 + M1_SP + 0.07     # RWL m1 line (0.14), just above the bottom edge pads
    y["wwl"] = H - VIA_PAD[1] / 2 - M1_SP - 0.07  # WWL m1 line, just below the top edge pads
    return dict(x={k: magic.snap(v) for k, v in x.items()}, y={k: magic.snap(v) for k, v in y.items()},
                W=magic.snap(W), H=H, L=L, Lp=Lp, wn1=wn1, wr=wr, wp=wp, n=n)


def draw(s: dict) -> tuple[Drawing, float, float]:
    """Paint one tapless 8T bit cell with its lower-left at the origin. s: sizes['cell8t']."""
    p = plan(s)
    x, y, W, H, L, Lp, n = p["x"], p["y"], p["W"], p["H"], p["L"], p["Lp"], p["n"]
    d = Drawing()
    P = Painter(d)
    e = HALF + DIFF_CT        # diffusion past an edge contact's centre

    # diffusion strips (each device's own width, aligned on the strip's left edge)
    def strip(xl, w_low, w_high, y_mid, tag):
        d.box("ndiff", xl, -e, xl + w_low, y_mid, tag)
        d.box("ndiff", xl, y_mid, xl + w_high, H + e, tag)
    strip(x["n1l"], n["acc"], n["pd"], y["m_q"], "n1_diff")
    strip(x["n2l"], n["pd"], n["acc"], y["m_qb"], "n2_diff")
    strip(x["rl"], n["rd"], n["ra"], (y["l"] + y["u"]) / 2, "r_diff")
    d.box("pdiff", x["p1l"], y["p1d"] - e, x["p1r"], H + e, "p1_diff")
    d.box("pdiff", x["p2l"], -e, x["p2r"], y["p2d"] + e, "p2_diff")
    d.box("nwell", x["p1l"] - NW_PDIFF, -e - NW_PDIFF, x["p2r"] + NW_PDIFF, H + e + NW_PDIFF, "nwell")

    # gates: lower row acc1 (WWL) | Q: pu2, pd2, rd; upper row QB: pd1, pu1 | acc2 (WWL) | ra (RWL)
    yl, yu = y["l"], y["u"]
    d.box("poly", 0, yl - L / 2, x["n1r"] + ENDCAP, yl + L / 2, "acc1")
    P.pcont(0, yl, "wwl_l")
    # a gate poly changes from the pfets' L to the nfets' in the middle of the N-P gap: each full-width
    # part then overhangs its diffusion (poly.8), and the wider part's shoulders clear the other (poly.4)
    x_q, x_qb = (x["p2r"] + x["n2l"]) / 2, (x["n1r"] + x["p1l"]) / 2
    d.box("poly", x["pc"], yl - Lp / 2, x_q, yl + Lp / 2, "pu2")   # Q: from its contact
    d.box("poly", x_q, yl - L / 2, x["rr"] + ENDCAP, yl + L / 2, "pd2_rd")
    P.pcont(x["pc"], yl, "q")
    d.box("poly", x["n1l"] - ENDCAP, yu - L / 2, x_qb, yu + L / 2, "pd1")
    d.box("poly", x_qb, yu - Lp / 2, x["pc"], yu + Lp / 2, "pu1")  # QB: to its contact
    P.pcont(x["pc"], yu, "qb")
    d.box("poly", x["wwl"], yu - L / 2, x["n2r"] + ENDCAP, yu + L / 2, "acc2")
    P.pcont(x["wwl"], yu, "wwl_r")
    d.box("poly", x["rl"] - ENDCAP, yu - L / 2, W, yu + L / 2, "ra")
    P.pcont(W, yu, "rwl")

    # diffusion contacts: edges (shared with the mirrored rows) and the storage nodes
    P.dcont("ndiffc", x["wbl"], 0, "wbl_c")
    P.dcont("ndiffc", x["vss"], H, "vss_n1")
    P.dcont("ndiffc", x["n1"], y["m_q"], "q_n1")
    P.dcont("pdiffc", x["p1"], y["p1d"], "q_p1")
    P.dcont("pdiffc", x["p1"], H, "vdd_p1")
    P.dcont("pdiffc", x["p2"], 0, "vdd_p2")
    P.dcont("pdiffc", x["p2"], y["p2d"], "qb_p2")
    P.dcont("ndiffc", x["n2"], 0, "vss_n2")
    P.dcont("ndiffc", x["n2"], y["m_qb"], "qb_n2")
    P.dcont("ndiffc", x["n2"], H, "wblb_c")
    P.dcont("ndiffc", x["r"], 0, "vss_r")
    P.dcont("ndiffc", x["r"], H, "rbl_c")

    # cross-couple, all li. Q: N1's and P1's drains (one bar), down P1's column to the lower-row contact.
    P.hli(x["n1"], x["p1"], y["m_q"], "q_bar")
    P.vli(x["p1"], yl, y["p1d"], "q_down")
    P.hli(x["p1"], x["pc"], yl, "q_to_pc")
    # QB: P2's and N2's drains (one bar), up P2's column to the upper-row contact
    P.hli(x["p2"], x["n2"], y["m_qb"], "qb_bar")
    P.vli(x["p2"], y["p2d"], yu, "qb_up")
    P.hli(x["pc"], x["p2"], yu, "qb_to_pc")
    ym = (yl + yu) / 2
    d.label("Q", "locali", x["p1"] - HALF, ym - 0.05, x["p1"] + HALF, ym + 0.05)
    d.label("QB", "locali", x["p2"] - HALF, ym - 0.05, x["p2"] + HALF, ym + 0.05)
    d.label("RS", "ndiff", x["r"] - 0.05, ym - 0.05, x["r"] + 0.05, ym + 0.05)

    # word lines: WWL m1 high, RWL m1 low, each across the cell; poly contacts reach them with li
    y_w, y_r = y["wwl"], y["rwl"]
    d.box("metal1", -0.2, y_w - 0.07, W + 0.2, y_w + 0.07, "wwl_m1")
    d.box("metal1", -0.2, y_r - 0.07, W + 0.2, y_r + 0.07, "rwl_m1")
    P.vli(0, yl, y_w, "wwl_l_li")
    P.mcon(0, y_w, "wwl_l_mc")
    P.mcon(x["wwl"], yu, "wwl_r_mc")          # on the contact: QB's li bar passes below
    P.vli(W, y_r, yu, "rwl_li")
    P.mcon(W, y_r, "rwl_mc")

    # edge contacts up to m2: bitlines, and VDD / VSS (two VSS lines: N1's top, N2/R's bottom)
    def m2_line(xc, tag):
        d.box("metal2", xc - M2_W / 2, -0.2, xc + M2_W / 2, H + 0.2, tag)
    for name, xc, yc in (("wbl", x["wbl"], 0), ("vss_a", x["vss"], H), ("wblb", x["n2"], H),
                         ("rbl", x["r"], H), ("vdd_t", x["p1"], H)):
        P.mcon(xc, yc)
        P.via(xc, yc, name + "_via")
    m2_line(x["wbl"], "wbl_m2")
    m2_line(x["vss"], "vss_a_m2")
    m2_line(x["p1"], "vdd_m2")
    m2_line(x["n2"], "wblb_m2")
    m2_line(x["nr"], "vss_b_m2")
    m2_line(x["r"], "rbl_m2")
    # bottom edge: P2's VDD over to P1's VDD line, N2's and R's VSS to the N2-R gap's VSS line (m1 bars)
    a, b = VIA_PAD
    P.mcon(x["p2"], 0, "vdd_b_mc")
    d.box("metal1", x["p1"] - a / 2, -b / 2, x["p2"] + HALF + M1_CT_X, b / 2, "vdd_bar")
    P.via(x["p1"], 0, "vdd_b_via")
    P.mcon(x["n2"], 0, "vss_n2_mc")
    P.mcon(x["r"], 0, "vss_r_mc")
    d.box("metal1", x["n2"] - HALF - M1_CT_X, -b / 2, x["r"] + HALF + M1_CT_X, b / 2, "vss_bar")
    P.via(x["nr"], 0, "vss_b_via")

    mid = (x["p1r"] + x["p2l"]) / 2
    d.ports = [
        Port("WBL", "metal2", (x["wbl"] - 0.07, H / 2 - 0.1, x["wbl"] + 0.07, H / 2 + 0.1)),
        Port("WBLB", "metal2", (x["n2"] - 0.07, H / 2 - 0.1, x["n2"] + 0.07, H / 2 + 0.1)),
        Port("RBL", "metal2", (x["r"] - 0.07, H / 2 - 0.1, x["r"] + 0.07, H / 2 + 0.1), "output"),
        Port("WWL", "metal1", (mid - 0.1, y_w - 0.07, mid + 0.1, y_w + 0.07), "input"),
        Port("RWL", "metal1", (mid - 0.1, y_r - 0.07, mid + 0.1, y_r + 0.07), "input"),
        Port("VDD", "metal2", (x["p1"] - 0.07, H / 2 - 0.1, x["p1"] + 0.07, H / 2 + 0.1), "inout", "power"),
        Port("VSS", "metal2", (x["nr"] - 0.07, H / 2 - 0.1, x["nr"] + 0.07, H / 2 + 0.1), "inout", "ground"),
    ]
    d.meta = dict(p, kind="bit")
    return d, W, H


def tap_row(W: float, nwell: tuple, ptaps: list, ntap: tuple, vss_at: list, vdd_at: list, vss_vias: list,
            vdd_vias: list, bitlines: list, supplies: list) -> tuple[Drawing, float]:
    """A tap strap row of width W between two rows' edges (both see the same edge shapes): p-substrate taps
    (ptaps: x spans) beside the n-well (nwell: x span) and an n-well tap in it (ntap: x span), contacted at
    vss_at / vdd_at and joined to two m1 rails across the row, VSS above VDD; via1 from the rails to the
    column's supply lines at vss_vias / vdd_vias; the bitlines (x) pass through on m2, the supply lines (x)
    as wide as their vias' pads (no notches). Returns (drawing with lower-left at the origin, height)."""
    d = Drawing()
    P = Painter(d)
    e = HALF + DIFF_CT
    a, b = VIA_PAD
    rail = b                                      # an m1 rail as tall as a via's pad
    edge_m1 = b / 2 + M1_SP                       # m1 clear of the rows' edge pads
    # from the top: edge pads, VSS rail, VDD rail, edge pads; the taps between the rows' diffusion ends
    Hs = magic.snap(2 * edge_m1 + 2 * rail + M1_SP)
    y_vss = Hs - edge_m1 - rail / 2
    y_vdd = edge_m1 + rail / 2
    t_lo, t_hi = e + DIFF_SP, Hs - e - DIFF_SP    # tap diffusion band
    if t_hi - t_lo < CT + 2 * DIFF_CT:
        raise ValueError(f"strap height {Hs} leaves no room for a contacted tap")
    y_t = (t_lo + t_hi) / 2
    d.box("nwell", nwell[0], 0, nwell[1], Hs, "strap_nwell")
    for x1, x2 in ptaps:
        d.box("psubdiff", x1, t_lo, x2, t_hi, "ptap")
    d.box("nsubdiff", ntap[0], t_lo, ntap[1], t_hi, "ntap")
    d.box("metal1", -0.2, y_vss - rail / 2, W + 0.2, y_vss + rail / 2, "vss_rail")
    d.box("metal1", -0.2, y_vdd - rail / 2, W + 0.2, y_vdd + rail / 2, "vdd_rail")
    for xc in vss_at:                             # p-taps up to the VSS rail
        P.dcont("psubdiffcont", xc, y_t, "ptap_c")
        P.vli(xc, y_t, y_vss, "ptap_li")
        P.mcon(xc, y_vss)
    for xc in vdd_at:                             # n-taps down to the VDD rail
        P.dcont("nsubdiffcont", xc, y_t, "ntap_c")
        P.vli(xc, y_vdd, y_t, "ntap_li")
        P.mcon(xc, y_vdd)
    for xc, yc in [(xv, y_vss) for xv in vss_vias] + [(xv, y_vdd) for xv in vdd_vias]:
        P.via(xc, yc)
    for xc in bitlines:
        d.box("metal2", xc - M2_W / 2, 0, xc + M2_W / 2, Hs)
    for xc in supplies:
        d.box("metal2", xc - b / 2, 0, xc + b / 2, Hs)
    d.meta = dict(kind="strap", Hs=Hs, y_vss=y_vss, y_vdd=y_vdd, y_t=y_t)
    return d, Hs


def draw_strap(p: dict) -> tuple[Drawing, float]:
    """The tap strap row under a bit cell of plan p: its top edge is the bit cell's bottom edge, its bottom
    edge another row's bottom edge (mirrored), so both see the same edge shapes. It holds a p-substrate tap
    on either side of the n-well column and an n-well tap inside it, each contacted, and two m1 rails across
    the row: VSS (joining the p-taps and the column's two VSS lines) and VDD (the n-tap and the VDD line);
    the bitlines pass through in m2. Returns (drawing with lower-left at the origin, height)."""
    x, W = p["x"], p["W"]
    nw_l, nw_r = x["p1l"] - NW_PDIFF, x["p2r"] + NW_PDIFF
    # implants (Magic adds them 0.125 around each diffusion) of one type stay 0.38 apart (nsdm.2, psdm.2):
    # the n-tap keeps clear of the n-strips' ends, the right p-tap of P2's end (on the rows' edge)
    sdm = 2 * 0.125 + 0.38
    return tap_row(W, (nw_l, nw_r), [(-0.2, nw_l - NW_PTAP), (max(nw_r + NW_PTAP, x["p2r"] + sdm), W + 0.2)],
                   (max(nw_l + NW_NTAP, x["n1r"] + sdm), min(nw_r - NW_NTAP, x["n2l"] - sdm)),
                   vss_at=[x["n1"], x["nr"], x["r"]], vdd_at=[x["p1"], x["p2"]],
                   vss_vias=[x["vss"], x["nr"]], vdd_vias=[x["p1"]], bitlines=[x["wbl"], x["n2"], x["r"]],
                   supplies=[x["vss"], x["nr"], x["p1"]])


def lu_distance_um(tech_file: Path | None = None) -> float:
    """Magic drc(full)'s latch-up distance: diffusion to a contacted tap of its well or substrate (LU.2)."""
    path = Path(tech_file or tech.MAGIC_TECH)
    m = re.search(r"distance to P-tap must be < ([0-9.]+)um \(" + re.escape(LU_TAP_UM_RULE) + r"\)", path.read_text())
    if not m:
        raise ValueError(f"no {LU_TAP_UM_RULE} distance in {path}")
    return float(m.group(1))


def strap_every(H: float, tech_file: Path | None = None) -> int:
    """Rows between straps: the most, even (so a strap always meets the rows' bottom edges), for which the
    farthest diffusion of a group, N rows plus its edge contact's overhang from the strap, is within the
    latch-up distance of the strap's taps (their band starts DIFF_SP past the overhang), even with a strap
    on one side only (an array's end group)."""
    e = HALF + DIFF_CT
    n = int((lu_distance_um(tech_file) - 2 * e - DIFF_SP) // H)
    return n - n % 2


def unit(bit: Drawing, strap: Drawing, Hs: float) -> Drawing:
    """One bit cell over its strap, flat: the signed-off cell (the strap's shapes tagged strap_*)."""
    d = Drawing(rects=[r for r in bit.rects], ports=list(bit.ports), labels=list(bit.labels), meta=dict(bit.meta))
    for r in strap.rects:
        m = r.moved(0, -Hs)
        m.tag = "strap_" + r.tag if r.tag and not r.tag.startswith("strap_") else (r.tag or "strap")
        d.rects.append(m)
    d.meta["Hs"] = Hs
    return d


def plant(d: Drawing, fault: str | None) -> None:
    """Mutate a drawing with one planted fault (the rest stays as generated): the strap's fault into the
    strap drawing, every other into the bit cell's, so the unit, the arrayed bit cell and every tile of them
    carry it."""
    if fault is None:
        return
    if fault == "no_well_tap":      # the strap's n-well tap (diffusion and contact) removed
        d.remove("ntap")
        d.remove("ntap_c")
        return
    m = d.meta
    x, y, L = m["x"], m["y"], m["L"]
    if fault == "poly_spacing":     # a poly stub 0.15 um right of acc1's poly end (rule 0.21)
        xe = x["n1r"] + ENDCAP + 0.15
        d.box("poly", xe, y["l"] - L / 2, xe + 0.15, y["l"] + L / 2, "fault")
    elif fault == "read_gate_open":  # RWL's poly contact removed: ra's gate floats
        d.remove("rwl_pc")
    elif fault == "missized":       # pd1 drawn 0.10 um wider than the schematic
        d.box("ndiff", x["n1l"] - 0.10, y["m_q"], x["n1l"], m["H"], "fault")
    elif fault == "short":          # li bridge from Q's bar to QB's contact column
        d.box("locali", x["p1"], y["m_q"] - HALF, x["p2"], y["m_q"] + HALF, "fault")
    elif fault == "open":           # P2's VDD contact removed: pu2's source floats
        d.remove("vdd_p2")
    else:
        raise ValueError(f"unknown fault {fault!r}; known: {', '.join(FAULTS)}")


def write_tapless(name: str, bit: Drawing, strap: Drawing, W: float, H: float, Hs: float, pins: list,
                  every: int, out_dir: Path) -> Layout:
    """Write a tapless cell's bit cell (<name>_bit), its strap row (<name>_strap) and the signed-off unit
    <name> (one bit cell over its strap, flat), with the strap every `every` rows."""
    out_dir = Path(out_dir)
    bmag, bgds = magic.write_cell(bit, f"{name}_bit", out_dir)
    smag, sgds = magic.write_cell(strap, f"{name}_strap", out_dir)
    mag, gds = magic.write_cell(unit(bit, strap, Hs), name, out_dir)
    return Layout(name, mag, gds, (W, H), list(pins), bit=Layout(f"{name}_bit", bmag, bgds, (W, H), list(pins)),
                  strap=Layout(f"{name}_strap", smag, sgds, (W, Hs), []), strap_every=every)


def build(out_dir: Path, sizes: dict | None = None, fault: str | None = None) -> Layout:
    """Write the bit cell (cell8t_bit), its strap (cell8t_strap) and the signed-off unit cell8t (one bit
    cell over its strap, flat) to out_dir, `fault` planted in the bit cell or, the tap's, in the strap."""
    s = (sizes or cells.nominal())["cell8t"]
    bit, W, H = draw(s)
    strap, Hs = draw_strap(bit.meta)
    plant(strap if fault in STRAP_FAULTS else bit, fault)
    return write_tapless("cell8t", bit, strap, W, H, Hs, PINS, strap_every(H), out_dir)
