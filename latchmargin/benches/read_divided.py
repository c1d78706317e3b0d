"""Read access on 16 rows of 10T cells with divided read bitlines (block col10t_div): 4 local bitlines of
4 rows, each merged into the global bitline by a transistor-level merge gate (inverter + pull-down).
The wordline driver sizing, precharge, sense inverter and sample time are those of the undivided 8T column
(read_access.py), so the two figures compare like for like; the wires are the 10T's own lines as drawn (its
layout view: RWL on metal3 across its wider pitch, RBL down its column); read_access.jobs gives the 8T beside it.
Figures as read_access: `read_access` (discharge case), `read1_ok`, `read1_rbl_droop` (hold case)."""
from __future__ import annotations

from latchmargin import cells, runner
from latchmargin.benches import read_access, tran
from latchmargin.results import Measured

TEMPLATE = "read_divided.spice.j2"
BLOCK = "col10t_div"
GROUPS, ROWS_PER_GROUP = 4, 4
DETECT = tran.inverter(0.42, p_ratio=3.0)   # high-skewed like the sense inverter: trips early on a fall
MERGE_PD_W = 1.0                            # global pull-down: one read stack's current x ~2


def jobs(corner="tt", temp=27, samples=None, sizes=None, full=False, netlist="schematic",
         extracted=None, vdd=1.8, **_):
    sizes = sizes or cells.nominal()
    d = read_access.deck_params(sizes, vdd, "cell10t")   # the 8T column's rules on the 10T's drawn RWL
    rows = GROUPS * ROWS_PER_GROUP
    d.update(grbl=tran.wire("cell10t", "RBL", rows), lrbl=tran.wire("cell10t", "RBL", ROWS_PER_GROUP),
             groups=GROUPS, rows_per_group=ROWS_PER_GROUP, det=DETECT, merge_pd_w=MERGE_PD_W)
    base = {**d, **tran.cell_netlist_params(netlist, extracted), "sizes": sizes}
    return [runner.Job("read_divided", TEMPLATE, {**base, "case": "discharge"}, corner, temp, vdd,
                       samples=samples, expect=["read_access", "v_sout", "v_rbl", "v_rbl0"], tag="discharge"),
            runner.Job("read_divided", TEMPLATE, {**base, "case": "hold"}, corner, temp, vdd,
                       samples=samples, expect=["v_sout", "v_rbl", "v_rbl0"], tag="hold")]


def reduce(results):
    return [Measured(BLOCK, m.figure, m.unit, m.value, m.sample, m.corner, m.temp_c, m.netlist)
            for m in read_access.reduce(results)]
