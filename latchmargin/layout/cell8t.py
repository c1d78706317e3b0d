"""The 8T register-file cell, painted from cells.nominal() sizes (logic rules).

Floor plan (y up; rows mirror at the VSS and VDD edges, columns at the left/right edges):

    VDD rail (m1/li) over the n-well tap            <- shared with the row above (mirrored)
    P row    Q  |pu1 QB|  VDD  |pu2 Q|  QB
    gap      cross-couple: Q (li) -> pu2/pd2/rd gate, QB (li) -> pu1/pd1 gate
    N row   WBL |acc1 WWL| Q |pd1 QB| VSS |pd2 Q| QB |acc2 WWL| WBLB      WWL on m1 over the row
    read row                      VSS |rd Q | RS |ra RWL| RBL
    RWL (m1)
    VSS rail (m1/li) over the substrate tap         <- shared with the row below (mirrored)

Gates are vertical poly (pd2's gate runs on as rd's gate), bitlines vertical m2 (WBL, WBLB, RBL),
wordlines and rails horizontal m1. Every shape keeps half a spacing from the cell edge, except those meant
to run on into the neighbour (rails, wordlines, taps, n-well, bitlines), so the cell abuts and mirrors.
"""
from __future__ import annotations

from pathlib import Path

from latchmargin import cells
from latchmargin.layout import Layout, magic
from latchmargin.layout.magic import Drawing, Port

PINS = ["WBL", "WBLB", "RBL", "WWL", "RWL", "VDD", "VSS"]
FAULTS = ["poly_spacing", "no_well_tap", "read_gate_open", "missized", "short", "open"]

CT = 0.17          # licon / mcon cut
HALF = 0.085       # half a cut
VIA = 0.26         # via1 as drawn in Magic (cut plus its borders)
RAIL = 0.115       # half the rail / tap band: the band is centred on the cell edge, shared by the mirror


def draw(s: dict) -> tuple[Drawing, float, float]:
    """Paint one 8T cell with its lower-left at the origin. s: sizes['cell8t']. Returns (drawing, W, H)."""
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


def plant(d: Drawing, fault: str | None) -> None:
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


def build(out_dir: Path, sizes: dict | None = None, fault: str | None = None) -> Layout:
    s = (sizes or cells.nominal())["cell8t"]
    d, W, H = draw(s)
    plant(d, fault)
    mag, gds = magic.write_cell(d, "cell8t", Path(out_dir))
    return Layout("cell8t", mag, gds, (W, H), list(PINS))
