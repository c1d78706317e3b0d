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


# ---- run folders: one per deck, never shared; one process per build folder ----

def test_a_clean_and_a_faulty_job_of_one_bench_and_corner_run_side_by_side_in_two_folders():
    from latchmargin import faults
    from latchmargin.benches import write_trip
    kw = dict(corner="tt", temp=27, blocks=("cell8t",))
    clean = write_trip.jobs(**kw)[0]
    bad = write_trip.jobs(sizes=faults._sizes(faults.WRITE_ACCESS_SHRUNK), **kw)[0]
    rc, rb = runner.run([clean, bad])
    assert rc.workdir != rb.workdir and rc.workdir.parent == rb.workdir.parent
    assert (rc.workdir / "deck.spice").read_text() != (rb.workdir / "deck.spice").read_text()
    # the shrunk access device writes later: each folder holds its own run's figures
    assert write_trip.reduce([rc])[0].value > write_trip.reduce([rb])[0].value


def test_the_folder_name_changes_with_everything_that_changes_the_deck():
    base = runner.Job("b", "t.j2", {"netlist": "schematic", "sizes": {"acc": {"w": 0.84}}})
    variants = [
        runner.Job("b", "t.j2", {"netlist": "extracted", "sizes": {"acc": {"w": 0.84}}}),   # netlist kind
        runner.Job("b", "t.j2", {"netlist": "schematic", "sizes": {"acc": {"w": 0.85}}}),   # sizes
        runner.Job("b", "t.j2", {"netlist": "schematic", "sizes": {"acc": {"w": 0.84}}, "faults": {"x": 1}}),
        runner.Job("b", "u.j2", {"netlist": "schematic", "sizes": {"acc": {"w": 0.84}}}),   # template
        runner.Job("b", "t.j2", base.params, corner="ss"), runner.Job("b", "t.j2", base.params, temp=125),
        runner.Job("b", "t.j2", base.params, vdd=1.2), runner.Job("b", "t.j2", base.params, samples=[1, 2]),
        runner.Job("b", "t.j2", base.params, spiceinit="set x\n"),
    ]
    names = [base.name] + [v.name for v in variants]
    assert len(set(names)) == len(names), names
    assert "_extracted_" in variants[0].name
    # the same deck in another process gets the same name (sample k re-runs alone in its own folder)
    again = runner.Job("b", "t.j2", {"sizes": {"acc": {"w": 0.84}}, "netlist": "schematic"})
    assert again.name == base.name


def test_two_jobs_of_one_run_with_one_folder_stop_before_any_runs():
    job = runner.Job("rc", "rc_step.spice.j2", expect=["t50"], tag="twice")
    with pytest.raises(runner.SimError, match="share the run folder"):
        runner.run([job, runner.Job(**job.__dict__)])
    assert not job.workdir.exists()


def test_a_second_process_on_the_same_build_folder_stops_at_once_naming_it():
    import os
    import subprocess
    import sys
    from latchmargin import BUILD, ROOT
    env = {k: v for k, v in os.environ.items() if k != "LM_BUILD_HELD"}   # not a child of this run
    p = subprocess.run([sys.executable, "-c", "from latchmargin import claim_build; claim_build()"],
                       cwd=ROOT, env={**env, "LM_BUILD": str(BUILD)}, capture_output=True, text=True,
                       stdin=subprocess.DEVNULL)
    assert p.returncode != 0 and "BuildBusy" in p.stderr and str(BUILD) in p.stderr, p.stderr
    # a step of the command line says the same and exits 2, before it writes anything
    p = subprocess.run([sys.executable, "-m", "latchmargin", "hand"], cwd=ROOT,
                       env={**env, "LM_BUILD": str(BUILD)}, capture_output=True, text=True,
                       stdin=subprocess.DEVNULL)
    assert p.returncode == 2 and f"{BUILD} is in use by process {os.getpid()}" in p.stderr, p.stderr
    # a child of this run (LM_BUILD_HELD inherited) and another build folder go on
    p = subprocess.run([sys.executable, "-c", "from latchmargin import claim_build; claim_build()"],
                       cwd=ROOT, env={**os.environ, "LM_BUILD": str(BUILD)}, stdin=subprocess.DEVNULL)
    assert p.returncode == 0


def test_threads_of_one_process_claim_its_build_folder_together(tmp_path):
    """The runner's worker threads claim the build folder at once (a script that runs jobs without the
    command line): one process, one lock, none of its threads refused."""
    import os
    import subprocess
    import sys
    from latchmargin import ROOT
    env = {k: v for k, v in os.environ.items() if k != "LM_BUILD_HELD"}
    code = ("import threading\n"
            "from latchmargin import claim_build\n"
            "start, errors = threading.Barrier(32), []\n"
            "def claim():\n"
            "    start.wait()\n"
            "    try:\n"
            "        claim_build()\n"
            "    except Exception as e:\n"
            "        errors.append(e)\n"
            "ts = [threading.Thread(target=claim) for _ in range(32)]\n"
            "[t.start() for t in ts]\n"
            "[t.join() for t in ts]\n"
            "assert not errors, errors[:2]\n")
    p = subprocess.run([sys.executable, "-c", code], cwd=ROOT, env={**env, "LM_BUILD": str(tmp_path / "b")},
                       capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert p.returncode == 0, p.stderr
