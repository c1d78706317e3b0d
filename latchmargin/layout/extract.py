"""Parasitic extraction of a cell: C (with coupling) or R+C, as a SPICE subckt the benches `.include`.

The subckt keeps the schematic's name and pin order (benches instantiate it positionally), so
netlist="extracted" only swaps the file. Output under the layout's build folder.
"""
from __future__ import annotations

import re
import subprocess
from pathlib import Path

from latchmargin import runner, tech
from latchmargin.layout.drc import ToolError, magic

_C = """extract do capacitance
extract do coupling
extract do adjust
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -p {d} -o {out}
"""
# extresist adds the resistance of long wires on top of C; it works from .sim/.nodes files (ext2sim)
_RC = """extract do capacitance
extract do coupling
extract do adjust
extract do resistance
extract all
ext2sim labels on
ext2sim -p {d}
extresist tolerance 10
{include}extresist all
ext2spice lvs
ext2spice cthresh 0
ext2spice extresist on
ext2spice -p {d} -o {out}
"""


def subckt_pins(spice_text: str, name: str) -> list[str]:
    """Pins of `.subckt name ...` (continuation lines joined)."""
    text = re.sub(r"\n\+", " ", spice_text)
    m = re.search(rf"^\.subckt\s+{re.escape(name)}\s+([^\n]*)$", text, re.M | re.I)
    if not m:
        raise ToolError(f"no .subckt {name} in netlist")
    return [p for p in m.group(1).split() if "=" not in p]


def extract(layout, mode: str = "c", pins: list[str] | None = None, workdir: Path | None = None,
            rc_nets: list[str] | None = None) -> Path:
    """Extract layout (mode "c" or "rc") -> <build>/<name>_pex_<mode>.spice with subckt <name>.

    pins: the schematic's pin order; the extracted header is re-ordered to it (same set required).
    rc_nets: in mode "rc", the nets that get wire resistance (`extresist include`, one per net: Magic
    caps a command at 2048 characters); every other net keeps C only. None: every net."""
    if mode not in ("c", "rc"):
        raise ValueError(f"mode must be 'c' or 'rc', not {mode!r}")
    workdir = Path(workdir or Path(layout.mag).parent / f"pex_{mode}").resolve()
    mag = Path(layout.mag).resolve()
    out = workdir / f"{layout.name}_pex_{mode}.spice"
    out.unlink(missing_ok=True)
    # .ext/.sim files go to the work folder, not beside the .mag
    script = (f"path search [concat {mag.parent} [path search]]\nload {mag.stem}\nselect top cell\n"
              f"extract path {workdir}\n" + (_C if mode == "c" else _RC).format(
                  d=workdir, out=out, include="".join(f"extresist include {n}\n" for n in rc_nets or ())))
    magic(script, workdir, f"extract_{mode}")
    if not out.exists():
        raise ToolError(f"magic wrote no {mode} netlist; log {workdir / f'extract_{mode}.log'}")
    text = out.read_text()
    got = subckt_pins(text, layout.name)
    if pins is not None:
        if sorted(got) != sorted(pins):
            raise ToolError(f"extracted pins {got} differ from schematic pins {pins}; {out}")
        text = re.sub(rf"^\.subckt\s+{re.escape(layout.name)}\s+[^\n]*(\n\+[^\n]*)*",
                      f".subckt {layout.name} {' '.join(pins)}", text, count=1, flags=re.M | re.I)
        out.write_text(text)
    return out


def devices(spice_text: str) -> dict:
    """Model name -> count of the X lines in an extracted netlist."""
    count: dict = {}
    for line in spice_text.splitlines():
        if line[:1] in ("X", "x"):
            model = next((w for w in line.split()[1:] if w.startswith("sky130_")), "?")
            count[model] = count.get(model, 0) + 1
    return count


def simulate(path: Path, cell: str, pins: list[str], vdd: float = 1.8, corner: str = "tt",
             high: tuple = (), spiceinit: str = "", nodeset: dict | None = None) -> float:
    """Prove an extracted netlist simulates with the sky130 combined library: a DC operating point with
    VDD and the pins in `high` at vdd, every other pin at 0 V; returns the supply current (A). Raises on any ngspice failure
    or on a device that is not nfet_01v8 / pfet_01v8. nodeset: {internal node of the cell: volts}, a starting
    guess for the op (.nodeset), not a constraint."""
    path = Path(path).resolve()
    models = devices(path.read_text())
    other = set(models) - {tech.NFET, tech.PFET}
    if other or not models:
        raise ToolError(f"{path}: devices {models}: only {tech.NFET}/{tech.PFET} allowed, at least one")
    lines = [f"* extracted {cell} smoke test", f".lib {tech.MODEL_LIB} {corner}", f".include {path}",
             f"X1 {' '.join(pins)} {cell}"]
    for p in pins:
        lines.append(f"V_{p} {p} 0 {vdd if p.upper() == 'VDD' or p in high else 0}")
    lines += [f".nodeset v(X1.{n})={v:g}" for n, v in (nodeset or {}).items()]
    lines += [".control", "op", 'echo "LM idd=$&i(V_VDD)"', ".endc", ".end"]
    deck = path.with_name(path.stem + "_op.spice")
    deck.write_text("\n".join(lines) + "\n")
    # its own .spiceinit (one thread, plus `spiceinit`): ngspice would otherwise read ~/.spiceinit
    (deck.parent / ".spiceinit").write_text(runner.SPICEINIT + spiceinit)
    p = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True,
                       stdin=subprocess.DEVNULL)
    text = p.stdout + "\n" + p.stderr
    log = deck.with_suffix(".log")
    log.write_text(text)
    m = re.search(r"^LM idd=(\S+)\s*$", text, re.M)
    bad = runner._fatal_re.search(text)
    if p.returncode != 0 or bad or not m:
        raise ToolError(f"extracted {cell} does not simulate ({bad.group(0) if bad else p.returncode}); log {log}")
    return -float(m.group(1))
