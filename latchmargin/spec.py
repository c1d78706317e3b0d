"""The specification table: one place for every limit (spec/twin_rf.yaml)."""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import yaml

from latchmargin import ROOT

SPEC_FILE = ROOT / "spec" / "twin_rf.yaml"
SPEC_1V2 = ROOT / "spec" / "twin_rf_1v2.yaml"     # the 1.2 V low-supply mode (issue 10)
NOMINAL_VDD = 1.8


@dataclass(frozen=True)
class Row:
    name: str
    description: str
    sense: str          # "min": value >= limit passes; "max": value <= limit passes
    limit: float
    brief_limit: float
    unit: str
    corners: tuple
    temps: tuple
    revised_because: str
    brief_limit_1v8: float | None = None    # low-supply spec files: the 1.8 V brief figure, printed beside

    def passes(self, value: float) -> bool:
        if value != value:  # NaN: no figure is never a pass
            return False
        return value >= self.limit if self.sense == "min" else value <= self.limit

    @property
    def op(self) -> str:
        return ">=" if self.sense == "min" else "<="


def load(path: Path = SPEC_FILE) -> dict[str, Row]:
    data = yaml.safe_load(Path(path).read_text())
    rows = {}
    for name, r in data["rows"].items():
        if r["sense"] not in ("min", "max"):   # anything else would silently be judged as a max row
            raise ValueError(f"{path}: row {name}: sense {r['sense']!r} is neither min nor max")
        rows[name] = Row(name, r["description"], r["sense"], float(r["limit"]), float(r["brief_limit"]),
                         r["unit"], tuple(r["corners"]), tuple(r["temps"]), r.get("revised_because", ""),
                         float(r["brief_limit_1v8"]) if "brief_limit_1v8" in r else None)
    return rows


def vdd(path: Path = SPEC_FILE) -> float:
    return float(yaml.safe_load(Path(path).read_text())["vdd"])


def path_for(supply: float) -> Path:
    """The spec file whose `vdd` is `supply` (spec/twin_rf*.yaml); an unknown supply is an error."""
    for p in sorted(SPEC_FILE.parent.glob("twin_rf*.yaml")):
        if abs(vdd(p) - supply) < 1e-9:
            return p
    raise ValueError(f"no spec file in {SPEC_FILE.parent} has vdd {supply} V")


def tag(supply: float) -> str:
    """'' at the nominal 1.8 V, else e.g. '_1v2': suffix of result folders, report and run names."""
    return "" if abs(supply - NOMINAL_VDD) < 1e-9 else "_" + f"{supply:g}".replace(".", "v")
