"""LVS: Magic extraction of the layout against the cell template's netlist, compared by netgen.

netgen's exit code and its "Circuits match uniquely." say nothing about W/L (../shared/notes/TOOLCHAIN.md),
so the verdict is built from the -json output and the report: any bad net, bad element or property
difference, any device/net count or pin list difference, "Property errors were found", no unique match
after the last "Final result:", or a -json output lacking what netgen always writes (incomplete) fails.
"""
from __future__ import annotations

import json
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from latchmargin import cells, runner, tech
from latchmargin.layout.drc import ToolError, magic


@dataclass
class LvsResult:
    ok: bool
    evidence: list = field(default_factory=list)   # the lines that decided
    report: str = ""

    @property
    def line(self) -> str:
        return "; ".join(self.evidence)


def schematic(cell: str, out_dir: Path, sizes: dict | None = None) -> Path:
    """Render the cell template (cell8t / twin6_cell ...) alone, bodies tied as the template ties them."""
    env = runner._env
    text = env.get_template(f"{cell}.spice.j2").render(nfet=tech.NFET, pfet=tech.PFET,
                                                       sizes=sizes or cells.nominal())
    out_dir.mkdir(parents=True, exist_ok=True)
    path = out_dir / f"{cell}_schematic.spice"
    path.write_text(text)
    return path


def extract_lvs(layout, workdir: Path) -> Path:
    """Magic extraction for LVS (no parasitics) -> <workdir>/<name>.spice."""
    workdir = Path(workdir).resolve()
    mag = Path(layout.mag).resolve()
    out = workdir / f"{layout.name}.spice"
    out.unlink(missing_ok=True)
    magic(f"path search [concat {mag.parent} [path search]]\nload {mag.stem}\nselect top cell\n"
          f"extract path {workdir}\nextract all\next2spice lvs\n"
          f"ext2spice -p {workdir} -o {out}\n", workdir, "extract_lvs")
    if not out.exists():
        raise ToolError(f"magic wrote no LVS netlist; log {workdir / 'extract_lvs.log'}")
    return out


def compare(layout_spice: Path, cell_l: str, schematic_spice: Path, cell_s: str, workdir: Path) -> LvsResult:
    report = workdir / f"{cell_l}_lvs.txt"
    jpath = report.with_suffix(".json")
    for p in (report, jpath):
        p.unlink(missing_ok=True)
    cmd = ["netgen", "-batch", "lvs", f"{layout_spice} {cell_l}", f"{schematic_spice} {cell_s}",
           str(tech.NETGEN_SETUP), str(report), "-json"]
    p = subprocess.run(cmd, cwd=workdir, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (workdir / "netgen.log").write_text(p.stdout + "\n" + p.stderr)
    if not report.exists() or not jpath.exists():
        raise ToolError(f"netgen wrote no report/json; log {workdir / 'netgen.log'}")
    return verdict(report.read_text(), json.loads(jpath.read_text()), str(report))


def _canon(v):
    return sorted(map(json.dumps, v)) if isinstance(v, list) else v


# Keys netgen -json writes for every compared circuit (an entry with a "name"), clean or not; "properties"
# only when there are property errors. The nameless entries hold only the device classes' pin lists.
PAIRS = ("devices", "nets", "pins")
LISTS = ("badnets", "badelements")


def _pair(v) -> bool:
    return isinstance(v, list) and len(v) == 2


def incomplete(data) -> list[str]:
    """What the -json output lacks that netgen always writes: a missing key would let its check pass."""
    entries = data if isinstance(data, list) else [data]
    if not all(isinstance(c, dict) for c in entries):
        return ["netgen json holds an entry that is not an object"]
    circuits = [c for c in entries if "name" in c]
    if not circuits:
        return ["netgen json names no compared circuit"]
    bad = []
    for c in circuits:
        name = c["name"][0] if isinstance(c["name"], list) else c["name"]
        bad += [f"{name}: json '{k}' missing or not a (layout, schematic) pair" for k in PAIRS
                if not _pair(c.get(k))]
        bad += [f"{name}: json '{k}' missing" for k in LISTS if not isinstance(c.get(k), list)]
    return bad


def verdict(text: str, data, report: str = "") -> LvsResult:
    bad = incomplete(data)
    for c in data if isinstance(data, list) else [data]:
        if not isinstance(c, dict):
            continue   # already named by incomplete()
        name = c.get("name", "?")
        if isinstance(name, list):
            name = name[0]
        for key in LISTS:
            if c.get(key):
                bad.append(f"{name}: {len(c[key])} {key}")
        for prop in c.get("properties") or []:
            bad.append(f"{name}: property error {json.dumps(prop, separators=(',', ':'))}")
        for key in ("devices", "nets"):
            v = c.get(key)
            if _pair(v) and _canon(v[0]) != _canon(v[1]):
                bad.append(f"{name}: {key} {v[0]} (layout) vs {v[1]} (schematic)")
        pins = c.get("pins")
        if _pair(pins) and sorted(map(str, pins[0])) != sorted(map(str, pins[1])):
            bad.append(f"{name}: pins differ {pins[0]} vs {pins[1]}")
    if "Property errors were found" in text:
        bad.append("Property errors were found")
    last = text.rfind("Final result:")
    tail = text[last:] if last >= 0 else ""
    final = tail.splitlines()[0].strip() if tail else "no 'Final result:' in the report"
    if "Circuits match uniquely." not in tail:
        bad.append(final)
    return LvsResult(not bad, bad or [f"{final} No net, element, property, count or pin differences."], report)


def lvs(layout, schematic_spice: Path, cell: str, workdir: Path | None = None) -> LvsResult:
    workdir = Path(workdir or Path(layout.mag).parent / "lvs").resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    extracted = extract_lvs(layout, workdir)
    return compare(extracted, layout.name, Path(schematic_spice).resolve(), cell, workdir)
