"""Rules of the brief that a test can hold: our circuits use the logic devices only and no ideal element,
the corner set and the Monte Carlo sizes are what the brief asks, and the repository keeps its house rules.
Each is a brief item's proof (spec/brief.yaml)."""
import re
import subprocess

from latchmargin import ROOT, corners, spec, sweep, tech
from latchmargin.benches import pattern
from latchmargin.layout import lvs

SIGNED_OFF_CELLS = ("cell8t", "twin_cell", "twin6_cell", "cell10t", "cell6t_p3")
# SPICE element letters that are ideal or behavioural: controlled sources, arbitrary (B) sources, ideal
# switches, independent sources (stimulus belongs at a block's pins, in the bench), XSPICE models
IDEAL = set("EGFHBSWVIA")


def netlists(tmp_path):
    """{name: text} of every signed-off circuit, as the benches and LVS render it."""
    out = {c: lvs.schematic(c, tmp_path / c).read_text() for c in SIGNED_OFF_CELLS}
    out["twin_rf (wires)"] = pattern.block_netlist(*pattern.FULL, wires_on=True)
    out["twin_rf"] = pattern.block_netlist(*pattern.FULL)
    return out


def elements(text):
    text = re.sub(r"\n\+", " ", text)
    return [ln.split() for ln in text.splitlines() if ln.strip() and ln.lstrip()[0] not in "*.$"]


def test_cells_use_only_the_logic_devices(tmp_path):
    for name, text in netlists(tmp_path).items():
        defined = set(re.findall(r"^\.subckt\s+(\S+)", text, re.M | re.I))
        for e in elements(text):
            if e[0][0] in "Xx":
                model = next(w for w in reversed(e) if "=" not in w)
                assert model in (tech.NFET, tech.PFET) or model in defined, (name, e)
        assert not re.search(r"sky130_fd_(bd|sc)_|sram", text, re.I), name    # no kit cell or bitcell


def test_cells_have_no_ideal_elements(tmp_path):
    for name, text in netlists(tmp_path).items():
        bad = [e for e in elements(text) if e[0][0].upper() in IDEAL]
        assert not bad, (name, bad[:3])
        assert elements(text), name


def test_a_planted_ideal_element_is_found(tmp_path):
    text = lvs.schematic("cell8t", tmp_path).read_text().replace(".ends", "Eplant Q 0 QB 0 1\n.ends")
    assert [e for e in elements(text) if e[0][0].upper() in IDEAL]


def test_ncurve_bench_reports_its_crossings():
    ms = sweep.run_plan([("ncurve", [("tt", 27)], {"blocks": ("cell8t",)})])
    got = {m.figure: m.value for m in ms}
    assert got["ncurve_crossings"] == 3, got          # stable, metastable, stable
    assert got["svnm"] > 0 and got["sinm"] > 0, got


def test_every_corner_and_temperature_simulates():
    """The brief's corner set is the sweep's, and the 8T holds at each point of it (its own simulation)."""
    assert tech.CORNERS == ["tt", "ss", "ff", "sf", "fs"] and tech.TEMPS == [-40, 27, 125]
    assert sorted(corners.ALL_POINTS) == sorted((c, t) for c in tech.CORNERS for t in tech.TEMPS)
    ms = sweep.run_plan([("hold_snm", corners.ALL_POINTS, {"blocks": ("cell8t",)})])
    got = {(m.corner, m.temp_c): m.value for m in ms if m.figure == "hold_snm"}
    assert sorted(got) == sorted(corners.ALL_POINTS)
    assert all(spec.load()["hold_snm"].passes(v) for v in got.values()), got
    assert len(set(got.values())) == len(got)          # every point a different simulation


def test_make_mc1000_runs_1000_samples():
    p = subprocess.run(["make", "-n", "mc1000"], cwd=ROOT, capture_output=True, text=True,
                       stdin=subprocess.DEVNULL)
    assert p.returncode == 0 and re.search(r"-m latchmargin mc --samples 1000\b", p.stdout), p.stdout


def test_nothing_is_skipped_in_tests():
    # pytest's skip markers and calls, spelt so that this file does not match itself
    words = re.compile(r"pytest\.(mark\.)?(skip|skip" + "if|x" + "fail)\b|importor" + "skip")
    for path in (ROOT / "tests").rglob("*.py"):
        found = words.findall(path.read_text())
        assert not found, (path, found)


def test_gitignore_and_tracked_files():
    ignored = (ROOT / ".gitignore").read_text().split()
    for pat in ("build/", "*.gds", "*.raw", "*.ext", "*.spef", "*.def", "*.log"):
        assert pat in ignored, pat
    files = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True, check=True,
                           stdin=subprocess.DEVNULL).stdout.split()
    bad = [f for f in files if re.search(r"\.(gds|gds2|oas|raw|ext|sim|nodes|lyrdb|vcd|fst|spef|def|log)$", f)
           or f.startswith("build/")]
    assert not bad, bad


def test_limits_within_a_factor_of_2_of_the_brief_with_a_reason():
    for path in sorted((ROOT / "spec").glob("*.yaml")):
        if path.name == "brief.yaml":
            continue
        for name, r in spec.load(path).items():
            if r.limit != r.brief_limit:     # (a row the brief gives no figure for: its own written reason)
                assert r.revised_because, (path.name, name)
                assert r.brief_limit != r.brief_limit or 0.5 <= r.limit / r.brief_limit <= 2.0, \
                    (path.name, name, r.limit, r.brief_limit)


def test_no_march_native():
    """No file that builds or runs anything (Makefile, CI script, Python, shell, Tcl, pyproject) passes
    gcc the native-architecture flag (the brief's own text may name it)."""
    flag = "-march=" + "native"
    files = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True, check=True,
                           stdin=subprocess.DEVNULL).stdout.split()
    built = [f for f in files if f in ("Makefile", "pyproject.toml", ".ci/run") or f.endswith((".py", ".sh", ".tcl", ".mk"))]
    assert "Makefile" in built and ".ci/run" in built
    hits = [f for f in built if flag in (ROOT / f).read_text(errors="ignore")]
    assert not hits, hits


def _py_calls():
    """Every call in the project's tracked Python (latchmargin, tests, scripts) as (file, line, ast.Call)."""
    import ast
    files = subprocess.run(["git", "ls-files", "*.py"], cwd=ROOT, capture_output=True, text=True, check=True,
                           stdin=subprocess.DEVNULL).stdout.split()
    for f in files:
        for node in ast.walk(ast.parse((ROOT / f).read_text(), f)):
            if isinstance(node, ast.Call):
                yield f, node.lineno, node


def _name(call) -> str:
    import ast
    fn = call.func
    return f"{fn.value.id}.{fn.attr}" if isinstance(fn, ast.Attribute) and isinstance(fn.value, ast.Name) else ""


def test_no_limit_by_seconds_and_no_tool_waits_on_input():
    """Limits are by count: no call anywhere passes a wall-clock timeout (ngspice ends by its own iteration
    and step limits, the Liberty search by rounds), and every program we start gets no stdin, so a tool
    that stops at a prompt ends instead of waiting."""
    calls = list(_py_calls())
    timed = [f"{f}:{n}" for f, n, c in calls if any(k.arg == "timeout" for k in c.keywords)]
    assert not timed, timed
    started = [(f, n, c) for f, n, c in calls if _name(c) in ("subprocess.run", "subprocess.Popen",
                                                                "subprocess.check_output", "subprocess.call")]
    assert len(started) > 15
    no_stdin = [f"{f}:{n}" for f, n, c in started if not any(k.arg in ("stdin", "input") for k in c.keywords)]
    assert not no_stdin, no_stdin
    src = "\n".join((ROOT / f).read_text() for f in {f for f, _, _ in calls})
    assert "Timeout" "Expired" not in src and "signal" ".alarm" not in src   # (split: this file says them)
