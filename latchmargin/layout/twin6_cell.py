"""The six-device twin (twin6_cell, cells/twin6_cell.spice.j2), the cell the block layout is still drawn
on: two row-style 8T cells from cell8t_row.draw (A rotated 180 degrees at the bottom, B upright at the top)
with a transfer row T between their VSS edges.

Floor plan (y up):
    B (cell8t_row as drawn: VSS at the bottom of B, VDD on the twin's top edge)
    T: pads from B (gates Q_B, QB_B, TA2B), li and the X_A link
       [QB_A |tb_d2 Q_B| X_B] [Q_B |ta_d1 QB_A| X_A |ta_en TA2B| VSS |tb_en TB2A| X_B |tb_d1 QB_B| Q_A] [X_A |ta_d2 Q_A| QB_B]
       the X_B link, pads from A (gates QB_A, TB2A, Q_A)
    A (cell8t_row rotated: VSS at the top of A, VDD on the twin's bottom edge)
Rotating A moves its bitlines off B's columns, so all six bitlines run vertically on m2 through the twin.
Each cell's storage nodes reach T on li from its own side only: a gate pad and a drain contact per node,
in x order, so nothing crosses. T's VSS goes down to A's rail on m1; TA2B / TB2A leave their pads on
m1 and run across the twin on m3 (T has no room for two more m1 tracks). The twin is wider than the 8T
(the transfer row needs it); the 8T's wordlines, rails and edge taps are carried on to the twin's edge.
A VDD strap on m2 on the right edge ties A's and B's VDD rails.
"""
from __future__ import annotations

from pathlib import Path

from latchmargin import cells
from latchmargin.layout import Layout, cell8t_row, magic
from latchmargin.layout.magic import Drawing, Label, Port, Rect

PINS = ["WBL_A", "WBLB_A", "RBL_A", "WWL_A", "RWL_A", "WBL_B", "WBLB_B", "RBL_B", "WWL_B", "RWL_B",
        "TA2B", "TB2A", "VDD", "VSS"]
FAULTS = cell8t_row.FAULTS          # planted in A's 8T, as for the 8T cell alone

CT, HALF, RAIL = cell8t_row.CT, cell8t_row.HALF, cell8t_row.RAIL
VIA = 0.26                      # via1 as drawn in Magic (cut plus its borders)
VIA2 = 0.28                     # via2 as drawn in Magic
M3 = 0.34                       # m3 track: via2 0.28 + 2 x 0.03, above the 0.30 minimum


def _rotated(r: Rect, W: float, H: float, suffix: str) -> Rect:
    return Rect(r.layer, round(W - r.x2, 3), round(H - r.y2, 3), round(W - r.x1, 3), round(H - r.y1, 3),
                r.tag + suffix)


def _shifted(r: Rect, dy: float, suffix: str) -> Rect:
    return Rect(r.layer, r.x1, round(r.y1 + dy, 3), r.x2, round(r.y2 + dy, 3), r.tag + suffix)


def _box(rect, f):
    x1, y1, x2, y2 = rect
    r = f(Rect("", x1, y1, x2, y2))
    return (r.x1, r.y1, r.x2, r.y2)


def draw(sizes: dict, fault: str | None = None) -> tuple[Drawing, float, float]:
    s8, t = sizes["cell8t"], sizes["twin6"]
    a, W, H = cell8t_row.draw(s8)
    cell8t_row.plant(a, fault)
    b, _, _ = cell8t_row.draw(s8)
    x8 = a.meta["x"]
    wx, Lx, we, Le = t["xfer"]["w"], t["xfer"]["l"], t["xfer_en"]["w"], t["xfer_en"]["l"]
    wr, L = max(wx, we), max(Lx, Le)
    hn = HALF + 0.055 + L / 2 + 0.005          # contact to gate centre (licon.11)
    dext = HALF + 0.06

    # ---- T's x plan: three strips, contact / gate positions
    xs, pos = 0.135 + dext, {}
    for strip in (["QB_A", "g:tb_d2", "X_B"],
                  ["Q_B", "g:ta_d1", "X_A", "g:ta_en", "VSS", "g:tb_en", "X_Bs", "g:tb_d1", "Q_A"],
                  ["X_As", "g:ta_d2", "QB_B"]):
        first = xs
        for k, name in enumerate(strip):
            pos[name] = magic.snap(first + k * hn)
        pos["strip_" + strip[0]] = (first - dext, pos[strip[-1]] + dext)
        xs = pos[strip[-1]] + 2 * dext + 0.27
    Wt = magic.snap(pos["QB_B"] + dext + 0.135)    # half the diff spacing to the mirrored twin
    # ---- T's y plan (t = 0 on A's VSS edge): bottom pads, the diff row, top pads
    t_pb = RAIL + 0.14 + 0.03                  # pad viali's m1 0.14 from A's VSS rail
    r_b = t_pb + CT + 0.255                    # li link below the row, 0.17 from the pads' li
    r_t = r_b + wr
    t_pt = r_t + 0.255
    hT = magic.snap(t_pt + CT + 0.03 + 0.14 + RAIL)   # pad m1 0.14 from B's rail
    m = (r_b + r_t) / 2
    Ht = magic.snap(2 * H + hT)
    y0 = H                                     # T's origin in twin coordinates

    d = Drawing()
    d.rects = [_rotated(r, W, H, "") for r in a.rects] + [_shifted(r, H + hT, "_B") for r in b.rects]
    rotA = lambda r: _rotated(r, W, H, "")                    # noqa: E731
    shB = lambda r: _shifted(r, H + hT, "")                   # noqa: E731
    for src, f, sfx in ((a, rotA, "_A"), (b, shB, "_B")):
        d.labels += [Label(lb.name + sfx, lb.layer, _box(lb.rect, f)) for lb in src.labels]

    def box(layer, x1, y1, x2, y2, tag=""):   # T coordinates: y relative to A's VSS edge
        d.box(layer, x1, y0 + y1, x2, y0 + y2, tag)

    def cut(layer, xc, yc):
        box(layer, xc - HALF, yc - HALF, xc + HALF, yc + HALF)

    def vli(xc, y1, y2):
        box("locali", xc - HALF, min(y1, y2), xc + HALF, max(y1, y2))

    def via_stack(xc, yc):                     # m1 -> via1 -> m2 -> via2 -> m3 pad
        box("metal1", xc - 0.13, yc - 0.16, xc + 0.13, yc + 0.16)
        box("via1", xc - VIA / 2, yc - VIA / 2, xc + VIA / 2, yc + VIA / 2)
        box("metal2", xc - 0.14, yc - 0.185, xc + 0.14, yc + 0.185)
        box("via2", xc - VIA2 / 2, yc - VIA2 / 2, xc + VIA2 / 2, yc + VIA2 / 2)
        box("metal3", xc - M3 / 2, yc - M3 / 2, xc + M3 / 2, yc + M3 / 2)

    def pad(xc, yp):                           # poly contact, poly/li 0.08 beyond it left and right
        box("poly", xc - HALF - 0.08, yp - 0.05, xc + HALF + 0.08, yp + CT + 0.05)
        cut("polycont", xc, yp + HALF)
        box("locali", xc - HALF - 0.08, yp, xc + HALF + 0.08, yp + CT)

    # ---- carry the 8T's edge shapes on to the twin's right edge
    for y in (0, H, H + hT, Ht):               # rails: VDD, A's VSS, B's VSS, VDD
        d.box("metal1", -0.2, y - RAIL, Wt + 0.2, y + RAIL)
    for tag, f in (("wwl_m1", rotA), ("rwl_m1", rotA), ("wwl_m1", shB), ("rwl_m1", shB)):
        r = f(b.tagged(tag)[0] if f is shB else a.tagged(tag)[0])
        d.box("metal1", 0, r.y1, Wt, r.y2)
    for layer in ("nsubdiff", "locali"):       # B's n-tap island on to the edge (merges with the mirror)
        d.box(layer, W, Ht - RAIL, Wt, Ht + RAIL)

    # ---- bitlines: all six vertical m2 through the twin, narrow in T (room for the via stacks)
    cols = {"WBL_A": W - x8["c0"], "WBLB_A": W - x8["c4"], "RBL_A": W - x8["c6"],
            "WBL_B": x8["c0"], "WBLB_B": x8["c4"], "RBL_B": x8["c6"]}
    for name, xc in cols.items():
        d.box("metal2", xc - 0.16, 0, xc + 0.16, H)
        d.box("metal2", xc - 0.07, H, xc + 0.07, H + hT)
        d.box("metal2", xc - 0.16, H + hT, xc + 0.16, Ht)
    # VDD strap on the right edge (shared with the mirrored twin) ties A's and B's VDD rails
    d.box("metal2", Wt - 0.14, 0, Wt + 0.14, Ht, "vdd_m2")
    for y in (0, Ht):
        d.box("via1", Wt - VIA / 2, y - VIA / 2, Wt + VIA / 2, y + VIA / 2)
        d.box("metal2", Wt - 0.16, y - 0.16, Wt + 0.16, y + 0.16)
        d.box("metal1", Wt - 0.16, y - 0.16, Wt + 0.16, y + 0.16)

    # ---- T: diff strips, contacts, gates
    for key in ("strip_QB_A", "strip_Q_B", "strip_X_As"):
        x1, x2 = pos[key]
        box("ndiff", x1, r_b, x2, r_t, "xfer_diff")
    for c in ("QB_A", "X_B", "Q_B", "X_A", "VSS", "X_Bs", "Q_A", "X_As", "QB_B"):
        cut("ndiffc", pos[c], m)
        box("locali", pos[c] - HALF, m - HALF - 0.08, pos[c] + HALF, m + HALF + 0.08)
    up = {"tb_d2": "Q_B", "ta_en": "TA2B", "tb_d1": "QB_B"}          # gate pads above the row (from B)
    down = {"ta_d1": "QB_A", "tb_en": "TB2A", "ta_d2": "Q_A"}        # ... below it (from A)
    for g in list(up) + list(down):
        xg, l = pos["g:" + g], (Le if g.endswith("_en") else Lx)
        if g in up:
            box("poly", xg - l / 2, r_b - 0.13, xg + l / 2, t_pt, f"gate_{g}")
            pad(xg, t_pt)
        else:
            box("poly", xg - l / 2, t_pb + CT, xg + l / 2, r_t + 0.13, f"gate_{g}")
            pad(xg, t_pb)

    # ---- A's nodes from below. QB_A: its column, a bar at pad level to its drain (tb_d2) and pad (ta_d1).
    reach = a.meta["y_n"] + 0.065              # from a cell's VSS edge into its N contacts' li
    x_qb_a = W - x8["c3"]
    vli(x_qb_a, -reach, t_pb + CT)
    box("locali", pos["QB_A"] - HALF, t_pb, pos["g:ta_d1"] + HALF + 0.08, t_pb + CT)
    vli(pos["QB_A"], t_pb, m)
    # Q_A: a riser from A's read-gate track (beside rd, clear of A's bitline contacts) to a bar at pad level
    x_q_a = magic.snap(W - (x8["g5"] - 0.045) - 0.245)
    y_qread = -(a.meta["y_low"] + CT / 2)
    vli(x_q_a, y_qread, t_pb + CT)
    box("locali", pos["Q_A"] - HALF, t_pb, pos["g:ta_d2"] + HALF + 0.08, t_pb + CT)
    vli(pos["Q_A"], t_pb, m)
    # ---- B's nodes from above. Q_B: riser from B's read-gate track left of RBL; QB_B: its column.
    x_q_b = magic.snap(x8["g5"] + 0.115)
    vli(x_q_b, t_pt, hT + b.meta["y_low"] + CT / 2)
    box("locali", pos["g:tb_d2"] - HALF - 0.08, t_pt, pos["Q_B"] + HALF, t_pt + CT)
    vli(pos["Q_B"], m, t_pt + CT)
    vli(x8["c3"], t_pt, hT + reach)
    box("locali", pos["g:tb_d1"] - HALF - 0.08, t_pt, pos["QB_B"] + HALF, t_pt + CT)
    vli(pos["QB_B"], m, t_pt + CT)

    # ---- X links (li): X_B below the row, X_A above it
    for xa, xb, y in ((pos["X_B"], pos["X_Bs"], r_b), (pos["X_A"], pos["X_As"], r_t)):
        box("locali", xa - HALF, y - HALF, xb + HALF, y + HALF)
        vli(xa, y, m)
        vli(xb, y, m)
    d.labels.append(Label("XB2A", "locali", (pos["X_B"], y0 + r_b - 0.05, pos["X_B"] + 0.1, y0 + r_b + 0.05)))
    d.labels.append(Label("XA2B", "locali", (pos["X_As"], y0 + r_t - 0.05, pos["X_As"] + 0.1, y0 + r_t + 0.05)))

    # ---- VSS: viali on the shared source, m1 down to A's rail
    cut("viali", pos["VSS"], m)
    box("metal1", pos["VSS"] - 0.145, 0, pos["VSS"] + 0.145, m + HALF + 0.03, "vss_T")

    # ---- enables: TB2A pad (below) -> li -> viali -> m1 -> stack; TA2B pad (above) -> viali -> stack
    xv = magic.snap(pos["g:tb_en"] + 0.22)
    box("locali", pos["g:tb_en"], t_pb, xv + HALF, t_pb + CT)
    cut("viali", xv, t_pb + HALF)
    x_tb = magic.snap((cols["RBL_A"] + cols["WBLB_B"]) / 2)      # m2 room between two narrow bitlines
    y_tb = t_pb + HALF + 0.135
    box("metal1", xv - 0.145, t_pb - 0.03, x_tb + 0.13, t_pb + CT + 0.03)
    via_stack(x_tb, y_tb)
    cut("viali", pos["g:ta_en"], t_pt + HALF)
    x_ta = magic.snap((cols["WBL_B"] + cols["WBL_A"]) / 2)
    y_ta = t_pt + HALF - 0.135
    box("metal1", pos["g:ta_en"] - 0.145, t_pt - 0.03, x_ta + 0.13, t_pt + CT + 0.03)
    via_stack(x_ta, y_ta)
    m3 = {"TB2A": y_tb, "TA2B": y_ta}
    for wl, y in m3.items():
        box("metal3", 0, y - M3 / 2, Wt, y + M3 / 2, f"{wl}_m3")

    # ---- ports: the 8T's (bitlines, wordlines) per half, enables on m3, rails once
    ports = []
    for src, f, sfx in ((a, rotA, "_A"), (b, shB, "_B")):
        for p in src.ports:
            if p.name in ("WBL", "WBLB", "RBL", "WWL", "RWL"):
                ports.append(Port(p.name + sfx, p.layer, _box(p.rect, f), p.cls, p.use))
    for wl, y in m3.items():
        ports.append(Port(wl, "metal3", (Wt / 2 - 0.1, y0 + y - 0.1, Wt / 2 + 0.1, y0 + y + 0.1), "input"))
    xm = x8["c2"]
    ports.append(Port("VDD", "metal1", (xm - 0.1, 0, xm + 0.1, RAIL), "inout", "power"))
    ports.append(Port("VSS", "metal1", (xm - 0.1, H - RAIL, xm + 0.1, H), "inout", "ground"))
    d.ports = sorted(ports, key=lambda p: PINS.index(p.name))
    d.meta = dict(W=W, H=H, hT=hT, Wt=Wt, pos=pos)
    return d, Wt, Ht


def build(out_dir: Path, sizes: dict | None = None, fault: str | None = None) -> Layout:
    if fault is not None and fault not in FAULTS:
        raise ValueError(f"unknown fault {fault!r}; known: {', '.join(FAULTS)}")
    d, W, H = draw(sizes or cells.nominal(), fault)
    mag, gds = magic.write_cell(d, "twin6_cell", Path(out_dir))
    return Layout("twin6_cell", mag, gds, (W, H), list(PINS))
