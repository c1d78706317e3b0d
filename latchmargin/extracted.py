"""Re-simulation of the DC and transient benches on the extracted cells, beside the schematic figures.

The cells come from the layout step's C (+coupling) extraction (build/layout/extracted.json). The
periphery and the word/bit/transfer lines of the transient benches stay as in the schematic benches (the
wire RC model of latchmargin/wires.py) until the block itself is extracted."""
from __future__ import annotations

import time
from collections import defaultdict

from latchmargin import REPORTS, results, spec, sweep
from latchmargin.results import Figure

POINTS = [("tt", 27), ("ss", 125), ("ss", -40), ("fs", 125), ("sf", -40)]
BENCHES = ["hold_snm", "half_select", "write_trip", "leakage", "retention", "read_access", "transfer",
           "write_time"]


def main(args=None) -> bool:
    rows = spec.load()
    t0 = time.time()
    ext = sweep.run(BENCHES, POINTS, netlist="extracted")
    sch = sweep.run(BENCHES, POINTS)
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
        if fig not in rows and fig not in ("half_select_snm", "write_time"):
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
