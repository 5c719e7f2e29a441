# OBRIN line report: line4

Corner mos_tt / res_typ, 27 C, 1.2 V; answer method `csm`.

## Extraction and reduction

Wire R and C from `sg13g2_tech.lef` (RPERSQ, CPERSQDIST, EDGECAPACITANCE, via RESISTANCE): the kit's only source with both R and C per layer, and the one the place-and-route flow reads (the ITF has no C; OpenROAD's setRC.tcl has a placeholder Metal1 C and ten times the LEF's Metal1 R). rppd w=0.5 um l=0.5 um at res_typ: 394.1 ohm, body C 0.154 fF (ngspice).

| net | total R (ohm) | total C with pins (fF) | pi c1 / r / c2 (fF / ohm / fF) |
|---|---|---|---|
| in | 1 | 2.42 | 0.03 / 1 / 2.39 |
| d0 | 45 | 3.25 | 0.15 / 38 / 3.10 |
| t1 | 1791 | 15.87 | 6.76 / 688 / 9.11 |
| t2 | 1791 | 15.95 | 6.83 / 688 / 9.11 |
| t3 | 1791 | 15.95 | 6.83 / 688 / 9.11 |
| t4 | 43 | 3.13 | 0.23 / 41 / 2.90 |

| edge | LSB ngspice (ps) | LSB pred (ps) | max abs DNL ngspice / pred (LSB) | max abs INL end-point ngspice / pred (LSB) |
|---|---|---|---|---|
| rise | 31.89 | 31.89 | 1.748 / 1.745 | 2.554 / 2.552 |
| fall | 21.79 | 21.79 | 1.122 / 1.123 | 1.673 / 1.672 |

## Each method against ngspice (node arrival error, ps)

`csm`: two-stage current-source cell models (ngspice DC and AC runs of the cells) on the extracted network; `two_pole`, `elmore`: Thevenin ramp drivers coupled through the moment-reduced ladder; `pi`: each driver alone on its split net (Ceff on the pi, Elmore to the pins).

| method | rise max abs | fall max abs | rise mean | fall mean |
|---|---|---|---|---|
| csm (answer) | 0.16 | 0.05 | -0.10 | +0.01 |
| two_pole | 93.09 | 112.10 | -51.92 | +35.51 |
| elmore | 91.86 | 115.42 | -50.56 | +37.12 |
| pi | 230.90 | 111.70 | -168.97 | -64.34 |

Two-pole fits (fallbacks counted): rise: 2pole 33, direct 55, elmore 9, pade12 41; fall: 2pole 36, direct 55, elmore 10, pade12 37

## Gates (answer method)

| gate | result | checked | worst |
|---|---|---|---|
| arrival | pass | 26 | t1_1 rise: 246.1 ps vs 246.3 ps (error -0.1575 ps, tolerance 12.31 ps) |
| gap | pass | 24 | t3_1-t3_2 rise: 30.62 ps vs 30.54 ps (error +0.07253 ps, tolerance 2 ps) |
| dnl | pass | 24 | t1-t1_1 rise: 1.745 LSB vs 1.748 LSB (error -0.003343 LSB, tolerance 0.1 LSB) |
| inl_endpoint | pass | 26 | t2_1 rise: 1.877 LSB vs 1.88 LSB (error -0.003348 LSB, tolerance 0.1 LSB) |
| inl_bestfit | pass | 26 | t1 rise: -2.135 LSB vs -2.138 LSB (error +0.003113 LSB, tolerance 0.1 LSB) |
| sta_max | pass | 8 | t2 rise: 346.5 ps vs 346.6 ps (error -0.1304 ps, tolerance 34.66 ps) |
| sta_min | pass | 8 | t2 rise: 346.5 ps vs 346.6 ps (error -0.1304 ps, tolerance 34.66 ps) |

## What the ladder split costs OpenSTA

OpenSTA cannot model two drivers on one ladder, so the SPEF gives each tap its downstream segment with the far end cut. Its own delay calculation (arnoldi, SPEF only) then misses the ladder current between taps; OBRIN's SDF carries the coupled solution instead. Tap arrivals, ps:

| tap | edge | ngspice | OpenSTA own (SPEF) | OpenSTA with OBRIN SDF |
|---|---|---|---|---|
| t1 | rise | 158.6 | 137.6 | 158.6 |
| t2 | rise | 346.6 | 219.9 | 346.5 |
| t3 | rise | 468.3 | 302.3 | 468.1 |
| t4 | rise | 541.3 | 366.2 | 541.3 |
| t1 | fall | 157.2 | 146.4 | 157.2 |
| t2 | fall | 267.7 | 229.5 | 267.7 |
| t3 | fall | 360.5 | 312.7 | 360.6 |
| t4 | fall | 418.7 | 379.3 | 418.8 |

Worst tap error of OpenSTA's own calculation: 37%. Interpolated nodes hang on a dangling ladder in the SPEF and arrive a few ps after their earlier tap in OpenSTA's own calculation.

## Plots

![hist](error_hist.png)
![linearity](dnl_inl.png)
![waves](tap_waveforms.png)

Files: line4.spef, obrin_line4.lib, nodes.csv, metrics.json.
