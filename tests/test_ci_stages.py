"""A planted failure in one stage of the short sign-off fails CI and names the stage (ci.assert_stage, as
tests/test_ci_signoff.py asserts each stage): a DRC error in the 3x3 tile, an extraction that does not
simulate, a hand analysis that raises. The stages run for real, on the 8T only, into folders of the test's
own (the session's results stay this run's sign-off)."""
import pytest

from latchmargin import ci, hand, results
from latchmargin.layout import cell8t, extract, signoff, tiling


@pytest.fixture
def own_folders(tmp_path, monkeypatch):
    monkeypatch.setattr(results, "RESULTS", tmp_path / "results")
    monkeypatch.setattr(signoff, "REPORTS", tmp_path / "reports")
    monkeypatch.setattr(signoff, "OUT", tmp_path / "layout")
    monkeypatch.setattr(signoff, "CELLS", {"cell8t": "area_8t"})
    monkeypatch.setattr(signoff, "faults", lambda *a, **k: [])     # the layout faults are tested elsewhere
    return tmp_path


def layout_stage():
    return ci.main(stages=[("layout sign-off", ci._layout)])


def test_clean_layout_stage_passes(own_folders):
    ci.assert_stage(layout_stage(), "layout sign-off")


def test_a_drc_error_in_the_3x3_tile_fails_the_layout_stage(own_folders, monkeypatch):
    real = tiling.tile
    # the tile is built from a cell with poly 0.15 um from a gate: the cell alone is the clean one. Built
    # once: the stage tiles from several threads at once (tile DRC, strap rows, the layout view), and
    # rebuilding the faulty cell into one folder from each of them raced.
    faulty = cell8t.build(own_folders / "faulty_cell", fault="poly_spacing")
    monkeypatch.setattr(tiling, "tile", lambda lay, nx, ny, out: real(faulty, nx, ny, out))
    verdicts = layout_stage()
    with pytest.raises(AssertionError, match="CI stage 'layout sign-off' FAILED"):
        ci.assert_stage(verdicts, "layout sign-off")
    rows = {d["figure"]: float(d["value"]) for d in results.read_all(own_folders / "results")}
    assert rows["drc_magic_errors"] == 0 and rows["drc_tile3x3_magic_errors"] > 0, rows


def test_an_extraction_that_does_not_simulate_fails_the_layout_stage(own_folders, monkeypatch):
    real = extract.extract

    def broken(layout, *a, **k):     # the extracted netlist names a subcircuit nobody defines
        path = real(layout, *a, **k)
        text = path.read_text()
        i = text.rindex(".ends")
        path.write_text(text[:i] + "Xplanted VDD VSS no_such_subckt\n" + text[i:])
        return path
    monkeypatch.setattr(extract, "extract", broken)
    verdicts = layout_stage()
    with pytest.raises(AssertionError, match="CI stage 'layout sign-off' FAILED"):
        ci.assert_stage(verdicts, "layout sign-off")
    rows = {d["figure"]: float(d["value"]) for d in results.read_all(own_folders / "results")}
    assert rows["pex_simulates"] == 0 and rows["lvs_ok"] == 1, rows


def test_a_hand_analysis_that_raises_fails_its_stage_by_name(own_folders, monkeypatch):
    def planted(*a, **k):
        raise RuntimeError("planted: eq. 4.3 cannot be evaluated")
    monkeypatch.setattr(hand, "eq43_terms", planted)
    verdicts = ci.main(stages=[s for s in ci.STAGES if s[0] == "hand analysis"])
    with pytest.raises(AssertionError, match=r"CI stage 'hand analysis' FAILED: RuntimeError: planted"):
        ci.assert_stage(verdicts, "hand analysis")


def test_a_stage_that_did_not_run_is_a_failure():
    with pytest.raises(AssertionError, match="CI stage 'monte carlo 40' did not run"):
        ci.assert_stage({}, "monte carlo 40")
