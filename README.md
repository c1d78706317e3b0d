# latchmargin

A verification kit for our own multi-port register-file cells on sky130A (1.8 V), and the twin register
file it proves: two register files, each read and written by its own processor, each able to copy into
the other in one clock phase (M. Shah, 1992). Margins are measured the way a decoupled-read cell needs
them (no 6T read butterfly on an 8T cell), over corners, with Monte Carlo mismatch that really varies.

## Two commands (they do all the set-up on a fresh `chip` machine)

    make signoff     # the main job: sign-off of the twin register file; reports in reports/
    make test        # the tests (CI runs exactly this, via .ci/run)

Both create `.venv` and install numpy, scipy, pandas, matplotlib, Jinja2, PyYAML and pytest from PyPI.
ngspice, magic, netgen and klayout are taken from PATH, the models from `$PDK_ROOT/$PDK` (default
`/opt/pdk`, `sky130A`); a missing tool stops the run at once with its name (`make tools`).

Other targets: `make check` (every figure beside its limit, non-zero on FAIL or a missing row),
`make hand`, `make dc`, `make tran`, `make corners`, `make mc` (40 samples), `make mc1000`,
`make bench-mc`, `make layout`. Each is also `python -m latchmargin <step> --help`.

## Where things are

| what | where |
|---|---|
| specification table (the one place for limits) | `spec/twin_rf.yaml` |
| cells (SPICE templates) and their sizes | `latchmargin/cells/` (`cell8t`, `twin_cell`, `sizes.yaml`) |
| benches: one module + one template each | `latchmargin/benches/` |
| the ngspice runner | `latchmargin/runner.py` |
| results and the check | `latchmargin/results.py` -> `build/results/*.csv` |
| hand analysis | `latchmargin/hand.py` -> `reports/hand_analysis.md` |
| layout generators (Python writing Magic Tcl) | `latchmargin/layout/` |
| test inputs we wrote / took from elsewhere | `tests/cases/`, `tests/fixtures/` |

Generated data (GDS, extraction, waveforms, logs) goes to `build/`, never into git.

## The twin cell

Each half is an 8T cell (6T core written through two nfets on WWL, plus a read stack on RBL) whose loop
closes through an always-on feedback nfet `fb`; the transfer nfet of the other half overpowers `fb`:

     A:  D_A -[INVa]- Q_A -[INVb]- QB_A -+-[fb]- D_A
                                         |
                                  [xfer, gate TA2B]      (mirror: QB_B -[xfer, gate TB2A]- D_A)
                                         |
     B:  D_B -[INVa]- Q_B -[INVb]- QB_B -+-[fb]- D_B

Raising TA2B copies A into B in one phase; A only sees a load on its driven node QB_A. The copy is a
ratioed fight of `xfer` against `fb`, so the transfer time depends on the transfer width: at minimum width
(equal to `fb`) the copy fails, which the benches keep as a planted fault.
