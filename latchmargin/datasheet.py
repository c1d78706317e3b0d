"""reports/datasheet.md: the twin register file's datasheet, generated from this run's results.

Function and pins come from views/twin_rf16x8_pins.md (one source); every figure from build/results/*.csv
as the steps of `make signoff` wrote them; area peers from the PDK's own LEF files (layout/peers.py).
A row that no step measured is printed as "not measured", never filled in.
"""
from __future__ import annotations

import math
import re
from collections import defaultdict

from latchmargin import REPORTS, ROOT, results, spec

PINS_DOC = ROOT / "views" / "twin_rf16x8_pins.md"
CORNERS = ["tt", "ss", "ff", "sf", "fs"]
TEMPS = [-40, 27, 125]
# plots the datasheet shows (reports/plots/<name>.png), when the run made them
PLOTS = [("Hold butterfly, 8T", "butterfly_hold_snm_cell8t"),
         ("Half-select butterfly, 8T", "butterfly_half_select_cell8t"),
         ("N-curve, 8T", "ncurve_cell8t"), ("Write trip, 8T", "write_trip_cell8t"),
         ("Read on 16 rows", "read_waveforms"), ("Transfer A->B", "transfer_waveforms"),
         ("Write", "write_waveforms"), ("Transfer time against transfer width", "transfer_width_sweep"),
         ("Monte Carlo: hold SNM, 8T", "mc_cell8t_hold_snm"), ("Monte Carlo: write trip, 8T", "mc_cell8t_write_trip"),
         ("Monte Carlo: read access", "mc_col16_read_access"),
         ("Monte Carlo: transfer", "mc_row8_transfer_time"), ("Block layout", "block_layout")]


def _pins_doc() -> list[str]:
    if not PINS_DOC.exists():
        return ["(views/twin_rf16x8_pins.md missing)"]
    text = PINS_DOC.read_text().splitlines()
    # drop the doc's own title; demote its sections under the datasheet's
    return [("#" + ln if ln.startswith("## ") else ln) for ln in text[1:]]


def _worst(vals: list[float], sense: str) -> float:
    vals = [v for v in vals if v == v]
    if not vals:
        return math.nan
    return min(vals) if sense == "min" else max(vals)


def spec_tables(data: list[dict], rows: dict) -> list[str]:
    """Per spec row: worst figure over the blocks at each corner, schematic / extracted / Monte Carlo."""
    fmt = results.fmt
    out = []
    for name, r in rows.items():
        got = [d for d in data if d["figure"] == name]
        out += [f"### {name}: {r.description}", "",
                f"Limit {r.op} {fmt(r.limit, r.unit)} (brief {fmt(r.brief_limit, r.unit)}); signed off at "
                f"{', '.join(r.corners)} x {', '.join(str(t) for t in r.temps)} C.", ""]
        if not got:
            out += ["Not measured in this run: FAIL.", ""]
            continue
        cell = defaultdict(list)      # (corner, temp, netlist, mc) -> [(value, block, pass)]
        for d in got:
            mc = int(d["samples"] or 1) > 1
            cell[(d["corner"], float(d["temp_c"]), d["netlist"], mc)].append(
                (float(d["value"]), d["block"], d["pass"], int(d["samples"] or 1)))
        cols = sorted({(k[2], k[3]) for k in cell}, key=lambda c: (c[1], c[0] != "schematic", c[0]))
        head = [f"{n}{' MC worst' if mc else ''}" for n, mc in cols]
        out += ["| corner | temp | " + " | ".join(head) + " | result |", "|---|---|" + "---|" * (len(cols) + 1)]
        points = sorted({(k[0], k[1]) for k in cell},
                        key=lambda p: (CORNERS.index(p[0]) if p[0] in CORNERS else 99, p[1]))
        for corner, temp in points:
            vals, verdicts = [], []
            for netlist, mc in cols:
                entries = cell.get((corner, temp, netlist, mc), [])
                if not entries:
                    vals.append("-")
                    continue
                v = _worst([e[0] for e in entries], r.sense)
                b = next(e[1] for e in entries if e[0] == v or v != v)
                n = max(e[3] for e in entries)
                vals.append(f"{fmt(v, r.unit)} ({b}{f', N={n}' if n > 1 else ''})")
                verdicts += [e[2] for e in entries]
            verdict = ("FAIL" if "FAIL" in verdicts else "PASS" if "PASS" in verdicts else "info")
            out.append(f"| {corner} | {temp:g} | " + " | ".join(vals) + f" | {verdict} |")
        out.append("")
    return out


def mc_table(data: list[dict], rows: dict) -> list[str]:
    fmt = results.fmt
    stat = defaultdict(dict)
    for d in data:
        if "." in d["figure"] and d["figure"].rsplit(".", 1)[1] in ("mean", "sigma"):
            fig, k = d["figure"].rsplit(".", 1)
            stat[(d["block"], fig, d["corner"], float(d["temp_c"]), int(d["samples"]))][k] = float(d["value"])
    worst = {(d["block"], d["figure"], d["corner"], float(d["temp_c"])): d for d in data
             if int(d["samples"] or 1) > 1 and d["figure"] in rows}
    lines = ["| block | figure | corner | temp | N | mean | sigma | worst | limit (brief) | result |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for (block, fig, corner, temp, n), s in sorted(stat.items()):
        r = rows.get(fig)
        w = worst.get((block, fig, corner, temp))
        if r is None or w is None:
            continue
        lines.append(f"| {block} | {fig} | {corner} | {temp:g} | {n} | {fmt(s.get('mean', math.nan), r.unit)} | "
                     f"{fmt(s.get('sigma', math.nan), r.unit)} | {fmt(float(w['value']), r.unit)} | "
                     f"{r.op} {fmt(r.limit, r.unit)} ({fmt(r.brief_limit, r.unit)}) | {w['pass']} |")
    fails = [d for d in data if d["figure"] == "mc_margin_failures"]
    for d in fails:
        lines += ["", f"Margin failures over {d['samples']} samples: {float(d['value']):g} "
                      f"(limit {rows['mc_margin_failures'].limit:g}): {d['pass']}."]
    return lines if len(lines) > 2 else ["Monte Carlo not run in this run."]


def area_table(data: list[dict]) -> list[str]:
    lines = ["| what | um2 | bits | um2 per bit | source |", "|---|---|---|---|---|"]
    for d in data:
        # cells: one row per drawn cell (a twin cell holds 2 bits); the block: 2 x rows x cols bits
        if (d["figure"].startswith("area_") and d["corner"] == "layout" and d["figure"] != "area_per_bit"
                and not d["figure"].endswith("_hand")):      # hand estimates are in hand_analysis.md
            m = re.match(r"block(\d+)x(\d+)$", d["block"])
            bits = 2 * int(m[1]) * int(m[2]) if m else 2 if d["block"] in ("twin_cell", "twin6_cell") else 1
            v = float(d["value"])
            lines.append(f"| {d['block']} ({d['figure']}) | {v:.2f} | {bits} | {v / bits:.2f} | our layout, this run |")
    try:
        from latchmargin.layout import peers, twin_rf
        for p in peers.peers():
            lines.append(f"| {p.macro}: {p.what} | {p.x_um * p.y_um:.2f} | {p.bits} | {p.area_per_bit:.2f} | "
                         f"PDK LEF |")
        lines += [f"| {n} | | | {v} | published |" for n, v in twin_rf.PEERS if "dlxtp" not in n]
    except (FileNotFoundError, ImportError) as e:
        lines.append(f"| peers unavailable: {e} | | | | |")
    return lines


def render(data: list[dict], rows: dict) -> tuple[list[str], list[str]]:
    """The datasheet's lines and the spec rows failing or not measured."""
    signed = [d for d in data if d["figure"] in rows and d["pass"] in ("PASS", "FAIL")]
    fails = sorted({d["figure"] for d in signed if d["pass"] == "FAIL"} |
                   {n for n in rows if not any(d["figure"] == n for d in signed)})
    text = ["# twin_rf16x8: twin register file, 16 words x 8 bits x 2 files, sky130A, 1.8 V", "",
            "Generated by `python -m latchmargin datasheet` from this run's results (build/results); "
            "every figure was produced by a simulation, extraction or check of that run.", "",
            "Two register files (A, B), each read and written by its own processor through its own ports, each "
            "able to copy all of its words into the other in one clock phase (transfer overlapped with "
            "precharge). Cell: two 8T cells (decoupled read stack) joined by one transfer pair, the copy's direction set by raising the destination file's core ground rail (README, The twin cell).", "",
            f"Specification rows failing or not measured in this run: {', '.join(fails) if fails else 'none'}.", "",
            "## Function, pins and timing", "", *_pins_doc(), "",
            "## Specification: every row at every corner, beside the limit and the brief's figure", "",
            "Columns: netlist (schematic, extracted from layout, layout checks), and Monte Carlo worst sample. "
            "In brackets: the block measured (cell8t, twin_a/b = file A/B half of the twin cell, col16 = 16-row "
            "read column, row8 = row of 8 twin cells) and the sample count.", "",
            *spec_tables(data, rows),
            "## Monte Carlo statistics", "", *mc_table(data, rows), "",
            "## Area per bit", "", *area_table(data), "",
            "## Plots", ""]
    for title, stem in PLOTS:
        if (REPORTS / "plots" / f"{stem}.png").exists():
            text.append(f"**{title}**  \n![{title}](plots/{stem}.png)  ")
    text += ["", "Details: [sign-off summary](signoff.md), [cell comparison](cell_compare.md), "
             "[block layout](block_layout.md), [faults](faults.md), [Liberty](liberty.md)."]
    return text, fails


def main(args=None) -> bool:
    # the twin register file's cells and blocks only (the 10T and 6T have their own reports), re-judged
    rows, data = results.judged(spec.SPEC_FILE)
    text, fails = render(data, rows)
    REPORTS.mkdir(exist_ok=True)
    (REPORTS / "datasheet.md").write_text("\n".join(text) + "\n")
    print(f"reports/datasheet.md: {len(rows)} spec rows, {len(data)} results; failing or missing: "
          f"{', '.join(fails) or 'none'}")
    return not fails
