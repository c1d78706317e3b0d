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
| cells (SPICE templates) and their sizes | `latchmargin/cells/` (`cell8t`, `twin_cell`, `twin6_cell` (the six-device twin the block layout is still drawn on), `cell6t_p3`, `cell10t` + `vvdd_switch`, `sizes.yaml`, `periphery` (drivers and the twin's transfer control), `twin_rf` block) |
| what the benches know of the layout: each array cell's measured view (pitch, ad/as/pd/ps per device, R and C per um with coupling of each array line), generated, committed, checked | `latchmargin/cells/<cell>_layout.yaml` from `latchmargin/layout/cellview.py` (`python -m latchmargin.layout.cellview [--check]`); read by `wires.py` and the cell templates (`cells/junctions.j2`) |
| benches: one module + one template each | `latchmargin/benches/` (hold_snm, half_select, write_trip, ncurve, leakage, retention, read_disturb, oppoint, read_access, transfer, write_time, pattern, block_timing, mismatch, read_snm, assist_column, read_divided) |
| the ngspice runner | `latchmargin/runner.py` |
| corners, Monte Carlo, extracted re-simulation | `latchmargin/corners.py`, `montecarlo.py`, `extracted.py` (all through `sweep.py`) |
| results and the check | `latchmargin/results.py` -> `build/results/*.csv`; `latchmargin check` |
| hand analysis | `latchmargin/hand.py`, `wires.py` -> `reports/hand_analysis.md` |
| layout generators (Python writing Magic Tcl) | `latchmargin/layout/` (`cell8t.py` the thin-cell 8T and its tap strap row, `twin_cell.py` the thin twin cell (two thin 8T halves, one transfer pair) and its strap row, `cell8t_row.py` the earlier row-style 8T that the six-device twin, 10T and 6T are still drawn on, `twin6_cell.py` the six-device twin, `cell6t_p3.py`, `cell10t.py`, `tiling.py`, `twin_rf.py` array, `periphery.py`, `block.py` the whole block) |
| layout sign-off (Magic/KLayout DRC, netgen LVS, extraction, peers) | `latchmargin/layout/{drc,lvs,extract,peers,signoff}.py` |
| planted faults | `latchmargin/faults.py` -> `reports/faults.md` |
| the short sign-off CI runs | `latchmargin/ci.py` (its stages), `tests/test_ci_signoff.py`, planted stage failures `tests/test_ci_stages.py` |
| block pins and timing convention | `views/twin_rf16x8_pins.md`; behavioural model `views/twin_rf16x8.v` |
| views (generated, committed) | `views/*.sym` (xschem), `views/*.lef`, `views/*.lib` (Liberty per corner: `*_1v80.lib`, and `*_1v20.lib` of the 1.2 V mode, `make lowvdd`); generators in `latchmargin/views/` |
| datasheet and cell comparison | `latchmargin/datasheet.py` -> `reports/datasheet.md`; `latchmargin/compare.py` -> `reports/cell_compare.md` |
| test inputs we wrote; the brief's specification table the spec files are held to | `tests/cases/`; `tests/fixtures/brief_spec.yaml` (`tests/test_spec_sources.py`) |

Generated data (GDS, extraction, waveforms, logs) goes to `build/`, never into git. Reports in
`reports/` are generated by the steps above and committed small.

## The sign-off steps (`make signoff` runs them in this order, then `latchmargin check`)

`dc` (hold/half-select butterflies, write trip, N-curve, leakage, retention at tt 27 C) · `tran` (read
on 16 rows, transfer on a row of 8 through the transfer control, write on 16 rows, transfer-pair width sweep) · `hand` (eq. 4.3 read delay
beside the transient read, read-disturb divider, the 1.2 V limits' derivation) · `corners` (every bench at tt/ss/ff/sf/fs x -40/27/125 C) · `mc` (40 samples, fixed seeds, margin figures at
their worst corners) · `layout` (the cells: DRC both tools, LVS with properties, 3x3 tiling, C and R+C
extraction, area vs peers; the tapless thin 8T and thin twin cell are each signed off as one cell over its
tap strap, tiled with the strap under the first row, and the strap spacing (every 12 8T rows, every 4 twin
rows, from LU.2's 15 um) checked one-sided) · `block` (the whole 16x8 block: DRC both tools, LVS with properties, read-gate fault, C and
R+C extraction (resistance on the word, bit and transfer lines, C with coupling on every net), area per bit) ·
`liberty` (the 16x8 block characterized per corner -> `views/*.lib`, its area from `block`) · `views` (xschem symbols, LEF) · `block-extracted` (read access, transfer,
write from the block's pins on the extracted block beside schematic) · `extracted` (every DC bench of the
extracted 8T, every DC row of the extracted twin cell's halves (also while the other half is copied into or
written) and the copy on a row of eight extracted twins, at all 15 corners; the six-device twin's halves and
the read and write transients at five points; beside schematic) · `pattern` (transistor-level pattern test: schematic 4x4 tt 27 C, extracted 4x4 and the
full R+C-extracted 16x8 at ss 125 C and tt 27 C) · `cell6t`, `cell10t`, `compare` (the next-release cells) ·
`faults` (every planted fault through its check) · `report` · `datasheet`. `make lowvdd` runs the 1.2 V mode (every
bench, Monte Carlo, and the 1.2 V Liberty views: `python -m latchmargin liberty --vdd 1.2`).

Monte Carlo: each sample k re-parses the deck after `setseed k` (one ngspice process per batch of samples),
so every device draws new mismatch from the combined library's `*_mm` sections and sample k reproduces
alone; `tests/test_montecarlo.py` proves that samples differ, reproduce, differ within one sample, and
that the threshold spread matches the library's mismatch model. `--executor dask://HOST:PORT` hands the
same jobs to an existing dask scheduler.

## Gates and their edge tests

Every pass/fail decision of the kit, the side it passes on, where it is judged, and the tests that put a value
just inside and just past its limit (each side of a window, each kind). `tests/test_gates_table.py` holds
this table to the tests: each row names tests that exist and run in `make test`.

| gate | passes when | judged in | edge tests |
|---|---|---|---|
| spec row, every row of every spec file | min: >= limit, max: <= limit; the limit itself passes; NaN fails; +-1 least count (1 mV, 1 ps, 1 pA, 0.01 um2, 1) | `spec.Row.passes` | `test_gates_core.py::test_every_spec_row_at_its_limit_and_one_least_count_either_side`<br>`test_gates_core.py::test_a_spec_row_whose_sense_is_neither_min_nor_max_is_an_error` |
| where a row applies | its corners x temperatures only (a Monte Carlo sample: anywhere; mc and layout rows at any temperature) | `results.fails, results._row` | `test_gates_core.py::test_a_row_judges_a_figure_only_at_its_corners_unless_every_corner_is_asked`<br>`test_gates_core.py::test_a_results_row_verdict_at_the_edge` |
| functional figures | half_select_snm > 0 (0 fails); *_ok, *_unchanged, *_retained, *_caught = 1; *_errors = 0; NaN fails | `results.functional_fails` | `test_gates_core.py::test_functional_figure_edges`<br>`test_gates_core.py::test_the_10t_and_6t_judge_functional_figures_by_the_same_rule` |
| the check | 0 FAIL rows; every row measured where it applies; --complete: every corner | `results.check` | `test_gates_core.py::test_check_passes_with_every_row_exactly_on_its_limit_and_fails_one_least_count_past`<br>`test_gates_core.py::test_check_complete_fails_on_one_corner_short_and_passes_with_all`<br>`test_gates_core.py::test_check_fails_on_a_row_measured_only_outside_its_corners` |
| Monte Carlo count | failing samples <= 0 (mc_margin_failures); a sample on the limit is no failure; NaN is one; every set has all n samples | `montecarlo.statistics, montecarlo.verdict` | `test_gates_core.py::test_a_monte_carlo_sample_exactly_on_the_limit_is_no_failure_and_one_past_is_one`<br>`test_gates_core.py::test_the_monte_carlo_verdict_is_the_spec_count_row_and_every_sample` |
| corner sweep | no figure fails where its row applies; every point gave figures | `corners.verdict` | `test_gates_core.py::test_the_corner_verdict_fails_on_one_figure_past_its_row_and_on_one_point_without_figures` |
| hand analysis | eq. 4.3 > 0 and within the read-access row; divider within max(15 %, 50 mV) both sides; disturb < switching point; strict ordering | `hand.verdict` | `test_gates_core.py::test_hand_eq43_within_the_read_access_row_at_the_limit_and_one_ps_past`<br>`test_gates_core.py::test_hand_divider_tolerance_both_sides`<br>`test_gates_core.py::test_hand_disturb_below_the_switching_point_and_strict_ordering` |
| spec-check fault caught | the fault fails its row and the clean design fails none | `faults.caught_by_spec` | `test_gates_core.py::test_a_spec_fault_counts_only_when_the_clean_design_passes_the_same_points` |
| pattern fault caught | wrong bits only at the planted address, none on the clean block | `faults.caught_at` | `test_gates_core.py::test_a_pattern_fault_is_caught_only_by_wrong_bits_at_its_address_alone`<br>`test_gates_core.py::test_the_faults_step_needs_every_fault_caught` |
| layout fault caught | clean passes every named check and the fault fails each (DRC on the named rule, LVS with the named evidence) | `layout.signoff.fault_verdict` | `test_gates_layout.py::test_fault_failing_its_check_on_a_clean_baseline_is_caught`<br>`test_gates_layout.py::test_fault_whose_clean_baseline_also_fails_is_not_caught`<br>`test_gates_layout.py::test_drc_failing_on_another_rule_than_named_is_not_caught`<br>`test_gates_layout.py::test_one_of_two_named_checks_failing_is_not_caught`<br>`test_gates_layout.py::test_lvs_failing_without_the_named_evidence_is_not_caught` |
| unmet list, brief items | tests ran and passed; figures finite; every fault = 1; a known miss that passes or an unknown miss fails CI | `unmet.proof_gap, unmet.unexpected` | `test_gates_core.py::test_a_brief_item_is_proven_only_by_tests_that_passed_figures_that_exist_and_faults_all_caught`<br>`test_gates_core.py::test_ci_fails_on_one_unknown_miss_and_on_one_known_miss_that_passes` |
| CI stage verdict | the stage returned True (False, None, a number, figures or an exception fail) | `ci.main` | `test_gates_core.py::test_a_ci_stage_passes_only_on_a_true_verdict`<br>`test_gates_core.py::test_a_ci_stage_that_raises_fails_naming_the_error` |
| sign-off summary, 1.2 V worst corner | one failing point fails the row; nothing measured fails; NaN is the worst | `report.summary, lowvdd._worse` | `test_gates_core.py::test_the_summary_fails_a_row_with_one_failing_point_or_none_measured`<br>`test_gates_core.py::test_the_worst_corner_of_a_figure_takes_nan_as_worst_and_keeps_a_tie` |
| ngspice run | exit 0 and no fatal message; every sample ran; every promised figure printed and not NaN | `runner.failure, runner.parse` | `test_gates_core.py::test_any_fatal_ngspice_message_fails_even_with_exit_code_0`<br>`test_gates_core.py::test_parse_edges_every_sample_and_every_figure` |
| memory slots | jobs at once <= 80 % of free memory / largest job | `runner.slots` | `test_gates_core.py::test_memory_slots_at_the_edge` |
| run folders | one folder per deck (bench, corner, temperature, supply, netlist kind, sizes, faults, samples); two jobs of a run never share one; one process per build folder | `runner.Job.name, runner.run, claim_build` | `test_runner.py::test_a_clean_and_a_faulty_job_of_one_bench_and_corner_run_side_by_side_in_two_folders`<br>`test_runner.py::test_two_jobs_of_one_run_with_one_folder_stop_before_any_runs`<br>`test_runner.py::test_a_second_process_on_the_same_build_folder_stops_at_once_naming_it` |
| retention voltage | lobe > 0 (0 fails: one grid step higher); top failing = +inf; holding at the grid's bottom an error; <= 0.6 V | `benches.retention.retention, refine_points` | `test_gates_benches.py::test_retention_moves_one_grid_step_when_the_deciding_lobe_reaches_zero`<br>`test_gates_benches.py::test_retention_top_failing_is_inf_and_holding_at_the_bottom_is_an_error`<br>`test_gates_benches.py::test_retention_row_passes_600_mv_and_fails_one_grid_step_above`<br>`test_gates_benches.py::test_refine_points_safe_snm_is_strict`<br>`test_gates_benches.py::test_refine_points_equal_neighbours_refine_both_sides` |
| N-curve | odd number of crossings >= 3; a sample counts above the noise floor | `benches.ncurve.figures` | `test_gates_benches.py::test_ncurve_even_crossings_are_not_bistable`<br>`test_gates_benches.py::test_ncurve_odd_crossings_pass_and_are_counted`<br>`test_gates_benches.py::test_ncurve_a_sample_at_the_noise_floor_carries_no_sign` |
| DC data | each VTC >= 10 points at its supply; a data file present; a missing lobe is -inf | `benches.hold_snm.curves, dc.load, dc.butterfly_lobes` | `test_gates_benches.py::test_vtc_needs_10_points_at_its_supply_within_1_uv`<br>`test_gates_benches.py::test_a_data_file_missing_or_empty_is_an_error`<br>`test_gates_benches.py::test_a_missing_lobe_is_minus_inf_and_the_cell_does_not_hold` |
| leakage state held | window: node within 0.1 VDD of its value, both sides | `benches.leakage.reduce` | `test_gates_benches.py::test_leakage_state_held_window`<br>`test_gates_benches.py::test_leakage_other_half_of_the_twin_cell_uses_the_same_window` |
| write trip | NaN polarity gives NaN (fails); smaller polarity >= 300 mV | `benches.write_trip.reduce` | `test_gates_benches.py::test_write_trip_nan_polarity_gives_nan_which_fails_its_row`<br>`test_gates_benches.py::test_write_trip_smaller_polarity_at_its_limit_passes_and_just_under_fails`<br>`test_gates_benches.py::test_write_trip_missing_measure_is_a_sim_error` |
| read '1' holds | sense node < VDD/2 (strict) | `benches.read_access.read1_ok` | `test_gates_benches.py::test_read1_ok_is_strictly_below_half_vdd` |
| transfer and write complete | window: high node > 90 %, low < 10 % VDD (a copy: and the destination's rail < 10 % VDD, each timed event alone deciding); not copied or a NaN time is +inf; <= 2 ns | `benches.tran.full_rail, transfer._one, write_time.reduce` | `test_gates_benches.py::test_transfer_destination_must_reach_90_and_10_percent`<br>`test_gates_benches.py::test_transfer_source_unchanged_uses_the_same_window`<br>`test_gates_benches.py::test_transfer_time_nan_is_not_copied`<br>`test_gates_benches.py::test_transfer_time_never_printed_is_a_sim_error`<br>`test_gates_benches.py::test_transfer_time_row_at_its_limit_passes_and_one_ps_past_fails`<br>`test_gates_benches.py::test_write_must_reach_90_and_10_percent`<br>`test_gates_benches.py::test_full_rail_window_is_strict_on_both_nodes` |
| transfer source kept | source_margin > 0 (0 fails): the least V(high) - V(low) of any source cell during the copy, NaN fails; worst of both directions; copy_hold_snm / copy_half_select_snm > 0 | `transfer._one, transfer.reduce, results.functional_fails` | `test_gates_benches.py::test_source_margin_is_the_least_cell_and_must_stay_above_zero`<br>`test_gates_benches.py::test_reduce_takes_the_least_margin_and_the_latest_time_of_both_directions` |
| 10T column mates kept | mate > 0.5 VDD and written node < 0.1 VDD | `benches.assist_column._figures` | `test_gates_benches.py::test_colmate_retained_thresholds` |
| dc and tran steps | something measured, nothing fails results.fails | `benches.dc.verdict, benches.tran._passes` | `test_gates_benches.py::test_dc_verdict_rows_at_their_limit_and_half_select_above_zero`<br>`test_gates_benches.py::test_tran_passes_bool_flags_by_the_check_rule`<br>`test_gates_benches.py::test_tran_passes_a_row_at_its_limit_and_fails_one_ps_past_where_the_row_applies` |
| pattern test | DOUT > VDD/2 reads 1; one wrong bit fails; bits checked > 0; worst read and transfer within their spec rows (2.000 ns passes, 2.001 fails) | `benches.pattern.check, pattern.verdict` | `test_gates_benches.py::test_pattern_check_one_wrong_bit_is_one_mismatch_at_its_address`<br>`test_gates_benches.py::test_pattern_bit_at_half_vdd_reads_0_and_one_mv_above_reads_1`<br>`test_gates_benches.py::test_pattern_verdict_delay_at_the_spec_limit_passes_and_1_ps_past_fails`<br>`test_gates_benches.py::test_pattern_verdict_fails_on_a_wrong_bit_no_bits_or_an_untimed_read` |
| extracted block timing | an edge at its deadline counts, 1 ps past is +inf; rows where they apply; read-back errors = 0 | `benches.block_timing.figures, block_timing.verdict` | `test_gates_benches.py::test_block_deadline_is_inclusive_and_just_past_is_inf`<br>`test_gates_benches.py::test_block_nothing_timed_is_nan_and_a_wrong_readback_is_counted`<br>`test_gates_benches.py::test_block_verdict_rows_where_they_apply_and_no_wrong_readback` |
| DRC count, each tool | 0 errors and >= 1 rule category ran; one error fails; only off-grid/angle categories = nothing ran | `layout.drc.DrcResult.ok, parse_magic_drc, parse_lyrdb` | `test_gates_layout.py::test_drc_ok_only_at_zero_errors_with_a_rule_run`<br>`test_gates_layout.py::test_magic_log_one_error_line_is_one_error`<br>`test_gates_layout.py::test_magic_log_without_the_full_style_raises`<br>`test_gates_layout.py::test_lyrdb_counts_items_and_rules_run`<br>`test_gates_layout.py::test_drc_error_rows_nan_when_nothing_was_checked` |
| DRC rule edge, both tools (real runs) | poly spacing 0.21 um clean; 0.205 um (one grid step) poly.2 in Magic drc(full) and KLayout feol+beol | `Magic, KLayout on tests/cases/inverter_layout.py` | `test_gates_layout.py::test_stray_poly_at_the_spacing_limit_is_clean_one_grid_step_closer_is_poly2` |
| LVS (real netgen) | W one grid step off (0.42 -> 0.425), one extra net, A/Y swapped: each fails; clean passes | `layout.lvs.verdict after netgen` | `test_gates_layout.py::test_netgen_fails_a_schematic_one_step_off` |
| LVS verdict and its JSON | no bad net/element/property, equal device/net counts and pins, last 'Final result:' a unique match; a key netgen always writes missing fails | `layout.lvs.verdict, lvs.incomplete` | `test_gates_layout.py::test_verdict_clean_passes`<br>`test_gates_layout.py::test_verdict_fails_one_difference`<br>`test_gates_layout.py::test_verdict_judges_the_last_final_result`<br>`test_gates_layout.py::test_verdict_fails_json_missing_a_key_netgen_always_writes`<br>`test_gates_layout.py::test_verdict_fails_json_without_a_compared_circuit` |
| cell area | <= 9 / 20 um2, unrounded: 9.00 passes, 9.01 and 9.00004 fail | `layout.signoff.area, results._row` | `test_gates_layout.py::test_area_8t_gate_just_inside_and_past`<br>`test_gates_layout.py::test_block_area_rows_are_unrounded` |
| tap strap spacing | N (even) rows + the edge overhang + the tap band's spacing within LU.2's distance (read from the tech file): 13.3 um gives 12 rows, 13.2 um 10; 12 rows over one strap clean in Magic drc(full), 14 fail LU.2/LU.3 | `layout.cell8t.strap_every, signoff._strap_drc` | `test_gates_layout.py::test_strap_every_follows_the_latch_up_distance`<br>`test_gates_layout.py::test_strap_every_without_the_rule_in_the_tech_file_raises`<br>`test_layout_signoff.py::test_cell8t_signoff_clean` |
| layout view current | the committed `cells/<cell>_layout.yaml` (pitch, junctions, line R and C) equals what the drawn cell measures now, floats to 6 significant digits: a pitch one grid step off, an ad one least count off, a line's C doubled each fail; printing noise passes; the layout step's `layout_view_errors` = 0 | `layout.cellview.compare, check`, `layout.signoff.view_diffs` | `test_cellview.py::test_the_committed_view_is_what_the_drawn_cell_measures`<br>`test_cellview.py::test_a_pitch_one_grid_step_off_is_stale`<br>`test_cellview.py::test_a_device_ad_one_least_count_off_is_stale`<br>`test_cellview.py::test_float_printing_noise_is_not_stale`<br>`test_cellview.py::test_signoff_fails_a_cell_whose_view_is_stale_and_passes_the_current_one`<br>`test_cellview.py::test_signoff_reports_a_view_it_cannot_measure_as_a_difference` |
| DC decks' gmin | every deck that runs `op` or `dc` sets gmin once, above 0 and <= `dc.GMIN_LIMIT` (1e-15 S; the limit passes, 1e-14 fails, the default 1e-12 fails, set twice fails); transient decks keep the default | `benches.dc.gmin_ok` | `test_gmin.py::test_gmin_judge_at_the_limit_and_one_decade_above`<br>`test_gmin.py::test_every_dc_deck_sets_gmin_within_the_limit`<br>`test_gmin.py::test_a_template_is_marked_dc_exactly_when_it_runs_op_or_dc` |
| block idle current | window 0 < idd < 0.3 uA, strict both ends; NaN fails | `layout.block.idle_current_ok` | `test_gates_layout.py::test_block_idle_current_window` |
| Liberty edges in their phase | delay + transition <= the phase window (at it: in; 1 ps past: late), per slew; precharge; transfer | `views.liberty.late_edges` | `test_gates_views.py::test_read_edge_at_its_window_is_in_one_ps_past_is_late`<br>`test_gates_views.py::test_each_slew_column_has_its_own_window`<br>`test_gates_views.py::test_precharge_at_the_smallest_window_is_in_one_ps_past_is_late`<br>`test_gates_views.py::test_transfer_at_its_window_is_in_one_ps_past_is_late` |
| Liberty setup/hold search | a probe at VDD/2 fails; bisection ends at <= 10 ps on the passing side; at most 16 rounds (the 16th finishes, a 17th raises); no_pass fails the views | `views.liberty.probe_passed, narrow, search_writes, write_verdict` | `test_gates_views.py::test_probe_one_column_at_half_vdd`<br>`test_gates_views.py::test_narrow_fail_at_hi_is_no_pass_one_step_below_is_not`<br>`test_gates_views.py::test_narrow_pass_at_lo_is_all_pass_one_step_above_is_not`<br>`test_gates_views.py::test_search_finds_each_threshold_on_its_passing_side_within_tol`<br>`test_gates_views.py::test_search_needing_exactly_max_rounds_finishes`<br>`test_gates_views.py::test_search_needing_one_round_more_raises_naming_it`<br>`test_gates_views.py::test_write_verdict_one_no_pass_fails` |
| Liberty block area | the block step's area_block row; without it the array area, named as such | `views.liberty.block_area` | `test_gates_views.py::test_block_area_from_the_block_step`<br>`test_gates_views.py::test_block_area_missing_from_the_block_step_raises` |
| LEF against layout | size within 0.0025 um per axis, both signs; pins, directions, obstructions equal; OpenROAD reads it without a warning about our file | `views.lef.size_matches, compare, parse_openroad` | `test_gates_views.py::test_lef_size_tolerance`<br>`test_gates_views.py::test_lef_each_difference_is_reported`<br>`test_gates_views.py::test_openroad_warning_or_error_about_our_lef_fails`<br>`test_gates_views.py::test_openroad_warning_about_the_tech_lef_passes` |
| xschem symbols | netlisted subckt and pins in order equal the template's | `views.symbol.compare_netlist` | `test_gates_views.py::test_netlist_with_the_pins_in_order_passes`<br>`test_gates_views.py::test_netlist_difference_fails_naming_the_symbol` |
| spec against its sources | every spec file = the brief's table (tests/fixtures/brief_spec.yaml); corner lists, plans, Liberty supply/temperature/no derate, STA script held to it | `tests/test_spec_sources.py` | `test_spec_sources.py::test_the_1v8_spec_is_the_brief_row_for_row`<br>`test_spec_sources.py::test_every_liberty_view_names_its_spec_supply_corner_temperature_and_no_derate` |
| limits by count | no call passes a timeout; every program gets no stdin | `tests/test_brief_rules.py` | `test_brief_rules.py::test_no_limit_by_seconds_and_no_tool_waits_on_input` |

Limits by count, never by seconds: no call passes a wall-clock timeout. ngspice ends every analysis by
its own counts (DC: `itl1`/`itl2` iterations per point then gmin/source stepping; transient: `itl4` per time
point and "timestep too small"), every control loop runs a fixed number of times, the Liberty setup/hold
search at most `MAX_ROUNDS` rounds, the retention sweep a fixed grid; a run that ends early is an error
naming the message. Magic, netgen, KLayout, OpenROAD, xschem and iverilog get no stdin, so a prompt ends
them. Timings are reported, never judged.

Run folders: `build/runs/<bench>/<corner>_<temp>C[_<supply>][_<tag>][_<netlist>]_<key>[_mc<k>-<m>]`, `key`
a hash of everything that changes the deck (template, sizes, faults, netlist kind and files, stimulus,
corner, temperature, supply, .spiceinit), so a fault run and its clean run, or a schematic and an
extracted run, never share a folder; two jobs of one run with one folder stop before anything runs.
`LM_BUILD` moves build/; a second process on the same build folder stops at once, naming the first
(`claim_build`, a lock on `build/.lock`; processes a step starts inherit the claim).

## The twin cell

As the brief draws it: two 8T cells (file A, file B; each a 6T core written through two nfets on WWL plus
a read stack on RBL) and one transfer pair, two nfets on one gate line T joining Q_A-Q_B and QB_A-QB_B
(`latchmargin/cells/twin_cell.spice.j2`). Each file's core pull-downs return to that file's own ground
rail, VSSA or VSSB, one per row; the read stacks, pull-ups and bodies stay on VSS / VDD.

      Q_A  --[tp1, gate T]--  Q_B          file A core -> VSSA_r      file B core -> VSSB_r
      QB_A --[tp2, gate T]--  QB_B

The transfer control (`periphery.spice.j2`, `xfer_ctl`; sizes in `sizes.yaml`) sets the direction:
TA2B's rise starts a pulse (the pin and the pin through a 13-stage delay line) that raises VSSB of every
row to VDD; each row's T = VSSA or VSSB, so the pair opens only once the destination's rail is up. B's
latch, unpowered, follows A through the pair; at the pulse's end VSSB falls while T is still on, B
regenerates from A's value, then T closes. A keeps its full supply throughout: the copy's only effect on it
is the divider of its low node's pull-down against B's pull-down fed from the raised rail. TB2A is the
mirror. The row8 bench (`benches/transfer.py`) times the copy from the pin to the far cell holding it on
its own supply (nodes in their final 90 %/10 % bands, rail back below 10 %) and reports the source's least
margin during it (`source_margin`); the corner sweep also runs each half's butterflies while the other
half is copied into or written (`dc.TWIN_BUSY`: `copy_hold_snm`, `copy_half_select_snm`).

The pair is drawn at minimum width (0.42 um): a wider pair only adds source disturb, T-line load and area,
and the copy's time is the control's. So the brief's fault "transfer devices shrunk to minimum width"
cannot be planted (it is on the unmet list, `spec/brief.yaml`); the planted transfer fault is the copy
window cut (the delay line 13 -> 5 stages), which the transfer check catches.

The twin cell is drawn as a thin cell (`latchmargin/layout/twin_cell.py`, Python writing Magic Tcl from
the same `sizes.yaml`): file A's thin 8T at the bottom, file B's mirrored above it, T a poly line along the
seam between them strapped by an m1 line over it (one poly contact per twin), and the pair in two edge
columns that cross the seam (tp1 at the left edge beside N1, tp2 between N2 and the read stack). The 8T's edge that meets the seam would share contacts (WBL, the core
ground rail) across files, so every strip stops at a contact 0.275 um from the seam. Word lines: WWL on
m1, RWL on m3 (one per half); the core ground rails VSSA / VSSB on m3 along the twin's outer edges, which
two mirrored rows of the same file share (so in an array the rails of two rows are one net: both are raised
together in every copy); six bitlines, VDD and VSS on m2. Its tap strap goes between two A edges every 4
twin rows (LU.2's 15 um to the far edge of the tap contacts: 6 rows fail it). Its layout view
(`cells/twin_cell_layout.yaml`) gives the benches its pitch, every device's junctions and each line's
R and C. T was first drawn on poly alone (321 ohm/um, about 21 kohm across a row of eight): the copy on a
row of extracted twins then failed at fs (every temperature) and at -40 C, T reaching the far cells too late
in the copy window; the m1 strap fixed it.

Measured by the `layout`, `extracted` and `tran` steps (`python -m latchmargin STEP`) run one by one from
85283ae (the later commits change no figure), 2026-12-17 (`reports/layout.md`, `extracted.md`, `tran.md`): pitch 8.255 x 2.400 um =
19.81 um2 per twin (9.91 um2 per bit) against the brief's 20; with its strap (1.2 um every 4 rows) 8.255 x
2.700 = 22.29 um2. Magic drc(full) and KLayout clean on the unit and the 3x3 tile, LVS matched with
properties, all six layout faults caught. On the C-extracted cell every DC row of both halves passes at all
15 corners, and the copy on a row of eight extracted twins passes both directions and both values at all
15 corners (slowest ss 125 C, 1.251 ns against 2 ns; schematic 1.161 ns). The issue's 18 um2 target is not
reached: the two P strips carry the 8T's 0.90 um pull-ups (`sizes.yaml`); by arithmetic only (not drawn),
0.42 um pull-ups would take 0.96 um off the width, 7.295 x 2.400 = 17.5 um2.

The block's layout, its LVS and its extracted tests still use the earlier six-device twin, kept as the
named variant `twin6_cell` (`cells/twin6_cell.spice.j2`, `layout/twin6_cell.py`; `pattern.block_netlist(...,
twin="twin6_cell")`) until the block is laid out on the twin cell (issue 22); `twin6_cell` is signed off
beside it (its area an information row) and the unmet list names the block (`block_on_twin_cell`).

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
- with the gate edge tests (issue 17, 8c913a1), 2026-12-17: 614 passed, pytest 39.1 min, `.ci/run` 39.6 min
  on cores 0-1 (the first 20 minutes beside a second clean clone on cores 2-7), the short sign-off 29.5 min
  (hand 23 s, corners 193, layout 54, Monte Carlo 844, faults 136, 6T 55, 10T 58, 1.2 V benches 141,
  1.2 V Monte Carlo 262 s); the ~380 edge tests add under a minute (the real-tool ones: the inverter's
  DRC at the poly.2 edge and four netgen runs). The same on 6 cores: 19.9 min. The final code (11e0b09) alone
  on cores 0-1: 615 passed, pytest 36.6 min, `.ci/run` 37.0 min, the short sign-off 27 min.
- with the thin 8T and the benches that see the layout (issue 18, b2b30bb / 320f685), 2026-12-17: 659 passed,
  pytest 58.0 min, `.ci/run` 58.7 min on cores 0-1 while the sign-off's pattern test and the 1.2 V runs
  used cores 2-7; the short sign-off 34.6 min (hand 26 s, corners 190, layout 66, extracted 8T DC rows 52,
  Monte Carlo 921, faults 159, 6T 72, 10T 85, 1.2 V benches 191, 1.2 V Monte Carlo 328 s). New beside it:
  the Liberty read arc against the block_timing deck (176 s), the layout views re-measured
  (tests/test_cellview.py). A second clean clone an hour later, alone on the machine, ran the same stages
  about 1.7x slower (corners 6 min, Monte Carlo 25.5 min; `.ci/run` 76.6 min; its one failure, a race in
  test_ci_stages' tile-DRC test, is fixed in 0186ff6): this host's speed varies that much, so the
  2-core time is at or past the 60-minute budget and the next issue should trim first: the per-cell view checks
  of tests/test_cellview.py repeat the layout stage's (signoff.view_diffs), and the block_timing deck of
  tests/test_liberty.py can run a shorter vector.
- with the twin cell (issue 19, 70d2e9a), 2026-12-17: 682 passed, pytest 59.5 min on cores 0-1 while a
  `make signoff` ran on cores 2-7; the short sign-off 39.5 min (hand 31 s, corners 300, layout 84, extracted
  8T DC rows 56, Monte Carlo 1079, faults 153, 6T 71, 10T 82, 1.2 V benches 201, 1.2 V Monte Carlo 313 s).
  New in it: the transfer's Monte Carlo at three points (tt 27, ss 125, sf 125 C) on a row deck that now
  holds the transfer control, and each twin half's butterflies while the other is copied into or written at
  the corner points. A second clean clone of 24375f8 (the row deck's phase cut to the row's limit), cores
  0-1 beside a Liberty characterization, the 1.2 V sweep and Monte Carlo and the extracted 16x8 pattern test
  on cores 2-7: 682 passed, pytest 76.5 min, every stage about 1.4x slower than the first (hand 52 s,
  corners 416, layout 130, Monte Carlo 1512 s): the host's load, not the code. At or past the 60-minute
  budget: issue 37 trims.
- with the drawn twin cell (issue 20), 2026-12-17: a clean clone of 24fae9d (the twin cell signed off in the
  layout stage, its extracted hold, write trip, leakage and copy in the extracted stage) on cores 0-1 beside
  the sign-off steps on cores 2-7: 691 passed, pytest 61.5 min (short sign-off 45.3 min: hand 41 s,
  corners 336, layout 141, extracted 138, Monte Carlo 1212, faults 174, 6T 79, 10T 85, 1.2 V benches 196,
  1.2 V Monte Carlo 320 s): past the budget. Trimmed (each a second run of what another stage or test runs
  in full): the short Monte Carlo's DC margins on the 8T and file A's half (B's is drawn as A's, a test holds
  their devices equal), the corner stage's busy-half blocks cut to file A's, the per-cell layout DRC and fault
  tests and view checks that the layout and planted-fault stages repeat. A clean clone of the trimmed code
  (53f5d7e), alone on cores 0-1: 676 passed, pytest 47.0 min,
  `.ci/run` 52 min; the short sign-off 33.9 min (hand 41 s, corners 271, layout 125, extracted 119, Monte
  Carlo 825, faults 119, 6T 70, 10T 69, 1.2 V benches 149, 1.2 V Monte Carlo 245 s).
If it grows past 60 minutes, trim `montecarlo.CI_PLAN` first at its costly points (retention at fs 125 C,
read access and transfer at ss -40 C). The one OpenMP thread per ngspice process (`runner.SPICEINIT`) is
what made 2 cores enough: before it, the Monte Carlo write trip cost ~17 s of CPU per sample instead of
~0.8 s (reports/write_trip_step.md).
