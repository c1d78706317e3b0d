"""Results CSV (build/results/*.csv) and the check against the specification table."""
from __future__ import annotations

import csv
import math
from dataclasses import dataclass, asdict
from pathlib import Path

from latchmargin import BUILD, spec

RESULTS = BUILD / "results"


def folder_for(supply: float) -> Path:
    """build/results at the nominal 1.8 V; build/results_1v2 (etc.) for a low-supply mode."""
    return RESULTS if not spec.tag(supply) else BUILD / f"results{spec.tag(supply)}"
COLUMNS = ["block", "figure", "corner", "temp_c", "vdd", "netlist", "samples", "value", "unit", "limit",
           "brief_limit", "pass"]


@dataclass
class Figure:
    block: str
    figure: str
    corner: str
    temp_c: float
    value: float
    unit: str
    vdd: float = 1.8
    netlist: str = "schematic"
    samples: int = 1


@dataclass
class Measured:
    """One figure of one bench run, as a bench's reduce() returns it (sample None: no mismatch)."""
    block: str        # cell8t, twin_a, twin_b, col16, row8, ...
    figure: str       # a spec row name (hold_snm, write_trip, ...) or an informative name
    unit: str
    value: float
    sample: int | None = None
    corner: str = "tt"
    temp_c: float = 27
    netlist: str = "schematic"


# Functional figures, judged wherever they are measured (no spec row: the cell must work), by one rule for
# every step: a half-selected cell keeps its data (SNM > 0, strictly: 0 is the flip point), so does a transfer's
# source (source_margin > 0: its high node stayed above its low node throughout the copy; copy_hold_snm and
# copy_half_select_snm > 0: its butterfly during the copy has both lobes); a read, write or
# transfer did what it should (*_ok = 1); a transfer left its source unchanged (*_unchanged = 1); column
# mates kept their data (*_retained = 1); a planted fault was caught (*_caught = 1); a count of wrong bits
# or rule errors is zero (*_errors = 0). NaN (no figure) always fails.
FUNCTIONAL_MIN = {"half_select_snm": 0.0, "source_margin": 0.0, "copy_hold_snm": 0.0,
                  "copy_half_select_snm": 0.0}
FUNCTIONAL_ONE = ("_ok", "_unchanged", "_retained", "_caught")
FUNCTIONAL_ZERO = ("_errors",)


def functional_fails(figure: str, value: float) -> bool:
    """True when a functional figure says the circuit did not work (NaN included); False otherwise."""
    if figure in FUNCTIONAL_MIN:
        return not (value > FUNCTIONAL_MIN[figure])
    if figure.endswith(FUNCTIONAL_ONE):
        return value != 1
    if figure.endswith(FUNCTIONAL_ZERO):
        return value != 0
    return False


def fails(m, rows: dict, everywhere: bool = False) -> bool:
    """Does figure `m` (Measured or Figure) fail? Its spec row where the row applies (everywhere=True: at
    any corner, as a Monte Carlo sample is judged), else its functional check."""
    r = rows.get(m.figure)
    if r is not None and r.unit != "count":
        applies = everywhere or (m.corner in r.corners and m.temp_c in r.temps)
        return applies and not r.passes(m.value)
    return functional_fails(m.figure, m.value)


def _row(f: Figure, rows: dict) -> dict:
    d = asdict(f)
    r = rows.get(f.figure)
    applies = r is not None and (f.corner in r.corners or f.corner == "mc" or "layout" in r.corners) and \
        (f.temp_c in r.temps or f.corner in ("mc",) or "layout" in r.corners)
    if r is None:
        d.update(limit="", brief_limit="", **{"pass": "info"})
    else:
        ok = r.passes(f.value)
        # outside the corners a row names, the figure is reported against the limit but not signed off
        d.update(limit=r.limit, brief_limit=r.brief_limit,
                 **{"pass": ("PASS" if ok else "FAIL") if applies else ("info" if ok else "info-miss")})
    return d


def write(name: str, figures: list[Figure], spec_rows: dict | None = None, folder: Path | None = None) -> Path:
    """Write one bench's figures to build/results/<name>.csv (replacing that bench's previous rows)."""
    rows = spec_rows or spec.load()
    folder = Path(folder) if folder else RESULTS
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.csv"
    with path.open("w", newline="") as fh:
        w = csv.DictWriter(fh, COLUMNS)
        w.writeheader()
        for f in figures:
            w.writerow(_row(f, rows))
    return path


def read_all(folder: Path = RESULTS, stems=None, exclude=()) -> list[dict]:
    """Every row of the CSVs in `folder` (only `stems` if given, never those in `exclude`)."""
    out = []
    for p in sorted(Path(folder).glob("*.csv")):
        if (stems is not None and p.stem not in stems) or p.stem in exclude:
            continue
        with p.open() as fh:
            out.extend(csv.DictReader(fh))
    return out


# The next-release cells' steps write their own CSVs, judged by their own spec files only, with their blocks'
# rows in other CSVs (layout.csv holds the 10T's layout rows); the twin register file is judged on every other
# CSV, its own blocks only.
OWN_CSVS = {"cell10t.yaml": ("cell10t",), "cell6t_p3.yaml": ("cell6t_p3",)}
OWN_BLOCKS = {"cell10t.yaml": ("cell10t", "col10t"), "cell6t_p3.yaml": ("cell6t_p3",)}
OTHER_CELLS = tuple(b for v in OWN_BLOCKS.values() for b in v)
_OWN_STEMS = [s for v in OWN_CSVS.values() for s in v]


def value(d: dict) -> float:
    return float(d["value"]) if d["value"] not in ("", "nan") else math.nan


def judged(spec_path: Path | None = None, folder: Path | None = None,
           spec_rows: dict | None = None) -> tuple[dict, list[dict]]:
    """(rows, data): the rows of `spec_path` and the results they judge, each row's verdict re-judged here
    against those rows (a CSV never carries a verdict from another table or an older limit)."""
    path = Path(spec_path or spec.SPEC_FILE)
    rows = spec_rows or spec.load(path)
    supply = spec.vdd(path)
    folder = Path(folder) if folder else folder_for(supply)
    if path.name in OWN_CSVS:
        data = read_all(folder, stems=OWN_CSVS[path.name]) + [
            d for d in read_all(folder, exclude=_OWN_STEMS) if d["block"].startswith(OWN_BLOCKS[path.name])]
    else:
        data = [d for d in read_all(folder, exclude=_OWN_STEMS) if not d["block"].startswith(OTHER_CELLS)]
        if spec.tag(supply):   # area and retention do not depend on the nominal supply: the 1.8 V rows
            data += borrowed_rows(rows, data)
    for d in data:
        d["pass"] = _row(Figure(d["block"], d["figure"], d["corner"], float(d["temp_c"]), value(d), d["unit"],
                                netlist=d["netlist"]), rows)["pass"]
    return rows, data


def fmt(value: float, unit: str) -> str:
    if value != value:
        return "nan"
    scale = {"V": (1e3, "mV"), "s": (1e9, "ns"), "A": (1e12, "pA")}.get(unit)
    if scale:
        return f"{value * scale[0]:.4g} {scale[1]}"
    return f"{value:.4g} {unit}"


def _key(d: dict) -> tuple:
    return d["block"], d["figure"], d["corner"], float(d["temp_c"]), d["netlist"]


# Figures that do not depend on the nominal supply: a low-supply check takes them from the 1.8 V results
# (block marked) wherever its own folder has no row of that block and point. Area is a layout figure; the
# retention deck sweeps the supply itself (0.02..0.8 V) whatever the nominal VDD, and lowvdd runs it at
# the CI points to show it (tests/test_vdd_1v2.py holds those equal to the 1.8 V rows).
SUPPLY_FREE = {"area_8t": "@layout", "area_twin": "@layout", "retention_voltage": "@1v8"}


def borrowed_rows(rows: dict, data: list[dict]) -> list[dict]:
    """The 1.8 V rows of SUPPLY_FREE figures of spec `rows` that `data` (a low supply's rows) lacks:
    nominal only (a Monte Carlo row has its own plan), block marked with where it comes from."""
    have = {(d["block"], d["figure"], d["corner"], float(d["temp_c"])) for d in data}
    nominal = read_all(RESULTS, exclude=_OWN_STEMS)
    return [{**d, "block": d["block"] + SUPPLY_FREE[d["figure"]]} for d in nominal
            if not d["block"].startswith(OTHER_CELLS) and d["figure"] in SUPPLY_FREE and d["figure"] in rows
            and d["netlist"] in ("schematic", "layout") and d["samples"] in ("", "1")
            and (d["block"], d["figure"], d["corner"], float(d["temp_c"])) not in have]


def check(folder: Path | None = None, spec_rows: dict | None = None, complete: bool = False,
          out=print, spec_path: Path | None = None) -> bool:
    """Print every result row beside its limit; False on any FAIL or on a spec row never measured.

    complete=True also requires a measurement at every corner and temperature a row names.
    spec_path (default spec/twin_rf.yaml; e.g. spec/twin_rf_1v2.yaml): judge the results that file judges
    (results.judged, re-judged here against its limits); at a low supply each row is printed beside the
    1.8 V figure of the same block, corner and temperature."""
    low = spec_path is not None and bool(spec.tag(spec.vdd(spec_path)))
    rows, data = judged(spec_path, folder, spec_rows)
    nominal = {_key(d): d for d in read_all(RESULTS)} if low else {}
    ok = True
    out(f"{'block':<12} {'figure':<20} {'netlist':<10} {'corner':<6} {'temp':>5} {'N':>4}  "
        f"{'value':>12}  {'limit (brief)':<28} " + ("at 1.8 V      " if low else "") + "result")
    for d in data:
        r = rows.get(d["figure"])
        v = value(d)
        if r:
            brief = fmt(r.brief_limit, r.unit) + (f"; 1.8 V {fmt(r.brief_limit_1v8, r.unit)}"
                                                  if r.brief_limit_1v8 is not None else "")
            lim = f"{r.op} {fmt(r.limit, r.unit)} (brief {brief})"
        else:
            lim = "-"
        at18 = ""
        if low:
            n = nominal.get(_key(d))
            at18 = f"{fmt(float(n['value']), n['unit']) if n and n['value'] not in ('', 'nan') else '-':>12}  "
        out(f"{d['block']:<12} {d['figure']:<20} {d['netlist']:<10} {d['corner']:<6} "
            f"{float(d['temp_c']):>5g} {d['samples']:>4}  {fmt(v, d['unit']):>12}  {lim:<28} {at18}{d['pass']}")
        if d["pass"] == "FAIL":
            ok = False
    for name, r in rows.items():
        got = [d for d in data if d["figure"] == name and d["pass"] in ("PASS", "FAIL")]
        if not got:
            out(f"MISSING  {name}: no measurement at any of its corners "
                f"({'/'.join(r.corners)} x {'/'.join(map(str, r.temps))})  FAIL")
            ok = False
        elif complete:
            seen = {(d["corner"], float(d["temp_c"])) for d in got}
            for c in r.corners:
                for t in r.temps:
                    if c not in ("mc", "layout") and (c, float(t)) not in seen:
                        out(f"MISSING  {name} at {c} {t} C  FAIL")
                        ok = False
    out("check: " + ("PASS" if ok else "FAIL"))
    return ok
