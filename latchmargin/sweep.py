"""Run any set of benches over any set of (corner, temperature) points in one parallel batch.

Used by the corner sweep and the Monte Carlo: every bench's jobs for every point go to the runner at once
(so all cores stay busy), then each bench reduces its own results."""
from __future__ import annotations

import importlib
from concurrent.futures import Executor

from latchmargin import runner
from latchmargin.results import Measured

# The benches by the step that owns them. A module that is missing is reported, never skipped silently.
DC = ["hold_snm", "half_select", "write_trip", "ncurve", "leakage", "retention"]
TRAN = ["read_access", "transfer", "write_time"]
# The figures that Monte Carlo holds to a limit (spec rows, plus the half-select SNM that must stay > 0).
MARGIN_BENCHES = ["hold_snm", "half_select", "write_trip", "retention", "read_access", "transfer"]


def bench(name: str):
    return importlib.import_module(f"latchmargin.benches.{name}")


def run(benches: list[str], points: list[tuple[str, float]], samples=None, sizes=None, full=False,
        netlist="schematic", executor: Executor | None = None, progress=None, params=None,
        vdd: float | None = None) -> list[Measured]:
    """Every bench at every point."""
    return run_plan([(b, points, {}) for b in benches], samples, sizes, full, netlist, executor, progress, params,
                    vdd)


def run_plan(plan: list[tuple[str, list, dict]], samples=None, sizes=None, full=False, netlist="schematic",
             executor: Executor | None = None, progress=None, params=None,
             vdd: float | None = None) -> list[Measured]:
    """plan: (bench, points, extra jobs() keywords such as blocks=...), all run in one parallel batch.
    vdd: the supply of every deck (None: each bench's default, the nominal 1.8 V)."""
    supply = {} if vdd is None else {"vdd": vdd}
    batches = []
    for name, points, extra in plan:
        mod = bench(name)
        for corner, temp in points:
            js = mod.jobs(corner=corner, temp=temp, samples=samples, sizes=sizes, full=full, netlist=netlist,
                          **supply, **extra)
            for j in js:
                if vdd is not None and j.vdd != vdd:   # a bench that swallowed vdd in **_ would lie
                    raise ValueError(f"bench {name} ignored vdd={vdd} (its deck runs at {j.vdd} V)")
                if params:
                    j.params.update(params)
            batches.append((mod, js))
    flat = [j for _, js in batches for j in js]
    results = runner.run(flat, executor=executor, progress=progress)
    slices, i = [], 0
    for _, js in batches:
        slices.append(results[i:i + len(js)])
        i += len(js)
    # Second pass: a bench that refines from its first results (retention: the 5 mV supplies around the
    # crossing its 50 mV pass found) names more jobs; every bench's and point's run in one batch, so the
    # workers stay busy instead of refining point by point.
    more = [mod.refine_jobs(rs) if hasattr(mod, "refine_jobs") else [] for (mod, _), rs in zip(batches, slices)]
    fine = runner.run([j for js in more for j in js], executor=executor, progress=progress) if any(more) else []
    out: list[Measured] = []
    i = 0
    for (mod, _), rs, js in zip(batches, slices, more):
        if hasattr(mod, "refine_jobs"):
            out.extend(mod.reduce(rs, fine[i:i + len(js)]))
            i += len(js)
        else:
            out.extend(mod.reduce(rs))
    return out
