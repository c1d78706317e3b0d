"""Our cells: SPICE templates and their nominal sizes (sizes.yaml, shared with the layout generators)."""
import copy
from pathlib import Path

import yaml

SIZES_FILE = Path(__file__).with_name("sizes.yaml")


def nominal() -> dict:
    return yaml.safe_load(SIZES_FILE.read_text())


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
READ_PORT = {"cell8t": "decoupled", "twin_cell": "decoupled", "cell6t_p3": "through_storage"}
STABILITY_BENCHES = {"decoupled": ("hold_snm", "half_select"), "through_storage": ("read_snm", "hold_snm")}


def stability_benches(cell: str) -> tuple[str, ...]:
    """The DC stability benches (latchmargin.benches.<name>) a cell is signed off with, by its read port."""
    return STABILITY_BENCHES[READ_PORT[cell]]
