"""Read-disturb divider with real devices: the "0" node's rise vs the pull-down-to-access ratio.

For the 8T cell this divider acts on the WRITE port (a half-selected cell: write wordline on, write bitlines
high); the decoupled read port never connects a bitline to a storage node. Figures per ratio index k:
q0_r<k> (the "0" node voltage), qb_r<k> (the "1" node, for the feedback), vm_r<k> (switching point).
"""
from __future__ import annotations

import copy

from latchmargin import cells, runner
from latchmargin.results import Measured

TEMPLATE = "read_disturb.spice.j2"
RATIOS = [1, 2, 3, 4]


def sizes_for(ratio: float, sizes: dict) -> dict:
    s = copy.deepcopy(sizes["cell8t"])
    s["pd"]["w"] = round(ratio * s["acc"]["w"], 4)
    return s


def jobs(corner="tt", temp=27, samples=None, sizes=None, full=False, netlist="schematic", ratios=None):
    sizes = sizes or cells.nominal()
    ratios = ratios or RATIOS
    expect = [f"{f}_r{k}" for k in range(len(ratios)) for f in ("q0", "qb", "vm")]
    params = dict(ratios=ratios, cell_sizes=[sizes_for(r, sizes) for r in ratios], sizes=sizes)
    return [runner.Job("read_disturb", TEMPLATE, params, corner=corner, temp=temp, samples=samples,
                       expect=expect)]


def reduce(results):
    out = []
    for r in results:
        for s, m in r.measures.items():
            for k, ratio in enumerate(r.job.params["ratios"]):
                for f in ("q0", "vm"):
                    out.append(Measured("cell8t", f"disturb_{f}_ratio{ratio:g}", "V", m[f"{f}_r{k}"], s,
                                        r.job.corner, r.job.temp))
    return out
