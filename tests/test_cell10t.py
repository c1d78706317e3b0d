"""10T cell at tt 27 C: the assist raises the write trip, the column mate on the collapsed virtual supply
keeps its hold SNM row and its data, and the layout is DRC/LVS clean with its planted VVDD cut caught."""
import pytest

from latchmargin import cell10t, cells, spec
from latchmargin.layout import signoff

ROWS = spec.load(cell10t.SPEC_FILE)


@pytest.fixture(scope="module")
def figs():
    return _tt_figures()


def _tt_figures():
    from latchmargin import sweep
    plan = [p for p in cell10t.plan(cell10t.CI_POINTS)
            if p[0] in ("hold_snm", "write_trip", "assist_column")]
    ms = sweep.run_plan(plan)
    return {(m.block, cell10t.RENAME.get((m.block, m.figure), m.figure)): m.value for m in ms}


def test_assist_raises_write_trip(figs):
    assisted, bare = figs[("cell10t", "write_trip")], figs[("cell10t_noassist", "write_trip_noassist")]
    assert assisted > bare + 0.1, (assisted, bare)
    assert ROWS["write_trip"].passes(assisted)


def test_collapsed_supply_neighbour_holds(figs):
    assert ROWS["hold_snm"].passes(figs[("cell10t_colmate", "hold_snm")]), figs[("cell10t_colmate", "hold_snm")]
    # lower than on the full supply: the supply really is collapsed in that bench
    assert figs[("cell10t_colmate", "hold_snm")] < figs[("cell10t", "hold_snm")] - 0.05
    assert figs[("col10t", "colmate_retained")] == 1.0
    assert figs[("col10t", "vvdd_min")] < 1.6


def test_dead_assist_loses_write_trip_at_fs_125():
    """The planted mis-sized switch (faults.py): keeper oversized, VVDD stays near VDD in a write."""
    from latchmargin import faults, sweep
    ms = sweep.run_plan([("write_trip", [("fs", 125)], {"blocks": ("cell10t",)})],
                        sizes=faults._sizes(faults.ASSIST_KEEPER_OVERSIZED))
    wt = [m.value for m in ms if m.figure == "write_trip"]
    assert wt and not ROWS["write_trip"].passes(wt[0]), wt


def test_layout_drc_lvs_clean_and_vvdd_cut_caught(tmp_path):
    """Cell DRC with both tools, LVS with properties, and the planted cut of the pull-ups' VVDD via."""
    from latchmargin.layout import drc, lvs
    build = signoff.generator("cell10t")
    assert build is not None, "latchmargin/layout/cell10t.py missing"
    lay = build(tmp_path / "cell")
    m, k = drc.magic_drc(lay), drc.klayout_drc(lay)
    assert m.ok and m.total == 0, m.evidence
    assert k.ok and k.categories_run > 100, k.evidence
    schem = lvs.schematic("cell10t", tmp_path / "schematic")
    r = lvs.lvs(lay, schem, "cell10t")
    assert r.ok, r.line
    assert lay.pins == ["WBL", "WBLB", "RBL", "WWL", "WCOL", "RWL", "VVDD", "VDD", "VSS"]
    row = signoff.check_fault(build, "vvdd_cut", schem, "cell10t", tmp_path / "vvdd_cut",
                              clean={"magic": m.ok, "klayout": k.ok, "lvs": r.ok})
    assert row.caught and "VVDD" in row.evidence, row.evidence
