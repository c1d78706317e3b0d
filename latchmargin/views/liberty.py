"""Liberty views of the 16x8 twin register file block, one per corner, from its own characterization.

Every number in views/twin_rf16x8_<corner>.lib comes from a transient simulation of the whole
transistor-level block as laid out (pattern.block_netlist(16, 8, twin=TWIN): cells, drivers, precharge, sense, write drivers,
RC lines) with sources only at its pins (benches/liberty_block.spice.j2):

- read: RWL_x<r> -> DOUT_x<c> rising (a read of a 1 discharges the read bitline, the sense inverter
  rises) and PC -> DOUT falling (precharge clears DOUT: the only way DOUT falls), delay and transition,
  a table over input slew x output load, each entry its own measured edge. Selected row 0 (far end of
  the bitline), column 7 (far end of the word line), the other 15 rows holding 0; worst of files A, B.
- precharge: PC 50% -> the far end of the read bitline back at 90% VDD after a read: PC min pulse width.
- transfer: TA2B/TB2A 50% -> the destination nodes at 90%/10% (every cell changes; far and near
  rows, far columns). The destination is internal, so the .lib carries it as a min pulse width.
- write: setup and hold of DIN_x (rising, falling) and setup/hold of WE_x against WWL_x falling, by
  bisection: each step is one simulated write phase, pass = all 8 bits of row 0 end with the value
  the write must leave (setup: the new data; hold: the old data).
- pin capacitance: charge drawn by a 0.1 ns rising edge on one pin of each class over VDD.
- leakage: VDD current with every input low and the storage held (checkerboard in A, inverse in B).

The supply is a parameter: every PWL level, threshold, .ic, measurement and the .lib's voltage_map and
nom_voltage follow `vdd` (1.8 V: the sign-off views; 1.2 V: the low-supply mode of issue 10).

    python -m latchmargin liberty               -> views/twin_rf16x8_<corner>_1v80.lib, reports/liberty.md
    python -m latchmargin.views.liberty --vdd 1.2
                                                -> views/twin_rf16x8_<corner>_1v20.lib, reports/liberty_1v2.md
                                                   (also run by `python -m latchmargin lowvdd`)
A measured delay that does not come in within its phase (the edge still moving when the next phase
starts) stops the run with the delays named: it is never clipped to the window.
"""
from __future__ import annotations

import math
import time
from dataclasses import dataclass

from latchmargin import BUILD, REPORTS, ROOT, rel, results, runner, spec
from latchmargin.benches import pattern

TEMPLATE = "liberty_block.spice.j2"
ROWS, COLS = pattern.FULL
# The views describe the block as it is laid out (its LEF, views/twin_rf16x8.lef): still on the six-device
# twin until the block is laid out on the twin cell (issue 22), so the Liberty views are characterized on
# that netlist, pattern.block_params(..., twin="twin6_cell"), and re-characterized with the relaid block.
TWIN = pattern.LAID_OUT
CELL = "twin_rf16x8"
VIEWS = ROOT / "views"
VDD = spec.NOMINAL_VDD                        # the default supply (V); every function takes its own vdd
# (corner, temp, file tag): the issue's three, named as the usual PVT library names
CORNERS = [("tt", 27, "tt_027C_1v80"), ("ss", 125, "ss_125C_1v80"), ("ff", -40, "ff_n40C_1v80")]


def volt_tag(vdd: float) -> str:
    """The supply as library names spell it: 1.8 -> '1v80', 1.2 -> '1v20'."""
    mv = round(vdd * 1000)
    return f"{mv // 1000}v{mv % 1000 // 10:02d}"


def corners(vdd: float = VDD) -> list[tuple[str, int, str]]:
    """CORNERS with the file tags of supply `vdd`."""
    return [(c, t, name.replace("_1v80", "_" + volt_tag(vdd))) for c, t, name in CORNERS]

SLEWS = [0.04e-9, 0.16e-9, 0.48e-9]          # input transition, 10%-90% (s)
LOADS = [0.5e-15, 5e-15, 20e-15]             # DOUT load (F)
EDGE = 0.1e-9                                 # 0-100% edge of every other input (10-90%: 0.08 ns)
RAMP = 1 / 0.8                                # 0-100% ramp of a linear edge per 10-90% slew
BISECT_TOL = 10e-12                           # setup/hold resolution (s)
# The write search is bounded by rounds, not seconds: one probe per deck (WE) halves a 3.1 ns range to
# 10 ps in 9 rounds after its 2 end rounds; the DIN searches (8 probes) need 4. A search still open after
# MAX_ROUNDS is an error naming it.
MAX_ROUNDS = 16
FAR = (0, COLS - 1)                           # row at the far end of the bitline, column at the far end of the word line


def _pwl(v0: float, edges: list[tuple[float, float, float]]) -> list[tuple[float, float]]:
    """PWL points from a start level and edges (t of the 50% crossing, 0-100% ramp, new level)."""
    pts, v = [(0.0, v0)], v0
    for t50, ramp, new in edges:
        pts += [(t50 - ramp / 2, v), (t50 + ramp / 2, new)]
        v = new
    return pts


def _params(stim: dict, storage: dict, t_stop: float, c_load: float = LOADS[0], delays=(), finds=(),
            integrals=()) -> dict:
    """Deck context: every pin driven (low unless `stim` says otherwise)."""
    pins = pattern.pins(ROWS, COLS)
    inputs = [p for p in pins if not p.startswith("DOUT") and p not in ("VDD", "VSS")]
    stimulus = [(p, stim.get(p, [(0.0, 0.0)])) for p in inputs]
    return {**pattern.block_params(ROWS, COLS, twin=TWIN), "netlist": "schematic", "faults": {}, "pins": pins,
            "stimulus": stimulus, "storage": storage, "c_load": c_load, "t_step": 50e-12, "t_stop": t_stop,
            "delays": list(delays), "finds": list(finds), "integrals": list(integrals)}


def _job(tag: str, corner: str, temp: float, params: dict, expect: list[str], vdd: float) -> runner.Job:
    return runner.Job("liberty", TEMPLATE, params, corner, temp, vdd=vdd, expect=expect, tag=tag,
                      spiceinit=pattern.SPICEINIT, mem_gb=pattern.mem_gb(ROWS, COLS))


def _checker(f: str, bit_of) -> dict:
    return {(f, r, c): bit_of(r, c) for r in range(ROWS) for c in range(COLS)}


# ---- read: RWL -> DOUT rise, PC -> DOUT fall, PC precharge; one deck per load, a cycle per slew ----

# 3.0 ns, not 2.5: with the lines as drawn (coupling C about 3x the isolated wire's) the slowest DOUT fall
# at 1.8 V (ss 125 C, the last slew, 20 fF) took 1.317 ns, past the 1.3 ns window a 2.5 ns phase leaves.
T_PHASE_READ = 3.0e-9
T_GAP = 0.4e-9
# Read phase per supply (V -> s) where T_PHASE_READ does not hold the edges. At 1.2 V, ss 125 C, the last
# slew, 20 fF: DOUT fall 0.99 + 0.88 ns transition with pre-layout wires (3.5 ns phase, 2.3 ns window); with
# the lines as drawn 2.883 ns (DOUT fall, 50 % plus its 10-90 % transition), so 4.5 ns (a 3.3 ns window).
T_PHASE_READ_AT = {1.2: 4.5e-9}
XFER_WIDTH = 2.2e-9          # transfer enable high (s): at 1.2 V, ss 125 C the copy takes 0.97 ns, it holds
XFER_WINDOW = XFER_WIDTH - EDGE / 2   # enable 50% rise -> the start of its falling edge (transfer_job)


def read_phase(vdd: float) -> float:
    return next((v for k, v in T_PHASE_READ_AT.items() if abs(k - vdd) < 1e-9), T_PHASE_READ)


def read_window(vdd: float) -> list[float]:
    """Per slew (s): how long after its trigger (the input's 50% edge, of that slew) the measured edge has
    before the input starts to move back: RWL rise -> RWL fall for the read, PC rise -> PC fall for the
    DOUT fall and the precharge (both phases are laid out alike)."""
    return [read_phase(vdd) - 2 * T_GAP - EDGE - s * RAMP / 2 for s in SLEWS]


def late_edges(d: dict, vdd: float) -> list[str]:
    """The read, precharge and transfer edges of one point's figures that did not come in within their
    phase: DOUT 50% plus its whole 10-90% transition, the bitline at 90%, the destination node at 90/10%.
    Every window ends where the input starts to move back (the 0% point of its return edge), so an edge
    done exactly at the window's end was never disturbed: exactly at the window is in, late is strictly
    past it, for all four."""
    late = []
    for i, win in enumerate(read_window(vdd)):
        for j in range(len(LOADS)):
            for what, delay, tr in (("read", "read_rise", "read_rise_tr"), ("DOUT fall", "pc_fall", "pc_fall_tr")):
                t = d[delay][i][j] + d[tr][i][j]
                if t > win:
                    late.append(f"{what} slew {i} load {j}: {t * 1e9:.3f} ns > window {win * 1e9:.3f} ns")
    # characterize keeps the worst precharge over the slews: it must fit the smallest window (the last slew's)
    win = min(read_window(vdd))
    if d["precharge"] > win:
        late.append(f"precharge {d['precharge'] * 1e9:.3f} ns > window {win * 1e9:.3f} ns")
    for k, t in d["transfer"].items():
        if t > XFER_WINDOW:
            late.append(f"transfer {k} {t * 1e9:.3f} ns > window {XFER_WINDOW * 1e9:.3f} ns (enable "
                        f"{XFER_WIDTH * 1e9:.3f} ns wide, less half its falling edge)")
    return late


def read_job(corner, temp, i_load, vdd: float = VDD) -> runner.Job:
    """Cycle 0: precharge, read slew 0; cycle k: precharge with slew k-1 (DOUT falls), read with slew k;
    a last precharge with the last slew. Row 0 holds all ones in both files, rows 1..15 zeros."""
    tp = read_phase(vdd)
    cyc, half = 2 * tp, vdd / 2
    n = len(SLEWS)
    pc, rwl, delays = [], [], []
    r0, c0 = FAR
    for k in range(n + 1):
        pc_ramp = SLEWS[max(k - 1, 0)] * RAMP
        pc += [(k * cyc + T_GAP + pc_ramp / 2, pc_ramp, vdd), (k * cyc + tp - T_GAP - EDGE / 2, EDGE, 0.0)]
        if k < n:
            rr = SLEWS[k] * RAMP
            rwl += [(k * cyc + tp + T_GAP + rr / 2, rr, vdd), ((k + 1) * cyc - T_GAP - EDGE / 2, EDGE, 0.0)]
    for k in range(n):
        t_p2, t_p1 = k * cyc + tp, (k + 1) * cyc
        for f in "ab":
            out, rbl_far = f"dout_{f}{c0}", f"xrf.rbl{f}{c0}_{r0 + 1}"
            delays += [(f"rise_{f}{k}", f"rwl_{f}{r0}", half, "rise", out, half, "rise", t_p2),
                       (f"rtr_{f}{k}", out, 0.1 * vdd, "rise", out, 0.9 * vdd, "rise", t_p2),
                       (f"fall_{f}{k}", "pc", half, "rise", out, half, "fall", t_p1),
                       (f"ftr_{f}{k}", out, 0.9 * vdd, "fall", out, 0.1 * vdd, "fall", t_p1),
                       (f"pre_{f}{k}", "pc", half, "rise", rbl_far, 0.9 * vdd, "rise", t_p1)]
    stim = {"PC": _pwl(0.0, pc), **{f"RWL_{F}{r0}": _pwl(0.0, rwl) for F in "AB"}}
    storage = {**_checker("a", lambda r, c: int(r == r0)), **_checker("b", lambda r, c: int(r == r0))}
    p = _params(stim, storage, (n + 1) * cyc, LOADS[i_load], delays=delays)
    return _job(f"read_l{i_load}", corner, temp, p, [d[0] for d in delays], vdd)


# ---- transfer: every destination cell changes ----

def transfer_job(corner, temp, src: str, vdd: float = VDD) -> runner.Job:
    dst = "b" if src == "a" else "a"
    pin = f"T{src.upper()}2{dst.upper()}"
    t50 = T_GAP + EDGE / 2
    width = XFER_WIDTH
    stim = {pin: _pwl(0.0, [(t50, EDGE, vdd), (t50 + width, EDGE, 0.0)]),
            "PC": _pwl(0.0, [(t50, EDGE, vdd), (t50 + width, EDGE, 0.0)])}
    bit = lambda r, c: (r + c) % 2
    storage = {**_checker(src, bit), **_checker(dst, lambda r, c: 1 - bit(r, c))}
    delays = []
    for r in (0, ROWS - 1):
        for c in (COLS - 2, COLS - 1):
            new = bit(r, c)      # destination Q rises if the source holds 1, else QB rises
            up, down = (f"q_{dst}", f"qb_{dst}") if new else (f"qb_{dst}", f"q_{dst}")
            delays += [(f"x_up_r{r}_c{c}", pin.lower(), vdd / 2, "rise", f"xrf.xc{r}_{c}.{up}", 0.9 * vdd, "rise", 0),
                       (f"x_dn_r{r}_c{c}", pin.lower(), vdd / 2, "rise", f"xrf.xc{r}_{c}.{down}", 0.1 * vdd, "fall", 0)]
    p = _params(stim, storage, t50 + width + 1e-9, delays=delays)
    p["t_step"] = 25e-12
    return _job(f"xfer_{src}2{dst}", corner, temp, p, [d[0] for d in delays], vdd)


# ---- pins and leakage ----

PIN_CLASSES = ["PC", "TA2B", "TB2A", "RWL_A0", "RWL_B0", "WWL_A0", "WWL_B0", "WE_A", "WE_B", "DIN_A0", "DIN_B0"]
T_LEAK = (2e-9, 4e-9)       # leakage window: after the .ic state has settled
T_PIN0, T_PIN_STEP, T_PIN_HIGH = 5e-9, 2e-9, 1e-9


def pins_job(corner, temp, vdd: float = VDD) -> runner.Job:
    """Idle block (PC high: bitlines precharged, DOUT low; every other input low), storage held: the VDD
    charge over T_LEAK / its length is the leakage current. (PC low for long would let the read bitlines
    float down to where the sense inverters conduct: not a state the block rests in.) Then PC falls and
    pin i pulses high at T_PIN0 + i T_PIN_STEP: the charge its source delivers on the rising edge (until
    T_PIN_HIGH later, everything settled) over VDD is its capacitance."""
    stim, integrals = {}, [("q_leak", "i(vvdd)", *T_LEAK)]
    for i, p in enumerate(PIN_CLASSES):
        t = T_PIN0 + i * T_PIN_STEP
        v0, pre = (vdd, [(T_LEAK[1] + 0.5e-9, EDGE, 0.0)]) if p == "PC" else (0.0, [])
        stim[p] = _pwl(v0, pre + [(t, EDGE, vdd), (t + T_PIN_HIGH, EDGE, 0.0)])
        integrals.append((f"q_{p.lower()}", f"i(v{p.lower()})", t - EDGE, t + T_PIN_HIGH - EDGE))
    bit = lambda r, c: (r + c) % 2
    storage = {**_checker("a", bit), **_checker("b", lambda r, c: 1 - bit(r, c))}
    p = _params(stim, storage, T_PIN0 + len(PIN_CLASSES) * T_PIN_STEP, integrals=integrals)
    return _job("pins", corner, temp, p, [x[0] for x in integrals], vdd)


def pin_figures(m: dict, vdd: float = VDD) -> dict:
    """{pin: capacitance F}, and leakage current A (a source delivering current reads negative)."""
    caps = {p: -m[f"q_{p.lower()}"] / vdd for p in PIN_CLASSES}
    return caps, -m["q_leak"] / (T_LEAK[1] - T_LEAK[0])


# ---- write setup / hold: a search over offsets, simulated write phases ----

T_WWL_RISE = 0.5e-9
T_WWL_FALL = T_WWL_RISE + 2.3e-9             # 50% crossings: a P2 control high for 2.2 ns + its edge
T_WRITE_END = T_WWL_FALL + 1.5e-9            # the cell has regenerated long before


@dataclass
class Search:
    """The smallest offset x in [lo, hi] at which the write ends as it must (pass is monotone in x).
    din_setup: stored old, DIN old -> new at (WWL fall - x), must end new.
    din_hold:  stored new, DIN old (being written) -> new at (WWL fall + x), must end old.
    we_setup:  stored 0, DIN 1, WE rises at (WWL fall - x), must end 1.
    we_hold:   stored 0, DIN 1, WE rises with WWL, falls at (WWL fall + x), must end 1.
    edge: the DIN (or WE) edge being constrained."""
    kind: str
    edge: str
    lo: float
    hi: float

    @property
    def name(self) -> str:
        return f"{self.kind}_{self.edge}"


# Searches sharing a deck (a "series"): DIN probes run in parallel on separate columns (every column has
# its own DIN, write driver and bitlines; they share only the WWL line, whose skew across the row the deck
# measures), each search on 4 columns of file A and 4 of file B, interleaved. WE is one pin per file, so
# the WE setup search runs on file A and the WE hold search on file B (mirror-image files, the same
# periphery), one probe each per deck: plain bisection.
SERIES = {
    "din_setup": [Search("din_setup", "rise", -1.0e-9, 2.0e-9), Search("din_setup", "fall", -1.0e-9, 2.0e-9)],
    "din_hold": [Search("din_hold", "rise", -2.0e-9, 1.0e-9), Search("din_hold", "fall", -2.0e-9, 1.0e-9)],
    "we": [Search("we_setup", "rise", -1.0e-9, 2.1e-9), Search("we_hold", "fall", -2.0e-9, 1.0e-9)],
}


def probe_sites(series: str) -> list[list[tuple[str, int | None]]]:
    """Per search of the series, its probe sites (file, column; None: the whole file)."""
    if series == "we":
        return [[("a", None)], [("b", None)]]
    return [[(f, c) for f in "ab" for c in range(k, COLS, 2)] for k in (0, 1)]


def write_job(corner, temp, series: str, offsets: list[list[float]], step: int, vdd: float = VDD) -> runner.Job:
    """One write phase on row 0 of both files (WWL_A0, WWL_B0 high 2.2 ns); offsets[i][j] is the
    offset of search i at its probe site j (probe_sites)."""
    wwl = _pwl(0.0, [(T_WWL_RISE, EDGE, vdd), (T_WWL_FALL, EDGE, 0.0)])
    stim, storage, finds, want = {}, {}, [], {}
    for F in "AB":
        stim[f"WWL_{F}0"] = wwl
        stim[f"WE_{F}"] = wwl
    for s, sites, xs in zip(SERIES[series], probe_sites(series), offsets):
        new = 1 if s.edge == "rise" else 0
        for (f, col), x in zip(sites, xs):
            F = f.upper()
            cols = range(COLS) if col is None else [col]
            if s.kind == "we_setup":
                stim[f"WE_{F}"] = _pwl(0.0, [(T_WWL_FALL - x, EDGE, vdd), (T_WWL_FALL + 0.5e-9, EDGE, 0.0)])
            elif s.kind == "we_hold":
                stim[f"WE_{F}"] = _pwl(0.0, [(T_WWL_RISE, EDGE, vdd),
                                             (max(T_WWL_FALL + x, T_WWL_RISE + EDGE), EDGE, 0.0)])
            for c in cols:
                if s.kind.startswith("we"):
                    din, stored, end = _pwl(vdd, []), 0, 1
                elif s.kind == "din_setup":
                    din, stored, end = _pwl(vdd * (1 - new), [(T_WWL_FALL - x, EDGE, vdd * new)]), 1 - new, new
                else:
                    din, stored, end = _pwl(vdd * (1 - new), [(T_WWL_FALL + x, EDGE, vdd * new)]), new, 1 - new
                stim[f"DIN_{F}{c}"] = din
                storage.update({(f, r, c): stored for r in range(ROWS)})
                finds.append((f"q_{f}{c}", f"xrf.xc0_{c}.q_{f}", T_WRITE_END))
                want[f"q_{f}{c}"] = end
    # skew of the WWL fall along the row (the columns' probes see it; the .lib resolution includes it)
    half = vdd / 2
    delays = [(f"wwl_skew_{f}", f"xrf.wwl{f}0_1", half, "fall", f"xrf.wwl{f}0_{COLS}", half, "fall", T_WWL_RISE)
              for f in "ab"]
    p = _params(stim, storage, T_WRITE_END, finds=finds, delays=delays)
    p.update(want=want, t_step=100e-12)
    return _job(f"w_{series}_{step}", corner, temp, p, [x[0] for x in finds] + [d[0] for d in delays], vdd)


def probe_passed(res, series: str) -> list[list[bool]]:
    """Per search, per probe site: did the write end as it must (all columns of a whole-file site).
    A node above VDD/2 holds 1, below holds 0; one exactly at VDD/2 (or NaN) holds neither, so it fails
    whichever value the write must leave (a write is never credited with an unresolved cell)."""
    m, want, half = res.nominal, res.job.params["want"], res.job.vdd / 2

    def ok(f, c):
        q = m[f"q_{f}{c}"]
        return (q > half) if want[f"q_{f}{c}"] else (q < half)
    return [[all(ok(f, c) for c in (range(COLS) if col is None else [col])) for f, col in sites]
            for sites in probe_sites(series)]


def next_offsets(lo: float, hi: float, n: int, step: int) -> list[float]:
    """Probe points of a round: the ends first (one probe: hi, then lo), then n points inside (lo, hi)."""
    if step == 0:   # the ends exactly (lo + (hi - lo) can round below hi, and a failing hi must read no_pass)
        return [hi] if n == 1 else [lo + (hi - lo) * i / (n - 1) for i in range(n - 1)] + [hi]
    if step == 1 and n == 1:
        return [lo]
    return [lo + (hi - lo) * (i + 1) / (n + 1) for i in range(n)]


def narrow(lo: float, hi: float, xs: list[float], passed: list[bool]) -> tuple[float, float, str]:
    """New (lo, hi) from probes: hi = the smallest x above which every probe passed; lo = the largest
    failing probe below it. Status 'ok', or 'all_pass' (lo itself passed: the figure is <= lo), or
    'no_pass' (hi failed: no offset in the range writes correctly)."""
    pts = sorted(zip(xs, passed))
    if pts[-1][0] >= hi and not pts[-1][1]:
        return lo, hi, "no_pass"
    new_hi = hi
    for x, ok in reversed(pts):
        if not ok:
            break
        new_hi = x
    fails = [x for x, ok in pts if not ok and x < new_hi]
    new_lo = max(fails) if fails else lo
    if new_hi <= lo:
        return lo, lo, "all_pass"
    return new_lo, new_hi, "ok"


def searching(st: list) -> bool:
    """Is a search [lo, hi, status] still open? Done at a status other than 'ok', or once its interval is
    BISECT_TOL or narrower (an interval of exactly BISECT_TOL is done)."""
    return st[2] == "ok" and st[1] - st[0] > BISECT_TOL


def search_writes(points, progress=print, vdd: float = VDD, run=None) -> dict:
    """Run every series at every (corner, temp) round by round (all decks of a round in one call of `run`,
    runner.run unless a test gives a model of the decks). At most MAX_ROUNDS rounds: a search still open
    after them is an error naming it.
    Returns {(corner, temp): {search name: (value s, status), "wwl_skew": s}}. The value is the upper end
    (the passing side) of the final interval, so the .lib never promises less than was simulated."""
    run = run or runner.run
    state = {}
    for pt in points:
        for series, searches in SERIES.items():
            for s in searches:
                state[(pt, series, s.name)] = [s.lo, s.hi, "ok"]
    out = {pt: {"wwl_skew": 0.0} for pt in points}
    for step in range(MAX_ROUNDS + 1):
        jobs, keys = [], []
        for pt in points:
            for series, searches in SERIES.items():
                sites = probe_sites(series)
                live = [state[(pt, series, s.name)] for s in searches]
                if not any(searching(st) for st in live):
                    continue
                offs = [next_offsets(st[0], st[1], len(si), step) for st, si in zip(live, sites)]
                jobs.append(write_job(*pt, series, offs, step, vdd))
                keys.append((pt, series, offs))
        if not jobs:      # checked before the cap: a search done in the last allowed round is done
            break
        if step == MAX_ROUNDS:
            live = [f"{c} {t:g} C {name}" for ((c, t), _, name), st in state.items() if searching(st)]
            raise RuntimeError(f"liberty write search: {len(live)} searches not within {BISECT_TOL * 1e12:g} ps "
                               f"after {MAX_ROUNDS} rounds: {', '.join(live)}")
        progress(f"liberty: write round {step}: {len(jobs)} decks")
        for (pt, series, offs), res in zip(keys, run(jobs)):
            out[pt]["wwl_skew"] = max(out[pt]["wwl_skew"], *(abs(res.nominal[f"wwl_skew_{f}"]) for f in "ab"))
            for s, xs, ok in zip(SERIES[series], offs, probe_passed(res, series)):
                st = state[(pt, series, s.name)]
                if not searching(st):
                    continue
                if step == 0 and len(xs) == 1:       # one probe: hi checked now, lo next round
                    if not ok[0]:
                        st[2] = "no_pass"
                    continue
                if step == 1 and len(xs) == 1:
                    if ok[0]:
                        st[1], st[2] = st[0], "all_pass"
                    continue
                st[0], st[1], st[2] = narrow(st[0], st[1], xs, ok)
    for (pt, series, name), (lo, hi, status) in state.items():
        out[pt][name] = (hi, status)
    return out


# ---- the whole characterization ----

DATA = BUILD / "liberty"


def characterize(points, progress=print, vdd: float = VDD) -> dict:
    """{(corner, temp): figures} from the read, transfer, pin and write decks at every point. Raises if an
    edge came in later than its phase allows (late_edges), before the long write search."""
    jobs = []
    for pt in points:
        jobs += [read_job(*pt, i, vdd) for i in range(len(LOADS))]
        jobs += [transfer_job(*pt, "a", vdd), transfer_job(*pt, "b", vdd), pins_job(*pt, vdd)]
    progress(f"liberty: {len(jobs)} read/transfer/pin decks")
    res = {(r.job.corner, r.job.temp, r.job.tag): r for r in runner.run(jobs)}
    out = {}
    for pt in points:
        m_read = [res[(*pt, f"read_l{i}")].nominal for i in range(len(LOADS))]
        worst = lambda m, key, k: max(m[f"{key}_{f}{k}"] for f in "ab")
        # table[i_slew][i_load], as Liberty's index_1 (input transition) x index_2 (output load)
        table = lambda key: [[worst(m_read[j], key, i) for j in range(len(LOADS))] for i in range(len(SLEWS))]
        xfer = {d: max(res[(*pt, f"xfer_{d}")].nominal.values()) for d in ("a2b", "b2a")}
        caps, i_leak = pin_figures(res[(*pt, "pins")].nominal, vdd)
        out[pt] = {"read_rise": table("rise"), "read_rise_tr": table("rtr"), "pc_fall": table("fall"),
                   "pc_fall_tr": table("ftr"), "precharge": max(max(r) for r in table("pre")),
                   "transfer": xfer, "caps": caps, "leakage_a": i_leak,
                   "seconds": sum(r.seconds for k, r in res.items() if k[:2] == pt)}
    late = [f"{c} {t:g} C {e}" for (c, t) in points for e in late_edges(out[(c, t)], vdd)]
    if late:
        raise RuntimeError(f"liberty at {vdd:g} V: edges outside their phase (widen the phase, do not clip):\n  "
                           + "\n  ".join(late))
    t0 = time.time()
    writes = search_writes(points, progress, vdd)
    for pt in points:
        out[pt]["write"] = writes[pt]
        out[pt]["write_seconds"] = time.time() - t0
    return out


def save(data: dict, vdd: float = VDD) -> None:
    import json
    DATA.mkdir(parents=True, exist_ok=True)
    for (corner, temp), d in data.items():
        (DATA / f"{corner}_{temp:g}C{spec.tag(vdd)}.json").write_text(json.dumps(d, indent=1))


def load(corner: str, temp: float, vdd: float = VDD) -> dict:
    import json
    return json.loads((DATA / f"{corner}_{temp:g}C{spec.tag(vdd)}.json").read_text())


# ---- the .lib text ----

# The row the block step (latchmargin/layout/block.py main) writes to build/results/block_layout.csv:
# figure "area_block" of block "block16x8" (it also writes block4x4, the CI form).
AREA_FIGURE, AREA_BLOCK = "area_block", f"block{ROWS}x{COLS}"


def block_area() -> tuple[float, str]:
    """(um2, where from): the block layout's area from the block step's results. Only if that step has not
    run (no block_layout.csv) the array's area, and the source says so in capitals (the .lib comment and
    the report print it). A block_layout.csv without a positive 16x8 area is an error, never a fallback."""
    import csv
    path = results.RESULTS / "block_layout.csv"
    if not path.exists():
        from latchmargin.layout import twin_rf
        a = twin_rf.area_report(ROWS, COLS)["array_with_straps_um2"]
        return a, (f"ARRAY AREA ONLY, NOT THE BLOCK: the block step (`python -m latchmargin block`) has not run "
                   f"(no {rel(path)}); latchmargin.layout.twin_rf.area_report, {ROWS}x{COLS} twin cells with pin "
                   "margins, without the periphery")
    with path.open() as fh:
        got = [results.value(r) for r in csv.DictReader(fh)
               if r["block"] == AREA_BLOCK and r["figure"] == AREA_FIGURE and r["unit"] == "um2"]
    if len(got) != 1 or not got[0] > 0:
        raise RuntimeError(f"{rel(path)}: expected one positive {AREA_BLOCK} {AREA_FIGURE} (um2) row, found {got}: "
                           "the block step ran without writing the block's area")
    return got[0], f"block layout area ({AREA_BLOCK} {AREA_FIGURE}) from {rel(path)}"


def _ns(v: float) -> str:
    return f"{v * 1e9:.4f}"


def _table(tmpl: str, rows: list[list[float]], indent: str) -> list[str]:
    vals = ", \\\n".join(f'{indent}  "{", ".join(_ns(v) for v in r)}"' for r in rows)
    return [f"{indent}{tmpl} (slew_x_load) {{", f"{indent}  values ( \\", vals + " );", f"{indent}}}"]


def _scalar(kind: str, v: float, indent: str) -> str:
    return f'{indent}{kind} (scalar) {{ values ("{_ns(v)}"); }}'


def liberty_text(corner: str, temp: float, name: str, d: dict, vdd: float = VDD) -> str:
    area, area_src = block_area()
    w = d["write"]
    caps = d["caps"]
    lib = f"{CELL}_{name}"
    leak_nw = d["leakage_a"] * vdd * 1e9
    ind = "      "

    def constraint(kind: str, edge: str) -> float:
        v, status = w[f"{kind}_{edge}"]
        if status == "no_pass":
            raise RuntimeError(f"{corner} {temp} C: {kind} {edge}: no offset in the range writes correctly")
        return v

    st = {f"{k}_{e}": w[f"{k}_{e}"][1] for k in ("din_setup", "din_hold") for e in ("rise", "fall")}
    st.update(we_setup_rise=w["we_setup_rise"][1], we_hold_fall=w["we_hold_fall"][1])
    bounded = [k for k, s in st.items() if s == "all_pass"]
    xfer = max(d["transfer"].values())
    L = [
        f"/* {lib}: Liberty view of the 16x8 twin register file block (views/twin_rf16x8_pins.md),",
        f"   corner {corner} {temp:g} C, VDD {vdd} V. Generated by `{command(vdd)}`",
        "   (latchmargin/views/liberty.py) from transient simulations of the whole transistor-level block",
        f"   (pattern.block_netlist(16, 8, twin=\"{TWIN}\"), schematic cells, RC lines), sources only at its pins; every table",
        "   entry is its own simulated edge. Do not edit.",
        "   Read: RWL_x<r> rising -> DOUT_x<c> rising (a read of 1; a read of 0 leaves DOUT low, so RWL has",
        "   no falling arc); DOUT falls only on precharge: PC rising -> DOUT falling. Measured on row 0 and",
        "   column 7 (far ends of bitline and word line), worst of files A and B.",
        "   Write: setup/hold of DIN_x and WE_x against WWL_x falling, found by searching the offset in",
        f"   simulated write phases to {BISECT_TOL * 1e12:.0f} ps (value = the passing end); WWL skew along the",
        f"   row {d['write']['wwl_skew'] * 1e12:.2f} ps. WE setup is measured on file A, WE hold on file B",
        "   (mirror-image files, the same periphery); given to both.",
        *( [f"   Bounded (never failed down to the search range's end, value = that end): {', '.join(bounded)}."]
           if bounded else []),
        "   Transfer: TA2B/TB2A copy into the other file's cells, an internal destination: no output arc.",
        "   The copy needs the enable high until the slowest destination cell has regenerated, so each",
        f"   carries min_pulse_width_high = enable 50% -> destination nodes at 90%/10% (a2b",
        f"   {_ns(d['transfer']['a2b'])} ns, b2a {_ns(d['transfer']['b2a'])} ns; far/near rows, far columns).",
        "   PC: min_pulse_width_high = PC 50% -> far end of the read bitline back at 90% VDD after a read.",
        f"   Area: {area_src}.",
        "   Leakage: VDD current of the idle block (PC high, every other input low), storage held",
        "   (checkerboard A, inverse B). */",
        f"library ({lib}) {{",
        "  delay_model : table_lookup;",
        "  technology (cmos);",
        '  time_unit : "1ns";', '  voltage_unit : "1V";', '  current_unit : "1mA";',
        '  pulling_resistance_unit : "1kohm";', '  leakage_power_unit : "1nW";',
        "  capacitive_load_unit (1, pf);",
        f"  voltage_map (VDD, {vdd});", "  voltage_map (VSS, 0.0);",
        *[f"  {k}_{e} : {v};" for k, v in (("input_threshold_pct", 50), ("output_threshold_pct", 50),
                                            ("slew_lower_threshold_pct", 10), ("slew_upper_threshold_pct", 90))
          for e in ("rise", "fall")],
        "  slew_derate_from_library : 1.0;",
        f"  nom_process : 1.0;", f"  nom_voltage : {vdd};", f"  nom_temperature : {temp:g};",
        f"  operating_conditions ({name}) {{",
        f"    process : 1.0; voltage : {vdd}; temperature : {temp:g};",
        "  }",
        f"  default_operating_conditions : {name};",
        "  lu_table_template (slew_x_load) {",
        "    variable_1 : input_net_transition;", "    variable_2 : total_output_net_capacitance;",
        f'    index_1 ("{", ".join(_ns(s) for s in SLEWS)}");',
        f'    index_2 ("{", ".join(f"{c * 1e12:.4f}" for c in LOADS)}");',
        "  }",
        *[f"  type (bus{n}) {{ base_type : array; data_type : bit; bit_width : {n}; bit_from : {n - 1}; "
          f"bit_to : 0; downto : true; }}" for n in (ROWS, COLS)],
        f"  cell ({CELL}) {{",
        f"    area : {area:.2f};",
        "    is_macro_cell : true;", "    dont_use : true;", "    dont_touch : true;",
        f"    cell_leakage_power : {leak_nw:.4f};",
        "    pg_pin (vdd) { pg_type : primary_power; voltage_name : VDD; }",
        "    pg_pin (vss) { pg_type : primary_ground; voltage_name : VSS; }",
    ]

    def bits(bus):   # every bit named: OpenSTA pairs bus to bus only when the widths are equal
        return " ".join(f"{bus}[{i}]" for i in range(ROWS))

    def cap(pin):
        return f"      capacitance : {caps[pin] * 1e12:.5f};"

    L += ["    pin (pc) {", "      direction : input;", "      clock : true;", cap("PC"),
          f"      min_pulse_width_high : {_ns(d['precharge'])};", "    }"]
    for pin, key in (("ta2b", "a2b"), ("tb2a", "b2a")):
        L += [f"    pin ({pin}) {{", "      direction : input;", "      clock : true;", cap(pin.upper()),
              f"      min_pulse_width_high : {_ns(d['transfer'][key])};", "    }"]
    for f in "ab":
        F = f.upper()
        L += [f"    bus (rwl_{f}) {{", f"      bus_type : bus{ROWS};", "      direction : input;", cap(f"RWL_{F}0"), "    }",
              f"    bus (wwl_{f}) {{", f"      bus_type : bus{ROWS};", "      direction : input;", "      clock : true;",
              cap(f"WWL_{F}0"), "    }",
              f"    pin (we_{f}) {{", "      direction : input;", cap(f"WE_{F}"),
              "      timing () {", f'        related_pin : "{bits(f"wwl_{f}")}";', "        timing_type : setup_falling;",
              _scalar("rise_constraint", constraint("we_setup", "rise"), "        "), "      }",
              "      timing () {", f'        related_pin : "{bits(f"wwl_{f}")}";', "        timing_type : hold_falling;",
              _scalar("fall_constraint", constraint("we_hold", "fall"), "        "), "      }", "    }",
              f"    bus (din_{f}) {{", f"      bus_type : bus{COLS};", "      direction : input;", cap(f"DIN_{F}0"),
              "      timing () {", f'        related_pin : "{bits(f"wwl_{f}")}";', "        timing_type : setup_falling;",
              _scalar("rise_constraint", constraint("din_setup", "rise"), "        "),
              _scalar("fall_constraint", constraint("din_setup", "fall"), "        "), "      }",
              "      timing () {", f'        related_pin : "{bits(f"wwl_{f}")}";', "        timing_type : hold_falling;",
              _scalar("rise_constraint", constraint("din_hold", "rise"), "        "),
              _scalar("fall_constraint", constraint("din_hold", "fall"), "        "), "      }", "    }",
              f"    bus (dout_{f}) {{", f"      bus_type : bus{COLS};", "      direction : output;",
              f"      max_capacitance : {LOADS[-1] * 1e12:.4f};",
              "      timing () {", f'        related_pin : "{bits(f"rwl_{f}")}";', "        timing_sense : positive_unate;",
              "        timing_type : combinational_rise;",
              *_table("cell_rise", d["read_rise"], "        "), *_table("rise_transition", d["read_rise_tr"], "        "),
              "      }",
              "      timing () {", '        related_pin : "pc";', "        timing_sense : negative_unate;",
              "        timing_type : combinational_fall;",
              *_table("cell_fall", d["pc_fall"], "        "), *_table("fall_transition", d["pc_fall_tr"], "        "),
              "      }", "    }"]
    L += ["  }", "}", ""]
    return "\n".join(L)


# ---- `python -m latchmargin liberty` -> views/*.lib, reports/liberty.md, build/results/liberty.csv ----

def lib_path(name: str):
    return VIEWS / f"{CELL}_{name}.lib"


def command(vdd: float = VDD) -> str:
    """The command that writes the views of supply `vdd` (the other supplies: this module's own CLI)."""
    return "python -m latchmargin liberty" if not spec.tag(vdd) else f"python -m latchmargin.views.liberty --vdd {vdd:g}"


def report_path(vdd: float = VDD):
    return REPORTS / f"liberty{spec.tag(vdd)}.md"


def lib_tables(text: str, kind: str) -> list[list[list[float]]]:
    """Every `kind` (cell_rise, ...) table of a .lib's text as rows of floats (index_1 x index_2, ns)."""
    import re
    return [[[float(v) for v in row.split(",")] for row in re.findall(r'"([^"]*)"', m.group(1))]
            for m in re.finditer(kind + r" \(slew_x_load\) \{\s*values \((.*?)\);", text, re.S)]


def _range(rows) -> str:
    flat = [v for r in rows for v in r]
    return f"{min(flat) * 1e9:.3f} .. {max(flat) * 1e9:.3f}"


def report(data: dict, wall: float, vdd: float = VDD) -> str:
    area, area_src = block_area()
    low = bool(spec.tag(vdd))
    lines = ["# Liberty views of the twin register file block (16x8)" + (f" at VDD {vdd:g} V" if low else ""), "",
             f"Generated by `{command(vdd)}` in {wall / 60:.1f} min wall on {runner.workers()} "
             "ngspice workers; every entry from a transient of the whole transistor-level block "
             f"(`pattern.block_netlist(16, 8, twin=\"{TWIN}\")`, schematic cells, RC lines), sources only at its pins "
             "(`latchmargin/views/liberty.py`, `latchmargin/benches/liberty_block.spice.j2`). Slews (10-90%) "
             f"{', '.join(f'{s * 1e9:g}' for s in SLEWS)} ns x DOUT loads "
             f"{', '.join(f'{c * 1e15:g}' for c in LOADS)} fF. Setup/hold: searched in simulated write phases "
             f"to {BISECT_TOL * 1e12:.0f} ps, value = passing end. Area in the .lib: {area:.0f} um2, {area_src}.", "",
             "| view | RWL->DOUT rise (ns) | DOUT rise tr. (ns) | PC->DOUT fall (ns) | PC min pulse (ns) | "
             "TA2B / TB2A min pulse (ns) | DIN setup r/f (ns) | DIN hold r/f (ns) | WE setup / hold (ns) | "
             "pin C (fF) | leakage (nW) | read/transfer/pin decks (ngspice min) |", "|" + "---|" * 12]
    for corner, temp, name in corners(vdd):
        d = data.get((corner, temp))
        if d is None:
            continue
        w = d["write"]
        v = lambda k: f"{w[k][0] * 1e9:.3f}" + (" (bound)" if w[k][1] == "all_pass" else "")
        caps = d["caps"].values()
        lines.append(
            f"| `{CELL}_{name}.lib` | {_range(d['read_rise'])} | {_range(d['read_rise_tr'])} | "
            f"{_range(d['pc_fall'])} | {d['precharge'] * 1e9:.3f} | {d['transfer']['a2b'] * 1e9:.3f} / "
            f"{d['transfer']['b2a'] * 1e9:.3f} | {v('din_setup_rise')} / {v('din_setup_fall')} | "
            f"{v('din_hold_rise')} / {v('din_hold_fall')} | {v('we_setup_rise')} / {v('we_hold_fall')} | "
            f"{min(caps) * 1e15:.2f} .. {max(caps) * 1e15:.2f} | {d['leakage_a'] * vdd * 1e9:.2f} | "
            f"{d['seconds'] / 60:.1f} |")
    ws = max(d["write_seconds"] for d in data.values())
    lines += ["", f"Write setup/hold search, all views together: {ws / 60:.1f} min wall. '(bound)': the write never "
              "failed down to the end of the searched range, so the value is that end (still a simulated pass)."]
    if low:
        lines += ["", f"Phases at {vdd:g} V: read/precharge phase {read_phase(vdd) * 1e9:g} ns (1.8 V: "
                  f"{T_PHASE_READ * 1e9:g} ns: too short for the slowest DOUT edges at 1.2 V); transfer enable "
                  f"{XFER_WIDTH * 1e9:g} ns, write phase and setup/hold search ranges as at 1.8 V. Every read, "
                  "precharge and transfer edge came in within its phase (checked by the run, never clipped).", "",
                  f"| corner | RWL->DOUT rise at {vdd:g} V (ns) | at 1.8 V (ns, committed .lib) | ratio (worst) |",
                  "|---|---|---|---|"]
        for (corner, temp, name), (_, _, name18) in zip(corners(vdd), CORNERS):
            if (corner, temp) not in data or not lib_path(name18).exists():
                continue
            r12 = [v for r in data[(corner, temp)]["read_rise"] for v in r]
            r18 = [v * 1e-9 for t in lib_tables(lib_path(name18).read_text(), "cell_rise") for r in t for v in r]
            lines.append(f"| {corner} {temp:g} C | {min(r12) * 1e9:.3f} .. {max(r12) * 1e9:.3f} | "
                         f"{min(r18) * 1e9:.3f} .. {max(r18) * 1e9:.3f} | {max(r12) / max(r18):.2f} |")
    lines += ["", "Pin capacitance per class (fF): charge of a 0.1 ns rising edge over VDD.", "",
              "| pin | " + " | ".join(f"{c} {t:g} C" for c, t, _ in CORNERS if (c, t) in data) + " |",
              "|---|" + "---|" * len(data)]
    for p in PIN_CLASSES:
        lines.append(f"| {p} | " + " | ".join(f"{data[(c, t)]['caps'][p] * 1e15:.2f}" for c, t, _ in CORNERS
                                              if (c, t) in data) + " |")
    lines += ["", "Not characterized: sf/fs and other temperatures (each view costs about 40 full-block "
              "transients); RWL has no falling arc and DOUT falls only "
              "through PC (the read convention); the transfer destination is internal, so TA2B/TB2A carry "
              "it as a min pulse width.", ""]
    return "\n".join(lines)


def main(args=None) -> bool:
    """`args.vdd` (None or absent: 1.8 V) is the supply of every deck and of the views."""
    return run(getattr(args, "vdd", None) or VDD)


def run(vdd: float = VDD) -> bool:
    block_area()      # a block_layout.csv without the block's area stops here, not after the hour of decks
    t0 = time.time()
    points = [(c, t) for c, t, _ in CORNERS]
    data = characterize(points, vdd=vdd)
    save(data, vdd)
    return write_views(data, time.time() - t0, vdd)


def write_views(data: dict, wall: float, vdd: float = VDD) -> bool:
    """The .lib files, build/results<tag>/liberty.csv and reports/liberty<tag>.md from characterize()'s
    figures at supply `vdd`."""
    from latchmargin import results
    from latchmargin.results import Figure
    figs = []
    for corner, temp, name in corners(vdd):
        d = data[(corner, temp)]
        lib_path(name).write_text(liberty_text(corner, temp, name, d, vdd))
        fig = lambda f, v, u: figs.append(Figure(CELL, f, corner, temp, v, u, vdd=vdd))
        fig("lib_read_rise_min", min(min(r) for r in d["read_rise"]), "s")
        fig("lib_read_rise_max", max(max(r) for r in d["read_rise"]), "s")
        fig("lib_transfer_pulse", max(d["transfer"].values()), "s")
        fig("lib_precharge_pulse", d["precharge"], "s")
        for k in ("din_setup_rise", "din_setup_fall", "din_hold_rise", "din_hold_fall", "we_setup_rise",
                  "we_hold_fall"):
            fig(f"lib_{k}", d["write"][k][0], "s")
        fig("lib_leakage_power", d["leakage_a"] * vdd, "W")
    results.write("liberty", figs, spec.load(spec.path_for(vdd)), results.folder_for(vdd))
    report_path(vdd).write_text(report(data, wall, vdd))
    print(report_path(vdd).read_text())
    return write_verdict(data)


def write_verdict(data: dict) -> bool:
    """The step's verdict on characterize()'s figures: at every point every write search ended 'ok' or
    'all_pass' (it wrote correctly down to the range's end: a simulated pass, stated as a bound). One
    'no_pass' (no offset in the range writes), a missing search, or no point at all fails."""
    names = [s.name for searches in SERIES.values() for s in searches]
    return bool(data) and all(n in d["write"] and d["write"][n][1] in ("ok", "all_pass")
                              for d in data.values() for n in names)


if __name__ == "__main__":
    import argparse
    ap = argparse.ArgumentParser(prog="python -m latchmargin.views.liberty", description=__doc__.split("\n")[0])
    ap.add_argument("--vdd", type=float, default=None, help="supply (V) of every deck and view, e.g. 1.2")
    raise SystemExit(0 if main(ap.parse_args()) else 1)
