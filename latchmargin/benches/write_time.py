"""Write on 16 rows (block col16w, informative): WWL-driver input 50% to the selected cell's Q/QB
crossing, through transistor-level write drivers and the bitline wires, both values."""
from __future__ import annotations

import math

from latchmargin import cells, runner, wires
from latchmargin.benches import tran
from latchmargin.results import Measured

TEMPLATE = "write_time.spice.j2"
BLOCK = "col16w"
ROWS, ROW_BITS = 16, 8
T_W, T_EDGE, T_AFTER = 0.3e-9, 50e-12, 3e-9


def deck_params(sizes: dict) -> dict:
    wwl = tran.wire("cell8t", "WWL", ROW_BITS)
    # one model serves WBL and WBLB (write_time.spice.j2): the slower of the two as drawn
    wbl = tran.wire("cell8t", wires.slowest_line("cell8t", ("WBL", "WBLB")), ROWS)
    acc = sizes["cell8t"]["acc"]["w"]
    c_wwl = 2 * ROW_BITS * acc * tran.GATE_C_PER_UM + wwl["c_total"]
    # the access nfets' drain junctions on a bitline, estimated like gate load
    c_wbl = ROWS * acc * tran.GATE_C_PER_UM + wbl["c_total"]
    return {"wwl_stages": tran.le_chain(c_wwl), "wd_stages": tran.le_chain(c_wbl), "wwl": wwl,
            "wbl": wbl, "t_w": T_W, "t_edge": T_EDGE, "t_stop": T_W + T_AFTER}


def jobs(corner="tt", temp=27, samples=None, sizes=None, full=False, netlist="schematic",
         extracted=None, wave=False, vdd=1.8):
    sizes = sizes or cells.nominal()
    base = {**deck_params(sizes), **tran.cell_netlist_params(netlist, extracted), "sizes": sizes,
            "wave": wave}
    return [runner.Job("write_time", TEMPLATE, {**base, "data": v}, corner, temp, vdd, samples=samples,
                       expect=["t_in", "f_q", "f_qb"], tag=f"d{v}") for v in (1, 0)]


def reduce(results):
    """write_time (worst of both values; +inf if a write does not flip and hold) and write_ok."""
    groups: dict = {}
    for r in results:
        vdd, d = r.job.vdd, r.job.params["data"]
        for s, m in r.measures.items():
            # t_flip is not `expect`ed: printed empty (NaN) is a write that never flipped (+inf), never
            # printed is a broken deck
            if "t_flip" not in m:
                raise runner.SimError(f"{r.job.where(s)}: t_flip not printed")
            hi, lo = (m["f_q"], m["f_qb"]) if d else (m["f_qb"], m["f_q"])
            ok = tran.full_rail(hi, lo, vdd) and m["t_flip"] == m["t_flip"]
            t = m["t_flip"] - m["t_in"] if ok else math.inf
            groups.setdefault((r.job.corner, r.job.temp, s, r.job.params["netlist"]), []).append((t, ok))
    out = []
    for (corner, temp, s, netlist), rows in groups.items():
        out.append(Measured(BLOCK, "write_time", "s", max(t for t, _ in rows), s, corner, temp, netlist))
        out.append(Measured(BLOCK, "write_ok", "bool", float(all(ok for _, ok in rows)), s, corner, temp,
                            netlist))
    return out
