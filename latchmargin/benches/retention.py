"""Retention voltage: the lowest supply at which the cell still holds both states (hold SNM > 0).

Definition (as with the full grid, evaluated on the supplies run): on the 5 mV grid GRID (up to `top`),
retention = the lowest grid supply from which every higher grid supply run has both lobes > 0. If even the top of the grid fails, the
figure is +inf (a FAIL, and a sign that the grid must grow), never a grid value; if the cell holds at the
bottom of the grid, it is an error (extend the grid).

How the grid is run (two passes, each one ngspice process per block; the hold_snm deck's VDD loop):
  1. coarse: every COARSE-th grid supply (50 mV) plus the top of the grid;
  2. fine: every 5 mV grid supply strictly inside each coarse interval above the highest failing coarse
     supply whose lower end has a smaller lobe below SAFE_SNM (near the crossing the SNM is not smooth in
     VDD: twin_a at sf -40 C, Monte Carlo seed 4, holds at 0.32-0.325 V, fails at 0.33-0.335 V, holds
     from 0.34 V, while the 50 mV supplies 0.32 and 0.37 V both hold and rise), and beside every coarse
     supply whose smaller lobe is not above that of the coarse supply below it (a dip seen at 50 mV).
Why: the full grid is 157 butterflies per deck (~300 s of CPU under load at each corner and block, the
largest single cost of CI); the two passes trace 32-53 and give the same figure. The figure depends only
on the highest failing grid supply; whenever that lies in a refined interval it is run, and so is the
grid supply just above it. A failure is missed only above a coarse supply whose SNM is >= SAFE_SNM and
rising at 50 mV. Against the full grid (scripts/retention_exactness.py -> reports/retention_exactness.md:
tt 27, ss 125, sf -40 C on every block, 40 Monte Carlo samples at tt 27, sf -40, fs 125 C; 169 figures,
all equal) the largest SNM drop between neighbouring 5 mV supplies above the crossing was 19 mV and the
largest SNM at a holding supply below a failing one 10 mV; SAFE_SNM = 50 mV is over twice both. Where a
failure hides above that, the figure is what the definition gives on the supplies run
(tests/test_retention.py pins both cases; `full_grid=True` runs the reference).
Figure: `retention_voltage` (spec row <= 0.6 V).
"""
from __future__ import annotations

import math
from collections import defaultdict

import numpy as np

from latchmargin import runner
from latchmargin.benches import dc, hold_snm

STEP = 0.005
GRID = [round(v, 3) for v in np.arange(0.02, 0.80 + STEP / 2, STEP)]
COARSE = 10   # grid steps per coarse step: 50 mV (~sqrt(span * 5 mV), fewest butterflies over both passes)
SAFE_SNM = 0.05   # V: coarse intervals whose lower end's smaller lobe is below this are swept at 5 mV


def grid(top=None) -> list[float]:
    return [v for v in GRID if top is None or v <= top + 1e-9]


def coarse(g: list[float]) -> list[float]:
    c = g[::COARSE]
    return c if c[-1] == g[-1] else c + [g[-1]]


def jobs(corner="tt", temp=27, samples=None, sizes=None, full=False, netlist="schematic", extracted=None,
         blocks=dc.BLOCKS, top=None, vdd=1.8, full_grid=False, **_):
    """top: highest grid supply (V). Monte Carlo stops the grid just above the 0.6 V limit to save time;
    a sample that holds at no supply up to `top` reads +inf (a FAIL), never a grid value.
    full_grid: trace every grid supply in one pass (the reference the two passes are proved against)."""
    g = grid(top)
    js = hold_snm.jobs(corner, temp, samples, sizes, full, netlist, extracted, blocks,
                       bench="retention_fullgrid" if full_grid else "retention",   # own data folders
                       vdds=g if full_grid else coarse(g), points=200 if full else 80,
                       vdd=vdd)
    for j in js:
        j.params["grid"] = g
        j.params["full_grid"] = bool(full_grid)
    return js


def _min_lobe(snm_by_vdd: dict) -> dict:
    return {v: min(q0, q1) for v, (q0, q1, *_) in snm_by_vdd.items()}


def refine_points(g: list[float], run: dict) -> list[float]:
    """Grid supplies of the fine pass, given the smaller lobe of each supply run so far {vdd: snm}."""
    c = sorted(run)
    failing = [v for v in c if run[v] <= 0]
    if not failing or failing[-1] == c[-1]:
        return []             # holds at the bottom (an error) or fails at the top (+inf): nothing to refine
    i0 = c.index(failing[-1])
    intervals = {i0}
    for i in range(i0 + 1, len(c) - 1):
        if run[c[i]] < SAFE_SNM:              # small SNM: not smooth in VDD near the crossing
            intervals.add(i)
        if run[c[i + 1]] <= run[c[i]]:        # SNM not rising: sweep both sides of the upper point
            intervals.update((i, i + 1))
    pts = set()
    for i in intervals:
        if i + 1 < len(c):
            pts.update(v for v in g if c[i] < v < c[i + 1] and v not in run)
    return sorted(pts)


def refine_jobs(results) -> list[runner.Job]:
    """The fine-pass jobs for coarse results: one per (coarse job, set of fine supplies), samples with the
    same fine supplies in one job (sample k keeps seed k, so it draws the same mismatch as in the coarse
    pass)."""
    out = []
    for i, r in enumerate(results):
        j = r.job
        if j.params.get("full_grid"):
            continue
        groups = defaultdict(list)
        for k in dc.samples_of(j):
            pts = refine_points(j.params["grid"], _min_lobe(hold_snm.snm(j, k)))
            if pts:
                groups[tuple(pts)].append(k)
        for pts, ks in groups.items():
            p = {k: v for k, v in j.params.items() if k not in ("block", "sizes", "netlist", "extracted", "data")}
            p["vdds"] = list(pts)
            fj = dc.make_job(j.bench, j.template, j.params["block"], j.corner, j.temp,
                             None if ks == [None] else ks, j.params["sizes"], j.params["netlist"],
                             j.params.get("extracted"), j.expect, tag=j.params["block"] + "_fine", vdd=j.vdd, **p)
            fj.params["coarse_index"] = i   # which coarse result it refines (for reduce)
            out.append(fj)
    return out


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


def reduce(results, fine=None):
    """fine: the Results of refine_jobs(results) in order (sweep.run_plan runs them in one batch for every
    bench); None: run them here."""
    if fine is None:
        fjobs = refine_jobs(results)
        fine = runner.run(fjobs) if fjobs else []
    extra = defaultdict(dict)   # (coarse job index, sample) -> {vdd: lobes}
    for fr in fine:
        fj = fr.job
        for k in dc.samples_of(fj):
            extra[(fj.params["coarse_index"], k)].update(hold_snm.snm(fj, k))
    out = []
    for i, r in enumerate(results):
        for k in dc.samples_of(r.job):
            try:
                vr = retention({**hold_snm.snm(r.job, k), **extra[(i, k)]})
            except ValueError as e:
                raise dc.runner.SimError(f"{r.job.where(k)}: {e}")
            out.append(dc.measured(r.job, "retention_voltage", "V", vr, k))
    return out
