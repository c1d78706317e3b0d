"""The earlier row-style 8T, painted from cells.nominal() sizes (logic rules), as one standard-cell-like row.
No longer signed off as the 8T (that is the thin cell, cell8t.py): the six-device twin (twin6_cell.py) is
drawn from two of these (draw, plant) and the 10T and pseudo three-port 6T reuse its painter and latch, until
their own thin layouts.

Floor plan (y up; rows mirror at the top and bottom edges, columns at the left and right edges):

    VDD m1 on the top edge; tap islands on the top corners: p-tap left (no P row), n-tap right (n-well)
    P row                                 Q |pu1 QB| VDD |pu2 Q| QB
    pad row    rd's Q pad, RWL pad, WWL pad,   QB pad, Q pad,   WWL pad   (all poly contacts in one row)
    N row    [VSS |rd Q| RS |ra RWL| RBL]  [WBL |acc1 WWL| Q |pd1 QB| VSS |pd2 Q| QB |acc2 WWL| WBLB]
    VSS m1 on the bottom edge (N rows of mirrored cells face each other across it: gate ends 0.105 from it)

rd's VSS sits on the left edge, shared with the mirrored column; an li strap on that edge ties it to
the p-tap and the VSS rail. Gates are vertical poly; the pd/pu gates widen to pu's L above the pad row.
The cross-couple is all li. Q runs in a column from its N to its P
drain, then along a track in the P row to a pad just left of pd2/pu2's gate, and along a track in the N
row to rd's pad. QB runs in a column from its N to its P drain, then along a track in the N row to a pad
just right of pd1/pu1's gate. Bitlines are vertical m2 (WBL, WBLB, RBL). WWL is m1 along the pad row,
RWL m1 along the P row (li up from ra's pad at the left, where there is no P row). Shapes that run on into
the neighbour (rails, wordlines, taps, n-well, bitlines, the edge VSS contact) are symmetric about the edge.
"""
from __future__ import annotations

from latchmargin.layout import magic
from latchmargin.layout.magic import Drawing, Port

PINS = ["WBL", "WBLB", "RBL", "WWL", "RWL", "VDD", "VSS"]
FAULTS = ["poly_spacing", "no_well_tap", "read_gate_open", "missized", "short", "open"]
CT = 0.17          # licon / mcon cut
HALF = 0.085       # half a cut
VIA = 0.26         # via1 as drawn in Magic (cut plus its borders)
RAIL = 0.115       # half the VSS rail / tap band: centred on the bottom edge, shared by the mirror


class Painter:
    """The drawing helpers of a cell row (contacts, pads in the pad row at y_pc, gates, li, bitlines, rails
    and taps); shared by the cells drawn on the 8T's row (cell8t, cell10t, cell6t_p3)."""

    def __init__(self, d: Drawing, y_pc: float, yc_n: float, H: float, L: float):
        self.d, self.y_pc, self.yc_n, self.H, self.L = d, y_pc, yc_n, H, L

    def cut(self, layer, xc, yc, tag=""):
        self.d.box(layer, xc - HALF, yc - HALF, xc + HALF, yc + HALF, tag)

    def dcont(self, layer, xc, yc, tag=""):     # diff contact with li 0.08 above/below
        self.cut(layer, xc, yc, tag)
        self.d.box("locali", xc - HALF, yc - HALF - 0.08, xc + HALF, yc + HALF + 0.08)

    def pad(self, xc, tag=""):                  # poly contact in the pad row, poly/li 0.08 above/below
        y_pc = self.y_pc
        self.d.box("poly", xc - HALF - 0.05, y_pc - 0.08, xc + HALF + 0.05, y_pc + CT + 0.08, tag + "_poly")
        self.cut("polycont", xc, y_pc + HALF, tag + "_pc")
        self.d.box("locali", xc - HALF, y_pc - 0.08, xc + HALF, y_pc + CT + 0.08, tag + "_li")

    def gate(self, xc, y1, y2, tag, l=None):
        l = self.L if l is None else l
        self.d.box("poly", xc - l / 2, y1, xc + l / 2, y2, tag)

    def vli(self, xc, y1, y2, tag=""):
        self.d.box("locali", xc - HALF, y1, xc + HALF, y2, tag)

    def hli(self, x1, x2, yb, tag=""):
        self.d.box("locali", x1 - HALF, yb, x2 + HALF, yb + CT, tag)

    def bitline(self, xc, yc, tag):             # N-row contact up to a via stack and a vertical m2 line
        self.vli(xc, self.yc_n, yc + HALF)
        self.cut("viali", xc, yc)
        self.d.box("metal1", xc - 0.16, yc - 0.16, xc + 0.16, yc + 0.16)
        self.d.box("via1", xc - VIA / 2, yc - VIA / 2, xc + VIA / 2, yc + VIA / 2)
        self.d.box("metal2", xc - 0.16, 0, xc + 0.16, self.H, tag)

    def rails_and_taps(self, W, x, y_p, ptap_cuts=2):
        """Rails: VSS m1 on the bottom edge, VDD m1 on the top edge. Taps are islands on the top corners:
        the n-tap top-right in the n-well beside the P row (x["c1"] .. x["c3"]), the p-tap top-left (no P
        row there), tied to the VSS rail (and any left-edge VSS contact) by an li strap down the left edge.
        Corner shapes are symmetric about both edges, so one cut serves four cells."""
        d, H, cut = self.d, self.H, self.cut
        dext = HALF + 0.06
        d.box("metal1", -0.2, -RAIL, W + 0.2, RAIL, "vss_m1")   # past the edges: encloses the corner cuts
        d.box("metal1", -0.2, H - RAIL, W + 0.2, H + RAIL, "vdd_m1")
        x_pl = x["c1"] - dext - 0.18               # n-well left edge: encloses the P row
        x_pt = x_pl - 0.13                          # p-tap island ends 0.13 short of the n-well (diff/tap.11)
        x_nt = x["c3"] + dext + 0.27                # n-tap island starts diff spacing beyond the P row
        d.box("nwell", x_pl, y_p - 0.18, 2 * W - x_pl, H + RAIL + 0.18, "nwell")
        d.box("psubdiff", -x_pt, H - RAIL, x_pt, H + RAIL, "ptap")
        d.box("locali", -x_pt, H - RAIL, x_pt, H + RAIL, "ptap")
        d.box("nsubdiff", x_nt, H - RAIL, 2 * W - x_nt, H + RAIL, "ntap")
        d.box("locali", x_nt, H - RAIL, 2 * W - x_nt, H + RAIL, "ntap")
        for xc in (0, x_pt / 2)[:ptap_cuts]:
            cut("psubdiffcont", xc, H, "ptap_c")
        cut("nsubdiffcont", W, H, "ntap_c")
        cut("viali", W, H, "ntap_c")
        self.vli(0, -HALF, H, "vss_strap")
        cut("viali", 0, 0)

    def n_row(self, x, y_n, wn, wa, read_stack=True):
        """N-row diffusion and contacts: the read stack (VSS shared on the left edge with the mirrored
        column, .. c6), a break, then the 6T nfets c0 .. c4 with VSS at c2 stubbed down to the rail."""
        d, L, yc_n = self.d, self.L, self.yc_n
        dext = HALF + 0.06
        if read_stack:
            d.box("ndiff", -dext, y_n, x["c6"] + dext, y_n + wn, "read_diff")
        jl, jr = x["g1"] + L / 2 + 0.08, x["g4"] - L / 2 - 0.08   # acc narrower than pd: notched diff
        d.box("ndiff", x["c0"] - dext, y_n, jl, y_n + wa, "n_diff")
        d.box("ndiff", jl, y_n, jr, y_n + wn, "pd_diff")
        d.box("ndiff", jr, y_n, x["c4"] + dext, y_n + wa, "n_diff")
        contacts = ("c0", "c1", "c2", "c3", "c4")
        if read_stack:
            self.dcont("ndiffc", 0, yc_n)
            contacts = ("c6",) + contacts
        for c in contacts:
            self.dcont("ndiffc", x[c], yc_n)
        self.vli(x["c2"], -HALF, yc_n, "vss_stub")
        self.cut("viali", x["c2"], 0, "vss_stub")


def cross_couple(p: Painter, x: dict, yc_p: float, y_low: float, y_high: float, read_gate=True) -> None:
    """The 6T core's cross-couple, all li. Q: column c1 (N and P drains), track in the P row (y_high) over
    to a pad left of g3. QB: column c3, track in the N row (y_low) over to a pad right of g2; then (with
    read_gate) rd's gate: a pad left of g5, li down to the N-row track back to Q's column."""
    y_pc, d = p.y_pc, p.d
    off = 0.125
    p.vli(x["c1"], p.yc_n, yc_p, "q_col")
    p.vli(x["c3"], p.yc_n, yc_p, "qb_col")
    p.pad(x["g3"] - off, "q_pad")
    d.box("poly", x["g3"] - off, y_pc - 0.08, x["g3"], y_pc + CT + 0.08)
    p.vli(x["g3"] - off, y_pc, y_high + CT)
    p.hli(x["c1"], x["g3"] - off, y_high, "q_track")
    p.pad(x["g2"] + off, "qb_pad")
    d.box("poly", x["g2"], y_pc - 0.08, x["g2"] + off, y_pc + CT + 0.08)
    p.vli(x["g2"] + off, y_low, y_pc + CT)
    p.hli(x["g2"] + off, x["c3"], y_low, "qb_track")
    if not read_gate:
        return
    xq = x["g5"] - 0.045
    p.pad(xq, "rd_pad")
    d.box("poly", xq, y_pc - 0.08, x["g5"], y_pc + CT + 0.08)
    p.vli(xq, y_low, y_pc + CT)
    p.hli(xq, x["c1"], y_low, "q_read")


def latch(p: Painter, x: dict, y_n: float, y_pt: float, Lp: float, yc_p: float, y_low: float, y_high: float,
          read_gate=True) -> None:
    """The 6T core's storage gates (pd at L in the N row, pu at Lp from the pad row up), its cross-couple,
    and the Q/QB net labels (non-port) so extracted netlists keep the template's node names."""
    for g in ("g2", "g3"):
        p.gate(x[g], y_n - 0.13, p.y_pc, f"{g}_n")
        p.gate(x[g], p.y_pc - 0.08, y_pt + 0.13, f"{g}_p", Lp)
    cross_couple(p, x, yc_p, y_low, y_high, read_gate)
    ym = (p.yc_n + yc_p) / 2
    p.d.label("Q", "locali", x["c1"] - HALF, ym, x["c1"] + HALF, ym)
    p.d.label("QB", "locali", x["c3"] - HALF, ym, x["c3"] + HALF, ym)


def draw(s: dict) -> tuple[Drawing, float, float]:
    """Paint one 8T cell with its lower-left at the origin. s: sizes['cell8t']. Returns (drawing, W, H)."""
    d = Drawing()
    L, Lp = s["pd"]["l"], s["pu"]["l"]
    wn, wa, wu = s["pd"]["w"], s["acc"]["w"], s["pu"]["w"]
    hn = HALF + 0.055 + L / 2 + 0.005          # contact to nfet gate centre (licon.11)
    hpu = HALF + 0.055 + Lp / 2 + 0.005        # ... to a gate shared with a pfet
    # x plan: [VSS edge] rd | RS | ra | RBL  ~break~  WBL | acc1 | Q | pd1 | VSS | pd2 | QB | acc2 | WBLB
    x = {}
    x["g5"] = 0.385                            # rd; its Q pad's li 0.17 from the VSS strap on the edge
    x["g6"] = x["g5"] + L + 0.25               # ra: poly.7 diff overhang between the series gates
    x["c6"] = x["g6"] + hn                     # RBL
    x["c0"] = x["c6"] + 2 * (HALF + 0.06) + 0.27   # diff break (diff/tap.3)
    x["g1"] = x["c0"] + hn
    x["c1"] = x["g1"] + hn + 0.02         # notch 0.08 from acc1, 0.25 from pd1 (poly.7)
    x["g2"] = x["c1"] + hpu
    x["g3"] = x["g2"] + 0.73                   # two cross-couple pads side by side between the gates
    x["c2"] = (x["g2"] + x["g3"]) / 2
    x["c3"] = x["g3"] + hpu
    x["g4"] = x["c3"] + hn + 0.02
    x["c4"] = x["g4"] + hn
    x = {k: magic.snap(v) for k, v in x.items()}
    W = magic.snap(x["c4"] + HALF + 0.06 + 0.135)
    dext = HALF + 0.06
    # y plan
    y_n = 0.235                                 # N row bottom: gate end cap 0.13 below it, 0.105 from the
                                                # VSS edge: half the poly spacing to the mirrored row
    y_nt = y_n + wn
    y_pc = y_nt + 0.19                          # pad row: polycont 0.19 above ndiff (licon.14)
    y_p = y_pc + CT + 0.235                     # licon.9 to pdiff
    y_pt = y_p + wu
    H = magic.snap(y_pt + 0.13 + 0.105)       # pu gate end cap, half the poly spacing to the mirrored row
    yc_n = y_n + 0.06 + HALF                    # N contacts low in the row
    yc_p = y_pt - 0.06 - HALF                   # P contacts high in the row
    y_bv = y_n + 0.28                           # bitline via: N-row relative (li track y_low above it)
    y_low = y_bv + HALF + 0.17                  # li track above the bitline contacts' li
    y_high = yc_p - HALF - 0.08 - 0.17 - CT     # li track below the P contacts' pads
    y_rwl = y_high                              # RWL m1 track (left part: no P row there)

    p = Painter(d, y_pc, yc_n, H, L)
    cut, dcont, pad, gate, vli, hli, bitline = p.cut, p.dcont, p.pad, p.gate, p.vli, p.hli, p.bitline

    p.rails_and_taps(W, x, y_p)

    p.n_row(x, y_n, wn, wa)
    for g in ("g5", "g6", "g1", "g4"):         # up through the pad row: one plain poly shape with the pad
        gate(x[g], y_n - 0.13, y_pc + CT + 0.08, g)
    bitline(x["c6"], y_bv, "rbl_m2")
    bitline(x["c0"], y_bv, "wbl_m2")
    bitline(x["c4"], y_bv, "wblb_m2")

    # wordlines: WWL pads on acc gates, m1 along the pad row; RWL pad on ra, li up to an m1 track
    for g, side in (("g1", -1), ("g4", 1)):      # pads pushed outward, li spacing to the Q/QB columns
        xw = x[g] + side * 0.12
        pad(xw, f"wwl_{g}")
        d.box("poly", min(xw, x[g]), y_pc - 0.08, max(xw, x[g]), y_pc + CT + 0.08)
        cut("viali", xw, y_pc + HALF)
    d.box("metal1", 0, y_pc - 0.03, W, y_pc + CT + 0.03, "wwl_m1")
    xr = x["g6"] + 0.045
    pad(xr, "rwl")
    d.box("poly", x["g6"] - L / 2, y_pc - 0.08, xr, y_pc + CT + 0.08)
    vli(xr, y_pc, y_rwl + CT)
    cut("viali", xr, y_rwl + HALF)
    d.box("metal1", 0, y_rwl - 0.03, W, y_rwl + CT + 0.03, "rwl_m1")

    # P row: Q | pu1 | VDD | pu2 | QB
    d.box("pdiff", x["c1"] - dext, y_p, x["c3"] + dext, y_pt, "p_diff")
    for c in ("c1", "c2", "c3"):
        dcont("pdiffc", x[c], yc_p)
    vli(x["c2"], yc_p, H + HALF, "vdd_stub")
    cut("viali", x["c2"], H)                 # on the edge: one cut serves both mirrored rows
    # storage gates and cross-couple, all li. Q: column c1 (N and P drains), track in the P row over to a
    # pad left of g3. QB: column c3, track in the N row over to a pad right of g2. Pads share the pad row.
    latch(p, x, y_n, y_pt, Lp, yc_p, y_low, y_high)
    xs = (x["g5"] + x["g6"]) / 2               # read-stack midpoint: the bare diff between rd and ra
    d.label("RS", "ndiff", xs - 0.05, y_n + 0.05, xs + 0.05, y_n + wn - 0.05)

    mid = x["c2"]
    d.ports = [
        Port("WBL", "metal2", (x["c0"] - 0.16, H / 2 - 0.1, x["c0"] + 0.16, H / 2 + 0.1)),
        Port("WBLB", "metal2", (x["c4"] - 0.16, H / 2 - 0.1, x["c4"] + 0.16, H / 2 + 0.1)),
        Port("RBL", "metal2", (x["c6"] - 0.16, H / 2 - 0.1, x["c6"] + 0.16, H / 2 + 0.1), "output"),
        Port("WWL", "metal1", (mid - 0.1, y_pc - 0.03, mid + 0.1, y_pc + CT + 0.03), "input"),
        Port("RWL", "metal1", (mid - 0.1, y_rwl - 0.03, mid + 0.1, y_rwl + CT + 0.03), "input"),
        Port("VDD", "metal1", (mid - 0.1, H - RAIL, mid + 0.1, H), "inout", "power"),
        Port("VSS", "metal1", (mid - 0.1, 0, mid + 0.1, RAIL), "inout", "ground"),
    ]
    d.meta = dict(x=x, W=W, H=H, y_n=y_n, y_pc=y_pc, y_p=y_p, y_low=y_low, y_high=y_high, y_rwl=y_rwl,
                  L=L, wn=wn, wa=wa)
    return d, W, H


def plant(d: Drawing, fault: str | None) -> None:
    """Mutate the generated drawing with one planted fault (the rest stays as generated)."""
    if fault is None:
        return
    m = d.meta
    x, L = m["x"], m["L"]
    if fault == "poly_spacing":     # a poly stub 0.15 um left of acc1's gate, above the acc diff
        gl = x["g1"] - L / 2
        d.box("poly", gl - 0.30, m["y_n"] + m["wa"] + 0.1, gl - 0.15, m["y_n"] + m["wn"], "fault")
    elif fault == "no_well_tap":
        d.remove("ntap")
        d.remove("ntap_c")
    elif fault == "read_gate_open":  # RWL's poly contact removed: ra's gate floats
        d.remove("rwl_pc")
    elif fault == "missized":       # pd1 drawn 0.10 um wider than the schematic
        d.box("ndiff", x["c1"], m["y_n"] + m["wn"] - 0.01, x["c2"], m["y_n"] + m["wn"] + 0.10, "fault")
    elif fault == "short":          # li bridge from Q's column to QB's track
        d.box("locali", x["c1"], m["y_low"], x["g2"] + 0.125, m["y_low"] + CT, "fault")
    elif fault == "open":           # the 6T's VSS li stub cut
        d.remove("vss_stub")
    else:
        raise ValueError(f"unknown fault {fault!r}; known: {', '.join(FAULTS)}")
