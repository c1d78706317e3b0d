"""The twin register-file cell: two 8T cells (A left, B mirrored right) and a transfer column between them.

Floor plan (x right):   | 8T cell A |  transfer column T  | 8T cell B (mirror of A) |
  T, upper row (gates go up to the storage-node tracks):
      Q_B |QB_A| X |Q_A| QB_B      QB_A |Q_B| Y |QB_B| Q_A        (ta_d1, ta_d2 | tb_d2, tb_d1)
  T, lower row (gates go down to TA2B / TB2A):   X |TA2B| VSS |TB2A| Y      (ta_en, tb_en)
  Storage nodes reach T on m1 tracks above the write wordline (A's from the left, B's from the right);
  T's gates reach them on poly, its drains on m2. All six wordlines run horizontally on m3 across the
  twin (each 8T's own m1 wordline stops at its half, so A's and B's can share a y); bitlines stay m2.
"""
from __future__ import annotations

from pathlib import Path

from latchmargin import cells
from latchmargin.layout import Layout, cell8t, magic
from latchmargin.layout.magic import Drawing, Port, Rect

PINS = ["WBL_A", "WBLB_A", "RBL_A", "WWL_A", "RWL_A", "WBL_B", "WBLB_B", "RBL_B", "WWL_B", "RWL_B",
        "TA2B", "TB2A", "VDD", "VSS"]
FAULTS = cell8t.FAULTS          # planted in file A's 8T, as for the 8T cell alone

CT = 0.17          # licon / mcon cut
HALF = 0.085       # half a cut
VIA = 0.26         # via1 as drawn in Magic (cut plus its borders)
RAIL = 0.115       # half the rail / tap band: the band is centred on the cell edge, shared by the mirror
PAD = HALF + 0.08
VIA2 = 0.28        # via2 as drawn in Magic (cut plus borders)
M3 = 0.40                       # m3 track: via2 cut 0.20 + 2 x 0.065 enclosure, and some
WORDLINES = ["TA2B", "TB2A", "RWL_A", "RWL_B", "WWL_A", "WWL_B"]   # m3 tracks, bottom up, 0.7 pitch
NODES = ["Q_A", "QB_A", "Q_B", "QB_B"]                            # m1 tracks, bottom up, 0.45 pitch


# ---- the 8T halves: the tall 8T floor plan (5.22 um) the transfer column and the m3 wordline tracks are
# laid out around. The stand-alone 8T (cell8t.py) has moved to a compact row; the twin still uses this one.

def _half(s: dict) -> tuple[Drawing, float, float]:
    """One 8T half of the twin (the tall floor plan the transfer column is laid out around). Returns (drawing, W, H)."""
    d = Drawing()
    L = s["pd"]["l"]
    Lp = s["pu"]["l"]
    hp = CT / 2 + 0.055 + L / 2 + 0.005          # contact-to-gate half pitch (licon.11: 0.055)
    hq = hp + 0.025      # beside Q/QB: room for the notch of the diff (0.08 from acc gate, 0.25 from pd's)
    wide = 0.275         # beside VSS/VDD: room for the two cross-couple poly pads
    x = {"c0": 0.28}
    for name, step in (("g1", hp), ("c1", hq), ("g2", hq), ("c2", wide), ("g3", wide), ("c3", hq + (Lp - L) / 2),
                       ("g4", hq), ("c4", hp)):
        x[name] = round(list(x.values())[-1] + step, 3)
    dext = HALF + 0.06                           # diff beyond a contact centre (licon.5: 0.06 one way)
    W = magic.snap(x["c4"] + dext + 0.135)       # half the diff spacing to the edge
    wr, wa, wp, wd, wu = (s[k]["w"] for k in ("rd", "ra", "pd", "acc", "pu"))
    pad = HALF + 0.08                            # poly / li around a contact, 0.08 on two sides (licon.8a, li.5)

    # vertical plan
    y_rwl = RAIL + 0.235                         # RWL poly contact bottom (licon.9: 0.235 to the p-tap)
    y_read = y_rwl + CT + 0.19                   # read row bottom (licon.14)
    y_n = y_read + max(wr, wa) + 0.13 + 0.21 + 0.13   # poly end caps + spacing (acc2 above ra)
    y_ntop = y_n + wp
    y_wwl = y_n + wd + 0.19                      # WWL poly contact bottom
    y_qa = y_ntop + 0.19                         # Q poly contact (on pd2/pu2/rd gate)
    y_qb = y_qa + CT + 0.05 + 0.21 + 0.05        # QB poly contact: pads 0.21 apart
    # licon.9 to p-diffusion; a longer pu gate is widened 0.13 below the diff: poly.2 to the QB pad
    y_p = y_qb + CT + 0.235
    y_ptop = y_p + wu
    H = magic.snap(y_ptop + 0.27 + RAIL)         # diff spacing to the n-tap
    yc_n = y_n + wd / 2                          # contact row of the N row (inside the narrow acc part)
    yc_r = y_read + min(wr, wa) / 2
    yc_p = y_p + wu / 2

    def cut(layer, xc, yc, tag=""):
        d.box(layer, xc - HALF, yc - HALF, xc + HALF, yc + HALF, tag)

    def gate(xc, y1, y2, tag):
        d.box("poly", xc - L / 2, y1, xc + L / 2, y2, tag)

    def poly_contact(xc, y, tag="", li_up=False):
        """Contact with poly 0.08 beyond it left and right; li likewise, or (li_up) above and below."""
        d.box("poly", xc - pad, y - 0.05, xc + pad, y + CT + 0.05, tag)
        cut("polycont", xc, y + HALF)
        if li_up:
            d.box("locali", xc - HALF, y - 0.08, xc + HALF, y + CT + 0.08)
        else:
            d.box("locali", xc - pad, y, xc + pad, y + CT)

    # --- rails and taps (bottom VSS, top VDD), shared across the mirrored edges
    d.box("psubdiff", 0, -RAIL, W, RAIL, "ptap")
    d.box("locali", 0, -RAIL, W, RAIL, "vss_li")
    d.box("metal1", 0, -RAIL, W, RAIL, "vss_m1")
    d.box("nsubdiff", 0, H - RAIL, W, H + RAIL, "ntap")
    d.box("locali", 0, H - RAIL, W, H + RAIL, "vdd_li")
    d.box("metal1", 0, H - RAIL, W, H + RAIL, "vdd_m1")
    d.box("nwell", -0.19, y_p - 0.18, W + 0.19, H + RAIL + 0.18, "nwell")
    for xc in (x["g1"], x["c2"], x["g4"]):       # tap cuts on the edge: one cut serves both mirrored rows
        cut("psubdiffcont", xc, 0, "ptap_c")
        cut("viali", xc, 0)
        cut("nsubdiffcont", xc, H, "ntap_c")
        cut("viali", xc, H)

    # --- read row: VSS | rd (gate Q) | RS | ra (gate RWL) | RBL
    d.box("ndiff", x["c2"] - dext, y_read, x["c3"], y_read + wr, "read_diff")
    d.box("ndiff", x["c3"], y_read, x["c4"] + dext, y_read + wa, "read_diff")
    cut("ndiffc", x["c2"], yc_r)
    cut("ndiffc", x["c4"], yc_r)
    d.box("locali", x["c4"] - HALF, yc_r - pad, x["c4"] + HALF, yc_r + pad)
    # RWL: ra's gate runs down to a poly contact below the read row, on m1 across the cell
    pcx = max(x["g4"], x["g3"] + L / 2 + 0.21 + pad)
    poly_contact(pcx, y_rwl, "rwl_pad")
    gate(x["g4"], y_rwl + CT, y_read + wa + 0.13, "ra_gate")
    cut("viali", pcx, y_rwl + HALF)
    d.box("metal1", 0, y_rwl - 0.03, W, y_rwl + CT + 0.03, "rwl_m1")
    # RBL: contact -> m1 -> via1 -> m2 bitline over column c4
    x_rbl = x["c4"]
    cut("viali", x_rbl, yc_r)
    d.box("metal1", x_rbl - 0.16, yc_r - 0.16, x_rbl + 0.16, yc_r + 0.16)
    d.box("via1", x_rbl - VIA / 2, yc_r - VIA / 2, x_rbl + VIA / 2, yc_r + VIA / 2)
    d.box("metal2", x_rbl - 0.16, 0, x_rbl + 0.16, H, "rbl_m2")

    # --- N row: WBL | acc1 | Q | pd1 | VSS | pd2 | QB | acc2 | WBLB (acc narrower than pd: notched diff)
    jl, jr = x["g1"] + L / 2 + 0.08, x["g4"] - L / 2 - 0.08
    d.box("ndiff", x["c0"] - dext, y_n, jl, y_n + wd, "n_diff")
    d.box("ndiff", jl, y_n, jr, y_n + wp, "pd_diff")
    d.box("ndiff", jr, y_n, x["c4"] + dext, y_n + wd, "n_diff")
    for c in ("c0", "c1", "c2", "c3", "c4"):
        cut("ndiffc", x[c], yc_n)
    for c in ("c0", "c4"):                       # bitline contacts: li 0.08 beyond left and right
        d.box("locali", x[c] - pad, yc_n - HALF, x[c] + pad, yc_n + HALF)
    # VSS: li from the rail up through the read row's VSS contact to the N row's
    d.box("locali", x["c2"] - HALF, RAIL, x["c2"] + HALF, y_read, "vss_stub")
    d.box("locali", x["c2"] - HALF, y_read, x["c2"] + HALF, yc_n + pad)
    # WWL: acc gates run up beside the narrow acc diff to poly contacts over the bitline columns
    for g, side in (("g1", -1), ("g4", +1)):
        ccx = x[g] + side * 0.125                # 0.19 from the tall pd diff (licon.14)
        gate(x[g], y_n - 0.13, y_wwl + CT + 0.05, f"acc_gate_{g}")
        d.box("poly", ccx - pad, y_wwl - 0.05, ccx + pad, y_wwl + CT + 0.05)
        cut("polycont", ccx, y_wwl + HALF)
        d.box("locali", ccx - HALF, y_wwl - 0.08, ccx + HALF, y_wwl + CT + 0.08)
        cut("viali", ccx, y_wwl + HALF)
    d.box("metal1", 0, y_wwl - 0.03, W, y_wwl + CT + 0.03, "wwl_m1")
    # WBL over c0; WBLB: m1 stub from c4 to a track left of RBL
    cut("viali", x["c0"], yc_n)
    d.box("metal1", x["c0"] - 0.16, yc_n - 0.16, x["c0"] + 0.16, yc_n + 0.16)
    d.box("via1", x["c0"] - VIA / 2, yc_n - VIA / 2, x["c0"] + VIA / 2, yc_n + VIA / 2)
    d.box("metal2", x["c0"] - 0.16, 0, x["c0"] + 0.16, H, "wbl_m2")
    x_wblb = x_rbl - 0.32 - 0.14
    cut("viali", x["c4"], yc_n)
    d.box("metal1", x_wblb - 0.16, yc_n - 0.16, x["c4"] + 0.16, yc_n + 0.16)
    d.box("via1", x_wblb - VIA / 2, yc_n - VIA / 2, x_wblb + VIA / 2, yc_n + VIA / 2)
    d.box("metal2", x_wblb - 0.16, 0, x_wblb + 0.16, H, "wblb_m2")

    # --- gates through the core: pd1/pu1 (QB) and pd2/pu2/rd (Q)
    gate(x["g2"], y_n - 0.13, y_ptop + 0.13, "qb_gate")
    gate(x["g3"], y_read - 0.13, y_ptop + 0.13, "q_gate")
    # pu may be longer than pd: widen the gate over the P row; Q's gate only to the right, away from
    # the QB pad (poly.2), and QB's from its pad up, so the P row can sit at licon.9 above the QB pad row
    d.box("poly", x["g2"] - Lp / 2, y_qb - 0.05, x["g2"] + Lp / 2, y_ptop + 0.13)   # from the QB pad up: no notch
    d.box("poly", x["g3"] - L / 2, y_p - 0.13, x["g3"] - L / 2 + Lp, y_ptop + 0.13)

    # --- P row: Q | pu1 | VDD | pu2 | QB
    d.box("pdiff", x["c1"] - dext, y_p, x["c3"] + dext, y_p + wu, "p_diff")
    for c in ("c1", "c2", "c3"):
        cut("pdiffc", x[c], yc_p)
    d.box("locali", x["c2"] - HALF, yc_p - pad, x["c2"] + HALF, H - RAIL, "vdd_stub")

    # --- cross-couple. Q: li from c1 (N and P drains) right to a poly pad on pd2/pu2/rd's gate.
    #     QB: li from c3 left to a poly pad on pd1/pu1's gate, one row higher.
    d.box("locali", x["c1"] - HALF, yc_n - pad, x["c1"] + HALF, yc_p + pad, "q_li")
    d.box("locali", x["c3"] - HALF, yc_n - pad, x["c3"] + HALF, yc_p + pad, "qb_li")
    # the pads' li encloses the cut above and below, so it can come within li spacing of the columns
    qx = x["c3"] - HALF - 0.17 - HALF            # li spacing to QB's column
    poly_contact(qx, y_qa, "q_pad", li_up=True)
    d.box("poly", qx, y_qa - 0.05, x["g3"] + L / 2, y_qa + CT + 0.05)
    d.box("locali", x["c1"] - HALF, y_qa, qx, y_qa + CT, "q_row")
    bx = x["c1"] + HALF + 0.17 + HALF            # li spacing to Q's column
    poly_contact(bx, y_qb, "qb_pad", li_up=True)
    d.box("poly", x["g2"] - L / 2, y_qb - 0.05, bx, y_qb + CT + 0.05)
    d.box("locali", bx, y_qb, x["c3"] + HALF, y_qb + CT, "qb_row")

    # --- ports (labels on the wires that run on into the array)
    mid = W / 2
    d.ports = [
        Port("WBL", "metal2", (x["c0"] - 0.16, H / 2 - 0.1, x["c0"] + 0.16, H / 2 + 0.1)),
        Port("WBLB", "metal2", (x_wblb - 0.16, H / 2 - 0.1, x_wblb + 0.16, H / 2 + 0.1)),
        Port("RBL", "metal2", (x_rbl - 0.16, H / 2 - 0.1, x_rbl + 0.16, H / 2 + 0.1), "output"),
        Port("WWL", "metal1", (mid - 0.1, y_wwl - 0.03, mid + 0.1, y_wwl + CT + 0.03), "input"),
        Port("RWL", "metal1", (mid - 0.1, y_rwl - 0.03, mid + 0.1, y_rwl + CT + 0.03), "input"),
        Port("VDD", "metal1", (mid - 0.1, H - RAIL, mid + 0.1, H), "inout", "power"),
        Port("VSS", "metal1", (mid - 0.1, 0, mid + 0.1, RAIL), "inout", "ground"),
    ]
    d.meta = dict(x=x, W=W, H=H, x_wblb=x_wblb, y_read=y_read, y_n=y_n, y_rwl=y_rwl, y_wwl=y_wwl, y_qa=y_qa, y_qb=y_qb, y_p=y_p,
                  L=L, wp=wp)
    return d, W, H


def _plant_half(d: Drawing, fault: str | None) -> None:
    """Mutate the generated drawing with one planted fault (the rest stays as generated)."""
    if fault is None:
        return
    m = d.meta
    x, L = m["x"], m["L"]
    if fault == "poly_spacing":     # a poly stub 0.15 um left of acc1's gate (poly.2: 0.21)
        gl = x["g1"] - L / 2
        d.box("poly", gl - 0.15 - 0.15, m["y_n"] - 0.6, gl - 0.15, m["y_n"] - 0.09, "fault")
    elif fault == "no_well_tap":    # the n-well tap and its contacts removed
        d.remove("ntap")
        d.remove("ntap_c")
    elif fault == "read_gate_open":  # ra's gate poly cut just above its contact pad: RWL no longer reaches it
        g = d.tagged("ra_gate")[0]
        g.y1 = m["y_rwl"] + CT + 0.05 + 0.06
    elif fault == "missized":       # pd1 drawn 0.10 um wider than the schematic (layout only)
        d.box("ndiff", x["c1"], m["y_n"] + m["wp"] - 0.01, x["c2"], m["y_n"] + m["wp"] + 0.10, "fault")
    elif fault == "short":          # li bridge between the Q and QB cross-couple rows
        xm = (x["g2"] + x["g3"]) / 2
        d.box("locali", xm - HALF, m["y_qa"], xm + HALF, m["y_qb"] + CT, "fault")
    elif fault == "open":           # VSS li cut between the rail and the read/N rows: pull-downs float
        d.remove("vss_stub")
    else:
        raise ValueError(f"unknown fault {fault!r}; known: {', '.join(FAULTS)}")



def tracks(m: dict) -> tuple[dict, dict]:
    """(m3 wordline y centres, storage-node m1 track y centres), from the 8T's geometry: the m3 tracks
    start at the RWL contact row, the node tracks 0.22 um above the WWL m1 (and must end below VDD)."""
    m3 = {wl: round(m["y_rwl"] + HALF + 0.7 * i, 3) for i, wl in enumerate(WORDLINES)}
    node = {n: round(m["y_wwl"] + 0.535 + 0.45 * i, 3) for i, n in enumerate(NODES)}
    return m3, node


def _mirror(rects, axis):
    return [Rect(r.layer, round(axis - r.x2, 3), r.y1, round(axis - r.x1, 3), r.y2, r.tag + "_B") for r in rects]


def draw(sizes: dict, fault: str | None = None) -> tuple[Drawing, float, float]:
    s8, t = sizes["cell8t"], sizes["twin"]
    a, W, H = _half(s8)
    _plant_half(a, fault)
    m, x8 = a.meta, a.meta["x"]
    M3_Y, TRACK_Y = tracks(m)
    wx, Lx = t["xfer"]["w"], t["xfer"]["l"]
    we, Le = t["xfer_en"]["w"], t["xfer_en"]["l"]
    # contact-to-gate pitch in T: licon.11, and a gate's poly pad 0.21 from the next gate (poly.2)
    hp = max(HALF + 0.055 + max(Lx, Le) / 2, (PAD + 0.21 + Lx / 2) / 2) + 0.005
    c0 = 0.30                                     # T's first contact column, 0.14 m1 from A's wordline
    ux = {"c0": c0, "gA": c0 + hp, "X": c0 + 2 * hp, "gB": c0 + 3 * hp, "c2": c0 + 4 * hp}
    brk = 0.145 * 2 + 0.27                        # diff break between the two chains
    ux.update({"c0'": ux["c2"] + brk, "gA'": ux["c2"] + brk + hp, "Y": ux["c2"] + brk + 2 * hp,
               "gB'": ux["c2"] + brk + 3 * hp, "c2'": ux["c2"] + brk + 4 * hp})
    wT = magic.snap(ux["c2'"] + c0)
    Wt = magic.snap(2 * W + wT)
    X = {k: round(W + v, 3) for k, v in ux.items()}

    d = Drawing()
    d.rects = list(a.rects) + _mirror(_half(s8)[0].rects, Wt)

    def box(layer, x1, y1, x2, y2, tag=""):
        d.box(layer, x1, y1, x2, y2, tag)

    def cut(layer, xc, yc):
        box(layer, xc - HALF, yc - HALF, xc + HALF, yc + HALF)
        if layer in ("ndiffc", "psubdiffcont"):  # li 0.08 beyond the contact on two sides (li.5)
            box("locali", xc - HALF, yc - PAD, xc + HALF, yc + PAD)

    def via1(xc, yc):        # m1 pad, via1, m2 pad
        box("metal1", xc - 0.16, yc - 0.16, xc + 0.16, yc + 0.16)
        box("via1", xc - VIA / 2, yc - VIA / 2, xc + VIA / 2, yc + VIA / 2)
        box("metal2", xc - 0.16, yc - 0.16, xc + 0.16, yc + 0.16)

    def via2(xc, yc):        # m2 pad (0.045 beyond via2 on one axis: via2.4a), via2, m3 pad
        box("metal2", xc - 0.16, yc - 0.23, xc + 0.16, yc + 0.23)
        box("via2", xc - VIA2 / 2, yc - VIA2 / 2, xc + VIA2 / 2, yc + VIA2 / 2)
        box("metal3", xc - M3 / 2, yc - M3 / 2, xc + M3 / 2, yc + M3 / 2)

    def m2_run(xc, y1, y2):
        box("metal2", xc - 0.16, min(y1, y2) - 0.16, xc + 0.16, max(y1, y2) + 0.16)

    def poly_contact(xc, yc, L):                 # polycont with poly/li pads, viali up to m1
        box("poly", xc - PAD, yc - HALF - 0.05, xc + PAD, yc + HALF + 0.05)
        cut("polycont", xc, yc)
        box("locali", xc - PAD, yc - HALF, xc + PAD, yc + HALF)
        cut("viali", xc, yc)

    # --- rails across T (the n-well and its tap stay inside A and B: T holds nfets only)
    R = RAIL
    box("psubdiff", W, -R, W + wT, R, "ptap_T")
    box("locali", W, -R, W + wT, R)
    box("metal1", W, -R, W + wT, R)
    box("locali", W, H - R, W + wT, H + R)
    box("metal1", W, H - R, W + wT, H + R)
    for k in ("X", "Y"):
        cut("psubdiffcont", X[k], 0)
        cut("viali", X[k], 0)

    # --- wordlines: each 8T's m1 wordline -> via1 -> m2 jog -> via2 -> m3 track across the twin
    y_rwl = m["y_rwl"] + HALF
    y_wwl = a.tagged("wwl_m1")[0].y1 + 0.03 + HALF
    # the m2 jogs sit between the WBL and WBLB bitlines, a third of the way apart
    jog = [round(x8["c0"] + (m["x_wblb"] - x8["c0"]) * k / 3, 3) for k in (1, 2)]
    for side, xs in (("A", lambda v: v), ("B", lambda v: Wt - v)):
        for wl, y_m1, xj in (("RWL", y_rwl, jog[0]), ("WWL", y_wwl, jog[1])):
            ym3 = M3_Y[f"{wl}_{side}"]
            via1(xs(xj), y_m1)
            m2_run(xs(xj), y_m1, ym3)
            via2(xs(xj), ym3)
    for wl, ym3 in M3_Y.items():
        box("metal3", 0, ym3 - M3 / 2, Wt, ym3 + M3 / 2, f"{wl}_m3")

    # --- storage-node tracks (m1): viali on the 8T's Q / QB li column, out into T
    ends = {"Q_A": X["c2'"], "QB_A": X["c0'"], "Q_B": X["c0"], "QB_B": X["c2"]}
    for node, col, side in (("Q_A", "c1", "A"), ("QB_A", "c3", "A"), ("Q_B", "c1", "B"), ("QB_B", "c3", "B")):
        y = TRACK_Y[node]
        xc = x8[col] if side == "A" else Wt - x8[col]
        cut("viali", xc, y)
        x1, x2 = sorted((xc, ends[node]))
        box("metal1", x1 - 0.145, y - 0.115, x2 + 0.145, y + 0.115, f"track_{node}")

    # --- T lower row: X |TA2B| VSS |TB2A| Y  (enable nfets, gates down to contacts above the p-tap)
    ye0 = m["y_read"]
    ye1 = ye0 + we
    yce = (ye0 + ye1) / 2
    x_vss = (X["X"] + X["Y"]) / 2
    box("ndiff", X["X"] - HALF - 0.06, ye0, X["Y"] + HALF + 0.06, ye1, "en_diff")
    for k in ("X", "Y"):
        cut("ndiffc", X[k], yce)
    cut("ndiffc", x_vss, yce)
    box("locali", x_vss - HALF, RAIL, x_vss + HALF, yce + HALF, "vss_stub_T")
    y_pad = y_rwl                                 # same row as the 8T's RWL contact
    for g, wl in ((X["X"] + hp, "TA2B"), (X["Y"] - hp, "TB2A")):
        box("poly", g - Le / 2, y_pad, g + Le / 2, ye1 + 0.13, f"{wl}_gate")
        poly_contact(g, y_pad, Le)
        via1(g, y_pad)
        m2_run(g, y_pad, M3_Y[wl])
        via2(g, M3_Y[wl])

    # --- T upper row: the four data nfets, gates up to the storage-node tracks, drains up on m2
    yu0 = ye1 + 0.13 + 0.21 + 0.13
    yu1 = yu0 + wx
    ycu = (yu0 + yu1) / 2
    for c0k, c2k in (("c0", "c2"), ("c0'", "c2'")):
        box("ndiff", X[c0k] - HALF - 0.06, yu0, X[c2k] + HALF + 0.06, yu1, "xfer_diff")
    for k in ("c0", "X", "c2", "c0'", "Y", "c2'"):
        cut("ndiffc", X[k], ycu)
    for k in ("X", "Y"):                          # X/Y: li down to the enable nfet's drain
        box("locali", X[k] - HALF, yce - HALF, X[k] + HALF, ycu + HALF)
    for k, node in (("gA", "QB_A"), ("gB", "Q_A"), ("gA'", "Q_B"), ("gB'", "QB_B")):
        y = TRACK_Y[node]
        box("poly", X[k] - Lx / 2, yu0 - 0.13, X[k] + Lx / 2, y, f"xfer_gate_{k}")
        poly_contact(X[k], y, Lx)
    for k, node in (("c0", "Q_B"), ("c2", "QB_B"), ("c0'", "QB_A"), ("c2'", "Q_A")):
        cut("viali", X[k], ycu)
        via1(X[k], ycu)
        m2_run(X[k], ycu, TRACK_Y[node])
        via1(X[k], TRACK_Y[node])

    # --- ports: 8T ports renamed/mirrored, wordlines on their m3 tracks, rails once
    ports = []
    for p in a.ports:
        if p.name in ("WBL", "WBLB", "RBL"):
            x1, y1, x2, y2 = p.rect
            ports.append(Port(p.name + "_A", p.layer, p.rect, p.cls, p.use))
            ports.append(Port(p.name + "_B", p.layer, (Wt - x2, y1, Wt - x1, y2), p.cls, p.use))
    for wl, y in M3_Y.items():
        xm = Wt / 2
        ports.append(Port(wl, "metal3", (xm - 0.1, y - M3 / 2, xm + 0.1, y + M3 / 2), "input"))
    xm = W + wT / 2
    ports.append(Port("VDD", "metal1", (xm - 0.1, H - RAIL, xm + 0.1, H), "inout", "power"))
    ports.append(Port("VSS", "metal1", (xm - 0.1, 0, xm + 0.1, RAIL), "inout", "ground"))
    d.ports = sorted(ports, key=lambda p: PINS.index(p.name))
    return d, Wt, H


def build(out_dir: Path, sizes: dict | None = None, fault: str | None = None) -> Layout:
    if fault is not None and fault not in FAULTS:
        raise ValueError(f"unknown fault {fault!r}; known: {', '.join(FAULTS)}")
    d, W, H = draw(sizes or cells.nominal(), fault)
    mag, gds = magic.write_cell(d, "twin_cell", Path(out_dir))
    return Layout("twin_cell", mag, gds, (W, H), list(PINS))
