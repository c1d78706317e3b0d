"""Transient benches (issue 4), short forms: one parallel batch of 8 ngspice jobs."""
import math

import pytest

from latchmargin import results, runner, spec
from latchmargin.benches import read_access, transfer, tran
from latchmargin.results import Figure


@pytest.fixture(scope="module")
def measured():
    """read (tt 27), nominal transfer both directions (ss 125) and the minimum-width fault (A->B, ss 125)."""
    read = read_access.jobs("tt", 27)
    nominal = transfer.jobs("ss", 125, tag="test_")
    fault = [j for j in transfer.jobs("ss", 125, sizes=transfer.with_transfer_width(0.42), tag="test_w042_")
             if j.params["direction"] == "a2b"]
    res = runner.run(read + nominal + fault)
    def figs(ms):
        return {m.figure: m.value for m in ms}
    return {"read": figs(read_access.reduce(res[:2])), "nominal": figs(transfer.reduce(res[2:6])),
            "fault": figs(transfer.reduce(res[6:]))}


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


def _check(tmp_path, monkeypatch, name, value):
    monkeypatch.setattr(results, "RESULTS", tmp_path)
    rows = {"transfer_time": spec.load()["transfer_time"]}
    results.write(name, [Figure("row8", "transfer_time", "ss", 125, value, "s")], rows)
    return results.check(tmp_path, rows, out=lambda *_: None)


def test_minimum_width_transfer_fault_fails_the_check(measured, tmp_path, monkeypatch):
    fault, nominal = measured["fault"], measured["nominal"]
    assert fault["transfer_ok"] == 0.0 or fault["transfer_time"] > 2e-9
    assert not _check(tmp_path / "fault", monkeypatch, "tran", fault["transfer_time"])
    assert _check(tmp_path / "nominal", monkeypatch, "tran", nominal["transfer_time"])


def test_le_chain_is_non_inverting_and_grows_with_load():
    small, big = tran.le_chain(5e-15), tran.le_chain(500e-15)
    assert len(small) % 2 == 0 and len(big) % 2 == 0 and len(big) > len(small)
    assert big[-1]["wn"] > small[-1]["wn"]


def test_extracted_netlist_swaps_the_cell_for_an_include(tmp_path):
    paths = {}
    for c in ("cell8t", "twin_cell"):
        paths[c] = tmp_path / f"{c}_rc.spice"
        paths[c].write_text(f".subckt {c}\n.ends\n")
    job = transfer.jobs("tt", 27, netlist="extracted", extracted={k: str(v) for k, v in paths.items()})[0]
    deck = runner.render(job, tmp_path)
    assert f".include {paths['twin_cell']}" in deck and "Xta_d1" not in deck
