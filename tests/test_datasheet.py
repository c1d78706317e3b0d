"""The datasheet generator on a results table we wrote (tests/cases/datasheet_results.csv): every row shown
beside its limit and brief figure, worst value per corner, failing and unmeasured rows named."""
import csv
from pathlib import Path

from latchmargin import datasheet, spec

CASE = Path(__file__).parent / "cases" / "datasheet_results.csv"


def _render():
    with CASE.open() as fh:
        data = list(csv.DictReader(fh))
    text, fails = datasheet.render(data, spec.load())
    return "\n".join(text), fails


def test_failing_and_missing_rows_are_named():
    text, fails = _render()
    assert "read_access" in fails and "area_8t" in fails        # measured and failing
    assert "write_trip" in fails and "transfer_time" in fails   # not measured at all
    assert "hold_snm" not in fails
    assert "### write_trip" in text and "Not measured in this run: FAIL." in text


def test_worst_block_per_corner_and_columns():
    text, _ = _render()
    line = next(ln for ln in text.splitlines() if ln.startswith("| sf | -40 |"))
    assert "640 mV (twin_a)" in line                           # the worse of cell8t and twin_a
    tt = next(ln for ln in text.splitlines() if ln.startswith("| tt | 27 |") and "mV" in ln)
    assert "705 mV" in tt and "678 mV (cell8t, N=40)" in tt and tt.endswith("PASS |")
    assert "| ss | 125 |" in text and "2.5 ns" in text and "FAIL |" in text
    assert "(brief 400 mV)" in text


def test_monte_carlo_statistics_beside_limit():
    text, _ = _render()
    row = next(ln for ln in text.splitlines() if ln.startswith("| cell8t | hold_snm | tt | 27 | 40 |"))
    assert "713 mV" in row and "10.7 mV" in row and ">= 400 mV (400 mV)" in row


def test_block_area_per_bit_counts_both_files():
    text, _ = _render()
    row = next(ln for ln in text.splitlines() if ln.startswith("| block16x8 (area_block)"))
    assert "| 256 | 36.05 |" in row
    assert "| cell8t (area_8t) | 11.18 | 1 | 11.18 |" in text


def test_the_twin_register_file_is_credited_with_its_own_cells_only(tmp_path, monkeypatch):
    """The datasheet step reads the results the way the check judges them (results.judged): the 10T's
    column mate and the 6T, in their own steps' CSVs, never stand for the twin register file's rows."""
    from latchmargin import results
    monkeypatch.setattr(results, "RESULTS", tmp_path / "results")
    monkeypatch.setattr(datasheet, "REPORTS", tmp_path / "reports")
    F = results.Figure
    results.write("dc", [F("cell8t", "hold_snm", "tt", 27, 0.70, "V"), F("cell8t", "write_trip", "tt", 27, 0.65, "V")])
    results.write("cell10t", [F("cell10t_colmate", "hold_snm", "tt", 27, 0.45, "V")])
    results.write("cell6t_p3", [F("cell6t_p3", "write_trip", "tt", 27, 0.31, "V")])
    results.write("layout", [F("cell10t", "area_10t", "layout", 27, 13.27, "um2", netlist="layout")])
    assert not datasheet.main()       # rows missing: the step's verdict is FAIL
    text = (tmp_path / "reports" / "datasheet.md").read_text()
    hold = text[text.index("### hold_snm"):text.index("### write_trip")]
    trip = text[text.index("### write_trip"):text.index("### read_access")]
    assert "700 mV (cell8t)" in hold and "cell10t" not in hold and "450 mV" not in hold
    assert "650 mV (cell8t)" in trip and "cell6t_p3" not in trip and "310 mV" not in trip
    assert "cell10t" not in text[text.index("## Area per bit"):]
