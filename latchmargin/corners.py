"""Every bench over tt/ss/ff/sf/fs at -40/27/125 C, with a corner table per figure (worst in bold)."""
from __future__ import annotations

import time
from collections import defaultdict

from latchmargin import REPORTS, results, spec, sweep, tech
from latchmargin.results import Figure

ALL_POINTS = [(c, t) for c in tech.CORNERS for t in tech.TEMPS]
# The short form (CI): typical plus the extremes the full sweep shows worst for these cells (slow-hot for
# timing and leakage-limited margins, sf cold for hold SNM and retention); fs 125 C, the write-trip worst,
# is in the CI Monte Carlo.
SHORT_POINTS = [("tt", 27), ("ss", 125), ("sf", -40)]


def worst(values, sense):
    vals = [v for v in values if v == v]
    if not vals:
        return float("nan")
    return min(vals) if sense == "min" else max(vals)


def table(ms, rows) -> list[str]:
    """Markdown: one table per (block, figure), rows corners, columns temperatures, worst in bold."""
    by = defaultdict(dict)
    units = {}
    for m in ms:
        key = (m.block, m.figure)
        prev = by[key].get((m.corner, m.temp_c))
        sense = rows[m.figure].sense if m.figure in rows else "min"
        by[key][(m.corner, m.temp_c)] = m.value if prev is None else worst([prev, m.value], sense)
        units[key] = m.unit
    out = []
    for (block, fig), cells in sorted(by.items()):
        r = rows.get(fig)
        sense = r.sense if r else "min"
        w = worst(cells.values(), sense)
        head = f"**{block} {fig}**" + (f" (limit {r.op} {results.fmt(r.limit, r.unit)}, brief "
                                        f"{results.fmt(r.brief_limit, r.unit)}; applies at "
                                        f"{'/'.join(r.corners)} {'/'.join(map(str, r.temps))} C)" if r else "")
        out += ["", head, "", "| corner | " + " | ".join(f"{t} C" for t in tech.TEMPS) + " |",
                "|---|" + "---|" * len(tech.TEMPS)]
        for c in tech.CORNERS:
            cols = []
            for t in tech.TEMPS:
                v = cells.get((c, t))
                s = "-" if v is None else results.fmt(v, units[(block, fig)])
                cols.append(f"**{s}**" if v is not None and v == w else s)
            out.append(f"| {c} | " + " | ".join(cols) + " |")
    return out


def verdict(ms, rows, points=None, out=print) -> bool:
    """True when every figure passes its row where the row applies, every functional figure says the
    circuit worked, and (given) every point produced figures."""
    bad = [m for m in ms if results.fails(m, rows)]
    for m in bad[:10]:
        out(f"  FAIL {m.block} {m.figure} {m.corner} {m.temp_c:g} C = {results.fmt(m.value, m.unit)}")
    ran = {(m.corner, m.temp_c) for m in ms}
    gaps = [p for p in (points or []) if (p[0], p[1]) not in ran]
    if gaps:
        out(f"  no figure at {gaps}")
    return bool(ms) and not bad and not gaps


def run(points, name="corners", vdd: float = spec.NOMINAL_VDD, plan=None) -> list:
    """Every DC and transient bench at `points` and supply `vdd`; rows to build/results/<name>.csv (at a
    low supply build/results_1v2/...), tables to reports/<name>.md (reports/<name>_1v2.md).
    plan: (bench, points, extra) instead of every bench at every point."""
    rows = spec.load(spec.path_for(vdd))
    t0 = time.time()
    from latchmargin.benches import dc
    # every bench, and the twin's halves while the other half is copied into or written (dc.TWIN_BUSY)
    plan = plan or [(b, points, {}) for b in sweep.DC + sweep.TRAN] + \
        [(b, points, {"blocks": dc.TWIN_BUSY}) for b in ("hold_snm", "half_select")]
    ms = sweep.run_plan(plan, vdd=vdd)
    wall = time.time() - t0
    results.write(name, [Figure(m.block, m.figure, m.corner, m.temp_c, m.value, m.unit, vdd=vdd) for m in ms],
                  rows, results.folder_for(vdd))
    name += spec.tag(vdd)
    lines = [f"# Corner sweep: {len(points)} points, {len(ms)} figures, {wall:.0f} s", "",
             f"Worst value of each figure in bold. VDD {vdd:g} V, schematic netlists, nominal sizes, no mismatch."]
    lines += table(ms, rows)
    REPORTS.mkdir(exist_ok=True)
    (REPORTS / f"{name}.md").write_text("\n".join(lines) + "\n")
    print(f"{name}: {len(ms)} figures over {len(points)} points in {wall:.0f} s -> reports/{name}.md")
    return ms


def main(args) -> bool:
    # the sign-off always covers every corner; SHORT_POINTS is the CI subset
    vdd = getattr(args, "vdd", None) or spec.NOMINAL_VDD
    ms = run(ALL_POINTS, vdd=vdd)
    return verdict(ms, spec.load(spec.path_for(vdd)), points=ALL_POINTS)
