"""Write under assist on a 10T column (block col10t): one row written while its column mates hold on the
same collapsed virtual supply; the mates' data is checked during and after the write.

Figures: `colmate_retained` (bool: every column mate ends with its data, the written row flipped),
`colmate_min_diff` (smallest stored difference |Q - QB| of any mate during the run, V),
`vvdd_min` (lowest virtual supply at the far row), `write_time_assist` (WWL 50 % to Q = QB).
"""
from __future__ import annotations

from latchmargin import cells, runner
from latchmargin.benches import read_access, tran

TEMPLATE = "assist_column.spice.j2"
BLOCK = "col10t"
ROWS = 16
# data at 0.3 ns; assist and column select 0.5 .. 3.5 ns; the row's WWL 1.0 .. 3.0 ns; restore until 6 ns
TIMING = dict(t_data=0.3e-9, t_on=0.5e-9, t_off=3.5e-9, t_wl=1.0e-9, t_wl_w=2.0e-9, t_edge=50e-12,
              t_stop=6e-9)


def jobs(corner="tt", temp=27, samples=None, sizes=None, full=False, netlist="schematic", extracted=None,
         vdd=1.8, **_):
    params = {**TIMING, **tran.cell_netlist_params(netlist, extracted), "sizes": sizes or cells.nominal(),
              "rows": ROWS, "vvdd_wire": tran.wire("cell10t", "VVDD", ROWS)}   # the column's VVDD as drawn
    expect = ["write_time", "vvdd_min", "q0_end"] + [f"{p}{k}" for k in range(1, ROWS) for p in ("dmin", "dend")]
    return [runner.Job("assist_column", TEMPLATE, params, corner, temp, vdd, samples=samples, expect=expect,
                       tag="col16")]


def _figures(j, m):
    mates = range(1, j.params["rows"])
    kept = all(m[f"dend{k}"] > 0.5 * j.vdd for k in mates) and m["q0_end"] < 0.1 * j.vdd
    return [(name, unit, float(value)) for name, unit, value in (
        ("colmate_retained", "bool", 1.0 if kept else 0.0),
        ("colmate_min_diff", "V", min(m[f"dmin{k}"] for k in mates)),
        ("vvdd_min", "V", m["vvdd_min"]),
        ("write_time_assist", "s", m["write_time"]))]


def reduce(results):
    return read_access.column_figures(results, BLOCK, _figures)
