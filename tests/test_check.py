"""The check must fail on a FAIL row and on a spec row with no measurement."""
from latchmargin import results, spec
from latchmargin.results import Figure


def _all_rows_passing():
    rows = spec.load()
    figs = []
    for name, r in rows.items():
        v = r.limit * (1.5 if r.sense == "min" else 0.5)
        figs.append(Figure("cell8t", name, r.corners[0], r.temps[0], v, r.unit))
    return figs


def test_check_passes_when_every_row_passes(tmp_path, monkeypatch):
    monkeypatch.setattr(results, "RESULTS", tmp_path)
    results.write("all", _all_rows_passing())
    assert results.check(tmp_path, out=lambda *_: None)


def test_check_fails_on_a_fail_row(tmp_path, monkeypatch):
    monkeypatch.setattr(results, "RESULTS", tmp_path)
    figs = _all_rows_passing()
    figs.append(Figure("cell8t", "write_trip", "tt", 27, 0.12, "V"))
    results.write("all", figs)
    lines = []
    assert not results.check(tmp_path, out=lines.append)
    assert any("write_trip" in l and "FAIL" in l for l in lines)


def test_check_fails_on_a_missing_row(tmp_path, monkeypatch):
    monkeypatch.setattr(results, "RESULTS", tmp_path)
    figs = [f for f in _all_rows_passing() if f.figure != "cell_leakage"]
    results.write("all", figs)
    lines = []
    assert not results.check(tmp_path, out=lines.append)
    assert any(l.startswith("MISSING") and "cell_leakage" in l for l in lines)


def test_nan_is_never_a_pass():
    assert not spec.load()["hold_snm"].passes(float("nan"))


def test_every_brief_row_is_in_the_spec_with_its_brief_figure():
    rows = spec.load()
    brief = {"hold_snm": 0.4, "write_trip": 0.3, "read_access": 2e-9, "transfer_time": 2e-9,
             "retention_voltage": 0.6, "cell_leakage": 100e-12, "area_8t": 9.0, "area_twin": 20.0,
             "mc_margin_failures": 0}
    assert set(rows) == set(brief)
    for k, v in brief.items():
        assert rows[k].brief_limit == v
