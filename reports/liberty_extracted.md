# The nine cells' Liberty against the independent real-driver check, by corner

Made 2026-12-18 14:14 UTC at commit 8d7f9e6 by `python -m obrin.charz.check_report runs/lib/sg13g2_mos_tt_25C_1.2V_extracted runs/lib/sg13g2_mos_ss_125C_1.08V_extracted runs/lib/sg13g2_mos_ff_-40C_1.32V_extracted --out reports/liberty_extracted.md`, on 8 cores at load 6.5, 5.4, 5.0 (1, 5, 15 min).

Libraries (the cells' part of each corner, nine cells; a corner named `_extracted` holds the cells extracted from the kit's layout, whose netlist the check's own decks include too): mos_tt_25C_1.2V_extracted: runs/lib/sg13g2_mos_tt_25C_1.2V_extracted (made 2026-12-18T13:56:15Z); mos_ss_125C_1.08V_extracted: runs/lib/sg13g2_mos_ss_125C_1.08V_extracted (made 2026-12-18T13:57:48Z); mos_ff_-40C_1.32V_extracted: runs/lib/sg13g2_mos_ff_-40C_1.32V_extracted (made 2026-12-18T13:59:27Z).

The check (obrin/charz/check.py) drives each pin with a real sg13g2 cell at every point kind of every arc and state; each delay and transition is judged by its class's bound (obrin/charz/gates.py: one-stage gates 9 %, mux2_1 8 %, buffers 5 %, or 2 ps) and by the brief's 5 % or 2 ps.

| corner | timing records | median abs error | past the class bounds (all entries) | past 5 % or 2 ps | worst | points set aside |
|---|---|---|---|---|---|---|
| mos_tt_25C_1.2V_extracted | 400 | 0.75 % | 0 of 717 | 4 | sg13g2_a21oi_1 cell_rise -6.9 % (-3.93 ps) at sg13g2_inv_1 + 6e-15 F drives A1 (fall, slew 3.094e-11 s), load 2e-15 F | 0 |
| mos_ss_125C_1.08V_extracted | 300 | 0.66 % | 1 of 577 | 10 | sg13g2_nand2_2 rise_transition -9.6 % (-3.69 ps) at sg13g2_inv_1 + 6e-15 F drives A (fall, slew 6.299e-11 s), load 4e-15 F | 20 |
| mos_ff_-40C_1.32V_extracted | 372 | 0.66 % | 3 of 677 | 0 | sg13g2_a21oi_1 cell_rise -5.4 % (-1.92 ps) at sg13g2_inv_1 + 6e-15 F drives A1 (fall, slew 2.258e-11 s), load 2e-15 F | 6 |

A point set aside is a timed point whose input edge at this corner fell outside the tables' slew span (the check places its points for tt, 27 C, 1.2 V); a table says nothing there, so it is not judged.

Set aside at mos_ss_125C_1.08V_extracted: sg13g2_a21oi_1 A1 slow_light (sg13g2_buf_2): rise 3241 ps, fall 2589 ps; sg13g2_a21oi_1 A2 slow_light (sg13g2_inv_4): rise 3433 ps, fall 3081 ps; sg13g2_a21oi_1 B1 slow_light (sg13g2_buf_8): rise 3232 ps, fall 2583 ps; sg13g2_a21oi_1 B1 slow_light (sg13g2_buf_8): rise 3232 ps, fall 2583 ps; sg13g2_a21oi_1 B1 slow_light (sg13g2_buf_8): rise 3232 ps, fall 2583 ps; sg13g2_buf_2 A slow_light (sg13g2_buf_8): rise 3232 ps, fall 2583 ps; sg13g2_buf_8 A slow_light (sg13g2_inv_1): rise 3493 ps, fall 3129 ps; sg13g2_dlygate4sd3_1 A slow_light (sg13g2_buf_8): rise 3232 ps, fall 2582 ps; sg13g2_inv_1 A slow_light (sg13g2_buf_2): rise 3241 ps, fall 2589 ps; sg13g2_inv_4 A slow_light (sg13g2_inv_4): rise 3448 ps, fall 3093 ps; sg13g2_mux2_1 A0 slow_light (sg13g2_inv_1): rise 3451 ps, fall 3096 ps; sg13g2_mux2_1 A0 slow_light (sg13g2_inv_1): rise 3451 ps, fall 3096 ps; sg13g2_mux2_1 A1 slow_light (sg13g2_buf_2): rise 3245 ps, fall 2593 ps; sg13g2_mux2_1 A1 slow_light (sg13g2_buf_2): rise 3245 ps, fall 2593 ps; sg13g2_mux2_1 S slow_light (sg13g2_inv_4): rise 3437 ps, fall 3084 ps; sg13g2_mux2_1 S slow_light (sg13g2_inv_4): rise 3435 ps, fall 3082 ps; sg13g2_nand2_2 A slow_light (sg13g2_buf_2): rise 3252 ps, fall 2598 ps; sg13g2_nand2_2 B slow_light (sg13g2_inv_4): rise 3438 ps, fall 3084 ps; sg13g2_nor2_1 A slow_light (sg13g2_buf_8): rise 3232 ps, fall 2582 ps; sg13g2_nor2_1 B slow_light (sg13g2_inv_1): rise 3452 ps, fall 3096 ps.

Set aside at mos_ff_-40C_1.32V_extracted: sg13g2_a21oi_1 B1 sharp_light (sg13g2_inv_4): fall 18 ps, rise 22 ps; sg13g2_a21oi_1 B1 sharp_light (sg13g2_inv_4): fall 18 ps, rise 23 ps; sg13g2_a21oi_1 B1 sharp_light (sg13g2_inv_4): fall 18 ps, rise 22 ps; sg13g2_buf_2 A sharp_light (sg13g2_inv_4): fall 18 ps, rise 22 ps; sg13g2_dlygate4sd3_1 A sharp_light (sg13g2_inv_4): fall 18 ps, rise 22 ps; sg13g2_nor2_1 A sharp_light (sg13g2_inv_4): fall 18 ps, rise 22 ps.

## mos_tt_25C_1.2V_extracted: the records past a bound

| cell | pin | entry | where | Liberty | ngspice | error | |
|---|---|---|---|---|---|---|---|
| sg13g2_a21oi_1 | A1 | cell_rise | sg13g2_inv_1 + 6e-15 F drives A1 (fall, slew 3.094e-11 s), load 2e-15 F | 53.113 ps | 57.039 ps | -6.9 % | -3.926 ps |
| sg13g2_nand2_2 | A | fall_transition | sg13g2_inv_1 + 6e-15 F drives A (rise, slew 5.198e-11 s), load 4e-15 F | 31.402 ps | 33.586 ps | -6.5 % | -2.184 ps |
| sg13g2_nand2_2 | A | cell_rise | sg13g2_inv_1 + 6e-15 F drives A (fall, slew 3.879e-11 s), load 4e-15 F | 32.367 ps | 34.539 ps | -6.3 % | -2.172 ps |
| sg13g2_nand2_2 | A | rise_transition | sg13g2_inv_1 + 6e-15 F drives A (fall, slew 3.879e-11 s), load 4e-15 F | 22.379 ps | 24.419 ps | -8.4 % | -2.040 ps |

## mos_ss_125C_1.08V_extracted: the records past a bound

| cell | pin | entry | where | Liberty | ngspice | error | |
|---|---|---|---|---|---|---|---|
| sg13g2_nand2_2 | A | rise_transition | sg13g2_inv_1 + 6e-15 F drives A (fall, slew 6.299e-11 s), load 4e-15 F | 34.853 ps | 38.540 ps | -9.6 % | -3.686 ps |
| sg13g2_inv_4 | A | fall_transition | sg13g2_buf_2 + 1.2e-14 F drives A (rise, slew 8.982e-11 s), load 8e-15 F | 34.177 ps | 37.257 ps | -8.3 % | -3.080 ps |
| sg13g2_inv_4 | A | rise_transition | sg13g2_buf_2 + 1.2e-14 F drives A (fall, slew 7.531e-11 s), load 8e-15 F | 34.068 ps | 36.797 ps | -7.4 % | -2.729 ps |
| sg13g2_nand2_2 | A | fall_transition | sg13g2_inv_1 + 6e-15 F drives A (rise, slew 7.823e-11 s), load 4e-15 F | 50.392 ps | 54.024 ps | -6.7 % | -3.632 ps |
| sg13g2_nand2_2 | A | cell_rise | sg13g2_inv_1 + 6e-15 F drives A (fall, slew 6.299e-11 s), load 4e-15 F | 53.643 ps | 57.240 ps | -6.3 % | -3.598 ps |
| sg13g2_a21oi_1 | A1 | cell_rise | sg13g2_inv_1 + 6e-15 F drives A1 (fall, slew 5.084e-11 s), load 2e-15 F | 86.869 ps | 92.602 ps | -6.2 % | -5.732 ps |
| sg13g2_inv_1 | A | fall_transition | sg13g2_inv_1 + 6e-15 F drives A (rise, slew 6.509e-11 s), load 2e-15 F | 30.535 ps | 32.940 ps | -7.3 % | -2.405 ps |
| sg13g2_inv_1 | A | rise_transition | sg13g2_inv_1 + 6e-15 F drives A (fall, slew 5.068e-11 s), load 2e-15 F | 30.429 ps | 32.688 ps | -6.9 % | -2.259 ps |
| sg13g2_mux2_1 | A1 | fall_transition | sg13g2_inv_1 + 6e-15 F drives A1 [!A0&S] (fall, slew 5.269e-11 s), load 2e-15 F | 51.372 ps | 54.333 ps | -5.4 % | -2.961 ps |
| sg13g2_mux2_1 | A1 | fall_transition | default arc: sg13g2_inv_1 + 6e-15 F drives A1 in each of 2 states, load 2e-15 F, worst state's fall | 51.372 ps | 54.333 ps | -5.4 % | -2.961 ps |

## mos_ff_-40C_1.32V_extracted: the records past a bound

| cell | pin | entry | where | Liberty | ngspice | error | |
|---|---|---|---|---|---|---|---|
| sg13g2_nand2_2 | A | fall_capacitance_range | max over 6 timing points' fall edges | 6.179 fF | 5.714 fF | +8.1 % | +0.465 fF |
| sg13g2_inv_1 | A | fall_capacitance_range | max over 6 timing points' fall edges | 2.931 fF | 2.775 fF | +5.6 % | +0.155 fF |
| sg13g2_inv_4 | A | fall_capacitance_range | max over 6 timing points' fall edges | 11.604 fF | 11.050 fF | +5.0 % | +0.554 fF |
