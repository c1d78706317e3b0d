"""Pattern test of the twin register file block (transistor level): checkerboard, inverse checkerboard
and walking-one words written into file A and file B, read back, copied A->B and B->A (all rows in one
phase), read back; every sampled bit of every cycle checked against latchmargin.regfile_model.

Forms: short (CI) = 4 rows x 4 bits at the given corner; full = 16 rows x 8 bits. The block netlist is
latchmargin/cells/twin_rf.spice.j2, or (block=path) the extracted block's file (layout.block.extracted),
.included in its place and probed at its pins, plus its storage nodes where extracted_nodes finds them;
params: extracted (twin_cell swap, see cell_netlist.j2), faults ({"read_gate_open": (row, col, file)}),
rows/cols (override the form), t_phase, vectors (another cycle list, e.g. benches/block_timing.py).

    python -m latchmargin.benches.pattern [--full] [--short-extracted]   -> reports/pattern.md
"""
from __future__ import annotations

import math
import re
from pathlib import Path

from latchmargin import cells, regfile_model, runner, wires
from latchmargin.benches import read_access, tran
from latchmargin.results import Measured

TEMPLATE = "pattern.spice.j2"
BLOCK = "twin_rf"
SHORT = (4, 4)
FULL = (16, 8)
T_PHASE = 3e-9      # one phase; a cycle is P1 (precharge, transfer) + P2 (read, write)
T_GAP = 0.4e-9      # non-overlap: a phase's controls rise T_GAP after it starts and fall T_GAP before it ends
T_EDGE = 0.1e-9
NAND = {"wn": 0.84, "wp": 0.84}   # 2-high nfet stack at twice the minimum width: as strong as the 0.42 inverter


TWINS = ("twin_cell", "twin6_cell")   # the twin cell, and the six-device twin the block layout is drawn on
# the cell the block's layout (its LVS, extraction, LEF and Liberty views) is drawn on, until it is relaid
# on the twin cell (issue 22): every step that must match the layout renders the block with twin=LAID_OUT
LAID_OUT = "twin6_cell"


def block_params(rows: int, cols: int, sizes: dict | None = None, wires_on: bool = True,
                 twin: str = "twin_cell") -> dict:
    """Driver stages (logical effort, as the transient benches size them) and line wires of the block.
    Also what a layout/LVS step needs to render cells/twin_rf.spice.j2 (wires_on=False for LVS).
    twin: the array's cell, "twin_cell" (the twin cell: one transfer pair, per-row core ground rails and
    the transfer control) or "twin6_cell" (the six-device twin, with TA2B/TB2A lines through every row):
    the block's layout is still drawn on twin6_cell until it is laid out again on the twin cell."""
    if twin not in TWINS:
        raise ValueError(f"twin must be one of {', '.join(TWINS)}, not {twin!r}")
    sizes = sizes or cells.nominal()
    g = tran.GATE_C_PER_UM
    c8 = sizes["cell8t"]
    # the twin cell's lines as drawn; where twin_rf.spice.j2 models several lines with one wire (both files'
    # word lines, both transfer lines, a bitline pair), the slowest of them
    def slowest(names, n_cells):
        return tran.wire(twin, wires.slowest_line(twin, names), n_cells)
    rwl = slowest(("RWL_A", "RWL_B"), cols)
    wwl = slowest(("WWL_A", "WWL_B"), cols)
    rbl = slowest(("RBL_A", "RBL_B"), rows)
    wbl = slowest(("WBL_A", "WBLB_A", "WBL_B", "WBLB_B"), rows)
    blk = {
        "rwl_stages": tran.le_chain(cols * c8["ra"]["w"] * g + rwl["c_total"]),
        "wwl_stages": tran.le_chain(2 * cols * c8["acc"]["w"] * g + wwl["c_total"]),
        # access nfets' drain junctions estimated like gate load (as benches/write_time.py)
        "wd_stages": tran.le_chain(rows * c8["acc"]["w"] * g + wbl["c_total"]),
        "pre": read_access.PRECHARGE, "sen": read_access.SENSE, "nand": NAND,
        "din_inv": tran.inverter(0.42),
        "rwl": rwl, "wwl": wwl, "rbl": rbl, "wbl": wbl,
    }
    if twin == "twin_cell":
        tline = tran.wire(twin, "T", cols)
        blk.update(tline=tline, rail=slowest(("VSSA", "VSSB"), cols),
                   xfer_ctl=tran.xfer_ctl(sizes, rows, cols, tline))
    else:
        xline = slowest(("TA2B", "TB2A"), cols)
        blk.update(xline=xline,
                   xfer_stages=tran.le_chain(cols * sizes["twin6"]["xfer_en"]["w"] * g + xline["c_total"]))
    return {"rows": rows, "cols": cols, "sizes": sizes, "blk": blk, "wires": wires_on, "twin": twin}


def block_netlist(rows: int = FULL[0], cols: int = FULL[1], wires_on: bool = False, sizes: dict | None = None,
                  faults: dict | None = None, twin: str = "twin_cell") -> str:
    """The block's SPICE text alone (subckt twin_rf and the subckts it uses), e.g. for LVS (no wires)."""
    from latchmargin import tech
    return runner._env.get_template("twin_rf.spice.j2").render(
        **block_params(rows, cols, sizes, wires_on, twin), faults=faults or {}, nfet=tech.NFET, pfet=tech.PFET)


def pins(rows: int, cols: int) -> list[str]:
    """The block's pins in subckt order (views/twin_rf16x8_pins.md)."""
    f = ("A", "B")
    return (["PC", "TA2B", "TB2A"] + [f"RWL_{x}{r}" for x in f for r in range(rows)]
            + [f"WWL_{x}{r}" for x in f for r in range(rows)] + ["WE_A", "WE_B"]
            + [f"DIN_{x}{c}" for x in f for c in range(cols)]
            + [f"DOUT_{x}{c}" for x in f for c in range(cols)] + ["VDD", "VSS"])


def _pwl(levels: list[tuple[float, float, bool]], vdd: float) -> list[tuple[float, float]]:
    """PWL points from (start, end, high) intervals that tile time: edges of T_EDGE at each change."""
    pts = [(0.0, vdd if levels[0][2] else 0.0)]
    for (t0, _, hi), (_, _, prev) in zip(levels[1:], levels[:-1]):
        if hi != prev:
            pts += [(t0, vdd if prev else 0.0), (t0 + T_EDGE, vdd if hi else 0.0)]
    return pts


def stimulus(vectors, rows, cols, vdd, t_phase=T_PHASE):
    """[(pin, pwl points)] of every input pin, and the sample time of each cycle.

    Cycle k starts at 2 k t_phase. P1: PC high (and TA2B/TB2A if asked) in [T_GAP, t_phase - T_GAP];
    P2: the read and write word lines and WE in [t_phase + T_GAP, 2 t_phase - T_GAP]; DIN changes at the
    cycle start. Read data is sampled as the P2 controls start to fall."""
    n = len(vectors)
    cyc = 2 * t_phase
    p1 = lambda k: (k * cyc + T_GAP, k * cyc + t_phase - T_GAP)
    p2 = lambda k: (k * cyc + t_phase + T_GAP, (k + 1) * cyc - T_GAP)

    def windows(active, win):   # intervals tiling [0, end) from the cycles where active(k)
        out, t = [], 0.0
        for k in range(n):
            a, b = win(k)
            out += [(t, a, False), (a, b, bool(active(k)))]
            t = b
        return out + [(t, n * cyc, False)]

    def levels(value_of):       # per-cycle data levels changing at cycle starts
        return [(k * cyc, (k + 1) * cyc, bool(value_of(k))) for k in range(n)]

    stim = {"PC": windows(lambda k: True, p1),
            "TA2B": windows(lambda k: vectors[k].ta2b, p1),
            "TB2A": windows(lambda k: vectors[k].tb2a, p1)}
    for f in ("a", "b"):
        F = f.upper()
        for r in range(rows):
            stim[f"RWL_{F}{r}"] = windows(lambda k: getattr(vectors[k], f"read_{f}") == r, p2)
            stim[f"WWL_{F}{r}"] = windows(lambda k: getattr(vectors[k], f"write_{f}") == r, p2)
        stim[f"WE_{F}"] = windows(lambda k: getattr(vectors[k], f"write_{f}") is not None, p2)
        for c in range(cols):
            stim[f"DIN_{F}{c}"] = levels(lambda k: getattr(vectors[k], f"din_{f}") >> c & 1)
    points = [(p, _pwl(lv, vdd)) for p, lv in stim.items()]
    return points, [p2(k)[1] for k in range(n)], n * cyc


def sample_name(f: str, cycle: int, bit: int) -> str:
    return f"rd_{f}_c{cycle}_b{bit}"


def schematic_node(r: int, c: int, node: str) -> str:
    """Storage node ("q_a", "qb_a", "q_b", "qb_b") of cell (r, c) in the schematic block (instance Xrf)."""
    return f"xrf.xc{r}_{c}.{node}"


def standin_block(rows: int, cols: int, fault=None, out_dir=None) -> Path:
    """The schematic block rendered to a file with the extracted block's subckt and pins (no wires): what
    the extracted-block decks were developed against, and a check that `block=` changes nothing else.
    fault: ("read_gate_open", row, col) opens file A's read gate there, as the layout fault does."""
    faults = {"read_gate_open": (fault[1], fault[2], "A")} if fault else None
    out = Path(out_dir or runner.BUILD / "pattern_standin")
    out.mkdir(parents=True, exist_ok=True)
    path = out / f"twin_rf{rows}x{cols}{'_' + '_'.join(map(str, fault)) if fault else ''}.spice"
    path.write_text(block_netlist(rows, cols, wires_on=False, faults=faults))
    return path


def extracted_block(rows: int, cols: int, mode: str = "rc", fault=None) -> Path:
    """The extracted block from the layout (latchmargin.layout.block.extracted)."""
    from latchmargin.layout import block
    return Path(block.extracted(rows=rows, cols=cols, mode=mode, fault=fault))


def _array_places(mag: Path) -> dict:
    """{(row, col): instance id} of the twin cells in the array's Magic file: each use's placed bounding
    box (its `box` through its `transform`), ranked by centre along x (columns) and y (rows)."""
    cells, cur = [], None
    for line in mag.read_text().splitlines():
        w = line.split()
        if w[:1] == ["use"]:
            cur = {"inst": w[2]} if w[1].startswith(TWINS) else None
        elif cur is not None and w[:1] == ["transform"]:
            cur["t"] = list(map(int, w[1:]))
        elif cur is not None and w[:1] == ["box"] and "t" in cur:
            a, b, c, d, e, f = cur["t"]
            x1, y1, x2, y2 = map(int, w[1:])
            cur["x"] = a * (x1 + x2) / 2 + b * (y1 + y2) / 2 + c
            cur["y"] = d * (x1 + x2) / 2 + e * (y1 + y2) / 2 + f
            cells.append(cur)
            cur = None
    xs = sorted({round(k["x"]) for k in cells})
    ys = sorted({round(k["y"]) for k in cells})
    return {(ys.index(round(k["y"])), xs.index(round(k["x"]))): k["inst"] for k in cells}


def extracted_nodes(path: Path, rows: int, cols: int):
    """node(r, c, name) -> the storage node (q_a, qb_a, q_b, qb_b) of cell (r, c) as the deck names it in
    an extracted block file, or None where the file does not show them (then only pins are probed).

    layout.block extracts the block flat: a cell's labels survive as `<array>/<cell instance>.Q_B`; which
    instance sits at (r, c) is read from the array's Magic file beside the extraction (layout/
    twin_rf_array.mag, as layout.block.extracted builds it). A file that keeps the twin cells as subckts
    (instances ...c<r>_<c> of twin_cell or twin6_cell, like the stand-in) is probed through them."""
    text = Path(path).read_text()
    inst = {(int(m.group(2)), int(m.group(3))): m.group(1).lower() for m in
            re.finditer(r"^X(\S*?c(\d+)_(\d+))\s[^\n]*\btwin6?_cell\s*$", text, re.M | re.I)}
    if len(inst) == rows * cols and re.search(r"^\.subckt\s+twin6?_cell\b", text, re.M | re.I):
        return lambda r, c, n: f"xrf.x{inst[r, c]}.{n}"
    mag = Path(path).parent / "layout" / "twin_rf_array.mag"
    places = _array_places(mag) if mag.exists() else {}
    if sorted(places) != [(r, c) for r in range(rows) for c in range(cols)]:
        return None
    nets = {}
    for (r, c), cell in places.items():
        for n in ("Q_A", "QB_A", "Q_B", "QB_B"):
            m = re.search(rf"(?<![\w/])(\S*/{re.escape(cell)}\.{n})(?=[\s.])", text)
            if not m:
                return None
            nets[r, c, n.lower()] = m.group(1).lower()
    return lambda r, c, n: f"xrf.{nets[r, c, n]}"


def jobs(corner="tt", temp=27, samples=None, sizes=None, full=False, netlist="schematic", extracted=None,
         rows=None, cols=None, faults=None, t_phase=None, tag="", block=None, vectors=None,
         template=TEMPLATE, bench="pattern", rshunt=None, twin="twin_cell"):
    """block: a SPICE file defining `.subckt twin_rf` with pins(rows, cols) (the extracted block); the deck
    .includes it instead of rendering cells/twin_rf.spice.j2, and names storage nodes only where
    extracted_nodes finds them (else transfers are not timed, reads are timed from pins).
    rshunt: ngspice's shunt from every node to ground (ohms), for a faulted layout whose opened gate leaves
    a net floating (a singular matrix otherwise); never on a clean block.
    twin: the schematic block's cell (block_params); "twin6_cell" is the block as it is laid out today."""
    rows = rows or (FULL if full else SHORT)[0]
    cols = cols or (FULL if full else SHORT)[1]
    t_phase = t_phase or T_PHASE
    vectors = vectors or regfile_model.pattern_vectors(rows, cols)
    vdd = 1.8
    points, t_samples, t_stop = stimulus(vectors, rows, cols, vdd, t_phase)
    samples_at = []
    for k, v in enumerate(vectors):
        for f in ("a", "b"):
            if getattr(v, f"read_{f}") is not None:
                samples_at += [(sample_name(f, k, c), f"dout_{f}{c}", t_samples[k]) for c in range(cols)]
    if block is not None:
        node = extracted_nodes(block, rows, cols)
        cell = {"netlist": netlist}
    else:
        node = schematic_node if netlist == "schematic" else None
        cell = tran.cell_netlist_params(netlist, extracted)
    # schematic storage starts at 0; an extracted block starts where its operating point puts it (every
    # word is written before it is read or copied)
    ic = [(node(r, c, n), 0 if n.startswith("q_") else vdd) for r in range(rows) for c in range(cols)
          for n in ("q_a", "qb_a", "q_b", "qb_b")] if node and block is None else []
    params = {**block_params(rows, cols, sizes, twin=twin), **cell, "block": str(Path(block).resolve()) if block else "",
              "faults": faults or {}, "rshunt": rshunt, "stimulus": points, "pins": pins(rows, cols), "ic": ic,
              "samples_at": samples_at, "t_stop": t_stop, "t_step": 100e-12, "t_phase": t_phase,
              "vectors": vectors, "delays_at": delays_at(vectors, rows, cols, t_phase, node)}
    return [runner.Job(bench, template, params, corner, temp, vdd=vdd, samples=samples,
                       expect=[s[0] for s in samples_at],
                       tag=f"{tag}{'' if twin == 'twin_cell' else twin + '_'}{rows}x{cols}",
                       spiceinit=SPICEINIT, mem_gb=mem_gb(rows, cols, extracted=bool(block)))]


def mem_gb(rows: int, cols: int, extracted: bool = False) -> float:
    """Peak memory of one whole-block transient (ngspice keeps every saved vector): 2.9 GB measured for
    the 16x8 schematic block's Liberty deck, ~80 MB for a cell bench; an extracted block has more nodes."""
    return (0.2 + 0.025 * rows * cols) * (1.5 if extracted else 1.0)


# The PDK's own ngspice init (libs.tech/combined/spinit). Without `ngbehavior=hsa` ngspice 45 spends
# time quadratic in the device count expanding the sky130 model subckts (16x8 block: > 5 min of set-up
# before the first time step; with it, 7 s). Same figures on the 4x4 block to the 6th digit.
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\n"


def delays_at(vectors, rows, cols, t_phase=T_PHASE, node=schematic_node):
    """What the deck times besides the sampled bits:
    read access: [(name, dout node, t0)] for every read of a 1, DOUT rising through VDD/2 after the
    read word-line pin rises (t0 = its mid-edge); transfer: [(name, node, t0)] for every cell a copy
    changes, the destination node that must fall through VDD/2 after the enable pin's mid-edge
    (node(r, c, name) names it; None: no storage node known, transfers untimed)."""
    cyc = 2 * t_phase
    model = regfile_model.TwinRegFile(rows, cols)
    reads, xfers = [], []
    for k, v in enumerate(vectors):
        t_p1, t_p2 = k * cyc + T_GAP + T_EDGE / 2, k * cyc + t_phase + T_GAP + T_EDGE / 2
        for src, dst, on in (("a", "b", v.ta2b), ("b", "a", v.tb2a)):
            if not on or node is None:
                continue
            for r in range(rows):
                ws, wd = getattr(model, src)[r] or 0, getattr(model, dst)[r] or 0   # storage starts at 0
                for c in range(cols):
                    bs, bd = ws >> c & 1, wd >> c & 1
                    if bs != bd:   # destination 0 -> 1: its QB falls; 1 -> 0: its Q falls
                        xfers.append((f"tx_{src}2{dst}_c{k}_r{r}_b{c}", node(r, c, f"{'qb' if bs else 'q'}_{dst}"),
                                      t_p1))
        got = model.cycle(v)
        for f, word in zip(("a", "b"), got):
            for c in range(cols):
                if word is not None and word >> c & 1:
                    reads.append((f"ta_{f}_c{k}_b{c}", f"dout_{f}{c}", t_p2))
    return {"read": reads, "transfer": xfers}


def delays(result, sample=None) -> dict:
    """{"read": [s], "transfer": [s]} measured delays; NaN where the edge never came (a wrong bit)."""
    m, d = result.measures[sample], result.job.params["delays_at"]
    return {kind: [m.get(name, math.nan) - t0 for name, _, t0 in d[kind]] for kind in ("read", "transfer")}


def worst_delays(d: dict) -> dict:
    """{kind: worst delay} of delays(); NaN where an edge never came (a missing delay is never a pass) or
    nothing of that kind was timed."""
    return {k: max(v) if v and all(map(math.isfinite, v)) else math.nan for k, v in d.items()}


ROW_OF = {"read": "read_access", "transfer": "transfer_time"}   # the spec row each kind of delay meets


def verdict(check_result: dict, d: dict, rows: dict) -> bool:
    """One pattern run passes: bits were checked and none was wrong, reads were timed, and every timed
    kind's worst delay meets its spec row (rows: spec.load(), the one place for limits; Row.passes, so
    the limit itself passes). The block is held to the rows at every point it runs, not only the rows'
    corners: it must work wherever it is simulated."""
    worst = worst_delays(d)
    timed = [k for k in d if d[k]]
    return (not check_result["mismatches"] and check_result["bits"] > 0 and "read" in timed
            and all(rows[ROW_OF[k]].passes(worst[k]) for k in timed))


def check(result) -> dict:
    """Compare every sampled bit with the model. Returns {"mismatches": [(cycle, file, row, bit, want,
    got volts)], "bits": n checked, "worst_margin": smallest |V - VDD/2| over all samples (V)}."""
    p = result.job.params
    rows, cols, vdd = p["rows"], p["cols"], result.job.vdd
    expect = regfile_model.expected_reads(rows, cols, p["vectors"])
    out = {"mismatches": [], "bits": 0, "worst_margin": math.inf}
    for s, m in result.measures.items():
        for k, (v, want) in enumerate(zip(p["vectors"], expect)):
            for f, word in zip(("a", "b"), want):
                if word is None:
                    continue
                row = getattr(v, f"read_{f}")
                for c in range(cols):
                    volts = m[sample_name(f, k, c)]
                    got = int(volts > vdd / 2)
                    out["bits"] += 1
                    out["worst_margin"] = min(out["worst_margin"], abs(volts - vdd / 2))
                    if got != (word >> c & 1):
                        out["mismatches"].append((k, f.upper(), row, c, word >> c & 1, volts))
    return out


def sampled_reads(result, sample=None) -> list[tuple]:
    """(word read on port A, on port B) per cycle from the sampled DOUT voltages (None: port idle)."""
    p, vdd = result.job.params, result.job.vdd
    m = result.measures[sample]
    word = lambda f, k: sum(int(m[sample_name(f, k, c)] > vdd / 2) << c for c in range(p["cols"]))
    return [tuple(word(f, k) if getattr(v, f"read_{f}") is not None else None for f in ("a", "b"))
            for k, v in enumerate(p["vectors"])]


def print_cycles(result, out=print) -> None:
    """Each cycle: what it did and its mismatches (or ok)."""
    p = result.job.params
    bad = {}
    for mm in check(result)["mismatches"]:
        bad.setdefault(mm[0], []).append(mm)
    for k, v in enumerate(p["vectors"]):
        what = ", ".join(x for x in [
            "TA2B" if v.ta2b else "", "TB2A" if v.tb2a else "",
            f"read A{v.read_a}" if v.read_a is not None else "", f"read B{v.read_b}" if v.read_b is not None else "",
            f"write A{v.write_a}={v.din_a:0{p['cols']}b}" if v.write_a is not None else "",
            f"write B{v.write_b}={v.din_b:0{p['cols']}b}" if v.write_b is not None else ""] if x)
        errs = "; ".join(f"{f}{row} bit {c}: want {w} got {g:.2f} V" for _, f, row, c, w, g in bad.get(k, []))
        out(f"cycle {k:3d} {what:<52} {'MISMATCH ' + errs if errs else 'ok'}")


def reduce(results):
    out = []
    for r in results:
        j = r.job
        c = check(r)
        for s in r.measures:
            out.append(Measured(BLOCK, "pattern_errors", "bits", float(len(c["mismatches"])), s, j.corner,
                                j.temp, j.params["netlist"]))
            out.append(Measured(BLOCK, "pattern_bits_checked", "bits", float(c["bits"]), s, j.corner, j.temp,
                                j.params["netlist"]))
            out.append(Measured(BLOCK, "pattern_worst_margin", "V", c["worst_margin"], s, j.corner, j.temp,
                                j.params["netlist"]))
    return out


# ---- `python -m latchmargin.benches.pattern [--full]` -> build/results/pattern.csv, reports/pattern.md ----

def up_to_first_read_of(rows: int, cols: int, f: str, row: int, col: int) -> list:
    """The pattern's cycles up to the first that reads a 1 from cell (row, col) of file f: all a fault
    test of that cell needs (the extracted block costs several times the schematic's run time)."""
    v = regfile_model.pattern_vectors(rows, cols)
    for k, want in enumerate(regfile_model.expected_reads(rows, cols, v)):
        word = want["ab".index(f.lower())]
        if getattr(v[k], f"read_{f.lower()}") == row and word is not None and word >> col & 1:
            return v[:k + 1]
    raise ValueError(f"the pattern never reads a 1 from {f}{row} bit {col}")


CI_POINT = ("tt", 27)
CI_MODE = "c"      # extraction of the CI (pytest, faults) 4x4 block: C only, about half the R+C run time
FULL_POINT = ("ss", 125)
EXTRACTED_POINTS = [("ss", 125), ("tt", 27)]   # the full extracted block, in every run of the step


# The full 16x8 pattern test runs on the R+C extraction: resistance on the word, bit and transfer lines
# only (block.line_nets, 5.4k resistors; every net took 49k and hours per point), C with coupling on all.
FULL_MODE = "rc"


def extracted_jobs(t_phase=T_PHASE, mode="rc", full=True, full_mode=FULL_MODE) -> list:
    """The pattern test on the extracted block: 4x4 at the CI point (mode), the full 16x8 at
    EXTRACTED_POINTS (full_mode)."""
    js = jobs(*CI_POINT, block=extracted_block(*SHORT, mode), netlist="extracted", t_phase=t_phase,
              tag=f"ext_{mode}_")
    mode = full_mode
    full = extracted_block(*FULL, mode) if full else None
    for corner, temp in EXTRACTED_POINTS if full else []:
        js += jobs(corner, temp, full=True, block=full, netlist="extracted", t_phase=t_phase, tag=f"ext_{mode}_")
    return js


def main(argv=None) -> bool:
    import argparse
    import io
    import time

    from latchmargin import REPORTS, results, spec
    from latchmargin.results import Figure

    ap = argparse.ArgumentParser(prog="python -m latchmargin.benches.pattern", description=__doc__.split("\n")[0])
    ap.add_argument("--full", action="store_true", help=f"also the full {FULL[0]}x{FULL[1]} schematic array at "
                    f"{FULL_POINT[0]} {FULL_POINT[1]} C")
    ap.add_argument("--t-phase", type=float, default=T_PHASE, help="phase length (s)")
    ap.add_argument("--short-extracted", action="store_true", help="the extracted block at 4x4 only (the "
                    f"full {FULL[0]}x{FULL[1]} extracted runs take most of the step)")
    # also callable as a cli step: main(args) with args.full (and optionally args.t_phase)
    args = argv if isinstance(argv, argparse.Namespace) else ap.parse_args(argv)
    args.t_phase = getattr(args, "t_phase", T_PHASE)
    short_ext = getattr(args, "short_extracted", False)
    js = jobs(*CI_POINT, t_phase=args.t_phase)
    if args.full:
        js += jobs(*FULL_POINT, full=True, t_phase=args.t_phase)
    missing = ""
    try:
        js += extracted_jobs(args.t_phase, full=not short_ext)
    except ImportError as e:     # the block layout not built: the extracted rows are missing, a FAIL
        missing = f"extracted block not available ({e})"
    t0 = time.time()
    res = runner.run(js)
    wall = time.time() - t0
    ms = reduce(res)
    rows = spec.load()
    results.write("pattern", [Figure(m.block, m.figure, m.corner, m.temp_c, m.value, m.unit, netlist=m.netlist)
                              for m in ms])
    lines = ["# Pattern test of the twin register file block", "",
             f"Generated by `python -m latchmargin.benches.pattern{' --full' if args.full else ''}"
             f"{' --short-extracted' if short_ext else ''}` in {wall:.0f} s "
             f"wall ({', '.join(f'{r.job.name}: {r.seconds:.0f} s' for r in res)}) on {runner.workers()} cores. "
             "Schematic: the transistor-level block `latchmargin/cells/twin_rf.spice.j2` on the twin cell "
             "(schematic twin cells with one transfer pair, the transfer control, drivers, precharge, sense, "
             "write drivers, RC word/bit/T/rail lines). Extracted: the block's layout, still drawn on the "
             "six-device twin (`twin6_cell`) until it is relaid on the twin cell, extracted "
             "(`latchmargin.layout.block.extracted`), `.include`d in "
             "place of the template: trimmed to 4 rows x 4 bits at tt 27 C (the pytest CI form is the same 4 x 4 "
             "with the C-only extraction, `CI_MODE`), and the full 16 x 8 at ss 125 C and tt 27 C "
             f"(`FULL_MODE` = {FULL_MODE!r}; R+C: wire resistance on the word, bit and transfer lines, C with "
             "coupling on every net). Stimulus only at the block's pins, "
             f"timing as `views/twin_rf16x8_pins.md` with a phase of {args.t_phase * 1e9:g} ns. Vectors: "
             "`latchmargin.regfile_model.pattern_vectors` (the same ones the Verilog model test runs). A bit "
             "reads 1 when DOUT > VDD/2 at the end of its access phase; margin = smallest |DOUT - VDD/2|; a "
             "single wrong bit fails.", "",
             "Read access: RWL pin mid-edge to DOUT rising through VDD/2, every read of a 1; transfer: TA2B/TB2A "
             "pin mid-edge to the falling destination storage node through VDD/2, every cell a copy changes "
             "(on the twin cell that edge comes inside the copy window; the row8 bench's transfer_time also "
             "waits for the destination's rail, reports/tran.md) "
             f"(each must meet its spec row at every point, read_access {rows['read_access'].op} "
             f"{rows['read_access'].limit * 1e9:g} ns and transfer_time {rows['transfer_time'].op} "
             f"{rows['transfer_time'].limit * 1e9:g} ns; on the extracted block the storage nodes are found by "
             "`pattern.extracted_nodes`, else the transfer is proved by the read-back only). A delay that was "
             "never reached counts as missing, never as zero. Spec-table timing: `reports/block_extracted.md`.", "",
             "| array | netlist | corner | cycles | bits checked | wrong bits | worst margin | worst read access | "
             "worst transfer | result |", "|---|---|---|---|---|---|---|---|---|---|"]
    ok = not missing
    for r in res:
        c = check(r)
        d = delays(r)
        worst = worst_delays(d)
        good = verdict(c, d, rows)
        ok = ok and good
        p = r.job.params

        def ns(k):
            if not d[k]:
                return "not timed (no storage-node names)"
            if math.isfinite(worst[k]):
                return f"{worst[k] * 1e9:.2f} ns ({len(d[k])})"
            return f"**missing** ({sum(not math.isfinite(t) for t in d[k])} of {len(d[k])})"
        lines.append(f"| {p['rows']} x {p['cols']} | {p['netlist']} | {r.job.corner} {r.job.temp:g} C | "
                     f"{len(p['vectors'])} | {c['bits']} | {len(c['mismatches'])} | {c['worst_margin'] * 1e3:.0f} mV | "
                     f"{ns('read')} | {ns('transfer')} | {'PASS' if good else '**FAIL**'} |")
    if missing:
        lines.append(f"| 4 x 4, {FULL[0]} x {FULL[1]} | extracted | - | - | - | - | - | - | - | **FAIL**: {missing} |")
    if short_ext:
        ok = False     # the sign-off needs the full extracted block
        lines += ["", f"**Not signed off**: the full {FULL[0]} x {FULL[1]} extracted block (ss 125 C, tt 27 C) is not "
                  "in this report (`--short-extracted`); the step without it runs them."]
    if not args.full:
        lines += ["", f"The full {FULL[0]} x {FULL[1]} schematic array at {FULL_POINT[0]} {FULL_POINT[1]} C is not "
                  "in this report: it runs with `--full`."]
    for r in res:
        buf = io.StringIO()
        print_cycles(r, out=lambda s: buf.write(s + "\n"))
        p = r.job.params
        lines += ["", f"## {p['rows']} x {p['cols']} {p['netlist']}, {r.job.corner} {r.job.temp:g} C: every cycle",
                  "", "```", buf.getvalue().rstrip(), "```"]
    path = REPORTS / "pattern.md"
    path.write_text("\n".join(lines) + "\n")
    print(path.read_text())
    return ok


if __name__ == "__main__":
    raise SystemExit(0 if main() else 1)
