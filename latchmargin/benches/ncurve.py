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
         blocks=dc.BLOCKS, **_):
    return [dc.make_job("ncurve", TEMPLATE, b, corner, temp, samples, sizes, netlist, extracted, ["points"],
                        points=720 if full else 360) for b in blocks]


def curve(job, k):
    d = dc.load(Path(job.params["data"]) / f"ncurve_{dc.sample_tag(k)}.txt")
    return d[:, 0], d[:, 1]


def figures(v, i):
    """(svnm, sinm, wtv, wti) from an N-curve; raises if it does not have the three crossings."""
    s = np.sign(i)
    idx = np.nonzero(s[:-1] * s[1:] < 0)[0]
    zeros = [v[j] - i[j] * (v[j + 1] - v[j]) / (i[j + 1] - i[j]) for j in idx]
    # C may sit at the sweep end (I ~ 0 at V = VDD without a sign change); A likewise at V = 0
    if len(zeros) == 2 and abs(i[-1]) < 1e-9:
        zeros.append(v[-1])
    elif len(zeros) == 2 and abs(i[0]) < 1e-9:
        zeros.insert(0, v[0])
    if len(zeros) != 3:
        raise ValueError(f"N-curve has {len(zeros)} zero crossing(s), not A/B/C: the cell is not bistable")
    va, vb, vc = zeros
    ab, bc = (v >= va) & (v <= vb), (v >= vb) & (v <= vc)
    return vb - va, float(i[ab].max()), vc - vb, float(-i[bc].min())


def reduce(results):
    out = []
    for r in results:
        for k in dc.samples_of(r.job):
            try:
                svnm, sinm, wtv, wti = figures(*curve(r.job, k))
            except ValueError as e:
                raise dc.runner.SimError(f"{r.job.where(k)}: {e}")
            out += [dc.measured(r.job, "svnm", "V", svnm, k), dc.measured(r.job, "sinm", "A", sinm, k),
                    dc.measured(r.job, "wtv", "V", wtv, k), dc.measured(r.job, "wti", "A", wti, k)]
    return out
