"""The unmet list: every spec row this run does not meet and every item of the brief not proven built.

One list, printed by `python -m latchmargin unmet` at the end of every `make test` (pass or fail):
- every row of every spec file (spec/*.yaml but brief.yaml) that fails, or that this run never measured at a
  corner where it applies, with its worst value, limit, brief figure and corner;
- every planted fault of this run that its check did not catch;
- every item of spec/brief.yaml whose proofs (tests that passed in this run, rows met, figures measured,
  faults caught) do not all hold, and every item marked unbuilt.
Nothing else. It reads only this run's results (results.judged re-judges every row against the current spec
files) and this run's test outcomes (tests/conftest.py writes them). `unmet --strict` (make release) exits
non-zero while the list holds a line.
"""
from __future__ import annotations

import argparse
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import yaml

from latchmargin import BUILD, ROOT, results, spec

BRIEF = ROOT / "spec" / "brief.yaml"
SPEC_FILES = [ROOT / "spec" / n for n in ("twin_rf.yaml", "twin_rf_1v2.yaml", "cell10t.yaml", "cell6t_p3.yaml")]


def outcomes_path() -> Path:
    """Where tests/conftest.py writes this run's pytest outcomes (nodeid -> passed/failed/...)."""
    return BUILD / "results" / "pytest_outcomes.json"


@dataclass
class Line:
    kind: str       # "row", "fault", "brief"
    key: str        # twin_rf.yaml:area_8t, a fault's name, a brief item's id
    text: str

    def __str__(self) -> str:
        return f"{self.kind:<5} {self.key:<34} {self.text}"


def row_status(path: Path, folder: Path | None = None) -> dict[str, tuple[str, str]]:
    """{row: (verdict, detail)} of one spec file on this run's results: PASS, FAIL (worst failing value,
    its block and corner, how many points fail) or MISSING (no measurement where the row applies)."""
    rows, data = results.judged(path, folder)
    out = {}
    for name, r in rows.items():
        got = [d for d in data if d["figure"] == name and d["pass"] in ("PASS", "FAIL")]
        lim = f"limit {r.op} {results.fmt(r.limit, r.unit)}, brief {results.fmt(r.brief_limit, r.unit)}"
        if r.brief_limit_1v8 is not None:
            lim += f" (1.8 V brief {results.fmt(r.brief_limit_1v8, r.unit)})"
        if not got:
            out[name] = ("MISSING", f"MISSING: not measured in this run at {'/'.join(r.corners)} x "
                                    f"{'/'.join(map(str, r.temps))} C; {lim}")
            continue
        bad = [d for d in got if d["pass"] == "FAIL"]
        if not bad:
            out[name] = ("PASS", "")
            continue
        worst = -math.inf if r.sense == "min" else math.inf     # NaN (no figure) is the worst of all
        v = [(results.value(d) if results.value(d) == results.value(d) else worst, i) for i, d in enumerate(bad)]
        w = bad[(min(v) if r.sense == "min" else max(v))[1]]
        out[name] = ("FAIL", f"FAIL: {results.fmt(results.value(w), r.unit)} ({w['block']}, {w['netlist']}, "
                             f"{w['corner']} {float(w['temp_c']):g} C, N={w['samples'] or 1}); {lim}; "
                             f"{len(bad)} of {len(got)} points fail")
    return out


def fault_rows(folder: Path | None = None) -> list[dict]:
    """This run's planted-fault verdicts (faults.csv, written by `latchmargin faults`)."""
    return results.read_all(folder or results.RESULTS, stems=("faults",))


def read_brief(path: Path = BRIEF) -> dict:
    data = yaml.safe_load(Path(path).read_text())
    for key in data["known_misses"]:
        f, row = key.split(":")
        if row not in spec.load(ROOT / "spec" / f):
            raise ValueError(f"{path}: known miss {key}: {f} has no row {row}")
    return data


def _tests_ok(ids: list[str], outcomes: dict) -> str:
    """'' when every id (or prefix) ran and passed in this run, else why not."""
    for t in ids:
        hit = {k: v for k, v in outcomes.items() if k == t or k.startswith(t + "::") or k.startswith(t + "[")}
        if not hit:
            return f"test {t} did not run in this run"
        bad = [k for k, v in hit.items() if v != "passed"]
        if bad:
            return f"test {bad[0]} {hit[bad[0]]}"
    return ""


def _measured(names: list[str], data: list[dict]) -> str:
    for n in names:
        block, fig = n.split("/") if "/" in n else (None, n)
        if not any(d["figure"] == fig and (block is None or d["block"] == block) and results.value(d) == results.value(d)
                   and abs(results.value(d)) != math.inf for d in data):
            return f"{n} not measured in this run"
    return ""


def proof_gap(item: dict, status: dict, data: list[dict], faults: list[dict], outcomes: dict) -> str:
    """'' when every proof the item names holds in this run, else the first that does not."""
    if "unbuilt" in item:
        return "not built: " + item["unbuilt"]
    kinds = [k for k in ("tests", "rows", "measured", "faults") if k in item]
    if not kinds:
        return "names no proof"
    if "tests" in item and (gap := _tests_ok(item["tests"], outcomes)):
        return gap
    for ref in item.get("rows", []):
        f, row = ref.split(":")
        names = list(status[f]) if row == "*" else [row]
        for n in names:
            if n not in status[f]:
                return f"row {f}:{n} is not in spec/{f}"
            verdict, _ = status[f][n]
            if verdict != "PASS":
                return f"row {f}:{n} {verdict}"
    if "measured" in item and (gap := _measured(item["measured"], data)):
        return gap
    if "faults" in item:
        if not faults:
            return "no planted fault ran in this run"
        missed = [d["block"] for d in faults if results.value(d) != 1]
        if missed:
            return f"{len(missed)} of {len(faults)} planted faults not caught"
    return ""


def collect(folder: Path | None = None, outcomes: dict | None = None, brief_path: Path = BRIEF):
    """(lines, status, brief): the unmet list of this run, each spec file's row status, the brief."""
    brief = read_brief(brief_path)
    if outcomes is None:
        p = outcomes_path()
        outcomes = json.loads(p.read_text()) if p.exists() else {}
    status = {p.name: row_status(p, folder if spec.vdd(p) == spec.NOMINAL_VDD else None) for p in SPEC_FILES}
    lines = []
    for f, rows in status.items():
        for name, (verdict, detail) in rows.items():
            if verdict != "PASS":
                known = brief["known_misses"].get(f"{f}:{name}")
                lines.append(Line("row", f"{f}:{name}", detail + (f" [known: {known}]" if known else "")))
    faults = fault_rows(folder)
    for d in faults:
        if results.value(d) != 1:
            lines.append(Line("fault", d["block"], "NOT CAUGHT by its check"))
    data = results.read_all(folder or results.RESULTS)     # `measured:` names its block where it matters
    for key, item in brief["items"].items():
        gap = proof_gap(item, status, data, faults, outcomes)
        if gap:
            lines.append(Line("brief", key, f"{item['text']}: {gap}"))
    return lines, status, brief


def unexpected(status: dict, brief: dict) -> list[str]:
    """Rows that fail or are missing and are not known misses, and known misses that now pass: either
    fails CI (the known list must stay true)."""
    out = []
    for f, rows in status.items():
        for name, (verdict, detail) in rows.items():
            known = f"{f}:{name}" in brief["known_misses"]
            if verdict != "PASS" and not known:
                out.append(f"{f}:{name} {detail} (not a known miss in spec/brief.yaml)")
            if verdict == "PASS" and known:
                out.append(f"{f}:{name} now passes: delete it from known_misses in spec/brief.yaml")
    return out


def main(argv=None) -> int:
    p = argparse.ArgumentParser(prog="latchmargin unmet", description=__doc__.split("\n\n")[0])
    p.add_argument("--strict", action="store_true", help="exit 1 while the list holds a line (make release)")
    p.add_argument("--results", default="", help="results folder (default: this build's results)")
    a = p.parse_args(argv)
    lines, status, brief = collect(Path(a.results) if a.results else None)
    print(f"== unmet list: {len(lines)} line(s) (rows not met, faults not caught, brief items not built; "
          f"results {results.RESULTS}, spec/brief.yaml) ==")
    for ln in lines:
        print(str(ln))
    if not lines:
        print("(empty: every spec row met and every brief item built)")
    bad = unexpected(status, brief)
    for b in bad:
        print(f"NOT A KNOWN MISS: {b}")
    print(f"== end of unmet list ({len(lines)}) ==")
    sys.stdout.flush()
    return 1 if a.strict and lines else 0
