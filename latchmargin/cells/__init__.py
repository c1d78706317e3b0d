"""Our cells: SPICE templates and their nominal sizes (sizes.yaml, shared with the layout generators), and
each array cell's measured layout view (<cell>_layout.yaml, generated from the drawn cell by
latchmargin/layout/cellview.py: pitch, junction geometry per device, R and C per um of each array line)."""
import copy
from functools import lru_cache
from pathlib import Path

import yaml

SIZES_FILE = Path(__file__).with_name("sizes.yaml")
# the array cells: each is drawn (latchmargin/layout/<cell>.py) and has a committed layout view. twin6_cell
# is the six-device twin the block layout is still drawn on (until the block is laid out on twin_cell).
VIEW_CELLS = ("cell8t", "twin_cell", "twin6_cell", "cell6t_p3", "cell10t")


def view_path(cell: str) -> Path:
    return Path(__file__).with_name(f"{cell}_layout.yaml")


class MissingView(dict):
    """sizes['junctions'][cell] of a cell whose layout view is not generated: empty, and looking up any device
    raises naming the file, so a template never renders a device without its drawn junctions. (The layout
    generators read the sizes too, so the sizes themselves must load without the view.)"""

    def __init__(self, path=""):
        super().__init__()
        self.path = str(path)

    def __missing__(self, device):
        raise FileNotFoundError(f"{self.path}: no layout view, so no junction geometry for device {device!r} "
                                "(generate it from the drawn cell: python -m latchmargin.layout.cellview CELL)")


@lru_cache(maxsize=None)
def _load_view(path: str, mtime_ns: int) -> dict:   # mtime in the key: a rewritten view is read again
    return yaml.safe_load(Path(path).read_text())


def view(cell: str) -> dict:
    """The committed layout view of `cell` (a copy); a cell without one is an error naming the file."""
    path = view_path(cell)
    if not path.exists():
        raise FileNotFoundError(f"{path}: no layout view of {cell} (generate it from the drawn cell: "
                                f"python -m latchmargin.layout.cellview {cell})")
    return copy.deepcopy(_load_view(str(path), path.stat().st_mtime_ns))


def junctions() -> dict:
    """cell -> {device: {model, w, l, ad, as, pd, ps}} from each array cell's view (MissingView if none)."""
    return {c: view(c)["devices"] if view_path(c).exists() else MissingView(view_path(c)) for c in VIEW_CELLS}


def nominal() -> dict:
    """sizes.yaml, plus 'junctions' (junctions()): the drawn junction geometry reaches the cell templates
    the way the sizes do (cells/junctions.j2 scales it when a device's width differs from the drawn one)."""
    s = yaml.safe_load(SIZES_FILE.read_text())
    s["junctions"] = junctions()
    return s


def with_sizes(**changes) -> dict:
    """Nominal sizes with some devices changed: with_sizes(cell8t={'acc': {'w': 0.42}})."""
    s = copy.deepcopy(nominal())
    for cell, devs in changes.items():
        for dev, wl in devs.items():
            s[cell][dev].update(wl)
    return s


# How each cell's read port reaches the storage core; it decides which butterfly is the read-stability
# figure. "decoupled": the read only gates a read stack with the storage node (8T, twin), so a read cannot
# disturb the core and the disturb the cell does see is the write-port half-select. "through_storage": the
# bitline reads the storage node through the access device (pseudo three-port 6T), so the read butterfly
# (word lines on, bitlines precharged high) is the figure, beside the hold butterfly.
READ_PORT = {"cell8t": "decoupled", "twin_cell": "decoupled", "twin6_cell": "decoupled",
             "cell6t_p3": "through_storage"}
STABILITY_BENCHES = {"decoupled": ("hold_snm", "half_select"), "through_storage": ("read_snm", "hold_snm")}


def stability_benches(cell: str) -> tuple[str, ...]:
    """The DC stability benches (latchmargin.benches.<name>) a cell is signed off with, by its read port."""
    return STABILITY_BENCHES[READ_PORT[cell]]
