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


def read_all(folder: Path = RESULTS) -> list[dict]:
    out = []
    for p in sorted(Path(folder).glob("*.csv")):
        with p.open() as fh:
            out.extend(csv.DictReader(fh))
    return out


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
    return [{**d, "block": d["block"] + SUPPLY_FREE[d["figure"]]} for d in read_all(RESULTS)
            if d["figure"] in SUPPLY_FREE and d["figure"] in rows and d["netlist"] in ("schematic", "layout")
            and d["samples"] in ("", "1") and (d["block"], d["figure"], d["corner"], float(d["temp_c"])) not in have]


def check(folder: Path | None = None, spec_rows: dict | None = None, complete: bool = False,
          out=print, spec_path: Path | None = None) -> bool:
    """Print every result row beside its limit; False on any FAIL or on a spec row never measured.

    complete=True also requires a measurement at every corner and temperature a row names.
    spec_path (e.g. spec/twin_rf_1v2.yaml): judge that supply's results folder against that file's limits
    (re-judged here, so a CSV can never carry a verdict from another table), each row beside the 1.8 V
    figure of the same block, corner and temperature."""
    low = spec_path is not None and bool(spec.tag(spec.vdd(spec_path)))
    rows = spec_rows or spec.load(spec_path or spec.SPEC_FILE)
    folder = folder or (folder_for(spec.vdd(spec_path)) if spec_path else RESULTS)
    data = read_all(folder)
    if low:   # area and retention do not depend on the nominal supply: the 1.8 V rows, marked as such
        data += borrowed_rows(rows, data)
    if spec_path:
        for d in data:
            v = float(d["value"]) if d["value"] not in ("", "nan") else math.nan
            d["pass"] = _row(Figure(d["block"], d["figure"], d["corner"], float(d["temp_c"]), v, d["unit"],
                                    netlist=d["netlist"]), rows)["pass"]
    nominal = {_key(d): d for d in read_all(RESULTS)} if low else {}
    ok = True
    out(f"{'block':<12} {'figure':<20} {'netlist':<10} {'corner':<6} {'temp':>5} {'N':>4}  "
        f"{'value':>12}  {'limit (brief)':<28} " + ("at 1.8 V      " if low else "") + "result")
    for d in data:
        r = rows.get(d["figure"])
        v = float(d["value"]) if d["value"] not in ("", "nan") else math.nan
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
