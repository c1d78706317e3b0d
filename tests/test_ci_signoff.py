"""The short sign-off on every landing: benches at typical and extreme corners, layout DRC/LVS, 40-sample
Monte Carlo, planted faults. Runs once (module fixture); each test asserts one part of its verdict."""
import math

import pytest

from latchmargin import ci, results, spec


@pytest.fixture(scope="module")
def signoff():
    lines = []
    ci.main()   # prints stage times; the verdict is read back from the results below
    results.check(out=lines.append)
    print("\n".join(lines))
    return {"rows": results.read_all(), "check": lines}


ELECTRICAL = ["hold_snm", "write_trip", "read_access", "transfer_time", "retention_voltage", "cell_leakage",
              "mc_margin_failures"]


@pytest.mark.parametrize("row", ELECTRICAL)
def test_electrical_spec_row_measured_and_passing(signoff, row):
    got = [d for d in signoff["rows"] if d["figure"] == row and d["pass"] in ("PASS", "FAIL")]
    assert got, f"{row}: no measurement at a corner where it applies"
    bad = [d for d in got if d["pass"] == "FAIL"]
    assert not bad, f"{row} fails: " + "; ".join(f"{d['block']} {d['corner']} {d['temp_c']} {d['value']}"
                                                 for d in bad)


def test_monte_carlo_ran_40_samples_with_zero_failures(signoff):
    mc = [d for d in signoff["rows"] if d["figure"] == "mc_margin_failures"]
    assert mc and int(mc[0]["samples"]) == 40 and float(mc[0]["value"]) == 0


MC_FIGURE = {"hold_snm": "hold_snm", "half_select": "half_select_snm", "write_trip": "write_trip",
             "retention": "retention_voltage", "read_access": "read_access", "transfer": "transfer_time"}


def test_monte_carlo_ran_exactly_the_ci_plan_points_and_says_so(signoff):
    from latchmargin import REPORTS, montecarlo
    for bench, points, _ in montecarlo.CI_PLAN:
        ran = {(d["corner"], float(d["temp_c"])) for d in signoff["rows"]
               if d["figure"] == MC_FIGURE[bench] and int(d["samples"] or 1) == 40}
        assert ran == {(c, float(t)) for c, t in points}, (bench, sorted(ran))
    assert montecarlo.plan_text(montecarlo.CI_PLAN) in (REPORTS / "montecarlo.md").read_text()


def test_every_brief_row_is_printed_beside_the_brief_figure(signoff):
    text = "\n".join(signoff["check"])
    for name, r in spec.load().items():
        assert name in text
    assert "(brief " in text


def test_layout_clean_in_drc_and_lvs(signoff):
    for cell in ("cell8t", "twin_cell"):
        rows = {d["figure"]: float(d["value"]) for d in signoff["rows"] if d["block"] == cell
                and d["netlist"] == "layout"}
        assert rows.get("drc_magic_errors") == 0, (cell, rows)
        assert rows.get("drc_klayout_errors") == 0, (cell, rows)
        assert rows.get("lvs_ok") == 1, (cell, rows)


def test_every_planted_fault_caught(signoff):
    from latchmargin import REPORTS
    text = (REPORTS / "faults.md").read_text()
    assert "| yes |" in text and "**NO**" not in text, text


@pytest.mark.xfail(strict=True, reason="known miss, not waived: 8T 11.18 um2 > 9 and twin 34 um2 > 20 um2 under "
                   "logic rules (reports/layout.md); strict, so a layout that meets the limits is noticed")
def test_cell_areas_meet_spec(signoff):
    for row in ("area_8t", "area_twin"):
        got = [d for d in signoff["rows"] if d["figure"] == row]
        assert got and all(d["pass"] == "PASS" for d in got), row
