"""Transient benches (issue 4), short forms: one parallel batch of 8 ngspice jobs."""
import copy
import math
import re

import pytest

from latchmargin import cells, faults, results, runner, spec
from latchmargin.benches import read_access, transfer, tran
from latchmargin.results import Figure


@pytest.fixture(scope="module")
def measured():
    """read (tt 27), nominal transfer both directions (ss 125) and the copy-window fault (delay line cut to
    5 stages, both directions, ss 125: faults.COPY_WINDOW_CUT)."""
    read = read_access.jobs("tt", 27)
    nominal = transfer.jobs("ss", 125, tag="test_")
    cut = copy.deepcopy(cells.nominal())
    cut["xfer_ctl"]["delay"].update(faults.COPY_WINDOW_CUT["xfer_ctl"]["delay"])
    fault = transfer.jobs("ss", 125, sizes=cut, tag="test_cut_")
    res = runner.run(read + nominal + fault)
    def figs(ms):
        return {m.figure: m.value for m in ms}
    n = len(nominal)
    return {"read": figs(read_access.reduce(res[:2])), "nominal": figs(transfer.reduce(res[2:2 + n])),
            "fault": figs(transfer.reduce(res[2 + n:]))}


def test_read_access_is_a_finite_positive_time_and_the_1_read_holds(measured):
    m = measured["read"]
    assert math.isfinite(m["read_access"]) and 0 < m["read_access"] < 2e-9
    assert m["read1_ok"] == 1.0
    assert math.isfinite(m["read1_rbl_droop"]) and m["read1_rbl_droop"] < 0.9   # still above the trip


def test_nominal_transfer_passes_both_directions_and_the_source_is_unchanged(measured):
    m = measured["nominal"]
    row = spec.load()["transfer_time"]
    for d in ("a2b", "b2a"):
        assert 0 < m[f"transfer_time_{d}"] and row.passes(m[f"transfer_time_{d}"])
    assert m["transfer_ok"] == 1.0 and m["a_unchanged"] == 1.0 and m["b_unchanged"] == 1.0
    # the source keeps most of its swing: its high node stays well above its low node throughout
    assert 0.5 * 1.8 < m["source_margin"] <= 1.8


def test_the_twin_cell_is_two_8t_halves_and_one_transfer_pair():
    """The brief's twin: the 8T's eight devices per file and two transfer nfets on one gate line, each
    joining the files' like nodes (Q_A-Q_B, QB_A-QB_B); each file's core pull-downs on its own rail."""
    deck = runner._env.get_template("twin_cell.spice.j2").render(sizes=cells.nominal(), nfet="nfet", pfet="pfet")
    devices = [ln.split() for ln in deck.splitlines() if ln.startswith("X")]
    assert len(devices) == 18
    pair = [d for d in devices if d[0].startswith("Xtp")]
    assert sorted((d[1], d[2], d[3]) for d in pair) == [("QB_A", "T", "QB_B"), ("Q_A", "T", "Q_B")]
    assert all(d[5] == "nfet" for d in pair)
    for f in ("A", "B"):
        half = [d for d in devices if d[0].endswith("_" + f)]
        assert len(half) == 8
        assert {d[3] for d in half if d[0].startswith("Xpd")} == {"VSS" + f}
        assert {d[3] for d in half if d[0].startswith(("Xrd", "Xpu"))} <= {"VSS", "VDD"}
    assert re.search(r"^\.subckt twin_cell .* T VSSA VSSB VDD VSS$", deck, re.M)


def _check(tmp_path, monkeypatch, name, value):
    monkeypatch.setattr(results, "RESULTS", tmp_path)
    rows = {"transfer_time": spec.load()["transfer_time"]}
    results.write(name, [Figure("row8", "transfer_time", "ss", 125, value, "s")], rows)
    return results.check(tmp_path, rows, out=lambda *_: None)


def test_cut_copy_window_fails_the_check(measured, tmp_path, monkeypatch):
    fault, nominal = measured["fault"], measured["nominal"]
    assert fault["transfer_ok"] == 0.0 and fault["transfer_time"] == math.inf
    # the source is never hurt by a copy that did not happen
    assert fault["a_unchanged"] == 1.0 and fault["b_unchanged"] == 1.0
    assert not _check(tmp_path / "fault", monkeypatch, "tran", fault["transfer_time"])
    assert _check(tmp_path / "nominal", monkeypatch, "tran", nominal["transfer_time"])


def test_le_chain_is_non_inverting_and_grows_with_load():
    small, big = tran.le_chain(5e-15), tran.le_chain(500e-15)
    assert len(small) % 2 == 0 and len(big) % 2 == 0 and len(big) > len(small)
    assert big[-1]["wn"] > small[-1]["wn"]


def test_extracted_netlist_swaps_the_cell_for_an_include(tmp_path):
    """The transient benches take an extracted cell in place of the template (read and write on the 8T)."""
    from latchmargin.benches import write_time
    paths = {}
    for c in ("cell8t", "twin6_cell"):
        paths[c] = tmp_path / f"{c}_rc.spice"
        paths[c].write_text(f".subckt {c}\n.ends\n")
    job = write_time.jobs("tt", 27, netlist="extracted", extracted={k: str(v) for k, v in paths.items()})[0]
    deck = runner.render(job, tmp_path)
    assert f".include {paths['cell8t']}" in deck and "Xacc1 " not in deck


def test_the_transfer_bench_runs_its_row_on_the_extracted_twin(tmp_path):
    """netlist="extracted": the row of twins is the extracted twin cell's subckt (an .include), not the
    template's devices; an unknown netlist kind is an error."""
    cell = tmp_path / "twin_cell_pex_c.spice"
    cell.write_text(".subckt twin_cell\n.ends\n")
    job = transfer.jobs("tt", 27, netlist="extracted", extracted={"twin_cell": str(cell)})[0]
    deck = runner.render(job, tmp_path)
    assert f".include {cell}" in deck and "Xtp1 " not in deck and "twin_cell" in deck
    with pytest.raises(ValueError):
        transfer.jobs("tt", 27, netlist="layout")
