"""Every pass/fail decision of the benches, just inside and just past its limit (each side of a window).

Pure: synthetic measures in fake runner.Result objects (building a Job runs no tool), synthetic lobes and
N-curves; limits come from the spec table (spec.load()), never from here. "Just past" is one 5 mV grid
step for the retention grid, 1 uV for a voltage threshold, 1 ps for a time.
"""
import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest

from latchmargin import regfile_model, results, runner, spec
from latchmargin.benches import (assist_column, block_timing, dc, hold_snm, leakage, ncurve, pattern,
                                 read_access, read_access_6t, retention, tran, transfer, write_time, write_trip)
from latchmargin.results import Measured

VDD = 1.8
UV = 1e-6      # just past a voltage threshold
PS = 1e-12     # just past a time limit
ROWS = spec.load()


def result(job, measures):
    return runner.Result(job, {None: measures}, Path("."), 0.0)


# ---- retention (G12, G13) ---------------------------------------------------------------------------

def lobes_with(deciding, smaller="q1", at=0.600, lo=0.560, hi=0.660):
    """Grid supplies lo..hi: failing (-10 mV) below `at`, holding (+100 mV) above it, and the supply `at`
    with its smaller lobe (`smaller`) set to `deciding`."""
    out = {}
    for v in retention.grid(hi):
        if v < lo - 1e-9:
            continue
        s = deciding if abs(v - at) < 1e-9 else (-0.01 if v < at else 0.1)
        out[v] = (s, 0.2, []) if smaller == "q0" else (0.2, s, [])
    return out


@pytest.mark.parametrize("smaller", ["q0", "q1"])
def test_retention_moves_one_grid_step_when_the_deciding_lobe_reaches_zero(smaller):
    """'holds' is SNM > 0: a lobe of +1 uV holds at 0.600 V, a lobe of exactly 0 does not (figure 0.605)."""
    assert retention.retention(lobes_with(UV, smaller)) == 0.600
    assert retention.retention(lobes_with(0.0, smaller)) == 0.605
    assert retention.retention(lobes_with(-UV, smaller)) == 0.605


def test_retention_top_failing_is_inf_and_holding_at_the_bottom_is_an_error():
    top_fails = lobes_with(UV, at=0.660)
    top_fails[0.660] = (0.2, 0.0, [])                   # every supply but the top fails, the top at exactly 0
    assert retention.retention(top_fails) == math.inf
    assert not ROWS["retention_voltage"].passes(math.inf)
    bottom = {v: (0.1, 0.1, []) for v in retention.grid(0.660) if v >= 0.560 - 1e-9}
    bottom[0.560] = (0.1, UV, [])                       # the lowest supply run still holds: extend the grid
    with pytest.raises(ValueError, match="bottom"):
        retention.retention(bottom)
    bottom[0.560] = (0.1, 0.0, [])                      # it fails at exactly 0: the figure is the next supply
    assert retention.retention(bottom) == 0.565


def test_retention_row_passes_600_mv_and_fails_one_grid_step_above():
    row = ROWS["retention_voltage"]
    assert row.passes(retention.retention(lobes_with(UV)))           # 0.600 V
    assert not row.passes(retention.retention(lobes_with(0.0)))      # 0.605 V
    assert retention.grid()[retention.grid().index(0.600) + 1] == 0.605  # one grid step, no more


def inside(lo, hi):
    return [v for v in retention.grid() if lo < v < hi]


def coarse_run(at_037, at_052=None):
    """Smaller lobe per coarse supply: fails up to 0.32 V, `at_037` at 0.37 V, then rising by 50 mV per
    coarse step (at_052: 0.52 V's lobe instead)."""
    run = {v: (-0.1 if v <= 0.32 else 0.2 + (v - 0.42)) for v in retention.coarse(retention.grid())}
    run[0.37] = at_037
    if at_052 is not None:
        run[0.52] = at_052
    return run


def test_refine_points_safe_snm_is_strict():
    g = retention.grid()
    base = inside(0.32, 0.37)       # always refined: above the highest failing coarse supply
    assert retention.refine_points(g, coarse_run(retention.SAFE_SNM)) == base
    assert retention.refine_points(g, coarse_run(retention.SAFE_SNM - UV)) == base + inside(0.37, 0.42)


def test_refine_points_a_zero_lobe_fails_like_retention():
    g = retention.grid()
    assert retention.refine_points(g, coarse_run(UV)) == inside(0.32, 0.37) + inside(0.37, 0.42)
    assert retention.refine_points(g, coarse_run(0.0)) == inside(0.37, 0.42)   # 0.37 V now fails


def test_refine_points_equal_neighbours_refine_both_sides():
    g = retention.grid()
    run = coarse_run(0.1)
    base = retention.refine_points(g, run)
    assert base == inside(0.32, 0.37)
    equal = retention.refine_points(g, coarse_run(0.1, at_052=run[0.47]))   # 0.52 V's lobe == 0.47 V's
    assert equal == base + inside(0.47, 0.52) + inside(0.52, 0.57)
    rising = retention.refine_points(g, coarse_run(0.1, at_052=run[0.47] + UV))
    assert rising == base


# ---- N-curve (G17) ------------------------------------------------------------------------------------

V = np.linspace(0.0, VDD, 361)


def poly(*zeros, scale=1e-4):
    """A current (A) with the given zero crossings, largest magnitude `scale` over the sweep."""
    i = np.prod([V - z for z in zeros], axis=0)
    return scale * i / np.abs(i).max()


@pytest.mark.parametrize("zeros", [(0.5, 1.2), (0.2, 0.6, 1.0, 1.4)])
def test_ncurve_even_crossings_are_not_bistable(zeros):
    with pytest.raises(ValueError, match=f"{len(zeros)} zero crossing"):
        ncurve.figures(V, poly(*zeros))


@pytest.mark.parametrize("zeros", [(0.2, 0.9, 1.6), (0.1, 0.5, 0.9, 1.3, 1.7)])
def test_ncurve_odd_crossings_pass_and_are_counted(zeros):
    svnm, sinm, wtv, wti, n = ncurve.figures(V, poly(*zeros))
    assert n == len(zeros)
    assert svnm == pytest.approx(zeros[1] - zeros[0], abs=1e-3)
    assert wtv == pytest.approx(zeros[-1] - zeros[-2], abs=1e-3)
    assert sinm > 0 and wti > 0


def test_ncurve_a_sample_at_the_noise_floor_carries_no_sign():
    i = poly(0.2, 0.9, 1.6)                 # positive above C = 1.6 V
    floor = 1e-4 * np.abs(i).max()
    k = int(np.searchsorted(V, 1.7))
    i[k - 1:k + 2] = -floor                 # a 3-sample dip at the floor: no sign, no extra crossing
    assert ncurve.figures(V, i)[4] == 3
    i[k - 1:k + 2] = -floor * (1 + 1e-6)    # just above it: two more crossings
    assert ncurve.figures(V, i)[4] == 5


@pytest.mark.parametrize("end", [-1, 0])
def test_ncurve_a_stable_point_at_the_sweep_end_counts_within_the_floor(end):
    """Two interior crossings plus an end current within the floor: A (at 0 V) or C (at VDD) sits at the
    sweep end. Just above the floor it is not a crossing: two crossings, not bistable."""
    i = poly(0.6, 1.3) if end == -1 else poly(0.5, 1.2)   # both ends far from zero, the other one larger
    floor = 1e-4 * np.abs(i).max()
    assert floor > 1e-9                     # the floor, not the 1 nA minimum, decides here
    i[end] = floor
    assert ncurve.figures(V, i)[4] == 3
    i[end] = floor * (1 + 1e-6)
    with pytest.raises(ValueError, match="2 zero crossing"):
        ncurve.figures(V, i)


# ---- leakage: state held (G19) ------------------------------------------------------------------------

def leak_result(q0, q1, o=None):
    states = leakage.CELL8T_STATES if o is None else [["_0", 0, 0], ["_1", 1, 1]]
    m = {"q_0": q0, "q_1": q1, "ileak_0": 1e-12, "ivdd_0": 1e-12, "ileak_1": 2e-12, "ivdd_1": 1e-12}
    if o is not None:
        m.update(o_0=o[0], o_1=o[1])
    job = runner.Job("leakage", leakage.TEMPLATE, {"states": states, "block": "cell8t", "netlist": "schematic"},
                     vdd=VDD)
    return result(job, m)


W = 0.1 * VDD   # the window: |node - target| < 0.1 VDD


@pytest.mark.parametrize("q0, q1, held", [
    (W - UV, VDD, True), (W + UV, VDD, False),               # stored 0, above ground
    (-W + UV, VDD, True), (-W - UV, VDD, False),             # stored 0, below ground
    (0.0, VDD - W + UV, True), (0.0, VDD - W - UV, False),   # stored 1, below VDD
    (0.0, VDD + W - UV, True), (0.0, VDD + W + UV, False),   # stored 1, above VDD
])
def test_leakage_state_held_window(q0, q1, held):
    r = leak_result(q0, q1)
    if held:
        got = {m.figure: m.value for m in leakage.reduce([r])}
        assert got["cell_leakage"] == 2e-12
    else:
        with pytest.raises(runner.SimError, match="not held"):
            leakage.reduce([r])


@pytest.mark.parametrize("o0, o1, held", [
    (W - UV, VDD, True), (W + UV, VDD, False), (0.0, VDD - W + UV, True), (0.0, VDD - W - UV, False)])
def test_leakage_other_half_of_the_twin_cell_uses_the_same_window(o0, o1, held):
    r = leak_result(0.0, VDD, o=(o0, o1))
    if held:
        assert leakage.reduce([r])
    else:
        with pytest.raises(runner.SimError, match="not held"):
            leakage.reduce([r])


# ---- read "1" (G20) -----------------------------------------------------------------------------------

@pytest.mark.parametrize("v_sout, ok", [(VDD / 2 - UV, 1.0), (VDD / 2, 0.0), (VDD / 2 + UV, 0.0),
                                        (math.nan, 0.0)])
def test_read1_ok_is_strictly_below_half_vdd(v_sout, ok):
    job = runner.Job("read_access", read_access.TEMPLATE, {"case": "hold", "netlist": "schematic"}, vdd=VDD)
    figs = {n: v for n, _, v in read_access._figures(job, {"v_sout": v_sout, "v_rbl": 1.7, "v_rbl0": 1.8})}
    assert figs["read1_ok"] == ok
    assert results.fails(Measured("col16", "read1_ok", "bool", ok), ROWS) is (ok != 1.0)
    # the 6T bench reads its "1" by the same rule
    job6 = runner.Job("read_access_6t", "x.j2", {"case": "hold", "netlist": "schematic"}, vdd=VDD)
    got6 = read_access_6t.reduce([result(job6, {"v_sout": v_sout, "v_bl": 1.7, "v_bl0": 1.8})])
    assert [m.value for m in got6 if m.figure == "read1_ok"] == [ok]


# ---- transfer (G21) -----------------------------------------------------------------------------------

ENDS = [f"{n}{k}" for k in transfer.TIMED for n in ("t_q", "t_qb")] + ["t_rail"]


def xfer_measures(data, dst=None, src=None, t_in=0.1e-9, margins=None, **times):
    """Every node at its rail for `data` copied A -> B; dst / src: (hi, lo) of the far cell's B / A pair;
    times: the timed crossings (t_q7, t_qb8, t_rail, ...; default 1.0 ns for t_q8, 0.9 ns for the rest);
    margins: the per-cell source margins (default 1.5 V each)."""
    m = {"t_in": t_in, **{e: 0.9e-9 for e in ENDS}, "t_q%d" % transfer.BITS: 1.0e-9, **times}
    for k in range(1, transfer.BITS + 1):
        for f, pair in (("b", dst), ("a", src)):
            hi, lo = pair if pair and k == transfer.BITS else (VDD, 0.0)
            m[f"f{k}_q_{f}"], m[f"f{k}_qb_{f}"] = (hi, lo) if data else (lo, hi)
        m[f"m{k}"] = (margins or [1.5] * transfer.BITS)[k - 1]
    return m


def xfer_job(data, direction="a2b"):
    return runner.Job("transfer", transfer.TEMPLATE, {"data": [data] * transfer.BITS, "direction": direction,
                                                      "netlist": "schematic", "bits": transfer.BITS,
                                                      "timed": transfer.TIMED}, vdd=VDD)


HI, LO = 0.9 * VDD, 0.1 * VDD


@pytest.mark.parametrize("data", [1, 0])
@pytest.mark.parametrize("pair, held", [
    ((HI + UV, LO - UV), True), ((HI - UV, 0.0), False), ((HI, 0.0), False),
    ((VDD, LO + UV), False), ((VDD, LO), False), ((math.nan, 0.0), False)])
def test_transfer_destination_must_reach_90_and_10_percent(data, pair, held):
    t, ok, unchanged, _ = transfer._one(xfer_job(data), xfer_measures(data, dst=pair))
    assert ok is held and unchanged
    assert t == (pytest.approx(0.9e-9) if held else math.inf)
    assert ROWS["transfer_time"].passes(t) is held


@pytest.mark.parametrize("data", [1, 0])
@pytest.mark.parametrize("pair, held", [((HI + UV, LO - UV), True), ((HI - UV, 0.0), False),
                                        ((VDD, LO + UV), False)])
def test_transfer_source_unchanged_uses_the_same_window(data, pair, held):
    _, ok, unchanged, _ = transfer._one(xfer_job(data), xfer_measures(data, src=pair))
    assert ok and unchanged is held


@pytest.mark.parametrize("which", ENDS)
def test_transfer_time_nan_is_not_copied(which):
    """A crossing printed empty (NaN) is a copy that never came: +inf, transfer_ok 0, whichever edge of
    either timed cell, or the destination's rail."""
    t, ok, _, _ = transfer._one(xfer_job(1), xfer_measures(1, **{which: math.nan}))
    assert (t, ok) == (math.inf, False)
    figs = {m.figure: m.value for m in transfer.reduce([result(xfer_job(1), xfer_measures(1, **{which: math.nan}))])}
    assert figs["transfer_time"] == math.inf and figs["transfer_ok"] == 0.0
    assert results.fails(Measured("row8", "transfer_ok", "bool", figs["transfer_ok"]), ROWS)


@pytest.mark.parametrize("which", ENDS)
def test_transfer_time_never_printed_is_a_sim_error(which):
    m = xfer_measures(1)
    del m[which]
    with pytest.raises(runner.SimError, match=f"{which} not printed"):
        transfer.reduce([result(xfer_job(1), m)])


@pytest.mark.parametrize("which", ENDS)
def test_transfer_time_row_at_its_limit_passes_and_one_ps_past_fails(which):
    """Each timed event alone decides when it is the last (the others well inside): the limit passes, one
    ps past it fails."""
    lim = ROWS["transfer_time"].limit
    for t, ok in ((lim, True), (lim + PS, False)):
        times = {e: 0.5e-9 for e in ENDS}
        times[which] = t
        got, copied, _, _ = transfer._one(xfer_job(1), xfer_measures(1, t_in=0.0, **times))
        assert copied and ROWS["transfer_time"].passes(got) is ok, (which, t, got)


@pytest.mark.parametrize("margin, ok", [(UV, True), (0.0, False), (-UV, False), (math.nan, False)])
@pytest.mark.parametrize("cell", [1, transfer.BITS])
def test_source_margin_is_the_least_cell_and_must_stay_above_zero(margin, ok, cell):
    """One cell's margin at, just above or below 0 (or NaN) while the others hold 1.5 V: that cell decides."""
    ms = [1.5] * transfer.BITS
    ms[cell - 1] = margin
    _, _, _, got = transfer._one(xfer_job(1), xfer_measures(1, margins=ms))
    assert (got == margin) if margin == margin else (got != got)
    assert results.fails(Measured("row8", "source_margin", "V", got), ROWS) is (not ok)


@pytest.mark.parametrize("first, second", [(0.4, 1.2), (1.2, 0.4)])
def test_reduce_takes_the_least_margin_and_the_latest_time_of_both_directions(first, second):
    """Unequal figures from the two directions, in both orders: the worst is reported (min margin, max
    time), never the better one."""
    a = result(xfer_job(1, "a2b"), xfer_measures(1, margins=[first] * transfer.BITS, t_in=0.0,
                                                  t_rail=first * 1e-9))
    b = result(xfer_job(1, "b2a"), xfer_measures(1, margins=[second] * transfer.BITS, t_in=0.0,
                                                  t_rail=second * 1e-9))
    figs = {m.figure: m.value for m in transfer.reduce([a, b])}
    assert figs["source_margin"] == min(first, second)
    assert figs["transfer_time"] == pytest.approx(max(first, second) * 1e-9)
    assert figs["transfer_time_a2b"] == pytest.approx(max(first * 1e-9, 1.0e-9))


# ---- write (G22) --------------------------------------------------------------------------------------

def write_result(data, hi=VDD, lo=0.0, t_flip=1.0e-9):
    q, qb = (hi, lo) if data else (lo, hi)
    m = {"t_in": 0.1e-9, "f_q": q, "f_qb": qb}
    if t_flip is not None:
        m["t_flip"] = t_flip
    return result(runner.Job("write_time", write_time.TEMPLATE, {"data": data, "netlist": "schematic"}, vdd=VDD), m)


def write_figs(*rs):
    return {m.figure: m.value for m in write_time.reduce(list(rs))}


@pytest.mark.parametrize("data", [1, 0])
@pytest.mark.parametrize("hi, lo, ok", [(HI + UV, LO - UV, True), (HI - UV, 0.0, False), (HI, 0.0, False),
                                        (VDD, LO + UV, False), (VDD, LO, False)])
def test_write_must_reach_90_and_10_percent(data, hi, lo, ok):
    f = write_figs(write_result(data, hi, lo))
    assert f["write_ok"] == float(ok)
    assert f["write_time"] == (pytest.approx(0.9e-9) if ok else math.inf)
    assert results.fails(Measured("col16w", "write_ok", "bool", f["write_ok"]), ROWS) is (not ok)


def test_write_that_never_flips_is_inf_and_not_ok():
    f = write_figs(write_result(1, t_flip=math.nan), write_result(0))
    assert f == {"write_time": math.inf, "write_ok": 0.0}


def test_write_t_flip_never_printed_is_a_sim_error_naming_it():
    with pytest.raises(runner.SimError, match="t_flip not printed"):
        write_time.reduce([write_result(1, t_flip=None)])


def test_full_rail_window_is_strict_on_both_nodes():
    assert tran.full_rail(HI + UV, LO - UV, VDD)
    assert not tran.full_rail(HI, LO - UV, VDD) and not tran.full_rail(HI + UV, LO, VDD)
    assert not tran.full_rail(math.nan, 0.0, VDD) and not tran.full_rail(VDD, math.nan, VDD)


# ---- 10T column mates (G23) ---------------------------------------------------------------------------

def colmate(dend=VDD, q0_end=0.0):
    rows = assist_column.ROWS
    m = {"write_time": 1e-9, "vvdd_min": 1.2, "q0_end": q0_end}
    for k in range(1, rows):
        m[f"dmin{k}"], m[f"dend{k}"] = 0.5, (dend if k == rows - 1 else VDD)
    job = runner.Job("assist_column", assist_column.TEMPLATE, {"rows": rows, "netlist": "schematic"}, vdd=VDD)
    return {n: v for n, _, v in assist_column._figures(job, m)}["colmate_retained"]


@pytest.mark.parametrize("dend, q0_end, kept", [
    (VDD / 2 + UV, LO - UV, 1.0), (VDD / 2, 0.0, 0.0), (VDD / 2 - UV, 0.0, 0.0),
    (VDD, LO, 0.0), (VDD, LO + UV, 0.0), (math.nan, 0.0, 0.0)])
def test_colmate_retained_thresholds(dend, q0_end, kept):
    """A mate keeps its data if |Q - QB| at the end is above VDD/2; the written row flipped if its Q ends
    below 10 % of VDD."""
    assert colmate(dend, q0_end) == kept


# ---- write trip (G18) ---------------------------------------------------------------------------------

def trip_result(**m):
    return result(runner.Job("write_trip", write_trip.TEMPLATE, {"block": "cell8t", "netlist": "schematic"}), m)


def trip(**m):
    return {x.figure: x.value for x in write_trip.reduce([trip_result(**m)])}["write_trip"]


def test_write_trip_nan_polarity_gives_nan_which_fails_its_row():
    row = ROWS["write_trip"]
    for a, b in ((math.nan, 0.5), (0.5, math.nan)):
        v = trip(trip_q1to0=a, trip_q0to1=b)
        assert v != v and not row.passes(v)


def test_write_trip_smaller_polarity_at_its_limit_passes_and_just_under_fails():
    row = ROWS["write_trip"]
    assert row.passes(trip(trip_q1to0=row.limit, trip_q0to1=0.5))
    assert not row.passes(trip(trip_q1to0=0.5, trip_q0to1=row.limit - UV))


@pytest.mark.parametrize("missing", ["trip_q1to0", "trip_q0to1"])
def test_write_trip_missing_measure_is_a_sim_error(missing):
    m = {"trip_q1to0": 0.5, "trip_q0to1": 0.5}
    del m[missing]
    with pytest.raises(runner.SimError, match="not printed"):
        write_trip.reduce([trip_result(**m)])


# ---- tran step verdict (G24) --------------------------------------------------------------------------

def tm(figure, value, unit="s", corner="ss", temp=125):
    return Measured("col16", figure, unit, value, None, corner, temp)


def test_tran_passes_bool_flags_by_the_check_rule():
    good = [tm("read_access", 1e-9), tm("read1_ok", 1.0, "bool")]
    assert tran._passes(good, ROWS)
    assert not tran._passes([tm("read_access", 1e-9), tm("read1_ok", 0.0, "bool")], ROWS)
    assert not tran._passes([tm("a_unchanged", 0.0, "bool")], ROWS)
    assert not tran._passes([tm("write_ok", math.nan, "bool")], ROWS)
    assert not tran._passes([], ROWS)      # nothing measured is no pass
    # one rule: the step and the check (results.fails) never disagree on a figure
    for m in good + [tm("read1_ok", 0.0, "bool"), tm("transfer_ok", 0.5, "bool"), tm("b_unchanged", 1.0, "bool"),
                     tm("transfer_time", math.inf), tm("read_access", math.nan)]:
        assert tran._passes([m], ROWS) is not results.fails(m, ROWS), m


def test_tran_passes_a_row_at_its_limit_and_fails_one_ps_past_where_the_row_applies():
    for name in ("read_access", "transfer_time"):
        lim = ROWS[name].limit
        assert tran._passes([tm(name, lim)], ROWS)
        assert not tran._passes([tm(name, lim + PS)], ROWS)
        assert tran._passes([tm(name, lim + PS, corner="tt", temp=27)], ROWS)   # the row does not apply there


# ---- pattern test: bits and verdict (G26, G27) --------------------------------------------------------

@pytest.fixture(scope="module")
def pattern_job():
    return pattern.jobs(*pattern.CI_POINT)[0]


def good_reads(job):
    """Every sampled DOUT at the rail the model expects."""
    p = job.params
    m = {}
    for k, want in enumerate(regfile_model.expected_reads(p["rows"], p["cols"], p["vectors"])):
        for f, word in zip("ab", want):
            if word is not None:
                for c in range(p["cols"]):
                    m[pattern.sample_name(f, k, c)] = VDD if word >> c & 1 else 0.0
    return m


def first_bit(job, m, value):
    """(name, cycle, file, row, bit) of the first sampled bit the model expects to be `value`."""
    p = job.params
    for name, volts in m.items():
        if name.startswith("rd_") and (volts > 0) == bool(value):
            _, f, k, c = name.split("_")
            k, c = int(k[1:]), int(c[1:])
            return name, k, f.upper(), getattr(p["vectors"][k], f"read_{f}"), c
    raise AssertionError(value)


def test_pattern_check_one_wrong_bit_is_one_mismatch_at_its_address(pattern_job):
    m = good_reads(pattern_job)
    clean = pattern.check(result(pattern_job, m))
    assert clean["mismatches"] == [] and clean["bits"] == len(m) > 0
    for value in (1, 0):
        name, k, f, row, c = first_bit(pattern_job, m, value)
        wrong = dict(m, **{name: 0.0 if value else VDD})
        got = pattern.check(result(pattern_job, wrong))
        assert got["mismatches"] == [(k, f, row, c, value, wrong[name])]
        assert got["bits"] == clean["bits"]


def test_pattern_bit_at_half_vdd_reads_0_and_one_mv_above_reads_1(pattern_job):
    m = good_reads(pattern_job)
    one, zero = first_bit(pattern_job, m, 1)[0], first_bit(pattern_job, m, 0)[0]
    at = pattern.check(result(pattern_job, dict(m, **{one: VDD / 2, zero: VDD / 2})))
    assert [(mm[4], mm[5]) for mm in at["mismatches"]] == [(1, VDD / 2)]      # the 1 is lost, the 0 holds
    assert at["worst_margin"] == 0.0
    above = pattern.check(result(pattern_job, dict(m, **{one: VDD / 2 + 1e-3, zero: VDD / 2 + 1e-3})))
    assert [(mm[4], mm[5]) for mm in above["mismatches"]] == [(0, VDD / 2 + 1e-3)]


CLEAN = {"mismatches": [], "bits": 32}


@pytest.mark.parametrize("kind", ["read", "transfer"])
def test_pattern_verdict_delay_at_the_spec_limit_passes_and_1_ps_past_fails(kind):
    lim = ROWS[pattern.ROW_OF[kind]].limit
    other = {"read": "transfer", "transfer": "read"}[kind]
    assert lim == 2.0e-9
    assert pattern.verdict(CLEAN, {kind: [1e-9, lim], other: [1e-9]}, ROWS)
    assert not pattern.verdict(CLEAN, {kind: [1e-9, 2.001e-9], other: [1e-9]}, ROWS)
    assert not pattern.verdict(CLEAN, {kind: [1e-9, lim + PS], other: [1e-9]}, ROWS)
    # the limit is the row's: a looser row passes the same delay
    looser = dict(ROWS, **{pattern.ROW_OF[kind]: dataclasses.replace(ROWS[pattern.ROW_OF[kind]], limit=3e-9)})
    assert pattern.verdict(CLEAN, {kind: [2.5e-9], other: [1e-9]}, looser)


def test_pattern_verdict_fails_on_a_wrong_bit_no_bits_or_an_untimed_read():
    d = {"read": [1e-9], "transfer": [1e-9]}
    assert pattern.verdict(CLEAN, d, ROWS)
    assert not pattern.verdict({"mismatches": [(3, "A", 1, 2, 1, 0.1)], "bits": 32}, d, ROWS)
    assert not pattern.verdict({"mismatches": [], "bits": 0}, d, ROWS)
    assert not pattern.verdict(CLEAN, {"read": [1e-9, math.nan], "transfer": [1e-9]}, ROWS)
    assert not pattern.verdict(CLEAN, {"read": [1e-9], "transfer": [math.inf]}, ROWS)
    assert not pattern.verdict(CLEAN, {"read": [], "transfer": [1e-9]}, ROWS)     # reads never timed
    assert pattern.verdict(CLEAN, {"read": [1e-9], "transfer": []}, ROWS)         # no storage nodes: read-back


# ---- block timing: deadlines and verdict (G29, G30) ---------------------------------------------------

@pytest.fixture(scope="module")
def block_job():
    return block_timing.jobs("ss", 125, rows=4, cols=4)[0]


def on_time(job, delay=1e-9):
    """Every read right and every timed edge `delay` after its pin."""
    m = good_reads(job)
    t = job.params["timing"]
    for n, _, t0 in t["read"]:
        m[n] = t0 + delay
    for kind, pre in (("transfer", "tq"), ("write", "tw")):
        for n, _, _, t0 in t[kind]:
            m[f"{pre}_{n}"] = m[f"{pre}b_{n}"] = t0 + delay
    return m


def test_block_deadline_is_inclusive_and_just_past_is_inf(block_job):
    t, dl = block_job.params["timing"], block_job.params["deadline"]
    m = on_time(block_job)
    f = block_timing.figures(result(block_job, m))
    assert f["read_access"] == pytest.approx(1e-9) and f["readback_errors"] == 0
    assert f["transfer_a2b"] == pytest.approx(1e-9) and f["write_time"] == pytest.approx(1e-9)
    n, _, t0 = t["read"][0]
    assert block_timing.figures(result(block_job, dict(m, **{n: dl[n]})))["read_access"] == dl[n] - t0
    assert block_timing.figures(result(block_job, dict(m, **{n: dl[n] + PS})))["read_access"] == math.inf
    assert block_timing.figures(result(block_job, dict(m, **{n: math.nan})))["read_access"] == math.inf
    x, _, _, x0 = next(e for e in t["transfer"] if e[0].startswith("b2a"))
    assert block_timing.figures(result(block_job, dict(m, **{f"tqb_{x}": dl[x]})))["transfer_b2a"] == dl[x] - x0
    late = block_timing.figures(result(block_job, dict(m, **{f"tqb_{x}": dl[x] + PS})))
    assert late["transfer_b2a"] == math.inf and late["transfer_a2b"] == pytest.approx(1e-9)
    w, _, _, w0 = t["write"][0]
    assert block_timing.figures(result(block_job, dict(m, **{f"tw_{w}": dl[w]})))["write_time"] == dl[w] - w0
    assert block_timing.figures(result(block_job, dict(m, **{f"twb_{w}": dl[w] + PS})))["write_time"] == math.inf


def test_block_nothing_timed_is_nan_and_a_wrong_readback_is_counted(block_job):
    m = on_time(block_job)
    untimed = dataclasses.replace(block_job, params=dict(block_job.params,
                                                         timing=dict(block_job.params["timing"], write=[])))
    assert math.isnan(block_timing.figures(result(untimed, m))["write_time"])
    name = first_bit(block_job, m, 1)[0]
    assert block_timing.figures(result(block_job, dict(m, **{name: 0.0})))["readback_errors"] == 1.0


def bm(figure, value, corner="ss", temp=125):
    return Measured("twin_rf", figure, "s", value, None, corner, temp, "extracted")


def test_block_verdict_rows_where_they_apply_and_no_wrong_readback():
    ok = [bm("read_access", 1e-9), bm("transfer_time", 1e-9), bm("readback_errors", 0.0)]
    assert block_timing.verdict(ok, ROWS)
    for name in ("read_access", "transfer_time"):
        lim = ROWS[name].limit
        assert block_timing.verdict(ok + [bm(name, lim)], ROWS)
        assert not block_timing.verdict(ok + [bm(name, lim + PS)], ROWS)
        assert not block_timing.verdict(ok + [bm(name, math.nan)], ROWS)
        assert block_timing.verdict(ok + [bm(name, lim + PS, "tt", 27)], ROWS)   # info at tt 27 C
    assert not block_timing.verdict(ok + [bm("readback_errors", 1.0, "tt", 27)], ROWS)   # at every point
    assert block_timing.verdict(ok + [bm("write_time", math.inf)], ROWS)                 # info: no row
    assert not block_timing.verdict([], ROWS)


# ---- DC data and the dc step verdict (G14, G15, G16, G25) ---------------------------------------------

def vtc_job(tmp_path, n_q, n_qb, v=0.6, off=0.0):
    """VTC files with n_q / n_qb points at supply v (+off, the supply column's error) and 20 at another."""
    for name, n in (("q", n_q), ("qb", n_qb)):
        x = np.linspace(0, v, n)
        rows_v = np.column_stack([x, v - x, np.full(n, v + off)])
        rows_o = np.column_stack([np.linspace(0, 1, 20), np.linspace(1, 0, 20), np.full(20, 1.0)])
        np.savetxt(tmp_path / f"vtc_nom_{name}.txt", np.vstack([rows_v, rows_o]))
    return runner.Job("hold_snm", "x.j2", {"data": str(tmp_path), "vdds": [v], "block": "cell8t"})


@pytest.mark.parametrize("n_q, n_qb, off, ok", [(10, 10, 0.0, True), (9, 10, 0.0, False), (10, 9, 0.0, False),
                                               (10, 10, 0.9e-6, True), (10, 10, 1.1e-6, False)])
def test_vtc_needs_10_points_at_its_supply_within_1_uv(tmp_path, n_q, n_qb, off, ok):
    job = vtc_job(tmp_path, n_q, n_qb, off=off)
    if ok:
        assert len(hold_snm.curves(job, None)[0.6][0]) == 10
    else:
        with pytest.raises(runner.SimError, match="no VTC at VDD 0.6"):
            hold_snm.curves(job, None)


def test_a_data_file_missing_or_empty_is_an_error(tmp_path):
    with pytest.raises(runner.SimError, match="missing or empty"):
        dc.load(tmp_path / "none.txt")
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(runner.SimError, match="missing or empty"):
        dc.load(tmp_path / "empty.txt")
    (tmp_path / "one.txt").write_text("1 2 3\n")
    assert dc.load(tmp_path / "one.txt").shape == (1, 3)


def test_a_missing_lobe_is_minus_inf_and_the_cell_does_not_hold():
    """A cell stuck at Q = 0 (QB high whatever Q, Q low whatever QB): the Q = 1 lobe does not exist."""
    q = np.linspace(0, VDD, 50)
    q0, q1, _ = dc.butterfly_lobes(q, np.full(50, VDD), q.copy(), np.zeros(50))
    assert q0 > 0 and q1 == -math.inf
    assert retention.retention({0.6: (q0, q1, []), 0.65: (0.1, 0.1, []), 0.55: (-0.1, -0.1, [])}) == 0.65
    assert not ROWS["hold_snm"].passes(min(q0, q1))


def dm(figure, value, corner="tt", temp=27):
    return Measured("cell8t", figure, "V", value, None, corner, temp)


def test_dc_verdict_rows_at_their_limit_and_half_select_above_zero():
    hold, trip = ROWS["hold_snm"].limit, ROWS["write_trip"].limit
    ok = [dm("hold_snm", hold), dm("write_trip", trip), dm("half_select_snm", UV)]
    assert dc.verdict(ok, ROWS)
    assert not dc.verdict(ok + [dm("hold_snm", hold - UV)], ROWS)
    assert not dc.verdict(ok + [dm("write_trip", trip - UV)], ROWS)
    assert not dc.verdict(ok + [dm("write_trip", math.nan)], ROWS)
    assert not dc.verdict(ok + [dm("half_select_snm", 0.0)], ROWS)            # functional: > 0
    assert not dc.verdict(ok + [dm("retention_voltage", 0.605)], ROWS)
    assert dc.verdict(ok + [dm("retention_voltage", 0.600)], ROWS)
    assert dc.verdict(ok + [dm("cell_leakage", 1e-9, "ss", 125)], ROWS)       # the row is tt 27 C only
    assert not dc.verdict(ok + [dm("cell_leakage", ROWS["cell_leakage"].limit * 1.001)], ROWS)
    assert not dc.verdict([], ROWS)
