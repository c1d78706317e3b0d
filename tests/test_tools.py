"""A wrong kit or a missing program stops the project at once, naming it, before any tool runs; the tools
run with an empty HOME; every ngspice run reads its own one-thread .spiceinit, never ~/.spiceinit."""
import os
import subprocess
import sys
from pathlib import Path

import pytest

from latchmargin import ROOT, runner, tech
from latchmargin.layout import drc, extract


def latchmargin(*args, tmp_path, **env):
    e = {**os.environ, "LM_BUILD": str(tmp_path / "build"), "LM_REPORTS": str(tmp_path / "reports"), **env}
    return subprocess.run([sys.executable, "-m", "latchmargin", *args], cwd=ROOT, env=e, capture_output=True,
                          text=True, stdin=subprocess.DEVNULL)


@pytest.mark.parametrize("step", ["tools", "dc", "layout"])
def test_pdk_nokit_fails_naming_nokit_before_any_tool_runs(step, tmp_path):
    p = latchmargin(step, tmp_path=tmp_path, PDK="nokit")
    assert p.returncode == 2, p.stdout + p.stderr
    assert "nokit" in p.stderr and "not found" in p.stderr, p.stderr
    assert not (tmp_path / "build").exists()          # nothing ran, nothing was written


def test_every_tool_is_checked(tmp_path):
    p = latchmargin("tools", tmp_path=tmp_path)
    assert p.returncode == 0, p.stderr
    assert set(tech.TOOLS) >= {"ngspice", "magic", "netgen", "klayout", "openroad", "sta", "xschem", "iverilog"}
    assert all(t in p.stdout for t in tech.TOOLS), p.stdout


@pytest.mark.parametrize("gone", ["netgen", "ngspice", "sta"])
def test_a_path_without_netgen_fails_naming_it(gone, tmp_path):
    """PATH holds every program the project runs but `gone` (links in a folder of the test's own)."""
    bin_ = tmp_path / "bin"
    bin_.mkdir()
    for t in tech.TOOLS:
        if t != gone:
            (bin_ / t).symlink_to(Path(__import__("shutil").which(t)))
    p = latchmargin("tools", tmp_path=tmp_path, PATH=str(bin_))
    assert p.returncode == 2, p.stdout + p.stderr
    assert p.stderr.strip().endswith(f"required tool(s) not on PATH: {gone}"), p.stderr
    p = latchmargin("dc", tmp_path=tmp_path, PATH=str(bin_))    # a step stops before it runs anything
    assert p.returncode == 2 and gone in p.stderr and not (tmp_path / "build").exists(), p.stderr


def test_a_kit_file_missing_is_named(tmp_path, monkeypatch):
    monkeypatch.setattr(tech, "KIT_FILES", [*tech.KIT_FILES, tech.PDK_DIR / "libs.tech" / "nokit.tech"])
    with pytest.raises(tech.ToolMissing, match="nokit.tech"):
        tech.require()


def test_ngspice_and_magic_run_with_an_empty_home(tmp_path, monkeypatch):
    home = tmp_path / "home"
    home.mkdir()
    monkeypatch.setenv("HOME", str(home))
    r = runner.run_job(runner.Job("empty_home", "leak_smoke.spice.j2", tag="home"))
    assert r.nominal, r
    log = drc.magic("puts [tech name]", tmp_path / "magic", "home")
    assert tech.PDK in log


def test_every_ngspice_run_has_its_own_one_thread_spiceinit(tmp_path, monkeypatch):
    """Both places that start ngspice (the runner, the extracted-netlist op check) write .spiceinit beside
    the deck; with HOME holding a .spiceinit that would break the run, both still run."""
    home = tmp_path / "home"
    home.mkdir()
    (home / ".spiceinit").write_text("set num_threads=64\nthis is not a command\n")
    monkeypatch.setenv("HOME", str(home))
    r = runner.run_job(runner.Job("spiceinit", "leak_smoke.spice.j2", tag="own"))
    assert (r.workdir / ".spiceinit").read_text().startswith("set num_threads=1\n")
    net = tmp_path / "pex" / "inv.spice"
    net.parent.mkdir()
    net.write_text(f".subckt inv A Y VDD VSS\nX0 Y A VDD VDD {tech.PFET} w=0.84 l=0.15\n"
                   f"X1 Y A VSS VSS {tech.NFET} w=0.42 l=0.15\n.ends inv\n")
    idd = extract.simulate(net, "inv", ["A", "Y", "VDD", "VSS"], high=("A",))   # pfet off: leakage only
    assert 0 < idd < 1e-6
    assert (net.parent / ".spiceinit").read_text().startswith("set num_threads=1\n")
    callers = [p for p in (ROOT / "latchmargin").rglob("*.py") if '["ngspice"' in p.read_text()]
    assert sorted(p.name for p in callers) == ["extract.py", "runner.py"], callers
