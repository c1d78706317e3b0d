"""Hold butterfly SNM: both VTCs of one storage core, word lines off; largest square of each lobe.

Figures per block: `hold_snm` (smaller lobe, spec row), `hold_snm_q0` / `hold_snm_q1` (the lobe of the
state Q=0 / Q=1, info). half_select and retention reuse this deck and `curves`/`snm`.
A twin half that is the source of a copy (blocks twin_a_copy / twin_b_copy, dc.TWIN_BUSY) reports its
butterfly as `copy_hold_snm` / `copy_half_select_snm`: a copy is an operation, not the hold the spec row
defines (word lines off, cell idle), so it is judged as a functional figure (> 0: the source keeps its data).
"""
from __future__ import annotations

from pathlib import Path

from latchmargin.benches import dc

TEMPLATE = "hold_snm.spice.j2"


def jobs(corner="tt", temp=27, samples=None, sizes=None, full=False, netlist="schematic", extracted=None,
         blocks=dc.BLOCKS, bench="hold_snm", wwl_on=False, vdds=None, pu1_extra_w=0, points=None, vdd=1.8, **_):
    vdds = vdds or [vdd]
    points = points or (400 if full else 120)
    return [dc.make_job(bench, TEMPLATE, b, corner, temp, samples, sizes, netlist, extracted, ["sweeps"],
                        tag=b + (f"_skew{pu1_extra_w}" if pu1_extra_w else ""),
                        vdds=vdds, points=points, wwl_on=wwl_on, pu1_extra_w=pu1_extra_w, vdd=vdd)
            for b in blocks]


def curves(job, k) -> dict:
    """{vdd: (q, qb_of_q, qb, q_of_qb)} of sample k."""
    data = Path(job.params["data"])
    tag = dc.sample_tag(k)
    a, b = dc.load(data / f"vtc_{tag}_q.txt"), dc.load(data / f"vtc_{tag}_qb.txt")
    out = {}
    for v in job.params["vdds"]:
        sa, sb = abs(a[:, 2] - v) < 1e-6, abs(b[:, 2] - v) < 1e-6
        if sa.sum() < 10 or sb.sum() < 10:
            raise dc.runner.SimError(f"{job.where(k)}: no VTC at VDD {v} in {data}")
        out[v] = (a[sa, 0], a[sa, 1], b[sb, 0], b[sb, 1])
    return out


def snm(job, k) -> dict:
    """{vdd: (snm_q0, snm_q1, squares)} of sample k."""
    return {v: dc.butterfly_lobes(*c) for v, c in curves(job, k).items()}


def lobes_figures(results, name):
    out = []
    for r in results:
        j = r.job
        fig = "copy_" + name if j.params["block"].endswith("_copy") else name
        for k in dc.samples_of(j):
            q0, q1, _ = snm(j, k)[j.params["vdds"][0]]
            out += [dc.measured(j, fig, "V", min(q0, q1), k),
                    dc.measured(j, f"{fig}_q0", "V", q0, k),
                    dc.measured(j, f"{fig}_q1", "V", q1, k)]
    return out


def reduce(results):
    return lobes_figures(results, "hold_snm")
