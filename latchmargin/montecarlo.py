"""Monte Carlo of the margin figures, done so that mismatch really varies.

Each sample k re-parses the deck after `setseed k` (runner.py), so every device instance draws its own
threshold shift from the combined library's `<corner>_mm` section; sample k gives the same figure
whichever batch or worker runs it. CI runs 40 samples of CI_PLAN (tt 27 C and each margin's two worst corners);
`make mc` (40), `make mc1000` (1000) and `make signoff` run FULL_PLAN.
"""
from __future__ import annotations

import math
import sys
import time
from collections import defaultdict
from pathlib import Path

import numpy as np

from latchmargin import REPORTS, results, runner, spec, sweep
from latchmargin.results import Figure, Measured

# Where each margin figure is sampled: typical, plus the corners the corner sweep shows worst for it
# (reports/corners.md). The full plan gives the DC margins every extreme (DC_POINTS); CI takes each
# figure at tt 27 C and its two worst extremes (issue 5: at least two extreme corners). With one OpenMP
# thread per ngspice process (runner.SPICEINIT) a DC sample costs ~0.5-2 s of CPU. The one-corner plan ran
# `make test` in 24 min on 2 cores; this plan's 2-core time is not yet measured on a quiet machine
# (README, "CI time"): if over 60 min, trim retention fs 125, read access / transfer ss -40 first.
DC_POINTS = [("tt", 27), ("ss", 125), ("ff", -40), ("sf", -40), ("fs", 125), ("sf", 125)]
# the DC margins on the 8T and file A's half: file B's half is drawn as A's (tests/test_cellview.py::
# test_the_twin_halves_are_drawn_alike) and draws its own mismatch from the same population, so in the
# short run it adds samples of the same figure, not a new one (FULL_PLAN runs every block)
CI_BLOCKS = ("cell8t", "twin_a")
CI_PLAN = [
    ("hold_snm", [("tt", 27), ("sf", -40), ("sf", 125)], {"blocks": CI_BLOCKS}),      # worst: sf -40, sf 125
    ("half_select", [("tt", 27), ("sf", 125), ("ff", 125)], {"blocks": CI_BLOCKS}),   # worst: sf 125, ff 125
    ("write_trip", [("tt", 27), ("fs", 125), ("fs", -40)], {"blocks": CI_BLOCKS}),    # worst: fs 125, fs -40
    ("retention", [("tt", 27), ("sf", -40), ("fs", 125)], {"blocks": ("cell8t",), "top": 0.65}),   # sf -40, fs 125
    ("read_access", [("tt", 27), ("ss", 125), ("ss", -40)], {}),    # worst: ss 125 (the spec corner), ss -40
    # the copy: typical, its slowest (ss 125) and the least source margin (sf 125, the corner sweep)
    ("transfer", [("tt", 27), ("ss", 125), ("sf", 125)], {}),
    ("write_time", [("ss", 125)], {}),      # per sample: the write completes (write_ok), where tran runs it
]
# make mc / mc1000 / signoff (FULL_PLAN): the DC margins at all six DC_POINTS, retention on every block,
# and the transfer's further spec corner (ss -40).
FULL_PLAN = [
    ("hold_snm", DC_POINTS, {}),
    ("half_select", DC_POINTS, {}),
    ("write_trip", DC_POINTS, {}),
    ("retention", [("tt", 27), ("sf", -40), ("fs", 125)], {"top": 0.65}),
    ("read_access", [("tt", 27), ("ss", 125)], {}),
    ("transfer", [("tt", 27), ("ss", 125), ("ss", -40), ("sf", 125)], {}),
    ("write_time", [("tt", 27), ("ss", 125)], {}),
]
K_SIGMA = 3.0
FUNCTIONAL_MIN = results.FUNCTIONAL_MIN


def sample_fails(m: Measured, rows: dict) -> bool:
    """A sample fails if a spec figure misses its limit (at whatever corner it ran), a half-selected cell
    flips, a write, read or transfer did not complete, or a transfer disturbed its source."""
    return results.fails(m, rows, everywhere=True)


def executor_from(url: str):
    """'' -> local processes; 'dask://HOST:PORT' -> an existing dask.distributed scheduler."""
    if not url:
        return None
    if url.startswith("dask://"):
        from distributed import Client
        return Client(url.replace("dask://", "tcp://")).get_executor()
    raise ValueError(f"unknown executor {url!r} (use dask://HOST:PORT)")


def run_mc(n: int, plan=FULL_PLAN, executor=None, progress=None, seed_base: int = 1, vdd=None) -> list[Measured]:
    seeds = list(range(seed_base, seed_base + n))
    return sweep.run_plan(plan, samples=seeds, executor=executor, progress=progress, vdd=vdd)


def statistics(ms: list[Measured], rows: dict) -> list[dict]:
    groups = defaultdict(list)
    for m in ms:
        groups[(m.block, m.figure, m.corner, m.temp_c, m.unit)].append(m)
    stats = []
    for (block, fig, corner, temp, unit), g in sorted(groups.items(), key=lambda kv: str(kv[0])):
        v = np.array([m.value for m in g], dtype=float)
        finite = v[np.isfinite(v)]
        sense = rows[fig].sense if fig in rows else ("max" if unit == "s" else "min")   # a late time is worse
        # a sample with no figure (NaN) is the worst of all, whichever the sense
        worst_i = int(np.argmin(np.where(np.isnan(v), -np.inf, v)) if sense == "min" else
                      np.argmax(np.where(np.isnan(v), np.inf, v)))
        mu = float(finite.mean()) if finite.size else math.nan
        sd = float(finite.std(ddof=1)) if finite.size > 1 else math.nan
        stats.append(dict(block=block, figure=fig, corner=corner, temp=temp, unit=unit, n=len(v), mean=mu,
                          sigma=sd, min=float(np.nanmin(v)), max=float(np.nanmax(v)),
                          worst=float(v[worst_i]), worst_seed=g[worst_i].sample,
                          k_sigma=mu - K_SIGMA * sd if sense == "min" else mu + K_SIGMA * sd,
                          failures=sum(sample_fails(m, rows) for m in g), values=v))
    return stats


def _plots(stats, tag):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    out = REPORTS / "plots"
    out.mkdir(parents=True, exist_ok=True)
    paths = []
    by_fig = defaultdict(list)
    for s in stats:
        by_fig[(s["block"], s["figure"])].append(s)
    for (block, fig), ss in by_fig.items():
        if fig.endswith("_ok") or fig not in ("hold_snm", "half_select_snm", "write_trip", "read_access",
                                              "transfer_time", "source_margin", "retention_voltage"):
            continue
        fig_, ax = plt.subplots(figsize=(4.2, 2.8), dpi=80)
        for s in ss:
            v = s["values"][np.isfinite(s["values"])]
            scale = 1e9 if s["unit"] == "s" else 1e3 if s["unit"] == "V" else 1
            ax.hist(v * scale, bins=20, alpha=0.5, label=f"{s['corner']} {s['temp']:g}C")
        ax.set_xlabel(f"{fig} [{'ns' if ss[0]['unit'] == 's' else 'mV' if ss[0]['unit'] == 'V' else ss[0]['unit']}]")
        ax.set_title(f"{block} {fig}, {ss[0]['n']} samples", fontsize=9)
        ax.legend(fontsize=7)
        fig_.tight_layout()
        p = out / f"mc{tag}_{block}_{fig}.png"
        fig_.savefig(p)
        plt.close(fig_)
        paths.append(p)
    return paths


def plan_text(plan) -> str:
    """The points each bench ran at, as the report states them (e.g. "hold_snm at tt 27, sf -40 C")."""
    name = "CI plan (tt 27 C and each margin's two worst corners)" if plan == CI_PLAN else \
        "full plan" if plan == FULL_PLAN else "plan"
    return name + ": " + "; ".join(
        f"{b}{' (' + '/'.join(x['blocks']) + ')' if 'blocks' in x else ''} at "
        + ", ".join(f"{c} {t:g}" for c, t in pts) + " C" for b, pts, x in plan) + "."


def report(stats, rows, n, wall, path: Path, plots, vdd: float = spec.NOMINAL_VDD, plan=None):
    fmt = results.fmt
    lines = [f"# Monte Carlo: {n} samples per point (seeds 1..{n}, sample k = seed k), VDD {vdd:g} V", "",
             *([plan_text(plan), ""] if plan else []),
             f"Mismatch from the combined library's *_mm sections, re-drawn per sample (setseed k; reset). "
             f"Wall time {wall:.0f} s, {n * len({(s['corner'], s['temp']) for s in stats}) / max(wall, 1e-9):.2f} "
             f"point-samples per second on {runner.workers()} workers.", "",
             f"| block | figure | corner | temp | N | mean | sigma | min | max | worst (seed) | "
             f"mean -/+ {K_SIGMA:g} sigma | limit (brief) | failures |", "|" + "---|" * 13]
    for s in stats:
        r = rows.get(s["figure"])
        lim = f"{r.op} {fmt(r.limit, r.unit)} ({fmt(r.brief_limit, r.unit)})" if r else \
            ("> 0 (cell keeps data)" if s["figure"] in FUNCTIONAL_MIN else
             "= 1" if s["figure"].endswith(results.FUNCTIONAL_ONE) else
             "= 0" if s["figure"].endswith(results.FUNCTIONAL_ZERO) else "-")
        u = s["unit"]
        lines.append(f"| {s['block']} | {s['figure']} | {s['corner']} | {s['temp']:g} | {s['n']} | "
                     f"{fmt(s['mean'], u)} | {fmt(s['sigma'], u)} | {fmt(s['min'], u)} | {fmt(s['max'], u)} | "
                     f"{fmt(s['worst'], u)} ({s['worst_seed']}) | {fmt(s['k_sigma'], u)} | {lim} | {s['failures']} |")
    total = sum(s["failures"] for s in stats)
    lines += ["", f"Margin failures: {total} (limit {rows['mc_margin_failures'].limit:g}, brief "
              f"{rows['mc_margin_failures'].brief_limit:g}).", ""]
    lines += [f"![{p.stem}](plots/{p.name})" for p in plots]
    path.write_text("\n".join(lines) + "\n")


def _progress(done, total, t0=[None]):
    t0[0] = t0[0] or time.time()
    el = time.time() - t0[0]
    sys.stderr.write(f"\r  Monte Carlo batches {done}/{total}  {el:.0f} s elapsed")
    if done == total:
        sys.stderr.write("\n")
    sys.stderr.flush()


def main(args) -> bool:
    n = getattr(args, "samples", 40)
    vdd = getattr(args, "vdd", None) or spec.NOMINAL_VDD
    rows = spec.load(spec.path_for(vdd))
    t0 = time.time()
    # CI (latchmargin.ci) passes plan=CI_PLAN; make mc / mc1000 / signoff run the full plan
    plan = getattr(args, "plan", None) or FULL_PLAN
    ms = run_mc(n, plan, executor=executor_from(getattr(args, "executor", "")), progress=_progress, vdd=vdd)
    wall = time.time() - t0
    stats = statistics(ms, rows)
    tag = ("" if n <= 40 else str(n)) + spec.tag(vdd)
    plots = _plots(stats, tag)
    REPORTS.mkdir(exist_ok=True)
    report(stats, rows, n, wall, REPORTS / (f"montecarlo{tag}.md"), plots, vdd, plan)
    figs = [Figure(s["block"], s["figure"], s["corner"], s["temp"], s["worst"], s["unit"], vdd=vdd, samples=s["n"])
            for s in stats]
    # mean and sigma as info rows, for the datasheet's statistics table
    figs += [Figure(s["block"], f"{s['figure']}.{k}", s["corner"], s["temp"], s[k], s["unit"], samples=s["n"])
             for s in stats for k in ("mean", "sigma")]
    ok, failures, short = verdict(stats, n, rows)
    figs.append(Figure("twin_rf", "mc_margin_failures", "mc", 27, failures, "count", vdd=vdd, samples=n))
    results.write(f"montecarlo{tag.removesuffix(spec.tag(vdd))}", figs, rows, results.folder_for(vdd))
    print(f"Monte Carlo: {n} samples, {len(stats)} figure/point sets in {wall:.0f} s; margin failures {failures}"
          + (f"; sets without {n} samples: {', '.join(short)}" if short else ""))
    return ok


def verdict(stats: list[dict], n: int, rows: dict) -> tuple[bool, int, list[str]]:
    """(passes, failing samples, sets short of n samples): the failures against the spec's
    mc_margin_failures row (max 0: one failing sample fails), and every figure/point set with all n
    samples (a sample that never ran is not a pass)."""
    failures = sum(s["failures"] for s in stats)
    short = [f"{s['block']} {s['figure']} {s['corner']} {s['temp']:g} C ({s['n']})" for s in stats if s["n"] != n]
    return bool(stats) and rows["mc_margin_failures"].passes(failures) and not short, failures, short


def bench(args) -> bool:
    """Cost of a Monte Carlo sample against a bare solve and the library load; speed-up over workers."""
    from latchmargin.benches import hold_snm
    n = 20
    t = {}
    def timed(jobs, workers=None):
        t0 = time.time()
        if workers == 1:
            [runner.run_job(j) for j in jobs]
        else:
            runner.run(jobs)
        return time.time() - t0
    load = timed([runner.Job("bench_load", "library_load.spice.j2")], 1)
    one8t = dict(blocks=("cell8t",))   # one deck: the 8T's hold butterfly
    one = timed(hold_snm.jobs(**one8t), 1)
    mc1 = timed(hold_snm.jobs(samples=[1], **one8t), 1)
    mcn = timed(hold_snm.jobs(samples=list(range(1, n + 1)), **one8t), 1)
    per_sample = (mcn - mc1) / (n - 1)
    bare = max(one - load, 1e-3)
    par = timed(hold_snm.jobs(samples=list(range(1, 4 * runner.workers() + 1)), **one8t))
    ser_est = mc1 + per_sample * (4 * runner.workers() - 1)
    print(f"library load            {load:6.2f} s")
    print(f"one bare solve (hold)   {bare:6.2f} s  (process {one:.2f} s minus load)")
    print(f"cost per MC sample      {per_sample:6.2f} s  = {per_sample / bare:.2f} x bare solve (target <= 1.3)")
    print(f"speed-up on {runner.workers()} workers  {ser_est / par:6.2f} x")
    t.update(load=load, bare=bare, per_sample=per_sample)
    return True
