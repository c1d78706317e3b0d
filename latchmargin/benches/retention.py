"""Retention voltage: the lowest supply at which the cell still holds both states (hold SNM > 0).

One ngspice process per block traces the hold butterfly at every supply of a 5 mV grid (the hold_snm
deck's VDD loop, one data file per sample), and the SNM is evaluated here. Retention = the lowest grid
supply from which every higher grid supply has both lobes > 0. If even the top of the grid fails, the
figure is +inf (a FAIL, and a sign that the grid must grow), never a grid value.
Figure: `retention_voltage` (spec row <= 0.6 V).
"""
from __future__ import annotations

import math

import numpy as np

from latchmargin.benches import dc, hold_snm

STEP = 0.005
GRID = [round(v, 3) for v in np.arange(0.02, 0.80 + STEP / 2, STEP)]


def jobs(corner="tt", temp=27, samples=None, sizes=None, full=False, netlist="schematic", extracted=None,
         blocks=dc.BLOCKS, top=None, vdd=1.8, **_):
    """top: highest grid supply (V). Monte Carlo stops the grid just above the 0.6 V limit to save time;
    a sample that holds at no supply up to `top` reads +inf (a FAIL), never a grid value."""
    grid = [v for v in GRID if top is None or v <= top + 1e-9]
    return hold_snm.jobs(corner, temp, samples, sizes, full, netlist, extracted, blocks,
                         bench="retention", vdds=grid, points=200 if full else 80, vdd=vdd)


def retention(snm_by_vdd: dict) -> float:
    vr = math.inf
    for v in sorted(snm_by_vdd, reverse=True):
        q0, q1, _ = snm_by_vdd[v]
        if min(q0, q1) <= 0:
            break
        vr = v
    if vr == min(snm_by_vdd):
        raise ValueError(f"holds at the bottom of the grid ({vr} V): extend the grid")
    return vr


def reduce(results):
    out = []
    for r in results:
        for k in dc.samples_of(r.job):
            try:
                vr = retention(hold_snm.snm(r.job, k))
            except ValueError as e:
                raise dc.runner.SimError(f"{r.job.where(k)}: {e}")
            out.append(dc.measured(r.job, "retention_voltage", "V", vr, k))
    return out
