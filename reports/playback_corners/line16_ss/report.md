# OBRIN line report: line16_ss

Corner mos_ss / res_wcs, 125 C, 1.08 V; answer method `full/csm`.

## Verdict: max |DNL| < 0.5 LSB (spec.toml [goal])

**The line misses the goal**: max |DNL| 4.774 LSB rising at t1-t1_1; max |DNL| 1.491 LSB falling at t1_1-t1_2, against < 0.5 LSB.

From the answer's arrivals (`full/csm`); ngspice's figures in [brackets].

| edge | LSB (ps) | max abs DNL (LSB) | worst bin | max abs INL end-point (LSB) | max abs INL best-fit (LSB) | goal (LSB) | verdict |
|---|---|---|---|---|---|---|---|
| rise | 56.70 [56.71] | 4.774 [4.774] | t1-t1_1 [t1-t1_1] | 6.087 [6.088] | 6.378 [6.379] | < 0.5 | FAIL [FAIL] |
| fall | 40.77 [40.77] | 1.491 [1.490] | t1_1-t1_2 [t1_1-t1_2] | 2.865 [2.868] | 2.608 [2.611] | < 0.5 | FAIL [FAIL] |

Cells and rppd from the library `runs/lib`: the cells part `sg13g2_mos_ss_125C_1.08V` (manifest sha256 0e876c1870cc); the rppd part `sg13g2_res_wcs_125C` (manifest sha256 bf8cdc460617) (reused).

## Extraction and reduction

Wire R and C from `sg13g2_tech.lef` (RPERSQ, CPERSQDIST, EDGECAPACITANCE, via RESISTANCE): the kit's only source with both R and C per layer, and the one the place-and-route flow reads (the ITF has no C; OpenROAD's setRC.tcl has a placeholder Metal1 C and ten times the LEF's Metal1 R). rppd w=0.5 um l=0.5 um at res_wcs: 412.3 ohm, body C 0.154 fF (ngspice).

| net | total R (ohm) | total C with pins (fF) | pi c1 / r / c2 (fF / ohm / fF) |
|---|---|---|---|
| in | 1 | 2.35 | 0.03 / 1 / 2.31 |
| d0 | 45 | 3.17 | 0.15 / 37 / 3.02 |
| t1 | 1864 | 15.45 | 6.60 / 720 / 8.85 |
| t2 | 1864 | 15.53 | 6.68 / 720 / 8.85 |
| t3 | 1864 | 15.53 | 6.68 / 720 / 8.85 |
| t4 | 1864 | 15.53 | 6.68 / 720 / 8.85 |
| t5 | 1864 | 15.53 | 6.68 / 720 / 8.85 |
| t6 | 1864 | 15.53 | 6.68 / 720 / 8.85 |
| t7 | 1864 | 15.53 | 6.68 / 720 / 8.85 |
| t8 | 1864 | 15.53 | 6.68 / 720 / 8.85 |
| t9 | 1864 | 15.53 | 6.68 / 720 / 8.85 |
| t10 | 1864 | 15.53 | 6.68 / 720 / 8.85 |
| t11 | 1864 | 15.53 | 6.68 / 720 / 8.85 |
| t12 | 1864 | 15.53 | 6.68 / 720 / 8.85 |
| t13 | 1864 | 15.53 | 6.68 / 720 / 8.85 |
| t14 | 1864 | 15.53 | 6.68 / 720 / 8.85 |
| t15 | 1864 | 15.53 | 6.68 / 720 / 8.85 |
| t16 | 43 | 3.05 | 0.23 / 40 / 2.82 |

## The answer's solver

The ladder nets are reduced after TICER: every non-pin node with at most two neighbours and a time constant under 10 fs is eliminated (a via stack, a wire, an rppd end and its link become one resistor of the same DC value, its C shared by its neighbours); nothing is shorted, since the taps fight through the ladder and every series ohm counts. 371 nodes become 157 (199 eliminated, 15 joins merged): 156 rows in a band 10 wide once each cell's private nodes are folded in. BDF3 at 1 ps, 3998 steps; only the nets the edge is passing through are solved (627684 row-steps for both edges against 1247376 for the whole line). Solve 340 ms, and before it 171 ms of numba making the compiled step loop ready (compiling it on the first run after its source changed, else loading it from numba's disk cache): set-up, not solving. The tests hold it against the dense solve of every extracted node within 0.05 ps.

## Net model x driver model against ngspice (node arrival error, ps)

Every pair predicts the same line and is measured against the same ngspice run. Net models: `full` every extracted node; `two_pole` four moments (two-pole per transfer function behind a ramp; a port model, every pin kept, behind a cell); `elmore` two moments (one pole per transfer function; a port model keeping every Elmore delay); `pi` each net alone as its driving point's pi, Elmore to the pins: no ladder current. Driver models: `csm`, the corner library's current-source cell models (each load pin draws its own cell's charge, pi excepted: Liberty C there); `thevenin_ramp`, a saturated ramp behind rd fitted to the Liberty (Ceff on the pi). Down a column the driver is the same and the net model's own error shows; across a row, the driver's.

| net model / driver model | rise max abs | fall max abs | rise mean | fall mean |
|---|---|---|---|---|
| full/csm (answer) | 3.64 | 0.49 | -3.50 | -0.37 |
| two_pole/csm | 3.64 | 0.49 | -3.50 | -0.37 |
| elmore/csm | 3.64 | 0.49 | -3.50 | -0.37 |
| pi/csm | 1872.90 | 663.10 | -1298.07 | -419.91 |
| two_pole/thevenin_ramp | 690.28 | 1642.01 | +66.47 | +737.46 |
| elmore/thevenin_ramp | 721.23 | 1676.00 | +69.15 | +749.78 |
| pi/thevenin_ramp | 1760.64 | 612.05 | -1231.69 | -389.69 |
| full/thevenin_ramp | no prediction: TheveninLineError: rise: t15_3, t16, s16 output did not complete the edge by 4.593e-09 s on sweep 5 | | | |

Two-pole fits of `two_pole/thevenin_ramp` (fallbacks counted): rise: 2pole 282, direct 235, elmore 891, pade12 302; fall: 2pole 267, direct 235, elmore 929, pade12 279

## Where the DNL lies

LSB = (t_last - t_first) / bins: the end-point mean gap over every node in signal order. Every bin per edge, labelled, with its gap, DNL and INL from the answer and from ngspice, is in bins.csv. The first and last segments (the bins between the first two taps and between the last two) apart from the interior ones:

| edge | ends: max abs DNL (LSB) | at | interior: max abs DNL (LSB) | at |
|---|---|---|---|---|
| rise | 4.774 | t1-t1_1 (first) | 0.463 | t2_1-t2_2 |
| fall | 1.491 | t1_1-t1_2 (first) | 0.254 | t14-t14_1 |

Why the ends: an interior tap is pulled through the ladder by its switched neighbour and held by its unswitched one; the first tap has no earlier tap on the ladder and the last no later one. Measured in ngspice (slew_20_80 of the tap edges, tap-to-tap spacing):

| edge | first tap slew | interior taps (median) | last tap slew | first spacing | interior (median) | last spacing |
|---|---|---|---|---|---|---|
| rise | 923.6 ps | 371.8 ps | 139.3 ps | 539.0 ps | 211.3 ps | 100.6 ps |
| fall | 351.3 ps | 274.2 ps | 150.4 ps | 265.7 ps | 162.0 ps | 81.9 ps |

## Driver models played back in ngspice

Each model against the kit's transistor cell, both driven by the input edge the Liberty declares, at input slews 35, 170 ps (off the characterisation grid), both edges, on the case's tap nets t1, t2 (RC nets no fit saw; their driver pin renamed to the cell's output); t50 and slew_20_80 at the driver pin. Each cell's or arc's cases run in one ngspice deck per model (`drivers/`).

Current-source models (neither OpenSTA nor Yosys reads them) as behavioural netlists (XSPICE table2d tables of J and the four transcapacitances), also at 700 ps and on capacitive loads of 4, 30 fF; gate 5% or 2 ps (spec.toml [limits] node_rel, node_abs_ps):

| cell | cases | worst error (ps) | relative | at | of the limit | result |
|---|---|---|---|---|---|---|
| sg13g2_buf_2 | 24 | +0.039 | +0.07% | C4fF slew 700ps fall slew | 0.01 | pass |
| sg13g2_inv_1 | 24 | -0.013 | -0.02% | C4fF slew 35ps rise t50 | 0.01 | pass |

Ceff + Thevenin ramp of every arc of the Liberty's cells, each input pin under each sensitising state (side inputs held as `when` says), fitted from that arc's tables; gate 5% or 2 ps (spec.toml [limits] driver_rel, driver_abs_ps). An arc that misses is not to be used as a driver model: it stands on the unmet list (`thevenin_driver_nine_cells`).

| arc | cases | worst error (ps) | relative | at | of the limit | result |
|---|---|---|---|---|---|---|
| sg13g2_buf_2 A->X | 8 | -3.523 | -1.87% | t1 slew 170ps rise t50 | 0.37 | pass |
| sg13g2_inv_1 A->Y | 8 | +5.760 | +6.78% | t1 slew 35ps fall slew | 1.36 | FAIL |

## Gates

Each gate checks every item it lists (nodes, bins, cases) against its limit; a FAIL says how many of them are outside, and the unmet row that holds the figure where one does.

| gate | result | checked | worst |
|---|---|---|---|
| arrival | pass | 122 | t1 rise: 490.7 ps vs 493.9 ps (error -3.23 ps, tolerance 24.7 ps) |
| gap | pass | 120 | t1-t1_1 fall: 74.49 ps vs 74.7 ps (error -0.2172 ps, tolerance 3.735 ps) |
| answer | FAIL (61 of 122 outside; unmet row `answer_node_error_every_corner`) | 122 | t15 rise: 3792 ps vs 3796 ps (error -3.637 ps, tolerance 0.5 ps) |
| dnl | pass | 120 | t1-t1_1 fall: 0.8271 LSB vs 0.8321 LSB (error -0.005065 LSB, tolerance 0.1 LSB) |
| inl_endpoint | pass | 122 | t1_1 fall: 0.8271 LSB vs 0.8321 LSB (error -0.005065 LSB, tolerance 0.1 LSB) |
| inl_bestfit | pass | 122 | t1 fall: -2.608 LSB vs -2.611 LSB (error +0.002965 LSB, tolerance 0.1 LSB) |
| sta_own_max | FAIL (122 of 122 outside; unmet row `opensta_own_delay_calculation`) | 122 | t1_3 rise: 231.1 ps vs 998.9 ps (error -767.8 ps, tolerance 99.89 ps) |
| sta_sdf_max | pass | 122 | t12 rise: 3267 ps vs 3267 ps (error -0.0006104 ps, tolerance 0.1 ps) |
| sta_own_min | FAIL (122 of 122 outside; unmet row `opensta_own_delay_calculation`) | 122 | t1_3 rise: 222.4 ps vs 998.9 ps (error -776.5 ps, tolerance 99.89 ps) |
| sta_sdf_min | pass | 122 | t15_3 rise: 3765 ps vs 3765 ps (error +0.0007094 ps, tolerance 0.1 ps) |
| csm_playback | pass | 96 | sg13g2_buf_2 A->X C4fF slew 700ps fall slew: 56.87 ps vs 56.83 ps (error +0.03915 ps, tolerance 2.842 ps) |
| thevenin_arcs | FAIL (4 of 32 outside; unmet row `thevenin_driver_nine_cells`) | 32 | sg13g2_inv_1 A->Y t1 slew 35ps fall slew: 90.69 ps vs 84.93 ps (error +5.76 ps, tolerance 4.247 ps) |

## OpenSTA's own delay calculation from OBRIN's SPEF (what the ladder split costs OpenSTA)

OpenSTA reads OBRIN's Liberty, Verilog, SDC and SPEF, no SDF, and calculates every delay itself. Gated (`sta_own_max`, `sta_own_min`): `arnoldi` on the `detailed` view, every tap and interpolated node, both edges, max and min, within 10% of ngspice. Views: `detailed` split *D_NET (each tap driver owns its downstream ladder segment, far rppd end cut); `reduced` *R_NET: OBRIN's pi (*C2_R1_C1) of the split net and its Elmore delay to each load (*RC). Every value in a view comes from OBRIN's extraction and reductions, none from a timing simulation.

Worst arrival error against ngspice (relative, max and min; tap / interpolated node; `max only` where OpenSTA dropped the min arrivals' RC):

| view | calculator | rise tap | rise node | fall tap | fall node |
|---|---|---|---|---|---|
| detailed | dmp_ceff_elmore | -66.4% (t2) | -77.8% (t1_3) | -32.9% (t2) | -53.7% (t1_3) |
| detailed | dmp_ceff_two_pole | -66.4% (t2) | -77.7% (t1_3) | -32.9% (t2) | -53.6% (t1_3) |
| detailed | arnoldi | -66.1% (t2) | -77.7% (t1_3) | -32.5% (t2) | -53.6% (t1_3) |
| detailed | prima | -66.4% (t2) | -77.8% (t1_3) | -32.9% (t2) | -53.7% (t1_3) |
| detailed | ccs_ceff | -66.4% (t2) | -77.8% (t1_3) | -32.9% (t2) | -53.7% (t1_3) |
| reduced | dmp_ceff_elmore | -64.7% (t2), max only | -76.9% (t1_3), max only | refused: RC dropped at 45 loads (max, min) |  |
| reduced | dmp_ceff_two_pole | refused: RC dropped at 45 loads (max, min) |  | refused: RC dropped at 45 loads (max, min) |  |
| reduced | arnoldi | refused: 78 unannotated and 0 partially unannotated drivers (max, min) |  | refused: 78 unannotated and 0 partially unannotated drivers (max, min) |  |
| reduced | prima | refused: 78 unannotated and 0 partially unannotated drivers (max, min) |  | refused: 78 unannotated and 0 partially unannotated drivers (max, min) |  |
| reduced | ccs_ceff | -64.7% (t2), max only | -76.9% (t1_3), max only | refused: RC dropped at 45 loads (max, min) |  |

What OpenSTA 3.1.0 did with `*R_NET` (no message printed, measured by planting values): its SPEF reader keeps the pi and the `*RC` Elmore delays for rising outputs in max analysis only, so falling outputs and min arrivals get neither wire C nor wire delay (refused here by OBRIN's wire-delay check: a load whose Elmore delay is 1 ps or more must arrive after its driver); on rising outputs dmp_ceff_elmore and ccs_ceff (without CCS tables the same calculator) use the pi and the `*RC`, dmp_ceff_two_pole uses the pi and drops every `*RC` (it wants poles and residues, which the reader does not keep); arnoldi and prima read no reduced net at all (every driver unannotated).

Why a single-driver RC view cannot hold a tap: in the line each tap's buffer drives a ladder whose far end the next buffer still holds at the old rail, and the current between them first loads the tap and then feeds it, while any view per driver gives the buffer a passive load that only ever draws charge, so no choice of its R and C reproduces the tap's edge on both edges and at every position. `python -m obrin.sta.study` adds a view fitted to OBRIN's own answer (a far-end C per tap and edge, too many OpenSTA runs for every line run); its measured tables are in reports/opensta_own.md.

Best figure of this run: worst 77.7% over taps, nodes and edges, from `detailed/arnoldi`; the limit is 10%.
This figure stands on the unmet list (unmet.toml row `opensta_own_delay_calculation`, limit within 10 % (spec.toml [limits] sta_rel)).

Tap arrivals, ps:

| tap | edge | ngspice | OpenSTA own (arnoldi, detailed) | OpenSTA with OBRIN SDF (max: late x1.03) |
|---|---|---|---|---|
| t1 | rise | 493.9 | 222.7 | 505.4 |
| t2 | rise | 1033.0 | 367.1 | 1060.5 |
| t3 | rise | 1270.7 | 511.8 | 1305.3 |
| t4 | rise | 1485.2 | 656.5 | 1526.2 |
| t5 | rise | 1696.8 | 801.2 | 1744.2 |
| t6 | rise | 1908.1 | 945.9 | 1961.8 |
| t7 | rise | 2119.4 | 1090.6 | 2179.4 |
| t8 | rise | 2330.7 | 1235.3 | 2397.0 |
| t9 | rise | 2541.9 | 1380.0 | 2614.5 |
| t10 | rise | 2753.2 | 1524.7 | 2832.1 |
| t11 | rise | 2964.4 | 1669.4 | 3049.7 |
| t12 | rise | 3175.7 | 1814.1 | 3267.2 |
| t13 | rise | 3386.9 | 1958.8 | 3484.8 |
| t14 | rise | 3597.4 | 2103.5 | 3701.6 |
| t15 | rise | 3795.8 | 2248.2 | 3906.0 |
| t16 | rise | 3896.5 | 2361.4 | 4009.7 |
| t1 | fall | 258.8 | 227.7 | 266.4 |
| t2 | fall | 524.5 | 368.6 | 540.0 |
| t3 | fall | 695.0 | 509.7 | 715.5 |
| t4 | fall | 857.5 | 650.8 | 883.0 |
| t5 | fall | 1019.6 | 791.9 | 1049.8 |
| t6 | fall | 1181.5 | 933.0 | 1216.7 |
| t7 | fall | 1343.5 | 1074.1 | 1383.5 |
| t8 | fall | 1505.5 | 1215.2 | 1550.3 |
| t9 | fall | 1667.4 | 1356.4 | 1717.1 |
| t10 | fall | 1829.4 | 1497.5 | 1883.9 |
| t11 | fall | 1991.4 | 1638.6 | 2050.7 |
| t12 | fall | 2153.3 | 1779.7 | 2217.5 |
| t13 | fall | 2315.2 | 1920.8 | 2384.1 |
| t14 | fall | 2475.8 | 2061.9 | 2549.5 |
| t15 | fall | 2623.4 | 2203.0 | 2701.6 |
| t16 | fall | 2705.2 | 2315.1 | 2785.9 |

OpenSTA given OBRIN's SDF is a round trip of OBRIN's answer, not OpenSTA timing the line: its min arrivals are 0.97 x the answer and its max 1.03 x (the SDF's (min:typ:max) margin, spec.toml [sdf_ocv]), within 0.0007 ps at every node (worst at t15_3 rise min; gates `sta_sdf_max`, `sta_sdf_min`).

## Plots

![hist](error_hist.png)
![linearity](dnl_inl.png)
![waves](tap_waveforms.png)

## Files of this run

| file | what it holds |
|---|---|
| report.md | this report |
| metrics.json | its figures, the design verdict first |
| nodes.csv | every node's arrival per edge: ngspice, each method, OpenSTA |
| bins.csv | every bin per edge: its nodes, segment, gap, DNL and INL, answer and ngspice |
| error_hist.png | plot: arrival error against ngspice, every net model x driver model |
| dnl_inl.png | plot: DNL and INL per bin, the goal, the answer's error against ngspice |
| tap_waveforms.png | plot: the tap waves: ngspice, the answer (as far as solved), the Thevenin ramp |
| line16_ss.spef | the line's extraction (SPEF) the answer and OpenSTA read |
| line16_ss.sdf | the answer's delays as SDF, which OpenSTA's round trip reads |
| obrin_sg13g2_mos_ss_125C_1p08V.lib | the Liberty the cells were timed with, copied from the corner library |
| library.json | the corner library and manifest this run used |
| run.json | the run's manifest: command, case, every output, complete or not |
| spice/ | the full-line ngspice deck, its log and waves (the check) |
| sta/ | OpenSTA given OBRIN's SDF: Verilog, SDC, script, log |
| sta_own/ | OpenSTA's own delay calculation: a SPEF per view, script, log |
| drivers/ | the driver models' playback: a deck per cell or arc and model, logs |

Made 2026-12-18 21:57 UTC at commit ccedfd0 (with uncommitted changes) by `obrin line runs/reports/cases/line16_ss --run-dir runs/reports/playback_corners/line16_ss`, on 8 cores at load 9.0, 5.6, 3.9 (1, 5, 15 min).
