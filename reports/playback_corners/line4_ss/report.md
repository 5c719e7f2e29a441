# OBRIN line report: line4_ss

Corner mos_ss / res_wcs, 125 C, 1.08 V; answer method `full/csm`.

## Verdict: max |DNL| < 0.5 LSB (spec.toml [goal])

**The line misses the goal**: max |DNL| 3.539 LSB rising at t1-t1_1; max |DNL| 1.408 LSB falling at t1_1-t1_2, against < 0.5 LSB.

From the answer's arrivals (`full/csm`); ngspice's figures in [brackets].

| edge | LSB (ps) | max abs DNL (LSB) | worst bin | max abs INL end-point (LSB) | max abs INL best-fit (LSB) | goal (LSB) | verdict |
|---|---|---|---|---|---|---|---|
| rise | 71.77 [71.78] | 3.539 [3.539] | t1-t1_1 [t1-t1_1] | 4.097 [4.097] | 4.235 [4.236] | < 0.5 | FAIL [FAIL] |
| fall | 41.66 [41.67] | 1.408 [1.407] | t1_1-t1_2 [t1_1-t1_2] | 2.531 [2.534] | 1.853 [1.857] | < 0.5 | FAIL [FAIL] |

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
| t4 | 43 | 3.05 | 0.23 / 40 / 2.82 |

## The answer's solver

The ladder nets are reduced after TICER: every non-pin node with at most two neighbours and a time constant under 10 fs is eliminated (a via stack, a wire, an rppd end and its link become one resistor of the same DC value, its C shared by its neighbours); nothing is shorted, since the taps fight through the ladder and every series ohm counts. 83 nodes become 37 (43 eliminated, 3 joins merged): 36 rows in a band 10 wide once each cell's private nodes are folded in. BDF3 at 1 ps, 1455 steps; only the nets the edge is passing through are solved (76359 row-steps for both edges against 104760 for the whole line). Solve 239 ms, and before it 147 ms of numba making the compiled step loop ready (compiling it on the first run after its source changed, else loading it from numba's disk cache): set-up, not solving. The tests hold it against the dense solve of every extracted node within 0.05 ps.

## Net model x driver model against ngspice (node arrival error, ps)

Every pair predicts the same line and is measured against the same ngspice run. Net models: `full` every extracted node; `two_pole` four moments (two-pole per transfer function behind a ramp; a port model, every pin kept, behind a cell); `elmore` two moments (one pole per transfer function; a port model keeping every Elmore delay); `pi` each net alone as its driving point's pi, Elmore to the pins: no ladder current. Driver models: `csm`, the corner library's current-source cell models (each load pin draws its own cell's charge, pi excepted: Liberty C there); `thevenin_ramp`, a saturated ramp behind rd fitted to the Liberty (Ceff on the pi). Down a column the driver is the same and the net model's own error shows; across a row, the driver's.

| net model / driver model | rise max abs | fall max abs | rise mean | fall mean |
|---|---|---|---|---|
| full/csm (answer) | 3.32 | 0.31 | -3.27 | -0.24 |
| two_pole/csm | 3.32 | 0.31 | -3.27 | -0.24 |
| elmore/csm | 3.33 | 0.31 | -3.27 | -0.24 |
| pi/csm | 874.16 | 288.33 | -740.70 | -200.59 |
| full/thevenin_ramp | 499.53 | 211.66 | -383.26 | +41.29 |
| two_pole/thevenin_ramp | 498.61 | 211.05 | -382.35 | +41.04 |
| elmore/thevenin_ramp | 514.09 | 214.86 | -397.63 | +40.34 |
| pi/thevenin_ramp | 855.75 | 279.93 | -720.99 | -191.54 |

Why the Thevenin ramp misses on the ladder (measured in this run): on the full network it is off by up to 500 ps, so no net model can rescue it. Each stage was given rd 2692 ohm rising / 2267 ohm falling (median; 2678-2694 / 2250-2275 over the stages), fitted to capacitive loads, and keeps it the whole edge. The real output stage holds a rail with 879 ohm (low) / 1386 ohm (high) against a pull of 10 % of VDD (chord of its CSM's current). Between taps sit 1649 ohm of rppd, the same order as rd: on a capacitive load rd only shapes the edge, on the ladder it sets how the current between a switching tap and its held neighbours divides, so each tap's edge and its neighbours' departures from their rails come out wrong, and the errors add up along the line (means above). The ramp stays a driver model for single-driver nets, held by its own gate (driver playback in ngspice), and a comparison method here, like pi.

Two-pole fits of `two_pole/thevenin_ramp` (fallbacks counted): rise: 2pole 40, direct 55, elmore 1, pade12 42; fall: 2pole 34, direct 55, elmore 6, pade12 43

## Where the DNL lies

LSB = (t_last - t_first) / bins: the end-point mean gap over every node in signal order. Every bin per edge, labelled, with its gap, DNL and INL from the answer and from ngspice, is in bins.csv. The first and last segments (the bins between the first two taps and between the last two) apart from the interior ones:

| edge | ends: max abs DNL (LSB) | at | interior: max abs DNL (LSB) | at |
|---|---|---|---|---|
| rise | 3.539 | t1-t1_1 (first) | 0.540 | t2_3-t3 |
| fall | 1.408 | t1_1-t1_2 (first) | 0.262 | t2_3-t3 |

Why the ends: an interior tap is pulled through the ladder by its switched neighbour and held by its unswitched one; the first tap has no earlier tap on the ladder and the last no later one. Measured in ngspice (slew_20_80 of the tap edges, tap-to-tap spacing):

| edge | first tap slew | interior taps (median) | last tap slew | first spacing | interior (median) | last spacing |
|---|---|---|---|---|---|---|
| rise | 916.7 ps | 440.6 ps | 141.6 ps | 536.3 ps | 223.0 ps | 102.0 ps |
| fall | 348.0 ps | 293.1 ps | 151.7 ps | 262.5 ps | 155.4 ps | 82.2 ps |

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
| arrival | pass | 26 | t1 rise: 487.8 ps vs 491 ps (error -3.194 ps, tolerance 24.55 ps) |
| gap | pass | 24 | t1-t1_1 fall: 73.24 ps vs 73.44 ps (error -0.2091 ps, tolerance 3.672 ps) |
| answer | FAIL (13 of 26 outside; unmet row `answer_node_error_every_corner`) | 26 | t2_1 rise: 1085 ps vs 1088 ps (error -3.323 ps, tolerance 0.5 ps) |
| dnl | pass | 24 | t1-t1_1 fall: 0.7579 LSB vs 0.7626 LSB (error -0.004688 LSB, tolerance 0.1 LSB) |
| inl_endpoint | pass | 26 | t1_1 fall: 0.7579 LSB vs 0.7626 LSB (error -0.004688 LSB, tolerance 0.1 LSB) |
| inl_bestfit | pass | 26 | t1 fall: -1.853 LSB vs -1.857 LSB (error +0.003865 LSB, tolerance 0.1 LSB) |
| sta_own_max | FAIL (26 of 26 outside; unmet row `opensta_own_delay_calculation`) | 26 | t1_3 rise: 231.1 ps vs 993.3 ps (error -762.2 ps, tolerance 99.33 ps) |
| sta_sdf_max | pass | 26 | t3_2 rise: 1354 ps vs 1354 ps (error +0.0001794 ps, tolerance 0.1 ps) |
| sta_own_min | FAIL (26 of 26 outside; unmet row `opensta_own_delay_calculation`) | 26 | t1_3 rise: 222.4 ps vs 993.3 ps (error -770.9 ps, tolerance 99.33 ps) |
| sta_sdf_min | pass | 26 | t4 rise: 1309 ps vs 1309 ps (error +0.000216 ps, tolerance 0.1 ps) |
| csm_playback | pass | 96 | sg13g2_buf_2 A->X C4fF slew 700ps fall slew: 56.87 ps vs 56.83 ps (error +0.03915 ps, tolerance 2.842 ps) |
| thevenin_arcs | FAIL (4 of 32 outside; unmet row `thevenin_driver_nine_cells`) | 32 | sg13g2_inv_1 A->Y t1 slew 35ps fall slew: 90.69 ps vs 84.93 ps (error +5.76 ps, tolerance 4.247 ps) |

## OpenSTA's own delay calculation from OBRIN's SPEF (what the ladder split costs OpenSTA)

OpenSTA reads OBRIN's Liberty, Verilog, SDC and SPEF, no SDF, and calculates every delay itself. Gated (`sta_own_max`, `sta_own_min`): `arnoldi` on the `detailed` view, every tap and interpolated node, both edges, max and min, within 10% of ngspice. Views: `detailed` split *D_NET (each tap driver owns its downstream ladder segment, far rppd end cut); `reduced` *R_NET: OBRIN's pi (*C2_R1_C1) of the split net and its Elmore delay to each load (*RC). Every value in a view comes from OBRIN's extraction and reductions, none from a timing simulation.

Worst arrival error against ngspice (relative, max and min; tap / interpolated node; `max only` where OpenSTA dropped the min arrivals' RC):

| view | calculator | rise tap | rise node | fall tap | fall node |
|---|---|---|---|---|---|
| detailed | dmp_ceff_elmore | -66.2% (t2) | -77.6% (t1_3) | -32.5% (t2) | -53.3% (t1_3) |
| detailed | dmp_ceff_two_pole | -66.2% (t2) | -77.6% (t1_3) | -32.5% (t2) | -53.3% (t1_3) |
| detailed | arnoldi | -66.0% (t2) | -77.6% (t1_3) | -32.1% (t2) | -53.3% (t1_3) |
| detailed | prima | -66.2% (t2) | -77.6% (t1_3) | -32.5% (t2) | -53.3% (t1_3) |
| detailed | ccs_ceff | -66.2% (t2) | -77.6% (t1_3) | -32.5% (t2) | -53.3% (t1_3) |
| reduced | dmp_ceff_elmore | -64.5% (t2), max only | -76.7% (t1_3), max only | refused: RC dropped at 9 loads (max, min) |  |
| reduced | dmp_ceff_two_pole | refused: RC dropped at 9 loads (max, min) |  | refused: RC dropped at 9 loads (max, min) |  |
| reduced | arnoldi | refused: 18 unannotated and 0 partially unannotated drivers (max, min) |  | refused: 18 unannotated and 0 partially unannotated drivers (max, min) |  |
| reduced | prima | refused: 18 unannotated and 0 partially unannotated drivers (max, min) |  | refused: 18 unannotated and 0 partially unannotated drivers (max, min) |  |
| reduced | ccs_ceff | -64.5% (t2), max only | -76.7% (t1_3), max only | refused: RC dropped at 9 loads (max, min) |  |

What OpenSTA 3.1.0 did with `*R_NET` (no message printed, measured by planting values): its SPEF reader keeps the pi and the `*RC` Elmore delays for rising outputs in max analysis only, so falling outputs and min arrivals get neither wire C nor wire delay (refused here by OBRIN's wire-delay check: a load whose Elmore delay is 1 ps or more must arrive after its driver); on rising outputs dmp_ceff_elmore and ccs_ceff (without CCS tables the same calculator) use the pi and the `*RC`, dmp_ceff_two_pole uses the pi and drops every `*RC` (it wants poles and residues, which the reader does not keep); arnoldi and prima read no reduced net at all (every driver unannotated).

Why a single-driver RC view cannot hold a tap: in the line each tap's buffer drives a ladder whose far end the next buffer still holds at the old rail, and the current between them first loads the tap and then feeds it, while any view per driver gives the buffer a passive load that only ever draws charge, so no choice of its R and C reproduces the tap's edge on both edges and at every position. `python -m obrin.sta.study` adds a view fitted to OBRIN's own answer (a far-end C per tap and edge, too many OpenSTA runs for every line run); its measured tables are in reports/opensta_own.md.

Best figure of this run: worst 77.6% over taps, nodes and edges, from `detailed/arnoldi`; the limit is 10%.
This figure stands on the unmet list (unmet.toml row `opensta_own_delay_calculation`, limit within 10 % (spec.toml [limits] sta_rel)).

Tap arrivals, ps:

| tap | edge | ngspice | OpenSTA own (arnoldi, detailed) | OpenSTA with OBRIN SDF (max: late x1.03) |
|---|---|---|---|---|
| t1 | rise | 491.0 | 222.7 | 502.4 |
| t2 | rise | 1027.3 | 367.1 | 1054.7 |
| t3 | rise | 1250.3 | 511.8 | 1284.4 |
| t4 | rise | 1352.3 | 625.0 | 1389.6 |
| t1 | fall | 258.7 | 227.7 | 266.3 |
| t2 | fall | 521.2 | 368.6 | 536.6 |
| t3 | fall | 676.6 | 509.7 | 696.6 |
| t4 | fall | 758.7 | 621.8 | 781.3 |

OpenSTA given OBRIN's SDF is a round trip of OBRIN's answer, not OpenSTA timing the line: its min arrivals are 0.97 x the answer and its max 1.03 x (the SDF's (min:typ:max) margin, spec.toml [sdf_ocv]), within 0.0002 ps at every node (worst at t4 rise min; gates `sta_sdf_max`, `sta_sdf_min`).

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
| line4_ss.spef | the line's extraction (SPEF) the answer and OpenSTA read |
| line4_ss.sdf | the answer's delays as SDF, which OpenSTA's round trip reads |
| obrin_sg13g2_mos_ss_125C_1p08V.lib | the Liberty the cells were timed with, copied from the corner library |
| library.json | the corner library and manifest this run used |
| run.json | the run's manifest: command, case, every output, complete or not |
| spice/ | the full-line ngspice deck, its log and waves (the check) |
| sta/ | OpenSTA given OBRIN's SDF: Verilog, SDC, script, log |
| sta_own/ | OpenSTA's own delay calculation: a SPEF per view, script, log |
| drivers/ | the driver models' playback: a deck per cell or arc and model, logs |

Made 2026-12-18 21:56 UTC at commit ccedfd0 by `obrin line runs/reports/cases/line4_ss --run-dir runs/reports/playback_corners/line4_ss`, on 8 cores at load 3.8, 4.2, 3.4 (1, 5, 15 min).
