"""Leakage of a holding cell, ports idle (word lines off, bitlines precharged to VDD).

Leakage = current from VDD plus current drawn from the precharged-high bitlines (WBL, WBLB, RBL): the
cell discharges them while it holds, so that current is the cell's leakage too.
Figures: `cell_leakage` (larger stored value; spec row <= 100 pA at tt 27 C), `leak_q0`/`leak_q1` and
`leak_vdd` (VDD share of the worst state), info. For a twin the two halves share one supply, so the block
is the whole 2-bit cell, `twin_cell` or the six-device `twin6_cell` (worst of the four stored combinations),
instantiated through its file A half's DUT block (HALF).
"""
from __future__ import annotations

from latchmargin.benches import dc

TEMPLATE = "leakage.spice.j2"
CELL8T_STATES = [["_0", 0, 0], ["_1", 1, 0]]
SINGLE_CELLS = ("cell8t", "cell6t_p3", "cell10t")   # one storage core: two stored states, the block is the cell
TWIN_STATES = [["_00", 0, 0], ["_01", 0, 1], ["_10", 1, 0], ["_11", 1, 1]]   # sfx, Q_A, Q_B
HALF = {"twin_cell": "twin_a", "twin6_cell": "twin6_a"}   # a whole twin -> the DUT block that instantiates it


def jobs(corner="tt", temp=27, samples=None, sizes=None, full=False, netlist="schematic", extracted=None,
         blocks=("cell8t", "twin_cell"), vdd=1.8, **_):
    out = []
    for b in blocks:
        single = b in SINGLE_CELLS
        states = CELL8T_STATES if single else TWIN_STATES
        expect = [f"{f}{s[0]}" for s in states for f in ("ileak", "ivdd", "q")]
        out.append(dc.make_job("leakage", TEMPLATE, b if single else HALF[b], corner, temp,
                               samples, sizes, netlist, extracted, expect, tag=b, states=states,
                               report_block=b, vdd=vdd))
    return out


def reduce(results):
    out = []
    for r in results:
        j = r.job
        for k in dc.samples_of(j):
            m = r.measures[k]
            leak = {}
            for sfx, qv, ov in j.params["states"]:
                held = abs(m[f"q{sfx}"] - qv * j.vdd) < 0.1 * j.vdd and \
                    (f"o{sfx}" not in m or abs(m[f"o{sfx}"] - ov * j.vdd) < 0.1 * j.vdd)
                if not held:
                    raise dc.runner.SimError(f"{j.where(k)}: state {sfx} not held at the operating point")
                leak[sfx] = (m[f"ileak{sfx}"], m[f"ivdd{sfx}"])
            worst = max(leak, key=lambda s: leak[s][0])
            out += [dc.measured(j, "cell_leakage", "A", leak[worst][0], k),
                    dc.measured(j, "leak_vdd", "A", leak[worst][1], k)]
            out += [dc.measured(j, f"leak_q{s.lstrip('_')}", "A", v[0], k) for s, v in leak.items()]
    return out
