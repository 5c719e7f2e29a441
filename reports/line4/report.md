# OBRIN line report: line4

Corner mos_tt / res_typ, 27 C, 1.2 V; answer method `full/csm`.
Cells and rppd from the corner library `runs/lib/sg13g2_mos_tt_res_typ_27C_1.2V` (manifest `manifest.json`, sha256 7efc97c1f863; built now: rppd/w0.5_l0.5, nldm/sg13g2_inv_1, nldm/sg13g2_inv_4, nldm/sg13g2_buf_2, nldm/sg13g2_buf_8, nldm/sg13g2_nand2_2, nldm/sg13g2_nor2_1, nldm/sg13g2_a21oi_1, nldm/sg13g2_mux2_1, nldm/sg13g2_dlygate4sd3_1, liberty, csm/sg13g2_buf_2, csm/sg13g2_inv_1).

## Extraction and reduction

Wire R and C from `sg13g2_tech.lef` (RPERSQ, CPERSQDIST, EDGECAPACITANCE, via RESISTANCE): the kit's only source with both R and C per layer, and the one the place-and-route flow reads (the ITF has no C; OpenROAD's setRC.tcl has a placeholder Metal1 C and ten times the LEF's Metal1 R). rppd w=0.5 um l=0.5 um at res_typ: 394.1 ohm, body C 0.154 fF (ngspice).

| net | total R (ohm) | total C with pins (fF) | pi c1 / r / c2 (fF / ohm / fF) |
|---|---|---|---|
| in | 1 | 2.52 | 0.03 / 1 / 2.48 |
| d0 | 45 | 3.34 | 0.15 / 38 / 3.19 |
| t1 | 1791 | 16.33 | 6.95 / 688 / 9.37 |
| t2 | 1791 | 16.41 | 7.03 / 688 / 9.38 |
| t3 | 1791 | 16.41 | 7.03 / 688 / 9.38 |
| t4 | 43 | 3.23 | 0.23 / 41 / 3.00 |

| edge | LSB ngspice (ps) | LSB pred (ps) | max abs DNL ngspice / pred (LSB) | max abs INL end-point ngspice / pred (LSB) |
|---|---|---|---|---|
| rise | 31.89 | 31.89 | 1.748 / 1.745 | 2.554 / 2.552 |
| fall | 21.79 | 21.79 | 1.122 / 1.123 | 1.673 / 1.672 |

## The answer's solver

The ladder nets are reduced after TICER: every non-pin node with at most two neighbours and a time constant under 10 fs is eliminated (a via stack, a wire, an rppd end and its link become one resistor of the same DC value, its C shared by its neighbours); nothing is shorted, since the taps fight through the ladder and every series ohm counts. 83 nodes become 37 (43 eliminated, 3 joins merged): 36 rows in a band 10 wide once each cell's private nodes are folded in. BDF3 at 1 ps, 623 steps; only the nets the edge is passing through are solved (34697 row-steps for both edges against 44856 for the whole line). Solve 355 ms. The tests hold it against the dense solve of every extracted node within 0.05 ps.

## Net model x driver model against ngspice (node arrival error, ps)

Every pair predicts the same line and is measured against the same ngspice run. Net models: `full` every extracted node; `two_pole` four moments (two-pole per transfer function behind a ramp; a port model, every pin kept, behind a cell); `elmore` two moments (one pole per transfer function; a port model keeping every Elmore delay); `pi` each net alone as its driving point's pi, Elmore to the pins: no ladder current. Driver models: `csm`, the corner library's current-source cell models (each load pin draws its own cell's charge, pi excepted: Liberty C there); `thevenin_ramp`, a saturated ramp behind rd fitted to the Liberty (Ceff on the pi). Down a column the driver is the same and the net model's own error shows; across a row, the driver's.

| net model / driver model | rise max abs | fall max abs | rise mean | fall mean |
|---|---|---|---|---|
| full/csm (answer) | 0.16 | 0.05 | -0.10 | +0.01 |
| two_pole/csm | 0.16 | 0.05 | -0.10 | +0.01 |
| elmore/csm | 0.16 | 0.05 | -0.10 | +0.01 |
| pi/csm | 226.36 | 107.39 | -164.76 | -59.93 |
| full/thevenin_ramp | 73.83 | 144.59 | -28.28 | +55.72 |
| two_pole/thevenin_ramp | 74.23 | 144.04 | -28.90 | +55.31 |
| elmore/thevenin_ramp | 72.91 | 147.17 | -27.36 | +56.91 |
| pi/thevenin_ramp | 213.52 | 101.90 | -151.11 | -54.07 |

Why the Thevenin ramp misses on the ladder (measured in this run): on the full network it is off by up to 145 ps, so no net model can rescue it. Each stage was given rd 1726 ohm rising / 1385 ohm falling (median; 1720-1742 / 1376-1392 over the stages), fitted to capacitive loads, and keeps it the whole edge. The real output stage holds a rail with 558 ohm (low) / 938 ohm (high) against a pull of 10 % of VDD (chord of its CSM's current). Between taps sit 1577 ohm of rppd, the same order as rd: on a capacitive load rd only shapes the edge, on the ladder it sets how the current between a switching tap and its held neighbours divides, so each tap's edge and its neighbours' departures from their rails come out wrong, and the errors add up along the line (means above). The ramp stays a driver model for single-driver nets, held by its own gate (driver playback in ngspice), and a comparison method here, like pi.

Two-pole fits of `two_pole/thevenin_ramp` (fallbacks counted): rise: 2pole 34, direct 55, elmore 9, pade12 40; fall: 2pole 35, direct 55, elmore 11, pade12 37

## Gates (answer method)

| gate | result | checked | worst |
|---|---|---|---|
| arrival | pass | 26 | t1_1 rise: 246.1 ps vs 246.3 ps (error -0.1597 ps, tolerance 12.31 ps) |
| gap | pass | 24 | t3_1-t3_2 rise: 30.62 ps vs 30.54 ps (error +0.07378 ps, tolerance 2 ps) |
| answer | pass | 26 | t1_1 rise: 246.1 ps vs 246.3 ps (error -0.1597 ps, tolerance 0.5 ps) |
| dnl | pass | 24 | t1-t1_1 rise: 1.745 LSB vs 1.748 LSB (error -0.003376 LSB, tolerance 0.1 LSB) |
| inl_endpoint | pass | 26 | t1_1 rise: 1.745 LSB vs 1.748 LSB (error -0.003376 LSB, tolerance 0.1 LSB) |
| inl_bestfit | pass | 26 | t1 rise: -2.135 LSB vs -2.138 LSB (error +0.003139 LSB, tolerance 0.1 LSB) |
| sta_own_max | FAIL (19; unmet row opensta_own_delay_calculation) | 26 | t1_3 rise: 158.9 ps vs 331.8 ps (error -172.9 ps, tolerance 33.18 ps) |
| sta_sdf_max | pass | 26 | t3_3 fall: 422.9 ps vs 422.9 ps (error -8.577e-05 ps, tolerance 0.1 ps) |
| sta_own_min | FAIL (23; unmet row opensta_own_delay_calculation) | 26 | t1_3 rise: 152.3 ps vs 331.8 ps (error -179.5 ps, tolerance 33.18 ps) |
| sta_sdf_min | pass | 26 | t3 rise: 454.1 ps vs 454.1 ps (error -0.0001425 ps, tolerance 0.1 ps) |

## OpenSTA's own delay calculation from OBRIN's SPEF (what the ladder split costs OpenSTA)

OpenSTA reads OBRIN's Liberty, Verilog, SDC and SPEF, no SDF, and calculates every delay itself. Gated (`sta_own_max`, `sta_own_min`): `arnoldi` on the `detailed` view, every tap and interpolated node, both edges, max and min, within 10% of ngspice. Views: `detailed` split *D_NET (each tap driver owns its downstream ladder segment, far rppd end cut); `reduced` *R_NET: OBRIN's pi (*C2_R1_C1) of the split net and its Elmore delay to each load (*RC). Every value in a view comes from OBRIN's extraction and reductions, none from a timing simulation.

Worst arrival error against ngspice (relative, max and min; tap / interpolated node; `max only` where OpenSTA dropped the min arrivals' RC):

| view | calculator | rise tap | rise node | fall tap | fall node |
|---|---|---|---|---|---|
| detailed | dmp_ceff_elmore | -33.9% (t2) | -54.1% (t1_3) | -12.5% (t2) | -37.8% (t1_3) |
| detailed | dmp_ceff_two_pole | -33.9% (t2) | -54.1% (t1_3) | -12.5% (t2) | -37.7% (t1_3) |
| detailed | arnoldi | -33.4% (t2) | -54.1% (t1_3) | -12.0% (t2) | -37.8% (t1_3) |
| detailed | prima | -33.9% (t2) | -54.1% (t1_3) | -12.5% (t2) | -37.8% (t1_3) |
| detailed | ccs_ceff | -33.9% (t2) | -54.1% (t1_3) | -12.5% (t2) | -37.8% (t1_3) |
| reduced | dmp_ceff_elmore | -30.4% (t2), max only | -52.1% (t1_3), max only | refused: RC dropped at 9 loads (max, min) |  |
| reduced | dmp_ceff_two_pole | refused: RC dropped at 9 loads (max, min) |  | refused: RC dropped at 9 loads (max, min) |  |
| reduced | arnoldi | refused: 18 unannotated and 0 partially unannotated drivers (max, min) |  | refused: 18 unannotated and 0 partially unannotated drivers (max, min) |  |
| reduced | prima | refused: 18 unannotated and 0 partially unannotated drivers (max, min) |  | refused: 18 unannotated and 0 partially unannotated drivers (max, min) |  |
| reduced | ccs_ceff | -30.4% (t2), max only | -52.1% (t1_3), max only | refused: RC dropped at 9 loads (max, min) |  |

What OpenSTA 3.1.0 did with `*R_NET` (no message printed, measured by planting values): its SPEF reader keeps the pi and the `*RC` Elmore delays for rising outputs in max analysis only, so falling outputs and min arrivals get neither wire C nor wire delay (refused here by OBRIN's wire-delay check: a load whose Elmore delay is 1 ps or more must arrive after its driver); on rising outputs dmp_ceff_elmore and ccs_ceff (without CCS tables the same calculator) use the pi and the `*RC`, dmp_ceff_two_pole uses the pi and drops every `*RC` (it wants poles and residues, which the reader does not keep); arnoldi and prima read no reduced net at all (every driver unannotated).

Why a single-driver RC view cannot hold a tap: in the line each tap's buffer drives a ladder whose far end the next buffer still holds at the old rail, and the current between them first loads the tap and then feeds it, while any view per driver gives the buffer a passive load that only ever draws charge, so no choice of its R and C reproduces the tap's edge on both edges and at every position. `python -m obrin.sta.study` adds a view fitted to OBRIN's own answer (a far-end C per tap and edge, too many OpenSTA runs for every line run); its measured tables are in reports/opensta_own.md.

Best figure of this run: worst 54.1% over taps, nodes and edges, from `detailed/dmp_ceff_two_pole`; the limit is 10%.
Unmet (unmet.toml `opensta_own_delay_calculation`): OpenSTA's own delay calculation from OBRIN's SPEF (no SDF): every tap and interpolated node, both edges, max and min, against ngspice; limit within 10 % (spec.toml [limits] sta_rel); measured best pair detailed/dmp_ceff_two_pole: worst 54.1 % (line4 and line16) at t1_3 rising (min arrivals: the Liberty's capacitance ranges make min and max differ; max 52.1 %), every calculator on the split *D_NET within 0.1 % of it (gated: detailed/arnoldi 54.1 %); taps alone 33.3 % rising / 12.0 % falling at t2 (detailed/arnoldi, line4 and line16). The reduced *R_NET (OBRIN's pi and Elmore delays, pins at their rising max C) serves rising max arrivals only in OpenSTA 3.1.0: 30.4 % at t2, 52.1 % at t1_3 there; arnoldi and prima do not read it, dmp_ceff_two_pole drops its *RC. A far-end C per tap and edge fitted to OBRIN's own answer (python -m obrin.sta.study) cannot hold rising t3 (+60 %: t2 needs 966 fF, whose slow edge makes t3 late with no C) and cannot fit falling t2 at all (its arrival jumps from -0.9 ps to +93 ps of the answer at 219.5 fF), leaving falling taps 28-30 % and nodes 67 % off. A single-driver RC view cannot hold a tap against a ladder to a held neighbour (report.md, reports/opensta_own.md).

Tap arrivals, ps:

| tap | edge | ngspice | OpenSTA own (arnoldi, detailed) | OpenSTA with OBRIN SDF (max: late x1.03) |
|---|---|---|---|---|
| t1 | rise | 158.6 | 150.4 | 163.3 |
| t2 | rise | 346.6 | 243.5 | 356.9 |
| t3 | rise | 468.3 | 337.0 | 482.2 |
| t4 | rise | 541.3 | 409.9 | 557.5 |
| t1 | fall | 157.2 | 155.2 | 162.0 |
| t2 | fall | 267.7 | 246.1 | 275.8 |
| t3 | fall | 360.5 | 337.3 | 371.4 |
| t4 | fall | 418.7 | 410.1 | 431.3 |

OpenSTA given OBRIN's SDF is a round trip of OBRIN's answer, not OpenSTA timing the line: its min arrivals are 0.97 x the answer and its max 1.03 x (the SDF's (min:typ:max) margin, spec.toml [sdf_ocv]), within 0.0001 ps at every node (worst at t3 rise min; gates `sta_sdf_max`, `sta_sdf_min`).

## Plots

![hist](error_hist.png)
![linearity](dnl_inl.png)
![waves](tap_waveforms.png)

Files: line4.spef, obrin_sg13g2_mos_tt_res_typ_27C_1p2V.lib, nodes.csv, metrics.json.
