"""The README's gate table against the tests: every gate it lists names at least one edge test, and each
named test exists (file and function), so the table cannot promise a test that is not there."""
import re

from latchmargin import ROOT


def _table() -> list[tuple[str, list[str]]]:
    text = (ROOT / "README.md").read_text()
    part = text.split("## Gates and their edge tests", 1)[1].split("\n## ", 1)[0]
    rows = [ln for ln in part.splitlines() if ln.startswith("| ") and not ln.startswith(("| gate", "|---"))]
    return [(r.split("|")[1].strip(), re.findall(r"`([\w/.]+\.py)::(\w+)`", r.split("|")[4])) for r in rows]


def test_every_gate_row_names_edge_tests_that_exist():
    table = _table()
    assert len(table) >= 40, len(table)
    for gate, tests in table:
        assert tests, f"gate {gate!r} names no edge test"
        for f, name in tests:
            path = ROOT / "tests" / f
            assert path.exists(), (gate, f)
            assert re.search(rf"^def {name}\(", path.read_text(), re.M), (gate, f, name)


def test_every_gate_test_file_is_in_the_table():
    named = {f for _, tests in _table() for f, _ in tests}
    for f in ("test_gates_core.py", "test_gates_layout.py", "test_gates_views.py", "test_gates_benches.py"):
        assert f in named, f
