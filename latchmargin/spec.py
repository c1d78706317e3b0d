"""The specification table: one place for every limit (spec/twin_rf.yaml)."""
from dataclasses import dataclass
from pathlib import Path

import yaml

from latchmargin import ROOT

SPEC_FILE = ROOT / "spec" / "twin_rf.yaml"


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
        rows[name] = Row(name, r["description"], r["sense"], float(r["limit"]), float(r["brief_limit"]),
                         r["unit"], tuple(r["corners"]), tuple(r["temps"]), r.get("revised_because", ""))
    return rows


def vdd(path: Path = SPEC_FILE) -> float:
    return float(yaml.safe_load(Path(path).read_text())["vdd"])
