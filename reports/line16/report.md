# OBRIN line report: line16

Corner mos_tt / res_typ, 27 C, 1.2 V; answer method `full/csm`.

## Verdict: max |DNL| < 0.5 LSB (spec.toml [goal])

**The line misses the goal**: max |DNL| 1.940 LSB rising at t1-t1_1; max |DNL| 1.006 LSB falling at t1_1-t1_2, against < 0.5 LSB.

From the answer's arrivals (`full/csm`); ngspice's figures in [brackets].

| edge | LSB (ps) | max abs DNL (LSB) | worst bin | max abs INL end-point (LSB) | max abs INL best-fit (LSB) | goal (LSB) | verdict |
|---|---|---|---|---|---|---|---|
| rise | 29.81 [29.80] | 1.940 [1.944] | t1-t1_1 [t1-t1_1] | 3.083 [3.086] | 2.769 [2.772] | < 0.5 | FAIL [FAIL] |
| fall | 23.13 [23.13] | 1.006 [1.006] | t1_1-t1_2 [t1_1-t1_2] | 1.922 [1.922] | 1.509 [1.509] | < 0.5 | FAIL [FAIL] |

Cells and rppd from the library `runs/lib`: the cells part `sg13g2_mos_tt_27C_1.2V` (manifest sha256 ffea0f239dc7); the rppd part `sg13g2_res_typ_27C` (manifest sha256 19857ce3885a) (reused).

## Extraction and reduction

Wire R and C from `sg13g2_tech.lef` (RPERSQ, CPERSQDIST, EDGECAPACITANCE, via RESISTANCE): the kit's only source with both R and C per layer, and the one the place-and-route flow reads (the ITF has no C; OpenROAD's setRC.tcl has a placeholder Metal1 C and ten times the LEF's Metal1 R). rppd at res_typ (ngspice): w=0.5 um l=0.5 um: 394.1 ohm, body C 0.154 fF.

| net | total R (ohm) | total C with pins (fF) | pi c1 / r / c2 (fF / ohm / fF) |
|---|---|---|---|
| in | 1 | 2.52 | 0.03 / 1 / 2.48 |
| d0 | 45 | 3.34 | 0.15 / 38 / 3.19 |
| t1 | 1791 | 16.33 | 6.95 / 688 / 9.37 |
| t2 | 1791 | 16.41 | 7.03 / 688 / 9.38 |
| t3 | 1791 | 16.41 | 7.03 / 688 / 9.38 |
| t4 | 1791 | 16.41 | 7.03 / 688 / 9.38 |
| t5 | 1791 | 16.41 | 7.03 / 688 / 9.38 |
| t6 | 1791 | 16.41 | 7.03 / 688 / 9.38 |
| t7 | 1791 | 16.41 | 7.03 / 688 / 9.38 |
| t8 | 1791 | 16.41 | 7.03 / 688 / 9.38 |
| t9 | 1791 | 16.41 | 7.03 / 688 / 9.38 |
| t10 | 1791 | 16.41 | 7.03 / 688 / 9.38 |
| t11 | 1791 | 16.41 | 7.03 / 688 / 9.38 |
| t12 | 1791 | 16.41 | 7.03 / 688 / 9.38 |
| t13 | 1791 | 16.41 | 7.03 / 688 / 9.38 |
| t14 | 1791 | 16.41 | 7.03 / 688 / 9.38 |
| t15 | 1791 | 16.41 | 7.03 / 688 / 9.38 |
| t16 | 43 | 3.23 | 0.23 / 41 / 3.00 |

## The answer's solver

The ladder nets are reduced after TICER: every non-pin node with at most two neighbours and a time constant under 10 fs is eliminated (a via stack, a wire, an rppd end and its link become one resistor of the same DC value, its C shared by its neighbours); nothing is shorted, since the taps fight through the ladder and every series ohm counts. 371 nodes become 157 (199 eliminated, 15 joins merged): 156 rows in a band 10 wide once each cell's private nodes are folded in. BDF3 at 1 ps, 2126 steps; only the nets the edge is passing through are solved (316762 row-steps for both edges against 663312 for the whole line). Solve 1559 ms, and before it 785 ms of numba making the compiled step loop ready (compiling it on the first run after its source changed, else loading it from numba's disk cache): set-up, not solving. The tests hold it against the dense solve of every extracted node within 0.05 ps.

## What the line costs

VDD charge per edge: the charge the VDD supply delivers over the line's edge, from the input's edge until every node sits at its rail: every cell of the line (driver, stages, dummies, tap buffers and their loads), the input ramp's source not included. The answer integrates each stage's supply current from its supply tables (obrin.dcalc.csm_supply); ngspice integrates its supply source's current. Ladder from tap to tap: 1576.6 ohm.

| edge | VDD charge, answer (fC) | ngspice (fC) | error | LSB, answer (ps) |
|---|---|---|---|---|
| rise | 894.27 | 895.25 | -0.11 % | 29.806 |
| fall | 1080.21 | 1077.52 | +0.25 % | 23.130 |

## Net model x driver model against ngspice (node arrival error, ps)

Every pair predicts the same line and is measured against the same ngspice run. Net models: `full` every extracted node; `two_pole` four moments (two-pole per transfer function behind a ramp; a port model, every pin kept, behind a cell); `elmore` two moments (one pole per transfer function; a port model keeping every Elmore delay); `pi` each net alone as its driving point's pi, Elmore to the pins: no ladder current. Driver models: `csm`, the corner library's current-source cell models (each load pin draws its own cell's charge, pi excepted: Liberty C there); `thevenin_ramp`, a saturated ramp behind rd fitted to the Liberty (Ceff on the pi). Down a column the driver is the same and the net model's own error shows; across a row, the driver's.

| net model / driver model | rise max abs | fall max abs | rise mean | fall mean |
|---|---|---|---|---|
| full/csm (answer) | 0.16 | 0.12 | -0.01 | +0.06 |
| two_pole/csm | 0.16 | 0.13 | -0.00 | +0.06 |
| elmore/csm | 0.16 | 0.13 | -0.00 | +0.06 |
| pi/csm | 645.53 | 232.47 | -390.04 | -132.04 |
| full/thevenin_ramp | 518.00 | 886.46 | +203.82 | +419.12 |
| two_pole/thevenin_ramp | 514.68 | 884.15 | +201.65 | +417.61 |
| elmore/thevenin_ramp | 553.26 | 906.63 | +219.34 | +428.16 |
| pi/thevenin_ramp | 575.35 | 206.41 | -347.89 | -116.01 |

Why the Thevenin ramp misses on the ladder (measured in this run): on the full network it is off by up to 886 ps, so no net model can rescue it. Each stage was given rd 1732 ohm rising / 1397 ohm falling (median; 1720-1742 / 1376-1397 over the stages), fitted to capacitive loads, and keeps it the whole edge. The real output stage holds a rail with 558 ohm (low) / 938 ohm (high) against a pull of 10 % of VDD (chord of its CSM's current). Between taps sit 1577 ohm of rppd, the same order as rd: on a capacitive load rd only shapes the edge, on the ladder it sets how the current between a switching tap and its held neighbours divides, so each tap's edge and its neighbours' departures from their rails come out wrong, and the errors add up along the line (means above). The ramp stays a driver model for single-driver nets, held by its own gate (driver playback in ngspice), and a comparison method here, like pi.

Two-pole fits of `two_pole/thevenin_ramp` (fallbacks counted): rise: 2pole 203, direct 235, elmore 1006, pade12 266; fall: 2pole 180, direct 235, elmore 1033, pade12 262

## Where the DNL lies

LSB = (t_last - t_first) / bins: the end-point mean gap over every node in signal order. Every bin per edge, labelled, with its gap, DNL and INL from the answer and from ngspice, is in bins.csv. The first and last segments (the bins between the first two taps and between the last two) apart from the interior ones:

| edge | ends: max abs DNL (LSB) | at | interior: max abs DNL (LSB) | at |
|---|---|---|---|---|
| rise | 1.940 | t1-t1_1 (first) | 0.712 | t2_1-t2_2 |
| fall | 1.006 | t1_1-t1_2 (first) | 0.412 | t2_1-t2_2 |

Why the ends: an interior tap is pulled through the ladder by its switched neighbour and held by its unswitched one; the first tap has no earlier tap on the ladder and the last no later one. Measured in ngspice (slew_20_80 of the tap edges, tap-to-tap spacing):

| edge | first tap slew | interior taps (median) | last tap slew | first spacing | interior (median) | last spacing |
|---|---|---|---|---|---|---|
| rise | 242.9 ps | 177.2 ps | 68.8 ps | 188.2 ps | 117.1 ps | 72.6 ps |
| fall | 127.0 ps | 128.7 ps | 74.7 ps | 110.7 ps | 93.8 ps | 58.1 ps |

## Driver models played back in ngspice

Each model against the kit's transistor cell, both driven by the input edge the Liberty declares, at input slews 35, 170 ps (off the characterisation grid), both edges, on the case's tap nets t1, t2 (RC nets no fit saw; their driver pin renamed to the cell's output); t50 and slew_20_80 at the driver pin. Each cell's or arc's cases run in one ngspice deck per model (`drivers/`).

Current-source models (neither OpenSTA nor Yosys reads them) as behavioural netlists (XSPICE table2d tables of J and the four transcapacitances), also at 700 ps and on capacitive loads of 4, 30 fF; gate 5% or 2 ps (spec.toml [limits] node_rel, node_abs_ps):

| cell | cases | worst error (ps) | relative | at | of the limit | result |
|---|---|---|---|---|---|---|
| sg13g2_buf_2 | 24 | +0.028 | +0.06% | C4fF slew 700ps fall slew | 0.01 | pass |
| sg13g2_inv_1 | 24 | -0.010 | -0.03% | C4fF slew 35ps rise t50 | 0.01 | pass |

Ceff + Thevenin ramp of every arc of the Liberty's cells, each input pin under each sensitising state (side inputs held as `when` says), fitted from that arc's tables; gate 5% or 2 ps (spec.toml [limits] driver_rel, driver_abs_ps). An arc that misses is not to be used as a driver model: it stands on the unmet list (`thevenin_driver_nine_cells`).

| arc | cases | worst error (ps) | relative | at | of the limit | result |
|---|---|---|---|---|---|---|
| sg13g2_buf_2 A->X | 8 | -3.003 | -2.21% | t1 slew 170ps rise t50 | 0.44 | pass |
| sg13g2_buf_8 A->X | 8 | -1.125 | -4.29% | t1 slew 170ps rise slew | 0.56 | pass |
| sg13g2_inv_1 A->Y | 8 | +3.856 | +6.87% | t1 slew 35ps fall slew | 1.37 | FAIL |

## Gates

Each gate checks every item it lists (nodes, bins, cases) against its limit; a FAIL says how many of them are outside, and the unmet row that holds the figure where one does.

| gate | result | checked | worst |
|---|---|---|---|
| arrival | pass | 122 | t1_1 rise: 246.2 ps vs 246.3 ps (error -0.1606 ps, tolerance 12.32 ps) |
| gap | pass | 120 | t1-t1_1 fall: 19.43 ps vs 19.48 ps (error -0.05231 ps, tolerance 2 ps) |
| answer | pass | 122 | t1_1 rise: 246.2 ps vs 246.3 ps (error -0.1606 ps, tolerance 0.5 ps) |
| supply_charge | pass | 2 | fall: 1080 fC vs 1078 fC (error +2.692 fC, tolerance 53.88 fC) |
| dnl | pass | 120 | t1-t1_1 rise: 1.94 LSB vs 1.944 LSB (error -0.004016 LSB, tolerance 0.1 LSB) |
| inl_endpoint | pass | 122 | t3_1 rise: 2.368 LSB vs 2.372 LSB (error -0.004171 LSB, tolerance 0.1 LSB) |
| inl_bestfit | pass | 122 | t1 rise: -2.769 LSB vs -2.772 LSB (error +0.003376 LSB, tolerance 0.1 LSB) |
| sta_own_max | FAIL (79 of 122 outside; unmet row `opensta_own_delay_calculation`) | 122 | t1_3 rise: 158.9 ps vs 331.9 ps (error -173 ps, tolerance 33.19 ps) |
| sta_sdf_max | pass | 122 | t13_3 fall: 1423 ps vs 1423 ps (error +0.0006495 ps, tolerance 0.1 ps) |
| sta_own_min | FAIL (116 of 122 outside; unmet row `opensta_own_delay_calculation`) | 122 | t1_3 rise: 152.3 ps vs 331.9 ps (error -179.6 ps, tolerance 33.19 ps) |
| sta_sdf_min | pass | 122 | t15_2 fall: 1475 ps vs 1475 ps (error -0.0005409 ps, tolerance 0.1 ps) |
| csm_playback | pass | 96 | sg13g2_buf_2 A->X C4fF slew 700ps fall slew: 44.01 ps vs 43.98 ps (error +0.02817 ps, tolerance 2.199 ps) |
| thevenin_arcs | FAIL (4 of 48 outside; unmet row `thevenin_driver_nine_cells`) | 48 | sg13g2_inv_1 A->Y t1 slew 35ps fall slew: 59.98 ps vs 56.13 ps (error +3.856 ps, tolerance 2.806 ps) |

## OpenSTA's own delay calculation from OBRIN's SPEF (what the ladder split costs OpenSTA)

OpenSTA reads OBRIN's Liberty, Verilog, SDC and SPEF, no SDF, and calculates every delay itself. Gated (`sta_own_max`, `sta_own_min`): `arnoldi` on the `detailed` view, every tap and interpolated node, both edges, max and min, within 10% of ngspice. Views: `detailed` split *D_NET (each tap driver owns its downstream ladder segment, far rppd end cut); `reduced` *R_NET: OBRIN's pi (*C2_R1_C1) of the split net and its Elmore delay to each load (*RC). Every value in a view comes from OBRIN's extraction and reductions, none from a timing simulation.

Worst arrival error against ngspice (relative, max and min; tap / interpolated node; `max only` where OpenSTA dropped the min arrivals' RC):

| view | calculator | rise tap | rise node | fall tap | fall node |
|---|---|---|---|---|---|
| detailed | dmp_ceff_elmore | -33.9% (t2) | -54.1% (t1_3) | -12.6% (t3) | -37.8% (t1_3) |
| detailed | dmp_ceff_two_pole | -33.9% (t2) | -54.1% (t1_3) | -12.6% (t3) | -37.8% (t1_3) |
| detailed | arnoldi | -33.4% (t2) | -54.1% (t1_3) | -12.0% (t2) | -37.8% (t1_3) |
| detailed | prima | -33.9% (t2) | -54.1% (t1_3) | -12.6% (t3) | -37.8% (t1_3) |
| detailed | ccs_ceff | -33.9% (t2) | -54.1% (t1_3) | -12.6% (t3) | -37.9% (t1_3) |
| reduced | dmp_ceff_elmore | -30.4% (t2), max only | -52.2% (t1_3), max only | refused: RC dropped at 45 loads (max, min) |  |
| reduced | dmp_ceff_two_pole | refused: RC dropped at 45 loads (max, min) |  | refused: RC dropped at 45 loads (max, min) |  |
| reduced | arnoldi | refused: 78 unannotated and 0 partially unannotated drivers (max, min) |  | refused: 78 unannotated and 0 partially unannotated drivers (max, min) |  |
| reduced | prima | refused: 78 unannotated and 0 partially unannotated drivers (max, min) |  | refused: 78 unannotated and 0 partially unannotated drivers (max, min) |  |
| reduced | ccs_ceff | -30.4% (t2), max only | -52.2% (t1_3), max only | refused: RC dropped at 45 loads (max, min) |  |

What OpenSTA 3.1.0 did with `*R_NET` (no message printed, measured by planting values): its SPEF reader keeps the pi and the `*RC` Elmore delays for rising outputs in max analysis only, so falling outputs and min arrivals get neither wire C nor wire delay (refused here by OBRIN's wire-delay check: a load whose Elmore delay is 1 ps or more must arrive after its driver); on rising outputs dmp_ceff_elmore and ccs_ceff (without CCS tables the same calculator) use the pi and the `*RC`, dmp_ceff_two_pole uses the pi and drops every `*RC` (it wants poles and residues, which the reader does not keep); arnoldi and prima read no reduced net at all (every driver unannotated).

Why a single-driver RC view cannot hold a tap: in the line each tap's buffer drives a ladder whose far end the next buffer still holds at the old rail, and the current between them first loads the tap and then feeds it, while any view per driver gives the buffer a passive load that only ever draws charge, so no choice of its R and C reproduces the tap's edge on both edges and at every position. `python -m obrin.sta.study` adds a view fitted to OBRIN's own answer (a far-end C per tap and edge, too many OpenSTA runs for every line run); its measured tables are in reports/opensta_own.md.

Best figure of this run: worst 54.1% over taps, nodes and edges, from `detailed/dmp_ceff_two_pole`; the limit is 10%.
This figure stands on the unmet list (unmet.toml row `opensta_own_delay_calculation`, limit within 10 % (spec.toml [limits] sta_rel)).

Tap arrivals, ps:

| tap | edge | ngspice | OpenSTA own (arnoldi, detailed) | OpenSTA with OBRIN SDF (max: late x1.03) |
|---|---|---|---|---|
| t1 | rise | 158.6 | 150.4 | 163.3 |
| t2 | rise | 346.8 | 243.5 | 357.0 |
| t3 | rise | 470.6 | 337.0 | 484.6 |
| t4 | rise | 588.4 | 430.4 | 605.9 |
| t5 | rise | 705.5 | 523.9 | 726.6 |
| t6 | rise | 822.6 | 617.4 | 847.2 |
| t7 | rise | 939.7 | 710.9 | 967.8 |
| t8 | rise | 1056.7 | 804.3 | 1088.4 |
| t9 | rise | 1173.8 | 897.8 | 1209.0 |
| t10 | rise | 1290.9 | 991.3 | 1329.6 |
| t11 | rise | 1408.0 | 1084.7 | 1450.2 |
| t12 | rise | 1525.0 | 1178.2 | 1570.8 |
| t13 | rise | 1642.1 | 1271.7 | 1691.4 |
| t14 | rise | 1759.1 | 1365.1 | 1812.0 |
| t15 | rise | 1874.1 | 1458.6 | 1930.4 |
| t16 | rise | 1946.7 | 1531.5 | 2005.3 |
| t1 | fall | 157.2 | 155.2 | 162.0 |
| t2 | fall | 268.0 | 246.1 | 276.0 |
| t3 | fall | 363.7 | 337.3 | 374.7 |
| t4 | fall | 457.7 | 428.4 | 471.4 |
| t5 | fall | 551.5 | 519.6 | 568.1 |
| t6 | fall | 645.4 | 610.7 | 664.8 |
| t7 | fall | 739.2 | 701.8 | 761.4 |
| t8 | fall | 833.0 | 793.0 | 858.1 |
| t9 | fall | 926.9 | 884.1 | 954.8 |
| t10 | fall | 1020.7 | 975.3 | 1051.4 |
| t11 | fall | 1114.6 | 1066.4 | 1148.1 |
| t12 | fall | 1208.4 | 1157.6 | 1244.7 |
| t13 | fall | 1302.2 | 1248.7 | 1341.4 |
| t14 | fall | 1395.9 | 1339.9 | 1437.9 |
| t15 | fall | 1486.8 | 1431.0 | 1531.6 |
| t16 | fall | 1544.9 | 1503.9 | 1591.4 |

OpenSTA given OBRIN's SDF is a round trip of OBRIN's answer, not OpenSTA timing the line: its min arrivals are 0.97 x the answer and its max 1.03 x (the SDF's (min:typ:max) margin, spec.toml [sdf_ocv]), within 0.0006 ps at every node (worst at t13_3 fall max; gates `sta_sdf_max`, `sta_sdf_min`).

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
| line16.spef | the line's extraction (SPEF) the answer and OpenSTA read |
| line16.sdf | the answer's delays as SDF, which OpenSTA's round trip reads |
| obrin_sg13g2_mos_tt_27C_1p2V.lib | the Liberty the cells were timed with, copied from the corner library |
| library.json | the corner library and manifest this run used |
| run.json | the run's manifest: command, case, every output, complete or not |
| spice/ | the full-line ngspice deck, its log and waves (the check; its step spec.toml [reference] tstep_ps) |
| sta/ | OpenSTA given OBRIN's SDF: Verilog, SDC, script, log |
| sta_own/ | OpenSTA's own delay calculation: a SPEF per view, script, log |
| drivers/ | the driver models' playback: a deck per cell or arc and model, logs |

Made 2026-12-21 04:14 UTC at commit 12938d3 by `obrin line tests/cases/line16 --run-dir runs/reports/line16`, on 8 cores at load 22.2, 22.8, 21.1 (1, 5, 15 min).
