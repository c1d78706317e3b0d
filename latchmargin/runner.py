"""The one ngspice runner.

Renders a Jinja2 bench template (readable SPICE under latchmargin/benches and latchmargin/cells), runs
`ngspice -b` on it, and parses the lines the bench prints:

    LM_SAMPLE k          start of Monte Carlo sample k (seed k)
    LM name=value        one measured figure

A run that crashes or does not converge, or a figure that a bench promised and did not print, raises
SimError naming the bench, corner, temperature, sample and log. Nothing is ever defaulted to zero.

Monte Carlo: the deck loads the `<corner>_mm` library section; before each sample the control script does
`setseed k` then `reset`, which re-parses the deck so every device instance draws new mismatch while the
library text stays in memory (see shared/notes/TOOLCHAIN.md: `.options seed` would freeze the draw).
Sample k always gets seed k, so any sample re-runs alone and gives the same figure.
"""
from __future__ import annotations

import hashlib
import math
import os
import re
import subprocess
import threading
import time
from concurrent.futures import Executor, ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import jinja2

from latchmargin import BUILD, PKG, cells, claim_build, tech

_env = jinja2.Environment(
    loader=jinja2.FileSystemLoader([str(PKG / "benches"), str(PKG / "cells")]),
    undefined=jinja2.StrictUndefined, keep_trailing_newline=True, trim_blocks=True, lstrip_blocks=True)

# Messages after which ngspice's numbers cannot be trusted.
FATAL = [r"simulation\(s\) aborted", r"[Tt]imestep too small", r"DC solution failed",
         r"no simulations run", r"[Uu]nknown (subckt|model)", r"Could not find", r"singular matrix",
         r"Error on line", r"unable to find definition"]
_fatal_re = re.compile("|".join(FATAL))
_lm_re = re.compile(r"^LM (\w+)=(\S*)\s*$")
_sample_re = re.compile(r"^LM_SAMPLE (\d+)\s*$")


def add_template_dir(path) -> None:
    """Let templates outside the package (tests/cases) be rendered too."""
    if str(path) not in _env.loader.searchpath:
        _env.loader.searchpath.append(str(path))


class SimError(RuntimeError):
    pass


@dataclass
class Job:
    bench: str                    # name used in errors and the build folder
    template: str                 # e.g. "hold_snm.spice.j2"
    params: dict = field(default_factory=dict)
    corner: str = "tt"
    temp: float = 27
    vdd: float = 1.8
    samples: list[int] | None = None   # None: no mismatch; list: Monte Carlo seeds
    expect: list[str] = field(default_factory=list)   # figures that must be printed (per sample)
    tag: str = ""                 # a readable hint in the folder name (uniqueness comes from key())
    mem_gb: float = 0.5           # peak resident memory of its ngspice process (run() keeps the sum in RAM)
    spiceinit: str = ""           # text of a .spiceinit in the run folder (ngspice reads it before the deck)

    def key(self) -> str:
        """Hash of everything that changes the deck but the samples: template, every parameter (sizes,
        netlist kind and extracted netlists, faults, stimulus), corner, temperature, supply, .spiceinit.
        params["data"] (a folder derived from this key) is left out."""
        what = [self.bench, self.template, self.corner, self.temp, self.vdd, self.spiceinit,
                {k: v for k, v in self.params.items() if k != "data"}]
        return hashlib.sha1(_canon(what).encode()).hexdigest()[:10]

    @property
    def family(self) -> str:
        """The folder name of this deck without its samples: corner, temperature, supply, tag, netlist
        kind, then key(). Monte Carlo batches of one job share it (dc.make_job keeps sample data there)."""
        t = f"{self.temp:g}".replace("-", "m")
        v = "" if self.vdd == 1.8 else "_" + f"{self.vdd:g}".replace(".", "v")
        kind = self.params.get("netlist", "")
        kind = f"_{kind}" if isinstance(kind, str) and kind and kind != "schematic" else ""
        return f"{self.corner}_{t}C{v}{('_' + self.tag) if self.tag else ''}{kind}_{self.key()}"

    @property
    def name(self) -> str:
        """The run folder's name: family plus the sample range, so no two jobs that differ in anything
        that changes the deck share a folder (tests/test_runner.py runs a clean and a faulty job side by
        side)."""
        s = f"_mc{self.samples[0]}-{self.samples[-1]}" if self.samples else ""
        return self.family + s

    @property
    def workdir(self) -> Path:
        return BUILD / "runs" / self.bench / self.name

    def where(self, sample=None) -> str:
        s = f" sample {sample}" if sample is not None else ""
        return f"bench {self.bench}, corner {self.corner}, {self.temp:g} C{s}"


def _canon(x) -> str:
    """A text of x that is the same for equal values in any process (dict order, tuple/list, Path)."""
    if isinstance(x, dict):
        return "{" + ",".join(f"{_canon(k)}:{_canon(v)}" for k, v in sorted(x.items(), key=lambda kv: str(kv[0]))) + "}"
    if isinstance(x, (list, tuple)):
        return "[" + ",".join(_canon(v) for v in x) + "]"
    if isinstance(x, float):
        return repr(x)
    return repr(str(x)) if not isinstance(x, (int, bool, type(None))) else repr(x)


@dataclass
class Result:
    job: Job
    measures: dict            # sample (None for nominal) -> {figure: float}
    workdir: Path
    seconds: float

    @property
    def nominal(self) -> dict:
        return self.measures[None]


def render(job: Job, workdir: Path) -> str:
    ctx = dict(job.params)
    ctx.update(model_lib=str(tech.MODEL_LIB), lib_section=job.corner + ("_mm" if job.samples else ""),
               corner=job.corner, temp=job.temp, vdd=job.vdd, samples=job.samples or [None],
               out=str(workdir), nfet=tech.NFET, pfet=tech.PFET, bench=job.bench)
    ctx.setdefault("sizes", cells.nominal())
    return _env.get_template(job.template).render(**ctx)


def parse(job: Job, text: str, log: Path) -> dict:
    measures: dict = {}
    current = None
    if not job.samples:
        measures[None] = {}
    for line in text.splitlines():
        m = _sample_re.match(line)
        if m:
            current = int(m.group(1))
            measures[current] = {}
            continue
        m = _lm_re.match(line)
        if m:
            if current is None and job.samples:
                raise SimError(f"{job.where()}: figure printed outside a sample; log {log}")
            try:
                measures[current][m.group(1)] = float(m.group(2))
            except ValueError:
                measures[current][m.group(1)] = math.nan   # printed but empty: measure failed
    for s in (job.samples or [None]):
        got = measures.get(s)
        if got is None:
            raise SimError(f"{job.where(s)}: sample never ran; log {log}")
        missing = [e for e in job.expect if e not in got or got[e] != got[e]]
        if missing:
            raise SimError(f"{job.where(s)}: missing figure(s) {', '.join(missing)}; log {log}")
    return measures


# Every deck: one OpenMP thread per ngspice process. The runner already runs one process per CPU (workers());
# ngspice's default threads then wait, spinning, for CPU the other processes hold, at every device load of
# every time point: the write-trip Monte Carlo took 5x the CPU per sample with them, same figures to every
# printed digit (reports/write_trip_step.md).
SPICEINIT = "set num_threads=1\n"


# Run folders in use by a running job of this process: a second job with the same folder is an error, never
# a silent overwrite (Job.name makes that impossible for jobs whose decks differ).
_busy: set = set()
_busy_lock = threading.Lock()


def run_job(job: Job) -> Result:
    """Render, simulate and parse one job in its own ngspice process, in its own folder.

    No wall-clock limit: ngspice ends every analysis by its own counts (DC: itl1/itl2 iterations per
    point, then gmin and source stepping; transient: itl4 iterations per time point and "timestep too
    small" below its minimum step), and every control loop of a deck runs a fixed number of times. A run
    that ends that way is a SimError naming the message (FATAL)."""
    claim_build()
    workdir = job.workdir
    with _busy_lock:
        if workdir in _busy:
            raise SimError(f"{job.where()}: run folder {workdir} is in use by another job of this run")
        _busy.add(workdir)
    try:
        return _run_in(job, workdir)
    finally:
        with _busy_lock:
            _busy.discard(workdir)


def _run_in(job: Job, workdir: Path) -> Result:
    workdir.mkdir(parents=True, exist_ok=True)
    deck = workdir / "deck.spice"
    log = workdir / "ngspice.log"
    deck.write_text(render(job, workdir))
    (workdir / ".spiceinit").write_text(SPICEINIT + job.spiceinit)
    t0 = time.time()
    p = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, capture_output=True, text=True,
                       stdin=subprocess.DEVNULL)
    text = p.stdout + "\n" + p.stderr
    log.write_text(text)
    why, sample = failure(text, p.returncode)
    if why:
        raise SimError(f"{job.where(sample)}: ngspice failed ({why}); log {log}")
    return Result(job, parse(job, text, log), workdir, time.time() - t0)


def failure(text: str, returncode: int) -> tuple[str, int | None]:
    """('', None) for a clean ngspice run; else (why, the sample that was running when it broke): a
    non-zero exit, or any FATAL message even with exit code 0 (ngspice exits 0 after many of them)."""
    bad = _fatal_re.search(text)
    if returncode == 0 and not bad:
        return "", None
    sample = None
    for m in re.finditer(_sample_re.pattern, text[: bad.start()] if bad else text, re.M):
        sample = int(m.group(1))
    return (bad.group(0) if bad else f"exit code {returncode}"), sample


MC_BATCH = 10


def workers() -> int:
    """The CPUs this process may run on; LM_WORKERS caps it when several jobs share one machine.

    os.sched_getaffinity (Linux) rather than os.cpu_count(): under taskset or a CPU-limited container
    cpu_count() still reports every CPU of the host, and 8 ngspice processes on 2 allowed cores only
    time-slice (more memory, no speed)."""
    try:
        n = len(os.sched_getaffinity(0))
    except AttributeError:   # no sched_getaffinity (macOS, Windows)
        n = os.cpu_count() or 1
    cap = int(os.environ.get("LM_WORKERS", "0"))
    return min(cap, n) if cap > 0 else max(n, 1)


def available_gb() -> float:
    """MemAvailable of /proc/meminfo in GB (inf where there is none)."""
    try:
        for line in Path("/proc/meminfo").read_text().splitlines():
            if line.startswith("MemAvailable:"):
                return int(line.split()[1]) / 2 ** 20
    except OSError:
        pass
    return math.inf


def slots(jobs: list[Job]) -> int:
    """How many of these jobs may run at once: workers(), and no more than 80 % of the available memory
    holds at the largest job's mem_gb (a whole-block transient is ~3 GB: two 6-worker Liberty runs on a
    24 GB machine were cut short by the kernel's OOM killer)."""
    big, free = max((j.mem_gb for j in jobs), default=0.5), available_gb()
    if big <= 0 or free == math.inf:
        return workers()
    return max(1, min(workers(), int(0.8 * free // big)))


def _split(job: Job, n: int) -> list[Job]:
    """Split a Monte Carlo job into n batches; each keeps seed k for sample k."""
    if not job.samples or n <= 1 or len(job.samples) == 1:
        return [job]
    size = math.ceil(len(job.samples) / n)
    parts = []
    for i in range(0, len(job.samples), size):
        parts.append(Job(**{**job.__dict__, "samples": job.samples[i:i + size]}))
    return parts


def run(jobs: list[Job], executor: Executor | None = None, progress=None) -> list[Result]:
    """Run jobs in parallel (over workers() by default, or any concurrent.futures Executor).

    Monte Carlo jobs are split in batches across the workers; their results are merged back, one Result
    per job, in the order given."""
    # Monte Carlo jobs split so no batch exceeds MC_BATCH samples: the slow transient benches then
    # spread over all workers instead of running 40 samples in one process
    per_job = max(1, workers() // max(1, len(jobs)))
    parts = [_split(j, max(per_job, math.ceil(len(j.samples or []) / MC_BATCH))) for j in jobs]
    seen: dict = {}
    for p in (p for ps in parts for p in ps):
        if p.workdir in seen:
            raise SimError(f"{p.where()} and {seen[p.workdir].where()}: two jobs of one run would share the "
                           f"run folder {p.workdir} (the same deck twice?)")
        seen[p.workdir] = p
    own = executor is None
    ex = executor or ThreadPoolExecutor(max_workers=slots(jobs))
    try:
        futures = [[ex.submit(run_job, part) for part in ps] for ps in parts]
        results = []
        done = 0
        total = sum(len(f) for f in futures)
        for job, fs in zip(jobs, futures):
            merged: dict = {}
            secs = 0.0
            wd = None
            for f in fs:
                r = f.result()
                merged.update(r.measures)
                secs += r.seconds
                wd = wd or r.workdir
                done += 1
                if progress:
                    progress(done, total)
            results.append(Result(job, merged, wd, secs))
        return results
    finally:
        if own:
            ex.shutdown(wait=True, cancel_futures=True)


def run_one(job: Job) -> Result:
    return run([job])[0]
