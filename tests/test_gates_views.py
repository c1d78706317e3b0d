"""Every pass/fail decision of the views (gates G60-G69), each at its limit: a value just inside passes, one
just past fails, on each side and of each kind. Synthetic input only: no ngspice, OpenROAD or xschem runs."""
from __future__ import annotations

import math
from pathlib import Path

import pytest

from latchmargin import ROOT, results, runner, spec
from latchmargin.layout import twin_rf
from latchmargin.views import lef, liberty, symbol

PS = 1e-12                      # one step of a time limit
COLS = liberty.COLS
NAMES = [s.name for searches in liberty.SERIES.values() for s in searches]
SEARCH = {s.name: s for searches in liberty.SERIES.values() for s in searches}


# ---- G60 late_edges: an edge exactly at its window is in, 1 ps past is late ----

def edges(n=len(liberty.SLEWS), m=len(liberty.LOADS)) -> dict:
    """One point's read/precharge/transfer figures, every edge far inside its window."""
    zero = lambda: [[0.0] * m for _ in range(n)]
    return {"read_rise": zero(), "read_rise_tr": zero(), "pc_fall": zero(), "pc_fall_tr": zero(),
            "precharge": 0.0, "transfer": {"a2b": 0.0, "b2a": 0.0}}


def test_windows_are_the_phase_less_gaps_edge_and_half_ramp():
    """The limits themselves: phase - 2 gaps - the return edge - half the slew's ramp (1.8 V: 3.0 ns phase,
    1.2 V: 4.5 ns), and the transfer enable width less half its falling edge."""
    for vdd, phase in ((1.8, 3.0), (1.2, 4.5)):
        want = [phase - 0.8 - 0.1 - s * 1e9 * 1.25 / 2 for s in liberty.SLEWS]
        assert liberty.read_window(vdd) == pytest.approx([w * 1e-9 for w in want], abs=1e-18)
    assert liberty.XFER_WINDOW == pytest.approx(2.15e-9, abs=1e-18)
    assert min(liberty.read_window(1.8)) == liberty.read_window(1.8)[-1]   # the last slew's is the smallest


@pytest.mark.parametrize("vdd", [1.8, 1.2])
@pytest.mark.parametrize("what, delay, tr", [("read", "read_rise", "read_rise_tr"),
                                             ("DOUT fall", "pc_fall", "pc_fall_tr")])
@pytest.mark.parametrize("i", range(len(liberty.SLEWS)))
def test_read_edge_at_its_window_is_in_one_ps_past_is_late(vdd, what, delay, tr, i):
    win = liberty.read_window(vdd)[i]
    for j in range(len(liberty.LOADS)):
        d = edges()
        d[delay][i][j], d[tr][i][j] = win / 2, win / 2          # delay + transition == win exactly
        assert liberty.late_edges(d, vdd) == []
        d[tr][i][j] = win / 2 + PS
        late = liberty.late_edges(d, vdd)
        assert len(late) == 1 and late[0].startswith(f"{what} slew {i} load {j}:"), late


@pytest.mark.parametrize("vdd", [1.8, 1.2])
@pytest.mark.parametrize("delay", ["read_rise", "pc_fall"])
def test_each_slew_column_has_its_own_window(vdd, delay):
    """An edge that fits the first slew's (widest) window is late in every later slew's column."""
    wins = liberty.read_window(vdd)
    for i in range(1, len(wins)):
        d = edges()
        d[delay][i][0] = wins[0]
        late = liberty.late_edges(d, vdd)
        assert len(late) == 1 and f"slew {i} load 0" in late[0], late


@pytest.mark.parametrize("vdd", [1.8, 1.2])
def test_precharge_at_the_smallest_window_is_in_one_ps_past_is_late(vdd):
    win = liberty.read_window(vdd)[-1]
    d = edges()
    d["precharge"] = win
    assert liberty.late_edges(d, vdd) == []
    for late_by in (PS, liberty.read_window(vdd)[0] - win):   # 1 ps past; at the first slew's window
        d["precharge"] = win + late_by
        late = liberty.late_edges(d, vdd)
        assert len(late) == 1 and late[0].startswith("precharge"), late


@pytest.mark.parametrize("vdd", [1.8, 1.2])
@pytest.mark.parametrize("k", ["a2b", "b2a"])
def test_transfer_at_its_window_is_in_one_ps_past_is_late(vdd, k):
    d = edges()
    d["transfer"][k] = liberty.XFER_WIDTH - liberty.EDGE / 2
    assert liberty.late_edges(d, vdd) == []
    d["transfer"][k] += PS
    late = liberty.late_edges(d, vdd)
    assert len(late) == 1 and late[0].startswith(f"transfer {k}"), late


# ---- G61 probe_passed: q above VDD/2 holds 1, below holds 0, exactly VDD/2 holds neither ----

def probe(series: str, want: dict, q: dict, vdd: float = 1.8) -> runner.Result:
    job = runner.Job("liberty", "x.j2", params={"want": want}, vdd=vdd)
    return runner.Result(job, {None: q}, Path("."), 0.0)


def all_q(want: int, vdd: float = 1.8) -> tuple[dict, dict]:
    names = [f"q_{f}{c}" for f in "ab" for c in range(COLS)]
    return {n: want for n in names}, {n: vdd * want for n in names}


UP, DOWN = math.inf, -math.inf
# (want, q relative to VDD/2: None exactly at it, else one float step towards UP/DOWN, or NaN, passes?)
PROBE_CASES = [(1, None, False), (1, UP, True), (1, DOWN, False),
               (0, None, False), (0, DOWN, True), (0, UP, False),
               (1, "nan", False), (0, "nan", False)]


def _q(half, toward):
    return half if toward is None else math.nan if toward == "nan" else math.nextafter(half, toward)


@pytest.mark.parametrize("vdd", [1.8, 1.2])
@pytest.mark.parametrize("want, toward, ok", PROBE_CASES)
def test_probe_one_column_at_half_vdd(vdd, want, toward, ok):
    """DIN series: one column per site; site (a, col 0) is search 0's first."""
    w, q = all_q(want, vdd)
    q["q_a0"] = _q(vdd / 2, toward)
    got = liberty.probe_passed(probe("din_setup", w, q, vdd), "din_setup")
    assert got[0][0] is ok
    assert all(got[0][1:]) and all(got[1])                 # every other site still passes


@pytest.mark.parametrize("want, toward, ok", PROBE_CASES)
def test_probe_whole_file_site_needs_every_column(want, toward, ok):
    """WE series: a site is a whole file; one column at the limit decides the file's site."""
    w, q = all_q(want)
    q[f"q_a{COLS - 1}"] = _q(0.9, toward)
    assert liberty.probe_passed(probe("we", w, q), "we") == [[ok], [True]]


# ---- G62 narrow: no_pass when hi itself fails, all_pass when lo itself passes ----

LO, HI = -1.0e-9, 2.0e-9


def test_narrow_fail_at_hi_is_no_pass_one_step_below_is_not():
    assert liberty.narrow(LO, HI, [LO, HI], [False, False]) == (LO, HI, "no_pass")
    assert liberty.narrow(LO, HI, [LO, HI - PS], [False, False]) == (HI - PS, HI, "ok")


def test_narrow_pass_at_lo_is_all_pass_one_step_above_is_not():
    assert liberty.narrow(LO, HI, [LO, HI], [True, True]) == (LO, LO, "all_pass")
    assert liberty.narrow(LO, HI, [LO + PS, HI], [True, True]) == (LO, LO + PS, "ok")


def test_narrow_keeps_the_trailing_passing_run():
    """hi = the lowest probe of the passing run that reaches the top; lo = the largest failure below it."""
    xs = [0.0, 0.5e-9, 1.0e-9, 1.5e-9]
    assert liberty.narrow(LO, HI, xs, [True, False, True, True]) == (0.5e-9, 1.0e-9, "ok")
    assert liberty.narrow(LO, HI, xs, [False, False, False, True]) == (1.0e-9, 1.5e-9, "ok")
    assert liberty.narrow(LO, HI, xs, [False, False, False, False]) == (1.5e-9, HI, "ok")


# ---- G63 search_writes: driven by a model of the write decks ----

def t50(pwl: list, k: int) -> float:
    """The 50% time of the k-th edge of a liberty._pwl list."""
    return (pwl[1 + 2 * k][0] + pwl[2 + 2 * k][0]) / 2


def offset(kind: str, stim: dict, F: str, col) -> float:
    """The offset a write deck applies, read back from its stimulus against WWL's fall (so write_job's sign
    convention is checked too): setup = the edge that much before, hold = that much after."""
    fall = t50(stim[f"WWL_{F}0"], 1)
    assert fall == pytest.approx(liberty.T_WWL_FALL, abs=1e-18)
    if kind == "din_setup":
        return fall - t50(stim[f"DIN_{F}{col}"], 0)
    if kind == "din_hold":
        return t50(stim[f"DIN_{F}{col}"], 0) - fall
    if kind == "we_setup":
        return fall - t50(stim[f"WE_{F}"], 0)
    return t50(stim[f"WE_{F}"], 1) - fall                  # we_hold: WE rises with WWL, falls x after it


def deck_model(thresholds: dict, skew: float = 2 * PS):
    """A stand-in for runner.run on write decks: a probe writes correctly iff its offset >= the threshold of
    its search (thresholds {(corner, temp): {search name: s}}); it prints what the real deck prints
    (job.expect: q_<f><c> at the end of the write, wwl_skew_<f>). .rounds: decks per call."""
    def run(jobs):
        run.rounds.append(len(jobs))
        out = []
        for job in jobs:
            series = job.tag[2:].rsplit("_", 1)[0]          # w_<series>_<step>
            stim, want = dict(job.params["stimulus"]), job.params["want"]
            m = {f"wwl_skew_{f}": (-1) ** (f == "b") * skew for f in "ab"}
            for s, sites in zip(liberty.SERIES[series], liberty.probe_sites(series)):
                thr = thresholds[(job.corner, job.temp)][s.name]
                for f, col in sites:
                    wrote = offset(s.kind, stim, f.upper(), col) >= thr
                    for c in range(COLS) if col is None else [col]:
                        m[f"q_{f}{c}"] = job.vdd * (want[f"q_{f}{c}"] if wrote else 1 - want[f"q_{f}{c}"])
            assert sorted(m) == sorted(job.expect), job.expect
            out.append(runner.Result(job, {None: m}, Path("."), 0.0))
        return out
    run.rounds = []
    return run


def search(thresholds: dict, vdd: float = 1.8):
    model = deck_model(thresholds)
    return liberty.search_writes(list(thresholds), progress=lambda *_: None, vdd=vdd, run=model), model


def inside(s, frac: float) -> float:
    return s.lo + frac * (s.hi - s.lo)


def test_search_finds_each_threshold_on_its_passing_side_within_tol():
    """Two points with different thresholds: each value in [threshold, threshold + BISECT_TOL], never below
    (the .lib must not promise less than was simulated)."""
    thr = {("tt", 27): {n: inside(SEARCH[n], 0.3137 + 0.05 * k) for k, n in enumerate(NAMES)},
           ("ss", 125): {n: inside(SEARCH[n], 0.7071 - 0.05 * k) for k, n in enumerate(NAMES)}}
    out, model = search(thr)
    for pt, want in thr.items():
        assert out[pt]["wwl_skew"] == pytest.approx(2 * PS)
        for n, t in want.items():
            value, status = out[pt][n]
            assert status == "ok" and t <= value <= t + liberty.BISECT_TOL, (pt, n, t, value)
    assert len(model.rounds) <= liberty.MAX_ROUNDS


@pytest.mark.parametrize("vdd", [1.8, 1.2])
def test_search_statuses_at_the_range_ends(vdd):
    """Threshold 1 ps below lo: all_pass (value lo); 1 ps above lo: a search; 1 ps above hi: no_pass;
    1 ps below hi: a search ending at most at hi. One point per case, every search at once."""
    cases = {("tt", 27): lambda s: s.lo - PS, ("ss", 125): lambda s: s.lo + PS,
             ("ff", -40): lambda s: s.hi + PS, ("sf", 27): lambda s: s.hi - PS}
    thr = {pt: {n: f(SEARCH[n]) for n in NAMES} for pt, f in cases.items()}
    out, _ = search(thr, vdd)
    for n in NAMES:
        s = SEARCH[n]
        assert out[("tt", 27)][n] == (s.lo, "all_pass"), n
        assert out[("ff", -40)][n][1] == "no_pass", n
        for pt in (("ss", 125), ("sf", 27)):
            value, status = out[pt][n]
            t = thr[pt][n]
            assert status == "ok" and t <= value <= min(t + liberty.BISECT_TOL, s.hi), (pt, n, value)


ROUNDING_RANGE = (0.1e-9, 0.7e-9)     # lo + (hi - lo) rounds 1e-25 s below hi here


@pytest.mark.parametrize("lo, hi", sorted({(s.lo, s.hi) for s in SEARCH.values()} | {ROUNDING_RANGE}))
def test_first_round_probes_the_ends_exactly(lo, hi):
    for n in (1, 2, 8):
        xs = liberty.next_offsets(lo, hi, n, 0)
        assert len(xs) == n and xs[-1] == hi and (n == 1 or xs[0] == lo), xs
    assert liberty.next_offsets(lo, hi, 1, 1) == [lo]


def test_failing_hi_is_no_pass_whatever_the_range(monkeypatch):
    """On a range where the interpolated top probe would round below hi, a write failing everywhere must
    still end no_pass (not 'ok' at an hi that was never simulated passing)."""
    lo, hi = ROUNDING_RANGE
    monkeypatch.setitem(liberty.SERIES, "din_setup", [liberty.Search("din_setup", e, lo, hi) for e in ("rise", "fall")])
    thr = {("tt", 27): {n: (hi + PS if n.startswith("din_setup") else inside(SEARCH[n], 0.5)) for n in NAMES}}
    out, _ = search(thr)
    assert out[("tt", 27)]["din_setup_rise"][1] == out[("tt", 27)]["din_setup_fall"][1] == "no_pass"


def test_searching_ends_at_exactly_bisect_tol():
    tol = liberty.BISECT_TOL
    assert not liberty.searching([0.0, tol, "ok"])
    assert liberty.searching([0.0, math.nextafter(tol, 1.0), "ok"])
    assert not liberty.searching([0.0, 1e-9, "all_pass"]) and not liberty.searching([0.0, 1e-9, "no_pass"])


def _we_cap_tol(margin: float) -> float:
    """A BISECT_TOL at which the WE setup search (one probe per round: the hi end, the lo end, then halving
    its range each round) needs MAX_ROUNDS rounds (margin > 1) or one more (margin < 1). The WE hold range
    is the narrower one, so at margin 0.99 it still finishes in MAX_ROUNDS."""
    s, h = SEARCH["we_setup_rise"], SEARCH["we_hold_fall"]
    assert s.hi - s.lo > (h.hi - h.lo) / 0.99
    return margin * (s.hi - s.lo) / 2 ** (liberty.MAX_ROUNDS - 2)


def test_search_needing_exactly_max_rounds_finishes(monkeypatch):
    monkeypatch.setattr(liberty, "BISECT_TOL", _we_cap_tol(1.01))
    thr = {("tt", 27): {n: inside(SEARCH[n], 0.3137) for n in NAMES}}
    out, model = search(thr)
    assert len(model.rounds) == liberty.MAX_ROUNDS == 16
    for n in NAMES:
        value, status = out[("tt", 27)][n]
        assert status == "ok" and thr[("tt", 27)][n] <= value <= thr[("tt", 27)][n] + liberty.BISECT_TOL


def test_search_needing_one_round_more_raises_naming_it(monkeypatch):
    monkeypatch.setattr(liberty, "BISECT_TOL", _we_cap_tol(0.99))
    thr = {("tt", 27): {n: inside(SEARCH[n], 0.3137) for n in NAMES}}
    model = deck_model(thr)
    with pytest.raises(RuntimeError, match="1 searches .* after 16 rounds: tt 27 C we_setup_rise$") as e:
        liberty.search_writes(list(thr), progress=lambda *_: None, run=model)
    assert "we_hold_fall" not in str(e.value)
    assert len(model.rounds) == liberty.MAX_ROUNDS


# ---- G64 write_verdict: ok and all_pass pass, one no_pass fails ----

def writes(status: str = "ok") -> dict:
    return {"write": {"wwl_skew": 2 * PS, **{n: (0.1e-9, status) for n in NAMES}}}


def test_write_verdict_ok_and_all_pass_pass():
    assert liberty.write_verdict({("tt", 27): writes("ok"), ("ss", 125): writes("all_pass")})
    mixed = writes("ok")
    mixed["write"][NAMES[0]] = (-1e-9, "all_pass")
    assert liberty.write_verdict({("tt", 27): mixed})


@pytest.mark.parametrize("name", NAMES)
def test_write_verdict_one_no_pass_fails(name):
    bad = writes("ok")
    bad["write"][name] = (2e-9, "no_pass")
    assert not liberty.write_verdict({("tt", 27): writes("ok"), ("ss", 125): bad})


def test_write_verdict_missing_search_or_point_fails():
    short = writes("ok")
    del short["write"][NAMES[-1]]
    assert not liberty.write_verdict({("tt", 27): short})
    assert not liberty.write_verdict({})


# ---- G65 block_area: the block step's area_block row, the array's only when that step never ran ----

def block_csv(folder: Path, figs: list) -> Path:
    return results.write("block_layout", figs, spec.load(), folder)


def area_fig(block: str, figure: str, value: float) -> results.Figure:
    return results.Figure(block, figure, "layout", 27, value, "um2")


def test_block_step_writes_the_figure_liberty_reads():
    text = (ROOT / "latchmargin" / "layout" / "block.py").read_text()
    assert any(f'"{liberty.AREA_FIGURE}", "layout"' in ln and "Figure(" in ln for ln in text.splitlines())
    assert liberty.AREA_BLOCK == "block16x8"


def test_block_area_from_the_block_step(tmp_path, monkeypatch):
    monkeypatch.setattr(results, "RESULTS", tmp_path)
    block_csv(tmp_path, [area_fig("block4x4", "area_block", 1500.0), area_fig("block16x8", "area_per_bit", 19.5),
                         area_fig("block16x8", "area_block", 5000.0)])
    area, src = liberty.block_area()
    assert area == 5000.0 and "block16x8 area_block" in src and "ARRAY" not in src


def test_block_area_falls_back_only_without_the_block_step(tmp_path, monkeypatch):
    monkeypatch.setattr(results, "RESULTS", tmp_path)
    area, src = liberty.block_area()
    assert area == twin_rf.area_report(16, 8)["array_with_straps_um2"]
    assert src.startswith("ARRAY AREA ONLY, NOT THE BLOCK") and "block step" in src


@pytest.mark.parametrize("figs", [
    [area_fig("block16x8", "block_area", 5000.0), area_fig("block16x8", "area", 5000.0)],   # the old names
    [area_fig("block4x4", "area_block", 1500.0)],                                          # only the CI form
    [area_fig("block16x8", "area_block", 0.0)],
    [area_fig("block16x8", "area_block", math.nan)],
], ids=["old_names", "only_4x4", "zero", "nan"])
def test_block_area_missing_from_the_block_step_raises(tmp_path, monkeypatch, figs):
    monkeypatch.setattr(results, "RESULTS", tmp_path)
    block_csv(tmp_path, figs)
    with pytest.raises(RuntimeError, match="block16x8 area_block"):
        liberty.block_area()


def point_figures() -> dict:
    t = [[0.2e-9 + 0.01e-9 * (i + j) for j in range(len(liberty.LOADS))] for i in range(len(liberty.SLEWS))]
    return {"read_rise": t, "read_rise_tr": t, "pc_fall": t, "pc_fall_tr": t, "precharge": 0.5e-9,
            "transfer": {"a2b": 0.9e-9, "b2a": 0.9e-9}, "caps": {p: 2e-15 for p in liberty.PIN_CLASSES},
            "leakage_a": 1e-9, "seconds": 60.0, "write_seconds": 60.0, **writes("ok")}


@pytest.mark.parametrize("ran", [True, False], ids=["block_step_ran", "no_block_step"])
def test_lib_and_report_name_the_area_source(tmp_path, monkeypatch, ran):
    monkeypatch.setattr(results, "RESULTS", tmp_path)
    if ran:
        block_csv(tmp_path, [area_fig("block16x8", "area_block", 5000.0)])
    area = 5000.0 if ran else twin_rf.area_report(16, 8)["array_with_straps_um2"]
    d = point_figures()
    lib = liberty.liberty_text("tt", 27, "tt_027C_1v80", d)
    rep = liberty.report({("tt", 27): d}, 60.0)
    assert f"    area : {area:.2f};" in lib
    src = "Area: block layout area (block16x8 area_block)" if ran else "Area: ARRAY AREA ONLY, NOT THE BLOCK"
    assert src in lib
    assert f"Area in the .lib: {area:.0f} um2, " + src[len("Area: "):] in rep


# ---- G66 LEF compare: SIZE within 0.0025 um on each axis, pins, directions, obstructions ----

DIRS = {"WWL_A": "in", "BL_A": "inout", "VDD": "supply", "VSS": "supply"}
SIZE = (3.2, 5.565)


def macro(size=SIZE, **change) -> lef.Macro:
    pins = {p: (lef.LEF_DIRECTION[d], lef.LEF_USE.get(p, "SIGNAL"), ["met1"]) for p, d in DIRS.items()}
    m = lef.Macro("cell8t", size, pins, ["met1", "li1"])
    for k, v in change.items():
        setattr(m, k, v)
    return m


def lef_compare(m: lef.Macro) -> list[str]:
    return lef.compare(m, "cell8t", list(DIRS), SIZE, DIRS.get)


@pytest.mark.parametrize("axis", [0, 1], ids=["width", "height"])
@pytest.mark.parametrize("sign", [1, -1], ids=["larger", "smaller"])
@pytest.mark.parametrize("off, ok", [(0.0025, True), (0.0026, False), (0.0030, False)])
def test_lef_size_tolerance(axis, sign, off, ok):
    size = list(SIZE)
    size[axis] += sign * off
    bad = lef_compare(macro(tuple(size)))
    assert bad == [] if ok else (len(bad) == 1 and "SIZE" in bad[0]), bad


def test_lef_macro_as_written_matches():
    assert lef_compare(macro()) == []


def _pins(**override):
    pins = dict(macro().pins)
    pins.update(override)
    return {p: v for p, v in pins.items() if v is not None}


@pytest.mark.parametrize("change, says", [
    ({"name": "cell8x"}, "expected cell8t"),
    ({"pins": _pins(BL_A=None)}, "missing ['BL_A']"),
    ({"pins": _pins(EXTRA=("INPUT", "SIGNAL", ["met1"]))}, "extra ['EXTRA']"),
    ({"pins": _pins(WWL_A=("INPUT", "SIGNAL", []))}, "pin WWL_A has no shape"),
    ({"pins": _pins(WWL_A=("OUTPUT", "SIGNAL", ["met1"]))}, "pin WWL_A is OUTPUT/SIGNAL"),
    ({"pins": _pins(VDD=("INOUT", "SIGNAL", ["met1"]))}, "pin VDD is INOUT/SIGNAL"),
    ({"obstruction_layers": []}, "no obstructions"),
], ids=["name", "missing_pin", "extra_pin", "no_shape", "direction", "use", "no_obstruction"])
def test_lef_each_difference_is_reported(change, says):
    bad = lef_compare(macro(**change))
    assert len(bad) == 1 and says in bad[0], bad


def test_outline_note_uses_the_same_tolerance():
    assert lef.size_matches((7.0, 11.0), (7.0025, 10.9975))
    assert not lef.size_matches((7.0, 11.0), (7.0, 10.997))


# ---- G67 OpenROAD log: our warnings and errors fail, the tech LEF's do not, nor a clean exit ----

TLEF = "/opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
OURS = "/work/build/views/cell8t.lef"
CLEAN = "\n".join([
    f"[INFO ODB-0227] LEF file: {TLEF}, created 14 layers, 25 vias",
    f"[INFO ODB-0227] LEF file: {OURS}, created 1 library cells",
    "LM_MACRO cell8t 3.2 5.565",
    "LM_PIN WWL_A INPUT SIGNAL met1", "LM_PIN WWL_A INPUT SIGNAL met1", "LM_PIN VDD INOUT POWER met1",
    "LM_OBS met1", "LM_OBS li1", ""])


def test_openroad_clean_log_is_parsed():
    m = lef.parse_openroad(CLEAN, 0)["cell8t"]
    assert m.size == (3.2, 5.565) and m.obstruction_layers == ["met1", "li1"]
    assert m.pins == {"WWL_A": ("INPUT", "SIGNAL", ["met1", "met1"]), "VDD": ("INOUT", "POWER", ["met1"])}


def test_openroad_warning_about_the_tech_lef_passes():
    log = (f"[WARNING ODB-0220] WARNING (LEFPARS-2008): NOWIREEXTENSIONATPIN statement is obsolete. See file "
           f"{TLEF} at line 2.\n" + CLEAN)
    assert "cell8t" in lef.parse_openroad(log, 0)


@pytest.mark.parametrize("line", [
    f"[WARNING ODB-0219] Error: ERROR (LEFPARS-1): Lef parser has encountered an error in file {OURS} at line 2",
    f"[WARNING ODB-0220] WARNING (LEFPARS-2008): NOWIREEXTENSIONATPIN statement is obsolete. See file {OURS}",
    f"[ERROR ODB-0292] LEF data from {OURS} is discarded due to errors",
], ids=["parser_error", "warning", "error"])
def test_openroad_warning_or_error_about_our_lef_fails(line):
    with pytest.raises(RuntimeError, match="openroad read_lef failed"):
        lef.parse_openroad(CLEAN + line + "\n", 0)


def test_openroad_nonzero_exit_fails():
    with pytest.raises(RuntimeError, match=r"exit 1\)"):
        lef.parse_openroad(CLEAN, 1)


# ---- G69 symbols: the netlisted instance's nodes are the subckt's pins, in order, and its name ----

SUBCKTS = [("cell8t", ["WWL_A", "RWL_A", "WBL_A", "WBLB_A", "RBL_A", "VDD", "VSS"]),
           ("twin_cell", ["WWL_A", "RWL_A", "WWL_B", "RWL_B", "T", "VSSA", "VSSB", "VDD", "VSS"])]
SYMS = ["cell8t.sym", "twin_cell.sym"]


def netlist(nodes1=None, name1="twin_cell") -> str:
    """An xschem netlist of instance_schematic's two instances (continuation lines, a parameter token)."""
    n0, n1 = SUBCKTS[0][1], SUBCKTS[1][1] if nodes1 is None else nodes1
    return "\n".join(["** sch_path: /tmp/symbols_top.sch", "**.subckt symbols_top",
                      f"x0 {' '.join(n0[:4])}", f"+ {' '.join(n0[4:])} cell8t",
                      f"x1 {' '.join(n1)} {name1} m=1", "**.ends", ".end", ""])


def test_netlist_with_the_pins_in_order_passes():
    assert symbol.compare_netlist(netlist(), SYMS, SUBCKTS) == []


def _swap(p, i, j):
    p = list(p)
    p[i], p[j] = p[j], p[i]
    return p


PINS1 = SUBCKTS[1][1]


@pytest.mark.parametrize("text, says", [
    (netlist(_swap(PINS1, 2, 3)), "first difference at position 2"),
    (netlist(PINS1[:-1]), "missing ['VSS']"),
    (netlist(PINS1 + ["EXTRA"]), "extra ['EXTRA']"),
    (netlist(name1="twin_celx"), "netlists subckt twin_celx, expected twin_cell"),
    (netlist().replace("\nx1 ", "\nx9 "), "no instance x1"),
], ids=["swapped", "missing", "extra", "wrong_subckt", "no_instance"])
def test_netlist_difference_fails_naming_the_symbol(text, says):
    bad = symbol.compare_netlist(text, SYMS, SUBCKTS)
    assert len(bad) == 1 and bad[0].startswith("twin_cell.sym: ") and says in bad[0], bad
