"""Periphery cells of the twin register file, drawn by us (logic rules): a fingered inverter and an inverter
chain (the word-line / transfer-line / write-bitline driver chains of cells/twin_rf.spice.j2).

Inverter floor plan (y up), standard-cell-like so chains abut:
    VDD m1 rail on an n-tap band (top edge)
    P row: pdiff, nf fingers, sources up to the n-tap band on li
    middle: a poly bar joining the gates (pad on the left = A), an li bar joining the drains (Y)
    N row: ndiff, nf fingers, sources down to the p-tap band on li
    VSS m1 rail on a p-tap band (bottom edge)
Contact columns alternate source (even) and drain (odd). Each finger is W/nf wide; netgen adds parallel
fingers, so the layout matches the template's single device of width W.
"""
from __future__ import annotations

import math
from pathlib import Path

from latchmargin.layout import Layout, magic
from latchmargin.layout.magic import Drawing, Port

CT, HALF = 0.17, 0.085
L = 0.15
PITCH = magic.snap(2 * (HALF + 0.055 + L / 2 + 0.005))   # contact column to contact column (licon.11)
TAP = 0.17            # half the tap band height
MAX_FINGER = 1.2      # widest finger drawn (um)


def fingers(w: float, mf: float = MAX_FINGER) -> int:
    return max(1, math.ceil(round(w / mf, 6)))


def rows(stages: list[dict], mf: float = MAX_FINGER, split: bool = False) -> dict:
    """The y plan shared by every inverter of a chain (rows as tall as the widest finger); mf the widest
    finger allowed (wider fingers make a taller, narrower gate). split: the pfet may have more fingers
    than the nfet (nf_p), for a lower gate."""
    fn = max(magic.snap(s["wn"] / nf(s, mf)) for s in stages)
    fp = max(magic.snap(s["wp"] / (nf_p(s, mf) if split else nf(s, mf))) for s in stages)
    y_n = TAP + 0.30                           # ndiff bottom: tap/diff spacing from the p-tap band
    y_mid = y_n + fn + 0.30                    # middle: poly bar + li bar
    y_p = y_mid + 0.62                         # pdiff bottom: n-well (0.18 enclosure) 0.34 from ndiff
    return {"y_n": y_n, "y_mid": y_mid, "y_p": y_p, "H": magic.snap(y_p + fp + 0.30 + TAP), "mf": mf,
            "split": split}


def nf(s: dict, mf: float = MAX_FINGER) -> int:
    """Fingers of an inverter: as the widest one needs, but never an nfet finger below 0.42 um."""
    return max(1, min(max(fingers(s["wn"], mf), fingers(s["wp"], mf)), int(round(s["wn"] / 0.42, 6))))


def nf_p(s: dict, mf: float = MAX_FINGER) -> int:
    """Fingers of the pfet when it may have more than the nfet: as many as its own width needs."""
    return max(nf(s, mf), fingers(s["wp"], mf))


def bands(d: Drawing, x0: float, x1: float, g: dict):
    """Tap bands, li/m1 rails and n-well of the plan g from x0 to x1 (fills the gaps between gates)."""
    H = g["H"]
    d.box("nwell", x0 - 0.18, g["y_p"] - 0.18, x1 + 0.18, H + TAP + 0.18)
    d.box("psubdiff", x0, -TAP, x1, TAP)
    d.box("nsubdiff", x0, H - TAP, x1, H + TAP)
    for yc in (0, H):
        d.box("locali", x0, yc - TAP, x1, yc + TAP)
        d.box("metal1", x0, yc - TAP, x1, yc + TAP)


def inverter(d: Drawing, x0: float, s: dict, g: dict, tag: str = "", nmos: bool = True) -> float:
    """Paint one inverter (s = {wn, wp}) with its left edge at x0 on the y plan g. Returns its right edge.
    nmos=False draws the P half only (the precharge pfet: gate from the pad, drain on the li bar)."""
    n_n = nf(s, g.get("mf", MAX_FINGER))
    n_f = nf_p(s, g.get("mf", MAX_FINGER)) if g.get("split") else n_n    # pfet fingers (>= nfet's)
    fn, fp = magic.snap(s["wn"] / n_n), magic.snap(s["wp"] / n_f)
    y_n, y_mid, y_p, H = g["y_n"], g["y_mid"], g["y_p"], g["H"]
    y_nt, y_pt = y_n + fn, y_p + fp
    xa = x0 + 0.30                             # input pad centre
    xc0 = xa + 0.55                            # first contact column
    cols = [magic.snap(xc0 + k * PITCH) for k in range(n_f + 1)]
    x1 = magic.snap(cols[-1] + HALF + 0.06 + 0.3)
    dext = HALF + 0.06
    if nmos:
        d.box("ndiff", cols[0] - dext, y_n, cols[n_n] + dext, y_nt, tag)
    d.box("pdiff", cols[0] - dext, y_p, cols[-1] + dext, y_pt, tag)
    d.box("nwell", x0 - 0.18, y_p - 0.18, x1 + 0.18, H + TAP + 0.18)   # overhangs merge in a chain
    # taps and rails across the whole cell (they merge with the neighbour's)
    d.box("psubdiff", x0, -TAP, x1, TAP)
    d.box("nsubdiff", x0, H - TAP, x1, H + TAP)
    for yc in (0, H):
        d.box("locali", x0, yc - TAP, x1, yc + TAP)
        d.box("metal1", x0, yc - TAP, x1, yc + TAP)
        xs = x0 + 0.2
        while xs + CT + 0.2 <= x1:
            d.box("psubdiffcont" if yc == 0 else "nsubdiffcont", xs, yc - HALF, xs + CT, yc + HALF)
            d.box("viali", xs, yc - HALF, xs + CT, yc + HALF)
            xs += 0.36
    # gates and the poly bar (gates past the nfet's fingers are pfet-only)
    for k in range(n_f):
        xg = (cols[k] + cols[k + 1]) / 2
        full = nmos and k < n_n
        d.box("poly", xg - L / 2, y_n - 0.13 if full else y_mid - HALF - 0.08, xg + L / 2, y_pt + 0.13, tag)
    d.box("poly", xa - HALF - 0.05, y_mid - HALF - 0.08, cols[-1] - 0.2, y_mid + HALF + 0.08)
    d.box("polycont", xa - HALF, y_mid - HALF, xa + HALF, y_mid + HALF)
    d.box("locali", xa - HALF - 0.08, y_mid - HALF, xa + HALF + 0.08, y_mid + HALF)
    # contacts: sources to the rails, drains to the middle li bar
    for k, xc in enumerate(cols):
        has_n = nmos and k <= n_n
        for y1, y2, c in ((y_n, y_nt, "ndiffc"), (y_p, y_pt, "pdiffc"))[0 if has_n else 1:]:
            n = max(1, int((y2 - y1 - 0.12 + 0.17) // 0.34))
            for i in range(n):
                yc = y1 + 0.06 + HALF + i * 0.34
                d.box(c, xc - HALF, yc - HALF, xc + HALF, yc + HALF)
            d.box("locali", xc - HALF, y1 - 0.02, xc + HALF, max(y2 - 0.06, yc + HALF + 0.08))
        if k % 2 == 0:
            if has_n:
                d.box("locali", xc - HALF, 0, xc + HALF, y_n + 0.2)
            d.box("locali", xc - HALF, y_pt - 0.2, xc + HALF, H)
        else:
            d.box("locali", xc - HALF, y_nt - 0.2 if has_n else y_mid - HALF, xc + HALF, y_p + 0.2)
    drains = cols[1::2]
    d.box("locali", drains[0] - HALF, y_mid - HALF, x1 + 0.3 + 0.08, y_mid + HALF)   # on to the next input
    return x1


def nand2(d: Drawing, x0: float, s: dict, g: dict, tag: str = "") -> float:
    """Paint a NAND2 (s = {wn, wp}, one finger each) at x0 on the y plan g; returns its right edge.
    x order: pad B | c0 | gate B | c1 | gate A | c2 | pad A. N row: c0 VSS, c1 the stack's inner node
    (no contact), c2 Y: gate A (the template's first input) sits next to Y, as in the schematic's stack.
    P row: c0 Y, c1 VDD, c2 Y (parallel). Y: c2's li runs from N to P, c0's P contact joins it by an li
    bar above the pads. Pad B at the inverter's input position (a previous stage's bar runs into it),
    pad A at x1 - 0.30. Returns the right edge; d.meta[tag] = {"b": xb, "a": xa, "y": x of c2}."""
    fn, fp = magic.snap(s["wn"]), magic.snap(s["wp"])
    y_n, y_mid, y_p, H = g["y_n"], g["y_mid"], g["y_p"], g["H"]
    y_nt, y_pt = y_n + fn, y_p + fp
    xb = x0 + 0.30
    c = [magic.snap(xb + 0.55 + k * PITCH) for k in range(3)]
    xa = magic.snap(c[2] + 0.55)
    x1 = magic.snap(xa + 0.30)
    dext = HALF + 0.06
    d.box("ndiff", c[0] - dext, y_n, c[2] + dext, y_nt, tag)
    d.box("pdiff", c[0] - dext, y_p, c[2] + dext, y_pt, tag)
    d.box("nwell", x0 - 0.18, y_p - 0.18, x1 + 0.18, H + TAP + 0.18)
    bands(d, x0, x1, g)
    for yc in (0, H):
        xs = x0 + 0.2
        while xs + CT + 0.2 <= x1:
            d.box("psubdiffcont" if yc == 0 else "nsubdiffcont", xs, yc - HALF, xs + CT, yc + HALF)
            d.box("viali", xs, yc - HALF, xs + CT, yc + HALF)
            xs += 0.36
    for k, xp in ((0, xb), (1, xa)):
        xg = (c[k] + c[k + 1]) / 2
        d.box("poly", xg - L / 2, y_n - 0.13, xg + L / 2, y_pt + 0.13, tag)
        lo, hi = sorted((xp, xg))
        d.box("poly", lo - HALF - 0.05 if xp < xg else lo - L / 2, y_mid - HALF - 0.08,
              hi + L / 2 if xp < xg else hi + HALF + 0.05, y_mid + HALF + 0.08)
        d.box("polycont", xp - HALF, y_mid - HALF, xp + HALF, y_mid + HALF)
        d.box("locali", xp - HALF - 0.08, y_mid - HALF, xp + HALF + 0.08, y_mid + HALF)

    def contacts(xc, y1, y2, ctype):
        n = max(1, int((y2 - y1 - 0.12 + 0.17) // 0.34))
        for i in range(n):
            yc = y1 + 0.06 + HALF + i * 0.34
            d.box(ctype, xc - HALF, yc - HALF, xc + HALF, yc + HALF)
        d.box("locali", xc - HALF, y1 - 0.02, xc + HALF, max(y2 - 0.06, yc + HALF + 0.08))
    contacts(c[0], y_n, y_nt, "ndiffc")
    d.box("locali", c[0] - HALF, 0, c[0] + HALF, y_n + 0.2)             # VSS
    contacts(c[2], y_n, y_nt, "ndiffc")
    for k in range(3):
        contacts(c[k], y_p, y_pt, "pdiffc")
    d.box("locali", c[1] - HALF, y_pt - 0.2, c[1] + HALF, H)            # VDD
    y_up = y_mid + 0.34
    d.box("locali", c[2] - HALF, y_nt - 0.2, c[2] + HALF, y_p + 0.2)   # Y: N drain up to P drain
    d.box("locali", c[0] - HALF, y_up - HALF, c[2] + HALF, y_up + HALF)
    d.box("locali", c[0] - HALF, y_up - HALF, c[0] + HALF, y_p + 0.2)
    d.meta[tag] = {"b": xb, "a": xa, "y": c[2]}
    return x1


def chain(stages: list[dict], name: str, mf: float = MAX_FINGER) -> tuple[Drawing, float, float]:
    """Inverters side by side: stage k's drain bar runs into stage k+1's input pad. Pins IN OUT VDD VSS."""
    d = Drawing()
    g = rows(stages, mf)
    y_mid, H = g["y_mid"], g["H"]
    x = 0.0
    for k, s in enumerate(stages):
        x = inverter(d, x, s, g, f"s{k}")
    # the last drain bar ends 0.38 past the edge: cut it back to the edge
    last = d.rects[-1]
    last.x2 = x
    d.ports = [Port("IN", "locali", (0.25, y_mid - 0.05, 0.35, y_mid + 0.05), "input"),
               Port("OUT", "locali", (x - 0.1, y_mid - HALF, x, y_mid + HALF), "output"),
               Port("VDD", "metal1", (0, H - TAP, 0.2, H + TAP), "inout", "power"),
               Port("VSS", "metal1", (0, -TAP, 0.2, TAP), "inout", "ground")]
    return d, x, H


def build_chain(out_dir: Path, stages: list[dict], name: str) -> Layout:
    d, w, h = chain(stages, name)
    mag, gds = magic.write_cell(d, name, Path(out_dir))
    return Layout(name, mag, gds, (w, h), ["IN", "OUT", "VDD", "VSS"])
