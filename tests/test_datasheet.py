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
