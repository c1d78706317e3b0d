"""Write trip by bitline sweep (quasi-static ramps, both polarities, one cell instance).

Figures: `write_trip` (smaller polarity, spec row >= 300 mV), `write_trip_q1to0` (WBL swept),
`write_trip_q0to1` (WBLB swept). A cell that never flips, even with its bitline at 0 V, has no trip
point: its figure is NaN, which the check counts as a FAIL (it is not a missing simulation).

Cost: the 2.5k time points are a small part of a sample's CPU; the model library's load (once per ngspice
process, shared by a Monte Carlo batch) and, before runner.SPICEINIT (one thread per process), ngspice's
OpenMP threads waiting for CPU the runner's other processes hold are the rest. reports/write_trip_step.md (scripts/write_trip_step.py)
measures it, and why the 1 ns step stays (a coarser step or shorter ramps move the trip by tens of mV).
"""
from __future__ import annotations

import math

from latchmargin.benches import dc

TEMPLATE = "write_trip.spice.j2"
# Sweep timing (seconds): each bitline ramp, the flats between edges, the tran step and its maximum.
# The flip is faster than a step: the trip is resolved to tmax x VDD / ramp (1.8 mV at 1.8 V).
TIMING = {"ramp": 1e-6, "flat": 1e-7, "tstep": 1e-9, "tmax": 1e-9}


def edges(ramp: float, flat: float, **_) -> list[float]:
    """The seven PWL edge times: WBL falls [0, 1], is held low [1, 2], rises [2, 3]; WBLB falls [4, 5],
    is held low [5, 6] (the end of the run). Rounded to the fs so the deck reads 1.1e-06."""
    return [round(i * flat + n * ramp, 15) for i, n in ((1, 0), (1, 1), (2, 1), (3, 1), (4, 1), (4, 2), (5, 2))]


def jobs(corner="tt", temp=27, samples=None, sizes=None, full=False, netlist="schematic", extracted=None,
         blocks=dc.BLOCKS, vdd=1.8, timing=None, spiceinit="", tag="", **_):
    """timing: a TIMING override (scripts/write_trip_step.py compares formulations); tag: own run folders."""
    tm = {**TIMING, **(timing or {})}
    out = []
    for b in blocks:
        j = dc.make_job("write_trip", TEMPLATE, b, corner, temp, samples, sizes, netlist, extracted, vdd=vdd,
                        tag=b + tag if tag else "", t=edges(**tm), tstep=tm["tstep"], tmax=tm["tmax"])
        j.spiceinit = spiceinit
        out.append(j)
    return out


def reduce(results):
    out = []
    for r in results:
        for k in dc.samples_of(r.job):
            m = r.measures[k]
            if "trip_q1to0" not in m or "trip_q0to1" not in m:
                raise dc.runner.SimError(f"{r.job.where(k)}: write-trip measures not printed")
            a, b = m["trip_q1to0"], m["trip_q0to1"]
            worst = math.nan if (a != a or b != b) else min(a, b)
            out += [dc.measured(r.job, "write_trip", "V", worst, k),
                    dc.measured(r.job, "write_trip_q1to0", "V", a, k),
                    dc.measured(r.job, "write_trip_q0to1", "V", b, k)]
    return out
