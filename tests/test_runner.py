"""The runner must never turn a broken simulation into a number."""
import math

import pytest

from latchmargin import runner


def test_nonconverging_deck_is_an_error_naming_bench_corner_and_log():
    job = runner.Job("nonconv", "nonconverging.spice.j2", corner="ss", temp=125, expect=["x"])
    with pytest.raises(runner.SimError) as e:
        runner.run_one(job)
    msg = str(e.value)
    assert "nonconv" in msg and "ss" in msg and "125" in msg and "ngspice.log" in msg


def test_missing_measure_raises():
    job = runner.Job("rc", "rc_step.spice.j2", expect=["t50", "t200"])
    with pytest.raises(runner.SimError, match="missing figure.*t200"):
        runner.run_one(job)


def test_present_measure_is_parsed_as_a_number():
    r = runner.run_one(runner.Job("rc", "rc_step.spice.j2", expect=["t50"], tag="ok"))
    t50 = r.nominal["t50"] - 1e-9
    # RC = 1 ns: 50% at ln2 * RC after the step
    assert math.isclose(t50, math.log(2) * 1e-9, rel_tol=0.05)
    assert math.isnan(r.nominal["t200"])


def test_cell_leakage_smoke_monte_carlo_batches_keep_seed_per_sample():
    """Sample k gives the same figure whether it runs in a batch or alone."""
    both = runner.run_one(runner.Job("leak", "leak_smoke.spice.j2", samples=[3, 4], expect=["idd"]))
    alone = runner.run_one(runner.Job("leak", "leak_smoke.spice.j2", samples=[4], expect=["idd"],
                                      tag="alone"))
    assert both.measures[4]["idd"] == alone.measures[4]["idd"]
    assert both.measures[3]["idd"] != both.measures[4]["idd"]


def test_parallel_jobs_are_limited_by_memory(monkeypatch):
    # 8 CPUs, 24 GB free: eight cell benches run at once, but 3.5 GB block transients only five
    monkeypatch.setattr(runner, "workers", lambda: 8)
    monkeypatch.setattr(runner, "available_gb", lambda: 24.0)
    cell = runner.Job("hold_snm", "x.j2")
    block = runner.Job("liberty", "x.j2", mem_gb=3.5)
    assert runner.slots([cell] * 8) == 8
    assert runner.slots([cell, block]) == 5
    monkeypatch.setattr(runner, "available_gb", lambda: 2.0)
    assert runner.slots([block]) == 1   # never zero: one job still runs
    from latchmargin.benches import pattern
    assert pattern.mem_gb(16, 8) > 2.9 > pattern.mem_gb(4, 4)   # the 16x8 deck's measured peak
