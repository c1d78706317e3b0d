"""DC benches of the 8T and twin cells (issue 3): shared helpers, the bench list, and `main` (make dc).

Blocks: `cell8t`; `twin_a` / `twin_b`, the file A / file B half of the twin cell (whose transfer stacks load
the storage nodes); `twin_cell`, the whole twin cell (leakage only: its halves share one supply).
"""
from __future__ import annotations

import math
from pathlib import Path

import numpy as np

from latchmargin import BUILD, cells, runner
from latchmargin.results import Measured

BLOCKS = ("cell8t", "twin_a", "twin_b")


def extracted_netlists() -> dict:
    """Default extracted netlists (written by the layout step) for netlist="extracted"."""
    return {c: str(BUILD / "layout" / c / f"{c}_rc.spice") for c in ("cell8t", "twin_cell")}


def make_job(bench: str, template: str, block: str, corner="tt", temp=27, samples=None, sizes=None,
             netlist="schematic", extracted=None, expect=(), tag="", **params) -> runner.Job:
    """One job of a DC bench. Sample data files go to params["data"], one folder per (bench, corner,
    temp, tag) that every Monte Carlo batch shares, one file per sample."""
    job = runner.Job(bench, template, corner=corner, temp=temp, samples=list(samples) if samples else None,
                     expect=list(expect), tag=tag or block)
    params.update(block=block, sizes=sizes or cells.nominal(), netlist=netlist)
    if netlist == "extracted":
        params["extracted"] = extracted or extracted_netlists()
        for p in params["extracted"].values():
            if not Path(p).exists():
                raise FileNotFoundError(f"{bench}: extracted netlist {p} not found (run the layout step)")
    elif netlist != "schematic":
        raise ValueError(f"netlist must be 'schematic' or 'extracted', not {netlist!r}")
    data = BUILD / "runs" / bench / f"{runner.Job(bench, template, corner=corner, temp=temp, tag=job.tag).name}_{netlist}" / "data"
    data.mkdir(parents=True, exist_ok=True)
    params["data"] = str(data)
    job.params = params
    return job


def sample_tag(k) -> str:
    return "nom" if k is None else str(k)


def samples_of(job: runner.Job) -> list:
    return job.samples or [None]


def measured(job: runner.Job, figure: str, unit: str, value: float, sample) -> Measured:
    return Measured(job.params.get("report_block", job.params["block"]), figure, unit, float(value),
                    sample, job.corner, job.temp, job.params["netlist"])


def load(path: Path) -> np.ndarray:
    """A wrdata file the deck wrote for this run (a missing file is an error, never a zero)."""
    if not path.exists() or path.stat().st_size == 0:
        raise runner.SimError(f"data file {path} missing or empty: the deck did not write it")
    return np.atleast_2d(np.loadtxt(path))


def butterfly_lobes(q, qb_of_q, qb, q_of_qb):
    """Largest squares in the two lobes of a butterfly (45-degree rotation, Seevinck).

    Curve f: (x=q, y=qb_of_q), node Q forced; curve g: (x=q_of_qb, y=qb), node QB forced. In the frame
    u = (y - x)/sqrt2 (across the diagonal x = y), w = (x + y)/sqrt2 (along it) both curves are functions
    of u; a square's diagonal lies on a line u = const, from g to f in the Q=0 lobe (u > 0) and from f
    to g in the Q=1 lobe (u < 0). Side = diagonal / sqrt2. Returns (snm_q0, snm_q1, squares), squares
    being (x, y, side) of each square's lower-left corner for plotting. A lobe that does not exist gives
    a value <= 0."""
    r2 = math.sqrt(2)
    uf, wf = (qb_of_q - q) / r2, (qb_of_q + q) / r2
    ug, wg = (qb - q_of_qb) / r2, (qb + q_of_qb) / r2
    of, og = np.argsort(uf), np.argsort(ug)
    lo, hi = max(uf.min(), ug.min()), min(uf.max(), ug.max())
    u = np.linspace(lo, hi, 4001)
    d = np.interp(u, uf[of], wf[of]) - np.interp(u, ug[og], wg[og])
    out, squares = [], []
    for sel, sign in ((u > 0, 1), (u < 0, -1)):
        if not sel.any():
            out.append(-math.inf)
            continue
        dd = sign * d[sel]
        i = int(np.argmax(dd))
        side = dd[i] / r2
        # lower-left corner: on g in the Q=0 lobe, on f in the Q=1 lobe
        w0 = np.interp(u[sel][i], *((ug[og], wg[og]) if sign > 0 else (uf[of], wf[of])))
        uu = u[sel][i]
        squares.append(((w0 - uu) / r2, (w0 + uu) / r2, side))
        out.append(side)
    return out[0], out[1], squares


def run_benches(modules, **kw) -> list[Measured]:
    """Jobs of every module, run together in parallel, reduced per module."""
    per = [(m, m.jobs(**kw)) for m in modules]
    res = runner.run([j for _, js in per for j in js])
    out, i = [], 0
    for m, js in per:
        out += m.reduce(res[i:i + len(js)])
        i += len(js)
    return out


from latchmargin.benches import hold_snm, half_select, write_trip, ncurve, leakage, retention  # noqa: E402

all_benches = [hold_snm, half_select, write_trip, ncurve, leakage, retention]
