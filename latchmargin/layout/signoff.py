"""`latchmargin layout`: build each cell, DRC it with two tools, LVS it, tile it 3x3 (mirrored as in the
array), extract it, report.

Rows go to build/results/layout.csv (area_8t / area_twin against the spec; the six-device twin's area, DRC and
LVS as info rows) and the
evidence to reports/layout.md. faults() plants each layout fault and runs the check that must catch it.
"""
from __future__ import annotations

import importlib
import json
import math
import re
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import yaml

from latchmargin import BUILD, REPORTS, cells, rel, results, runner, spec
from latchmargin.layout import cellview, drc, extract, lvs, peers

# cell -> its area figure. twin6_cell, the six-device twin the block layout is still drawn on (until the block
# is laid out on the twin cell), is signed off beside it; its area is an info row (no spec row limits it).
CELLS = {"cell8t": "area_8t", "twin_cell": "area_twin", "twin6_cell": "area_twin6", "cell10t": "area_10t"}
# bits a cell stores (the twins one per file), for the area per bit
BITS = {"twin_cell": 2, "twin6_cell": 2}
# spec file of a cell whose area row is not in spec/twin_rf.yaml
SPEC_FILES = {"cell10t": "cell10t.yaml"}
OUT = BUILD / "layout"

# fault -> checks that must all fail on it: (check, rule pattern its evidence must show, or None)
EXPECT = {
    "poly_spacing": [("magic", r"^poly\."), ("klayout", r"^poly\.")],
    "no_well_tap": [("magic", r"^(LU|nwell)\."), ("lvs", None)],
    "read_gate_open": [("lvs", None)],
    "missized": [("lvs", r"property error|Property errors")],
    "short": [("lvs", None)],
    "open": [("lvs", None)],
}
# faults planted in one cell only (the cell's FAULTS names them); EXPECT's faults go into every cell that
# has no entry here
CELL_EXPECT = {
    "cell10t": {"vvdd_cut": [("lvs", r"pins differ|do not match|failed")]},   # a pull-up's VVDD via cut
}


_rel = rel


def expect(cell: str) -> dict:
    """fault -> checks for `cell`."""
    return CELL_EXPECT.get(cell, EXPECT)


def generator(cell: str):
    """The cell's build(out_dir, sizes=None, fault=None) function, or None if not written yet."""
    try:
        return importlib.import_module(f"latchmargin.layout.{cell}").build
    except ModuleNotFoundError as e:
        if e.name == f"latchmargin.layout.{cell}":
            return None
        raise


@dataclass
class CellSignoff:
    cell: str
    layout: object
    magic: drc.DrcResult
    klayout: drc.DrcResult
    lvs: lvs.LvsResult
    tile_magic: drc.DrcResult | None
    tile_klayout: drc.DrcResult | None
    pex: Path | None
    idd_pex: float
    seconds: float
    pex_note: str = ""
    pex_rc: Path | None = None
    idd_rc: float = math.nan
    # a tapless cell: Magic drc(full) of one column of strap_every rows over one strap (must be clean) and
    # of strap_every + 2 rows (the latch-up rule's evidence that the spacing is the most it allows)
    strap_rows: drc.DrcResult | None = None
    strap_rows_past: drc.DrcResult | None = None
    # an array cell (cells.VIEW_CELLS): what its committed layout view (cells/<cell>_layout.yaml, read by the
    # benches) differs from this drawing's measurement; empty: the benches saw this layout. None: no view.
    view_diffs: list | None = None

    @property
    def ok(self) -> bool:
        tiles = (self.tile_magic, self.tile_klayout)
        strap = self.layout.strap is None or (self.strap_rows is not None and self.strap_rows.ok)
        return (self.magic.ok and self.klayout.ok and self.lvs.ok and all(t is not None and t.ok for t in tiles)
                and self.pex is not None and self.pex_rc is not None and strap and not self.view_diffs)


def signoff_cell(cell: str, build, out: Path) -> CellSignoff:
    t0 = time.time()
    layout = build(out / "cell")
    schem = lvs.schematic(cell, out / "schematic")
    with ThreadPoolExecutor(max_workers=runner.workers()) as ex:   # three independent tools
        f_magic = ex.submit(drc.magic_drc, layout)
        f_kl = ex.submit(drc.klayout_drc, layout)
        f_lvs = ex.submit(lvs.lvs, layout, schem, cell)
        f_tile = ex.submit(_tile_drc, layout, out / "tile3x3")
        f_strap = ex.submit(_strap_drc, layout, out / "strap") if layout.strap is not None else None
        f_view = ex.submit(view_diffs, cell, layout, build, out / "view") if cell in cells.VIEW_CELLS else None
        pins = extract.subckt_pins(schem.read_text(), cell)
        pex, idd, pex_rc, idd_rc, notes = None, math.nan, None, math.nan, []
        try:   # a layout that does not extract/simulate still gets its DRC and LVS evidence reported
            pex = extract.extract(layout, "c", pins=pins)
            idd = extract.simulate(pex, cell, pins)
        except drc.ToolError as e:
            pex = None
            notes.append(f"C: {e}")
        try:
            pex_rc = extract.extract(layout, "rc", pins=pins)
            idd_rc = extract.simulate(pex_rc, cell, pins)
        except drc.ToolError as e:
            pex_rc = None
            notes.append(f"R+C: {e}")
        tile_m, tile_k = f_tile.result()
        strap_rows, strap_past = f_strap.result() if f_strap else (None, None)
        return CellSignoff(cell, layout, f_magic.result(), f_kl.result(), f_lvs.result(), tile_m, tile_k,
                           pex, idd, time.time() - t0, "; ".join(notes), pex_rc, idd_rc, strap_rows, strap_past,
                           f_view.result() if f_view else None)


def view_diffs(cell: str, layout, build, out: Path) -> list[str]:
    """What the committed layout view of `cell` differs from this drawing's measurement (cellview.measure):
    the benches read pitch, junctions and line RC from the view, so a stale view means they did not see this
    layout. A measurement that fails is one difference naming the error (never an empty list)."""
    path = cells.view_path(cell)
    try:
        measured = cellview.measure(cell, layout, out, build)
    except drc.ToolError as e:
        return [f"the view could not be measured: {e}"]
    if not path.exists():
        return [f"{_rel(path)}: no committed view"]
    return cellview.compare(measured, yaml.safe_load(path.read_text()))


def _tile_drc(layout, out: Path):
    try:
        tiling = importlib.import_module("latchmargin.layout.tiling")
    except ModuleNotFoundError:
        return None, None
    tiled = tiling.tile(layout, 3, 3, out)
    return drc.magic_drc(tiled), drc.klayout_drc(tiled)


def _strap_drc(layout, out: Path):
    """Magic drc(full) of one column of N = strap_every rows over a single strap (the array's end group: the
    taps on one side only), and of N + 2 rows: the first must be clean, the second shows the latch-up rule
    that sets N."""
    import dataclasses
    from latchmargin.layout import tiling
    n = layout.strap_every
    got = []
    for rows in (n, n + 2):
        one = dataclasses.replace(layout, strap_every=rows)
        got.append(drc.magic_drc(tiling.tile(one, 1, rows, out / f"rows{rows}")))
    return tuple(got)


# ---- planted layout faults ------------------------------------------------------------------------

@dataclass
class FaultRow:
    cell: str
    fault: str
    expected: str
    caught: bool
    evidence: str


def baseline(build, schematic_spice: Path, cell: str, out: Path) -> dict:
    """Which checks the clean layout passes: a check that fails the clean design catches nothing."""
    layout = build(out)
    return {"magic": drc.magic_drc(layout).ok, "klayout": drc.klayout_drc(layout).ok,
            "lvs": lvs.lvs(layout, schematic_spice, cell).ok}


def fault_verdict(checks: list, faulty: dict, clean: dict | None = None) -> tuple[bool, str]:
    """(caught, evidence) of one planted fault. checks: EXPECT's (check, rule pattern or None) list;
    faulty: check -> its DrcResult / LvsResult on the faulty layout; clean: check -> ok on the clean layout
    (baseline()), or None. Caught only if the clean layout passes every check (else a failure proves
    nothing; faulty is not read then) and the faulty one fails each, a DRC on a rule matching its pattern
    (not just any rule), an LVS with its pattern in the evidence line."""
    dirty = [c for c, _ in checks if clean is not None and not clean[c]]
    if dirty:
        return False, f"the clean layout already fails {', '.join(dirty)}: the fault cannot be told apart"
    caught, evidence = True, []
    for check, pattern in checks:
        r = faulty[check]
        if check == "lvs":
            text = "LVS: " + r.line
            failed = not r.ok and (pattern is None or re.search(pattern, text) is not None)
        else:
            text = r.evidence
            failed = not r.ok and (pattern is None or any(re.search(pattern, rule) for rule in r.errors))
        caught = caught and failed
        evidence.append(text)
    return caught, " | ".join(evidence)


def check_fault(build, fault: str, schematic_spice: Path, cell: str, out: Path,
                clean: dict | None = None) -> FaultRow:
    """Build the layout with `fault` planted, run every check EXPECT names and judge them (fault_verdict)."""
    checks = expect(cell)[fault] if fault in expect(cell) else EXPECT[fault]
    expected = " and ".join(c for c, _ in checks)
    if clean is not None and not all(clean[c] for c, _ in checks):   # judged without building anything
        return FaultRow(cell, fault, expected, *fault_verdict(checks, {}, clean))
    try:
        layout = build(out, fault=fault)
    except Exception as e:   # a fault the generator cannot plant is not caught
        return FaultRow(cell, fault, expected, False, f"fault not built: {e}")
    run = {"lvs": lambda: lvs.lvs(layout, schematic_spice, cell),
           "magic": lambda: drc.magic_drc(layout), "klayout": lambda: drc.klayout_drc(layout)}
    return FaultRow(cell, fault, expected, *fault_verdict(checks, {c: run[c]() for c, _ in checks}, clean))


def faults(cells=tuple(CELLS), out: Path = OUT / "faults") -> list[FaultRow]:
    jobs = []
    for cell in cells:
        build = generator(cell)
        if build is None:
            jobs += [(None, f, None, cell, None, None) for f in expect(cell)]
            continue
        schem = lvs.schematic(cell, out / cell / "schematic")
        clean = baseline(build, schem, cell, out / cell / "clean")
        jobs += [(build, f, schem, cell, out / cell / f, clean) for f in expect(cell)]
    with ThreadPoolExecutor(max_workers=runner.workers()) as ex:
        futs = [ex.submit(check_fault, *j) if j[0] else None for j in jobs]
        return [f.result() if f else FaultRow(j[3], j[1], " and ".join(c for c, _ in expect(j[3])[j[1]]), False,
                                              f"generator latchmargin.layout.{j[3]} missing")
                for j, f in zip(jobs, futs)]


# ---- results and report ---------------------------------------------------------------------------

def area(s: CellSignoff) -> float:
    """The cell's area, tile pitch x by y, to 1e-6 um2: far below the 0.005 um grid's area step (a pitch
    product moves by >= 2.5e-5 um2), so 9.00004 um2 misses 9 while float noise (2.5 x 3.6 =
    9.000000000000002) does not fail a pitch that meets the limit exactly."""
    return round(s.layout.pitch_um[0] * s.layout.pitch_um[1], 6)


def area_strapped(s: CellSignoff) -> float:
    """Area per bit with the strap row's share (a strap every strap_every rows), to 1e-6 um2 as area()."""
    w, h = s.layout.pitch_um
    return round(w * (h + s.layout.strap.pitch_um[1] / s.layout.strap_every), 6)


def cell_figures(s: CellSignoff, area_name: str) -> list[results.Figure]:
    """One signed-off cell's layout figures (area under area_name, DRC cell and 3x3 tile, LVS, extraction),
    for the next-release cells' own steps."""
    def fig(name, value, unit=""):
        return results.Figure(s.cell, name, "layout", 27, value, unit, netlist="layout")
    return [fig(area_name, area(s), "um2"),
            fig("drc_magic_errors", drc.error_count(s.magic)),
            fig("drc_klayout_errors", drc.error_count(s.klayout)),
            fig("drc_tile3x3_magic_errors", drc.error_count(s.tile_magic)),
            fig("drc_tile3x3_klayout_errors", drc.error_count(s.tile_klayout)),
            fig("lvs_ok", 1.0 if s.lvs.ok else 0.0), fig("pex_simulates", 1.0 if s.pex else 0.0),
            fig("pex_rc_simulates", 1.0 if s.pex_rc else 0.0)] + (
        [fig(f"{area_name}_with_strap", area_strapped(s), "um2"), fig("strap_every_rows", s.layout.strap_every),
         fig("drc_strap_rows_magic_errors", drc.error_count(s.strap_rows))] if s.layout.strap is not None else []) + (
        # differences between the committed layout view the benches read and this drawing (0: they saw it)
        [fig("layout_view_errors", len(s.view_diffs), "count")] if s.view_diffs is not None else [])


def figures(done: list[CellSignoff]) -> list[results.Figure]:
    return [f for s in done for f in cell_figures(s, CELLS[s.cell])]


def report(done: list[CellSignoff], failed: dict, fault_rows: list[FaultRow], path: Path) -> None:
    rows = spec.load()
    for cell, f in SPEC_FILES.items():
        rows = {**rows, **spec.load(spec.ROOT / "spec" / f)}
    L = ["# Layout sign-off", "", "Generated by `python -m latchmargin layout`; every number below was "
         "measured by this run (Magic, KLayout, netgen, ngspice).", "", "## Area", "",
         "| cell / peer | pitch x by y (um) | area per cell (um2) | per bit (um2) | limit (brief) | source |",
         "|---|---|---|---|---|---|"]
    for s in done:
        r = rows.get(CELLS[s.cell])
        a, bits = area(s), BITS.get(s.cell, 1)
        lim = f"{r.op} {r.limit} ({r.brief_limit})" if r else "(info: the block's cell until it is relaid)"
        L.append(f"| {s.cell} (ours, logic rules) | {s.layout.pitch_um[0]:.3f} x {s.layout.pitch_um[1]:.3f} | "
                 f"{a:.4f} | {a / bits:.4f} | {lim} | layout tile pitch |")
        if s.layout.strap is not None:
            w, hs, n = s.layout.pitch_um[0], s.layout.strap.pitch_um[1], s.layout.strap_every
            L.append(f"| {s.cell} with its tap strap ({w:.3f} x {hs:.3f} every {n} rows) | {w:.3f} x "
                     f"{s.layout.pitch_um[1] + hs / n:.3f} | {area_strapped(s):.4f} | "
                     f"{area_strapped(s) / bits:.4f} | (info) | pitch + strap / {n} |")
    for cell, why in failed.items():
        L.append(f"| {cell} (ours) | - | MISSING | | | {why} |")
    for p in peers.peers():
        L.append(f"| {p.macro} ({p.what}) | {p.x_um:.3f} x {p.y_um:.3f} | {p.area_per_bit * p.bits:.2f} | "
                 f"{p.area_per_bit:.2f} | | `{p.lef}` |")
    L += ["", "The twin cell holds one bit of each of the two files; its limit is per twin cell (area_twin, on "
          "twin_cell: two thin 8T halves and one transfer pair). twin6_cell is the six-device twin the 16x8 block "
          "is still laid out on; its area is information only. The SRAM bitcells use foundry SRAM rules, tighter "
          "than the logic rules our cells are drawn to.",
          "", "## DRC and LVS", "", "| cell | check | result | evidence |", "|---|---|---|---|"]
    for s in done:
        for what, r in [("Magic drc(full)", s.magic), ("KLayout sky130A_mr feol+beol", s.klayout),
                        ("3x3 tiling, Magic", s.tile_magic), ("3x3 tiling, KLayout", s.tile_klayout)]:
            L.append(f"| {s.cell} | {what} | {'PASS' if r and r.ok else 'FAIL'} | "
                     f"{r.evidence if r else 'tiling generator missing'} |")
        if s.layout.strap is not None:
            n = s.layout.strap_every
            for what, r, want in ((f"{n} rows over one strap (one side), Magic", s.strap_rows, "PASS"),
                                  (f"{n + 2} rows over one strap: the latch-up rule that sets {n}", s.strap_rows_past,
                                   "info")):
                v = ("PASS" if r and r.ok else "FAIL") if want == "PASS" else "info"
                L.append(f"| {s.cell} | {what} | {v} | {r.evidence if r else 'not run'} |")
        L.append(f"| {s.cell} | LVS netgen (properties checked) | {'PASS' if s.lvs.ok else 'FAIL'} | "
                 f"{s.lvs.line} |")
        if s.view_diffs is not None:
            ev = ("pitch, junctions and line R, C as measured now" if not s.view_diffs else
                  "STALE (regenerate: python -m latchmargin.layout.cellview " + s.cell + "): "
                  + "; ".join(s.view_diffs[:4]) + (" ..." if len(s.view_diffs) > 4 else ""))
            L.append(f"| {s.cell} | layout view `{_rel(cells.view_path(s.cell))}` (what the benches read) is this "
                     f"drawing's | {'PASS' if not s.view_diffs else 'FAIL'} | {ev.replace('|', '/')} |")
        for what, pex, idd in (("C", s.pex, s.idd_pex), ("R+C", s.pex_rc, s.idd_rc)):
            L.append(f"| {s.cell} | {what} extraction simulates (op, ngspice) | {'PASS' if pex else 'FAIL'} | "
                     + (f"`{_rel(pex)}`; op solved, I(VDD) {idd * 1e12:.3g} pA with every other pin at 0 V |"
                        if pex else f"{s.pex_note} |"))
    L += ["", "## Planted layout faults", "", "| cell | fault | check expected | caught | evidence |",
          "|---|---|---|---|---|"]
    for f in fault_rows:
        L.append(f"| {f.cell} | {f.fault} | {f.expected} | {'yes' if f.caught else 'NO'} | "
                 f"{f.evidence.replace('|', '/')} |")
    L += ["", "A removed well tap is caught by Magic drc(full) (LU.* / nwell.4 rules) and by LVS (the device "
          "body loses its supply); KLayout's sky130A_mr deck has no tap rules and is not expected to. On a "
          "tapless cell the tap is removed from its strap row. The signed-off tapless cell is one bit cell over "
          "its strap, flat (the bodies tied as in the array); its pitch is the bit cell's.", ""]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(L))


def main(args=None) -> bool:
    done, failed = [], {}
    for cell in CELLS:
        build = generator(cell)
        if build is None:
            failed[cell] = f"generator latchmargin.layout.{cell} not written yet"
            print(f"[layout] {cell}: {failed[cell]}: FAIL")
            continue
        try:
            s = signoff_cell(cell, build, OUT / cell)
        except Exception as e:   # name the step and the log; the row stays missing (never zero)
            failed[cell] = f"{type(e).__name__}: {e}"
            print(f"[layout] {cell}: {failed[cell]}: FAIL")
            continue
        done.append(s)
        print(f"[layout] {cell}: area {area(s):.4f} um2; "
              f"{s.magic.evidence}; {s.klayout.evidence}; LVS {s.lvs.line}; "
              f"tile {s.tile_magic.evidence if s.tile_magic else 'n/a'}; {s.seconds:.0f} s")
    results.write("layout", figures(done))
    # the C-extracted subckts, for the benches' netlist="extracted" (params["extracted"])
    (OUT / "extracted.json").write_text(json.dumps({s.cell: str(s.pex) for s in done if s.pex}, indent=1))
    fault_rows = main.fault_rows = faults()   # kept for the planted-fault table (latchmargin.faults)
    for f in fault_rows:
        print(f"[layout] fault {f.cell}/{f.fault}: {'caught' if f.caught else 'NOT CAUGHT'}: {f.evidence}")
    report(done, failed, fault_rows, REPORTS / "layout.md")
    return not failed and all(s.ok for s in done) and all(f.caught for f in fault_rows)
