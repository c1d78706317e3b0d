"""Retention in two passes (50 mV, then 5 mV where the cell stops holding) gives the full 5 mV grid's
figure. Synthetic SNM-vs-VDD curves drive the same refine_points/retention code as the bench; one real
deck (cell8t, tt 27 C) is checked against the full grid over a window around its figure. The full-grid
comparison on real decks at several corners, blocks and Monte Carlo samples is
scripts/retention_exactness.py (too slow for CI)."""
import math

import numpy as np
import pytest

from latchmargin import runner
from latchmargin.benches import hold_snm, retention


def lobes(fn, points):
    return {v: (fn(v), fn(v) + 0.01, []) for v in points}


def two_pass(fn, top=None):
    g = retention.grid(top)
    run = lobes(fn, retention.coarse(g))
    fine = retention.refine_points(g, {v: min(a, b) for v, (a, b, _) in run.items()})
    return retention.retention({**run, **lobes(fn, fine)}), len(run) + len(fine)


def full(fn, top=None):
    return retention.retention(lobes(fn, retention.grid(top)))


def test_coarse_grid_is_every_tenth_grid_supply_plus_the_top():
    c = retention.coarse(retention.grid(0.65))
    assert c[0] == 0.02 and c[1] == 0.07 and c[-2] == 0.62 and c[-1] == 0.65
    assert retention.coarse(retention.grid())[-1] == 0.80


@pytest.mark.parametrize("crossing", [0.0212, 0.0725, 0.3, 0.4349, 0.4351, 0.47, 0.6201, 0.649])
def test_monotonic_snm_gives_the_full_grid_figure_with_few_supplies(crossing):
    fn = lambda v: 0.5 * (v - crossing)   # noqa: E731
    got, n = two_pass(fn, top=0.65)
    assert got == full(fn, top=0.65)
    assert n <= 14 + 4 * 9


def test_random_monotonic_curves_match_the_full_grid():
    rng = np.random.default_rng(1)
    for _ in range(300):
        v0, a, b = rng.uniform(0.03, 0.78), rng.uniform(0.05, 2), rng.uniform(0, 3)
        fn = lambda v: a * (v - v0) + b * (v - v0) ** 3   # noqa: E731  (increasing)
        assert two_pass(fn)[0] == full(fn), (v0, a, b)


def test_failing_coarse_supply_above_a_holding_one_sets_the_interval():
    # holds at 0.37 (coarse), fails only around 0.42 (a coarse supply): the figure is above 0.42
    fn = lambda v: -0.1 if 0.412 <= v <= 0.428 else v - 0.3   # noqa: E731
    assert full(fn) == 0.43
    assert two_pass(fn)[0] == 0.43


def test_dip_visible_at_50_mv_is_refined_and_its_failure_found():
    # the SNM falls from 0.47 V to 0.52 V (both hold) and dips below 0 between them: the coarse pass sees
    # the fall, the fine pass sweeps both intervals beside 0.52 V and finds the failing 5 mV supplies
    fn = lambda v: (v - 0.3) - 0.3 * math.exp(-((v - 0.505) / 0.015) ** 2)   # noqa: E731
    assert fn(0.47) > 0 and fn(0.52) > 0 and fn(0.52) < fn(0.47) and fn(0.505) < 0
    assert full(fn) > 0.505
    assert two_pass(fn)[0] == full(fn)


# twin_a at sf -40 C, Monte Carlo seed 4, full 5 mV grid (smaller lobe, V): holds at 0.32-0.325 V, fails at
# 0.33-0.335 V, holds from 0.34 V; the 50 mV supplies 0.32 and 0.37 V both hold and their SNM rises
SEED4 = dict(zip([round(0.2 + 0.005 * i, 3) for i in range(51)], [
    -0.0, -0.0, -0.0001, -0.0001, -0.0001, -0.0001, -0.0001, -0.0001, -0.0001, -0.0001, -0.0001, -0.0002,
    -0.0002, -0.0002, -0.0003, -0.0003, -0.0003, -0.0004, -0.0004, -0.0004, -0.0003, -0.0001, -0.0082,
    -0.0041, 0.0015, 0.0069, -0.0163, -0.015, 0.0184, 0.0218, 0.0029, 0.0072, 0.012, 0.0169, 0.0217, 0.0266,
    0.0315, 0.0362, 0.0408, 0.0453, 0.05, 0.0548, 0.0595, 0.0636, 0.0681, 0.0727, 0.0766, 0.081, 0.0851,
    0.089, 0.0932]))


def test_measured_failure_just_above_the_crossing_is_found():
    fn = lambda v: SEED4.get(round(v, 3), -0.0001 if v < 0.2 else 0.0932 + (v - 0.45))   # noqa: E731
    assert full(fn, top=0.65) == 0.34
    assert two_pass(fn, top=0.65)[0] == 0.34


def test_failure_hidden_between_rising_coarse_supplies_is_not_run_as_documented():
    # Not a guarantee, the documented limit: a failing island narrower than 50 mV above a coarse supply
    # whose SNM is >= SAFE_SNM and rising is not swept; the figure is the definition on the supplies run.
    fn = lambda v: -0.01 if abs(v - 0.495) < 1e-6 else v - 0.3   # noqa: E731
    assert full(fn) == 0.5
    assert two_pass(fn)[0] == 0.305


def test_top_failing_reads_inf_and_holding_at_the_bottom_is_an_error():
    assert two_pass(lambda v: -1.0, top=0.65)[0] == math.inf == full(lambda v: -1.0, top=0.65)
    fn = lambda v: v - 0.7   # noqa: E731  holds only above 0.65: top of a 0.65 V grid fails
    assert two_pass(fn, top=0.65)[0] == math.inf
    with pytest.raises(ValueError, match="bottom"):
        two_pass(lambda v: 1.0)


def test_real_deck_matches_the_full_grid_in_a_window_around_its_figure():
    """cell8t at sf -40 C (its worst corner, ~0.3 V): the two-pass figure, then every 5 mV supply from the coarse supply below it to
    100 mV above it in one deck: all of them hold from the figure up, and the supply 5 mV below fails."""
    coarse = retention.jobs(corner="sf", temp=-40, blocks=("cell8t",))
    vr = retention.reduce(runner.run(coarse))[0].value
    assert 0.1 < vr < 0.6   # inside the grid, away from its bottom
    g = retention.grid()
    lo = max(c for c in retention.coarse(g) if c < vr)
    win = [v for v in g if lo <= v <= vr + 0.1 + 1e-9]
    job = hold_snm.jobs(corner="sf", temp=-40, blocks=("cell8t",), bench="retention_window", vdds=win,
                        points=80)[0]
    snm = {v: min(q0, q1) for v, (q0, q1, _) in hold_snm.snm(runner.run_one(job).job, None).items()}
    assert all(snm[v] > 0 for v in win if v >= vr), snm
    assert snm[round(vr - retention.STEP, 3)] <= 0, snm
