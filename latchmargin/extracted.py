"""Re-simulation of the DC and transient benches on the extracted cells, beside the schematic figures.

The cells come from the layout step's C (+coupling) extraction (build/layout/extracted.json). Every DC bench
(hold, half-select, write trip, N-curve, retention, leakage) runs on the 8T at all 15 corners; every DC row
of the twin cell's two halves (hold, half-select, write trip, retention; leakage of the whole twin), the
halves while the other is copied into or written, and the copy itself (a row of eight extracted twins, both
directions, both data values: the transfer bench) at all 15 corners too; the six-device twin's halves
(twin6_cell, the cell the block layout is still drawn on) and the read and write transient benches at the
five points below. The periphery and the word/bit lines of the transient benches stay as in the schematic
benches (the wire RC model of latchmargin/wires.py, read from the cells' layout views) until the block
itself is extracted."""
from __future__ import annotations

import time
from collections import defaultdict

from latchmargin import REPORTS, corners, results, spec, sweep
from latchmargin.benches import dc
from latchmargin.results import Figure

POINTS = [("tt", 27), ("ss", 125), ("ss", -40), ("fs", 125), ("sf", -40)]
BENCHES = ["hold_snm", "half_select", "write_trip", "leakage", "retention", "read_access", "write_time"]
TWIN6 = ("twin6_a", "twin6_b")   # halves of the six-device twin (twin6_cell)
# the twin cell: its halves, and the halves while the other half is copied into or written (dc.TWIN_BUSY,
# hold and half-select: the benches that run them)
TWIN = ("twin_a", "twin_b")
TWIN_DC = {"hold_snm": TWIN + dc.TWIN_BUSY, "half_select": TWIN + dc.TWIN_BUSY, "write_trip": TWIN,
           "retention": TWIN, "leakage": ("twin_cell",)}


def plan(points_8t=corners.ALL_POINTS, points=POINTS) -> list:
    """(bench, points, extra): the 8T's DC benches, the twin cell's DC rows and its copy at points_8t; the
    six-device twin's and the read and write transients at points."""
    out = [(b, points_8t, {"blocks": ("cell8t",)}) for b in sweep.DC]
    out += [(b, points_8t, {"blocks": TWIN_DC[b]}) for b in sweep.DC if b in TWIN_DC]
    out += [("transfer", points_8t, {})]
    out += [(b, points, {"blocks": ("twin6_cell",) if b == "leakage" else TWIN6}) for b in sweep.DC
            if b in BENCHES]
    out += [(b, points, {}) for b in sweep.TRAN if b in BENCHES]
    return [p for p in out if p[1]]


# figures without a spec row shown beside the rows: the half-select margin, the write time, the copy's
# per-direction times and the source's margin, the halves' margins while the other is copied into
SHOWN = ("half_select_snm", "write_time", "transfer_time_a2b", "transfer_time_b2a", "source_margin",
         "copy_hold_snm", "copy_half_select_snm")
# the short form (CI): the twin cell's halves' hold and write trip and the whole twin's leakage (the full run
# adds half-select, retention and the busy-half blocks: on a C-extracted cell a DC figure moves only with
# the drawn devices), and the copy, where the layout's wires show, at the corner its row is signed off at
SHORT_TWIN_DC = {"hold_snm": TWIN, "write_trip": TWIN, "leakage": ("twin_cell",)}
SHORT_COPY_POINTS = [("ss", 125)]


def short(points) -> bool:
    """The short form (CI): every DC row of the extracted 8T, the extracted twin's SHORT_TWIN_DC rows at
    `points`, and the copy on a row of extracted twins at SHORT_COPY_POINTS, judged where each row applies."""
    todo = [(b, points, {"blocks": ("cell8t",)}) for b in sweep.DC]
    todo += [(b, points, {"blocks": SHORT_TWIN_DC[b]}) for b in sweep.DC if b in SHORT_TWIN_DC]
    todo += [("transfer", SHORT_COPY_POINTS, {})]
    ms = sweep.run_plan(todo, netlist="extracted")
    rows = spec.load()
    results.write("extracted_short", [Figure(m.block, m.figure, m.corner, m.temp_c, m.value, m.unit,
                                             netlist="extracted") for m in ms], rows)
    copy = [m for m in ms if m.block == "row8"]
    return (corners.verdict([m for m in ms if m.block != "row8"], rows, points=points)
            and corners.verdict(copy, rows, points=SHORT_COPY_POINTS))


def main(args=None) -> bool:
    rows = spec.load()
    t0 = time.time()
    ext = sweep.run_plan(plan(), netlist="extracted")
    sch = sweep.run_plan(plan())
    wall = time.time() - t0
    results.write("extracted", [Figure(m.block, m.figure, m.corner, m.temp_c, m.value, m.unit,
                                       netlist="extracted") for m in ext], rows)
    pair = defaultdict(dict)
    for tag, ms in (("schematic", sch), ("extracted", ext)):
        for m in ms:
            pair[(m.block, m.figure, m.corner, m.temp_c, m.unit)][tag] = m.value
    lines = [f"# Extracted cells against schematic ({wall:.0f} s)", "", __doc__.split("\n\n")[1], "",
             "| block | figure | corner | temp | schematic | extracted | change | limit (brief) | extracted result |",
             "|---|---|---|---|---|---|---|---|---|"]
    for (block, fig, corner, temp, unit), v in sorted(pair.items(), key=lambda kv: str(kv[0])):
        if fig not in rows and fig not in SHOWN and block != "cell8t":
            continue
        s, e = v.get("schematic", float("nan")), v.get("extracted", float("nan"))
        r = rows.get(fig)
        lim = f"{r.op} {results.fmt(r.limit, r.unit)} ({results.fmt(r.brief_limit, r.unit)})" if r else "-"
        verdict = ("PASS" if r.passes(e) else "FAIL") if r and corner in r.corners and temp in r.temps else "info"
        ch = f"{(e - s) / s * 100:+.1f}%" if s == s and e == e and s not in (0, float("inf")) and e != float("inf") else "-"
        lines.append(f"| {block} | {fig} | {corner} | {temp:g} | {results.fmt(s, unit)} | {results.fmt(e, unit)} | "
                     f"{ch} | {lim} | {verdict} |")
    REPORTS.mkdir(exist_ok=True)
    (REPORTS / "extracted.md").write_text("\n".join(lines) + "\n")
    print(f"extracted: {len(ext)} figures at {len(POINTS)} points in {wall:.0f} s -> reports/extracted.md")
    return bool(ext) and not any(results.fails(m, rows) for m in ext)
