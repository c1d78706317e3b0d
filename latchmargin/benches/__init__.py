"""Benches: one module per bench, each beside its SPICE template (<name>.spice.j2).

Every bench module has the same two functions, so the DC/transient steps, the corner sweep and the Monte
Carlo all drive it the same way:

    jobs(corner="tt", temp=27, samples=None, sizes=None, full=False, netlist="schematic") -> list[runner.Job]
    reduce(results: list[runner.Result]) -> list[results.Measured]

`samples` is None (no mismatch) or a list of seeds; `sizes` overrides cells.nominal() (planted faults);
`full` selects the long form (finer sweeps) over the short CI form. reduce() returns one Measured per
figure per sample, with corner/temp copied from the jobs.
"""
