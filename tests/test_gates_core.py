"""Every gate of the kit's core at its edge: a value just inside the limit passes and one just past fails,
for each side and kind (spec rows min and max, functional figures, the Monte Carlo count, the corner sweep,
the check and its completeness, the hand analysis, planted-fault verdicts, the unmet list, CI stage
verdicts, the runner's parse). Synthetic inputs only: no tool runs here (the tool gates are at their edges
in tests/test_gates_layout.py, tests/test_gates_views.py and tests/test_gates_benches.py)."""
import math
from pathlib import Path

import pytest

from latchmargin import cell10t, ci, corners, faults, hand, lowvdd, montecarlo, report, results, runner, spec, unmet
from latchmargin.results import Figure, Measured

SPEC_FILES = [spec.SPEC_FILE, spec.SPEC_1V2, Path(spec.SPEC_FILE).parent / "cell10t.yaml",
              Path(spec.SPEC_FILE).parent / "cell6t_p3.yaml"]
# one least count of each unit: the finest step a bench reports a figure in (write trip resolves 1.8 mV,
# timing 1 ps, leakage 1 pA, area 0.01 um2, a count 1)
LEAST = {"V": 1e-3, "s": 1e-12, "A": 1e-12, "um2": 0.01, "count": 1}
ROWS = spec.load()


def _rows():
    for path in SPEC_FILES:
        for name, r in spec.load(path).items():
            yield pytest.param(r, id=f"{Path(path).stem}:{name}")


# ---- spec rows: every row of every spec file, both senses -----------------------------------------------

@pytest.mark.parametrize("row", list(_rows()))
def test_every_spec_row_at_its_limit_and_one_least_count_either_side(row):
    step = LEAST[row.unit]
    inside, past = (row.limit + step, row.limit - step) if row.sense == "min" else (row.limit - step, row.limit + step)
    assert row.passes(row.limit), "a figure exactly on the limit meets it (>= / <=)"
    assert row.passes(inside)
    assert not row.passes(past)
    assert not row.passes(math.nan)
    # the far side of each sense: +inf is no delay at all (fails a max row), -inf no margin (fails a min row)
    assert row.passes(math.inf) == (row.sense == "min") and row.passes(-math.inf) == (row.sense == "max")


def test_a_spec_row_whose_sense_is_neither_min_nor_max_is_an_error(tmp_path):
    text = Path(spec.SPEC_FILE).read_text().replace("sense: min", "sense: Min", 1)
    (tmp_path / "twin_rf.yaml").write_text(text)
    with pytest.raises(ValueError, match="sense 'Min' is neither min nor max"):
        spec.load(tmp_path / "twin_rf.yaml")


# ---- functional figures (one rule for every step) -------------------------------------------------------

@pytest.mark.parametrize("figure, good, bad", [
    ("half_select_snm", 1e-6, 0.0),       # strictly above 0: 0 is the flip point
    ("half_select_snm", 1e-6, -1e-6),
    ("write_ok", 1.0, 0.0), ("write_ok", 1.0, 0.999), ("write_ok", 1.0, 2.0),
    ("a_unchanged", 1.0, 0.0), ("colmate_retained", 1.0, 0.0), ("fault_caught", 1.0, 0.0),
    ("readback_errors", 0.0, 1.0), ("pattern_errors", 0.0, 1.0), ("drc_magic_errors", 0.0, 1.0),
    ("layout_view_errors", 0.0, 1.0),
])
def test_functional_figure_edges(figure, good, bad):
    assert not results.functional_fails(figure, good)
    assert results.functional_fails(figure, bad)
    assert results.functional_fails(figure, math.nan)


def test_a_figure_with_no_row_and_no_functional_rule_is_information_only():
    assert not results.functional_fails("vvdd_min", -5.0) and not results.functional_fails("snm_q0", math.nan)


def test_the_10t_and_6t_judge_functional_figures_by_the_same_rule():
    from latchmargin import cell6t
    ok = [Figure("col10t", "colmate_retained", "tt", 27, 1.0, "bool")]
    assert cell10t.works(ok) and not cell10t.works([Figure("col10t", "colmate_retained", "tt", 27, 0.0, "bool")])
    assert cell6t.works([Figure("col6t", "read1_ok", "tt", 27, 1.0, "bool")])
    assert not cell6t.works([Figure("col6t", "read1_ok", "tt", 27, 0.0, "bool")])
    assert not cell6t.works([]) and not cell10t.works([])     # nothing measured is not "works"


# ---- where a row applies: its corners and temperatures, just inside and just outside -------------------

def test_a_row_judges_a_figure_only_at_its_corners_unless_every_corner_is_asked():
    ra = ROWS["read_access"]            # ss 125 C only
    slow = ra.limit + LEAST["s"]
    assert results.fails(Measured("col16", "read_access", "s", slow, corner="ss", temp_c=125), ROWS)
    assert not results.fails(Measured("col16", "read_access", "s", slow, corner="ss", temp_c=27), ROWS)
    assert not results.fails(Measured("col16", "read_access", "s", slow, corner="tt", temp_c=125), ROWS)
    # a Monte Carlo sample is judged wherever it ran
    assert results.fails(Measured("col16", "read_access", "s", slow, corner="tt", temp_c=27), ROWS, everywhere=True)
    assert not results.fails(Measured("col16", "read_access", "s", ra.limit, corner="ss", temp_c=125), ROWS)


@pytest.mark.parametrize("figure, corner, temp, value, verdict", [
    ("read_access", "ss", 125, 2.0e-9, "PASS"), ("read_access", "ss", 125, 2.001e-9, "FAIL"),
    ("read_access", "ss", 27, 2.001e-9, "info-miss"), ("read_access", "tt", 27, 1.0e-9, "info"),
    ("mc_margin_failures", "mc", 27, 0, "PASS"), ("mc_margin_failures", "mc", 27, 1, "FAIL"),
    ("mc_margin_failures", "mc", -40, 1, "FAIL"),          # a Monte Carlo count applies at any temperature
    ("area_8t", "layout", 27, 9.0, "PASS"), ("area_8t", "layout", 27, 9.01, "FAIL"),
    ("area_twin", "layout", 27, 19.99, "PASS"), ("area_twin", "layout", 27, 20.01, "FAIL"),
    ("cell_leakage", "tt", 27, 100e-12, "PASS"), ("cell_leakage", "tt", 27, 101e-12, "FAIL"),
    ("hold_snm", "sf", -40, 0.400, "PASS"), ("hold_snm", "sf", -40, 0.399, "FAIL"),
    ("transfer_time", "ss", 27, 2.001e-9, "FAIL"),          # "at ss": every temperature
    ("snm_q0", "tt", 27, -1.0, "info"),                    # no row: information
])
def test_a_results_row_verdict_at_the_edge(figure, corner, temp, value, verdict):
    assert results._row(Figure("cell8t", figure, corner, temp, value, "x"), ROWS)["pass"] == verdict


# ---- the check: one FAIL, one MISSING, one corner short (complete) --------------------------------------

def _passing():
    return [Figure("cell8t", n, r.corners[0], r.temps[0], r.limit, r.unit) for n, r in ROWS.items()]


def test_check_passes_with_every_row_exactly_on_its_limit_and_fails_one_least_count_past(tmp_path):
    results.write("all", _passing(), folder=tmp_path)
    assert results.check(tmp_path, out=lambda *_: None)
    r = ROWS["write_trip"]
    results.write("one", [Figure("twin_a", "write_trip", "fs", 125, r.limit - LEAST["V"], "V")], folder=tmp_path)
    lines = []
    assert not results.check(tmp_path, out=lines.append)
    assert sum(" FAIL" in ln and "write_trip" in ln for ln in lines) == 1


def test_check_complete_fails_on_one_corner_short_and_passes_with_all(tmp_path):
    figs = [Figure("cell8t", n, c, t, r.limit, r.unit) for n, r in ROWS.items() for c in r.corners for t in r.temps]
    results.write("all", figs, folder=tmp_path)
    assert results.check(tmp_path, out=lambda *_: None, complete=True)
    short = [f for f in figs if not (f.figure == "hold_snm" and f.corner == "fs" and f.temp_c == 125)]
    results.write("all", short, folder=tmp_path)
    lines = []
    assert results.check(tmp_path, out=lines.append)                 # not complete: one corner is enough
    assert not results.check(tmp_path, out=(lines := []).append, complete=True)
    assert [ln for ln in lines if ln.startswith("MISSING")] == ["MISSING  hold_snm at fs 125 C  FAIL"]


def test_check_fails_on_a_row_measured_only_outside_its_corners(tmp_path):
    figs = [f for f in _passing() if f.figure != "read_access"]
    figs.append(Figure("col16", "read_access", "ss", 27, 1e-9, "s"))     # one temperature away from ss 125
    results.write("all", figs, folder=tmp_path)
    lines = []
    assert not results.check(tmp_path, out=lines.append)
    assert any(ln.startswith("MISSING  read_access") for ln in lines)


# ---- Monte Carlo: a sample on the limit, one past, a NaN, a sample short --------------------------------

def _samples(values, figure="write_trip", unit="V", corner="fs", temp=125):
    return [Measured("cell8t", figure, unit, v, k, corner, temp) for k, v in enumerate(values, 1)]


def test_a_monte_carlo_sample_exactly_on_the_limit_is_no_failure_and_one_past_is_one():
    lim = ROWS["write_trip"].limit
    (s,) = montecarlo.statistics(_samples([0.5] * 39 + [lim]), ROWS)
    assert s["failures"] == 0 and s["worst"] == lim and s["worst_seed"] == 40
    (s,) = montecarlo.statistics(_samples([0.5] * 39 + [lim - LEAST["V"]]), ROWS)
    assert s["failures"] == 1 and s["worst_seed"] == 40
    (s,) = montecarlo.statistics(_samples([0.5] * 39 + [math.nan]), ROWS)
    assert s["failures"] == 1 and math.isnan(s["worst"])           # no figure is the worst sample, a failure
    # the max sense: a late sample is the worst
    ra = ROWS["read_access"].limit
    (s,) = montecarlo.statistics(_samples([1e-9, ra + LEAST["s"]], "read_access", "s", "tt", 27), ROWS)
    assert s["failures"] == 1 and s["worst"] == ra + LEAST["s"]


def test_the_monte_carlo_verdict_is_the_spec_count_row_and_every_sample():
    n = 40
    good = montecarlo.statistics(_samples([0.5] * n), ROWS)
    assert montecarlo.verdict(good, n, ROWS) == (True, 0, [])
    one = montecarlo.statistics(_samples([0.5] * (n - 1) + [0.1]), ROWS)
    assert montecarlo.verdict(one, n, ROWS)[:2] == (False, 1)
    short = montecarlo.statistics(_samples([0.5] * (n - 1)), ROWS)
    ok, failures, missing = montecarlo.verdict(short, n, ROWS)
    assert not ok and failures == 0 and missing == ["cell8t write_trip fs 125 C (39)"]
    assert montecarlo.verdict([], n, ROWS)[0] is False              # nothing ran is no pass
    # a functional figure per sample: one write that did not complete
    w = montecarlo.statistics(_samples([1.0] * (n - 1) + [0.0], "write_ok", "bool", "ss", 125), ROWS)
    assert montecarlo.verdict(w, n, ROWS)[:2] == (False, 1)


# ---- the corner sweep ----------------------------------------------------------------------------------

def test_the_corner_verdict_fails_on_one_figure_past_its_row_and_on_one_point_without_figures():
    pts = [("tt", 27), ("ss", 125)]
    ms = [Measured("col16", "read_access", "s", ROWS["read_access"].limit, None, "ss", 125),
          Measured("cell8t", "hold_snm", "V", 0.6, None, "tt", 27)]
    assert corners.verdict(ms, ROWS, pts, out=lambda *_: None)
    late = ms[:1] + [Measured("col16", "read_access", "s", 2.001e-9, None, "ss", 125)] + ms[1:]
    assert not corners.verdict(late, ROWS, pts, out=lambda *_: None)
    assert not corners.verdict(ms[:1], ROWS, pts, out=lambda *_: None)      # tt 27 ran nothing
    assert not corners.verdict([], ROWS, [], out=lambda *_: None)
    flip = ms + [Measured("cell8t", "half_select_snm", "V", 0.0, None, "tt", 27)]
    assert not corners.verdict(flip, ROWS, pts, out=lambda *_: None)


# ---- the hand analysis --------------------------------------------------------------------------------

def _divider(hand_v=(0.20, 0.15, 0.12), sim=(0.21, 0.16, 0.13), vm=0.8):
    return [{"ratio": i + 1, "hand": h, "sim": s, "vm": vm} for i, (h, s) in enumerate(zip(hand_v, sim))]


def test_hand_eq43_within_the_read_access_row_at_the_limit_and_one_ps_past():
    row = ROWS["read_access"]
    assert all(hand.verdict([0.3e-9, row.limit], _divider(), row).values())
    v = hand.verdict([0.3e-9, row.limit + 1e-12], _divider(), row)
    assert v == {**v, "eq. 4.3 within the read-access row": False}
    assert not hand.verdict([0.0], _divider(), row)["eq. 4.3 within the read-access row"]
    assert not hand.verdict([math.nan], _divider(), row)["eq. 4.3 within the read-access row"]
    assert not hand.verdict([], _divider(), row)["eq. 4.3 within the read-access row"]


@pytest.mark.parametrize("sim, hand_v, ok", [
    (0.20, 0.25, True), (0.20, 0.251, False), (0.20, 0.1501, True), (0.20, 0.149, False),   # 50 mV floor
    (0.60, 0.6899, True), (0.60, 0.691, False), (0.60, 0.5101, True), (0.60, 0.509, False),   # 15 % of 0.60
])
def test_hand_divider_tolerance_both_sides(sim, hand_v, ok):
    table = [{"ratio": 1, "hand": hand_v, "sim": sim, "vm": 0.9}]
    assert hand.verdict([1e-9], table, ROWS["read_access"])["divider hand vs sim within tolerance"] is ok


def test_hand_disturb_below_the_switching_point_and_strict_ordering():
    row = ROWS["read_access"]
    assert hand.verdict([1e-9], _divider(sim=(0.799, 0.5, 0.4), hand_v=(0.78, 0.5, 0.4)), row)[
        "disturb below the switching point"]
    assert not hand.verdict([1e-9], _divider(sim=(0.8, 0.5, 0.4), hand_v=(0.78, 0.5, 0.4)), row)[
        "disturb below the switching point"]
    flat = hand.verdict([1e-9], _divider(hand_v=(0.2, 0.15, 0.15)), row)
    assert flat["ordering (sim)"] and not flat["ordering (hand)"]


# ---- planted faults ----------------------------------------------------------------------------------

def test_a_spec_fault_counts_only_when_the_clean_design_passes_the_same_points():
    m = [Measured("cell8t", "write_trip", "V", 0.25, None, "fs", 125)]
    assert faults.caught_by_spec(m, [])
    assert not faults.caught_by_spec(m, m)          # the clean design also fails: proves nothing
    assert not faults.caught_by_spec([], [])        # the fault passed the check


def test_a_pattern_fault_is_caught_only_by_wrong_bits_at_its_address_alone():
    at = (0, "A", 1, 2, 1, 0.1)
    assert faults.caught_at([at], [], {("a", 1, 2)})
    assert not faults.caught_at([at, (3, "B", 0, 0, 0, 1.7)], [], {("a", 1, 2)})   # one more bit elsewhere
    assert not faults.caught_at([at], [(5, "A", 3, 3, 1, 0.2)], {("a", 1, 2)})      # clean reads one wrong
    assert not faults.caught_at([], [], {("a", 1, 2)})
    assert not faults.caught_at([(0, "A", 1, 3, 1, 0.1)], [], {("a", 1, 2)})         # one bit over


def test_the_faults_step_needs_every_fault_caught():
    f = lambda c: faults.Fault("cell8t", "x", "check", c, "")   # noqa: E731
    assert faults.verdict([f(True), f(True)]) and not faults.verdict([f(True), f(False)]) and not faults.verdict([])


# ---- the unmet list -----------------------------------------------------------------------------------

def test_a_brief_item_is_proven_only_by_tests_that_passed_figures_that_exist_and_faults_all_caught():
    assert unmet._tests_ok(["t.py::a"], {"t.py::a": "passed"}) == ""
    assert "failed" in unmet._tests_ok(["t.py::a"], {"t.py::a": "failed"})
    assert "did not run" in unmet._tests_ok(["t.py::a"], {"t.py::ab": "passed"})        # a prefix is not a match
    assert unmet._tests_ok(["t.py::a"], {"t.py::a[1]": "passed", "t.py::a[2]": "passed"}) == ""
    assert unmet._tests_ok(["t.py::a"], {"t.py::a[1]": "passed", "t.py::a[2]": "failed"}) != ""
    d = lambda v: {"block": "cell8t", "figure": "half_select_snm", "value": v}   # noqa: E731
    assert unmet._measured(["cell8t/half_select_snm"], [d("0.1")]) == ""
    for v in ("nan", "", "inf", "-inf"):
        assert unmet._measured(["cell8t/half_select_snm"], [d(v)]) != "", v
    item = {"text": "t", "faults": "all"}
    f = lambda v: {"block": "x", "value": v}   # noqa: E731
    assert unmet.proof_gap(item, {}, [], [f("1.0"), f("1")], {}) == ""
    assert unmet.proof_gap(item, {}, [], [f("1.0"), f("0.0")], {}) == "1 of 2 planted faults not caught"
    assert unmet.proof_gap(item, {}, [], [f("nan")], {}) != ""
    assert unmet.proof_gap(item, {}, [], [], {}) == "no planted fault ran in this run"


def test_ci_fails_on_one_unknown_miss_and_on_one_known_miss_that_passes():
    brief = {"known_misses": {"twin_rf.yaml:area_8t": "why"}}
    ok = {"twin_rf.yaml": {"area_8t": ("FAIL", ""), "hold_snm": ("PASS", "")}}
    assert unmet.unexpected(ok, brief) == []
    assert len(unmet.unexpected({"twin_rf.yaml": {"area_8t": ("FAIL", ""), "hold_snm": ("FAIL", "x")}}, brief)) == 1
    assert len(unmet.unexpected({"twin_rf.yaml": {"area_8t": ("FAIL", ""), "hold_snm": ("MISSING", "x")}}, brief)) == 1
    assert len(unmet.unexpected({"twin_rf.yaml": {"area_8t": ("PASS", ""), "hold_snm": ("PASS", "")}}, brief)) == 1


# ---- CI stage verdicts: True passes; False, None, a number, a list of figures or an exception fail ------

@pytest.mark.parametrize("got, ok", [(True, True), (False, False), (None, False), (1, False), (0, False),
                                     ([Figure("c", "f", "tt", 27, 1.0, "V")], False), ("ok", False)])
def test_a_ci_stage_passes_only_on_a_true_verdict(got, ok):
    out = ci.main(stages=[("s", lambda s: got)])
    assert out["s"][0] is ok and (ok or out["s"][2] or got is False)


def test_a_ci_stage_that_raises_fails_naming_the_error():
    def boom(s):
        raise RuntimeError("deck did not converge")
    assert ci.main(stages=[("s", boom)])["s"][::2] == (False, "RuntimeError: deck did not converge")


# ---- the sign-off summary and the 1.2 V worst corner -----------------------------------------------------

def test_the_summary_fails_a_row_with_one_failing_point_or_none_measured():
    d = lambda v, p: {"figure": "hold_snm", "value": v, "pass": p, "netlist": "schematic", "block": "cell8t",   # noqa: E731
                      "corner": "tt", "temp_c": "27", "samples": "1"}
    rows = {"hold_snm": ROWS["hold_snm"]}
    assert report.summary([d("0.4", "PASS")], rows)[0]["ok"]
    assert not report.summary([d("0.4", "PASS"), d("0.399", "FAIL")], rows)[0]["ok"]
    assert not report.summary([], rows)[0]["ok"]


def test_the_worst_corner_of_a_figure_takes_nan_as_worst_and_keeps_a_tie():
    assert lowvdd._worse(0.3, 0.299, "min") and not lowvdd._worse(0.3, 0.3, "min")
    assert lowvdd._worse(1e-9, 1.001e-9, "max") and not lowvdd._worse(1e-9, 0.999e-9, "max")
    assert lowvdd._worse(0.3, math.nan, "min") is False and lowvdd._worse(math.nan, 0.3, "min") is True


# ---- the runner: a broken run is never a number ----------------------------------------------------------

@pytest.mark.parametrize("message", ["doAnalyses: TRAN:  Timestep too small", "DC solution failed",
                                     "Error: unknown subckt: x1", "simulation(s) aborted", "singular matrix",
                                     "Error on line 3", "no simulations run", "Could not find include file"])
def test_any_fatal_ngspice_message_fails_even_with_exit_code_0(message):
    why, sample = runner.failure(f"LM_SAMPLE 3\nLM a=1\nLM_SAMPLE 4\n{message}\n", 0)
    assert why and sample == 4
    assert runner.failure("LM_SAMPLE 3\nLM a=1\n", 0) == ("", None)
    assert runner.failure("LM a=1\n", 1)[0] == "exit code 1"


def test_parse_edges_every_sample_and_every_figure():
    job = runner.Job("b", "x.j2", samples=[1, 2], expect=["a"])
    log = Path("log")
    assert runner.parse(job, "LM_SAMPLE 1\nLM a=1\nLM_SAMPLE 2\nLM a=2e-3\n", log)[2]["a"] == 2e-3
    with pytest.raises(runner.SimError, match="sample 2: sample never ran"):
        runner.parse(job, "LM_SAMPLE 1\nLM a=1\n", log)
    with pytest.raises(runner.SimError, match="missing figure"):
        runner.parse(job, "LM_SAMPLE 1\nLM a=1\nLM_SAMPLE 2\nLM a=\n", log)     # printed but empty: NaN
    with pytest.raises(runner.SimError, match="outside a sample"):
        runner.parse(job, "LM a=1\nLM_SAMPLE 1\nLM a=1\nLM_SAMPLE 2\nLM a=1\n", log)
    nominal = runner.Job("b", "x.j2", expect=["a"])
    with pytest.raises(runner.SimError, match="missing figure"):
        runner.parse(nominal, "LM b=1\n", log)


def test_memory_slots_at_the_edge(monkeypatch):
    monkeypatch.setattr(runner, "workers", lambda: 8)
    job = runner.Job("liberty", "x.j2", mem_gb=2.0)
    monkeypatch.setattr(runner, "available_gb", lambda: 10.0)      # 0.8 x 10 = 8 GB: exactly 4 jobs
    assert runner.slots([job]) == 4
    monkeypatch.setattr(runner, "available_gb", lambda: 9.99)      # a little less: 3
    assert runner.slots([job]) == 3
