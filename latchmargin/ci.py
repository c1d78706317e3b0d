"""The short sign-off that CI runs on every landing (inside `make test`, tests/test_ci_signoff.py).

Same steps as `make signoff`, short forms, so that every row of every spec file is measured at least at one
point where it applies: the hand analysis; every DC and transient bench at typical and the extreme corners
(corners.SHORT_POINTS; the twin's busy-half blocks of file A only); the cell layouts through DRC, LVS,
tiling and extraction, every DC row of the extracted 8T, the extracted twin's hold, write trip and leakage
at the same points and the copy on a row of extracted twins at ss 125 C (extracted.short); 40 Monte Carlo
samples of
the margin figures at tt 27 C and each margin's two worst corners (montecarlo.CI_PLAN), each sample's write
and transfer checked too; every planted fault through its check; the 6T and 10T cells at tt 27 and ss 125 C;
the 1.2 V mode at the same corners and its Monte Carlo at its worst corners; then every spec row against the
known misses of spec/brief.yaml (unmet.unexpected).

Each stage returns its own verdict (True only when everything it judged passed); a stage that raises is
FAILED with its error. Spec rows are judged once, by the last stage, so a known miss (spec/brief.yaml) does
not fail the stage that measured it, and any other miss fails CI.
"""
from __future__ import annotations

import argparse
import time
import traceback

from latchmargin import cell6t, cell10t, corners, extracted, faults, hand, lowvdd, montecarlo, results, spec, unmet


def _layout(state):
    from latchmargin.layout import signoff as layout_signoff
    ok = layout_signoff.main(argparse.Namespace(full=False))
    state["fault_rows"] = getattr(layout_signoff.main, "fault_rows", None)
    return ok


def _corners_plan(points):
    """Every bench at the short points, and file A's half while file B is copied into or written (B's, the
    mirror, measures the same in the schematic: dc.TWIN_BUSY_A)."""
    from latchmargin import sweep
    from latchmargin.benches import dc
    return [(b, points, {}) for b in sweep.DC + sweep.TRAN] + \
        [(b, points, {"blocks": dc.TWIN_BUSY_A}) for b in ("hold_snm", "half_select")]


def _corners(vdd=spec.NOMINAL_VDD, plan=None, name="corners_ci"):
    ms = corners.run(corners.SHORT_POINTS, name, vdd=vdd, plan=plan)
    return corners.verdict(ms, spec.load(spec.path_for(vdd)), points=corners.SHORT_POINTS)


def _cell6t(state):
    figs, _, signed_off = cell6t.run(cell6t.SHORT_POINTS)
    return cell6t.works(figs) and signed_off.ok


def _cell10t(state):
    # the 10T's layout is signed off by the layout stage (layout.csv holds its rows)
    figs, *_ = cell10t.run(cell10t.SHORT_POINTS, layout=False)
    return cell10t.works(figs)


def _spec_rows(state):
    """Every row of every spec file met, or a known miss of spec/brief.yaml (and no known miss met)."""
    results.check()
    _, status, brief = unmet.collect()
    bad = unmet.unexpected(status, brief)
    for b in bad:
        print(f"[ci] {b}")
    state["unexpected"] = bad
    return not bad


STAGES = [
    ("hand analysis", lambda s: hand.main(argparse.Namespace(full=False))),
    ("benches at corners", lambda s: _corners(plan=_corners_plan(corners.SHORT_POINTS))),
    ("layout sign-off", _layout),
    ("extracted cells", lambda s: extracted.short(corners.SHORT_POINTS)),
    ("monte carlo 40", lambda s: montecarlo.main(argparse.Namespace(samples=40, executor="", full=False,
                                                                    plan=montecarlo.CI_PLAN))),
    ("planted faults", lambda s: faults.main(layout_rows=s.get("fault_rows"))),
    # next-release cells: their rows are judged by the last stage; here, that they ran and work
    ("6T pseudo three-port", _cell6t),
    ("10T cell", _cell10t),
    ("1.2 V benches", lambda s: _corners(lowvdd.VDD, lowvdd.short_plan(corners.SHORT_POINTS))),
    ("1.2 V monte carlo 40", lambda s: montecarlo.main(argparse.Namespace(
        samples=40, executor="", full=False, vdd=lowvdd.VDD, plan=lowvdd.CI_MC_PLAN))),
    ("spec rows against the known misses", _spec_rows),
]


LAST: dict = {}     # the last full run's verdicts, for the test session's closing summary (tests/conftest.py)


def main(args=None, stages=None) -> dict:
    """Run the stages; returns {stage: (verdict, seconds, error)} (a stage that raises: False and its error)."""
    state, out = {}, {}
    for name, fn in (stages or STAGES):
        t0 = time.time()
        err = ""
        try:
            got = fn(state)
            # a verdict is True or False: a stage that returns its figures, a count or None has not judged
            good = got is True
            if not isinstance(got, bool):
                err = f"returned {type(got).__name__} {str(got)[:60]!r}, not a verdict"
        except Exception as e:   # the stage fails, naming what broke; the later stages still run
            good, err = False, f"{type(e).__name__}: {e}"
            traceback.print_exc()
        out[name] = (good, time.time() - t0, err)
        print(f"[ci] {name}: {'ok' if good else 'FAILED'} in {time.time() - t0:.0f} s" + (f" ({err})" if err else ""),
              flush=True)
    print("[ci] stage times: " + ", ".join(f"{n} {t:.0f} s" for n, (_, t, _) in out.items()))
    if stages is None:
        LAST.clear()
        LAST.update(out)
    return out


def cli(args=None) -> bool:
    """`latchmargin ci`: True when every stage passed."""
    return all(ok for ok, _, _ in main(args).values())


def assert_stage(verdicts: dict, name: str) -> None:
    """Fail, naming the stage (and its error), unless stage `name` ran and passed (tests/test_ci_signoff.py)."""
    assert name in verdicts, f"CI stage '{name}' did not run"
    ok, _, err = verdicts[name]
    assert ok, f"CI stage '{name}' FAILED" + (f": {err}" if err else " (its log above names what failed)")
