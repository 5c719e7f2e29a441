# OBRIN line report: line16_ff

Corner mos_ff / res_bcs, -40 C, 1.32 V; answer method `full/csm`.

## Verdict: max |DNL| < 0.5 LSB (spec.toml [goal])

**The line misses the goal**: max |DNL| 1.370 LSB rising at t1_1-t1_2; max |DNL| 1.024 LSB falling at t1_1-t1_2, against < 0.5 LSB.

From the answer's arrivals (`full/csm`); ngspice's figures in [brackets].

| edge | LSB (ps) | max abs DNL (LSB) | worst bin | max abs INL end-point (LSB) | max abs INL best-fit (LSB) | goal (LSB) | verdict |
|---|---|---|---|---|---|---|---|
| rise | 16.92 [16.91] | 1.370 [1.366] | t1_1-t1_2 [t1_1-t1_2] | 1.908 [1.909] | 1.348 [1.350] | < 0.5 | FAIL [FAIL] |
| fall | 14.73 [14.73] | 1.024 [1.021] | t1_1-t1_2 [t1_1-t1_2] | 1.619 [1.619] | 1.195 [1.197] | < 0.5 | FAIL [FAIL] |

Cells and rppd from the library `runs/lib`: the cells part `sg13g2_mos_ff_-40C_1.32V` (manifest sha256 b0cf5fdb13b9); the rppd part `sg13g2_res_bcs_-40C` (manifest sha256 a4a07d032ca4) (reused).

## Extraction and reduction

Wire R and C from `sg13g2_tech.lef` (RPERSQ, CPERSQDIST, EDGECAPACITANCE, via RESISTANCE): the kit's only source with both R and C per layer, and the one the place-and-route flow reads (the ITF has no C; OpenROAD's setRC.tcl has a placeholder Metal1 C and ten times the LEF's Metal1 R). rppd w=0.5 um l=0.5 um at res_bcs: 375.4 ohm, body C 0.154 fF (ngspice).

| net | total R (ohm) | total C with pins (fF) | pi c1 / r / c2 (fF / ohm / fF) |
|---|---|---|---|
| in | 1 | 2.72 | 0.03 / 1 / 2.68 |
| d0 | 45 | 3.54 | 0.16 / 38 / 3.39 |
| t1 | 1716 | 17.35 | 7.37 / 655 / 9.98 |
| t2 | 1716 | 17.43 | 7.45 / 654 / 9.98 |
| t3 | 1716 | 17.43 | 7.45 / 654 / 9.98 |
| t4 | 1716 | 17.43 | 7.45 / 654 / 9.98 |
| t5 | 1716 | 17.43 | 7.45 / 654 / 9.98 |
| t6 | 1716 | 17.43 | 7.45 / 654 / 9.98 |
| t7 | 1716 | 17.43 | 7.45 / 654 / 9.98 |
| t8 | 1716 | 17.43 | 7.45 / 654 / 9.98 |
| t9 | 1716 | 17.43 | 7.45 / 654 / 9.98 |
| t10 | 1716 | 17.43 | 7.45 / 654 / 9.98 |
| t11 | 1716 | 17.43 | 7.45 / 654 / 9.98 |
| t12 | 1716 | 17.43 | 7.45 / 654 / 9.98 |
| t13 | 1716 | 17.43 | 7.45 / 654 / 9.98 |
| t14 | 1716 | 17.43 | 7.45 / 654 / 9.98 |
| t15 | 1716 | 17.43 | 7.45 / 654 / 9.98 |
| t16 | 43 | 3.43 | 0.23 / 41 / 3.20 |

## The answer's solver

The ladder nets are reduced after TICER: every non-pin node with at most two neighbours and a time constant under 10 fs is eliminated (a via stack, a wire, an rppd end and its link become one resistor of the same DC value, its C shared by its neighbours); nothing is shorted, since the taps fight through the ladder and every series ohm counts. 371 nodes become 157 (199 eliminated, 15 joins merged): 156 rows in a band 10 wide once each cell's private nodes are folded in. BDF3 at 1 ps, 1189 steps; only the nets the edge is passing through are solved (174416 row-steps for both edges against 370968 for the whole line). Solve 485 ms, and before it 285 ms of numba making the compiled step loop ready (compiling it on the first run after its source changed, else loading it from numba's disk cache): set-up, not solving. The tests hold it against the dense solve of every extracted node within 0.05 ps.

## Net model x driver model against ngspice (node arrival error, ps)

Every pair predicts the same line and is measured against the same ngspice run. Net models: `full` every extracted node; `two_pole` four moments (two-pole per transfer function behind a ramp; a port model, every pin kept, behind a cell); `elmore` two moments (one pole per transfer function; a port model keeping every Elmore delay); `pi` each net alone as its driving point's pi, Elmore to the pins: no ladder current. Driver models: `csm`, the corner library's current-source cell models (each load pin draws its own cell's charge, pi excepted: Liberty C there); `thevenin_ramp`, a saturated ramp behind rd fitted to the Liberty (Ceff on the pi). Down a column the driver is the same and the net model's own error shows; across a row, the driver's.

| net model / driver model | rise max abs | fall max abs | rise mean | fall mean |
|---|---|---|---|---|
| full/csm (answer) | 0.44 | 0.31 | +0.21 | +0.16 |
| two_pole/csm | 0.46 | 0.34 | +0.22 | +0.17 |
| elmore/csm | 0.46 | 0.34 | +0.22 | +0.17 |
| pi/csm | 244.81 | 114.45 | -139.11 | -61.50 |
| full/thevenin_ramp | 297.27 | 389.70 | +135.07 | +187.18 |
| two_pole/thevenin_ramp | 292.66 | 386.07 | +132.55 | +185.30 |
| elmore/thevenin_ramp | 309.73 | 390.11 | +140.18 | +186.60 |
| pi/thevenin_ramp | 212.77 | 102.89 | -119.28 | -53.91 |

Why the Thevenin ramp misses on the ladder (measured in this run): on the full network it is off by up to 390 ps, so no net model can rescue it. Each stage was given rd 1125 ohm rising / 948 ohm falling (median; 1117-1125 / 936-948 over the stages), fitted to capacitive loads, and keeps it the whole edge. The real output stage holds a rail with 422 ohm (low) / 618 ohm (high) against a pull of 10 % of VDD (chord of its CSM's current). Between taps sit 1502 ohm of rppd, the same order as rd: on a capacitive load rd only shapes the edge, on the ladder it sets how the current between a switching tap and its held neighbours divides, so each tap's edge and its neighbours' departures from their rails come out wrong, and the errors add up along the line (means above). The ramp stays a driver model for single-driver nets, held by its own gate (driver playback in ngspice), and a comparison method here, like pi.

Two-pole fits of `two_pole/thevenin_ramp` (fallbacks counted): rise: 2pole 177, direct 235, elmore 1057, pade12 241; fall: 2pole 178, direct 235, elmore 1078, pade12 219

## Where the DNL lies

LSB = (t_last - t_first) / bins: the end-point mean gap over every node in signal order. Every bin per edge, labelled, with its gap, DNL and INL from the answer and from ngspice, is in bins.csv. The first and last segments (the bins between the first two taps and between the last two) apart from the interior ones:

| edge | ends: max abs DNL (LSB) | at | interior: max abs DNL (LSB) | at |
|---|---|---|---|---|
| rise | 1.370 | t1_1-t1_2 (first) | 0.934 | t2_1-t2_2 |
| fall | 1.024 | t1_1-t1_2 (first) | 0.729 | t2_1-t2_2 |

Why the ends: an interior tap is pulled through the ladder by its switched neighbour and held by its unswitched one; the first tap has no earlier tap on the ladder and the last no later one. Measured in ngspice (slew_20_80 of the tap edges, tap-to-tap spacing):

| edge | first tap slew | interior taps (median) | last tap slew | first spacing | interior (median) | last spacing |
|---|---|---|---|---|---|---|
| rise | 99.0 ps | 90.5 ps | 37.2 ps | 80.5 ps | 68.0 ps | 49.3 ps |
| fall | 66.2 ps | 69.5 ps | 39.2 ps | 63.8 ps | 59.7 ps | 43.4 ps |

## Driver models played back in ngspice

Each model against the kit's transistor cell, both driven by the input edge the Liberty declares, at input slews 35, 170 ps (off the characterisation grid), both edges, on the case's tap nets t1, t2 (RC nets no fit saw; their driver pin renamed to the cell's output); t50 and slew_20_80 at the driver pin. Each cell's or arc's cases run in one ngspice deck per model (`drivers/`).

Current-source models (neither OpenSTA nor Yosys reads them) as behavioural netlists (XSPICE table2d tables of J and the four transcapacitances), also at 700 ps and on capacitive loads of 4, 30 fF; gate 5% or 2 ps (spec.toml [limits] node_rel, node_abs_ps):

| cell | cases | worst error (ps) | relative | at | of the limit | result |
|---|---|---|---|---|---|---|
| sg13g2_buf_2 | 24 | +0.040 | +0.08% | C4fF slew 35ps fall t50 | 0.02 | pass |
| sg13g2_inv_1 | 24 | +0.008 | +0.03% | C4fF slew 35ps fall t50 | 0.00 | pass |

Ceff + Thevenin ramp of every arc of the Liberty's cells, each input pin under each sensitising state (side inputs held as `when` says), fitted from that arc's tables; gate 5% or 2 ps (spec.toml [limits] driver_rel, driver_abs_ps). An arc that misses is not to be used as a driver model: it stands on the unmet list (`thevenin_driver_nine_cells`).

| arc | cases | worst error (ps) | relative | at | of the limit | result |
|---|---|---|---|---|---|---|
| sg13g2_buf_2 A->X | 8 | -1.882 | -3.07% | t1 slew 35ps fall t50 | 0.61 | pass |
| sg13g2_inv_1 A->Y | 8 | +3.141 | +5.89% | t1 slew 35ps rise slew | 1.18 | FAIL |

## Gates

Each gate checks every item it lists (nodes, bins, cases) against its limit; a FAIL says how many of them are outside, and the unmet row that holds the figure where one does.

| gate | result | checked | worst |
|---|---|---|---|
| arrival | pass | 122 | t15_2 rise: 1108 ps vs 1107 ps (error +0.435 ps, tolerance 55.35 ps) |
| gap | pass | 120 | t15_1-t15_2 rise: 23.34 ps vs 23.25 ps (error +0.09004 ps, tolerance 2 ps) |
| answer | pass | 122 | t15_3 rise: 1116 ps vs 1116 ps (error +0.438 ps, tolerance 0.5 ps) |
| dnl | pass | 120 | t15_1-t15_2 rise: 0.3794 LSB vs 0.3746 LSB (error +0.004739 LSB, tolerance 0.1 LSB) |
| inl_endpoint | pass | 122 | t14_1 rise: 1.004 LSB vs 1.009 LSB (error -0.004461 LSB, tolerance 0.1 LSB) |
| inl_bestfit | pass | 122 | t14_1 rise: -0.3225 LSB vs -0.3199 LSB (error -0.002595 LSB, tolerance 0.1 LSB) |
| sta_own_max | FAIL (53 of 122 outside; unmet row `opensta_own_delay_calculation`) | 122 | t1_3 rise: 116 ps vs 178.2 ps (error -62.18 ps, tolerance 17.82 ps) |
| sta_sdf_max | pass | 122 | t4 rise: 332.3 ps vs 332.3 ps (error -0.0001891 ps, tolerance 0.1 ps) |
| sta_own_min | FAIL (82 of 122 outside; unmet row `opensta_own_delay_calculation`) | 122 | t1_3 rise: 110.9 ps vs 178.2 ps (error -67.31 ps, tolerance 17.82 ps) |
| sta_sdf_min | pass | 122 | t13_2 rise: 953 ps vs 953 ps (error +0.000158 ps, tolerance 0.1 ps) |
| csm_playback | pass | 96 | sg13g2_buf_2 A->X C4fF slew 35ps fall t50: 50.81 ps vs 50.77 ps (error +0.03984 ps, tolerance 2.538 ps) |
| thevenin_arcs | FAIL (4 of 32 outside; unmet row `thevenin_driver_nine_cells`) | 32 | sg13g2_inv_1 A->Y t1 slew 35ps rise slew: 56.46 ps vs 53.32 ps (error +3.141 ps, tolerance 2.666 ps) |

## OpenSTA's own delay calculation from OBRIN's SPEF (what the ladder split costs OpenSTA)

OpenSTA reads OBRIN's Liberty, Verilog, SDC and SPEF, no SDF, and calculates every delay itself. Gated (`sta_own_max`, `sta_own_min`): `arnoldi` on the `detailed` view, every tap and interpolated node, both edges, max and min, within 10% of ngspice. Views: `detailed` split *D_NET (each tap driver owns its downstream ladder segment, far rppd end cut); `reduced` *R_NET: OBRIN's pi (*C2_R1_C1) of the split net and its Elmore delay to each load (*RC). Every value in a view comes from OBRIN's extraction and reductions, none from a timing simulation.

Worst arrival error against ngspice (relative, max and min; tap / interpolated node; `max only` where OpenSTA dropped the min arrivals' RC):

| view | calculator | rise tap | rise node | fall tap | fall node |
|---|---|---|---|---|---|
| detailed | dmp_ceff_elmore | -17.6% (t15) | -37.8% (t1_3) | -7.6% (t14) | -31.0% (t1_3) |
| detailed | dmp_ceff_two_pole | -17.6% (t15) | -37.7% (t1_3) | -7.6% (t14) | -30.8% (t1_3) |
| detailed | arnoldi | -15.7% (t14) | -37.8% (t1_3) | -5.4% (t14) | -30.9% (t1_3) |
| detailed | prima | -17.6% (t15) | -37.8% (t1_3) | -7.6% (t14) | -31.0% (t1_3) |
| detailed | ccs_ceff | -17.6% (t15) | -37.8% (t1_3) | -7.6% (t14) | -31.0% (t1_3) |
| reduced | dmp_ceff_elmore | -11.5% (t14), max only | -35.0% (t1_3), max only | refused: RC dropped at 45 loads (max, min) |  |
| reduced | dmp_ceff_two_pole | refused: RC dropped at 45 loads (max, min) |  | refused: RC dropped at 45 loads (max, min) |  |
| reduced | arnoldi | refused: 78 unannotated and 0 partially unannotated drivers (max, min) |  | refused: 78 unannotated and 0 partially unannotated drivers (max, min) |  |
| reduced | prima | refused: 78 unannotated and 0 partially unannotated drivers (max, min) |  | refused: 78 unannotated and 0 partially unannotated drivers (max, min) |  |
| reduced | ccs_ceff | -11.5% (t14), max only | -35.0% (t1_3), max only | refused: RC dropped at 45 loads (max, min) |  |

What OpenSTA 3.1.0 did with `*R_NET` (no message printed, measured by planting values): its SPEF reader keeps the pi and the `*RC` Elmore delays for rising outputs in max analysis only, so falling outputs and min arrivals get neither wire C nor wire delay (refused here by OBRIN's wire-delay check: a load whose Elmore delay is 1 ps or more must arrive after its driver); on rising outputs dmp_ceff_elmore and ccs_ceff (without CCS tables the same calculator) use the pi and the `*RC`, dmp_ceff_two_pole uses the pi and drops every `*RC` (it wants poles and residues, which the reader does not keep); arnoldi and prima read no reduced net at all (every driver unannotated).

Why a single-driver RC view cannot hold a tap: in the line each tap's buffer drives a ladder whose far end the next buffer still holds at the old rail, and the current between them first loads the tap and then feeds it, while any view per driver gives the buffer a passive load that only ever draws charge, so no choice of its R and C reproduces the tap's edge on both edges and at every position. `python -m obrin.sta.study` adds a view fitted to OBRIN's own answer (a far-end C per tap and edge, too many OpenSTA runs for every line run); its measured tables are in reports/opensta_own.md.

Best figure of this run: worst 37.7% over taps, nodes and edges, from `detailed/dmp_ceff_two_pole`; the limit is 10%.
This figure stands on the unmet list (unmet.toml row `opensta_own_delay_calculation`, limit within 10 % (spec.toml [limits] sta_rel)).

Tap arrivals, ps:

| tap | edge | ngspice | OpenSTA own (arnoldi, detailed) | OpenSTA with OBRIN SDF (max: late x1.03) |
|---|---|---|---|---|
| t1 | rise | 104.3 | 107.3 | 107.4 |
| t2 | rise | 184.8 | 168.7 | 190.3 |
| t3 | rise | 254.4 | 230.4 | 262.1 |
| t4 | rise | 322.6 | 292.1 | 332.3 |
| t5 | rise | 390.5 | 353.9 | 402.4 |
| t6 | rise | 458.5 | 415.6 | 472.4 |
| t7 | rise | 526.5 | 477.3 | 542.5 |
| t8 | rise | 594.5 | 539.0 | 612.5 |
| t9 | rise | 662.4 | 600.7 | 682.5 |
| t10 | rise | 730.4 | 662.4 | 752.6 |
| t11 | rise | 798.4 | 724.1 | 822.6 |
| t12 | rise | 866.4 | 785.8 | 892.7 |
| t13 | rise | 934.3 | 847.5 | 962.7 |
| t14 | rise | 1002.3 | 909.2 | 1032.7 |
| t15 | rise | 1069.8 | 970.9 | 1102.3 |
| t16 | rise | 1119.1 | 1019.1 | 1153.1 |
| t1 | fall | 106.1 | 109.4 | 109.3 |
| t2 | fall | 169.8 | 170.2 | 175.0 |
| t3 | fall | 230.2 | 231.3 | 237.2 |
| t4 | fall | 290.0 | 292.3 | 298.8 |
| t5 | fall | 349.7 | 353.4 | 360.3 |
| t6 | fall | 409.5 | 414.4 | 421.9 |
| t7 | fall | 469.2 | 475.5 | 483.4 |
| t8 | fall | 529.0 | 536.5 | 545.0 |
| t9 | fall | 588.7 | 597.6 | 606.5 |
| t10 | fall | 648.4 | 658.6 | 668.1 |
| t11 | fall | 708.2 | 719.7 | 729.6 |
| t12 | fall | 767.9 | 780.7 | 791.2 |
| t13 | fall | 827.7 | 841.8 | 852.7 |
| t14 | fall | 887.4 | 902.8 | 914.3 |
| t15 | fall | 946.5 | 963.8 | 975.1 |
| t16 | fall | 989.9 | 1012.5 | 1019.9 |

OpenSTA given OBRIN's SDF is a round trip of OBRIN's answer, not OpenSTA timing the line: its min arrivals are 0.97 x the answer and its max 1.03 x (the SDF's (min:typ:max) margin, spec.toml [sdf_ocv]), within 0.0002 ps at every node (worst at t4 rise max; gates `sta_sdf_max`, `sta_sdf_min`).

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
| line16_ff.spef | the line's extraction (SPEF) the answer and OpenSTA read |
| line16_ff.sdf | the answer's delays as SDF, which OpenSTA's round trip reads |
| obrin_sg13g2_mos_ff_m40C_1p32V.lib | the Liberty the cells were timed with, copied from the corner library |
| library.json | the corner library and manifest this run used |
| run.json | the run's manifest: command, case, every output, complete or not |
| spice/ | the full-line ngspice deck, its log and waves (the check) |
| sta/ | OpenSTA given OBRIN's SDF: Verilog, SDC, script, log |
| sta_own/ | OpenSTA's own delay calculation: a SPEF per view, script, log |
| drivers/ | the driver models' playback: a deck per cell or arc and model, logs |

Made 2026-12-18 21:57 UTC at commit ccedfd0 (with uncommitted changes) by `obrin line runs/reports/cases/line16_ff --run-dir runs/reports/playback_corners/line16_ff`, on 8 cores at load 9.1, 6.0, 4.1 (1, 5, 15 min).
