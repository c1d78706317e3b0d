"""DRC of a layout with two independent tools: Magic drc(full) and KLayout's sky130A_mr.drc.

Both results are counted from what the tool listed, never from its exit code (../shared/notes/TOOLCHAIN.md):
Magic's default drc(fast) skips the latch-up and well-tap rules, so the style is forced and confirmed from
the log; KLayout's deck checks nothing unless feol/beol are on, so a run where no rule category ran fails.
"""
from __future__ import annotations

import math
import re
import subprocess
import xml.etree.ElementTree as ET
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from latchmargin import tech

DONE = "LM_MAGIC_DONE"


class ToolError(RuntimeError):
    pass


def magic(script: str, workdir: Path, name: str) -> str:
    """Run a Magic Tcl script in batch (sky130A rc file) in workdir; return its log text.

    The script must end by printing DONE: a Tcl error part way stops Magic without it."""
    workdir.mkdir(parents=True, exist_ok=True)
    tcl = workdir / f"{name}.tcl"
    tcl.write_text(script + f'\nputs "{DONE}"\nquit -noprompt\n')
    p = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(tech.MAGICRC), tcl.name],
                       cwd=workdir, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    text = p.stdout + "\n" + p.stderr
    log = workdir / f"{name}.log"
    log.write_text(text)
    if DONE not in text:
        raise ToolError(f"magic script {tcl} did not finish; log {log}")
    return text


def load_flat(layout) -> str:
    """Tcl that loads the layout's cell and flattens it (so errors between subcells of a tiling count)."""
    mag = Path(layout.mag).resolve()
    return (f"path search [concat {mag.parent} [path search]]\n"
            f"load {mag.stem}\nselect top cell\nexpand\n"
            f"flatten {mag.stem}_flat\nload {mag.stem}_flat\nselect top cell\n")


@dataclass
class DrcResult:
    tool: str
    errors: dict = field(default_factory=dict)   # rule -> number of error boxes
    categories_run: int = 0                      # rule categories (KLayout) / rules in the style (Magic)
    log: str = ""

    @property
    def total(self) -> int:
        return sum(self.errors.values())

    @property
    def ok(self) -> bool:
        return self.categories_run > 0 and self.total == 0

    @property
    def evidence(self) -> str:
        if self.categories_run == 0:
            return f"{self.tool}: 0 rule categories ran (nothing was checked); log {self.log}"
        rules = ", ".join(f"{r} x{n}" for r, n in sorted(self.errors.items())) or "none"
        ran = f"; {self.categories_run} rule categories ran" if self.tool.startswith("klayout") else ""
        return f"{self.tool}: {self.total} errors ({rules}){ran}"


_rule_re = re.compile(r"\(([^()]+)\)\s*$")


def magic_drc(layout, workdir: Path | None = None) -> DrcResult:
    workdir = Path(workdir or Path(layout.mag).parent / "drc").resolve()
    script = load_flat(layout) + """
drc style drc(full)
drc euclidean on
drc check
drc catchup
foreach {why boxes} [drc listall why] { puts "LM_DRC [llength $boxes] $why" }
"""
    text = magic(script, workdir, "magic_drc")
    return parse_magic_drc(text, str(workdir / "magic_drc.log"))


def parse_magic_drc(text: str, log: str = "") -> DrcResult:
    """Magic's log of magic_drc's script -> DrcResult: the `LM_DRC <boxes> <why> (<rule>)` lines summed per
    rule. A log without the drc(full) style line raises: drc(fast) would pass a missing tap."""
    if 'DRC style is now "drc(full)"' not in text:
        raise ToolError(f"magic did not switch to drc(full); log {log}")
    errors: Counter = Counter()
    for line in text.splitlines():
        if line.startswith("LM_DRC "):
            n, why = line[7:].split(" ", 1)
            m = _rule_re.search(why)
            errors[m.group(1) if m else why.strip()] += int(n)
    # Magic runs the whole style; there is no per-rule list, so "ran" means the style loaded and checked.
    return DrcResult("magic drc(full)", dict(errors), categories_run=1, log=log)


def klayout_drc(layout, workdir: Path | None = None, feol: bool = True, beol: bool = True) -> DrcResult:
    """KLayout sky130A_mr.drc on the layout's GDS; feol/beol False only to prove a no-check run fails."""
    workdir = Path(workdir or Path(layout.gds).parent / "drc").resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    report = workdir / f"{layout.name}_klayout.lyrdb"
    report.unlink(missing_ok=True)
    cmd = ["klayout", "-b", "-r", str(tech.KLAYOUT_DRC), "-rd", f"input={Path(layout.gds).resolve()}",
           "-rd", f"report={report}", "-rd", f"feol={int(feol)}", "-rd", f"beol={int(beol)}",
           "-rd", "offgrid=1", "-rd", "thr=2", "-rd", f"topcell={layout.name}"]
    p = subprocess.run(cmd, cwd=workdir, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    log = workdir / f"{layout.name}_klayout.log"
    log.write_text(p.stdout + "\n" + p.stderr)
    if p.returncode != 0 or not report.exists():
        raise ToolError(f"klayout DRC failed (exit {p.returncode}); log {log}")
    categories, errors = parse_lyrdb(report)
    return DrcResult("klayout sky130A_mr", errors, categories_run=categories, log=str(log))


def parse_lyrdb(path: Path) -> tuple[int, dict]:
    """(number of design-rule categories that ran, {category: items}).

    The off-grid and angle checks run even with feol/beol off, so they do not count as rules that ran."""
    root = ET.parse(path).getroot()
    names = [c.findtext("name").strip("'") for c in root.iter("category") if c.find("name") is not None]
    names = [n for n in names if not n.endswith(("_OFFGRID", "_angle"))]
    errors: Counter = Counter()
    for item in root.iterfind("./items/item"):
        errors[(item.findtext("category") or "?").strip("'")] += 1
    return len(names), dict(errors)


def error_count(r: DrcResult | None) -> float:
    """The errors a sign-off row records: NaN when nothing was checked (no result, or no rule category ran),
    so a run that checked nothing never reads as 0 errors."""
    return float(r.total) if r is not None and r.categories_run > 0 else math.nan
