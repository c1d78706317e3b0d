"""The short sign-off that CI runs on every landing (inside `make test`), within the 60-minute budget.

Same steps as `make signoff`, short forms: every DC and transient bench at typical and the extreme
corners, the layouts through DRC/LVS/extraction, 40 Monte Carlo samples of the margin figures at tt 27 C and
each margin's two worst corners (montecarlo.CI_PLAN; make mc runs FULL_PLAN), and every planted fault through
its check. Each stage's time is printed."""
from __future__ import annotations

import argparse
import time

from latchmargin import corners, faults, hand, montecarlo, report, results


def main(args=None) -> bool:
    from latchmargin.layout import signoff as layout_signoff
    stages = [
        ("hand analysis", lambda: hand.main(argparse.Namespace(full=False))),
        ("benches at corners", lambda: corners.run(corners.SHORT_POINTS, "corners_ci") is not None),
        ("layout sign-off", lambda: layout_signoff.main(argparse.Namespace(full=False))),
        ("monte carlo 40", lambda: montecarlo.main(argparse.Namespace(samples=40, executor="", full=False,
                                                                      plan=montecarlo.CI_PLAN))),
        ("planted faults", lambda: faults.main(layout_rows=getattr(layout_signoff.main, "fault_rows", None))),
        ("summary", lambda: report.main()),
    ]
    ok = True
    times = []
    for name, fn in stages:
        t0 = time.time()
        good = fn()
        times.append((name, time.time() - t0, good))
        print(f"[ci] {name}: {'ok' if good else 'FAILED'} in {time.time() - t0:.0f} s", flush=True)
        ok = ok and good
    print("[ci] stage times: " + ", ".join(f"{n} {t:.0f} s" for n, t, _ in times))
    ok = results.check() and ok
    return ok
