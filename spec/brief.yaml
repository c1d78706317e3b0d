# The brief, item by item, and what proves each item built (`python -m latchmargin unmet` reads this file).
#
# An item is proven in a run only when every proof it names holds in that run:
#   tests:    pytest node ids (a prefix matches a parametrized test's cases); each must have run and passed
#             in this run (conftest.py records the outcomes; `make test` runs them, then prints the list)
#   rows:     spec rows as FILE:ROW (FILE:* = every row of the file); each must be measured at a corner where
#             it applies and pass there, in this run's results
#   measured: figures (FIGURE, or BLOCK/FIGURE) that must have a finite value in this run's results
#   faults:   all = every planted fault of this run's faults step caught, and at least one run
#   unbuilt:  not built yet: why, and the issue that builds it. Such an item is always listed.
# An item that names no proof is listed too. The unmet list holds every item not proven and every spec row
# not met, and nothing else; it is empty only when the whole brief is built and met.
#
# known_misses: the spec rows we know we do not meet yet, each with its measured reason. They stay on the
# unmet list (they are misses, not waivers): CI passes with them listed, and fails on a row that fails or
# is missing and is not named here, and on a row named here that now passes (delete it, so this file stays
# true).
known_misses:
  cell10t.yaml:area_10t: "13.27 um2 against the 8T's 9: drawn in the 8T's row style (issue 27)"

items:
  # ---- cells and the block -------------------------------------------------------------------------
  cell8t:
    text: "8T cell: a 6T core written through its write word line, a separate read stack and read word line; nfet_01v8/pfet_01v8 under logic rules"
    tests: [tests/test_dc_benches.py::test_clean_cell_passes_its_dc_rows_at_tt_27, tests/test_layout_signoff.py::test_cell8t_signoff_clean, tests/test_brief_rules.py::test_cells_use_only_the_logic_devices]
  twin_cell:
    text: "twin cell = two 8T halves with a transfer device pair"
    tests: [tests/test_tran_benches.py::test_the_twin_cell_is_two_8t_halves_and_one_transfer_pair, tests/test_tran_benches.py::test_nominal_transfer_passes_both_directions_and_the_source_is_unchanged, tests/test_pattern.py::test_pattern_passes_on_the_trimmed_block]
    rows: [twin_rf.yaml:transfer_time]
    measured: [row8/source_margin, twin_a/hold_snm, twin_b/hold_snm, twin_a_copy/copy_hold_snm, twin_a_copy/copy_half_select_snm, twin_a_bwrite/hold_snm, twin_a_bwrite/half_select_snm]
  twin_cell_laid_out:
    text: "the twin cell (one transfer pair) drawn: DRC (both tools, alone and tiled with its straps), LVS, C and R+C extraction, its layout faults caught, every DC row of both halves and the copy on the extracted cell"
    tests: [tests/test_ci_signoff.py::test_stage_passed, tests/test_ci_signoff.py::test_layout_clean_in_drc_and_lvs, tests/test_ci_signoff.py::test_every_planted_fault_caught]
    rows: [twin_rf.yaml:area_twin]
  block_on_twin_cell:
    text: "the 16x8 block laid out on the twin cell"
    unbuilt: "the block's layout, its LVS and the block's extracted tests still use the six-device twin (twin6_cell, latchmargin/cells/twin6_cell.spice.j2), which is signed off beside the twin cell for it; the block is relaid on the twin cell by issue 22"
  twin_rf:
    text: "twin register file: two files, each read and written by its own processor, each able to copy into the other in one clock phase"
    tests: [tests/test_pattern.py::test_pattern_passes_on_the_trimmed_block, tests/test_pattern.py::test_pattern_passes_on_the_extracted_block]
  decoupled_read_margins:
    text: "margins as a decoupled-read cell needs them: no 6T read butterfly on the 8T (hold and write-port half-select), a read butterfly on the 6T"
    tests: [tests/test_cell6t_p3.py::test_read_benches_follow_the_read_port]
    measured: [cell8t/half_select_snm]
  kit_cells_area_peers_only:
    text: "kit bitcells are an area peer only: no kit macro or bitcell copied or instantiated, only processes under $PDK_ROOT"
    tests: [tests/test_layout_signoff.py::test_peers_read_from_pdk_lef, tests/test_brief_rules.py::test_cells_use_only_the_logic_devices]
  no_ideal_elements:
    text: "no ideal element (E/G/B source, ideal switch, behavioural model) in a signed-off block; stimulus only at its pins"
    tests: [tests/test_brief_rules.py::test_cells_have_no_ideal_elements]

  # ---- tools ---------------------------------------------------------------------------------------
  spice_templates:
    text: "Jinja2 SPICE templates, batch ngspice on sky130A's combined sky130.lib.spice, one runner"
    tests: [tests/test_runner.py::test_nonconverging_deck_is_an_error_naming_bench_corner_and_log, tests/test_runner.py::test_missing_measure_raises]
  layout_tools:
    text: "layout from Python writing Magic Tcl; Magic drc(full), KLayout's sky130 deck (feol+beol), netgen LVS with properties"
    tests: [tests/test_layout_signoff.py::test_clean_inverter_passes_both_drcs_and_lvs, tests/test_layout_signoff.py::test_klayout_with_feol_beol_off_is_a_failure, tests/test_layout_signoff.py::test_netgen_unique_match_with_property_difference_fails]

  # ---- benches -------------------------------------------------------------------------------------
  bench_hold_snm:
    text: "hold SNM bench (butterfly, smaller lobe)"
    rows: [twin_rf.yaml:hold_snm]
  bench_half_select:
    text: "write-port half-select butterfly bench"
    measured: [cell8t/half_select_snm, twin_a/half_select_snm]
  bench_write_trip:
    text: "write trip bench"
    rows: [twin_rf.yaml:write_trip]
  bench_ncurve:
    text: "N-curve bench"
    tests: [tests/test_brief_rules.py::test_ncurve_bench_reports_its_crossings]
  bench_leakage:
    text: "cell leakage bench"
    rows: [twin_rf.yaml:cell_leakage]
  bench_retention:
    text: "data retention voltage bench"
    rows: [twin_rf.yaml:retention_voltage]
  bench_read_access:
    text: "read access on 16 rows"
    rows: [twin_rf.yaml:read_access]
  bench_transfer:
    text: "A-to-B (and B-to-A) transfer in one phase, the source unchanged"
    rows: [twin_rf.yaml:transfer_time]
    tests: [tests/test_tran_benches.py::test_nominal_transfer_passes_both_directions_and_the_source_is_unchanged]
  bench_write:
    text: "write on 16 rows through transistor-level drivers"
    measured: [col16w/write_time]

  # ---- the specification at 1.8 V (every row stays, beside the brief's figure) ----------------------
  spec_hold_snm: {text: "hold SNM >= 400 mV", rows: [twin_rf.yaml:hold_snm]}
  spec_write_trip: {text: "write trip >= 300 mV", rows: [twin_rf.yaml:write_trip]}
  spec_read_access: {text: "read access on 16 rows <= 2 ns at ss 125 C", rows: [twin_rf.yaml:read_access]}
  spec_transfer: {text: "A-to-B transfer <= 2 ns at ss", rows: [twin_rf.yaml:transfer_time]}
  spec_retention: {text: "retention voltage <= 0.6 V on every corner", rows: [twin_rf.yaml:retention_voltage]}
  spec_leakage: {text: "cell leakage <= 100 pA at tt 27 C", rows: [twin_rf.yaml:cell_leakage]}
  spec_area_8t: {text: "8T cell <= 9 um2", rows: [twin_rf.yaml:area_8t]}
  spec_area_twin: {text: "twin cell <= 20 um2", rows: [twin_rf.yaml:area_twin]}
  spec_mc: {text: "zero margin failures in the CI Monte Carlo", rows: [twin_rf.yaml:mc_margin_failures]}
  spec_brief_figures:
    text: "every row printed beside the brief's figure; a limit changed once, for a written reason, by a factor of 2 at most"
    tests: [tests/test_check.py::test_every_brief_row_is_in_the_spec_with_its_brief_figure, tests/test_brief_rules.py::test_limits_within_a_factor_of_2_of_the_brief_with_a_reason, tests/test_ci_signoff.py::test_every_brief_row_is_printed_beside_the_brief_figure]

  # ---- corners and Monte Carlo ---------------------------------------------------------------------
  corners:
    text: "corners tt ss ff sf fs at -40/27/125 C"
    tests: [tests/test_brief_rules.py::test_every_corner_and_temperature_simulates]
  mc_ci_40:
    text: "40 fixed-seed Monte Carlo samples in CI"
    tests: [tests/test_ci_signoff.py::test_monte_carlo_ran_40_samples_with_zero_failures]
  mc_make_1000:
    text: "1000 Monte Carlo samples from make"
    tests: [tests/test_brief_rules.py::test_make_mc1000_runs_1000_samples]
  mc_reparse:
    text: "each Monte Carlo sample re-parses the models: samples differ, a seed reproduces, devices draw apart"
    tests: [tests/test_montecarlo.py::test_a_two_samples_differ, tests/test_montecarlo.py::test_b_a_seed_reproduces_its_sample_exactly_alone_or_in_a_batch, tests/test_montecarlo.py::test_c_two_devices_of_one_sample_draw_differently]
  mc_functional:
    text: "every Monte Carlo sample's write succeeds and a transfer leaves its source unchanged"
    tests: [tests/test_ci_signoff.py::test_monte_carlo_checks_write_and_source_per_sample]

  # ---- sign-off --------------------------------------------------------------------------------------
  drc_lvs:
    text: "every block clean in DRC (both tools) and LVS"
    tests: [tests/test_ci_signoff.py::test_layout_clean_in_drc_and_lvs, tests/test_layout_block.py::test_block_magic_drc_full_clean, tests/test_layout_block.py::test_block_klayout_feol_beol_clean, tests/test_layout_block.py::test_block_lvs_matches_block_netlist]
  after_extraction:
    text: "still meets its specification after parasitic extraction"
    tests: [tests/test_pattern.py::test_pattern_passes_on_the_extracted_block]
  faults:
    text: "planted faults prove the checks can fail"
    faults: all
  fault_transfer_min_width:
    text: "the brief's fault: transfer devices shrunk to minimum width push the transfer time past 2 ns or fail the copy"
    unbuilt: "cannot be planted: the twin cell's transfer pair is drawn at minimum width (0.42 um, sizes.yaml twin.pass: a wider pair only adds source disturb, T-line load and area) and the copy's time is the transfer control's (reports/tran.md width sweep); the copy-window fault (latchmargin/faults.py COPY_WINDOW_CUT) is what the transfer check is shown to catch"

  # ---- views -----------------------------------------------------------------------------------------
  view_symbol: {text: "xschem symbols", tests: [tests/test_views_symbol.py]}
  view_lef: {text: "LEF views", tests: [tests/test_views_lef.py]}
  view_liberty: {text: "Liberty views per corner", tests: [tests/test_liberty.py]}
  view_verilog: {text: "behavioural Verilog model of the block", tests: [tests/test_verilog_model.py]}

  # ---- next release ----------------------------------------------------------------------------------
  cell10t:
    text: "10T with virtual-supply write assist and divided read bitlines"
    rows: ["cell10t.yaml:*"]
  cell6t_p3:
    text: "pseudo three-port 6T, compared on area per bit"
    rows: ["cell6t_p3.yaml:*"]
    measured: [cell6t_p3/area_per_bit]
  vdd_1v2:
    text: "a 1.2 V mode"
    rows: ["twin_rf_1v2.yaml:*"]

  # ---- rules of the field and CI -------------------------------------------------------------------
  unmet_list:
    text: "one unmet list that CI prints; no release while it holds a row"
    tests: [tests/test_unmet.py]
  nothing_skipped:
    text: "nothing skipped or xfailed: a missing tool is a failure naming it"
    tests: [tests/test_brief_rules.py::test_nothing_is_skipped_in_tests, tests/test_tools.py::test_a_path_without_netgen_fails_naming_it]
  wrong_kit:
    text: "a wrong kit is a clear error naming it (tests use the made-up name nokit)"
    tests: [tests/test_tools.py::test_pdk_nokit_fails_naming_nokit_before_any_tool_runs]
  empty_home:
    text: ".ci/run installs all it uses and passes with an empty HOME"
    tests: [tests/test_tools.py::test_ngspice_and_magic_run_with_an_empty_home]
  one_thread:
    text: "one thread per ngspice run, its own .spiceinit"
    tests: [tests/test_tools.py::test_every_ngspice_run_has_its_own_one_thread_spiceinit]
  committed_files:
    text: "commit sources and small views only; .gitignore hides GDS, waveforms, extraction output, *.spef, *.def, *.log"
    tests: [tests/test_brief_rules.py::test_gitignore_and_tracked_files]
  no_march_native:
    text: "nothing compiled with -march=native"
    tests: [tests/test_brief_rules.py::test_no_march_native]
  gates_at_edges:
    text: "every gate tested with a value just past its limit, each side and kind"
    tests: [tests/test_gates_core.py, tests/test_gates_layout.py, tests/test_gates_views.py, tests/test_gates_benches.py, tests/test_gates_table.py]
  spec_against_sources:
    text: "a test compares SDC, derates and limits with the spec's values"
    tests: [tests/test_spec_sources.py]
  rc_pairs_against_spec:
    text: "a test compares the corner-RC pairs with the spec's values"
    unbuilt: "no extraction corners paired with device corners yet (issue 21)"
  independent_figures:
    text: "each reported figure and each Liberty entry type compared with an independent simulation"
    unbuilt: "only the Liberty read arc is compared, with the block's own read access from the block_timing deck (issue 25)"
  limits_by_count:
    text: "limits by count (steps, iterations, samples), never by seconds"
    tests: [tests/test_brief_rules.py::test_no_limit_by_seconds_and_no_tool_waits_on_input, tests/test_gates_views.py::test_search_needing_exactly_max_rounds_finishes, tests/test_gates_views.py::test_search_needing_one_round_more_raises_naming_it, tests/test_runner.py::test_nonconverging_deck_is_an_error_naming_bench_corner_and_log]
  run_folders:
    text: "one run folder per worker"
    tests: [tests/test_runner.py::test_a_clean_and_a_faulty_job_of_one_bench_and_corner_run_side_by_side_in_two_folders, tests/test_runner.py::test_the_folder_name_changes_with_everything_that_changes_the_deck, tests/test_runner.py::test_two_jobs_of_one_run_with_one_folder_stop_before_any_runs, tests/test_runner.py::test_a_second_process_on_the_same_build_folder_stops_at_once_naming_it]
