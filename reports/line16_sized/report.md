# OBRIN line report: line16_sized

Corner mos_tt / res_typ, 27 C, 1.2 V; answer method `full/csm`.

## Verdict: max |DNL| < 0.5 LSB (spec.toml [goal])

**The line meets the goal**: max |DNL| 0.228 LSB rising and 0.267 LSB falling, under 0.5 LSB.

From the answer's arrivals (`full/csm`); ngspice's figures in [brackets].

| edge | LSB (ps) | max abs DNL (LSB) | worst bin | max abs INL end-point (LSB) | max abs INL best-fit (LSB) | goal (LSB) | verdict |
|---|---|---|---|---|---|---|---|
| rise | 31.27 [31.27] | 0.228 [0.227] | t15_3-t16 [t15_3-t16] | 0.258 [0.257] | 0.136 [0.136] | < 0.5 | pass [pass] |
| fall | 24.10 [24.09] | 0.267 [0.266] | t1_2-t1_3 [t2_2-t2_3] | 0.316 [0.315] | 0.180 [0.180] | < 0.5 | pass [pass] |

Cells and rppd from the library `runs/lib`: the cells part `sg13g2_mos_tt_27C_1.2V` (manifest sha256 ffea0f239dc7); the rppd part `sg13g2_res_typ_27C` (manifest sha256 19857ce3885a) (reused).

## Extraction and reduction

Wire R and C from `sg13g2_tech.lef` (RPERSQ, CPERSQDIST, EDGECAPACITANCE, via RESISTANCE): the kit's only source with both R and C per layer, and the one the place-and-route flow reads (the ITF has no C; OpenROAD's setRC.tcl has a placeholder Metal1 C and ten times the LEF's Metal1 R). rppd at res_typ (ngspice): w=0.5 um l=0.5 um: 394.1 ohm, body C 0.154 fF; w=0.6 um l=0.5 um: 329.3 ohm, body C 0.171 fF; w=0.7 um l=0.5 um: 282.8 ohm, body C 0.189 fF; w=0.9 um l=0.5 um: 220.5 ohm, body C 0.223 fF (positions in a tap gap: 0.6/0.5, 0.9/0.5, 0.7/0.5, 0.5/0.5 um; 1226.7 ohm from tap to tap).

| net | total R (ohm) | total C with pins (fF) | pi c1 / r / c2 (fF / ohm / fF) |
|---|---|---|---|
| in | 1 | 2.52 | 0.03 / 1 / 2.48 |
| d0 | 45 | 8.20 | 0.20 / 42 / 8.00 |
| h1 | 1441 | 16.45 | 6.67 / 489 / 9.78 |
| h2 | 1441 | 16.53 | 6.75 / 489 / 9.78 |
| t1 | 1441 | 16.53 | 6.75 / 489 / 9.78 |
| t2 | 1441 | 16.53 | 6.75 / 489 / 9.78 |
| t3 | 1441 | 16.53 | 6.75 / 489 / 9.78 |
| t4 | 1441 | 16.53 | 6.75 / 489 / 9.78 |
| t5 | 1441 | 16.53 | 6.75 / 489 / 9.78 |
| t6 | 1441 | 16.53 | 6.75 / 489 / 9.78 |
| t7 | 1441 | 16.53 | 6.75 / 489 / 9.78 |
| t8 | 1441 | 16.53 | 6.75 / 489 / 9.78 |
| t9 | 1441 | 16.53 | 6.75 / 489 / 9.78 |
| t10 | 1441 | 16.53 | 6.75 / 489 / 9.78 |
| t11 | 1441 | 16.53 | 6.75 / 489 / 9.78 |
| t12 | 1441 | 16.53 | 6.75 / 489 / 9.78 |
| t13 | 1441 | 16.53 | 6.75 / 489 / 9.78 |
| t14 | 1441 | 16.53 | 6.75 / 489 / 9.78 |
| t15 | 1441 | 16.53 | 6.75 / 489 / 9.78 |
| t16 | 1441 | 16.53 | 6.75 / 489 / 9.78 |
| z1 | 1441 | 16.53 | 6.75 / 489 / 9.78 |
| z2 | 43 | 3.23 | 0.23 / 41 / 3.00 |

## The answer's solver

The ladder nets are reduced after TICER: every non-pin node with at most two neighbours and a time constant under 10 fs is eliminated (a via stack, a wire, an rppd end and its link become one resistor of the same DC value, its C shared by its neighbours); nothing is shorted, since the taps fight through the ladder and every series ohm counts. 467 nodes become 197 (251 eliminated, 19 joins merged): 196 rows in a band 10 wide once each cell's private nodes are folded in. BDF3 at 1 ps, 2557 steps; only the nets the edge is passing through are solved (443557 row-steps for both edges against 1002344 for the whole line). Solve 1215 ms, and before it 850 ms of numba making the compiled step loop ready (compiling it on the first run after its source changed, else loading it from numba's disk cache): set-up, not solving. The tests hold it against the dense solve of every extracted node within 0.05 ps.

## What the line costs

VDD charge per edge: the charge the VDD supply delivers over the line's edge, from the input's edge until every node sits at its rail: every cell of the line (driver, stages, dummies, tap buffers and their loads), the input ramp's source not included. The answer integrates each stage's supply current from its supply tables (obrin.dcalc.csm_supply); ngspice integrates its supply source's current. Ladder from tap to tap: 1226.7 ohm.

| edge | VDD charge, answer (fC) | ngspice (fC) | error | LSB, answer (ps) |
|---|---|---|---|---|
| rise | 1283.23 | 1284.86 | -0.13 % | 31.272 |
| fall | 1475.77 | 1470.72 | +0.34 % | 24.096 |

## Net model x driver model against ngspice (node arrival error, ps)

Every pair predicts the same line and is measured against the same ngspice run. Net models: `full` every extracted node; `two_pole` four moments (two-pole per transfer function behind a ramp; a port model, every pin kept, behind a cell); `elmore` two moments (one pole per transfer function; a port model keeping every Elmore delay); `pi` each net alone as its driving point's pi, Elmore to the pins: no ladder current. Driver models: `csm`, the corner library's current-source cell models (each load pin draws its own cell's charge, pi excepted: Liberty C there); `thevenin_ramp`, a saturated ramp behind rd fitted to the Liberty (Ceff on the pi). Down a column the driver is the same and the net model's own error shows; across a row, the driver's.

| net model / driver model | rise max abs | fall max abs | rise mean | fall mean |
|---|---|---|---|---|
| full/csm (answer) | 0.27 | 0.19 | +0.17 | +0.14 |
| two_pole/csm | 0.28 | 0.21 | +0.18 | +0.15 |
| elmore/csm | 0.28 | 0.21 | +0.18 | +0.15 |
| pi/csm | 709.82 | 226.47 | -371.40 | -105.93 |
| full/thevenin_ramp | 627.31 | 1048.63 | +328.38 | +560.62 |
| two_pole/thevenin_ramp | 624.53 | 1045.90 | +326.16 | +558.58 |
| elmore/thevenin_ramp | 669.06 | 1074.03 | +347.94 | +572.41 |
| pi/thevenin_ramp | 623.23 | 189.73 | -319.24 | -83.60 |

Why the Thevenin ramp misses on the ladder (measured in this run): on the full network it is off by up to 1049 ps, so no net model can rescue it. Each stage was given rd 1735 ohm rising / 1400 ohm falling (median; 557-1736 / 517-1400 over the stages), fitted to capacitive loads, and keeps it the whole edge. The real output stage holds a rail with 558 ohm (low) / 938 ohm (high) against a pull of 10 % of VDD (chord of its CSM's current). Between taps sit 1227 ohm of rppd, the same order as rd: on a capacitive load rd only shapes the edge, on the ladder it sets how the current between a switching tap and its held neighbours divides, so each tap's edge and its neighbours' departures from their rails come out wrong, and the errors add up along the line (means above). The ramp stays a driver model for single-driver nets, held by its own gate (driver playback in ngspice), and a comparison method here, like pi.

Two-pole fits of `two_pole/thevenin_ramp` (fallbacks counted): rise: 2pole 321, direct 295, elmore 1615, pade12 387; fall: 2pole 259, direct 295, elmore 1708, pade12 356

## Where the DNL lies

LSB = (t_last - t_first) / bins: the end-point mean gap over every node in signal order. Every bin per edge, labelled, with its gap, DNL and INL from the answer and from ngspice, is in bins.csv. The first and last segments (the bins between the first two taps and between the last two) apart from the interior ones:

| edge | ends: max abs DNL (LSB) | at | interior: max abs DNL (LSB) | at |
|---|---|---|---|---|
| rise | 0.228 | t15_3-t16 (last) | 0.226 | t2_3-t3 |
| fall | 0.268 | t1_2-t1_3 (first) | 0.267 | t2_2-t2_3 |

Why the ends: an interior tap is pulled through the ladder by its switched neighbour and held by its unswitched one; the first tap has no earlier tap on the ladder and the last no later one. Measured in ngspice (slew_20_80 of the tap edges, tap-to-tap spacing):

| edge | first tap slew | interior taps (median) | last tap slew | first spacing | interior (median) | last spacing |
|---|---|---|---|---|---|---|
| rise | 196.5 ps | 208.2 ps | 204.3 ps | 122.9 ps | 125.3 ps | 125.1 ps |
| fall | 146.2 ps | 152.3 ps | 148.7 ps | 95.8 ps | 96.5 ps | 96.0 ps |

## Driver models played back in ngspice

Each model against the kit's transistor cell, both driven by the input edge the Liberty declares, at input slews 35, 170 ps (off the characterisation grid), both edges, on the case's tap nets t1, t2 (RC nets no fit saw; their driver pin renamed to the cell's output); t50 and slew_20_80 at the driver pin. Each cell's or arc's cases run in one ngspice deck per model (`drivers/`).

Current-source models (neither OpenSTA nor Yosys reads them) as behavioural netlists (XSPICE table2d tables of J and the four transcapacitances), also at 700 ps and on capacitive loads of 4, 30 fF; gate 5% or 2 ps (spec.toml [limits] node_rel, node_abs_ps):

| cell | cases | worst error (ps) | relative | at | of the limit | result |
|---|---|---|---|---|---|---|
| sg13g2_buf_2 | 24 | +0.028 | +0.06% | C4fF slew 700ps fall slew | 0.01 | pass |
| sg13g2_buf_8 | 24 | +0.031 | +0.08% | C4fF slew 700ps fall slew | 0.01 | pass |
| sg13g2_inv_1 | 24 | -0.010 | -0.03% | C4fF slew 35ps rise t50 | 0.01 | pass |

Ceff + Thevenin ramp of every arc of the Liberty's cells, each input pin under each sensitising state (side inputs held as `when` says), fitted from that arc's tables; gate 5% or 2 ps (spec.toml [limits] driver_rel, driver_abs_ps). An arc that misses is not to be used as a driver model: it stands on the unmet list (`thevenin_driver_nine_cells`).

| arc | cases | worst error (ps) | relative | at | of the limit | result |
|---|---|---|---|---|---|---|
| sg13g2_buf_2 A->X | 8 | -2.666 | -1.95% | t1 slew 170ps rise t50 | 0.39 | pass |
| sg13g2_buf_8 A->X | 8 | -0.942 | -3.59% | t1 slew 170ps rise slew | 0.47 | pass |
| sg13g2_inv_1 A->Y | 8 | +3.140 | +5.56% | t1 slew 35ps fall slew | 1.11 | FAIL |

## Gates

Each gate checks every item it lists (nodes, bins, cases) against its limit; a FAIL says how many of them are outside, and the unmet row that holds the figure where one does.

| gate | result | checked | worst |
|---|---|---|---|
| arrival | pass | 122 | t1 fall: 293.2 ps vs 293.1 ps (error +0.09829 ps, tolerance 14.66 ps) |
| gap | pass | 120 | t1_1-t1_2 rise: 37.64 ps vs 37.6 ps (error +0.048 ps, tolerance 2 ps) |
| answer | pass | 122 | t15_3 rise: 2164 ps vs 2164 ps (error +0.2661 ps, tolerance 0.5 ps) |
| supply_charge | pass | 2 | fall: 1476 fC vs 1471 fC (error +5.048 fC, tolerance 73.54 fC) |
| dnl | pass | 120 | t1_1-t1_2 rise: 0.2037 LSB vs 0.2023 LSB (error +0.001428 LSB, tolerance 0.1 LSB) |
| inl_endpoint | pass | 122 | t1_3 rise: 0.1584 LSB vs 0.1573 LSB (error +0.001098 LSB, tolerance 0.1 LSB) |
| inl_bestfit | pass | 122 | t1_1 rise: -0.06618 LSB vs -0.06505 LSB (error -0.001134 LSB, tolerance 0.1 LSB) |
| sta_own_max | FAIL (57 of 122 outside; unmet row `opensta_own_delay_calculation`) | 122 | t15_3 rise: 1639 ps vs 2164 ps (error -524.5 ps, tolerance 216.4 ps) |
| sta_sdf_max | pass | 122 | t8_3 rise: 1326 ps vs 1326 ps (error -0.0003249 ps, tolerance 0.1 ps) |
| sta_own_min | FAIL (79 of 122 outside; unmet row `opensta_own_delay_calculation`) | 122 | t15_3 rise: 1516 ps vs 2164 ps (error -647.4 ps, tolerance 216.4 ps) |
| sta_sdf_min | pass | 122 | t11_1 fall: 1239 ps vs 1239 ps (error +0.0004184 ps, tolerance 0.1 ps) |
| csm_playback | pass | 144 | sg13g2_buf_8 A->X C4fF slew 700ps fall slew: 40.1 ps vs 40.07 ps (error +0.03097 ps, tolerance 2.003 ps) |
| thevenin_arcs | FAIL (4 of 48 outside; unmet row `thevenin_driver_nine_cells`) | 48 | sg13g2_inv_1 A->Y t1 slew 35ps fall slew: 59.66 ps vs 56.52 ps (error +3.14 ps, tolerance 2.826 ps) |

## OpenSTA's own delay calculation from OBRIN's SPEF (what the ladder split costs OpenSTA)

OpenSTA reads OBRIN's Liberty, Verilog, SDC and SPEF, no SDF, and calculates every delay itself. Gated (`sta_own_max`, `sta_own_min`): `arnoldi` on the `detailed` view, every tap and interpolated node, both edges, max and min, within 10% of ngspice. Views: `detailed` split *D_NET (each tap driver owns its downstream ladder segment, far rppd end cut); `reduced` *R_NET: OBRIN's pi (*C2_R1_C1) of the split net and its Elmore delay to each load (*RC). Every value in a view comes from OBRIN's extraction and reductions, none from a timing simulation.

Worst arrival error against ngspice (relative, max and min; tap / interpolated node; `max only` where OpenSTA dropped the min arrivals' RC):

| view | calculator | rise tap | rise node | fall tap | fall node |
|---|---|---|---|---|---|
| detailed | dmp_ceff_elmore | -28.3% (t16) | -31.2% (t15_3) | -9.8% (t16) | -14.6% (t1_3) |
| detailed | dmp_ceff_two_pole | -28.3% (t16) | -31.2% (t15_3) | -9.8% (t16) | -14.5% (t1_3) |
| detailed | arnoldi | -27.0% (t16) | -29.9% (t15_3) | +9.9% (t1) | -13.9% (t1_3) |
| detailed | prima | -28.3% (t16) | -31.2% (t15_3) | -9.8% (t16) | -14.6% (t1_3) |
| detailed | ccs_ceff | -28.3% (t16) | -31.2% (t15_3) | -9.8% (t16) | -14.6% (t1_3) |
| reduced | dmp_ceff_elmore | -22.7% (t16), max only | -25.8% (t15_3), max only | refused: RC dropped at 57 loads (max, min) |  |
| reduced | dmp_ceff_two_pole | refused: RC dropped at 57 loads (max, min) |  | refused: RC dropped at 57 loads (max, min) |  |
| reduced | arnoldi | refused: 98 unannotated and 0 partially unannotated drivers (max, min) |  | refused: 98 unannotated and 0 partially unannotated drivers (max, min) |  |
| reduced | prima | refused: 98 unannotated and 0 partially unannotated drivers (max, min) |  | refused: 98 unannotated and 0 partially unannotated drivers (max, min) |  |
| reduced | ccs_ceff | -22.7% (t16), max only | -25.8% (t15_3), max only | refused: RC dropped at 57 loads (max, min) |  |

What OpenSTA 3.1.0 did with `*R_NET` (no message printed, measured by planting values): its SPEF reader keeps the pi and the `*RC` Elmore delays for rising outputs in max analysis only, so falling outputs and min arrivals get neither wire C nor wire delay (refused here by OBRIN's wire-delay check: a load whose Elmore delay is 1 ps or more must arrive after its driver); on rising outputs dmp_ceff_elmore and ccs_ceff (without CCS tables the same calculator) use the pi and the `*RC`, dmp_ceff_two_pole uses the pi and drops every `*RC` (it wants poles and residues, which the reader does not keep); arnoldi and prima read no reduced net at all (every driver unannotated).

Why a single-driver RC view cannot hold a tap: in the line each tap's buffer drives a ladder whose far end the next buffer still holds at the old rail, and the current between them first loads the tap and then feeds it, while any view per driver gives the buffer a passive load that only ever draws charge, so no choice of its R and C reproduces the tap's edge on both edges and at every position. `python -m obrin.sta.study` adds a view fitted to OBRIN's own answer (a far-end C per tap and edge, too many OpenSTA runs for every line run); its measured tables are in reports/opensta_own.md.

Best figure of this run: worst 29.9% over taps, nodes and edges, from `detailed/arnoldi`; the limit is 10%.
This figure stands on the unmet list (unmet.toml row `opensta_own_delay_calculation`, limit within 10 % (spec.toml [limits] sta_rel)).

Tap arrivals, ps:

| tap | edge | ngspice | OpenSTA own (arnoldi, detailed) | OpenSTA with OBRIN SDF (max: late x1.03) |
|---|---|---|---|---|
| t1 | rise | 311.9 | 316.0 | 321.4 |
| t2 | rise | 434.9 | 410.1 | 448.0 |
| t3 | rise | 559.8 | 504.2 | 576.7 |
| t4 | rise | 685.0 | 598.2 | 705.7 |
| t5 | rise | 810.3 | 692.3 | 834.8 |
| t6 | rise | 935.6 | 786.4 | 963.8 |
| t7 | rise | 1060.9 | 880.5 | 1092.8 |
| t8 | rise | 1186.1 | 974.6 | 1221.9 |
| t9 | rise | 1311.4 | 1068.7 | 1350.9 |
| t10 | rise | 1436.7 | 1162.7 | 1480.0 |
| t11 | rise | 1561.9 | 1256.8 | 1609.0 |
| t12 | rise | 1687.2 | 1350.9 | 1738.0 |
| t13 | rise | 1812.5 | 1445.0 | 1867.1 |
| t14 | rise | 1937.8 | 1539.1 | 1996.1 |
| t15 | rise | 2063.0 | 1633.2 | 2125.2 |
| t16 | rise | 2188.1 | 1727.2 | 2254.0 |
| t1 | fall | 293.1 | 322.3 | 302.0 |
| t2 | fall | 389.0 | 414.0 | 400.8 |
| t3 | fall | 485.4 | 505.7 | 500.1 |
| t4 | fall | 581.8 | 597.4 | 599.4 |
| t5 | fall | 678.3 | 689.1 | 698.8 |
| t6 | fall | 774.7 | 780.8 | 798.1 |
| t7 | fall | 871.2 | 872.5 | 897.5 |
| t8 | fall | 967.6 | 964.2 | 996.8 |
| t9 | fall | 1064.1 | 1055.9 | 1096.2 |
| t10 | fall | 1160.6 | 1147.7 | 1195.5 |
| t11 | fall | 1257.0 | 1239.4 | 1294.9 |
| t12 | fall | 1353.5 | 1331.1 | 1394.2 |
| t13 | fall | 1449.9 | 1422.8 | 1493.6 |
| t14 | fall | 1546.4 | 1514.5 | 1593.0 |
| t15 | fall | 1642.8 | 1606.2 | 1692.3 |
| t16 | fall | 1738.8 | 1697.9 | 1791.1 |

OpenSTA given OBRIN's SDF is a round trip of OBRIN's answer, not OpenSTA timing the line: its min arrivals are 0.97 x the answer and its max 1.03 x (the SDF's (min:typ:max) margin, spec.toml [sdf_ocv]), within 0.0004 ps at every node (worst at t11_1 fall min; gates `sta_sdf_max`, `sta_sdf_min`).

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
| line16_sized.spef | the line's extraction (SPEF) the answer and OpenSTA read |
| line16_sized.sdf | the answer's delays as SDF, which OpenSTA's round trip reads |
| obrin_sg13g2_mos_tt_27C_1p2V.lib | the Liberty the cells were timed with, copied from the corner library |
| library.json | the corner library and manifest this run used |
| run.json | the run's manifest: command, case, every output, complete or not |
| spice/ | the full-line ngspice deck, its log and waves (the check; its step spec.toml [reference] tstep_ps) |
| sta/ | OpenSTA given OBRIN's SDF: Verilog, SDC, script, log |
| sta_own/ | OpenSTA's own delay calculation: a SPEF per view, script, log |
| drivers/ | the driver models' playback: a deck per cell or arc and model, logs |

Made 2026-12-21 04:17 UTC at commit 12938d3 by `obrin line tests/cases/line16_sized --run-dir runs/reports/line16_sized`, on 8 cores at load 10.4, 18.9, 20.0 (1, 5, 15 min).
