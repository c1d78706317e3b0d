"""The 1.2 V low-supply mode: its spec rows trace to the hand derivation, the decks really run at 1.2 V,
and hold SNM and write trip at tt 27 C are measured at 1.2 V and held against the 1.2 V rows."""
import math
import types

import pytest
import yaml

from latchmargin import hand, results, runner, spec, sweep
from latchmargin.benches import hold_snm, write_trip

ROWS12 = spec.load(spec.SPEC_1V2)
ROWS18 = spec.load()


def test_every_1v8_row_has_a_1v2_row_with_its_brief_figure_beside():
    assert spec.vdd(spec.SPEC_1V2) == 1.2 and spec.path_for(1.2) == spec.SPEC_1V2
    assert list(ROWS12) == list(ROWS18)
    for name, r18 in ROWS18.items():
        r12 = ROWS12[name]
        assert (r12.sense, r12.unit, r12.corners, r12.temps) == (r18.sense, r18.unit, r18.corners, r18.temps)
        assert r12.brief_limit_1v8 == r18.brief_limit, name
        assert r12.revised_because.strip(), f"{name}: a 1.2 V limit needs its written reason"


def test_1v2_limits_are_the_hand_derivation():
    """The yaml holds the derivation at the sizes of the freeze (hand.LIMIT_SIZES_1V2), to the rounding."""
    _, derived = hand.frozen_low_supply_limits()
    for name, r in ROWS12.items():
        assert r.limit == pytest.approx(derived[name][0], rel=0.005, abs=1e-15), name


def test_a_resize_changes_the_derivation_not_the_frozen_limit():
    # the derivation really depends on the sizes it is given (today's acc moves the write-trip figure; if
    # today's sizes are the freeze's, a wider access device must), while the yaml keeps the frozen figure
    other = hand.cells.nominal()
    if other == hand.LIMIT_SIZES_1V2:
        acc = hand.LIMIT_SIZES_1V2["cell8t"]["acc"]
        other = hand.cells.with_sizes(cell8t={"acc": {"w": round(acc["w"] * 1.3, 2), "l": acc["l"]}})
    today = hand.low_supply_limits(hand.cell_vts(sizes=other), other)
    _, frozen = hand.frozen_low_supply_limits()
    assert today["write_trip"][0] != frozen["write_trip"][0]
    assert ROWS12["write_trip"].limit == frozen["write_trip"][0]


def test_a_bench_that_ignores_vdd_is_refused(monkeypatch):
    # a bench whose jobs() swallows vdd in **_ would run at 1.8 V and be reported as 1.2 V
    fake = types.SimpleNamespace(jobs=lambda corner, temp, **_: [runner.Job("fake", "x.j2", corner=corner, temp=temp)],
                                 reduce=lambda rs: [])
    monkeypatch.setattr(sweep, "bench", lambda name: fake)
    with pytest.raises(ValueError, match="ignored vdd"):
        sweep.run(["fake"], [("tt", 27)], vdd=1.2)


@pytest.fixture(scope="module")
def measured():
    """hold SNM and write trip of the 8T at tt 27 C, at 1.2 V and at 1.8 V, in one parallel batch."""
    jobs = [m.jobs("tt", 27, blocks=("cell8t",), vdd=v)[0] for v in (1.2, 1.8) for m in (hold_snm, write_trip)]
    res = runner.run(jobs)
    out = {}
    for (v, mod), r in zip([(v, m) for v in (1.2, 1.8) for m in (hold_snm, write_trip)], res):
        for m in mod.reduce([r]):
            out[(v, m.figure)] = m.value
    return jobs, res, out


def test_the_deck_runs_at_1v2(measured):
    jobs, res, _ = measured
    for j, r in zip(jobs[:2], res[:2]):
        assert j.vdd == 1.2 and "_1v2" in j.name
        deck = (r.workdir / "deck.spice").read_text()
        assert ".param vdd=1.2\n" in deck and ".param vdd=1.8" not in deck
    assert "foreach v 1.2\n" in (res[0].workdir / "deck.spice").read_text()   # the hold sweep's own supply


def test_hold_snm_and_write_trip_at_1v2_meet_the_1v2_rows(measured):
    _, _, v = measured
    for fig in ("hold_snm", "write_trip"):
        assert ROWS12[fig].passes(v[(1.2, fig)]), f"{fig} at 1.2 V: {v[(1.2, fig)]}"
        # the lower supply really shrinks the margin (the deck did change)
        assert v[(1.2, fig)] < v[(1.8, fig)] - 0.05, (fig, v[(1.2, fig)], v[(1.8, fig)])


def test_check_judges_1v2_results_against_1v2_limits_beside_1v8(tmp_path, monkeypatch):
    monkeypatch.setattr(results, "RESULTS", tmp_path / "results")
    monkeypatch.setattr(results, "BUILD", tmp_path)
    f = lambda v, vdd: results.Figure("cell8t", "hold_snm", "tt", 27, v, "V", vdd=vdd)   # noqa: E731
    results.write("dc", [f(0.721, 1.8)])
    results.write("dc", [f(0.300, 1.2)], ROWS18, results.folder_for(1.2))   # written with the wrong table
    lines = []
    results.check(spec_path=spec.SPEC_1V2, out=lines.append)
    row = next(x for x in lines if x.startswith("cell8t") and "hold_snm" in x)
    assert "300 mV" in row and "721 mV" in row and "286 mV" in row and row.rstrip().endswith("PASS"), row
    assert (tmp_path / "results_1v2" / "dc.csv").exists()


def test_retention_is_the_same_deck_at_either_supply():
    """The 1.2 V check borrows the 1.8 V retention rows (results.SUPPLY_FREE): it may, because the deck
    sweeps its own supply. Run at 1.2 V and 1.8 V at one point, the figure is the same."""
    got = {}
    for v in (1.2, 1.8):
        ms = sweep.run_plan([("retention", [("tt", 27)], {"blocks": ("cell8t",)})], vdd=v)
        got[v] = [m.value for m in ms if m.figure == "retention_voltage"]
    assert got[1.2] and got[1.2] == got[1.8]


def test_low_supply_check_borrows_only_the_missing_supply_free_rows(tmp_path, monkeypatch):
    rows = [dict(block="cell8t", figure=f, corner=c, temp_c=t, vdd=1.8, netlist=n, samples=s, value=v, unit=u,
                 limit="", brief_limit="", pass_="") for f, c, t, n, s, v, u in (
        ("retention_voltage", "tt", "27", "schematic", "1", "0.07", "V"),
        ("retention_voltage", "ss", "125", "schematic", "1", "0.15", "V"),
        ("retention_voltage", "mc", "27", "schematic", "40", "0.2", "V"),
        ("hold_snm", "tt", "27", "schematic", "1", "0.7", "V"),
        ("area_8t", "layout", "27", "layout", "1", "11.18", "um2"))]
    monkeypatch.setattr(results, "read_all", lambda folder=None, **_: rows)
    low = [dict(block="cell8t", figure="retention_voltage", corner="tt", temp_c="27")]
    got = results.borrowed_rows(ROWS12, low)
    assert sorted((d["block"], d["figure"], d["corner"]) for d in got) == [
        ("cell8t@1v8", "retention_voltage", "ss"), ("cell8t@layout", "area_8t", "layout")]
