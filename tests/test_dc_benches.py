"""DC benches: butterfly symmetry and skew, the write-access planted fault, the clean cell's spec rows."""
import pytest

from latchmargin import cells, results, runner, spec
from latchmargin.benches import dc, hold_snm, write_trip

ROWS = spec.load()


def value(measured, figure, block="cell8t", sample=None):
    got = [m.value for m in measured if m.figure == figure and m.block == block and m.sample == sample]
    assert len(got) == 1, f"{figure} of {block}: {got}"
    return got[0]


@pytest.fixture(scope="module")
def clean():
    """Every DC bench on the nominal cell8t at tt 27 C, plus the twin's file-A butterfly, in one batch."""
    ms = dc.run_benches(dc.all_benches, blocks=["cell8t"])
    return ms + dc.run_benches([hold_snm], blocks=["twin_a"])


def test_symmetric_cell_gives_equal_lobes(clean):
    for block in ("cell8t", "twin_a"):
        q0, q1 = value(clean, "hold_snm_q0", block), value(clean, "hold_snm_q1", block)
        assert q0 > 0.3 and abs(q0 - q1) < 2e-3


def test_skewed_pull_up_moves_the_lobes_the_expected_way(clean):
    # a stronger pull-up on Q raises the trip point of the inverter driving Q: the Q=1 state needs more
    # noise on QB to flip (lobe grows), the Q=0 state less (lobe shrinks, and with it the hold SNM)
    skew = hold_snm.reduce(runner.run(hold_snm.jobs(blocks=["cell8t"], pu1_extra_w=0.9)))
    assert value(skew, "hold_snm_q1") > value(clean, "hold_snm_q1") + 0.01
    assert value(skew, "hold_snm_q0") < value(clean, "hold_snm_q0") - 0.005
    assert value(skew, "hold_snm") < value(clean, "hold_snm") - 0.005


def test_clean_cell_passes_its_dc_rows_at_tt_27(clean):
    for row in ("hold_snm", "write_trip", "cell_leakage", "retention_voltage"):
        assert ROWS[row].passes(value(clean, row)), (row, value(clean, row))
    assert ROWS["hold_snm"].passes(value(clean, "hold_snm", "twin_a"))
    assert value(clean, "half_select_snm") > 0
    assert 0 < value(clean, "svnm") < 1.8 and value(clean, "sinm") > 0 and value(clean, "wti") > 0


def write_trip_check(measured, folder, monkeypatch) -> bool:
    monkeypatch.setattr(results, "RESULTS", folder)
    results.write("dc_write", dc.to_figures(measured))
    return results.check(folder, spec_rows={"write_trip": ROWS["write_trip"]}, out=lambda *_: None)


def test_undersized_write_access_fails_the_check(clean, tmp_path, monkeypatch):
    # planted fault: write access devices shrunk (minimum W 0.42, L stretched 0.15 -> 0.5 um)
    fault = cells.with_sizes(cell8t={"acc": {"w": 0.42, "l": 0.5}})
    ms = write_trip.reduce(runner.run(write_trip.jobs(blocks=["cell8t"], sizes=fault)))
    assert value(ms, "write_trip") < 0.3
    assert not write_trip_check(ms, tmp_path / "fault", monkeypatch)
    clean_trip = [m for m in clean if m.figure == "write_trip"]
    assert write_trip_check(clean_trip, tmp_path / "clean", monkeypatch)


def test_monte_carlo_samples_draw_their_own_butterfly():
    ms = hold_snm.reduce(runner.run(hold_snm.jobs(blocks=["cell8t"], samples=[1, 2])))
    l1 = (value(ms, "hold_snm_q0", sample=1), value(ms, "hold_snm_q1", sample=1))
    l2 = (value(ms, "hold_snm_q0", sample=2), value(ms, "hold_snm_q1", sample=2))
    assert l1 != l2
    assert abs(l1[0] - l1[1]) > 1e-4   # mismatch makes one cell's lobes unequal


def test_extracted_netlist_is_included_instead_of_the_template(tmp_path):
    paths = {c: tmp_path / f"{c}.spice" for c in ("cell8t", "twin_cell")}
    for p in paths.values():
        p.write_text("* extracted\n")
    for bench in dc.all_benches:
        for job in bench.jobs(netlist="extracted", extracted={c: str(p) for c, p in paths.items()}):
            deck = runner.render(job, tmp_path)
            assert ".include " + str(paths["cell8t" if job.params["block"] == "cell8t" else "twin_cell"]) \
                in deck and "Xpu1" not in deck
