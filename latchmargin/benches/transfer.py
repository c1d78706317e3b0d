"""Twin transfer on a row of 8 (block row8): transfer-enable input 50% to the destination's nodes at
90% / 10% of VDD, both directions and both data values. A copy that never completes, or that does not hold
after the line falls, is a failure: its time is +inf (fails the <= limit) and transfer_ok is 0."""
from __future__ import annotations

import copy
import math

from latchmargin import cells, runner
from latchmargin.benches import tran
from latchmargin.results import Measured

TEMPLATE = "transfer.spice.j2"
BLOCK = "row8"
BITS = 8
T_X, T_EDGE, T_PHASE, T_AFTER = 0.3e-9, 50e-12, 2.5e-9, 1e-9   # phase > the 2 ns limit: a slower copy fails anyway
CASES = [(d, v) for d in ("a2b", "b2a") for v in (1, 0)]
NODES = ["q_a", "qb_a", "q_b", "qb_b"]


def with_transfer_width(w: float) -> dict:
    """Nominal sizes with both transfer devices (data and enable nfets) at width w (the sweep)."""
    s = copy.deepcopy(cells.nominal())
    s["twin"]["xfer"]["w"] = w
    s["twin"]["xfer_en"]["w"] = w
    return s


LINES = {"a2b": "TA2B", "b2a": "TB2A"}   # the enable line each direction drives


def deck_params(sizes: dict, direction: str = "a2b") -> dict:
    """Driver chain, enable line (as drawn, the direction's own) and timing of a row of BITS twin cells."""
    line = tran.wire("twin_cell", LINES[direction], BITS)
    c_line = BITS * sizes["twin"]["xfer_en"]["w"] * tran.GATE_C_PER_UM + line["c_total"]
    return {"xfer_stages": tran.le_chain(c_line), "line": line, "bits": BITS, "t_x": T_X,
            "t_edge": T_EDGE, "t_phase": T_PHASE, "t_stop": T_X + T_PHASE + 2 * T_EDGE + T_AFTER}


def jobs(corner="tt", temp=27, samples=None, sizes=None, full=False, netlist="schematic",
         extracted=None, wave=False, tag="", vdd=1.8):
    sizes = sizes or cells.nominal()
    base = {**tran.cell_netlist_params(netlist, extracted), "sizes": sizes, "wave": wave}
    finals = [f"f{k}_{n}" for k in range(1, BITS + 1) for n in NODES]
    # crossing times are not `expect`ed: a copy that never happens prints an empty time, reduced to inf
    return [runner.Job("transfer", TEMPLATE, {**base, **deck_params(sizes, d), "direction": d, "data": v},
                       corner, temp, vdd, samples=samples, expect=["t_in"] + finals, tag=f"{tag}{d}_d{v}")
            for d, v in CASES]


def _one(job, m) -> tuple[float, bool, bool]:
    """(time, copied and held, source unchanged) of one deck and sample."""
    vdd, d = job.vdd, job.params["data"]
    src, dst = ("a", "b") if job.params["direction"] == "a2b" else ("b", "a")

    def holds(k, f, value):   # node pair of file f in cell k holds `value`, full rail within 10%
        q, qb = m[f"f{k}_q_{f}"], m[f"f{k}_qb_{f}"]
        return tran.full_rail(*((q, qb) if value else (qb, q)), vdd)
    copied = all(holds(k, dst, d) for k in range(1, BITS + 1))
    unchanged = all(holds(k, src, d) for k in range(1, BITS + 1))
    # both crossings must have come: max() would hide a NaN in its second argument
    t = max(m["t_q"], m["t_qb"]) - m["t_in"] if m["t_q"] == m["t_q"] and m["t_qb"] == m["t_qb"] else math.nan
    ok = copied and t == t
    return (t if ok else math.inf), ok, unchanged


def reduce(results):
    """Per corner and sample: transfer_time (worst of all four), transfer_time_a2b/_b2a (worst of the two
    data values), transfer_ok, a_unchanged (A after A->B), b_unchanged (B after B->A)."""
    groups: dict = {}
    for r in results:
        for s, m in r.measures.items():
            # a time printed empty is NaN (the copy never came: +inf); one never printed is a broken deck
            lost = [n for n in ("t_q", "t_qb") if n not in m]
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
    return out
