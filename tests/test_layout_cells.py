"""Cell layouts: each cell builds from the nominal sizes, has the schematic's pins (numbered in order, the
supplies with their use) and a positive pitch, a tapless bit cell alone fails exactly the tap rules, an
unknown fault is an error, and internal nets keep their names through extraction. Each signed-off cell's
DRC (Magic drc(full) and KLayout, alone and as a mirrored 3x3 tile) and its planted faults are checked by the
CI layout and planted-fault stages (tests/test_ci_signoff.py: test_layout_clean_in_drc_and_lvs,
test_every_planted_fault_caught), once."""
import re

import pytest

from latchmargin import BUILD
from latchmargin.layout import cell8t, extract, magic


from latchmargin.layout import twin6_cell, twin_cell  # noqa: E402

CELLS = {"cell8t": (cell8t, ["WBL", "WBLB", "RBL", "WWL", "RWL", "VDD", "VSS"], 9.0),
         "twin_cell": (twin_cell, ["WBL_A", "WBLB_A", "RBL_A", "WWL_A", "RWL_A", "WBL_B", "WBLB_B", "RBL_B",
                                   "WWL_B", "RWL_B", "T", "VSSA", "VSSB", "VDD", "VSS"], 20.0),
         # the six-device twin, the cell the block layout is still drawn on
         "twin6_cell": (twin6_cell, ["WBL_A", "WBLB_A", "RBL_A", "WWL_A", "RWL_A", "WBL_B", "WBLB_B",
                                     "RBL_B", "WWL_B", "RWL_B", "TA2B", "TB2A", "VDD", "VSS"], 20.0)}

# internal nets named by non-port labels: the SPICE templates' node names
INTERNAL = {"cell8t": ["Q", "QB", "RS"],
            "twin_cell": ["Q_A", "QB_A", "RS_A", "Q_B", "QB_B", "RS_B"],
            "twin6_cell": ["Q_A", "QB_A", "RS_A", "Q_B", "QB_B", "RS_B", "XA2B", "XB2A"]}


def out(*parts):
    return BUILD / "test_layout" / "_".join(parts)


@pytest.fixture(scope="module", params=sorted(CELLS))
def built(request):
    mod, pins, _ = CELLS[request.param]
    d = out(request.param)
    return mod.build(d), pins, d


def test_cell_builds_with_pins_and_pitch(built):
    lay, pins, _ = built
    assert lay.mag.exists() and lay.gds.exists()
    assert lay.pins == pins
    assert lay.pitch_um[0] > 0 and lay.pitch_um[1] > 0
    # the saved cell has exactly these port labels, numbered in the subckt's pin order
    lines = lay.mag.read_text().splitlines()
    ports = [(int(lines[k + 1].split()[1]), l.split()[-1]) for k, l in enumerate(lines)
             if l.startswith(("rlabel", "flabel")) and lines[k + 1].startswith("port ")]
    assert [name for _, name in sorted(ports)] == pins


def test_power_ports_have_their_use(built):
    lay, _, _ = built
    lines = lay.mag.read_text().splitlines()
    # `rlabel ... VDD` is followed by `port N nsew power bidirectional`
    for net, use in (("VDD", "power"), ("VSS", "ground")):
        i = next(k for k, l in enumerate(lines) if l.startswith(("rlabel", "flabel")) and l.split()[-1] == net)
        assert use in lines[i + 1], lines[i + 1]


@pytest.mark.parametrize("cell", ["cell8t", "twin_cell"])
def test_tapless_bit_cell_alone_shows_the_tap_rules_its_strap_answers(cell):
    """The thin 8T and the thin twin have no taps: alone each fails exactly the latch-up and well-tap rules
    (so the strap row is what makes the signed-off unit clean), and nothing else."""
    d = out(cell, "bit_alone")
    lay = CELLS[cell][0].build(d)
    counts = magic.drc_count(lay.bit.mag.parent, lay.bit.name)
    rules = {re.search(r"\(([^()]+)\)\s*$", why).group(1) for why in counts}
    assert rules == {"LU.2", "LU.3", "nwell.4"}, counts


@pytest.mark.parametrize("cell", sorted(CELLS))
def test_unknown_fault_is_an_error(cell, tmp_path):
    with pytest.raises(ValueError):
        CELLS[cell][0].build(tmp_path, fault="no_such_fault")


def test_internal_nets_keep_their_names_in_the_extracted_netlist(built):
    lay, pins, d = built
    text = extract.extract(lay, "c", pins=pins, workdir=d / "pex_labels").read_text()
    nets = set()
    for line in re.sub(r"\n\+", " ", text).splitlines():
        if line[:1] in "Xx":                 # device terminals: drain gate source body
            nets.update(w.upper() for w in line.split()[1:5])
    assert set(INTERNAL[lay.name]) <= nets, sorted(nets)
    assert lay.pins == extract.subckt_pins(text, lay.name)   # labels did not become pins
