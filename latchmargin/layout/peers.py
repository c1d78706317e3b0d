"""Area peers of our cells, read at run time from the PDK's own LEF files (SIZE x BY y); nothing copied.

The sky130_fd_bd_sram bitcells are drawn to foundry SRAM rules (tighter than the logic rules we use);
the sky130_fd_sc_hd latch and flip-flop are logic-rule storage, the fair neighbour of our cells.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from latchmargin import tech

# macro -> (bits it stores, what it is)
PEERS = {
    "sky130_fd_bd_sram__openram_dp_cell": (1, "OpenRAM 8T dual-port bitcell (SRAM rules)"),
    "sky130_fd_bd_sram__sram_dp_cell": (1, "foundry dual-port bitcell (SRAM rules)"),
    "sky130_fd_sc_hd__dlxtp_1": (1, "standard-cell latch (logic rules)"),
    "sky130_fd_sc_hd__dfxtp_1": (1, "standard-cell flip-flop (logic rules)"),
}


@dataclass
class Peer:
    macro: str
    what: str
    x_um: float
    y_um: float
    bits: int
    lef: Path

    @property
    def area_per_bit(self) -> float:
        return self.x_um * self.y_um / self.bits


def _lef_files(macro: str) -> list[Path]:
    lib = macro.split("__")[0]
    roots = [tech.PDK_DIR / "libs.ref" / lib, tech.PDK_ROOT / lib]   # the SRAM library may sit beside
    found = []
    for r in roots:
        if r.is_dir():
            found += sorted(r.rglob(f"{macro}*.lef")) + sorted(r.rglob(f"{lib}.lef"))
    return found


def lef_size(macro: str) -> tuple[float, float, Path]:
    pat = re.compile(rf"^MACRO\s+{re.escape(macro)}\s*$(.*?)^END\s+{re.escape(macro)}\s*$", re.M | re.S)
    for lef in _lef_files(macro):
        m = pat.search(lef.read_text(errors="replace"))
        if m:
            s = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", m.group(1), re.M)
            if s:
                return float(s.group(1)), float(s.group(2)), lef
    raise FileNotFoundError(f"no LEF with a SIZE for {macro} under {tech.PDK_ROOT}")


def peers() -> list[Peer]:
    out = []
    for macro, (bits, what) in PEERS.items():
        x, y, lef = lef_size(macro)
        out.append(Peer(macro, what, x, y, bits, lef))
    return out
