"""The short sign-off on every landing (latchmargin.ci): each stage's own verdict, then what it measured.
Runs once (module fixture) into this session's build/test; each test asserts one part of the verdict."""
import pytest

from latchmargin import REPORTS, ci, montecarlo, results, spec, unmet


@pytest.fixture(scope="module")
def signoff():
    stages = ci.main()
    lines = []
    results.check(out=lines.append)
    print("\n".join(lines))
    return {"stages": stages, "rows": results.read_all(), "check": lines}


@pytest.mark.parametrize("stage", [name for name, _ in ci.STAGES])
def test_stage_passed(signoff, stage):
    ci.assert_stage(signoff["stages"], stage)


ELECTRICAL = ["hold_snm", "write_trip", "read_access", "transfer_time", "retention_voltage", "cell_leakage",
              "mc_margin_failures"]


@pytest.mark.parametrize("row", ELECTRICAL)
def test_electrical_spec_row_measured_and_passing(signoff, row):
    _, data = results.judged(spec.SPEC_FILE)
    got = [d for d in data if d["figure"] == row and d["pass"] in ("PASS", "FAIL")]
    assert got, f"{row}: no measurement at a corner where it applies"
    bad = [d for d in got if d["pass"] == "FAIL"]
    assert not bad, f"{row} fails: " + "; ".join(f"{d['block']} {d['corner']} {d['temp_c']} {d['value']}"
                                                 for d in bad)


def test_monte_carlo_ran_40_samples_with_zero_failures(signoff):
    mc = [d for d in signoff["rows"] if d["figure"] == "mc_margin_failures"]
    assert len(mc) == 1 and int(mc[0]["samples"]) == 40 and float(mc[0]["value"]) == 0, mc


MC_FIGURE = {"hold_snm": "hold_snm", "half_select": "half_select_snm", "write_trip": "write_trip",
             "retention": "retention_voltage", "read_access": "read_access", "transfer": "transfer_time",
             "write_time": "write_ok"}


def test_monte_carlo_ran_exactly_the_ci_plan_points_and_says_so(signoff):
    for bench, points, _ in montecarlo.CI_PLAN:
        ran = {(d["corner"], float(d["temp_c"])) for d in signoff["rows"]
               if d["figure"] == MC_FIGURE[bench] and int(d["samples"] or 1) == 40}
        assert ran == {(c, float(t)) for c, t in points}, (bench, sorted(ran))
    assert montecarlo.plan_text(montecarlo.CI_PLAN) in (REPORTS / "montecarlo.md").read_text()


def test_monte_carlo_checks_write_and_source_per_sample(signoff):
    """Every sample's write completed (write_ok) and every transfer left its source unchanged
    (a_unchanged, b_unchanged) with its least margin during the copy above 0 (source_margin), at each point
    of the plan, and a sample saying otherwise is a failure."""
    mc = [d for d in signoff["rows"] if int(d["samples"] or 1) == 40]
    for fig, bench in (("write_ok", "write_time"), ("a_unchanged", "transfer"), ("b_unchanged", "transfer")):
        points = next(p for b, p, _ in montecarlo.CI_PLAN if b == bench)
        got = {(d["corner"], float(d["temp_c"])): float(d["value"]) for d in mc if d["figure"] == fig}
        assert got == {(c, float(t)): 1.0 for c, t in points}, (fig, got)   # worst of 40 samples is 1
    rows = spec.load()
    for fig in ("write_ok", "a_unchanged", "b_unchanged", "transfer_ok"):
        assert montecarlo.sample_fails(results.Measured("row8", fig, "bool", 0.0, 7, "ss", 125), rows)
        assert not montecarlo.sample_fails(results.Measured("row8", fig, "bool", 1.0, 7, "ss", 125), rows)
    # the source's least margin during the copy: the worst of the 40 samples above 0 at every transfer point
    points = next(p for b, p, _ in montecarlo.CI_PLAN if b == "transfer")
    got = {(d["corner"], float(d["temp_c"])): float(d["value"]) for d in mc if d["figure"] == "source_margin"}
    assert set(got) == {(c, float(t)) for c, t in points} and all(v > 0 for v in got.values()), got
    assert montecarlo.sample_fails(results.Measured("row8", "source_margin", "V", 0.0, 7, "sf", 125), rows)
    assert not montecarlo.sample_fails(results.Measured("row8", "source_margin", "V", 1e-6, 7, "sf", 125), rows)


def test_every_brief_row_is_printed_beside_the_brief_figure(signoff):
    text = "\n".join(signoff["check"])
    for name, r in spec.load().items():
        assert name in text
    assert "(brief " in text


def test_layout_clean_in_drc_and_lvs(signoff):
    for cell in ("cell8t", "twin_cell", "twin6_cell", "cell10t"):
        rows = {d["figure"]: float(d["value"]) for d in signoff["rows"] if d["block"] == cell
                and d["netlist"] == "layout"}
        for fig in ("drc_magic_errors", "drc_klayout_errors", "drc_tile3x3_magic_errors",
                    "drc_tile3x3_klayout_errors"):
            assert rows.get(fig) == 0, (cell, fig, rows)
        assert rows.get("lvs_ok") == 1 and rows.get("pex_simulates") == 1, (cell, rows)


def test_every_planted_fault_caught(signoff):
    faults = unmet.fault_rows()
    assert len(faults) >= 25, [d["block"] for d in faults]      # 25 planted faults when this was written
    missed = [d["block"] for d in faults if float(d["value"]) != 1]
    assert not missed, missed


def test_every_miss_is_a_known_miss_and_listed(signoff):
    """The unmet list of this run: every spec row that fails or is missing is a known miss of
    spec/brief.yaml (else CI fails), and the known misses and unbuilt items are on it."""
    lines, status, brief = unmet.collect()
    assert unmet.unexpected(status, brief) == []
    keys = {ln.key for ln in lines}
    assert set(brief["known_misses"]) <= keys
    assert {"cell10t.yaml:area_10t", "block_on_twin_cell", "fault_transfer_min_width"} <= keys
    assert "twin_rf.yaml:area_twin" not in keys          # the twin cell is drawn and measured within its 20 um2
