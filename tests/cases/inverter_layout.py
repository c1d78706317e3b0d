"""A tiny sky130A inverter painted by our own Magic Tcl, to test the sign-off tools before the real cells.

Faults are mutations of the generated box list (as the cell generators do), never separate files.
Coordinates in um; W/L match SCHEMATIC (nfet 0.42/0.15, pfet 0.84/0.15).
"""
from __future__ import annotations

import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from latchmargin import tech

NAME = "inv"

# name -> (layer, x1, y1, x2, y2)
BOXES = {
    "ndiff": ("ndiff", 0, 0, 0.75, 0.42),
    "nfet": ("nfet", 0.3, 0, 0.45, 0.42),
    "n_src_c": ("ndiffc", 0.06, 0.125, 0.23, 0.295),
    "n_drn_c": ("ndiffc", 0.52, 0.125, 0.69, 0.295),
    "nwell": ("nwell", -0.2, 1.1, 1.65, 2.9),
    "pdiff": ("pdiff", 0, 1.3, 0.75, 2.14),
    "pfet": ("pfet", 0.3, 1.3, 0.45, 2.14),
    "p_src_c": ("pdiffc", 0.06, 1.46, 0.23, 1.98),
    "p_drn_c": ("pdiffc", 0.52, 1.46, 0.69, 1.98),
    "gate_bot": ("poly", 0.3, -0.13, 0.45, 0),
    "gate_mid": ("poly", 0.3, 0.42, 0.45, 1.3),
    "gate_top": ("poly", 0.3, 2.14, 0.45, 2.27),
    "in_pad": ("poly", -0.53, 0.69, 0.45, 1.02),
    "in_c": ("polycont", -0.45, 0.77, -0.28, 0.94),
    "ptap": ("psubdiff", 1.05, 0, 1.45, 0.42),
    "ptap_c": ("psubdiffc", 1.16, 0.125, 1.33, 0.295),
    "ntap": ("nsubdiff", 1.05, 1.3, 1.45, 2.14),
    "ntap_c": ("nsubdiffc", 1.16, 1.63, 1.33, 1.8),
    "vss_rail": ("locali", -0.6, -0.6, 1.5, -0.35),
    "vss_src": ("locali", 0.06, -0.6, 0.23, 0.375),
    "vss_tap": ("locali", 1.16, -0.6, 1.33, 0.375),
    "vdd_rail": ("locali", -0.6, 2.5, 1.5, 2.75),
    "vdd_src": ("locali", 0.06, 1.38, 0.23, 2.75),
    "vdd_tap": ("locali", 1.16, 1.55, 1.33, 2.75),
    "out_li": ("locali", 0.52, 0.045, 0.69, 2.06),
    "in_li": ("locali", -0.45, 0.68, -0.28, 1.03),
}
# name -> (label box, class/use)
PORTS = {
    "A": ((-0.45, 0.8, -0.28, 0.9), "class input"),
    "Y": ((0.52, 1.6, 0.69, 1.8), "class output"),
    "VDD": ((-0.5, 2.55, -0.3, 2.7), "use power"),
    "VSS": ((-0.5, -0.55, -0.3, -0.4), "use ground"),
}

SCHEMATIC = f""".subckt inv A Y VDD VSS
Xn Y A VSS VSS {tech.NFET} w=0.42 l=0.15
Xp Y A VDD VDD {tech.PFET} w=0.84 l=0.15
.ends inv
"""
# schematics one step off the layout, each of which LVS must fail
SCHEMATICS = {
    "clean": SCHEMATIC,
    "nfet_w_one_step": SCHEMATIC.replace("w=0.42", "w=0.425"),           # one 0.005 um grid step wider
    "split_net": SCHEMATIC.replace("Xn Y A VSS VSS", "Xn Y A S VSS"),    # nfet source on a net of its own
    # A and Y swapped on both devices: the layout's A drives what the schematic calls Y
    "pins_swapped": SCHEMATIC.replace("Y A VSS VSS", "A Y VSS VSS").replace("Y A VDD VDD", "A Y VDD VDD"),
}


POLY_2 = 0.21   # poly.2: poly to poly spacing (um); the kit's manufacturing grid is 0.005 um
GATE_X2 = 0.45  # right edge of the gate poly


def stray_poly(gap: float):
    """A fault: a floating 0.15 x 0.6 um poly `gap` um right of the gate (no net changes: only poly.2 can
    see it)."""
    def plant(b):
        x = round(GATE_X2 + gap, 3)
        b["stray_poly"] = ("poly", x, 0.55, round(x + 0.15, 3), 1.15)
    return plant


def _no_well_tap(b):    # the n-well tap and its contact gone: the pfet body floats
    del b["ntap"], b["ntap_c"]


def _gate_open(b):      # gate poly cut above the input pad: the pfet gate is a floating net of its own
    b["gate_mid"] = ("poly", 0.3, 0.42, 0.45, 1.02)


def _missized(b):       # nfet drawn 0.55 wide instead of 0.42 (layout only)
    for k in ("ndiff", "nfet"):
        lay, x1, y1, x2, _ = b[k]
        b[k] = (lay, x1, y1, x2, 0.55)


def _short(b):          # li bridge from the input to the output
    b["bridge"] = ("locali", -0.45, 0.77, 0.69, 0.94)


def _open(b):           # output li cut between nfet and pfet drains
    b["out_li"] = ("locali", 0.52, 1.2, 0.69, 2.06)
    b["out_li_n"] = ("locali", 0.52, 0.045, 0.69, 0.6)


FAULTS = {"poly_spacing": stray_poly(0.15), "no_well_tap": _no_well_tap, "read_gate_open": _gate_open,
          "missized": _missized, "short": _short, "open": _open,
          # poly.2's edge: exactly at the limit (clean) and one grid step inside it (an error)
          "poly_at_limit": stray_poly(POLY_2), "poly_one_step_close": stray_poly(POLY_2 - 0.005)}


@dataclass
class Layout:   # same fields as latchmargin.layout's Layout
    name: str
    mag: Path
    gds: Path
    pitch_um: tuple
    pins: list = field(default_factory=list)


def tcl(fault: str | None = None) -> str:
    boxes = dict(BOXES)
    if fault:
        FAULTS[fault](boxes)
    lines = ["drc off", "snap internal", f"cellname rename (UNNAMED) {NAME}",
             "proc b {l x1 y1 x2 y2} { box ${x1}um ${y1}um ${x2}um ${y2}um; paint $l }"]
    lines += [f"b {lay} {x1} {y1} {x2} {y2}" for lay, x1, y1, x2, y2 in boxes.values()]
    for i, (pin, ((x1, y1, x2, y2), use)) in enumerate(PORTS.items(), 1):
        lines += [f"box {x1}um {y1}um {x2}um {y2}um", f"label {pin} c locali", f"port make {i}",
                  f"port {pin} {use}"]
    return "\n".join(lines) + "\n"


def build(out_dir, fault: str | None = None) -> Layout:
    out = Path(out_dir)
    out.mkdir(parents=True, exist_ok=True)
    script = out / f"{NAME}.tcl"
    script.write_text(tcl(fault) + f"select top cell\nsave {NAME}\ngds write {NAME}.gds\n"
                      'puts "LM_BUILT"\nquit -noprompt\n')
    p = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(tech.MAGICRC), script.name],
                       cwd=out, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (out / f"{NAME}.build.log").write_text(p.stdout + p.stderr)
    if "LM_BUILT" not in p.stdout:
        raise RuntimeError(f"inverter build failed; log {out / (NAME + '.build.log')}")
    return Layout(NAME, out / f"{NAME}.mag", out / f"{NAME}.gds", (2.25, 3.35), list(PORTS))


def schematic(out_dir, variant: str = "clean") -> Path:
    p = Path(out_dir) / (f"{NAME}_schematic.spice" if variant == "clean" else f"{NAME}_{variant}.spice")
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(SCHEMATICS[variant])
    return p
