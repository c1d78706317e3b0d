"""N-curve of a half-selected cell (WWL on, write bitlines at VDD): current injected into Q against V(Q).

Zero crossings A (stable, Q=0), B (metastable), C (stable, Q=1). Figures (info):
  svnm = V_B - V_A, sinm = peak current injected between A and B,
  wtv  = V_C - V_B, wti  = magnitude of the (negative) current peak between B and C.
"""
from __future__ import annotations

from pathlib import Path

import numpy as np

from latchmargin.benches import dc

TEMPLATE = "ncurve.spice.j2"


def jobs(corner="tt", temp=27, samples=None, sizes=None, full=False, netlist="schematic", extracted=None,
         blocks=dc.BLOCKS, vdd=1.8, **_):
    return [dc.make_job("ncurve", TEMPLATE, b, corner, temp, samples, sizes, netlist, extracted, ["points"],
                        points=720 if full else 360, vdd=vdd) for b in blocks]


def curve(job, k):
    d = dc.load(Path(job.params["data"]) / f"ncurve_{dc.sample_tag(k)}.txt")
    return d[:, 0], d[:, 1]


def figures(v, i):
    """(svnm, sinm, wtv, wti) from an N-curve; raises if it does not have the three crossings."""
    # currents within a noise floor of zero carry no sign (near A and C the cold-corner curve wiggles
    # around 0 by pA): a crossing is a change of sign between samples above the floor
    floor = 1e-4 * float(np.abs(i).max())
    big = np.nonzero(np.abs(i) > floor)[0]
    zeros = []
    for j0, j1 in zip(big[:-1], big[1:]):
        if np.sign(i[j0]) != np.sign(i[j1]):
            k = j0 + int(np.argmin(np.abs(i[j0:j1 + 1])))   # the sample nearest zero between them
            kk = min(k, len(v) - 2)
            zeros.append(float(v[kk] - i[kk] * (v[kk + 1] - v[kk]) / (i[kk + 1] - i[kk]))
                         if i[kk] != i[kk + 1] else float(v[k]))
    # C may sit at the sweep end (I ~ 0 at V = VDD without a sign change); A likewise at V = 0
    if len(zeros) % 2 == 0 and abs(i[-1]) <= max(floor, 1e-9):
        zeros.append(v[-1])
    elif len(zeros) % 2 == 0 and abs(i[0]) <= max(floor, 1e-9):
        zeros.insert(0, v[0])
    # An odd count >= 3 is a bistable cell; 5 means a third (stable) equilibrium between the two
    # metastable points (seen half-selected at sf -40 C): SVNM/SINM are taken from A to the first
    # metastable point, WTV/WTI from the last one to C, and the count is reported.
    if len(zeros) < 3 or len(zeros) % 2 == 0:
        raise ValueError(f"N-curve has {len(zeros)} zero crossing(s), not A/B/C: the cell is not bistable")
    va, vb, vb2, vc = zeros[0], zeros[1], zeros[-2], zeros[-1]
    ab, bc = (v >= va) & (v <= vb), (v >= vb2) & (v <= vc)
    return vb - va, float(i[ab].max()), vc - vb2, float(-i[bc].min()), len(zeros)


def reduce(results):
    out = []
    for r in results:
        for k in dc.samples_of(r.job):
            try:
                svnm, sinm, wtv, wti, crossings = figures(*curve(r.job, k))
            except ValueError as e:
                raise dc.runner.SimError(f"{r.job.where(k)}: {e}")
            out += [dc.measured(r.job, "svnm", "V", svnm, k), dc.measured(r.job, "sinm", "A", sinm, k),
                    dc.measured(r.job, "wtv", "V", wtv, k), dc.measured(r.job, "wti", "A", wti, k),
                    dc.measured(r.job, "ncurve_crossings", "count", crossings, k)]
    return out
