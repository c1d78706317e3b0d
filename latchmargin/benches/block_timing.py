"""Read access, transfer (A->B, B->A) and write time of the whole twin register file block, timed from its
pins, on the extracted block (latchmargin.layout.block.extracted) beside the schematic block.

The deck is the pattern test's (pattern.spice.j2: the block, PWL sources on its pins only, phases as
views/twin_rf16x8_pins.md) on a short vector over the first and the last row (`vectors`): write a word
and its complement, read them, copy A->B and read B back, rewrite A, copy B->A and read A back. Every
read is also checked against latchmargin.regfile_model; a wrong read-back fails the bench.

Conventions (t0 = the driving pin's mid-edge, i.e. its 50 % point; each delay must come within its phase,
else it counts as never, +inf):
  read_access    RWL_<f><r> pin 50 % -> DOUT_<f><c> rising through 50 %, worst over every read of a 1
                 (spec row read_access: the block's own drivers, lines and sense, not a bench's);
  transfer_time  TA2B / TB2A pin 50 % -> the destination cell's rising node at 90 % and falling node at
                 10 % of VDD (the later of the two), worst over every cell the copy changes, both
                 directions (spec row transfer_time: as benches/transfer.py, but through the block's
                 line drivers). Needs the storage nodes: pattern.extracted_nodes finds them in the
                 extracted file (twin cells kept as subckts, labels Q_A QB_A Q_B QB_B); where it cannot,
                 transfer is not timed and only the destination's read-back proves the copy;
  write_time     WWL_<f><r> pin 50 % -> the written cell's rising and falling nodes both through 50 %
                 (the later; on extracted names, which hold a "/", ngspice cannot measure node against
                 node, so not Q = QB as benches/write_time.py), every cell the write flips (info: no spec row).

    python -m latchmargin.benches.block_timing  -> build/results/block_extracted.csv, reports/block_extracted.md
"""
from __future__ import annotations

import math

from latchmargin import regfile_model, runner
from latchmargin.benches import pattern
from latchmargin.regfile_model import Cycle
from latchmargin.results import Measured

TEMPLATE = "block_timing.spice.j2"
BLOCK = "twin_rf"
POINTS = [("tt", 27), ("ss", 125)]


def vectors(rows: int, cols: int) -> list[Cycle]:
    """Rows 0 and rows-1 (the two ends of the bitlines); every bit of each word differs from the word it
    replaces and from the word a copy brings, so each write and copy flips every cell of its row, and
    every column reads a 1 on both ports."""
    ones = (1 << cols) - 1
    x = regfile_model.checkerboard(0, cols)          # 0101...
    y = x ^ ones                                     # 1010...
    lo, hi = 0, rows - 1
    return [Cycle(write_a=lo, din_a=x, write_b=lo, din_b=y, note="set up"),
            Cycle(write_a=hi, din_a=y, write_b=hi, din_b=x, note="set up"),
            Cycle(write_a=lo, din_a=y, write_b=lo, din_b=x, read_a=hi, read_b=hi, note="write flips, read"),
            Cycle(write_a=hi, din_a=x, write_b=hi, din_b=y, read_a=lo, read_b=lo, note="write flips, read"),
            Cycle(ta2b=True, read_b=lo, read_a=hi, note="A->B flips every B cell; read B back"),
            Cycle(read_b=hi, write_a=lo, din_a=x, note="read B back; rewrite A"),
            Cycle(write_a=hi, din_a=y, read_b=lo, note="rewrite A"),
            Cycle(tb2a=True, read_a=lo, read_b=hi, note="B->A flips every A cell; read A back"),
            Cycle(read_a=hi, read_b=lo, note="read A back")]


def timing_at(vecs, rows, cols, node, t_phase):
    """What the deck times: read [(name, dout, t0)], transfer [(name, rising node, falling node, t0)],
    write [(name, q, qb, t0)] (no transfer/write entries without storage-node names), and for each name
    the end of the phase it must come in."""
    cyc = 2 * t_phase
    mid = pattern.T_GAP + pattern.T_EDGE / 2
    model = regfile_model.TwinRegFile(rows, cols)
    out, deadline = {"read": [], "transfer": [], "write": []}, {}
    for k, v in enumerate(vecs):
        t_p1, t_p2 = k * cyc + mid, k * cyc + t_phase + mid
        end_p1, end_p2 = k * cyc + t_phase - pattern.T_GAP, (k + 1) * cyc - pattern.T_GAP
        before = {f: list(getattr(model, f)) for f in "ab"}
        got = model.cycle(v)
        for f, word in zip("ab", got):
            for c in range(cols):
                if word is not None and word >> c & 1:
                    name = f"ta_{f}_c{k}_b{c}"
                    out["read"].append((name, f"dout_{f}{c}", t_p2))
                    deadline[name] = end_p2
        if node is None:
            continue
        for f in "ab":
            src = {"a": "b", "b": "a"}[f]
            copied = v.tb2a if f == "a" else v.ta2b
            for r in range(rows):
                old = before[f][r]
                new = before[src][r] if copied else old
                wrote = getattr(v, f"write_{f}") == r
                for c in range(cols):
                    if copied and old is not None and new is not None and (old ^ new) >> c & 1:
                        up, down = ("q", "qb") if new >> c & 1 else ("qb", "q")
                        name = f"{src}2{f}_c{k}_r{r}_b{c}"
                        out["transfer"].append((name, node(r, c, f"{up}_{f}"), node(r, c, f"{down}_{f}"), t_p1))
                        deadline[name] = end_p1
                    din = getattr(v, f"din_{f}")
                    if wrote and old is not None and (old ^ din) >> c & 1:
                        up, down = ("q", "qb") if din >> c & 1 else ("qb", "q")
                        name = f"{f}_c{k}_r{r}_b{c}"
                        out["write"].append((name, node(r, c, f"{up}_{f}"), node(r, c, f"{down}_{f}"), t_p2))
                        deadline[name] = end_p2
    return out, deadline


def jobs(corner="tt", temp=27, rows=pattern.FULL[0], cols=pattern.FULL[1], block=None, netlist="schematic",
         t_phase=pattern.T_PHASE, tag="", twin="twin_cell"):
    """block: the extracted block's SPICE file (netlist "extracted"); None: the schematic block, of cell
    `twin` (pattern.block_params)."""
    vecs = vectors(rows, cols)
    job = pattern.jobs(corner, temp, rows=rows, cols=cols, block=block, netlist=netlist, t_phase=t_phase,
                       vectors=vecs, template=TEMPLATE, bench="block_timing", tag=f"{netlist}_{tag}",
                       twin=twin)[0]
    node = pattern.extracted_nodes(block, rows, cols) if block else pattern.schematic_node
    job.params["timing"], job.params["deadline"] = timing_at(vecs, rows, cols, node, t_phase)
    return [job]


def figures(result, sample=None) -> dict:
    """{"read_access", "transfer_a2b", "transfer_b2a", "write_time": worst delay (s), +inf if an edge never
    came in its phase, NaN if nothing of that kind was timed; "readback_errors": wrong reads}."""
    m, p = result.measures[sample], result.job.params
    dl = p["deadline"]

    def at(name, t0, key=None):   # key: the deadline's name (a transfer's two edges share one)
        t = m.get(name, math.nan)
        return t - t0 if t == t and t <= dl[key or name] else math.inf

    def worst(ts):
        return max(ts) if ts else math.nan
    t = p["timing"]
    xfer = {d: [max(at(f"tq_{n}", t0, n), at(f"tqb_{n}", t0, n)) for n, _, _, t0 in t["transfer"] if n.startswith(d)]
            for d in ("a2b", "b2a")}
    return {"read_access": worst([at(n, t0) for n, _, t0 in t["read"]]),
            "transfer_a2b": worst(xfer["a2b"]), "transfer_b2a": worst(xfer["b2a"]),
            "write_time": worst([max(at(f"tw_{n}", t0, n), at(f"twb_{n}", t0, n)) for n, _, _, t0 in t["write"]]),
            "readback_errors": float(len(pattern.check(result)["mismatches"]))}


def reduce(results) -> list[Measured]:
    out = []
    for r in results:
        j = r.job
        for s in r.measures:
            f = figures(r, s)
            xf = [f["transfer_a2b"], f["transfer_b2a"]]
            rows = [("read_access", "s", f["read_access"]),
                    ("transfer_time", "s", max(xf) if all(x == x for x in xf) else math.nan),
                    ("transfer_a2b", "s", f["transfer_a2b"]), ("transfer_b2a", "s", f["transfer_b2a"]),
                    ("write_time", "s", f["write_time"]), ("readback_errors", "bits", f["readback_errors"])]
            out += [Measured(BLOCK, name, unit, v, s, j.corner, j.temp, j.params["netlist"])
                    for name, unit, v in rows]
    return out


def judge(m: Measured, rows: dict) -> tuple[bool, bool]:
    """(applies, passes) of one block figure: a spec row judges it at the row's corners (elsewhere it is
    shown against the limit as info); readback_errors must be 0 at every point (no row: a wrong read-back is
    never info); any other figure is info."""
    row = rows.get(m.figure)
    if row is not None:
        return m.corner in row.corners and m.temp_c in row.temps, row.passes(m.value)
    if m.figure == "readback_errors":
        return True, m.value == 0
    return False, True


def verdict(ms: list[Measured], rows: dict) -> bool:
    """The block-extracted step passes: something was measured and every figure that applies passes."""
    return bool(ms) and all(good or not applies for applies, good in (judge(m, rows) for m in ms))


# ---- `python -m latchmargin.benches.block_timing` / `latchmargin block-extracted` ----------------------

def main(argv=None) -> bool:
    import argparse
    import io
    import time

    from latchmargin import REPORTS, results, spec
    from latchmargin.results import Figure, fmt

    ap = argparse.ArgumentParser(prog="python -m latchmargin.benches.block_timing", description=__doc__.split("\n")[0])
    ap.add_argument("--mode", default="rc", choices=("rc", "c"), help="extraction of the block")
    args = argv if isinstance(argv, argparse.Namespace) else ap.parse_args(argv)
    mode = getattr(args, "mode", "rc")
    rows, cols = pattern.FULL
    js, missing = [], ""
    try:
        block = pattern.extracted_block(rows, cols, mode)
        for corner, temp in POINTS:
            js += jobs(corner, temp, rows, cols, block=block, netlist="extracted")
    except ImportError as e:
        missing = f"extracted block not available ({e})"
    for corner, temp in POINTS:   # the schematic of the block as laid out (the six-device twin, for now)
        js += jobs(corner, temp, rows, cols, twin=pattern.LAID_OUT)
    t0 = time.time()
    res = runner.run(js)
    wall = time.time() - t0
    ms = reduce(res)
    results.write("block_extracted", [Figure(m.block, m.figure, m.corner, m.temp_c, m.value, m.unit,
                                             netlist=m.netlist) for m in ms])
    rows_spec = spec.load()
    val = {(m.netlist, m.corner, m.temp_c, m.figure): m for m in ms}
    lines = ["# Block timing on the extracted twin register file", "",
             f"Generated by `python -m latchmargin block-extracted` in {wall:.0f} s wall "
             f"({', '.join(f'{r.job.name}: {r.seconds:.0f} s' for r in res)}) on {runner.workers()} cores. "
             f"The {rows} x {cols} block, extracted with {'R+C' if mode == 'rc' else 'C'} from its layout "
             "(`latchmargin.layout.block.extracted`), beside the schematic of the same block (`cells/twin_rf.spice.j2`, "
             f"twin={pattern.LAID_OUT!r}: the block is still laid out on the six-device twin; RC line models), driven at its pins only by a short vector (`benches/block_timing.py`: write "
             "words and their complements in rows 0 and 15, read them, copy A->B, read B back, copy B->A, read A "
             f"back; phase {pattern.T_PHASE * 1e9:g} ns). Every delay from the driving pin's 50 % point: read "
             "to DOUT 50 %; transfer to the destination's nodes at 90 % / 10 % (the later), worst cell of every "
             "copy; write to the written cell's rising and falling nodes both through 50 % (no spec row: info). A delay that did not come within "
             "its phase is inf.", "",
             "| figure | netlist | corner | value | limit (brief) | result |", "|---|---|---|---|---|---|"]
    ok = not missing and verdict(ms, rows_spec)
    for fig in ("read_access", "transfer_time", "transfer_a2b", "transfer_b2a", "write_time", "readback_errors"):
        for r in res:
            j = r.job
            m = val.get((j.params["netlist"], j.corner, j.temp, fig))
            if m is None:
                continue
            applies, good = judge(m, rows_spec)
            row = rows_spec.get(fig)
            if row is not None:
                word = ("PASS" if good else "**FAIL**") if applies else ("info" if good else "info (misses)")
                lim = f"{row.op} {fmt(row.limit, row.unit)} ({fmt(row.brief_limit, row.unit)})"
            elif fig == "readback_errors":
                word, lim = ("PASS" if good else "**FAIL**"), "= 0"
            else:
                word, lim = "info", "-"
            lines.append(f"| {fig} | {j.params['netlist']} | {j.corner} {j.temp:g} C | {fmt(m.value, m.unit)} | "
                         f"{lim} | {word} |")
    if missing:
        lines += ["", f"**FAIL**: {missing}."]
    at = "; ".join(f"{n}: {'/'.join(rows_spec[n].corners)} {' / '.join(f'{t:g}' for t in rows_spec[n].temps)} C"
                   for n in ("read_access", "transfer_time"))
    lines += ["", f"Spec rows apply at their own corners ({at}); elsewhere the figures are shown against the "
              "same limit as info. A wrong read-back fails at every point.", ""]
    for r in res:
        buf = io.StringIO()
        pattern.print_cycles(r, out=lambda s: buf.write(s + "\n"))
        lines += [f"## {r.job.params['netlist']}, {r.job.corner} {r.job.temp:g} C: the vector", "", "```",
                  buf.getvalue().rstrip(), "```", ""]
    path = REPORTS / "block_extracted.md"
    path.write_text("\n".join(lines))
    print(path.read_text())
    return ok


if __name__ == "__main__":
    raise SystemExit(0 if main() else 1)
