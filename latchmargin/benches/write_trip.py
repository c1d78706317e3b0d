"""Write trip by bitline sweep (quasi-static ramps, both polarities, one cell instance).

Figures: `write_trip` (smaller polarity, spec row >= 300 mV), `write_trip_q1to0` (WBL swept),
`write_trip_q0to1` (WBLB swept). A cell that never flips, even with its bitline at 0 V, has no trip
point: its figure is NaN, which the check counts as a FAIL (it is not a missing simulation).
"""
from __future__ import annotations

import math

from latchmargin.benches import dc

TEMPLATE = "write_trip.spice.j2"


def jobs(corner="tt", temp=27, samples=None, sizes=None, full=False, netlist="schematic", extracted=None,
         blocks=dc.BLOCKS, vdd=1.8, **_):
    return [dc.make_job("write_trip", TEMPLATE, b, corner, temp, samples, sizes, netlist, extracted, vdd=vdd)
            for b in blocks]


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
