"""Tests write under build/test (LM_BUILD, LM_REPORTS), never into the committed reports/ or views/; each
session starts from an empty results folder, so the check, the unmet list and every test read only what
this run made. The outcome of every test goes to build/test/results/pytest_outcomes.json, for the unmet
list (`latchmargin unmet`, printed by `make test` after pytest, pass or fail)."""
import json
import os
import shutil
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
os.environ.setdefault("LM_BUILD", str(ROOT / "build" / "test"))
os.environ.setdefault("LM_REPORTS", str(Path(os.environ["LM_BUILD"]) / "reports"))

import pytest  # noqa: E402

from latchmargin import BUILD, REPORTS, claim_build, runner, unmet  # noqa: E402

if REPORTS == ROOT / "reports" or BUILD == ROOT / "build":
    raise pytest.UsageError(f"tests must not write the sign-off's folders: LM_BUILD={BUILD}, LM_REPORTS={REPORTS}")

CASES = Path(__file__).parent / "cases"
runner.add_template_dir(CASES)
_outcomes: dict = {}


def pytest_sessionstart(session):
    claim_build()   # a second make test on the same build/test stops here instead of emptying this one's results
    for d in [*BUILD.glob("results*"), REPORTS]:
        shutil.rmtree(d, ignore_errors=True)


def pytest_runtest_logreport(report):
    if report.when == "call" or report.outcome != "passed":
        if _outcomes.get(report.nodeid, "passed") == "passed":
            _outcomes[report.nodeid] = report.outcome if report.when == "call" else f"{report.outcome} in {report.when}"


def pytest_terminal_summary(terminalreporter):
    from latchmargin import ci
    if ci.LAST:     # the short sign-off's stages, each with its verdict and time (pytest hides their log)
        terminalreporter.write_line("short sign-off stages: " + "; ".join(
            f"{n} {'ok' if ok else 'FAILED'} {t:.0f} s" + (f" ({err})" if err else "")
            for n, (ok, t, err) in ci.LAST.items()))


def pytest_sessionfinish(session):
    p = unmet.outcomes_path()
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(json.dumps(_outcomes, indent=0, sort_keys=True))


@pytest.fixture
def cases():
    return CASES


@pytest.fixture(scope="session")
def pattern_runs():
    """The transistor-level pattern test of the 4x4 block at tt 27 C, clean and with file A's read-access
    gate at row 1, bit 2 opened, simulated once per session (tests/test_pattern.py and the Verilog model's
    comparison read the same run)."""
    from latchmargin.benches import pattern
    clean = pattern.jobs(*pattern.CI_POINT)[0]
    fault = pattern.jobs(*pattern.CI_POINT, faults={"read_gate_open": (1, 2, "A")}, tag="read_gate_open_")[0]
    return dict(zip(("clean", "fault"), runner.run([clean, fault])))
