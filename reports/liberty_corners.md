# The nine cells' Liberty against the independent real-driver check, by corner

Made 2026-12-18 09:13 UTC at commit 0c5b135 by `python -m obrin.charz.check_report runs/lib/sg13g2_mos_ss_res_wcs_125C_1.08V runs/lib/sg13g2_mos_ff_res_bcs_-40C_1.32V --out reports/liberty_corners.md`, on 8 cores at load 5.3, 3.2, 2.2 (1, 5, 15 min).

Libraries (each built by `obrin char` for line4 at its corner, nine cells): mos_ss_res_wcs_125C_1.08V: runs/lib/sg13g2_mos_ss_res_wcs_125C_1.08V (made 2026-12-18T04:02:42Z); mos_ff_res_bcs_-40C_1.32V: runs/lib/sg13g2_mos_ff_res_bcs_-40C_1.32V (made 2026-12-18T04:03:40Z).

The check (obrin/charz/check.py) drives each pin with a real sg13g2 cell at every point kind of every arc and state; each delay and transition is judged by its class's bound (obrin/charz/gates.py: one-stage gates 9 %, mux2_1 8 %, buffers 5 %, or 2 ps) and by the brief's 5 % or 2 ps.

| corner | timing records | median abs error | past the class bounds (all entries) | past 5 % or 2 ps | worst | points set aside |
|---|---|---|---|---|---|---|
| mos_ss_res_wcs_125C_1.08V | 300 | 0.72 % | 1 of 577 | 11 | sg13g2_nand2_2 rise_transition -9.1 % (-3.32 ps) at sg13g2_inv_1 + 6e-15 F drives A (fall, slew 6.366e-11 s), load 4e-15 F | 20 |
| mos_ff_res_bcs_-40C_1.32V | 372 | 0.68 % | 7 of 677 | 1 | sg13g2_a21oi_1 cell_rise -5.9 % (-2.31 ps) at sg13g2_inv_1 + 6e-15 F drives A1 (fall, slew 2.304e-11 s), load 2e-15 F | 6 |

A point set aside is a timed point whose input edge at this corner fell outside the tables' slew span (the check places its points for tt, 27 C, 1.2 V); a table says nothing there, so it is not judged.

Set aside at mos_ss_res_wcs_125C_1.08V: sg13g2_a21oi_1 A1 slow_light (sg13g2_buf_2): rise 3240 ps, fall 2588 ps; sg13g2_a21oi_1 A2 slow_light (sg13g2_inv_4): rise 3431 ps, fall 3079 ps; sg13g2_a21oi_1 B1 slow_light (sg13g2_buf_8): rise 3230 ps, fall 2580 ps; sg13g2_a21oi_1 B1 slow_light (sg13g2_buf_8): rise 3230 ps, fall 2580 ps; sg13g2_a21oi_1 B1 slow_light (sg13g2_buf_8): rise 3230 ps, fall 2580 ps; sg13g2_buf_2 A slow_light (sg13g2_buf_8): rise 3230 ps, fall 2580 ps; sg13g2_buf_8 A slow_light (sg13g2_inv_1): rise 3493 ps, fall 3129 ps; sg13g2_dlygate4sd3_1 A slow_light (sg13g2_buf_8): rise 3229 ps, fall 2579 ps; sg13g2_inv_1 A slow_light (sg13g2_buf_2): rise 3241 ps, fall 2588 ps; sg13g2_inv_4 A slow_light (sg13g2_inv_4): rise 3446 ps, fall 3091 ps; sg13g2_mux2_1 A0 slow_light (sg13g2_inv_1): rise 3453 ps, fall 3097 ps; sg13g2_mux2_1 A0 slow_light (sg13g2_inv_1): rise 3453 ps, fall 3097 ps; sg13g2_mux2_1 A1 slow_light (sg13g2_buf_2): rise 3240 ps, fall 2588 ps; sg13g2_mux2_1 A1 slow_light (sg13g2_buf_2): rise 3240 ps, fall 2588 ps; sg13g2_mux2_1 S slow_light (sg13g2_inv_4): rise 3436 ps, fall 3082 ps; sg13g2_mux2_1 S slow_light (sg13g2_inv_4): rise 3434 ps, fall 3081 ps; sg13g2_nand2_2 A slow_light (sg13g2_buf_2): rise 3250 ps, fall 2596 ps; sg13g2_nand2_2 B slow_light (sg13g2_inv_4): rise 3436 ps, fall 3083 ps; sg13g2_nor2_1 A slow_light (sg13g2_buf_8): rise 3230 ps, fall 2580 ps; sg13g2_nor2_1 B slow_light (sg13g2_inv_1): rise 3454 ps, fall 3098 ps.

Set aside at mos_ff_res_bcs_-40C_1.32V: sg13g2_a21oi_1 B1 sharp_light (sg13g2_inv_4): fall 18 ps, rise 22 ps; sg13g2_a21oi_1 B1 sharp_light (sg13g2_inv_4): fall 18 ps, rise 22 ps; sg13g2_a21oi_1 B1 sharp_light (sg13g2_inv_4): fall 18 ps, rise 22 ps; sg13g2_buf_2 A sharp_light (sg13g2_inv_4): fall 18 ps, rise 22 ps; sg13g2_dlygate4sd3_1 A sharp_light (sg13g2_inv_4): fall 17 ps, rise 21 ps; sg13g2_nor2_1 A sharp_light (sg13g2_inv_4): fall 18 ps, rise 22 ps.

## mos_ss_res_wcs_125C_1.08V: the records past a bound

| cell | pin | entry | where | Liberty | ngspice | error | |
|---|---|---|---|---|---|---|---|
| sg13g2_nand2_2 | A | rise_transition | sg13g2_inv_1 + 6e-15 F drives A (fall, slew 6.366e-11 s), load 4e-15 F | 33.270 ps | 36.587 ps | -9.1 % | -3.317 ps |
| sg13g2_mux2_1 | A1 | fall_transition | sg13g2_inv_1 + 6e-15 F drives A1 [!A0&S] (fall, slew 4.918e-11 s), load 2e-15 F | 49.145 ps | 52.687 ps | -6.7 % | -3.542 ps |
| sg13g2_mux2_1 | A1 | fall_transition | default arc: sg13g2_inv_1 + 6e-15 F drives A1 in each of 2 states, load 2e-15 F, worst state's fall | 49.145 ps | 52.687 ps | -6.7 % | -3.542 ps |
| sg13g2_a21oi_1 | A1 | cell_rise | sg13g2_inv_1 + 6e-15 F drives A1 (fall, slew 5.138e-11 s), load 2e-15 F | 94.002 ps | 100.645 ps | -6.6 % | -6.643 ps |
| sg13g2_inv_4 | A | fall_transition | sg13g2_buf_2 + 1.2e-14 F drives A (rise, slew 8.835e-11 s), load 8e-15 F | 31.902 ps | 34.403 ps | -7.3 % | -2.500 ps |
| sg13g2_inv_1 | A | fall_transition | sg13g2_inv_1 + 6e-15 F drives A (rise, slew 6.726e-11 s), load 2e-15 F | 29.549 ps | 32.006 ps | -7.7 % | -2.457 ps |
| sg13g2_inv_4 | A | rise_transition | sg13g2_buf_2 + 1.2e-14 F drives A (fall, slew 7.241e-11 s), load 8e-15 F | 31.761 ps | 34.191 ps | -7.1 % | -2.430 ps |
| sg13g2_nand2_2 | A | cell_rise | sg13g2_inv_1 + 6e-15 F drives A (fall, slew 6.366e-11 s), load 4e-15 F | 51.947 ps | 55.258 ps | -6.0 % | -3.310 ps |
| sg13g2_inv_1 | A | rise_transition | sg13g2_inv_1 + 6e-15 F drives A (fall, slew 5.167e-11 s), load 2e-15 F | 29.458 ps | 31.833 ps | -7.5 % | -2.376 ps |
| sg13g2_nand2_2 | A | fall_transition | sg13g2_inv_1 + 6e-15 F drives A (rise, slew 7.929e-11 s), load 4e-15 F | 47.762 ps | 50.700 ps | -5.8 % | -2.938 ps |
| sg13g2_nor2_1 | A | cell_rise | sg13g2_inv_4 + 2.4e-14 F drives A (fall, slew 3.864e-11 s), load 2e-15 F | 82.888 ps | 87.260 ps | -5.0 % | -4.371 ps |

## mos_ff_res_bcs_-40C_1.32V: the records past a bound

| cell | pin | entry | where | Liberty | ngspice | error | |
|---|---|---|---|---|---|---|---|
| sg13g2_nand2_2 | A | fall_capacitance_range | max over 6 timing points' fall edges | 6.715 fF | 6.232 fF | +7.8 % | +0.483 fF |
| sg13g2_mux2_1 | A0 | fall_capacitance_range | min over 12 timing points' fall edges | 2.405 fF | 2.267 fF | +6.1 % | +0.137 fF |
| sg13g2_mux2_1 | A1 | fall_capacitance_range | min over 12 timing points' fall edges | 2.404 fF | 2.267 fF | +6.0 % | +0.137 fF |
| sg13g2_inv_1 | A | fall_capacitance_range | max over 6 timing points' fall edges | 3.541 fF | 3.345 fF | +5.9 % | +0.196 fF |
| sg13g2_a21oi_1 | A1 | cell_rise | sg13g2_inv_1 + 6e-15 F drives A1 (fall, slew 2.304e-11 s), load 2e-15 F | 37.136 ps | 39.444 ps | -5.9 % | -2.308 ps |
| sg13g2_mux2_1 | A1 | rise_capacitance_range | min over 12 timing points' rise edges | 2.386 fF | 2.256 fF | +5.7 % | +0.129 fF |
| sg13g2_mux2_1 | A0 | rise_capacitance_range | min over 12 timing points' rise edges | 2.385 fF | 2.257 fF | +5.7 % | +0.128 fF |
| sg13g2_nor2_1 | B | rise_capacitance_range | min over 6 timing points' rise edges | 2.519 fF | 2.386 fF | +5.6 % | +0.133 fF |
