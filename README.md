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

Two 8T cells (file A, file B; each a 6T core written through two nfets on WWL plus a read stack on RBL)
joined by two transfer stacks, one per direction (`latchmargin/cells/twin_cell.spice.j2`):

      Q_B  --[ta_d1, gate QB_A]--+
                                 XA2B --[ta_en, gate TA2B]-- VSS        (B->A: the mirror, TB2A)
      QB_B --[ta_d2, gate Q_A ]--+

Raising TA2B copies A into B in one phase: the stack pulls down whichever node of B must become 0, like a
write whose bitlines are gated by A's data. A sees only gate load, so it cannot be disturbed. The copy is
a ratioed fight of a 2-high nfet stack against B's pull-up, so the transfer time depends on the transfer
width; at minimum width the copy fails at slow-n corners, a planted fault the benches keep.
