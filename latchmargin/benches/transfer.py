"""Twin transfer on a row of 8 (block row8), through the block's transfer control: source pin (TA2B / TB2A)
50 % -> the far cell's destination holding the copy on its own supply (its nodes in their final 90 % / 10 %
bands of VDD and its core ground rail back below 10 %), both directions and both data values.

A copy that never completes, or that does not hold after the phase, is a failure: its time is +inf (fails
the <= limit) and transfer_ok is 0. The source is judged twice: it still holds its data at the end
(a_unchanged / b_unchanged) and its least margin during the copy, min over the phase of V(high node) -
V(low node) over the row's cells (source_margin, > 0: a source that crossed over would have flipped)."""
from __future__ import annotations

import copy
import math

from latchmargin import cells, runner, spec
from latchmargin.benches import tran
from latchmargin.results import Measured

TEMPLATE = "transfer.spice.j2"
BLOCK = "row8"
BITS = 8
ROWS = 16       # rows of the 16x8 block: the pulse generator drives one rail driver per row
# The phase lasts the row's limit: the copy is self-timed well inside it, and a copy still running when the
# pin falls is cut there (then late or lost: it fails either way). T_AFTER: how long after the phase every
# cell must still hold what it holds (the nodes are read at the end).
T_X, T_EDGE, T_AFTER = 0.3e-9, 50e-12, 0.3e-9
DIRECTIONS = ("a2b", "b2a")
# the data along the row (cell 1 nearest the drivers): both values, the far cell a 1 and the one before it
# a 0, so each value is timed where the T line and the rails arrive last
DATA = [int((BITS - k) % 2 == 0) for k in range(1, BITS + 1)]
TIMED = (BITS - 1, BITS)
NODES = ["q_a", "qb_a", "q_b", "qb_b"]


def with_transfer_width(w: float) -> dict:
    """Nominal sizes with the transfer pair at width w (the sweep)."""
    s = copy.deepcopy(cells.nominal())
    s["twin"]["pass"]["w"] = w
    return s


def deck_params(sizes: dict, vdd: float = spec.NOMINAL_VDD) -> dict:
    """The row's lines (T on poly and the core ground rail on m3, as the twin is drawn: its layout view), the
    transfer control sized for the 16-row block, and the timing."""
    tline = tran.wire("twin_cell", "T", BITS)
    rail = tran.wire("twin_cell", "VSSA", BITS)
    t_phase = spec.load(spec.path_for(vdd))["transfer_time"].limit
    return {"ctl": tran.xfer_ctl(sizes, ROWS, BITS, tline), "tline": tline, "rail": rail, "rows": ROWS,
            "bits": BITS, "t_x": T_X, "t_edge": T_EDGE, "t_phase": t_phase,
            "t_stop": T_X + t_phase + 2 * T_EDGE + T_AFTER}


def jobs(corner="tt", temp=27, samples=None, sizes=None, full=False, netlist="schematic",
         extracted=None, wave=False, tag="", vdd=1.8):
    sizes = sizes or cells.nominal()
    base = {**tran.cell_netlist_params(netlist, extracted), "sizes": sizes, "wave": wave,
            **deck_params(sizes, vdd)}
    finals = [f"f{k}_{n}" for k in range(1, BITS + 1) for n in NODES] + [f"m{k}" for k in range(1, BITS + 1)]
    # crossing times are not `expect`ed: a copy that never happens prints an empty time, reduced to inf
    return [runner.Job("transfer", TEMPLATE, {**base, "direction": d, "data": DATA, "timed": TIMED},
                       corner, temp, vdd, samples=samples, expect=["t_in"] + finals, tag=f"{tag}{d}")
            for d in DIRECTIONS]


def _one(job, m) -> tuple[float, bool, bool, float]:
    """(time, copied and held, source unchanged, source margin) of one deck and sample."""
    vdd, data = job.vdd, job.params["data"]
    src, dst = ("a", "b") if job.params["direction"] == "a2b" else ("b", "a")
    bits = job.params["bits"]

    def holds(k, f, value):   # node pair of file f in cell k holds `value`, full rail within 10%
        q, qb = m[f"f{k}_q_{f}"], m[f"f{k}_qb_{f}"]
        return tran.full_rail(*((q, qb) if value else (qb, q)), vdd)
    copied = all(holds(k, dst, data[k - 1]) for k in range(1, bits + 1))
    unchanged = all(holds(k, src, data[k - 1]) for k in range(1, bits + 1))
    # every event must have come: max() would hide a NaN in a later argument
    ends = [m[f"{n}{k}"] for k in job.params["timed"] for n in ("t_q", "t_qb")] + [m["t_rail"]]
    t = max(ends) - m["t_in"] if all(e == e for e in ends) else math.nan
    ok = copied and t == t
    # a NaN margin is the worst: min() would skip it only by its position
    margins = [m[f"m{k}"] for k in range(1, bits + 1)]
    margin = math.nan if any(x != x for x in margins) else min(margins)
    return (t if ok else math.inf), ok, unchanged, margin


def reduce(results):
    """Per corner and sample: transfer_time (worst of both directions and data values), transfer_time_a2b
    /_b2a (worst of the two data values), transfer_ok, a_unchanged (A after A->B), b_unchanged (B after
    B->A), source_margin (least of both directions, V)."""
    groups: dict = {}
    for r in results:
        for s, m in r.measures.items():
            # a time printed empty is NaN (the copy never came: +inf); one never printed is a broken deck
            lost = [n for n in [f"{x}{k}" for k in r.job.params["timed"] for x in ("t_q", "t_qb")] + ["t_rail"]
                    if n not in m]
            if lost:
                raise runner.SimError(f"{r.job.where(s)}: {', '.join(lost)} not printed")
            key = (r.job.corner, r.job.temp, s, r.job.params["netlist"])
            groups.setdefault(key, []).append((r.job.params["direction"], *_one(r.job, m)))
    out = []
    for (corner, temp, s, netlist), rows in groups.items():
        def fig(name, unit, value):
            out.append(Measured(BLOCK, name, unit, value, s, corner, temp, netlist))
        for d in ("a2b", "b2a"):
            mine = [x for x in rows if x[0] == d]
            if mine:
                fig(f"transfer_time_{d}", "s", max(x[1] for x in mine))
                fig(f"{d[0]}_unchanged", "bool", float(all(x[3] for x in mine)))
        fig("transfer_time", "s", max(x[1] for x in rows))
        fig("transfer_ok", "bool", float(all(x[2] for x in rows)))
        ms = [x[4] for x in rows]
        fig("source_margin", "V", math.nan if any(x != x for x in ms) else min(ms))
    return out
