"""latchmargin: margins, timing and sign-off of multi-port register-file cells on sky130A."""
import os
import threading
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


class BuildBusy(RuntimeError):
    pass


_held = None   # the open lock file of BUILD while this process holds it
_claiming = threading.Lock()   # the runner's worker threads may claim at once: one opens the lock file


def claim_build() -> None:
    """Hold BUILD for this process and the processes it starts; a second, unrelated process on the same
    BUILD stops at once naming it, instead of overwriting the first one's runs and results.

    The lock (flock on BUILD/.lock) lasts as long as the process. Children inherit the claim through
    LM_BUILD_HELD (a step that runs `python -m latchmargin ...` itself); another checkout or LM_BUILD is
    another lock."""
    with _claiming:
        _claim()


def _claim() -> None:
    global _held
    if _held is not None or os.environ.get("LM_BUILD_HELD") == str(BUILD):
        return
    import fcntl
    BUILD.mkdir(parents=True, exist_ok=True)
    fh = open(BUILD / ".lock", "a+")
    try:
        fcntl.flock(fh, fcntl.LOCK_EX | fcntl.LOCK_NB)
    except BlockingIOError:
        fh.seek(0)
        who = fh.read().strip() or "another process"
        fh.close()
        raise BuildBusy(f"{BUILD} is in use by {who}: wait for it, or give this run its own LM_BUILD")
    fh.seek(0)
    fh.truncate()
    fh.write(f"process {os.getpid()}\n")
    fh.flush()
    _held = fh
    os.environ["LM_BUILD_HELD"] = str(BUILD)
