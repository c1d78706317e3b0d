"""Technology: where sky130A lives and which tools we run. Every path into the kit and every program the
project starts is named here; a missing one fails at once, naming it, before any tool runs."""
import os
import shutil
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
PDK = os.environ.get("PDK", "sky130A")
PDK_DIR = PDK_ROOT / PDK
MODEL_LIB = PDK_DIR / "libs.tech" / "combined" / "sky130.lib.spice"
MODEL_DIR = PDK_DIR / "libs.tech" / "combined"
MAGICRC = PDK_DIR / "libs.tech" / "magic" / f"{PDK}.magicrc"
MAGIC_TECH = PDK_DIR / "libs.tech" / "magic" / f"{PDK}.tech"
NETGEN_SETUP = PDK_DIR / "libs.tech" / "netgen" / f"{PDK}_setup.tcl"
KLAYOUT_DRC = PDK_DIR / "libs.tech" / "klayout" / "drc" / f"{PDK}_mr.drc"
TECH_LEF = PDK_DIR / "libs.ref" / "sky130_fd_sc_hd" / "techlef" / "sky130_fd_sc_hd__nom.tlef"
# the kit files the flow reads; require() checks them all
KIT_FILES = [MODEL_LIB, MAGICRC, MAGIC_TECH, NETGEN_SETUP, KLAYOUT_DRC, TECH_LEF]

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"

CORNERS = ["tt", "ss", "ff", "sf", "fs"]
TEMPS = [-40, 27, 125]

# Every program the project (steps and tests) runs, with the Debian package that provides it where Debian
# has one (.ci/run installs what a fresh machine lacks; the `chip` machine has them all on PATH).
TOOLS = {"ngspice": "ngspice", "magic": "magic", "netgen": "netgen-lvs", "klayout": "klayout",
         "openroad": "", "sta": "", "xschem": "xschem", "iverilog": "iverilog", "vvp": "iverilog"}


class ToolMissing(RuntimeError):
    pass


def require(*tools: str) -> None:
    """Raise naming the process kit if it (or a file the flow reads from it) is absent, then every tool
    missing from PATH. No argument: every tool in TOOLS."""
    if not PDK_DIR.is_dir():
        raise ToolMissing(f"process kit {PDK!r} not found: {PDK_DIR} does not exist (set PDK_ROOT and PDK; "
                          f"this project is drawn for sky130A)")
    gone = [str(f) for f in KIT_FILES if not f.exists()]
    if gone:
        raise ToolMissing(f"process kit {PDK!r} lacks file(s) the flow reads: {', '.join(gone)}")
    missing = [t for t in (tools or TOOLS) if shutil.which(t) is None]
    if missing:
        raise ToolMissing(f"required tool(s) not on PATH: {', '.join(missing)}")
