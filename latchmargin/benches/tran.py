"""Transient benches (issue 4): read access on 16 rows, twin transfer A->B and B->A, write on 16 rows.

This module holds what the three benches share (driver sizing by logical effort, the wire model) and
`main`, which runs them at the sign-off corners, writes build/results/tran.csv, waveform PNGs and
reports/tran.md.
"""
from __future__ import annotations

import math
from pathlib import Path

from latchmargin import results, wires

# Gate capacitance per um of width at L = 0.15 um (oxide ~4.1 nm: ~8.4 fF/um2 x 0.15 um, plus overlap
# and fringe). A sizing estimate for logical effort only; the simulation uses the models' own charges.
GATE_C_PER_UM = 1.5e-15
WN_MIN = 0.42          # minimum nfet width of a driver's first stage
P_RATIO = 2.0          # pfet/nfet width in the drivers (roughly equal rise and fall)
STAGE_EFFORT = 4.0     # target effort per stage


def inverter(wn: float, p_ratio: float = P_RATIO) -> dict:
    return {"wn": round(wn, 2), "wp": round(p_ratio * wn, 2)}


def inverter_cin(s: dict) -> float:
    return (s["wn"] + s["wp"]) * GATE_C_PER_UM


def le_chain(c_load: float, wn_in: float = WN_MIN) -> list[dict]:
    """Non-inverting inverter chain from a minimum inverter to c_load (F): an even number of stages
    nearest log4(path effort), each stage `f = F**(1/N)` larger than the one before."""
    first = inverter(wn_in)
    effort = max(c_load / inverter_cin(first), 1.0)
    n = max(2, 2 * round(math.log(effort, STAGE_EFFORT) / 2))
    f = effort ** (1.0 / n)
    return [inverter(wn_in * f ** i) for i in range(n)]


def wire(cell: str, line: str, n_cells: int, segments: int | None = None) -> dict:
    """Array line `line` of `cell` over n_cells cells (length n_cells x the pitch along it), cut into
    `segments` RC pi-segments (default one per cell): R and C per um as drawn (wires.line_rc: the cell's
    layout view; C with coupling to the neighbours). Device junctions on the line are in the cells."""
    r, c = wires.line_rc(cell, line)
    length_um = n_cells * wires.line_pitch(cell, line)
    segments = segments or n_cells
    return {"cell": cell, "line": line, "layer": wires.line(cell, line)["layer"], "length_um": length_um,
            "n": segments, "r_seg": r * length_um / segments, "c_seg": c * length_um / segments,
            "c_total": c * length_um}


def xfer_ctl(sizes: dict, rows: int, cols: int, tline: dict) -> dict:
    """The twin cell's transfer control (cells/periphery.spice.j2 xfer_ctl) for a block of rows x cols:
    sizes.yaml's xfer_ctl, plus the pulse's output chain to the `rows` rail drivers it feeds (each a minimum
    inverter's input) and each row's T chain to its line (`cols` cells x two pair gates, and the wire)."""
    c = dict(sizes["xfer_ctl"])
    c["pulse_out"] = le_chain(rows * inverter_cin(inverter(WN_MIN)))
    c["t_out"] = le_chain(2 * cols * sizes["twin"]["pass"]["w"] * GATE_C_PER_UM + tline["c_total"])
    return c


def full_rail(hi: float, lo: float, vdd: float) -> bool:
    """A stored value has settled: its high node above 90 % and its low node below 10 % of VDD (strict;
    a NaN node is not settled). The transfer and write benches judge a copy or a write by it."""
    return hi > 0.9 * vdd and lo < 0.1 * vdd


def cell_netlist_params(netlist: str, extracted: dict | None) -> dict:
    """Schematic cell templates, or (netlist="extracted") the `.include` of the extracted subckts through
    cell_netlist.j2: extracted = {"cell8t": path, "twin_cell": path}, default the layout step's files."""
    if netlist == "schematic":
        return {"netlist": netlist}
    if netlist != "extracted":
        raise ValueError(f"netlist must be 'schematic' or 'extracted', not {netlist!r}")
    from latchmargin.benches import dc
    paths = extracted or dc.extracted_netlists()
    for p in paths.values():
        if not Path(p).exists():
            raise FileNotFoundError(f"extracted netlist {p} not found (run the layout step)")
    return {"netlist": netlist, "extracted": paths}


# ---- main: `python -m latchmargin tran` ---------------------------------------------------------------

POINTS = [("tt", 27), ("ss", 125), ("ss", -40), ("ff", 125)]   # ff 125: leakage worst for the "1" read
SWEEP_TEMPS = [125, -40]                                       # the transfer width sweep, at ss
SWEEP_SHORT = [0.42, 0.63, 0.84, 1.05, 1.26]
SWEEP_FULL = [0.42, 0.52, 0.63, 0.74, 0.84, 0.95, 1.05, 1.16, 1.26]
WAVE_POINT = ("ss", 125)


def _waves(result):
    """(t, [v1, v2, ...]) from the deck's wrdata file (a time column before every vector)."""
    import numpy as np
    d = np.loadtxt(result.workdir / "wave.txt")
    return d[:, 0], [d[:, k] for k in range(1, d.shape[1], 2)]


def _plot_waves(result, labels, title, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    t, vs = _waves(result)
    fig, ax = plt.subplots(figsize=(5, 3), dpi=80)
    for v, lab in zip(vs, labels):
        ax.plot(t * 1e9, v, label=lab, lw=1)
    ax.set_xlabel("time (ns)")
    ax.set_ylabel("V")
    ax.set_title(title, fontsize=9)
    ax.legend(fontsize=6, loc="best")
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def _plot_sweep(sweep_ms, limit, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(5, 3), dpi=80)
    top = 1.2 * max([m.value for m in sweep_ms if math.isfinite(m.value)] + [limit]) * 1e9
    for temp, style in zip(SWEEP_TEMPS, ("o-", "s--")):
        pts = sorted((m.w, m.value) for m in sweep_ms if m.temp_c == temp)
        ws = [w for w, _ in pts]
        ax.plot(ws, [v * 1e9 if math.isfinite(v) else math.nan for _, v in pts], style, label=f"ss {temp} C")
        fails = [w for w, v in pts if not math.isfinite(v)]
        ax.plot(fails, [top] * len(fails), "rx", ms=9, label=f"ss {temp} C: copy fails" if fails else None)
    ax.axhline(limit * 1e9, color="k", lw=0.8, ls=":", label="limit")
    ax.set_xlabel("transfer pair width (um)")
    ax.set_ylabel("transfer time (ns)")
    ax.set_ylim(0, top * 1.05)
    ax.legend(fontsize=6)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def main(args) -> bool:
    import time

    from latchmargin import REPORTS, cells, runner, spec
    from latchmargin.benches import read_access, transfer, write_time
    from latchmargin.results import Figure

    vdd = getattr(args, "vdd", None) or spec.NOMINAL_VDD
    rows = spec.load(spec.path_for(vdd))
    benches = [read_access, transfer, write_time]
    t0 = time.time()
    plan = []   # (module, jobs, is_sweep_width)
    for corner, temp in POINTS:
        for mod in benches:
            plan.append((mod, mod.jobs(corner, temp, wave=(corner, temp) in (("tt", 27), WAVE_POINT), vdd=vdd), None))
    widths = SWEEP_FULL if getattr(args, "full", False) else SWEEP_SHORT
    for w in widths:
        for temp in SWEEP_TEMPS:
            plan.append((transfer, transfer.jobs("ss", temp, sizes=transfer.with_transfer_width(w),
                                                 tag=f"w{w:.2f}_", vdd=vdd), w))
    res = runner.run([j for _, js, _ in plan for j in js])
    ms, sweep_ms, i = [], [], 0
    by_job = {}
    for mod, js, w in plan:
        part = res[i:i + len(js)]
        i += len(js)
        for r in part:
            by_job[(r.job.bench, r.job.corner, r.job.temp, r.job.tag)] = r
        got = mod.reduce(part)
        if w is None:
            ms.extend(got)
        else:
            for m in got:
                if m.figure == "transfer_time":
                    m.w = w
                    sweep_ms.append(m)
    wall = time.time() - t0

    figs = [Figure(m.block, m.figure, m.corner, m.temp_c, m.value, m.unit, vdd=vdd, netlist=m.netlist) for m in ms]
    # the width sweep: informative rows (the pair is drawn at the minimum width; wider only adds load)
    figs += [Figure(f"row8_w{m.w:.2f}", "transfer_time_wsweep", m.corner, m.temp_c, m.value, m.unit, vdd=vdd)
             for m in sweep_ms]
    results.write("tran", figs, rows, results.folder_for(vdd))
    if spec.tag(vdd):   # a low-supply mode: figures only (reports/vdd_1v2.md); plots and tran.md are 1.8 V's
        return _passes(ms, rows)

    plots = REPORTS / "plots"
    plots.mkdir(parents=True, exist_ok=True)
    c, t = WAVE_POINT
    _plot_waves(by_job[("read_access", c, t, "discharge")], ["RWL driver in", "RWL far end", "RBL at sense",
                "sense out", "Q (selected)"], f"read, 16 rows, {c} {t} C", plots / "read_waveforms.png")
    _plot_waves(by_job[("transfer", c, t, "a2b")], ["TA2B pin", "VSSB far end", "T far end", "Q_B", "QB_B",
                "Q_A", "QB_A"], f"transfer A->B (data 1), far cell, {c} {t} C", plots / "transfer_waveforms.png")
    _plot_waves(by_job[("write_time", c, t, "d1")], ["WWL driver in", "WWL far end", "WBL far", "WBLB far",
                "Q", "QB"], f"write 1, 16 rows, {c} {t} C", plots / "write_waveforms.png")
    _plot_sweep(sweep_ms, rows["transfer_time"].limit, plots / "transfer_width_sweep.png")

    hand_line = _hand_eq43()
    _report(ms, sweep_ms, rows, hand_line, wall, REPORTS / "tran.md", cells.nominal())
    print((REPORTS / "tran.md").read_text())

    return _passes(ms, rows)


def _passes(ms, rows) -> bool:
    """Some figure was measured and none fails: judged by results.fails, the rule the check and Monte Carlo
    use (spec rows at their corners; *_ok / *_unchanged flags must be 1), so the step cannot disagree."""
    return bool(ms) and not any(results.fails(m, rows) for m in ms)


def _hand_eq43() -> dict:
    """Eq. 4.3 read delay from latchmargin.hand at tt 27 and ss 125, if that module is there."""
    try:
        from latchmargin import hand
        fn = hand.read_delay_eq43
    except (ImportError, AttributeError):
        return {}
    return {(c, t): fn(c, t) for c, t in (("tt", 27), ("ss", 125))}


def _report(ms, sweep_ms, rows, hand, wall, path, sizes):
    cols = POINTS
    by = {}
    units = {}
    for m in ms:
        by[(m.block, m.figure, m.corner, m.temp_c)] = m.value
        units[(m.block, m.figure)] = m.unit
    lines = ["# Transient benches (issue 4)", "",
             f"Generated by `python -m latchmargin tran` in {wall:.0f} s: schematic cells, nominal sizes, no "
             "mismatch, transistor-level drivers (`latchmargin/cells/periphery.spice.j2`), wires as drawn "
             "(pitch, R and C per um with coupling from the cells' layout views `latchmargin/cells/*_layout.yaml`, "
             "`latchmargin/wires.py`), junctions from the drawn devices.", "",
             "| block | figure | " + " | ".join(f"{c} {t} C" for c, t in cols) + " | limit (brief) |",
             "|---|---|" + "---|" * len(cols) + "---|"]
    for (block, fig) in dict.fromkeys((m.block, m.figure) for m in ms):
        r = rows.get(fig)
        vals = []
        for c, t in cols:
            v = by.get((block, fig, c, t))
            s = "-" if v is None else results.fmt(v, units[(block, fig)])
            if r and v is not None and c in r.corners and t in r.temps:
                s += " PASS" if r.passes(v) else " **FAIL**"
            vals.append(s)
        lim = f"{r.op} {results.fmt(r.limit, r.unit)} ({results.fmt(r.brief_limit, r.unit)}) at " \
              f"{'/'.join(r.corners)} {'/'.join(map(str, r.temps))} C" if r else "info"
        lines.append(f"| {block} | {fig} | " + " | ".join(vals) + f" | {lim} |")
    lines += ["", "Hand analysis, eq. 4.3 read delay (16 rows x 8 bits) beside the simulated read access:"]
    if hand:
        for (c, t), v in hand.items():
            sim = by.get(("col16", "read_access", c, t))
            lines.append(f"- {c} {t} C: hand {results.fmt(v, 's')}, simulated "
                         f"{results.fmt(sim, 's') if sim is not None else 'n/a'}")
    else:
        lines.append("- hand: n/a (latchmargin.hand.read_delay_eq43 not available)")
    lines += ["", "Definitions: read access = RWL-driver input 50% -> sense output 50% (selected row at the far "
              "end of wordline and bitline, 15 unselected rows holding 0). The \"1\" read: selected 0, the 15 "
              "others holding 1 (read drive on, RWL off, all leaking); read1_ok = sense output still low at "
              "RWL input + the read-access limit; read1_rbl_droop = bitline drop over that window. Transfer "
              "time = TA2B / TB2A pin 50% -> the far cell's destination holding the copy on its own supply "
              "(nodes in their final 90%/10% bands of VDD, its core ground rail back below 10%), worst of "
              "both data values, through the block's transfer control (pulse, rail drivers, T driver); a copy "
              "that does not complete, or does not hold 0.3 ns after the phase (as long as the row's limit), "
              "is +inf (transfer_ok 0); "
              "a_unchanged / b_unchanged: every source cell still holds its data; source_margin: the least "
              "V(high) - V(low) of any source cell during the copy. Write "
              "time = WWL-driver input 50% -> Q/QB crossing of the far-end cell, worst of both values.", "",
              "## Transfer width sweep (the transfer pair, ss)", "",
              "| width (um) | " + " | ".join(f"ss {t} C" for t in SWEEP_TEMPS) + " |",
              "|---|" + "---|" * len(SWEEP_TEMPS)]
    for w in sorted({m.w for m in sweep_ms}):
        vals = []
        for t in SWEEP_TEMPS:
            v = [m.value for m in sweep_ms if m.w == w and m.temp_c == t][0]
            vals.append(results.fmt(v, "s") if math.isfinite(v) else "copy fails")
        lines.append(f"| {w:.2f}{' (nominal)' if w == sizes['twin']['pass']['w'] else ''} | "
                     + " | ".join(vals) + " |")
    lines += ["", "![read](plots/read_waveforms.png) ![transfer](plots/transfer_waveforms.png) "
              "![write](plots/write_waveforms.png) ![sweep](plots/transfer_width_sweep.png)", ""]
    path.write_text("\n".join(lines))
