"""Read access on 16 rows (block col16): wordline-driver input 50% to sense output 50%, and the "1"
read (bitline held high against 15 leaking cells) checked at the sample time."""
from __future__ import annotations

from latchmargin import cells, runner, spec
from latchmargin.benches import tran
from latchmargin.results import Measured

TEMPLATE = "read_access.spice.j2"
BLOCK = "col16"
ROWS, ROW_BITS = 16, 8
SENSE = tran.inverter(0.42, p_ratio=3.0)            # high-skewed: trips early on a falling bitline
PRECHARGE = {"w": 1.0, "driver": tran.inverter(0.42)}
T_PC, T_WL, T_EDGE = 0.3e-9, 0.5e-9, 50e-12


def t_sample(vdd: float = 1.8) -> float:
    """The sense output is read at the latest the read-access limit allows after the wordline input."""
    return spec.load(spec.path_for(vdd))["read_access"].limit


def deck_params(sizes: dict, vdd: float = 1.8, cell: str = "cell8t") -> dict:
    """Driver chain, wires and timing of a 16-row column of `cell` (its RWL and RBL as drawn)."""
    rwl = tran.wire(cell, "RWL", ROW_BITS)       # the read word line along a row of ROW_BITS cells
    rbl = tran.wire(cell, "RBL", ROWS)           # the read bitline down a column of ROWS cells
    c_rwl = ROW_BITS * sizes[cell]["ra"]["w"] * tran.GATE_C_PER_UM + rwl["c_total"]
    return {"wl_stages": tran.le_chain(c_rwl), "rwl": rwl, "rbl": rbl, "sen": SENSE, "pre": PRECHARGE,
            "t_pc": T_PC, "t_wl": T_WL, "t_edge": T_EDGE, "t_sample": t_sample(vdd),
            "t_stop": T_WL + t_sample(vdd) + 1e-9}


def jobs(corner="tt", temp=27, samples=None, sizes=None, full=False, netlist="schematic",
         extracted=None, wave=False, vdd=1.8):
    sizes = sizes or cells.nominal()
    base = {**deck_params(sizes, vdd), **tran.cell_netlist_params(netlist, extracted), "sizes": sizes,
            "wave": wave}
    return [runner.Job("read_access", TEMPLATE, {**base, "case": "discharge"}, corner, temp, vdd,
                       samples=samples, expect=["read_access", "v_sout", "v_rbl", "v_rbl0"], tag="discharge"),
            runner.Job("read_access", TEMPLATE, {**base, "case": "hold"}, corner, temp, vdd,
                       samples=samples, expect=["v_sout", "v_rbl", "v_rbl0"], tag="hold")]


def column_figures(results, block: str, figures) -> list[Measured]:
    """One Measured per (name, unit, value) that figures(job, measures) gives, for every sample of every
    result; the column benches (this one, assist_column) share it."""
    out = []
    for r in results:
        j = r.job
        for s, m in r.measures.items():
            for name, unit, value in figures(j, m):
                out.append(Measured(block, name, unit, value, s, j.corner, j.temp, j.params["netlist"]))
    return out


def read1_ok(v_sout: float, vdd: float) -> float:
    """The "1" read held: the sense output still below VDD/2 at the sample time (strict: at VDD/2 the next
    stage could read either value; NaN fails). 1.0 / 0.0, judged by results.fails as a *_ok flag."""
    return 1.0 if v_sout < vdd / 2 else 0.0


def _figures(j, m):
    if j.params["case"] == "discharge":
        return [("read_access", "s", m["read_access"])]
    return [("read1_ok", "bool", read1_ok(m["v_sout"], j.vdd)),
            ("read1_rbl_droop", "V", m["v_rbl0"] - m["v_rbl"])]   # over the read window


def reduce(results):
    return column_figures(results, BLOCK, _figures)
