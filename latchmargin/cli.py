"""Command line: `python -m latchmargin <step>`; each sign-off step is a subcommand."""
from __future__ import annotations

import argparse
import importlib
import sys
import time
import traceback

# step -> (module:function, help). Each function takes the parsed args and returns True on success.
STEPS = {
    "hand":     ("latchmargin.hand:main", "hand analysis (eq. 4.3, read-disturb divider) -> reports/hand_analysis.md"),
    "dc":       ("latchmargin.benches.dc:main", "DC benches of the 8T and twin cells at tt 27 C"),
    "tran":     ("latchmargin.benches.tran:main", "transient benches: read on 16 rows, transfer, write"),
    "corners":  ("latchmargin.corners:main", "every bench over tt/ss/ff/sf/fs at -40/27/125 C"),
    "mc":       ("latchmargin.montecarlo:main", "Monte Carlo of the margin figures at the worst corners"),
    "bench-mc": ("latchmargin.montecarlo:bench", "cost per Monte Carlo sample against a bare solve"),
    "extracted": ("latchmargin.extracted:main", "DC and transient benches on the extracted cells, beside schematic"),
    "block":    ("latchmargin.layout.block:main", "16x8 block layout: DRC, LVS, fault, C/RC extraction, area"),
    "block-extracted": ("latchmargin.benches.block_timing:main",
                        "read access, transfer, write on the extracted 16x8 block beside schematic -> reports/block_extracted.md"),
    "views":    ("latchmargin.views.lef:main", "xschem symbols and LEF of the block and cells -> views/, reports/views.md"),
    "pattern":  ("latchmargin.benches.pattern:main",
                 "transistor-level pattern test of the twin register file, schematic and extracted block"),
    "layout":   ("latchmargin.layout.signoff:main", "cell layouts: DRC, LVS, extraction, area"),
    "cell6t":   ("latchmargin.cell6t:main", "pseudo three-port 6T cell: read/hold SNM, write, read access, leakage, retention at the worst corners, layout -> reports/cell6t_p3.md"),
    "compare":  ("latchmargin.compare:main", "6T pseudo-3-port vs 8T (vs 10T) from the results -> reports/cell_compare.md"),
    "faults":   ("latchmargin.faults:main", "planted faults through the checks that must catch them -> reports/faults.md"),
    "ci":       ("latchmargin.ci:cli", "the short sign-off CI runs (latchmargin.ci.STAGES): every stage's verdict, every spec file's rows"),
    "lowvdd":   ("latchmargin.lowvdd:main", "1.2 V mode: every bench at every corner and Monte Carlo at 1.2 V -> reports/vdd_1v2.md"),
    "liberty":  ("latchmargin.views.liberty:main", "Liberty views of the 16x8 block per corner -> views/*.lib, reports/liberty.md"),
    "cell10t":  ("latchmargin.cell10t:main", "10T cell with write assist and divided read bitlines -> reports/cell10t.md"),
    "report":   ("latchmargin.report:main", "write reports/signoff.md from the results"),
    "datasheet": ("latchmargin.datasheet:main", "write reports/datasheet.md: pins, every row at every corner, MC, area, plots"),
}
# hand after tran: its report puts eq. 4.3 beside the transient read (run before it, that reads "not run yet")
# liberty after block: the .lib's area is the block step's (views.liberty.block_area)
SIGNOFF = ["dc", "tran", "hand", "corners", "mc", "layout", "block", "liberty", "views", "block-extracted", "extracted", "pattern", "cell6t", "cell10t", "compare", "faults", "report", "datasheet"]


def _call(step: str, args) -> bool:
    mod, fn = STEPS[step][0].split(":")
    try:
        m = importlib.import_module(mod)
    except ModuleNotFoundError as e:
        if e.name and e.name.startswith("latchmargin"):
            print(f"[{step}] not built yet ({e.name}): FAIL")
            return False
        raise
    t0 = time.time()
    try:
        ok = bool(getattr(m, fn)(args))
    except Exception as e:    # the step fails naming what broke; the sign-off's other steps still run
        traceback.print_exc()
        print(f"[{step}] FAILED: {type(e).__name__}: {e}")
        return False
    print(f"[{step}] {'done' if ok else 'FAILED'} in {time.time() - t0:.0f} s")
    return ok


def main(argv=None) -> int:
    p = argparse.ArgumentParser(prog="latchmargin", description=__doc__)
    sub = p.add_subparsers(dest="cmd", required=True)
    sub.add_parser("tools", help="check that sky130A and every program the project runs are present")
    sub.add_parser("unmet", help="the unmet list: spec rows not met, faults not caught, brief items not built "
                   "(--strict: non-zero while it holds a line)", add_help=False)
    c = sub.add_parser("check", help="print every figure beside its limit; non-zero exit on FAIL or missing")
    c.add_argument("--complete", action="store_true", help="require every corner a spec row names")
    c.add_argument("--spec", default="", help="spec file, e.g. spec/twin_rf_1v2.yaml: that supply's results "
                   "against its limits, beside the 1.8 V figures")
    for name, (_, h) in STEPS.items():
        s = sub.add_parser(name, help=h)
        s.add_argument("--full", action="store_true", help="full form (more points, corners or samples)")
        if name in ("mc", "lowvdd"):
            s.add_argument("--samples", type=int, default=40)
            s.add_argument("--executor", default="", help="dask://HOST:PORT hands samples to a dask scheduler")
        if name in ("dc", "tran", "corners", "mc", "liberty"):
            s.add_argument("--vdd", type=float, default=None,
                           help="supply (V) of every deck, e.g. 1.2 (limits from the spec file of that vdd)")
    s = sub.add_parser("signoff", help="the whole sign-off: " + ", ".join(SIGNOFF) + ", then check")
    s.add_argument("--full", action="store_true")
    argv = sys.argv[1:] if argv is None else list(argv)
    if argv[:1] == ["unmet"]:     # its own options (unmet.main)
        from latchmargin import unmet
        return unmet.main(argv[1:])
    args = p.parse_args(argv)

    from latchmargin import tech
    if args.cmd not in ("check",):
        # the kit and every tool first, naming what is missing, before any step starts a program
        try:
            tech.require()
        except tech.ToolMissing as e:
            print(f"latchmargin: {e}", file=sys.stderr)
            return 2
    if args.cmd == "tools":
        print(f"tools: {' '.join(tech.TOOLS)} found; kit {tech.PDK_DIR}; models {tech.MODEL_LIB}")
        return 0
    if args.cmd != "check":
        # one process per build folder: a second sign-off on the same build/ stops here, naming the first
        from latchmargin import BuildBusy, claim_build
        try:
            claim_build()
        except BuildBusy as e:
            print(f"latchmargin: {e}", file=sys.stderr)
            return 2
    if args.cmd == "check":
        from latchmargin import results
        return 0 if results.check(complete=args.complete, spec_path=args.spec or None) else 1
    if args.cmd == "signoff":
        ok = True
        for step in SIGNOFF:
            args.samples, args.executor = 40, ""
            ok = _call(step, args) and ok
        from latchmargin import results
        ok = results.check() and ok
        return 0 if ok else 1
    return 0 if _call(args.cmd, args) else 1
