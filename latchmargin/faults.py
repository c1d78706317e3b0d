"""Planted faults: each a variant of the real design, each run through the check that must catch it.

A fault counts as caught only when the named check fails on it while the clean design passes the same
check (the layout faults' baseline lives in layout.signoff). The table goes to reports/faults.md."""
from __future__ import annotations

import copy
from dataclasses import dataclass

from latchmargin import REPORTS, cells, results, spec, sweep

# Spec-check faults: (name, sizes mutation, bench, figure, points)
WRITE_ACCESS_SHRUNK = {"cell8t": {"acc": {"l": 0.60}}}   # acc W/L cut to a quarter (0.84/0.60)
# The brief's transfer fault, the transfer devices shrunk to minimum width, cannot be planted: the twin cell's
# pair is drawn at minimum width (sizes.yaml twin.pass, 0.42 um; why there: a wider pair only adds source
# disturb, T-line load and area). spec/brief.yaml lists it as not built. What the copy does depend on is its
# window: the transfer control's delay line cut from 13 to 5 stages ends the window before the pair has
# opened at every ss temperature (7 stages still copy there), so the copy never happens.
COPY_WINDOW_CUT = {"xfer_ctl": {"delay": {"stages": 5}}}
ACCESS_UPSIZED_6T = {"cell6t_p3": {"acc": {"w": 1.26}}}   # pseudo-3-port 6T cell ratio 2 -> 0.67
# 10T: the VVDD switch's keeper drawn strong (1.00/0.50 -> 8.00/0.15): it beats the collapse path,
# VVDD stays near VDD during a write and the cell, sized to need its assist, loses its write trip
ASSIST_KEEPER_OVERSIZED = {"vvdd_switch": {"keeper": {"w": 8.0, "l": 0.15}}}


@dataclass
class Fault:
    block: str
    fault: str
    expected: str
    caught: bool
    evidence: str


def _sizes(change: dict) -> dict:
    s = copy.deepcopy(cells.nominal())
    for cell, devs in change.items():
        for dev, wl in devs.items():
            s[cell][dev].update(wl)
    return s


def spec_fault(name: str, change: dict, bench: str, figure: str, rows: dict, points=None, extra=None) -> Fault:
    """Run `bench` on the mutated sizes at `points` (default: every corner where `figure`'s row applies)
    and report it caught if any figure FAILS its limit while the clean design passes the same points."""
    r = rows[figure]
    points = points or [(c, t) for c in r.corners for t in r.temps]
    def failing(sizes):
        ms = [m for m in sweep.run_plan([(bench, points, extra or {})], sizes=sizes) if m.figure == figure]
        if not ms:
            raise RuntimeError(f"fault {name}: bench {bench} printed no {figure}")
        return [m for m in ms if not r.passes(m.value)], ms
    bad, ms = failing(_sizes(change))
    clean_bad, _ = failing(cells.nominal())
    caught = caught_by_spec(bad, clean_bad)
    from latchmargin.results import fmt
    ev = "; ".join(f"{m.block} {m.corner} {m.temp_c:g}C {figure}={fmt(m.value, m.unit)}" for m in bad[:3]) \
        or "all passed: " + "; ".join(f"{m.block} {m.corner} {m.temp_c:g}C {fmt(m.value, m.unit)}" for m in ms[:3])
    if clean_bad:
        ev += " | clean design also fails: " + "; ".join(f"{m.block} {m.corner} {m.temp_c:g}C" for m in clean_bad[:3])
    return Fault("cell8t" if "cell8t" in change else "row8", name,
                 f"spec check {figure} {r.op} {fmt(r.limit, r.unit)}", caught, ev)


def caught_by_spec(fault_fails: list, clean_fails: list) -> bool:
    """A spec-check fault is caught when at least one of its figures fails the row and the clean design
    fails none at the same points (a check the clean design fails proves nothing)."""
    return bool(fault_fails) and not clean_fails


def caught_at(fault_wrong: list, clean_wrong: list, planted: set) -> bool:
    """A pattern-test fault is caught when the faulty block reads wrong bits, every one at the planted
    address {(file, row, bit)}, and the clean block reads none wrong."""
    at = {(f.upper(), row, c) for _, f, row, c, _, _ in fault_wrong}
    return bool(fault_wrong) and not clean_wrong and at == {(f.upper(), r, c) for f, r, c in planted}


def all_faults(layout_rows=None) -> list[Fault]:
    """layout_rows: the layout step's fault rows when it has just run them (not run twice)."""
    rows = spec.load()
    # write trip: typical and its worst corner (fs 125 C, from the corner sweep), on the 8T
    out = [spec_fault("write access shrunk (acc L 0.15 -> 0.60, W/L cut to a quarter)", WRITE_ACCESS_SHRUNK, "write_trip", "write_trip",
                      rows, points=[("tt", 27), ("fs", 125)], extra={"blocks": ("cell8t",)}),
           spec_fault("copy window cut (transfer control's delay line 13 -> 5 stages)", COPY_WINDOW_CUT,
                      "transfer", "transfer_time", rows)]
    out.append(assist_switch_fault())
    from latchmargin.layout import signoff
    for f in (layout_rows if layout_rows is not None else signoff.faults()):
        out.append(Fault(f.cell, f.fault, f.expected, f.caught, f.evidence))
    out.append(read_snm_fault_6t())
    out.append(pattern_fault())
    out.append(extracted_pattern_fault())
    return out


def read_snm_fault_6t() -> Fault:
    """The 6T's access nfets widened 3x: both read ports on pull each stored 0 past the trip, so the read
    SNM row (spec/cell6t_p3.yaml) must fail at typical and its worst corner (sf -40 C)."""
    import dataclasses
    from latchmargin import cell6t
    f = spec_fault("access nfets upsized (acc W 0.42 -> 1.26, cell ratio 2 -> 0.67)", ACCESS_UPSIZED_6T,
                   "read_snm", "read_snm", spec.load(cell6t.SPEC_FILE), points=[("tt", 27), ("sf", -40)])
    return dataclasses.replace(f, block="cell6t_p3")


def pattern_fault(cell=(1, 2, "a")) -> Fault:
    """The read-stack gate of one cell opened in the block netlist (twin_rf.spice.j2's fault flag): the
    transistor-level pattern test must read the wrong value at exactly that address."""
    from latchmargin import runner
    from latchmargin.benches import pattern
    clean = pattern.jobs(*pattern.CI_POINT, tag="fault_clean_")[0]
    bad = pattern.jobs(*pattern.CI_POINT, faults={"read_gate_open": cell}, tag="fault_gate_")[0]
    rc, rb = runner.run([clean, bad])
    mc, mb = pattern.check(rc)["mismatches"], pattern.check(rb)["mismatches"]
    at = {(f.lower(), row, c) for _, f, row, c, _, _ in mb}
    caught = caught_at(mb, mc, {(cell[2], cell[0], cell[1])})
    ev = (f"{len(mb)} wrong reads, all at file {cell[2].upper()} row {cell[0]} bit {cell[1]}" if caught else
          f"fault: {len(mb)} wrong reads at {sorted(at)}; clean: {len(mc)} wrong reads")
    return Fault(f"twin_rf {rc.job.params['rows']}x{rc.job.params['cols']}", "read-stack gate opened (block "
                 "netlist)", "pattern test", caught, ev)


def extracted_pattern_fault(cell=(1, 2)) -> Fault:
    """The read-stack gate of file A's cell opened in the block's layout (layout.block's fault), extracted
    (C, pattern.CI_MODE): the pattern test on the extracted 4x4 block, up to the first read of a 1 from that
    cell, must read the wrong value at exactly that address while the clean block passes the same cycles."""
    from latchmargin import runner
    from latchmargin.benches import pattern
    name = "read-stack gate opened (block layout, extracted)"
    try:
        clean = pattern.extracted_block(*pattern.SHORT, pattern.CI_MODE)
        bad = pattern.extracted_block(*pattern.SHORT, pattern.CI_MODE, fault=("read_gate_open", *cell))
    except ImportError as e:
        return Fault("twin_rf 4x4", name, "pattern test (extracted)", False, f"no extracted block: {e}")
    v = pattern.up_to_first_read_of(*pattern.SHORT, "A", *cell)
    rc, rb = runner.run(pattern.jobs(*pattern.CI_POINT, block=clean, netlist="extracted", vectors=v,
                                     tag="fault_ext_clean_")
                        + pattern.jobs(*pattern.CI_POINT, block=bad, netlist="extracted", vectors=v,
                                       rshunt=1e12, tag="fault_ext_gate_"))
    mc, mb = pattern.check(rc)["mismatches"], pattern.check(rb)["mismatches"]
    at = {(f, row, c) for _, f, row, c, _, _ in mb}
    caught = caught_at(mb, mc, {("A", *cell)})
    ev = (f"{len(mb)} wrong reads, all at file A row {cell[0]} bit {cell[1]}" if caught else
          f"fault: {len(mb)} wrong reads at {sorted(at)}; clean: {len(mc)} wrong reads")
    return Fault("twin_rf 4x4", name, "pattern test (extracted)", caught, ev)


def assist_switch_fault() -> Fault:
    """The 10T's VVDD switch with an oversized keeper: the write-trip row of spec/cell10t.yaml must fail at
    the assist's worst corner (fs 125 C) while the clean switch passes there and at tt 27 C."""
    import dataclasses
    from latchmargin import cell10t
    f = spec_fault("10T assist switch mis-sized (keeper 1.00/0.50 -> 8.00/0.15)",
                   ASSIST_KEEPER_OVERSIZED, "write_trip", "write_trip", spec.load(cell10t.SPEC_FILE),
                   points=[("tt", 27), ("fs", 125)], extra={"blocks": ("cell10t",)})
    return dataclasses.replace(f, block="cell10t")


def report(faults: list[Fault]) -> str:
    lines = ["# Planted faults", "", "Each fault is a variant of the real design (generator parameters or the "
             "generated layout), run through the check that must catch it; caught only if the clean design "
             "passes that check. Generated by `latchmargin faults`.", "",
             "| block | fault | check expected | caught | evidence |", "|---|---|---|---|---|"]
    for f in faults:
        ev = f.evidence.replace("|", "/")
        lines.append(f"| {f.block} | {f.fault} | {f.expected} | {'yes' if f.caught else '**NO**'} | {ev} |")
    n = sum(f.caught for f in faults)
    lines += ["", f"{n} of {len(faults)} caught."]
    return "\n".join(lines) + "\n"


def main(args=None, layout_rows=None) -> bool:
    fs = all_faults(layout_rows)
    text = report(fs)
    REPORTS.mkdir(exist_ok=True)
    (REPORTS / "faults.md").write_text(text)
    # one row per fault (1 caught, 0 not): the unmet list names every fault not caught in this run
    results.write("faults", [results.Figure(f"{f.block}: {f.fault}", "fault_caught", "fault", 27,
                                            1.0 if f.caught else 0.0, "bool") for f in fs])
    print(text)
    return verdict(fs)


def verdict(fs: list[Fault]) -> bool:
    """The faults step passes when at least one fault ran and every one was caught."""
    return bool(fs) and all(f.caught for f in fs)
