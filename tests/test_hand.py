"""Hand analysis: eq. 4.3 and the read-disturb divider, against simulation, with PDK wire data."""
import math

import pytest

from latchmargin import hand, runner, wires
from latchmargin.benches import oppoint, read_disturb


@pytest.fixture(scope="module")
def tt_runs():
    """One tt 27 C oppoint run and one read_disturb run, in parallel."""
    op, rd = runner.run(oppoint.jobs("tt", 27) + read_disturb.jobs("tt", 27))
    return op, rd


def test_hand_divider_lowers_disturb_as_ratio_grows(tt_runs):
    table = hand.divider_table(*tt_runs)
    assert [r["ratio"] for r in table] == [1, 2, 3, 4]
    for a, b in zip(table, table[1:]):
        assert a["hand"] > b["hand"], "hand model: larger pull-down/access ratio must lower the '0' node"
        assert a["sim"] > b["sim"], "simulation: larger pull-down/access ratio must lower the '0' node"


def test_simulated_divider_agrees_with_hand_within_tolerance(tt_runs):
    # tolerance: hand.DIVIDER_REL_TOL (15 %) or hand.DIVIDER_ABS_TOL (50 mV), whichever is larger
    for r in hand.divider_table(*tt_runs):
        tol = max(hand.DIVIDER_REL_TOL * r["sim"], hand.DIVIDER_ABS_TOL)
        assert abs(r["hand"] - r["sim"]) <= tol, r
        assert 0 < r["sim"] < r["vm"], f"ratio {r['ratio']}: disturb must sit below the switching point"


def test_rc_per_um_is_positive_and_read_from_the_pdk_file(tmp_path):
    for layer in ("li1", "met1", "met2"):
        r, c = wires.rc_per_um(layer)
        assert r > 0 and c > 0
    # a copy of the tech file with metal1's typical sheet resistance and area cap changed
    text = wires.TECH_FILE.read_text()
    typical = text.index("variants (),(orig),(si)")
    head, tail = text[:typical], text[typical:]
    tail = tail.replace("resist (allm1)/metal1\t\t   125", "resist (allm1)/metal1\t\t   250", 1)
    tail = tail.replace("defaultareacap     allm1 metal1 25.78", "defaultareacap     allm1 metal1 51.56", 1)
    changed = tmp_path / "sky130A.tech"
    changed.write_text(head + tail)
    (r0, c0), (r1, c1) = wires.rc_per_um("met1"), wires.rc_per_um("met1", tech_file=changed)
    w = wires.min_width_um("met1")
    assert math.isclose(r1, 2 * r0)
    assert math.isclose(c1 - c0, 25.78e-18 * w)
    assert wires.rc_per_um("li1", tech_file=changed) == wires.rc_per_um("li1")


def test_poly_sheet_resistance_is_read_from_the_pdk_file(tmp_path):
    """Poly (the twin's T line) names its resistance by another type list than its capacitance; each is read
    from its own entry: the typical style's poly resistance doubled doubles R and leaves C."""
    r0, c0 = wires.rc_per_um("poly")
    assert r0 == pytest.approx(wires.sheet_ohm("poly") / wires.min_width_um("poly")) and c0 > 0
    text = wires.TECH_FILE.read_text()
    typical = text.index("variants (),(orig),(si)")
    head, tail = text[:typical], text[typical:]
    assert "resist (allpolynonres)/active   48200" in tail
    changed = tmp_path / "sky130A.tech"
    changed.write_text(head + tail.replace("resist (allpolynonres)/active   48200",
                                           "resist (allpolynonres)/active   96400", 1))
    r1, c1 = wires.rc_per_um("poly", tech_file=changed)
    assert math.isclose(r1, 2 * r0) and c1 == c0


def test_rc_per_um_fails_on_a_file_without_the_entry(tmp_path):
    bad = tmp_path / "empty.tech"
    bad.write_text("tech\nend\nextract\n style ngspice\nend\n")
    with pytest.raises(ValueError):
        wires.rc_per_um("met1", width_um=0.14, tech_file=bad)


def test_read_delay_eq43_is_finite_and_slower_at_ss_125_than_ff_m40():
    slow, fast = runner.run(oppoint.jobs("ss", 125) + oppoint.jobs("ff", -40))
    t_slow, t_fast = hand.eq43_terms(slow)["T_read"], hand.eq43_terms(fast)["T_read"]
    assert math.isfinite(t_slow) and math.isfinite(t_fast)
    assert t_slow > t_fast > 0


def test_read_delay_eq43_runs_its_own_simulation():
    t = hand.read_delay_eq43("ss", 125)
    assert math.isfinite(t) and 1e-12 < t < 1e-6
