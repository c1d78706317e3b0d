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
