"""The measured layout views (latchmargin/cells/<cell>_layout.yaml, latchmargin/layout/cellview.py): each
committed view is what its drawn cell measures now (pitch, junction geometry, R and C per um of its lines),
a view changed by one least count is stale, the schematic side (templates, wires, benches) reads its numbers
from the view and nowhere else, and a cell without a view is an error naming the file."""
import math
import re

import pytest
import yaml

from latchmargin import BUILD, cells, runner, tech, wires
from latchmargin.benches import tran
from latchmargin.layout import cellview, signoff


def out(*parts):
    return BUILD / "test_cellview" / "_".join(parts)


# ---- each committed view is current --------------------------------------------------------------------

# the cells the layout sign-off does not draw: the CI layout stage fails a stale view of the others
# (layout.signoff.view_diffs, layout_view_errors)
@pytest.mark.parametrize("cell", [c for c in cells.VIEW_CELLS if c not in signoff.CELLS])
def test_the_committed_view_is_what_the_drawn_cell_measures(cell):
    diffs = cellview.check(cell, out("check", cell))
    assert not diffs, f"{cell}: the committed view is stale (regenerate: python -m latchmargin.layout.cellview " \
                      f"{cell}):\n" + "\n".join(diffs)


# ---- edges of the staleness check: one least count past fails, float printing passes ------------------

EDGE_CELL = "cell6t_p3"     # the smallest cell: the edges are about the comparison, not the cell


@pytest.fixture(scope="module")
def measured_and_committed():
    build = cellview.generator(EDGE_CELL)
    work = out("edge", EDGE_CELL)
    measured = cellview.measure(EDGE_CELL, build(work / "cell"), work / "view", build)
    committed = yaml.safe_load(cells.view_path(EDGE_CELL).read_text())
    return measured, committed


def _changed(view, path, f):
    v = yaml.safe_load(yaml.safe_dump(view))
    *keys, last = path
    node = v
    for k in keys:
        node = node[k]
    node[last] = f(node[last])
    return v


def test_the_committed_view_matches_before_any_edit(measured_and_committed):
    measured, committed = measured_and_committed
    assert cellview.compare(measured, committed) == []


def test_a_pitch_one_grid_step_off_is_stale(measured_and_committed):
    measured, committed = measured_and_committed
    edited = _changed(committed, ("pitch_um", 0), lambda x: round(x + 0.005, 3))
    diffs = cellview.compare(measured, edited)
    assert len(diffs) == 1 and diffs[0].startswith("pitch_um.0:"), diffs


def test_a_device_ad_one_least_count_off_is_stale(measured_and_committed):
    measured, committed = measured_and_committed
    dev = next(iter(committed["devices"]))
    ad = committed["devices"][dev]["ad"]
    step = 10 ** (math.floor(math.log10(ad)) + 1 - cellview.DIGITS)   # one unit of the last digit written
    edited = _changed(committed, ("devices", dev, "ad"), lambda x: x + step)
    diffs = cellview.compare(measured, edited)
    assert len(diffs) == 1 and diffs[0].startswith(f"devices.{dev}.ad:"), diffs


def test_float_printing_noise_is_not_stale(measured_and_committed):
    measured, committed = measured_and_committed
    noisy = _changed(committed, ("pitch_um", 1), lambda x: x * (1 + 1e-12))
    line = next(iter(committed["lines"]))
    noisy = _changed(noisy, ("lines", line, "c_fF_per_um"), lambda x: x * (1 - 1e-12))
    assert cellview.compare(measured, noisy) == []


def test_a_line_or_device_missing_from_the_committed_view_is_stale(measured_and_committed):
    measured, committed = measured_and_committed
    fewer = yaml.safe_load(yaml.safe_dump(committed))
    dev = next(iter(fewer["devices"]))
    del fewer["devices"][dev]
    assert cellview.compare(measured, fewer) == [f"devices.{dev}: missing from the committed view"]


def test_check_names_a_missing_committed_view(tmp_path):
    diffs = cellview.check(EDGE_CELL, out("missing", EDGE_CELL), path=tmp_path / "none.yaml")
    assert len(diffs) == 1 and "none.yaml" in diffs[0] and "no committed view" in diffs[0]


# ---- the schematic side reads the view ---------------------------------------------------------------

def _render(cell, sizes):
    return runner._env.get_template(f"{cell}.spice.j2").render(nfet=tech.NFET, pfet=tech.PFET, sizes=sizes)


@pytest.mark.parametrize("cell", cells.VIEW_CELLS)
def test_every_template_device_carries_its_drawn_junctions(cell):
    view = cells.view(cell)["devices"]
    devices = cellview.spice_devices(_render(cell, cells.nominal()))
    assert [d.name for d in devices] == list(view)
    for d in devices:
        for k in ("ad", "as", "pd", "ps"):
            assert f"{d.params[k]:.6g}" == f"{view[d.name][k]:.6g}", (cell, d.name, k)


def test_a_device_at_another_width_scales_its_drawn_junctions():
    g = cells.view("cell8t")["devices"]["acc1"]
    half = cells.with_sizes(cell8t={"acc": {"w": g["w"] / 2}})
    acc1 = next(d for d in cellview.spice_devices(_render("cell8t", half)) if d.name == "acc1")
    # the diffusion keeps its drawn length: area with W, the perimeter's width-wise part with W
    assert acc1.params["ad"] == pytest.approx(g["ad"] / 2, rel=1e-5)
    assert acc1.params["pd"] == pytest.approx(2 * g["ad"] / g["w"] + (g["pd"] - 2 * g["ad"] / g["w"]) / 2,
                                              rel=1e-5)


def test_wire_models_take_pitch_and_rc_from_the_view():
    v = cells.view("cell8t")
    px, py = v["pitch_um"]
    assert wires.cell_pitch("cell8t") == (px, py)
    rbl = tran.wire("cell8t", "RBL", 16)
    r, c = v["lines"]["RBL"]["r_ohm_per_um"], v["lines"]["RBL"]["c_fF_per_um"] * 1e-15
    assert rbl["length_um"] == pytest.approx(16 * py)
    assert rbl["r_seg"] == pytest.approx(r * py) and rbl["c_total"] == pytest.approx(c * 16 * py)
    rwl = tran.wire("cell8t", "RWL", 8)
    assert rwl["length_um"] == pytest.approx(8 * px)
    # with coupling the drawn line is well above the isolated minimum-width wire of its layer
    assert c > 2 * wires.rc_per_um(wires.MAGIC_LAYERS[v["lines"]["RBL"]["layer"]])[1]


def test_a_cell_without_a_view_is_an_error_naming_the_file(monkeypatch, tmp_path):
    gone = tmp_path / "cell8t_layout.yaml"
    monkeypatch.setattr(cells, "view_path", lambda cell: tmp_path / f"{cell}_layout.yaml")
    with pytest.raises(FileNotFoundError, match=re.escape(str(gone))):
        wires.cell_pitch("cell8t")
    with pytest.raises(FileNotFoundError, match=re.escape(str(gone))):
        tran.wire("cell8t", "RBL", 16)
    sizes = cells.nominal()          # loads: the layout generators read sizes before any view exists
    assert isinstance(sizes["junctions"]["cell8t"], cells.MissingView)
    with pytest.raises(FileNotFoundError, match=re.escape(str(gone))):
        _render("cell8t", sizes)


# ---- matching drawn devices to the schematic's (no tools) --------------------------------------------

SCHEM = """.subckt c A B VDD VSS
Xn1 Q G A VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0 as=0 pd=0 ps=0
Xp1 Q G VDD VDD sky130_fd_pr__pfet_01v8 w=0.9 l=0.2 ad=0 as=0 pd=0 ps=0
.ends
"""


def _drawn(lines):
    return cellview.spice_devices("\n".join(lines))


def test_match_swaps_drain_and_source_and_sums_fingers():
    schem = cellview.spice_devices(SCHEM)
    drawn = _drawn(["X0 A G Q VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.0 as=0.2 ps=2.0 w=0.84 l=0.15",
                    "X1 Q G VDD VDD sky130_fd_pr__pfet_01v8 ad=0.05 pd=0.5 as=0.06 ps=0.6 w=0.45 l=0.2",
                    "X2 VDD G Q VDD sky130_fd_pr__pfet_01v8 ad=0.07 pd=0.7 as=0.08 ps=0.8 w=0.45 l=0.2"])
    got = cellview.match(schem, drawn)
    assert got["n1"] == {"model": tech.NFET, "w": 0.84, "l": 0.15, "ad": 0.2, "as": 0.1, "pd": 2.0, "ps": 1.0}
    p1 = got["p1"]
    assert p1["fingers"] == 2 and p1["w"] == pytest.approx(0.9)
    assert (p1["ad"], p1["as"]) == (pytest.approx(0.05 + 0.08), pytest.approx(0.06 + 0.07))


@pytest.mark.parametrize("drawn, why", [
    (["X0 A G Q VSS sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=0 ps=0 w=0.84 l=0.15"], "p1 .*no drawn device"),
    (["X0 A G a_10_20# VSS sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=0 ps=0 w=0.84 l=0.15",
      "X1 Q G VDD VDD sky130_fd_pr__pfet_01v8 ad=0 pd=0 as=0 ps=0 w=0.9 l=0.2"],
     "n1 .*no drawn device.*X0 .*matches no"),
    (["X0 A G Q VSS sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=0 ps=0 w=0.94 l=0.15",
      "X1 Q G VDD VDD sky130_fd_pr__pfet_01v8 ad=0 pd=0 as=0 ps=0 w=0.9 l=0.2"], "n1: drawn W/L 0.94/0.15"),
])
def test_match_refuses_what_it_cannot_pair(drawn, why):
    with pytest.raises(cellview.ToolError, match=why):
        cellview.match(cellview.spice_devices(SCHEM), _drawn(drawn))


def test_a_narrow_stretch_counts_in_series_in_the_line_resistance():
    # a vertical line 0.32 wide over 0..100 and 0.14 wide over 100..200 (internal units), plus a side pad
    rects = [(-32, 0, 32, 100), (-14, 100, 14, 200), (32, 40, 80, 60)]
    stretches = cellview.scan(rects, 0, 200, vertical=True)
    squares = sum(s / w for s, w in stretches)
    # 0..40 and 60..100 at 64, 40..60 at 112 (the pad joins the run), 100..200 at 28
    assert squares == pytest.approx(40 / 64 + 20 / 112 + 40 / 64 + 100 / 28)
    assert cellview.scan(rects, 0, 210, vertical=True) is None      # past its end: no line


# ---- the layout sign-off checks the view against the drawing it signs off ------------------------------

def test_signoff_fails_a_cell_whose_view_is_stale_and_passes_the_current_one(tmp_path, monkeypatch):
    from latchmargin.layout import signoff
    build = cellview.generator(EDGE_CELL)
    work = out("signoff", EDGE_CELL)
    layout = build(work / "cell")
    assert signoff.view_diffs(EDGE_CELL, layout, build, work / "view") == []
    stale = yaml.safe_load(cells.view_path(EDGE_CELL).read_text())
    line = next(iter(stale["lines"]))
    stale["lines"][line]["c_fF_per_um"] *= 2                      # a factor of 2 in a line's C
    (tmp_path / f"{EDGE_CELL}_layout.yaml").write_text(cellview.render(stale))
    monkeypatch.setattr(cells, "view_path", lambda cell: tmp_path / f"{cell}_layout.yaml")
    diffs = signoff.view_diffs(EDGE_CELL, layout, build, work / "view2")
    assert len(diffs) == 1 and diffs[0].startswith(f"lines.{line}.c_fF_per_um:"), diffs
    (tmp_path / f"{EDGE_CELL}_layout.yaml").unlink()
    diffs = signoff.view_diffs(EDGE_CELL, layout, build, work / "view3")
    assert len(diffs) == 1 and "no committed view" in diffs[0], diffs


def test_signoff_reports_a_view_it_cannot_measure_as_a_difference(monkeypatch):
    from latchmargin.layout import signoff

    def broken(*a, **k):
        raise cellview.ToolError("magic wrote no flat tile netlist")
    monkeypatch.setattr(cellview, "measure", broken)
    diffs = signoff.view_diffs(EDGE_CELL, object(), None, out("broken"))
    assert len(diffs) == 1 and "could not be measured" in diffs[0] and "flat tile" in diffs[0]


# ---- a line two mirrored rows share (the twin's core ground rails) ---------------------------------------

def _shared_rail_tile():
    """A 1-column, 3-row tile whose rows 1 and 2 share a rail (Magic names it after row 2's instance) and
    row 0 has its own; the middle row's pull-down sits on the shared one."""
    where = {"c_0": (1, 0), "c_1": (1, 1), "c_2": (1, 2)}
    caps = [("c_2.VSSA", "VSUBS", 3e-15), ("c_0.VSSA", "VSUBS", 1e-15)]
    devs = [cellview.Device("M1", "c_1.Q_A", "c_1.QB_A", "c_2.VSSA", "VSUBS", "nfet", {}),
            cellview.Device("M2", "c_0.Q_A", "c_0.QB_A", "c_0.VSSA", "VSUBS", "nfet", {})]
    return caps, where, devs


def test_a_shared_row_line_is_the_net_the_middle_rows_devices_use():
    caps, where, devs = _shared_rail_tile()
    lines = {"VSSA": {"direction": "horizontal"}}
    got = cellview.line_capacitance(caps, {"VSUBS"}, where, (2.0, 6.0), lines, devs)["VSSA"]
    assert got["c_fF_per_um"] == pytest.approx(3e-15 / 2.0 * 1e15)


def test_a_shared_row_line_no_middle_device_touches_is_an_error():
    caps, where, devs = _shared_rail_tile()
    lines = {"VSSA": {"direction": "horizontal"}}
    with pytest.raises(cellview.ToolError, match="VSSA"):
        cellview.line_capacitance(caps, {"VSUBS"}, where, (2.0, 6.0), lines, devs[1:])
    with pytest.raises(cellview.ToolError, match="VSSA"):
        cellview.line_capacitance(caps, {"VSUBS"}, where, (2.0, 6.0), lines)


def test_the_twin_halves_are_drawn_alike():
    """File B's half is file A's mirrored: every device of one has the other's model, W, L and junctions, so
    the schematic benches of one half stand for both (dc.TWIN_BUSY_A in the short sign-off)."""
    dev = cells.view("twin_cell")["devices"]
    a = {k[:-2]: v for k, v in dev.items() if k.endswith("_A")}
    b = {k[:-2]: v for k, v in dev.items() if k.endswith("_B")}
    assert len(a) == 8 and a == b
