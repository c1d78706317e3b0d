"""The specification against its sources: every spec file against a committed copy of the brief's table
(tests/fixtures/brief_spec.yaml), and every other place a limit, corner, temperature, supply or derate
appears (the corner lists, the Monte Carlo and CI plans, the Liberty views, the STA script) against the
spec files. A value changed in one place alone fails here."""
import math
import re
import subprocess
from pathlib import Path

import yaml

from latchmargin import ROOT, cell6t, cell10t, corners, lowvdd, montecarlo, spec, tech
from latchmargin.views import liberty

BRIEF = yaml.safe_load((Path(__file__).parent / "fixtures" / "brief_spec.yaml").read_text())
POINTS = {(c, t) for c in BRIEF["corners"] for t in BRIEF["temps"]}


def _where(r: dict, key: str) -> list:
    return BRIEF[key] if r[key] == "all" else r[key]


def _same_row(name: str, row: spec.Row, brief_figure: float, *, limit_free=False) -> list[str]:
    """Differences of a spec row from the brief's row `name` (sense, unit, corners, temperatures, figure)."""
    b = BRIEF["rows"][name]
    bad = []
    if row.sense != b["sense"]:
        bad.append(f"{name}: sense {row.sense}, brief {b['sense']}")
    if row.unit != b["unit"]:
        bad.append(f"{name}: unit {row.unit}, brief {b['unit']}")
    if list(row.corners) != _where(b, "corners"):
        bad.append(f"{name}: corners {list(row.corners)}, brief {_where(b, 'corners')}")
    if b["temps"] != "any" and sorted(row.temps) != sorted(_where(b, "temps")):
        bad.append(f"{name}: temps {list(row.temps)}, brief {_where(b, 'temps')}")
    if not math.isclose(brief_figure, float(b["figure"]), rel_tol=1e-12, abs_tol=0):
        bad.append(f"{name}: brief figure {brief_figure}, the brief says {b['figure']}")
    if not limit_free:
        if row.limit != brief_figure and not row.revised_because:
            bad.append(f"{name}: limit {row.limit} differs from the brief's {brief_figure} with no reason")
        if brief_figure and not 0.5 <= row.limit / brief_figure <= 2:
            bad.append(f"{name}: limit {row.limit} more than a factor 2 from the brief's {brief_figure}")
    return bad


def test_the_fixture_is_the_brief():
    """The data of the fixture against the brief's own words, copied beside it."""
    words = " ".join(BRIEF["brief"].split())
    for needle in ("hold SNM >= 400 mV", "write trip >= 300 mV", "read access on 16 rows <= 2 ns at ss 125 C",
                   "A-to-B transfer <= 2 ns at ss;", "retention voltage <= 0.6 V on every corner",
                   "cell leakage <= 100 pA at tt 27 C", "8T cell <= 9 um2", "twin cell <= 20 um2",
                   "zero margin failures in the CI Monte Carlo", "Corners tt ss ff sf fs at -40/27/125 C",
                   "40 fixed-seed samples in CI, 1000 from make", "Spec at 1.8 V"):
        assert needle in words, needle
    r = BRIEF["rows"]
    assert (r["hold_snm"]["figure"], r["write_trip"]["figure"], r["read_access"]["figure"]) == (0.4, 0.3, 2e-9)
    assert (r["transfer_time"]["figure"], r["retention_voltage"]["figure"], r["cell_leakage"]["figure"]) == \
        (2e-9, 0.6, 100e-12)
    assert (r["area_8t"]["figure"], r["area_twin"]["figure"], r["mc_margin_failures"]["figure"]) == (9, 20, 0)
    assert BRIEF["corners"] == ["tt", "ss", "ff", "sf", "fs"] and BRIEF["temps"] == [-40, 27, 125]


def test_the_1v8_spec_is_the_brief_row_for_row():
    rows = spec.load(spec.SPEC_FILE)
    assert spec.vdd(spec.SPEC_FILE) == BRIEF["vdd"] == spec.NOMINAL_VDD
    assert set(rows) == set(BRIEF["rows"])
    bad = [d for name, r in rows.items() for d in _same_row(name, r, r.brief_limit)]
    assert not bad, bad


def test_the_1v2_spec_keeps_every_brief_row_beside_its_1v8_figure():
    """The 1.2 V limits are derived (tests/test_vdd_1v2.py holds them to the derivation); here, every row is
    there with the brief's sense, unit, corners and its 1.8 V figure."""
    rows = spec.load(spec.SPEC_1V2)
    assert set(rows) == set(BRIEF["rows"])
    bad = [d for name, r in rows.items() for d in _same_row(name, r, r.brief_limit_1v8, limit_free=True)]
    assert not bad, bad


def test_the_next_release_cells_judge_the_brief_rows_as_written():
    """10T and pseudo three-port 6T: each brief row they take keeps the brief's figure, sense, unit and
    corners; the 10T's area row is the 8T's (9 um2); the 6T's read SNM is its own row, with no brief figure."""
    for path in (cell10t.SPEC_FILE, cell6t.SPEC_FILE):
        rows = spec.load(path)
        assert spec.vdd(path) == BRIEF["vdd"]
        for name, r in rows.items():
            brief_name = {"area_10t": "area_8t"}.get(name, name)
            if brief_name not in BRIEF["rows"]:
                assert name == "read_snm" and math.isnan(r.brief_limit) and r.revised_because, name
                continue
            assert not _same_row(brief_name, r, r.brief_limit), _same_row(brief_name, r, r.brief_limit)


def test_every_corner_list_and_plan_names_only_the_brief_corners():
    assert tech.CORNERS == BRIEF["corners"] and tech.TEMPS == BRIEF["temps"]
    assert set(corners.ALL_POINTS) == POINTS
    plans = {"corners.SHORT_POINTS": corners.SHORT_POINTS, "cell6t.SHORT_POINTS": cell6t.SHORT_POINTS,
             "cell10t.SHORT_POINTS": cell10t.SHORT_POINTS, "montecarlo.DC_POINTS": montecarlo.DC_POINTS}
    for name, plan in (("montecarlo.CI_PLAN", montecarlo.CI_PLAN), ("montecarlo.FULL_PLAN", montecarlo.FULL_PLAN),
                       ("lowvdd.CI_MC_PLAN", lowvdd.CI_MC_PLAN), ("lowvdd.SWEEP_PLAN", lowvdd.SWEEP_PLAN)):
        for bench, points, _ in plan:
            plans[f"{name} {bench}"] = points
    bad = {k: sorted(set(v) - POINTS) for k, v in plans.items() if set(v) - POINTS}
    assert not bad, bad


def test_the_ci_monte_carlo_samples_each_timed_row_where_it_applies():
    """The CI plan's read access and transfer run at a point where their rows are signed off (ss 125 C; ss),
    and each margin at typical (the brief's "zero margin failures in the CI Monte Carlo")."""
    rows = spec.load()
    plan = {b: pts for b, pts, _ in montecarlo.CI_PLAN}
    for bench, row in (("read_access", "read_access"), ("transfer", "transfer_time")):
        r = rows[row]
        assert any(c in r.corners and t in r.temps for c, t in plan[bench]), (bench, plan[bench])
    for bench in ("hold_snm", "half_select", "write_trip", "retention", "read_access"):
        assert ("tt", 27) in plan[bench], bench


def test_ci_and_make_run_the_brief_sample_counts():
    from latchmargin import ci
    import inspect
    src = inspect.getsource(ci)
    assert src.count("samples=40") == 2 == src.count(f"samples={BRIEF['mc_samples_ci']}")
    make = subprocess.run(["make", "-n", "mc", "mc1000"], cwd=ROOT, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL).stdout
    assert f"--samples {BRIEF['mc_samples_ci']}" in make and f"--samples {BRIEF['mc_samples_make']}" in make


def _lib_attr(text: str, key: str) -> str:
    m = re.search(rf"^\s*{key}\s*:\s*([^;]+);", text, re.M)
    assert m, key
    return m.group(1).strip()


def test_every_liberty_view_names_its_spec_supply_corner_temperature_and_no_derate():
    libs = sorted((ROOT / "views").glob("*.lib"))
    assert len(libs) == 2 * len(liberty.CORNERS), libs
    supplies = {spec.vdd(p): p for p in (spec.SPEC_FILE, spec.SPEC_1V2)}
    for lib in libs:
        text = lib.read_text()
        m = re.fullmatch(rf"{liberty.CELL}_(\w\w)_(n?\d+)C_(\d)v(\d\d)\.lib", lib.name)
        assert m, lib.name
        corner, temp = m.group(1), int(m.group(2).replace("n", "-"))
        vdd = int(m.group(3)) + int(m.group(4)) / 100
        assert vdd in supplies and (corner, temp) in POINTS, lib.name
        assert (corner, temp) in {(c, t) for c, t, _ in liberty.CORNERS}, lib.name
        oc = re.search(r"operating_conditions \((\w+)\) \{\s*process : ([\d.]+); voltage : ([\d.]+); "
                       r"temperature : (-?[\d.]+);", text)
        assert oc and oc.group(1) == lib.stem.removeprefix(f"{liberty.CELL}_"), lib.name
        assert float(oc.group(3)) == float(_lib_attr(text, "nom_voltage")) == vdd, lib.name
        assert float(oc.group(4)) == float(_lib_attr(text, "nom_temperature")) == temp, lib.name
        assert f"voltage_map (VDD, {vdd:g});" in text, lib.name
        # no derate anywhere: thresholds as the characterization measured them (50 %, 10-90 %)
        assert float(_lib_attr(text, "slew_derate_from_library")) == 1.0, lib.name
        assert float(oc.group(2)) == float(_lib_attr(text, "nom_process")) == 1.0, lib.name
        for edge in ("rise", "fall"):
            assert _lib_attr(text, f"input_threshold_pct_{edge}") == "50"
            assert _lib_attr(text, f"output_threshold_pct_{edge}") == "50"
            assert _lib_attr(text, f"slew_lower_threshold_pct_{edge}") == "10"
            assert _lib_attr(text, f"slew_upper_threshold_pct_{edge}") == "90"
        assert not re.search(r"derate|k_volt|k_temp|k_process", text.replace("slew_derate_from_library", "")), \
            lib.name
        caps = {float(v) for v in re.findall(r"max_capacitance : ([\d.]+);", text)}
        assert caps == {round(max(liberty.LOADS) * 1e12, 4)}, (lib.name, caps)


def test_no_sdc_and_the_sta_script_stays_inside_the_characterized_tables():
    """There is no SDC in the project (a new one must come with its check here). The STA script the Liberty
    test runs drives slews and loads inside the tables the views were characterized over."""
    tracked = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True, check=True,
                             stdin=subprocess.DEVNULL).stdout.split()
    assert not [f for f in tracked if f.lower().endswith(".sdc")]
    sta = (Path(__file__).parent / "cases" / "liberty_sta.tcl").read_text()
    slew = float(re.search(r"set_input_transition ([\d.]+)", sta).group(1)) * 1e-9
    load = float(re.search(r"set_load ([\d.]+)", sta).group(1)) * 1e-12
    assert min(liberty.SLEWS) <= slew <= max(liberty.SLEWS) and min(liberty.LOADS) <= load <= max(liberty.LOADS)
