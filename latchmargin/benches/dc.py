"""DC benches of the 8T and twin cells (issue 3): shared helpers, the bench list, and `main` (make dc).

Blocks: `cell8t`; `twin_a` / `twin_b`, the file A / file B half of the twin cell (whose transfer pair loads
the storage nodes); `twin_cell`, the whole twin cell (leakage only: its halves share one supply);
`twin6_a` / `twin6_b` / `twin6_cell`, the same for the six-device twin the block layout is still drawn on
(the drawn twin's extracted rows, latchmargin/extracted.py).
"""
from __future__ import annotations

import hashlib
import json
import math
import re
from pathlib import Path

import numpy as np

from latchmargin import BUILD, REPORTS, cells, results, runner, spec
from latchmargin.results import fmt
from latchmargin.results import Figure, Measured

BLOCKS = ("cell8t", "twin_a", "twin_b")
# each twin half while the other half is busy: the source of a copy into the other (its butterfly is
# copy_hold_snm / copy_half_select_snm), and beside the other half's cell being written
TWIN_BUSY = ("twin_a_copy", "twin_b_copy", "twin_a_bwrite", "twin_b_awrite")
# file A's alone: the short sign-off's (the twin's halves are drawn alike, so B's schematic figures are A's:
# tests/test_cellview.py::test_the_twin_halves_are_drawn_alike)
TWIN_BUSY_A = ("twin_a_copy", "twin_a_bwrite")
PLOTS = REPORTS / "plots"

# gmin of the DC decks. ngspice puts gmin across every pn junction of every device; its default, 1e-12 S, is
# 1.8 pA per junction reverse-biased at 1.8 V, and an 8T cell has about six such junctions: 10.8 pA of its
# 11.9 pA "leakage" at tt 27 C was the simulator's conductance. Every deck that runs an `op` or `dc` analysis
# (its template sets `analysis = "dc"`) therefore gets `.option gmin` from bench_base.spice.j2, the one place
# its value is written; transient decks keep ngspice's default (why: bench_base.spice.j2).
# GMIN_LIMIT: the largest gmin allowed. gmin x the summed reverse junction voltages of the cell (10.8 V for
# the 8T at 1.8 V, up to 16.1 V for the twin cell) is 11-16 fA at 1e-15 S: 1-1.6 % of the 8T's and twin's
# leakage at tt 27 C (1.02 / 2.46 pA, the row's corner), 4 % of the smallest leakage measured anywhere
# (0.27 pA, the 8T's state Q=0 at -40 C). Lower is not better here: at 1e-16 and 1e-17 S the op of the
# extracted twin cell at ss -40 C fell onto the latch's metastable point (Q = QB = 0.77 V) or did not
# converge (gmin and source stepping failed) from its nodesets, within ngspice's 100 iterations (itl1);
# at 1e-15 it holds every state. The retention butterflies were already run at 1e-15 S.
GMIN_LIMIT = 1e-15   # S
_GMIN_RE = re.compile(r"^\s*\.?options?\s+(?:.*\s)?gmin\s*=\s*([-+0-9.eE]+)", re.M | re.I)
_CONTROL_RE = re.compile(r"^\.control\b(.*?)^\.endc\b", re.M | re.S | re.I)
_ANALYSIS_RE = re.compile(r"^\s*(op|dc|tran|ac|noise|tf|sens|pz|disto)(?:\s|$)", re.M)


def analyses(deck: str) -> set[str]:
    """The analyses a rendered deck runs (the commands of its .control block: op, dc, tran, ...)."""
    return {a for ctl in _CONTROL_RE.findall(deck) for a in _ANALYSIS_RE.findall(ctl)}


def gmins(deck: str) -> list[float]:
    """Every gmin a rendered deck sets (`.option gmin=`, or `option gmin=` in its control block)."""
    return [float(g) for g in _GMIN_RE.findall(deck)]


def gmin_ok(deck: str, limit: float = GMIN_LIMIT) -> bool:
    """A DC deck's gmin is fine: it sets gmin exactly once, to a value above 0 and at most `limit` (the
    limit itself passes). ngspice's default (no setting) fails: it is 1e-12 S."""
    g = gmins(deck)
    return len(g) == 1 and 0 < g[0] <= limit


def extracted_netlists() -> dict:
    """Default extracted netlists for netlist="extracted": the ones the layout step just wrote
    (build/layout/extracted.json, cell -> subckt file, keyed by the drawn cells' names: cell8t, twin6_cell,
    twin_cell, cell10t as layout/signoff.CELLS)."""
    import json
    index = BUILD / "layout" / "extracted.json"
    if not index.exists():
        raise FileNotFoundError(f"{index} not found: run the layout step (latchmargin layout) first")
    return json.loads(index.read_text())


def make_job(bench: str, template: str, block: str, corner="tt", temp=27, samples=None, sizes=None,
             netlist="schematic", extracted=None, expect=(), tag="", vdd=1.8, **params) -> runner.Job:
    """One job of a DC bench. Sample data files go to params["data"], in the job's family folder (named by
    everything that changes the deck, runner.Job.family) that every Monte Carlo batch shares, one file per
    sample."""
    tag = tag or block
    if sizes and sizes != cells.nominal():   # own folders for non-nominal sizes (planted faults)
        tag += "_s" + hashlib.md5(json.dumps(sizes, sort_keys=True).encode()).hexdigest()[:6]
    job = runner.Job(bench, template, corner=corner, temp=temp, vdd=vdd,
                     samples=list(samples) if samples else None, expect=list(expect), tag=tag)
    params.update(block=block, sizes=sizes or cells.nominal(), netlist=netlist)
    if netlist == "extracted":
        params["extracted"] = extracted or extracted_netlists()
        for p in params["extracted"].values():
            if not Path(p).exists():
                raise FileNotFoundError(f"{bench}: extracted netlist {p} not found (run the layout step)")
    elif netlist != "schematic":
        raise ValueError(f"netlist must be 'schematic' or 'extracted', not {netlist!r}")
    job.params = params
    data = BUILD / "runs" / bench / job.family / "data"   # Job.key() leaves params["data"] out
    data.mkdir(parents=True, exist_ok=True)
    params["data"] = str(data)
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
    return [m for _, _, ms in run_with_results(modules, **kw) for m in ms]


def run_with_results(modules, **kw):
    """[(module, [Result], [Measured])] of every module, all jobs run in one parallel batch."""
    per = [(m, m.jobs(**kw)) for m in modules]
    res = runner.run([j for _, js in per for j in js])
    out, i = [], 0
    for m, js in per:
        rs = res[i:i + len(js)]
        out.append((m, rs, m.reduce(rs)))
        i += len(js)
    return out


def to_figures(measured: list[Measured], vdd: float = 1.8) -> list[Figure]:
    """Measured (per sample) -> results Figure rows; nominal runs only (Monte Carlo has its own step)."""
    if any(m.sample is not None for m in measured):
        raise ValueError("to_figures takes nominal figures; Monte Carlo is summarised by its own step")
    return [Figure(m.block, m.figure, m.corner, m.temp_c, m.value, m.unit, vdd=vdd, netlist=m.netlist)
            for m in measured]


def verdict(ms: list[Measured], rows: dict) -> bool:
    """The dc step passes: some figure was measured and none fails by results.fails (spec rows at their
    corners, functional figures such as half_select_snm > 0 everywhere), the rule the check uses."""
    return bool(ms) and not any(results.fails(m, rows) for m in ms)


def main(args) -> bool:
    """make dc: every DC bench at tt 27 C for cell8t, twin_a, twin_b (and twin_cell leakage)."""
    full = bool(getattr(args, "full", False))
    vdd = getattr(args, "vdd", None) or spec.NOMINAL_VDD
    runs = run_with_results(all_benches, corner="tt", temp=27, full=full, vdd=vdd)
    measured = [m for _, _, ms in runs for m in ms]
    rows = spec.load(spec.path_for(vdd))
    results.write("dc", to_figures(measured, vdd), rows, results.folder_for(vdd))
    if not spec.tag(vdd):   # a low-supply mode: figures only (reports/vdd_1v2.md); plots and dc.md are 1.8 V's
        plots(runs)
        report(runs, full)
    return verdict(measured, rows)


def plots(runs) -> None:
    """Small PNGs: hold and half-select butterflies with their squares, N-curve, write-trip curves."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    PLOTS.mkdir(parents=True, exist_ok=True)
    by = {m.__name__.rsplit(".", 1)[-1]: rs for m, rs, _ in runs}
    for bench in ("hold_snm", "half_select"):
        for r in by[bench]:
            j = r.job
            v = j.params["vdds"][0]
            q, qb_q, qb, q_qb = hold_snm.curves(j, None)[v]
            q0, q1, squares = butterfly_lobes(q, qb_q, qb, q_qb)
            fig, ax = plt.subplots(figsize=(3.2, 3.2), dpi=100)
            ax.plot(q, qb_q, lw=1, label="QB(Q)")
            ax.plot(q_qb, qb, lw=1, label="Q(QB)")
            for x, y, a in squares:
                ax.add_patch(plt.Rectangle((x, y), a, a, fill=False, ls="--", lw=0.8, color="k"))
            ax.set(xlabel="Q (V)", ylabel="QB (V)", aspect="equal",
                   title=f"{bench} {j.params['block']}: {1e3 * min(q0, q1):.0f} mV")
            ax.title.set_fontsize(8)
            ax.legend(fontsize=6)
            fig.tight_layout()
            fig.savefig(PLOTS / f"butterfly_{bench}_{j.params['block']}.png")
            plt.close(fig)
    j = by["ncurve"][0].job
    v, i = ncurve.curve(j, None)
    fig, ax = plt.subplots(figsize=(3.6, 2.6), dpi=100)
    ax.plot(v, i * 1e6, lw=1)
    ax.axhline(0, color="k", lw=0.5)
    ax.set(xlabel="V(Q) (V)", ylabel="current into Q (uA)", title=f"N-curve {j.params['block']}, WWL on")
    ax.title.set_fontsize(8)
    fig.tight_layout()
    fig.savefig(PLOTS / f"ncurve_{j.params['block']}.png")
    plt.close(fig)
    j = by["write_trip"][0].job
    d = load(Path(j.params["data"]) / "wt_nom.txt")   # columns: t, wbl, wblb, q, qb
    t = d[:, 0]
    fig, ax = plt.subplots(figsize=(3.6, 2.6), dpi=100)
    e = j.params["t"]   # write_trip.edges: WBL low at e[1]..e[2], WBLB falls from e[4]
    first = (t > 5e-8) & (t < e[2])   # skip the uic start-up kick
    second = (t > e[4])
    ax.plot(d[first, 1], d[first, 3], lw=1, label="Q vs WBL (Q 1->0)")
    ax.plot(d[second, 2], d[second, 4], lw=1, label="QB vs WBLB (Q 0->1)")
    ax.invert_xaxis()
    ax.set(xlabel="swept bitline (V)", ylabel="node (V)", title=f"write trip {j.params['block']}")
    ax.title.set_fontsize(8)
    ax.legend(fontsize=6)
    fig.tight_layout()
    fig.savefig(PLOTS / f"write_trip_{j.params['block']}.png")
    plt.close(fig)


def report(runs, full: bool) -> None:
    """reports/dc.md: every figure beside its limit and the brief's figure, and the sizing reasoning."""
    rows = spec.load()
    s = cells.nominal()["cell8t"]
    ratio = lambda d: s[d]["w"] / s[d]["l"]   # noqa: E731
    lines = [
        "# DC benches of the 8T and twin cells (generated by `make dc`)", "",
        f"Corner tt, 27 C, VDD 1.8 V, schematic netlist, one nominal sample (no mismatch); "
        f"{'full' if full else 'short'} form. Blocks: `cell8t`; `twin_a`/`twin_b` = file A / file B "
        "half of the twin cell (the transfer pair loading the storage nodes, T low, both core ground rails "
        "at 0 V, the other half holding a 1); `twin_cell` = the whole 2-bit twin cell (leakage: its halves "
        "share one supply). The halves while the other half is copied into or written (dc.TWIN_BUSY) run "
        "in the corner sweep (reports/corners.md).",
        "", "| block | figure | value | limit | brief | result |", "|---|---|---|---|---|---|"]
    for _, _, ms in runs:
        for m in ms:
            r = rows.get(m.figure)
            if r:
                lim, brief = f"{r.op} {fmt(r.limit, r.unit)}", fmt(r.brief_limit, r.unit)
                res = "PASS" if r.passes(m.value) else "FAIL"
            else:
                lim, brief, res = "-", "-", "info"
            val = f"{m.value * 1e6:.4g} uA" if m.unit == "A" and abs(m.value) > 1e-8 else fmt(m.value, m.unit)
            lines.append(f"| {m.block} | {m.figure} | {val} | {lim} | {brief} | {res} |")
    lines += [
        "", "## What is measured, and how",
        "- **hold_snm**: both VTCs of one cell instance (each node forced in turn through a resistor "
        "switched between 1 mOhm and 1 POhm), word lines off; largest square per lobe by 45-degree "
        "rotation; `_q0`/`_q1` are the lobes of the stored states, the figure is the smaller.",
        "- **half_select_snm**: the same with the write wordline on and both write bitlines at VDD. "
        "No 6T read butterfly is drawn: the 8T read port only gates the read-drive nfet with Q, so a read "
        "cannot disturb the storage nodes; the write-port half-select is the disturb this cell does see.",
        "- **write_trip**: WWL on, one write bitline ramped VDD->0 in 1 us (quasi-static), the other at "
        "VDD; trip = bitline voltage where the node pulled low crosses VDD/2; both polarities, one "
        "instance; the figure is the smaller.",
        "- **N-curve**: WWL on, bitlines at VDD, Q forced and swept; SVNM/WTV from the zero crossings, "
        "SINM/WTI the current peaks.",
        "- **cell_leakage**: ports idle (word lines off, WBL, WBLB, RBL at VDD); current from VDD plus the "
        "current the cell draws from the precharged bitlines; larger stored value (twin: of four).",
        "- **retention_voltage**: hold butterfly on a 5 mV VDD grid, run in two passes (every 50 mV, then "
        "every 5 mV where the cell stops holding or its SNM stops rising with VDD; the full grid's figure, "
        "tests/test_retention.py); the lowest grid VDD from which every higher VDD run has both lobes > 0 "
        "(gmin 1e-15 S: the default 1e-12 S "
        "rivals sub-pA device currents at low VDD and cold, and raised the figure by up to 0.1 V).", "",
        "Plots: `plots/butterfly_*.png`, `plots/ncurve_cell8t.png`, `plots/write_trip_cell8t.png`.", "",
        "## Sizing (latchmargin/cells/sizes.yaml)",
        f"- cell ratio (half-select disturb) pd/acc = (W/L) {ratio('pd'):.2f} / {ratio('acc'):.2f} = "
        f"{ratio('pd') / ratio('acc'):.2f}: the access nfet pulls a stored 0 up only a fraction of the "
        "pull-down's trip point (N-curve point A above), so the half-selected cell keeps its data.",
        f"- pull-up ratio (write) pu/acc = {ratio('pu'):.2f} / {ratio('acc'):.2f} = "
        f"{ratio('pu') / ratio('acc'):.2f} in W/L; with hole mobility about a third of electrons' the "
        "pfet is roughly half as strong as the access nfet, so a bitline at a few hundred mV overpowers it "
        "(write trip above).",
        f"- pull-up L = {s['pu']['l']} um, W = {s['pu']['w']} um: at L = 0.15 the off pull-up pfet alone "
        "leaks about 125 pA at tt 27 C (over the 100 pA row); at L = 0.20 short-channel leakage drops by "
        "about 50x, and W = 0.90 keeps the on-current at or above the old 0.64/0.15 device at ss/fs 125 C "
        "(chosen when the six-device twin's transfer stack had to overpower it; the twin cell's copy "
        "does not fight it: the destination's latch is unpowered during the copy).",
        "- planted fault kept as a test: write access shrunk to W 0.42 / L 0.5 um (tests/test_dc_benches.py) "
        "drops the write trip below 300 mV and the check fails.", ""]
    (REPORTS / "dc.md").write_text("\n".join(lines))


from latchmargin.benches import hold_snm, half_select, write_trip, ncurve, leakage, retention  # noqa: E402

all_benches = [hold_snm, half_select, write_trip, ncurve, leakage, retention]
