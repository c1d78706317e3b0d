# latchmargin

A verification kit for our own multi-port register-file cells on sky130A (1.8 V), and the twin register
file it proves: two register files, each read and written by its own processor, each able to copy into
the other in one clock phase (M. Shah, 1992). Margins are measured the way a decoupled-read cell needs
them (no 6T read butterfly on an 8T cell), over corners, with Monte Carlo mismatch that really varies.

## Two commands (they do all the set-up on a fresh `chip` machine)

    make signoff     # the main job: sign-off of the twin register file; reports in reports/
    make test        # the tests (CI runs exactly this, via .ci/run)

Both create `.venv` and install numpy, scipy, pandas, matplotlib, Jinja2, PyYAML, pytest and dask's
`distributed` from PyPI. ngspice, magic, netgen, klayout, openroad, sta, xschem and iverilog are taken from
PATH (`.ci/run` installs from Debian those that Debian has and the machine lacks), the kit from
`$PDK_ROOT/$PDK` (default `/opt/pdk`, `sky130A`): every path into the kit and every program is named in
`latchmargin/tech.py`, and a missing one stops every step at once, naming it, before any tool runs
(`make tools`; `PDK=nokit make tools` says `process kit 'nokit' not found`).

`make test` writes everything (results, reports, runs) under `build/test`, never into the committed
`reports/` or `views/`; each run starts from empty results, so what it judges is what it measured.

Other targets: `make check` (every figure beside its limit, non-zero on FAIL or a missing row),
`make unmet` (the last `make test`'s unmet list), `make release` (a tag, refused while the unmet list holds
a line), `make hand`, `make dc`, `make tran`, `make corners`, `make mc` (40 samples), `make mc1000`,
`make bench-mc`, `make layout`. Each is also `python -m latchmargin <step> --help`.

## The unmet list

Every `make test` ends by printing the unmet list (`python -m latchmargin unmet`, from a shell trap, so a
failing pytest prints it too). It holds exactly:
- `row FILE:ROW`: a row of a spec file (`spec/twin_rf.yaml`, `twin_rf_1v2.yaml`, `cell10t.yaml`,
  `cell6t_p3.yaml`) that this run measured failing (worst value, block, corner, how many points fail,
  limit and brief figure) or never measured where the row applies (MISSING);
- `fault NAME`: a planted fault its check did not catch in this run;
- `brief ID`: an item of the brief's checklist, `spec/brief.yaml`, not proven in this run: each item names
  the tests that must pass, the rows that must be met, the figures that must be measured or the faults that
  must be caught; an item marked `unbuilt` says why and which issue builds it.
It is empty only when every row is met and the whole brief built. A row on it is a miss, never a waiver:
CI passes while each failing or missing row is a `known_misses` entry of `spec/brief.yaml` (with its
measured reason), and fails on any other (`tests/test_ci_signoff.py`), or on a known miss that now passes
(the entry must go). Every stage of the short sign-off has its own verdict, asserted by name
(`test_stage_passed[...]`).

## Where things are

| what | where |
|---|---|
| specification tables (the one place for limits) | `spec/twin_rf.yaml` (1.8 V, the brief), `spec/twin_rf_1v2.yaml` (1.2 V mode, limits from `hand.low_supply_limits`), `spec/cell6t_p3.yaml`, `spec/cell10t.yaml` |
| the brief's checklist and the known misses; the unmet list | `spec/brief.yaml`; `latchmargin/unmet.py` |
| cells (SPICE templates) and their sizes | `latchmargin/cells/` (`cell8t`, `twin_cell`, `cell6t_p3`, `cell10t` + `vvdd_switch`, `sizes.yaml`, `periphery`, `twin_rf` block) |
| benches: one module + one template each | `latchmargin/benches/` (hold_snm, half_select, write_trip, ncurve, leakage, retention, read_disturb, oppoint, read_access, transfer, write_time, pattern, block_timing, mismatch, read_snm, assist_column, read_divided) |
| the ngspice runner | `latchmargin/runner.py` |
| corners, Monte Carlo, extracted re-simulation | `latchmargin/corners.py`, `montecarlo.py`, `extracted.py` (all through `sweep.py`) |
| results and the check | `latchmargin/results.py` -> `build/results/*.csv`; `latchmargin check` |
| hand analysis | `latchmargin/hand.py`, `wires.py` -> `reports/hand_analysis.md` |
| layout generators (Python writing Magic Tcl) | `latchmargin/layout/` (`cell8t.py`, `twin_cell.py`, `cell6t_p3.py`, `cell10t.py`, `tiling.py`, `twin_rf.py` array, `periphery.py`, `block.py` the whole block) |
| layout sign-off (Magic/KLayout DRC, netgen LVS, extraction, peers) | `latchmargin/layout/{drc,lvs,extract,peers,signoff}.py` |
| planted faults | `latchmargin/faults.py` -> `reports/faults.md` |
| the short sign-off CI runs | `latchmargin/ci.py` (its stages), `tests/test_ci_signoff.py`, planted stage failures `tests/test_ci_stages.py` |
| block pins and timing convention | `views/twin_rf16x8_pins.md`; behavioural model `views/twin_rf16x8.v` |
| views (generated, committed) | `views/*.sym` (xschem), `views/*.lef`, `views/*.lib` (Liberty per corner: `*_1v80.lib`, and `*_1v20.lib` of the 1.2 V mode, `make lowvdd`); generators in `latchmargin/views/` |
| datasheet and cell comparison | `latchmargin/datasheet.py` -> `reports/datasheet.md`; `latchmargin/compare.py` -> `reports/cell_compare.md` |
| test inputs we wrote / took from elsewhere | `tests/cases/`, `tests/fixtures/` |

Generated data (GDS, extraction, waveforms, logs) goes to `build/`, never into git. Reports in
`reports/` are generated by the steps above and committed small.

## The sign-off steps (`make signoff` runs them in this order, then `latchmargin check`)

`dc` (hold/half-select butterflies, write trip, N-curve, leakage, retention at tt 27 C) · `tran` (read
on 16 rows, transfer on a row of 8, write on 16 rows, transfer-width sweep) · `hand` (eq. 4.3 read delay
beside the transient read, read-disturb divider, the 1.2 V limits' derivation) · `corners` (every bench at tt/ss/ff/sf/fs x -40/27/125 C) · `liberty` (the
16x8 block characterized per corner -> `views/*.lib`) · `mc` (40 samples, fixed seeds, margin figures at
their worst corners) · `layout` (the cells: DRC both tools, LVS with properties, 3x3 tiling, C extraction,
area vs peers) · `block` (the whole 16x8 block: DRC both tools, LVS with properties, read-gate fault, C and
R+C extraction (resistance on the word, bit and transfer lines, C with coupling on every net), area per bit) · `views` (xschem symbols, LEF) · `block-extracted` (read access, transfer,
write from the block's pins on the extracted block beside schematic) · `extracted` (benches on the
extracted cells) · `pattern` (transistor-level pattern test: schematic 4x4 tt 27 C, extracted 4x4 and the
full R+C-extracted 16x8 at ss 125 C and tt 27 C) · `cell6t`, `cell10t`, `compare` (the next-release cells) ·
`faults` (every planted fault through its check) · `report` · `datasheet`. `make lowvdd` runs the 1.2 V mode (every
bench, Monte Carlo, and the 1.2 V Liberty views: `python -m latchmargin liberty --vdd 1.2`).

Monte Carlo: each sample k re-parses the deck after `setseed k` (one ngspice process per batch of samples),
so every device draws new mismatch from the combined library's `*_mm` sections and sample k reproduces
alone; `tests/test_montecarlo.py` proves that samples differ, reproduce, differ within one sample, and
that the threshold spread matches the library's mismatch model. `--executor dask://HOST:PORT` hands the
same jobs to an existing dask scheduler.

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

## Traps found here (beyond shared/notes/TOOLCHAIN.md)

- ngspice 45 reads a node name at token position 100 or later of an `X` line as a `.param` of the same
  name: a 103-pin block instance whose `vdd` pin met `.param vdd` floated its supply. Bench supply nets
  are therefore `vdd_rail`/`vss_rail` on large instances (`benches/pattern.spice.j2`).
- Without the PDK's own `spinit` (`ngbehavior=hsa`, `ng_nomodcheck`) subcircuit expansion grows roughly
  quadratically with the deck: 81 s at 8x8 twin cells; with it, seconds (`Job.spiceinit`).
- Half-selected at sf -40 C the 8T's N-curve has five crossings (a third equilibrium): the N-curve bench
  reports the count instead of assuming three.

## CI time

`make test` (unit tests plus the short sign-off in `tests/test_ci_signoff.py`) is parallel over the CPUs
the process may use (`runner.workers()`; `LM_WORKERS=n` caps the ngspice processes), and never runs more
ngspice processes than 80 % of the free memory holds (`runner.slots`, `Job.mem_gb`: a whole-block
transient is ~3 GB). pytest closes with a line of the short sign-off's stages, each with its verdict and
time. Measured on clean clones, `CI=true HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` (2 of 8 cores,
the other 6 nearly idle), 2026-12-16:
- before the unmet list (fb75745): 186 passed, 1 xfailed, pytest 30.3 min, the short sign-off 22 min;
- with it (every spec file's rows measured: the 6T and 10T at tt 27 / ss 125 C, the 1.2 V benches at the
  three CI corners and its Monte Carlo at its worst corners, the write checked per Monte Carlo sample):
  236 tests, pytest 42.0 min, the short sign-off 31.5 min of it (hand 1, corners 3.7, layout 0.5, Monte
  Carlo 14.8, faults 2.5, 6T 1, 10T 1.1, 1.2 V benches 3, 1.2 V Monte Carlo 5 min); a second clean clone
  of the final code, 236 passed, pytest 47.1 min, `.ci/run` 48 min, the short sign-off 35 min (stages:
  hand 24 s, corners 208, layout 55, Monte Carlo 944, faults 136, 6T 70, 10T 89, 1.2 V benches 206,
  1.2 V Monte Carlo 370 s).
If it grows past 60 minutes, trim `montecarlo.CI_PLAN` first at its costly points (retention at fs 125 C,
read access and transfer at ss -40 C). The one OpenMP thread per ngspice process (`runner.SPICEINIT`) is
what made 2 cores enough: before it, the Monte Carlo write trip cost ~17 s of CPU per sample instead of
~0.8 s (reports/write_trip_step.md).
