"""latchmargin: margins, timing and sign-off of multi-port register-file cells on sky130A."""
import os
from pathlib import Path

PKG = Path(__file__).resolve().parent
ROOT = PKG.parent
# LM_BUILD / LM_REPORTS move the generated data and the reports: `make test` (CI) writes both under
# build/test, so a test run never rewrites the committed reports/ and judges only what it wrote itself.
BUILD = Path(os.environ.get("LM_BUILD") or ROOT / "build").resolve()
REPORTS = Path(os.environ.get("LM_REPORTS") or ROOT / "reports").resolve()


def rel(path) -> str:
    """A path as a report shows it: relative to the repository when inside it, whichever clone ran."""
    p = Path(path).resolve()
    return str(p.relative_to(ROOT)) if p.is_relative_to(ROOT) else str(p)
