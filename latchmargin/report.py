"""reports/signoff.md: every spec row with its worst measured figure, beside the limit and the brief."""
from __future__ import annotations

import math

from latchmargin import REPORTS, results, spec


def summary(data: list[dict], rows: dict) -> list[dict]:
    out = []
    for name, r in rows.items():
        got = [d for d in data if d["figure"] == name and d["pass"] in ("PASS", "FAIL")]
        netlists = sorted({d["netlist"] for d in got}) or ["schematic"]
        for netlist in netlists:
            g = [d for d in got if d["netlist"] == netlist]
            if not g:
                out.append(dict(row=r, netlist=netlist, value=math.nan, where="not measured", n=0, ok=False))
                continue
            vals = [(float(d["value"]), d) for d in g]
            v, d = (min if r.sense == "min" else max)(vals, key=lambda t: t[0] if t[0] == t[0] else
                                                       (-math.inf if r.sense == "min" else math.inf))
            out.append(dict(row=r, netlist=netlist, value=v, n=len(g), ok=all(x["pass"] == "PASS" for x in g),
                            where=f"{d['block']} {d['corner']} {float(d['temp_c']):g} C, N={d['samples']}"))
    return out


def main(args=None) -> bool:
    # the twin register file's own results (results.judged: not the next-release cells'), re-judged
    rows, data = results.judged(spec.SPEC_FILE)
    lines = ["# Twin register file: sign-off summary", "",
             "Worst figure of each specification row over the corners where the row applies (schematic and, "
             "where run, extracted netlists). Generated from build/results by `latchmargin report`.", "",
             "| spec row | limit | brief | netlist | worst measured | at | rows | result |",
             "|---|---|---|---|---|---|---|---|"]
    for s in summary(data, rows):
        r = s["row"]
        lines.append(f"| {r.name} | {r.op} {results.fmt(r.limit, r.unit)} | {results.fmt(r.brief_limit, r.unit)} | "
                     f"{s['netlist']} | {results.fmt(s['value'], r.unit)} | {s['where']} | {s['n']} | "
                     f"{'PASS' if s['ok'] else 'FAIL'} |")
    lines += ["", "Details: [hand analysis](hand_analysis.md), [DC benches](dc.md), [transient](tran.md), "
              "[corners](corners.md), [Monte Carlo](montecarlo.md), [layout](layout.md), [faults](faults.md)."]
    REPORTS.mkdir(exist_ok=True)
    (REPORTS / "signoff.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines[4:-2]))
    return all(s["ok"] for s in summary(data, rows))
