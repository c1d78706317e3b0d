"""Results CSV (build/results/*.csv) and the check against the specification table."""
from __future__ import annotations

import csv
import math
from dataclasses import dataclass, asdict
from pathlib import Path

from latchmargin import BUILD, spec

RESULTS = BUILD / "results"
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


def write(name: str, figures: list[Figure], spec_rows: dict | None = None) -> Path:
    """Write one bench's figures to build/results/<name>.csv (replacing that bench's previous rows)."""
    rows = spec_rows or spec.load()
    RESULTS.mkdir(parents=True, exist_ok=True)
    path = RESULTS / f"{name}.csv"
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


def check(folder: Path = RESULTS, spec_rows: dict | None = None, complete: bool = False,
          out=print) -> bool:
    """Print every result row beside its limit; False on any FAIL or on a spec row never measured.

    complete=True also requires a measurement at every corner and temperature a row names."""
    rows = spec_rows or spec.load()
    data = read_all(folder)
    ok = True
    out(f"{'block':<12} {'figure':<20} {'netlist':<10} {'corner':<6} {'temp':>5} {'N':>4}  "
        f"{'value':>12}  {'limit (brief)':<28} result")
    for d in data:
        r = rows.get(d["figure"])
        v = float(d["value"]) if d["value"] not in ("", "nan") else math.nan
        if r:
            lim = f"{r.op} {fmt(r.limit, r.unit)} (brief {fmt(r.brief_limit, r.unit)})"
        else:
            lim = "-"
        out(f"{d['block']:<12} {d['figure']:<20} {d['netlist']:<10} {d['corner']:<6} "
            f"{float(d['temp_c']):>5g} {d['samples']:>4}  {fmt(v, d['unit']):>12}  {lim:<28} {d['pass']}")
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
