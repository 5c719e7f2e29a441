# The suite's time on 2 cores (issue 32)

Both runs at once on one 8-core machine (Dec 2026), each in a fresh clone with an empty HOME, pinned to two cores of its own (`taskset -c 2,3` and `taskset -c 4,5`, `OBRIN_WORKERS=2`), the other cores idle but for light editing:

    .venv/bin/python -m pytest -q -p no:cacheprovider --durations=25

| commit | what | tests | time |
|---|---|---|---|
| a8fa1b7 | before issue 26 | 1229 passed, 19 xfailed, 1 failed (the pool test's pid race, issue 32 item 3) | 1530 s |
| 9790085 | issues 26, 32 (so far) and 11 | 1287 passed, 18 xfailed | 1565 s, of which the Monte Carlo tests 346 s (100 samples of line16: 320 s) |

Without the Monte Carlo, 9790085 takes about 1219 s: 20.3 % less than a8fa1b7, with every check kept and about 60 s of new tests (issues 26 and 32). Issue 32 asked for a quarter: not reached. Where the time went: the nine cells are characterised once for the corner library and the charz tests (the library build keeps its runs), the faults test uses the session's own independent-check decks, the two killed-build tests are one, the CSM table check runs at a 0.5 ps step (0.012 ps from 0.25 ps), the refused Dask address no longer waits 10 s.

## a8fa1b7 (before)

```
283.60s setup    tests/test_sweep.py::test_ci_sample_passes_every_gate_against_ngspice
244.94s setup    tests/test_banded.py::test_same_equations_as_the_full_network_solve
168.23s setup    tests/test_charz.py::test_tables_and_pins
111.98s setup    tests/test_charz_check.py::test_independent_check_passes
107.00s setup    tests/test_faults.py::test_line16_is_the_faults_line
85.34s setup    tests/test_faults.py::test_nor2_swap_in_the_lines_liberty
53.05s call     tests/test_sweep_edges.py::test_dask_cluster_builds_the_local_pools_library_bit_for_bit
52.40s setup    tests/test_sweep_edges.py::test_extrapolated_point_is_flagged_in_every_row
34.45s call     tests/test_library.py::test_char_workers_bound_every_pool
27.58s setup    tests/test_faults.py::test_long_channel_is_a_real_fault
22.69s call     tests/test_library.py::test_killed_build_leaves_nothing_that_looks_complete
21.72s call     tests/test_driver_model.py::test_thevenin_driver_gate_every_cell
17.75s call     tests/test_runs.py::test_killed_library_build_leaves_no_process
15.05s call     tests/test_charz_check.py::test_planted_output_slew_at_10_90
14.85s call     tests/test_charz_check.py::test_planted_output_edge_of_the_other_window
14.82s call     tests/test_charz_check.py::test_planted_output_delay_at_40_percent
14.56s call     tests/test_charz_check.py::test_planted_pin_charge_to_40_percent
14.03s call     tests/test_bench.py::test_charz_bench_counts_runs_per_cell
11.65s call     tests/test_report.py::test_a_warm_solver_compiles_nothing_and_a_cold_one_says_so
10.50s call     tests/test_csm.py::test_every_table_point_within_limit[inv]
10.00s call     tests/test_sweep_edges.py::test_dask_scheduler_nobody_answers_is_named
9.88s call     tests/test_csm.py::test_every_table_point_within_limit[buf]
8.33s setup    tests/test_driver_model.py::test_driver_model_within_gate
8.24s call     tests/test_charz_check.py::test_planted_max_capacitance[sg13g2_nor2_1-2.0]
7.16s call     tests/test_runs.py::test_killed_line_leaves_an_incomplete_folder_and_no_process
```

## 9790085 (after, with the Monte Carlo)

```
320.23s setup    tests/test_mc.py::test_mc_sigma_of_every_tap_spacing_sample_for_sample
264.66s setup    tests/test_sweep.py::test_ci_sample_passes_every_gate_against_ngspice
229.99s setup    tests/test_banded.py::test_same_equations_as_the_full_network_solve
107.43s setup    tests/test_faults.py::test_line16_is_the_faults_line
104.38s setup    tests/test_charz_check.py::test_independent_check_passes
46.91s call     tests/test_sweep_edges.py::test_dask_cluster_builds_the_local_pools_library_bit_for_bit
46.50s setup    tests/test_sweep_edges.py::test_extrapolated_point_is_flagged_in_every_row
26.52s call     tests/test_driver_model.py::test_thevenin_driver_gate_every_cell
23.90s call     tests/test_library.py::test_char_workers_bound_every_pool
23.30s setup    tests/test_faults.py::test_long_channel_is_a_real_fault
19.19s call     tests/test_user_data.py::test_a_day_of_commands_keeps_every_result_and_the_users_files
16.55s call     tests/test_charz_check.py::test_planted_pin_charge_to_40_percent
16.10s call     tests/test_charz_check.py::test_planted_output_edge_of_the_other_window
15.35s call     tests/test_charz_check.py::test_planted_output_slew_at_10_90
14.79s call     tests/test_charz_check.py::test_planted_output_delay_at_40_percent
14.46s call     tests/test_bench.py::test_charz_bench_counts_runs_per_cell
13.24s call     tests/test_library.py::test_a_damaged_entry_is_remade_alone_and_named[truncated nldm]
12.95s call     tests/test_runs.py::test_killed_library_build_leaves_no_process
11.30s call     tests/test_library.py::test_a_damaged_entry_is_remade_alone_and_named[csm byte]
9.87s call     tests/test_report.py::test_a_warm_solver_compiles_nothing_and_a_cold_one_says_so
9.35s setup    tests/test_driver_model.py::test_driver_model_within_gate
7.84s call     tests/test_runs.py::test_obrin_line_with_a_cut_reference_table[mid-line]
7.37s call     tests/test_mc.py::test_the_same_seed_gives_the_same_numbers
6.94s call     tests/test_runs.py::test_obrin_line_with_a_cut_reference_table[row boundary]
6.67s call     tests/test_csm.py::test_every_table_point_within_limit[inv]
```
