"""`latchmargin cell10t`: sign-off of the 10T cell with virtual-supply write assist and divided read
bitlines (issue 10).

Through the kit's own benches, with the 10T blocks of benches/cell_netlist.j2: hold butterfly on the full
supply (cell10t) and on the collapsed supply (cell10t_colmate: a column mate while its column is written),
half-select of a row mate (cell10t_rowmate), write trip with and without assist, leakage, retention; the
column transient (benches/assist_column: one row written, 15 column mates checked) and the 16-row read
with divided read bitlines (benches/read_divided) beside the undivided 8T column (read_access). At tt 27 C
and the worst corners (ss/ff/sf/fs at -40/125 C); the layout through layout.signoff when its generator is
there. Rows: build/results/cell10t.csv against spec/cell10t.yaml; evidence: reports/cell10t.md.
"""
from __future__ import annotations

from collections import defaultdict

from latchmargin import BUILD, REPORTS, ROOT, cells, results, spec, sweep
from latchmargin.results import Figure, fmt

CELL = "cell10t"
SPEC_FILE = ROOT / "spec" / "cell10t.yaml"
POINTS = [("tt", 27)] + [(c, t) for c in ("ss", "ff", "sf", "fs") for t in (-40, 125)]
CI_POINTS = [("tt", 27)]
# CI's short form: typical, and ss 125 C where the read-access row applies (every row measured once)
SHORT_POINTS = [("tt", 27), ("ss", 125)]
# the unassisted write trip is information (this cell is sized to need its assist): own figure names
RENAME = {("cell10t_noassist", f): f.replace("write_trip", "write_trip_noassist")
          for f in ("write_trip", "write_trip_q1to0", "write_trip_q0to1")}


def plan(points=POINTS) -> list:
    return [("hold_snm", points, {"blocks": ("cell10t", "cell10t_colmate")}),
            ("half_select", points, {"blocks": ("cell10t_rowmate",)}),
            ("write_trip", points, {"blocks": ("cell10t", "cell10t_noassist")}),
            ("leakage", points, {"blocks": ("cell10t",)}),
            ("retention", points, {"blocks": ("cell10t",)}),
            ("assist_column", points, {}),
            ("read_divided", points, {}),
            ("read_access", points, {})]


def figures(points=POINTS, sizes=None, netlist="schematic") -> list[Figure]:
    ms = sweep.run_plan(plan(points), sizes=sizes, netlist=netlist)
    return [Figure(m.block, RENAME.get((m.block, m.figure), m.figure), m.corner, m.temp_c, m.value, m.unit,
                   netlist=m.netlist) for m in ms]


def layout_figures():
    """Layout rows and the sign-off record, or ([], None) while the generator is not written."""
    from latchmargin.layout import signoff
    build = signoff.generator(CELL)
    if build is None:
        return [], None
    s = signoff.signoff_cell(CELL, build, BUILD / "layout" / CELL)
    return signoff.cell_figures(s, "area_10t"), s


def extracted_figures(s) -> list[Figure]:
    """Write trip and hold SNM on the extracted cell (tt 27 C), beside the schematic."""
    if s is None or s.pex is None:
        return []
    ex = {CELL: str(s.pex)}
    ms = sweep.run_plan([("hold_snm", CI_POINTS, {"blocks": ("cell10t", "cell10t_colmate"), "extracted": ex}),
                         ("write_trip", CI_POINTS, {"blocks": ("cell10t", "cell10t_noassist"), "extracted": ex})],
                        netlist="extracted")
    return [Figure(m.block, RENAME.get((m.block, m.figure), m.figure), m.corner, m.temp_c, m.value, m.unit,
                   netlist=m.netlist) for m in ms]


def signed(figs, rows) -> list[Figure]:
    return [f for f in figs if f.figure in rows and (f.corner in rows[f.figure].corners or
            "layout" in rows[f.figure].corners) and f.temp_c in rows[f.figure].temps]


def run(points=POINTS, layout=True):
    """The benches at `points` and (layout=True) the layout sign-off and extracted re-simulation; rows to
    build/results/cell10t.csv, reports/cell10t.md. Returns (figures, layout figures, extracted, sign-off)."""
    rows = spec.load(SPEC_FILE)
    figs = figures(points)
    lay, s = layout_figures() if layout else ([], None)
    ext = extracted_figures(s)
    results.write(CELL, figs + lay + ext, rows)
    report(figs, lay, ext, s, rows, points)
    return figs, lay, ext, s


def works(figs) -> bool:
    """The functional figures (every column mate kept its data, reads and writes completed) say it works."""
    return bool(figs) and not any(results.functional_fails(f.figure, f.value) for f in figs)


def main(args=None) -> bool:
    rows = spec.load(SPEC_FILE)
    figs, lay, ext, s = run()
    ok = all(rows[f.figure].passes(f.value) for f in signed(figs + lay + ext, rows))
    return ok and works(figs) and s is not None and s.ok


def report(figs, lay, ext, s, rows, points=POINTS) -> None:
    by = defaultdict(dict)
    units = {}
    for f in figs:
        by[(f.block, f.figure)][(f.corner, f.temp_c)] = f.value
        units[(f.block, f.figure)] = f.unit
    order = [("cell10t", "hold_snm"), ("cell10t_colmate", "hold_snm"), ("cell10t_rowmate", "half_select_snm"),
             ("cell10t", "write_trip"), ("cell10t_noassist", "write_trip_noassist"),
             ("col10t", "colmate_retained"), ("col10t", "colmate_min_diff"), ("col10t", "vvdd_min"),
             ("col10t", "write_time_assist"), ("col10t_div", "read_access"), ("col16", "read_access"),
             ("col10t_div", "read1_ok"), ("col10t_div", "read1_rbl_droop"), ("col16", "read1_rbl_droop"),
             ("cell10t", "cell_leakage"), ("cell10t", "retention_voltage")]
    sz = cells.nominal()
    c, w = sz["cell10t"], sz["vvdd_switch"]
    L = ["# 10T cell: virtual-supply write assist, divided read bitlines (generated by `latchmargin cell10t`)", "",
         "Cell `latchmargin/cells/cell10t.spice.j2`: pu1 pu2 (pull-ups, sources on the column's virtual supply "
         "VVDD), pd1 pd2, cs1/acc1 and cs2/acc2 (cross-point write stacks: bitline-side gate WCOL, cell-side gate "
         "WWL), rd/ra (the 8T's decoupled read stack). Column switch `vvdd_switch.spice.j2` (transistor level): "
         "two driver inverters, header pfet, always-on keeper pfet, collapse path (diode pfet + enable nfet). "
         "Limits `spec/cell10t.yaml` (the brief's 8T figures); schematic, nominal (no mismatch), VDD 1.8 V.", "",
         "Blocks: `cell10t` written cell (assist with the write); `cell10t_noassist` the same without assist; "
         "`cell10t_colmate` a cell of the written column in another row, on the collapsed VVDD with WCOL on and "
         "WBLB driven low; `cell10t_rowmate` a cell of the written row in another column (WWL on, WCOL off); "
         "`col10t` a 16-row column written under assist (one row written Q 1->0, 15 mates of both data on "
         "the same VVDD); `col10t_div` 16-row read with 4 local bitlines of 4 rows merged by inverter + "
         "pull-down into a global bitline; `col16` the undivided 8T column (read_access bench) beside it.", "",
         "## Figures per corner (worst where a row applies in bold)", "",
         "| block | figure | limit | " + " | ".join(f"{a} {t:g}" for a, t in points) + " | result |",
         "|---|---|---|" + "---|" * len(points) + "---|"]
    for key in order:
        if key not in by:
            continue
        row = rows.get(key[1])
        vals, u = by[key], units[key]
        applies = [vals[p] for p in vals if row and p[0] in row.corners and p[1] in row.temps]
        if key == ("col16", "read_access"):   # the 8T comparison: reported, judged by twin_rf.yaml
            applies, row = [], None
        worst = (min if not row or row.sense == "min" else max)(applies) if applies else None
        cellv = []
        for p in points:
            v = vals.get(p)
            sv = "-" if v is None else (f"{v:g}" if u == "bool" else fmt(v, u))
            cellv.append(f"**{sv}**" if worst is not None and v == worst else sv)
        lim = f"{row.op} {fmt(row.limit, row.unit)}" if row else "info"
        res = ("PASS" if all(row.passes(v) for v in applies) else "FAIL") if applies else \
            ("PASS" if key[1] == "colmate_retained" and all(v == 1.0 for v in vals.values()) else
             "FAIL" if key[1] == "colmate_retained" else "info")
        L.append(f"| {key[0]} | {key[1]} | {lim} | " + " | ".join(cellv) + f" | {res} |")
    L += ["", "Rows apply at the corners their spec row names (leakage tt 27 C, read access ss 125 C); elsewhere "
          "the figure is information. `colmate_retained` = 1: every column mate ends with its data and the "
          "written row flipped; `colmate_min_diff`: the smallest |Q - QB| of any mate during the write.", "",
          "## Layout", ""]
    if s is None:
        L.append("- not signed off by this run of the step (`latchmargin layout` signs off the 10T's layout with "
                 "the other cells: reports/layout.md, build/results/layout.csv).")
    else:
        for f in lay:
            L.append(f"- {f.figure}: {f.value:g} {f.unit}".rstrip())
        L.append(f"- Magic: {s.magic.evidence}; KLayout: {s.klayout.evidence}; LVS: {s.lvs.line}")
        for f in ext:
            L.append(f"- extracted, {f.block} {f.figure} {f.corner} {f.temp_c:g} C: {fmt(f.value, f.unit)}")
    L += ["", "## Sizing (sizes.yaml cell10t, vvdd_switch)", "",
          f"- write stack: two minimum nfets in series (acc {c['acc']['w']}, csel {c['csel']['w']}) against pu "
          f"{c['pu']['w']}/{c['pu']['l']}: without assist the trip is lowest at fs 125 C; the assist (VVDD "
          "collapsed to one |Vtp| plus the keeper's overdrive, ~1.2-1.5 V) lifts it. The cell is sized to need "
          "its assist, so a dead assist fails the write-trip row (planted fault).",
          f"- switch: header {w['header']['w']}/{w['header']['l']}, keeper {w['keeper']['w']}/{w['keeper']['l']}, "
          f"level pfet {w['level']['w']}/{w['level']['l']}, collapse {w['collapse']['w']}/{w['collapse']['l']}: "
          "the keeper against the collapse path sets the level; the keeper also sources the written cell's "
          "pull-up during the flip.",
          "- the cross-point write keeps row mates (other columns) from a half-select: their stack node floats, "
          "so their half-select SNM equals the hold SNM.", ""]
    REPORTS.mkdir(exist_ok=True)
    (REPORTS / "cell10t.md").write_text("\n".join(L))
