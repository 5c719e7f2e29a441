# The suite's time on 2 cores (issue 32)

Each run in a fresh clone with an empty HOME, pinned to two cores of its own
(`taskset -c 0,1`, `2,3`; `OBRIN_WORKERS=2`) on one 8-core machine, the other
cores running the other measurement, a CI run or `obrin reports` (so each
figure holds the load of its day):

    .venv/bin/python -m pytest -q -p no:cacheprovider --durations=0 -rA

The "a8fa1b7 set" is the 1218 tests whose ids a8fa1b7 (before issue 26) and
this issue's commits both have, selected by a plugin that keeps those ids.

## 1ce6bc2 against a8fa1b7, Dec 18 afternoon: a quarter less

Both run at the same time (13:28-13:53 UTC, a8fa1b7 on cores 0,1, 1ce6bc2
on 2,3, a `.ci/run` on 4-7). The fair figure is the tests that passed in both
(1183 of the set: the others are strict expected failures at a8fa1b7 that
1ce6bc2 runs for real, the Monte Carlo test 226 s, CharLib 87 s and the
crossed-corner jam 32 s among them), each test's setup, call and teardown
summed from `--durations=0`:

| commit | tests | the 1183 passed in both | the whole run |
|---|---|---|---|
| a8fa1b7 | 1187 passed, 20 xfailed | 1478 s | 1490 s |
| 1ce6bc2 | 1186 passed, 17 xfailed | 1085 s: 26.6 % less | 1439 s |

What made the difference since the morning's 19 %: each cell stage's
small-signal capacitances from one ngspice deck whose control loop visits
the bias grid (two instances moved by `alter`) instead of nine decks of 264
instances, where ngspice spent 1.7 s of each 2.6 s expanding subcircuits
(a line library on 2 cores 56 -> 28 s; the sweep sample's setup 256 -> 124 s
in these runs), and the corner library split into parts that serve several
corners (the crossed jam's cells are the sweep sample's mos_ss point's).

```
289.76s setup    tests/test_banded.py::test_same_equations_as_the_full_network_solve
225.71s setup    tests/test_mc.py::test_mc_sigma_of_every_tap_spacing_sample_for_sample
145.23s setup    tests/test_faults.py::test_line16_is_the_faults_line
126.81s setup    tests/test_charz_check.py::test_independent_check_passes
123.74s setup    tests/test_sweep.py::test_ci_sample_passes_every_gate_against_ngspice
87.02s setup    tests/test_peer.py::test_charlib_beside_obrin_on_a_sample
33.26s setup    tests/test_faults.py::test_long_channel_is_a_real_fault
31.73s setup    tests/test_jam.py::test_crossed_corner_loads_and_its_jam_is_named
29.40s call     tests/test_sweep_edges.py::test_dask_cluster_builds_the_local_pools_library_bit_for_bit
27.02s setup    tests/test_sweep_edges.py::test_extrapolated_point_is_flagged_in_every_row
22.62s call     tests/test_charz_check.py::test_planted_pin_charge_to_40_percent
22.45s call     tests/test_library.py::test_char_workers_bound_every_pool
17.22s call     tests/test_charz_check.py::test_planted_output_edge_of_the_other_window
17.03s call     tests/test_charz_check.py::test_planted_output_slew_at_10_90
16.65s call     tests/test_charz_check.py::test_planted_output_delay_at_40_percent
15.68s call     tests/test_bench.py::test_charz_bench_counts_runs_per_cell
13.63s setup    tests/test_driver_model.py::test_driver_model_within_gate
10.96s call     tests/test_report.py::test_a_warm_solver_compiles_nothing_and_a_cold_one_says_so
10.54s call     tests/test_runs.py::test_killed_library_build_leaves_no_process
8.95s call     tests/test_charz_check.py::test_planted_max_capacitance[sg13g2_nor2_1-2.0]
7.11s call     tests/test_charz.py::test_thresholds_come_from_the_header
6.98s setup    tests/test_paths.py::test_whole_path_within_gate
6.56s call     tests/test_csm.py::test_every_table_point_within_limit[inv]
6.55s call     tests/test_csm.py::test_every_table_point_within_limit[buf]
6.38s setup    tests/test_charz_check.py::test_check_measures_like_characterisation_at_grid_points
1199 passed, 346 deselected, 15 xfailed in 1438.63s (0:23:58)
```

(The first setup is the session's nine-cell corner library and line4's
checked run; then the 100 Monte Carlo samples, line16 with every method, the
independent check's runs, the sweep sample's four line libraries and four
full-line references.)

## Dec 18 morning

| commit | what | tests | time |
|---|---|---|---|
| a8fa1b7 | the a8fa1b7 set | 1200 passed, 18 xfailed | 1324 s |
| 194de66 | the a8fa1b7 set | 1202 passed, 16 xfailed | 1349 s, of which the Monte Carlo test 203 s and the CharLib test 74 s (setups), both strict expected failures at a8fa1b7 (obrin mc and the peer not built), so about 1073 s for what a8fa1b7 checked: 19 % less |
| 99b6a87 | the whole suite, before this session | 1508 passed, 17 xfailed | 1804 s |
| 8629aa8 | the whole suite, after this session's first change | 1514 passed, 17 xfailed | 1599 s (11 % less, with 6 more tests) |

Earlier (Dec 17, `taskset -c 2,3`, another 2-core run beside it): a8fa1b7's
whole suite 1530 s (1229 passed, 19 xfailed, 1 failed: the pool test's pid
race). 99b6a87's run had the machine's other cores mostly idle; 8629aa8's ran
beside the 194de66 run and `obrin reports`.

That morning a quarter less for the same checks was not reached: 19 % on the a8fa1b7 set (then measured by the totals, less the setups of the tests a8fa1b7 only expected to fail).
What the suite runs once now: the nine cells characterised once for the
corner library and the charz tests; the faults test on the session's own
independent-check decks; one killed-build test; the CSM table check at a
0.5 ps step. What each run costs less now: every full-line ngspice reference
(`obrin line`, the sweep's checked points, each Monte Carlo sample, the
long-channel fault) runs in its answer's window (line16 at tt: 5.2 -> 3.3 s
a run at 5 ps); the two-pole and Elmore ramp methods scan each response once
(line16: 37 -> 12 s, 30 -> 9 s of one core); the full-network Thevenin ramp
is a compiled loop on a sparse LU (25 -> 5 s); the dense cell-model solve
ends when every node has settled (after 8629aa8: not in its figure). Where
the rest goes: the corner library with its nine cells and line4's checked
run (the first setup below, 262 s), the sweep sample's four corner libraries
(167 s of its 204 s, its sweep.json `seconds`) and the 100 Monte Carlo
samples (203 s), each a simulation the suite makes once.

## 8629aa8, the whole suite

```
205.03s setup    tests/test_sweep.py::test_ci_sample_passes_every_gate_against_ngspice
203.02s setup    tests/test_mc.py::test_mc_sigma_of_every_tap_spacing_sample_for_sample
119.78s setup    tests/test_faults.py::test_line16_is_the_faults_line
100.58s setup    tests/test_charz_check.py::test_independent_check_passes
74.20s setup    tests/test_peer.py::test_charlib_beside_obrin_on_a_sample
70.72s call     tests/test_user_data.py::test_a_day_of_commands_keeps_every_result_and_the_users_files
43.53s call     tests/test_sweep_edges.py::test_dask_cluster_builds_the_local_pools_library_bit_for_bit
40.75s setup    tests/test_sweep_edges.py::test_extrapolated_point_is_flagged_in_every_row
24.21s call     tests/test_library.py::test_char_workers_bound_every_pool
23.36s setup    tests/test_faults.py::test_long_channel_is_a_real_fault
15.09s call     tests/test_charz_check.py::test_planted_output_edge_of_the_other_window
14.91s call     tests/test_charz_check.py::test_planted_output_slew_at_10_90
14.59s call     tests/test_charz_check.py::test_planted_pin_charge_to_40_percent
14.52s call     tests/test_charz_check.py::test_planted_output_delay_at_40_percent
13.05s call     tests/test_library.py::test_a_damaged_entry_is_remade_alone_and_named[truncated nldm]
12.66s call     tests/test_runs.py::test_killed_library_build_leaves_no_process
12.66s call     tests/test_bench.py::test_charz_bench_counts_runs_per_cell
11.28s call     tests/test_library.py::test_a_damaged_entry_is_remade_alone_and_named[csm byte]
10.60s call     tests/test_planted_code.py::test_the_same_tests_pass_on_the_copy_as_it_is
9.60s call     tests/test_report.py::test_a_warm_solver_compiles_nothing_and_a_cold_one_says_so
8.40s setup    tests/test_driver_model.py::test_driver_model_within_gate
7.99s call     tests/test_planted_code.py::test_a_planted_bug_fails_its_tests_on_a_value[34_csm_netlist_current_doubled]
7.95s call     tests/test_planted_code.py::test_a_planted_bug_fails_its_tests_on_a_value[35_csm_netlist_edges_exchanged]
6.80s call     tests/test_mc.py::test_the_same_seed_gives_the_same_numbers
1514 passed, 17 xfailed in 1599.34s (0:26:39)
rc=0 secs=1601
```

## 194de66, the a8fa1b7 set

```
203.83s setup    tests/test_sweep.py::test_ci_sample_passes_every_gate_against_ngspice
202.88s setup    tests/test_mc.py::test_mc_sigma_of_every_tap_spacing_sample_for_sample
119.55s setup    tests/test_faults.py::test_line16_is_the_faults_line
103.69s setup    tests/test_charz_check.py::test_independent_check_passes
73.52s setup    tests/test_peer.py::test_charlib_beside_obrin_on_a_sample
43.76s call     tests/test_sweep_edges.py::test_dask_cluster_builds_the_local_pools_library_bit_for_bit
40.70s setup    tests/test_sweep_edges.py::test_extrapolated_point_is_flagged_in_every_row
23.95s call     tests/test_library.py::test_char_workers_bound_every_pool
23.13s setup    tests/test_faults.py::test_long_channel_is_a_real_fault
14.79s call     tests/test_charz_check.py::test_planted_output_delay_at_40_percent
14.50s call     tests/test_charz_check.py::test_planted_pin_charge_to_40_percent
14.49s call     tests/test_charz_check.py::test_planted_output_edge_of_the_other_window
14.41s call     tests/test_charz_check.py::test_planted_output_slew_at_10_90
13.14s call     tests/test_bench.py::test_charz_bench_counts_runs_per_cell
12.52s call     tests/test_runs.py::test_killed_library_build_leaves_no_process
9.03s call     tests/test_report.py::test_a_warm_solver_compiles_nothing_and_a_cold_one_says_so
8.31s setup    tests/test_driver_model.py::test_driver_model_within_gate
6.06s call     tests/test_charz_check.py::test_planted_max_capacitance[sg13g2_nor2_1-2.0]
5.89s call     tests/test_csm.py::test_every_table_point_within_limit[inv]
5.58s call     tests/test_csm.py::test_every_table_point_within_limit[buf]
5.53s setup    tests/test_paths.py::test_whole_path_within_gate
5.38s setup    tests/test_charz_check.py::test_check_measures_like_characterisation_at_grid_points
5.15s call     tests/test_charz.py::test_thresholds_come_from_the_header
4.94s call     tests/test_sta_own.py::test_fitted_view_without_its_c_is_caught
1202 passed, 313 deselected, 16 xfailed, 1 warning in 1349.10s (0:22:29)
rc=0 secs=1351
```

## a8fa1b7, the a8fa1b7 set

```
221.54s setup    tests/test_banded.py::test_same_equations_as_the_full_network_solve
164.76s setup    tests/test_charz.py::test_tables_and_pins
102.07s setup    tests/test_faults.py::test_line16_is_the_faults_line
101.51s setup    tests/test_charz_check.py::test_independent_check_passes
82.95s setup    tests/test_faults.py::test_nor2_swap_in_the_lines_liberty
47.86s call     tests/test_sweep_edges.py::test_dask_cluster_builds_the_local_pools_library_bit_for_bit
44.92s setup    tests/test_sweep_edges.py::test_extrapolated_point_is_flagged_in_every_row
28.43s call     tests/test_library.py::test_char_workers_bound_every_pool
22.99s setup    tests/test_faults.py::test_long_channel_is_a_real_fault
17.03s call     tests/test_runs.py::test_killed_library_build_leaves_no_process
14.87s call     tests/test_charz_check.py::test_planted_output_slew_at_10_90
14.63s call     tests/test_charz_check.py::test_planted_output_edge_of_the_other_window
14.60s call     tests/test_charz_check.py::test_planted_pin_charge_to_40_percent
14.55s call     tests/test_charz_check.py::test_planted_output_delay_at_40_percent
12.85s call     tests/test_bench.py::test_charz_bench_counts_runs_per_cell
10.24s call     tests/test_csm.py::test_every_table_point_within_limit[buf]
10.20s call     tests/test_csm.py::test_every_table_point_within_limit[inv]
10.00s call     tests/test_sweep_edges.py::test_dask_scheduler_nobody_answers_is_named
9.01s call     tests/test_report.py::test_a_warm_solver_compiles_nothing_and_a_cold_one_says_so
8.21s setup    tests/test_driver_model.py::test_driver_model_within_gate
6.17s call     tests/test_charz_check.py::test_planted_max_capacitance[sg13g2_nor2_1-2.0]
5.94s call     tests/test_runs.py::test_obrin_line_with_a_cut_reference_table[row boundary]
5.92s call     tests/test_runs.py::test_obrin_line_with_a_cut_reference_table[mid-line]
5.60s setup    tests/test_paths.py::test_whole_path_within_gate
1200 passed, 31 deselected, 18 xfailed in 1324.47s (0:22:04)
rc=0 secs=1326
```

## 99b6a87, the whole suite

```
273.05s setup    tests/test_banded.py::test_same_equations_as_the_full_network_solve
235.24s setup    tests/test_sweep.py::test_ci_sample_passes_every_gate_against_ngspice
162.98s setup    tests/test_faults.py::test_line16_is_the_faults_line
105.85s setup    tests/test_charz_check.py::test_independent_check_passes
76.03s setup    tests/test_peer.py::test_charlib_beside_obrin_on_a_sample
74.33s call     tests/test_user_data.py::test_a_day_of_commands_keeps_every_result_and_the_users_files
43.90s call     tests/test_sweep_edges.py::test_dask_cluster_builds_the_local_pools_library_bit_for_bit
41.50s setup    tests/test_sweep_edges.py::test_extrapolated_point_is_flagged_in_every_row
24.62s call     tests/test_library.py::test_char_workers_bound_every_pool
23.31s setup    tests/test_faults.py::test_long_channel_is_a_real_fault
15.17s call     tests/test_charz_check.py::test_planted_output_edge_of_the_other_window
15.13s call     tests/test_charz_check.py::test_planted_output_slew_at_10_90
14.90s call     tests/test_charz_check.py::test_planted_output_delay_at_40_percent
14.63s call     tests/test_charz_check.py::test_planted_pin_charge_to_40_percent
13.42s call     tests/test_bench.py::test_charz_bench_counts_runs_per_cell
13.25s call     tests/test_library.py::test_a_damaged_entry_is_remade_alone_and_named[truncated nldm]
12.73s call     tests/test_runs.py::test_killed_library_build_leaves_no_process
11.49s call     tests/test_library.py::test_a_damaged_entry_is_remade_alone_and_named[csm byte]
10.87s call     tests/test_planted_code.py::test_the_same_tests_pass_on_the_copy_as_it_is
10.15s call     tests/test_report.py::test_a_warm_solver_compiles_nothing_and_a_cold_one_says_so
8.23s setup    tests/test_driver_model.py::test_driver_model_within_gate
8.14s call     tests/test_planted_code.py::test_a_planted_bug_fails_its_tests_on_a_value[34_csm_netlist_current_doubled]
8.00s call     tests/test_planted_code.py::test_a_planted_bug_fails_its_tests_on_a_value[35_csm_netlist_edges_exchanged]
7.66s call     tests/test_planted_code.py::test_a_planted_bug_fails_its_tests_on_a_value[01_sweep_verdict_any_edge]
7.31s call     tests/test_mc.py::test_the_same_seed_gives_the_same_numbers
6.68s call     tests/test_peer.py::test_bench_times_both_on_the_same_grid
```
