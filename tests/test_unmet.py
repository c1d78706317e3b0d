"""The unmet list (latchmargin/unmet.py, spec/brief.yaml): what it lists, what fails CI, and make release.
Synthetic results in a folder of the test's own; the brief's real checklist and known misses."""
import csv
import os
import subprocess

import pytest
import yaml

from latchmargin import ROOT, results, spec, unmet

BLOCK = {"twin_rf.yaml": "cell8t", "twin_rf_1v2.yaml": "cell8t", "cell10t.yaml": "cell10t",
         "cell6t_p3.yaml": "cell6t_p3"}
CSV = {"twin_rf.yaml": "all", "twin_rf_1v2.yaml": "all", "cell10t.yaml": "cell10t", "cell6t_p3.yaml": "cell6t_p3"}


def passing(r):
    return r.limit * (1.5 if r.sense == "min" else 0.5)


def failing(r):
    return r.limit * (0.5 if r.sense == "min" else 1.5) if r.limit else 1.0


@pytest.fixture
def build(tmp_path, monkeypatch):
    """Results under tmp_path: write(values) puts one figure per row of every spec file, each passing
    unless values names it ({'twin_rf.yaml:hold_snm': value} or None to leave the row out)."""
    monkeypatch.setattr(results, "BUILD", tmp_path)
    monkeypatch.setattr(results, "RESULTS", tmp_path / "results")

    def write(values=None):
        values = values or {}
        for path in unmet.SPEC_FILES:
            rows = spec.load(path)
            figs = []
            for name, r in rows.items():
                v = values.get(f"{path.name}:{name}", passing(r))
                if v is not None:
                    figs.append(results.Figure(BLOCK[path.name], name, r.corners[0], r.temps[0], v, r.unit,
                                               vdd=spec.vdd(path)))
            results.write(CSV[path.name], figs, rows, results.folder_for(spec.vdd(path)))
    return write


def known_fail():
    """Every known miss of spec/brief.yaml failing, as it does today."""
    out = {}
    for key in unmet.read_brief()["known_misses"]:
        f, row = key.split(":")
        out[key] = failing(spec.load(ROOT / "spec" / f)[row])
    return out


def test_the_known_misses_failing_is_no_surprise(build):
    build(known_fail())
    lines, status, brief = unmet.collect(outcomes={})
    assert unmet.unexpected(status, brief) == []
    listed = [ln for ln in lines if ln.kind == "row"]
    assert {ln.key for ln in listed} == set(brief["known_misses"])
    assert all("FAIL" in ln.text and "[known:" in ln.text for ln in listed)


def test_a_failing_row_that_is_not_a_known_miss_fails_ci(build):
    r = spec.load()["hold_snm"]
    build({**known_fail(), "twin_rf.yaml:hold_snm": r.limit - 0.001})     # 1 mV under the limit
    lines, status, brief = unmet.collect(outcomes={})
    bad = unmet.unexpected(status, brief)
    assert len(bad) == 1 and bad[0].startswith("twin_rf.yaml:hold_snm FAIL: 399 mV"), bad
    line = next(ln for ln in lines if ln.key == "twin_rf.yaml:hold_snm")
    assert "limit >= 400 mV, brief 400 mV" in line.text and "tt" in line.text


def test_a_missing_row_is_listed_and_fails_ci(build):
    build({**known_fail(), "cell6t_p3.yaml:cell_leakage": None})
    lines, status, brief = unmet.collect(outcomes={})
    line = next(ln for ln in lines if ln.key == "cell6t_p3.yaml:cell_leakage")
    assert line.text.startswith("MISSING")
    assert any(b.startswith("cell6t_p3.yaml:cell_leakage MISSING") for b in unmet.unexpected(status, brief))


def test_a_row_outside_its_corners_is_missing(build):
    build(known_fail())
    rows = spec.load()
    # read access measured only at tt 27 C: the row applies at ss 125 C alone
    results.write("all", [results.Figure("col16", "read_access", "tt", 27, 1e-10, "s")], rows)
    _, status, _ = unmet.collect(outcomes={})
    assert status["twin_rf.yaml"]["read_access"][0] == "MISSING"


def test_a_known_miss_that_now_passes_fails_ci(build):
    fails = known_fail()
    del fails["cell10t.yaml:area_10t"]         # the 10T meets its area: the known list must say so
    build(fails)
    _, status, brief = unmet.collect(outcomes={})
    assert unmet.unexpected(status, brief) == [
        "cell10t.yaml:area_10t now passes: delete it from known_misses in spec/brief.yaml"]


def test_a_stale_verdict_in_a_csv_is_rejudged(build):
    build(known_fail())
    p = results.RESULTS / "all.csv"
    with p.open() as fh:
        data = list(csv.DictReader(fh))
    for d in data:    # as if written under an older limit: a figure that fails today's row, marked PASS
        if d["figure"] == "hold_snm":
            d.update(value="0.35", limit="0.3", **{"pass": "PASS"})
    with p.open("w", newline="") as fh:
        w = csv.DictWriter(fh, results.COLUMNS)
        w.writeheader()
        w.writerows(data)
    _, status, _ = unmet.collect(outcomes={})
    assert status["twin_rf.yaml"]["hold_snm"][0] == "FAIL"


def brief_with(tmp_path, items, known=None):
    p = tmp_path / "brief.yaml"
    p.write_text(yaml.safe_dump({"known_misses": known or {}, "items": items}))
    return p


def test_brief_items_are_listed_unless_every_proof_holds(build, tmp_path):
    build({**known_fail(), "twin_rf.yaml:area_twin": 21.0})
    results.write("faults", [results.Figure("cell8t: short", "fault_caught", "fault", 27, 1.0, "bool")])
    items = {
        "proven": {"text": "t", "tests": ["tests/test_a.py::test_x"], "rows": ["twin_rf.yaml:hold_snm"],
                   "measured": ["cell8t/hold_snm"], "faults": "all"},
        "unbuilt": {"text": "t", "unbuilt": "not yet (issue 99)"},
        "no_proof": {"text": "t"},
        "test_failed": {"text": "t", "tests": ["tests/test_a.py::test_y"]},
        "test_not_run": {"text": "t", "tests": ["tests/test_a.py::test_z"]},
        "row_known_miss": {"text": "t", "rows": ["twin_rf.yaml:area_twin"]},   # failed by the build below
        "rows_star": {"text": "t", "rows": ["cell10t.yaml:*"]},
        "not_measured": {"text": "t", "measured": ["col16/write_time"]},
    }
    outcomes = {"tests/test_a.py::test_x[1]": "passed", "tests/test_a.py::test_x[2]": "passed",
                "tests/test_a.py::test_y": "failed"}
    lines, _, _ = unmet.collect(outcomes=outcomes, brief_path=brief_with(tmp_path, items))
    got = {ln.key: ln.text for ln in lines if ln.kind == "brief"}
    assert set(got) == set(items) - {"proven"}, got
    assert "issue 99" in got["unbuilt"] and "names no proof" in got["no_proof"]
    assert "failed" in got["test_failed"] and "did not run" in got["test_not_run"]
    assert "area_twin FAIL" in got["row_known_miss"] and "area_10t FAIL" in got["rows_star"]


def test_a_fault_not_caught_is_listed(build, tmp_path):
    build(known_fail())
    results.write("faults", [results.Figure("cell8t: short", "fault_caught", "fault", 27, 1.0, "bool"),
                             results.Figure("row8: transfer min width", "fault_caught", "fault", 27, 0.0, "bool")])
    items = {"faults": {"text": "t", "faults": "all"}}
    lines, _, _ = unmet.collect(outcomes={}, brief_path=brief_with(tmp_path, items))
    assert [(ln.kind, ln.key) for ln in lines if ln.kind != "row"] == [
        ("fault", "row8: transfer min width"), ("brief", "faults")]


def test_empty_only_when_all_is_met_and_built(build, tmp_path):
    build()
    items = {"a": {"text": "t", "rows": ["twin_rf.yaml:*", "cell6t_p3.yaml:*"]}}
    lines, status, brief = unmet.collect(outcomes={}, brief_path=brief_with(tmp_path, items))
    assert lines == [] and unmet.unexpected(status, brief) == []


def test_a_known_miss_naming_no_row_is_an_error(tmp_path):
    with pytest.raises(ValueError, match="nosuchrow"):
        unmet.read_brief(brief_with(tmp_path, {}, {"twin_rf.yaml:nosuchrow": "x"}))


def test_the_real_brief_names_existing_tests_and_rows():
    """Every test a brief item names exists (file, and function if named); every row exists."""
    brief = unmet.read_brief()
    for key, item in brief["items"].items():
        for t in item.get("tests", []):
            path, _, fn = t.partition("::")
            assert (ROOT / path).exists(), (key, t)
            assert not fn or f"def {fn}(" in (ROOT / path).read_text(), (key, t)
        for ref in item.get("rows", []):
            f, row = ref.split(":")
            assert row == "*" or row in spec.load(ROOT / "spec" / f), (key, ref)


def test_make_release_refuses_while_the_list_holds_a_line(tmp_path):
    """make release after a test run whose unmet list is not empty (here: no results at all, so every row
    is missing): non-zero exit, no tag."""
    env = {k: v for k, v in os.environ.items() if k not in ("LM_BUILD", "LM_REPORTS", "MAKEFLAGS", "MAKELEVEL")}
    tags = lambda: subprocess.run(["git", "tag", "--list"], cwd=ROOT, capture_output=True, text=True,
                                  stdin=subprocess.DEVNULL).stdout  # noqa: E731
    before = tags()
    p = subprocess.run(["make", "-o", "test", "release", f"TEST_BUILD={tmp_path}"], cwd=ROOT, env=env,
                       capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert p.returncode != 0, p.stdout + p.stderr
    assert "== unmet list:" in p.stdout and "MISSING" in p.stdout and "git tag" not in p.stdout, p.stdout
    assert tags() == before
