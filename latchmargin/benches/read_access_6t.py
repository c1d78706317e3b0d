"""Read access of the pseudo three-port 6T on 16 rows: read port 1 (BL through acc1 + pd1 on WL1),
single-ended, with the precharge, sense inverter, wordline driver sizing and wire model of read_access.py
(the 8T column), so the two figures compare. Wires as drawn: the 6T's layout view (pitch, R, C).

Figures (block cell6t_p3): `read_access` (discharge case), `read1_ok` and `read1_bl_droop` (hold case:
the bitline kept high against 15 leaking cells).
"""
from __future__ import annotations

from latchmargin import cells, runner
from latchmargin.benches import read_access, tran
from latchmargin.results import Measured

TEMPLATE = "read_access_6t.spice.j2"
BLOCK = "cell6t_p3"
ROWS, ROW_BITS = read_access.ROWS, read_access.ROW_BITS
CASES = {"discharge": ["read_access", "v_sout", "v_bl"], "hold": ["v_sout", "v_bl", "v_bl0"]}


def deck_params(sizes: dict) -> dict:
    wl = tran.wire("cell6t_p3", "WL1", ROW_BITS)     # read port 1's word line along a row, as drawn
    bl = tran.wire("cell6t_p3", "BL", ROWS)          # and its bitline down the column
    c_wl = ROW_BITS * sizes["cell6t_p3"]["acc"]["w"] * tran.GATE_C_PER_UM + wl["c_total"]
    t_sample = read_access.t_sample()
    return {"wl_stages": tran.le_chain(c_wl), "wl": wl, "bl": bl, "sen": read_access.SENSE,
            "pre": read_access.PRECHARGE, "t_pc": read_access.T_PC, "t_wl": read_access.T_WL,
            "t_edge": read_access.T_EDGE, "t_sample": t_sample, "t_stop": read_access.T_WL + t_sample + 1e-9}


def jobs(corner="tt", temp=27, samples=None, sizes=None, full=False, netlist="schematic",
         extracted=None, wave=False, **_):
    sizes = sizes or cells.nominal()
    base = {**deck_params(sizes), **tran.cell_netlist_params(netlist, extracted), "sizes": sizes,
            "wave": wave}
    return [runner.Job("read_access_6t", TEMPLATE, {**base, "case": case}, corner, temp, samples=samples,
                       expect=expect, tag=case) for case, expect in CASES.items()]


def reduce(results):
    out = []
    for r in results:
        j = r.job
        for s, m in r.measures.items():
            if j.params["case"] == "discharge":
                figs = [("read_access", "s", m["read_access"])]
            else:   # the "1" read: bitline still high at the sample time against 15 leaking cells
                figs = [("read1_ok", "bool", read_access.read1_ok(m["v_sout"], j.vdd)),
                        ("read1_bl_droop", "V", m["v_bl0"] - m["v_bl"])]
            out += [Measured(BLOCK, n, u, v, s, j.corner, j.temp, j.params["netlist"]) for n, u, v in figs]
    return out
