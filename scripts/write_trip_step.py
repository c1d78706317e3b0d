"""Write trip: the bench as it was (1 ns step, ngspice's default two OpenMP threads) against the bench now
(same sweep, one thread per process: runner.SPICEINIT, which every deck gets) and against cheaper
sweeps (coarser step, shorter ramps), on real decks; writes reports/write_trip_step.md.

Every block the bench serves (cell8t, twin_a, twin_b, cell10t, cell10t_noassist, cell6t_p3) at six corners,
nominal, and Monte Carlo seeds 1..N on cell8t at tt 27 and fs 125 C, 1.8 V and 1.2 V. Each formulation runs
as its own parallel batch through the runner (as CI runs it); its CPU is the ngspice children's user+system
time of that batch, divided by the samples. Exit status 1 if the bench now differs from before by more
than 2 mV anywhere.

    taskset -c 0-3 .venv/bin/python scripts/write_trip_step.py [--samples N]   # 20: the report
"""
import argparse
import datetime
import math
import os
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))   # this checkout's package, not an installed one
import latchmargin  # noqa: E402
from latchmargin import runner  # noqa: E402
from latchmargin.benches import write_trip  # noqa: E402

print(f"latchmargin from {latchmargin.__file__}", flush=True)

p = argparse.ArgumentParser()
p.add_argument("--samples", type=int, default=20, help="Monte Carlo samples per point (seeds 1..N)")
p.add_argument("--out", default=str(ROOT / "reports" / "write_trip_step.md"))
a = p.parse_args()

LIMIT = 2e-3   # V: the bench now may differ from before by no more than this
BLOCKS = ("cell8t", "twin_a", "twin_b", "cell10t", "cell10t_noassist", "cell6t_p3")
CORNERS = [("tt", 27), ("fs", 125), ("ss", -40), ("sf", 125), ("ss", 125), ("ff", -40)]
MC = [(c, t, v) for v in (1.8, 1.2) for c, t in (("tt", 27), ("fs", 125))]
SEEDS = list(range(1, a.samples + 1))
T = write_trip.TIMING
# name: (timing override, .spiceinit, LM_WORKERS or None, description)
FORMS = {
    "before": ({}, "set num_threads=2\n", None, "1 ns step, 1 us ramps, ngspice default threads (the bench before)"),
    "now": ({}, "", None, "1 ns step, 1 us ramps, one thread per process (the bench now)"),
    "step10n": ({"tstep": 1e-8, "tmax": 1e-8}, "", None, "10 ns step, 1 us ramps"),
    "step20n": ({"tstep": 2e-8, "tmax": 2e-8}, "", None, "20 ns step, 1 us ramps"),
    "ramp200n": ({"ramp": 2e-7, "flat": 2e-8}, "", None, "1 ns step, 200 ns ramps, 20 ns flats"),
    "ramp200n_step10n": ({"ramp": 2e-7, "flat": 2e-8, "tstep": 1e-8, "tmax": 1e-8}, "", None,
                         "10 ns step, 200 ns ramps, 20 ns flats"),
    "before_serial": ({}, "set num_threads=2\n", 1, "the bench before, one ngspice process at a time (LM_WORKERS=1)"),
}
FIGS = ("trip_q1to0", "trip_q0to1")


def jobs(name):
    timing, init = FORMS[name][:2]
    kw = dict(timing=timing, spiceinit=init, tag="_" + name)
    nom = [j for c, t in CORNERS for j in write_trip.jobs(c, t, blocks=BLOCKS, **kw)]
    mc = [j for c, t, v in MC for j in write_trip.jobs(c, t, samples=SEEDS, blocks=("cell8t",), vdd=v, **kw)]
    return nom, mc


def cpu():
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def run(name):
    """{(block, corner, temp, vdd, sample): (q1to0, q0to1)}, and CPU seconds per sample of nominal / MC."""
    workers = FORMS[name][2]
    old = os.environ.get("LM_WORKERS")
    if workers:
        os.environ["LM_WORKERS"] = str(workers)
    try:
        out, secs = {}, []
        for js in jobs(name):
            c0, t0 = cpu(), time.time()
            rs = runner.run(js)
            n = sum(len(j.samples or [None]) for j in js)
            secs.append((cpu() - c0) / n)
            for j, r in zip(js, rs):
                for k in (j.samples or [None]):
                    m = r.measures[k]
                    out[(j.params["block"], j.corner, j.temp, j.vdd, k)] = tuple(m.get(f, math.nan) for f in FIGS)
            print(f"{name}: {len(js)} jobs, {n} samples, {secs[-1]:.2f} s CPU per sample, "
                  f"{time.time() - t0:.0f} s wall, load {os.getloadavg()[0]:.1f}", flush=True)
        return out, secs
    finally:
        if workers:
            if old is None:
                os.environ.pop("LM_WORKERS")
            else:
                os.environ["LM_WORKERS"] = old


def diff(x, y):
    """Largest |difference| of two (q1to0, q0to1) pairs; NaN on one side only (never flips) is infinite."""
    d = 0.0
    for u, v in zip(x, y):
        if math.isnan(u) and math.isnan(v):
            continue
        d = max(d, math.inf if math.isnan(u) or math.isnan(v) else abs(u - v))
    return d


t_start = time.time()
load0 = os.getloadavg()
res = {name: run(name) for name in FORMS}
ref = res["before"][0]
nominal = [k for k in ref if k[4] is None]
mc = [k for k in ref if k[4] is not None]
worst = {name: (max(diff(ref[k], v[k]) for k in nominal), max(diff(ref[k], v[k]) for k in mc))
         for name, (v, _) in res.items()}
cpu_before = res["before"][1]

commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                        stdin=subprocess.DEVNULL).stdout.strip()
L = ["# Write trip: time step, ramps and threads against the bench before", "",
     f"Generated by `taskset -c 0-3 .venv/bin/python scripts/write_trip_step.py --samples {a.samples}` "
     f"({datetime.date.today()}, branch wt-step at {commit} plus the working tree, ngspice 45, "
     f"{len(os.sched_getaffinity(0))} CPUs allowed, {runner.workers()} workers; machine load average "
     f"{load0[0]:.1f} at the start and {os.getloadavg()[0]:.1f} at the end: other users' jobs shared it, "
     f"so CPU seconds are of this run, not a benchmark). {time.time() - t_start:.0f} s wall in all.", "",
     f"Figures: `trip_q1to0` and `trip_q0to1` (write_trip_q1to0 / _q0to1; `write_trip` is their minimum) of "
     f"{', '.join(BLOCKS)} at {', '.join(f'{c} {t}' for c, t in CORNERS)} C (nominal, 1.8 V: "
     f"{len(nominal)} decks), and Monte Carlo seeds 1-{a.samples} on cell8t at "
     f"{', '.join(f'{c} {t} C {v} V' for c, t, v in MC)} ({len(mc)} samples). Difference: the largest "
     f"|figure - figure of the bench before| over both polarities; a cell that flips in one formulation and "
     f"not in the other would count as infinite. CPU: ngspice's user+system seconds for the batch / samples "
     f"(a nominal deck is one ngspice process; Monte Carlo runs batches of up to {runner.MC_BATCH} samples "
     f"per process).", "",
     "| formulation | max diff nominal (mV) | max diff Monte Carlo (mV) | CPU / nominal deck (s) | "
     "CPU / MC sample (s) | MC speed-up vs before |",
     "|---|---|---|---|---|---|"]
for name, (v, secs) in res.items():
    dn, dm = worst[name]
    L.append(f"| {FORMS[name][3]} | {1e3 * dn:.2f} | {1e3 * dm:.2f} | {secs[0]:.2f} | {secs[1]:.2f} | "
             f"{cpu_before[1] / secs[1]:.1f}x |")
cheap = min(("step10n", "step20n", "ramp200n", "ramp200n_step10n"), key=lambda n: res[n][1][1])
L += ["", f"Target: the bench now within {1e3 * LIMIT:g} mV of before everywhere: "
      f"{'met' if max(worst['now']) <= LIMIT else '**NOT met**'} (largest {1e3 * max(worst['now']):.2f} mV).", "",
      "Where the CPU went: not the time points. With one thread per process the cheapest coarser sweep "
      f"({FORMS[cheap][3]}) costs {res[cheap][1][1]:.2f} s per Monte Carlo sample against "
      f"{res['now'][1][1]:.2f} s at 1 ns: most of a sample is the model library's load, once per ngspice "
      "process (all of a nominal deck's cost, a tenth per sample in a batch of 10). The rest of the cost "
      "before was ngspice's default two OpenMP threads per process: the runner already starts one process "
      "per allowed CPU, so a process's second thread waits (spinning) for CPU the other processes hold, at "
      "every device load of every time point; one process at a time (last row) shows part of it even with no "
      "other process of this run beside it. `set num_threads=1` (runner.SPICEINIT, the run folder's .spiceinit) "
      "removes it and leaves every figure as it was.", "",
      "Why the sweep keeps its 1 ns step and 1 us ramps: the cell flips in far less than a time step, so the "
      "measured trip is the bitline voltage interpolated across the step in which the flip happened, "
      "resolved to one step's bitline change (step x VDD / ramp: 1.8 mV at 1 ns and 1 us). A 10 ns step, or "
      "200 ns ramps at 1 ns, coarsens that to 18 or 9 mV, and the table shows the trips moving by that "
      "much and more, for little CPU saved (the first table).", "",
      "## Every figure, before and now (V)", "",
      "| block | corner | temp | VDD | sample | q1to0 before | q1to0 now | q0to1 before | q0to1 now | "
      "q1to0 10 ns step | q0to1 10 ns step | q1to0 200 ns ramps | q0to1 200 ns ramps |",
      "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
for k in sorted(ref, key=lambda k: (k[4] is not None, k[0], k[1], k[2], k[3], k[4] or 0)):
    b, n, s1, s2 = ref[k], res["now"][0][k], res["step10n"][0][k], res["ramp200n"][0][k]
    L.append(f"| {k[0]} | {k[1]} | {k[2]:g} | {k[3]:g} | {'nom' if k[4] is None else k[4]} | "
             f"{b[0]:.4f} | {n[0]:.4f} | {b[1]:.4f} | {n[1]:.4f} | {s1[0]:.4f} | {s1[1]:.4f} | "
             f"{s2[0]:.4f} | {s2[1]:.4f} |")
Path(a.out).write_text("\n".join(L) + "\n")
print("\n".join(L[:20]))
print(f"wrote {a.out}")
sys.exit(0 if max(worst["now"]) <= LIMIT else 1)
