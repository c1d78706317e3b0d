"""10T cell at tt 27 C: the assist raises the write trip, the column mate on the collapsed virtual supply
keeps its hold SNM row and its data, and (once drawn) the layout is DRC/LVS clean."""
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


@pytest.mark.skipif(signoff.generator("cell10t") is None, reason="latchmargin/layout/cell10t.py not drawn yet")
def test_layout_drc_lvs_clean(tmp_path):
    s = signoff.signoff_cell("cell10t", signoff.generator("cell10t"), tmp_path)
    assert s.magic.ok and s.klayout.ok and s.lvs.ok, (s.magic.evidence, s.klayout.evidence, s.lvs.line)
