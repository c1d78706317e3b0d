"""Evidence that the two-pass retention figure equals the full 5 mV grid's, on real decks.

Runs retention both ways (retention.jobs(full_grid=True): all grid supplies in one deck, the method before
the two passes) at tt 27, ss 125, sf -40 C on every block, and on Monte Carlo samples at the CI plan's
retention points, and prints every pair; exit status 1 on any difference. About an hour of CPU: the full
grid is the cost the two passes remove from CI.

    .venv/bin/python scripts/retention_exactness.py [--samples N]   # 40: reports/retention_exactness.md
"""
import argparse
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))   # this checkout's package, not an installed one
import latchmargin  # noqa: E402
from latchmargin import sweep  # noqa: E402

print(f"latchmargin from {latchmargin.__file__}", flush=True)

p = argparse.ArgumentParser()
p.add_argument("--samples", type=int, default=10, help="Monte Carlo samples per point (seeds 1..N)")
a = p.parse_args()

NOMINAL = [("tt", 27), ("ss", 125), ("sf", -40)]
MC = [(("tt", 27), ("cell8t",)), (("sf", -40), ("cell8t",)), (("sf", -40), ("twin_a",)), (("fs", 125), ("twin_b",))]


def key(m):
    return (m.block, m.corner, m.temp_c, m.sample)


rows = {}
t0 = time.time()
both = (False, True)
runs = [sweep.run_plan([("retention", NOMINAL, {"full_grid": f}) for f in both])]
runs.append(sweep.run_plan([("retention", [pt], {"blocks": b, "top": 0.65, "full_grid": f})
                            for f in both for pt, b in MC], samples=list(range(1, a.samples + 1))))
for ms in runs:
    # run_plan returns the plan's entries in order: the first half two-pass, the second the full grid
    half = len(ms) // 2
    for i, m in enumerate(ms):
        rows.setdefault(key(m), {})["full" if i >= half else "two-pass"] = m.value
print(f"{sum(len(ms) for ms in runs)} figures in {time.time() - t0:.0f} s", flush=True)
bad = 0
print("| block | corner | temp | sample | two passes (V) | full grid (V) | equal |")
print("|---|---|---|---|---|---|---|")
for k, v in sorted(rows.items(), key=lambda kv: str(kv[0])):
    eq = v.get("two-pass") == v.get("full")
    bad += not eq
    print(f"| {k[0]} | {k[1]} | {k[2]:g} | {'nom' if k[3] is None else k[3]} | {v.get('two-pass')} | {v.get('full')} | "
          f"{'yes' if eq else '**NO**'} |")
print(f"{len(rows)} figures, {bad} differ; {time.time() - t0:.0f} s")
sys.exit(1 if bad else 0)
