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

CT, HALF, PAD = cell8t.CT, cell8t.HALF, cell8t.HALF + 0.08
VIA, VIA2 = cell8t.VIA, 0.28    # via1 / via2 as drawn in Magic (cut plus borders)
M3 = 0.40                       # m3 track: via2 cut 0.20 + 2 x 0.065 enclosure, and some
WORDLINES = ["TA2B", "TB2A", "RWL_A", "RWL_B", "WWL_A", "WWL_B"]   # m3 tracks, bottom up, 0.7 pitch
NODES = ["Q_A", "QB_A", "Q_B", "QB_B"]                            # m1 tracks, bottom up, 0.45 pitch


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
    a, W, H = cell8t.draw(s8)
    cell8t.plant(a, fault)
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
    d.rects = list(a.rects) + _mirror(cell8t.draw(s8)[0].rects, Wt)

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
    R = cell8t.RAIL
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
    box("locali", x_vss - HALF, cell8t.RAIL, x_vss + HALF, yce + HALF, "vss_stub_T")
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
    ports.append(Port("VDD", "metal1", (xm - 0.1, H - cell8t.RAIL, xm + 0.1, H), "inout", "power"))
    ports.append(Port("VSS", "metal1", (xm - 0.1, 0, xm + 0.1, cell8t.RAIL), "inout", "ground"))
    d.ports = sorted(ports, key=lambda p: PINS.index(p.name))
    return d, Wt, H


def build(out_dir: Path, sizes: dict | None = None, fault: str | None = None) -> Layout:
    if fault is not None and fault not in FAULTS:
        raise ValueError(f"unknown fault {fault!r}; known: {', '.join(FAULTS)}")
    d, W, H = draw(sizes or cells.nominal(), fault)
    mag, gds = magic.write_cell(d, "twin_cell", Path(out_dir))
    return Layout("twin_cell", mag, gds, (W, H), list(PINS))
