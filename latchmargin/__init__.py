"""latchmargin: margins, timing and sign-off of multi-port register-file cells on sky130A."""
from pathlib import Path

PKG = Path(__file__).resolve().parent
ROOT = PKG.parent
BUILD = ROOT / "build"
REPORTS = ROOT / "reports"
