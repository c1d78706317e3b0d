"""Transient benches (issue 4): read access on 16 rows, twin transfer A->B and B->A, write on 16 rows.

This module holds what the three benches share (driver sizing by logical effort, the wire model) and
`main`, which runs them at the sign-off corners, writes build/results/tran.csv, waveform PNGs and
reports/tran.md.
"""
from __future__ import annotations

import math

from latchmargin import wires

# Gate capacitance per um of width at L = 0.15 um (oxide ~4.1 nm: ~8.4 fF/um2 x 0.15 um, plus overlap
# and fringe). A sizing estimate for logical effort only; the simulation uses the models' own charges.
GATE_C_PER_UM = 1.5e-15
WN_MIN = 0.42          # minimum nfet width of a driver's first stage
P_RATIO = 2.0          # pfet/nfet width in the drivers (roughly equal rise and fall)
STAGE_EFFORT = 4.0     # target effort per stage


def inverter(wn: float, p_ratio: float = P_RATIO) -> dict:
    return {"wn": round(wn, 2), "wp": round(p_ratio * wn, 2)}


def inverter_cin(s: dict) -> float:
    return (s["wn"] + s["wp"]) * GATE_C_PER_UM


def le_chain(c_load: float, wn_in: float = WN_MIN) -> list[dict]:
    """Non-inverting inverter chain from a minimum inverter to c_load (F): an even number of stages
    nearest log4(path effort), each stage `f = F**(1/N)` larger than the one before."""
    first = inverter(wn_in)
    effort = max(c_load / inverter_cin(first), 1.0)
    n = max(2, 2 * round(math.log(effort, STAGE_EFFORT) / 2))
    f = effort ** (1.0 / n)
    return [inverter(wn_in * f ** i) for i in range(n)]


def wire(layer: str, length_um: float, segments: int) -> dict:
    """A wire of `length_um` on `layer` (minimum width) cut into `segments` RC pi-segments."""
    r, c = wires.rc_per_um(layer)
    return {"layer": layer, "length_um": length_um, "n": segments,
            "r_seg": r * length_um / segments, "c_seg": c * length_um / segments,
            "c_total": c * length_um}


def cell_netlist_params(netlist: str, extracted: str | None) -> dict:
    """Schematic cell template, or the `.include` of an extracted subckt of the same name and pins."""
    if netlist == "extracted" and not extracted:
        raise ValueError("netlist='extracted' needs extracted=<path of the extracted cell subckt>")
    return {"netlist": netlist, "extracted": str(extracted) if extracted else ""}
