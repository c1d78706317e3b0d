"""Pseudo three-port 6T: the kit picks its read benches by its read port, its netlist has one word line
per access device, and the read butterfly (not the hold one) catches an access device that is too strong."""
import pytest

from latchmargin import cell6t, cells, runner, spec, sweep, tech
from latchmargin.benches import read_snm
from latchmargin.layout import cell6t_p3 as layout

ROWS = spec.load(cell6t.SPEC_FILE)
UPSIZED = cells.with_sizes(cell6t_p3={"acc": {"w": 1.26}})


def test_read_benches_follow_the_read_port():
    six, eight = cells.stability_benches("cell6t_p3"), cells.stability_benches("cell8t")
    # a 6T given only hold SNM (or the 8T's set) must fail here: its read disturbs the storage node
    assert "read_snm" in six and "hold_snm" in six and "half_select" not in six
    assert "read_snm" not in eight and "half_select" in eight and "hold_snm" in eight
    assert [b for b, _, _ in cell6t.plan() if b in ("read_snm", "hold_snm", "half_select")] == list(six)


def test_netlist_has_one_word_line_per_access_device():
    text = runner._env.get_template("cell6t_p3.spice.j2").render(
        nfet=tech.NFET, pfet=tech.PFET, sizes=cells.nominal())
    devs = {ln.split()[0]: ln.split() for ln in text.splitlines() if ln.startswith("X")}
    assert sorted(devs) == ["Xacc1", "Xacc2", "Xpd1", "Xpd2", "Xpu1", "Xpu2"]
    assert devs["Xacc1"][1:4] == ["BL", "WL1", "Q"] and devs["Xacc2"][1:4] == ["BLB", "WL2", "QB"]
    s = cells.nominal()["cell6t_p3"]
    assert s["pd"]["w"] / s["pd"]["l"] >= 1.5 * s["acc"]["w"] / s["acc"]["l"]   # cell ratio for the read


def test_layout_ports_match_the_schematic_pins():
    d, w, h = layout.draw(cells.nominal()["cell6t_p3"])
    assert [p.name for p in d.ports] == layout.PINS == ["BL", "BLB", "WL1", "WL2", "VDD", "VSS"]
    assert 0 < w * h < 11.18   # smaller than the 8T's tile (11.18 um2): 6 devices against 8


@pytest.fixture(scope="module")
def butterflies():
    plan = [("read_snm", [("tt", 27)], {}), ("hold_snm", [("tt", 27)], {"blocks": ("cell6t_p3",)})]
    return {m.figure: m.value for m in sweep.run_plan(plan)}, \
        {m.figure: m.value for m in sweep.run_plan(plan, sizes=UPSIZED)}


def test_read_snm_is_below_hold_snm_and_passes(butterflies):
    clean, _ = butterflies
    assert ROWS["read_snm"].passes(clean["read_snm"]) and ROWS["hold_snm"].passes(clean["hold_snm"])
    assert clean["read_snm"] < clean["hold_snm"] - 0.1   # the read pulls the stored 0 up


def test_upsized_access_fails_read_snm_but_not_hold_snm(butterflies):
    clean, bad = butterflies
    assert not ROWS["read_snm"].passes(bad["read_snm"]), bad["read_snm"]
    # the hold butterfly cannot see it: which is why the 6T must be given the read butterfly
    assert ROWS["hold_snm"].passes(bad["hold_snm"]) and abs(bad["hold_snm"] - clean["hold_snm"]) < 0.02
