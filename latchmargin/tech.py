"""Technology: where sky130A lives and which tools we need. Fails at once, naming what is missing."""
import os
import shutil
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
PDK = os.environ.get("PDK", "sky130A")
PDK_DIR = PDK_ROOT / PDK
MODEL_LIB = PDK_DIR / "libs.tech" / "combined" / "sky130.lib.spice"
MAGICRC = PDK_DIR / "libs.tech" / "magic" / f"{PDK}.magicrc"
NETGEN_SETUP = PDK_DIR / "libs.tech" / "netgen" / f"{PDK}_setup.tcl"
KLAYOUT_DRC = PDK_DIR / "libs.tech" / "klayout" / "drc" / f"{PDK}_mr.drc"

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"

CORNERS = ["tt", "ss", "ff", "sf", "fs"]
TEMPS = [-40, 27, 125]


class ToolMissing(RuntimeError):
    pass


def require(*tools: str) -> None:
    """Raise naming every missing tool (and the PDK if absent)."""
    missing = [t for t in tools if shutil.which(t) is None]
    if missing:
        raise ToolMissing(f"required tool(s) not on PATH: {', '.join(missing)}")
    if not MODEL_LIB.exists():
        raise ToolMissing(f"sky130A model library not found: {MODEL_LIB} (set PDK_ROOT/PDK)")
