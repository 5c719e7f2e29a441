# The nine cells' Liberty against the independent real-driver check, by corner

Made 2026-12-18 22:39 UTC at commit 525342a (with uncommitted changes) by `python -m obrin.charz.check_report runs/lib/sg13g2_mos_tt_25C_1.2V_extracted runs/lib/sg13g2_mos_ss_125C_1.08V_extracted runs/lib/sg13g2_mos_ff_-40C_1.32V_extracted --out reports/liberty_extracted.md`, on 8 cores at load 6.4, 6.5, 7.0 (1, 5, 15 min).

Libraries (the cells' part of each corner, nine cells; a corner named `_extracted` holds the cells extracted from the kit's layout, whose netlist the check's own decks include too): mos_tt_25C_1.2V_extracted: runs/lib/sg13g2_mos_tt_25C_1.2V_extracted (made 2026-12-18T22:01:35Z); mos_ss_125C_1.08V_extracted: runs/lib/sg13g2_mos_ss_125C_1.08V_extracted (made 2026-12-18T22:03:50Z); mos_ff_-40C_1.32V_extracted: runs/lib/sg13g2_mos_ff_-40C_1.32V_extracted (made 2026-12-18T22:20:52Z).

The check (obrin/charz/check.py) drives each pin with a real sg13g2 cell at every point kind of every arc and state; each delay and transition is judged by its class's bound (obrin/charz/gates.py: one-stage gates 9 %, mux2_1 8 %, buffers 5 %, or 2 ps) and by the brief's 5 % or 2 ps.

| corner | timing records | median abs error | past the class bounds (all entries) | past 5 % or 2 ps | worst | points set aside | cells written |
|---|---|---|---|---|---|---|---|
| mos_tt_25C_1.2V_extracted | 400 | 0.77 % | 1 of 717 | 7 | sg13g2_a21oi_1 cell_rise -7.2 % (-4.72 ps) at sg13g2_inv_1 + 5.51e-15 F drives A1 (fall, slew 3.275e-11 s), load 2e-15 F | 0 | 6 of 9 |
| mos_ss_125C_1.08V_extracted | 400 | 0.73 % | 5 of 717 | 18 | sg13g2_nand2_2 rise_transition -14.1 % (-5.43 ps) at sg13g2_inv_1 + 1.37e-15 F drives A (fall, slew 4.772e-11 s), load 4e-15 F | 0 | 4 of 9 |
| mos_ff_-40C_1.32V_extracted | 400 | 0.83 % | 1 of 717 | 1 | sg13g2_a21oi_1 cell_rise -6.7 % (-3.03 ps) at sg13g2_inv_1 + 1.1e-14 F drives A1 (fall, slew 3.48e-11 s), load 2e-15 F | 0 | 6 of 9 |

The check's point kinds were set for tt, 27 C, 1.2 V; at another corner each point's net is set to the capacitance that gives its driver the edge it has at tt there (obrin/charz/placement.py: each driver's edge against its net measured at both). A point set aside is a timed point whose input edge still fell outside the tables' slew span; a table says nothing there, so it is not judged.

A cell with any record past its class bound is left out of that corner's Liberty (obrin.library.build.withhold: the part's manifest says why; a cell characterised again is judged again); the cells written are the rest, less any another judge leaves out (the extracted cells' comparison with the shipped tables).

Left out at mos_tt_25C_1.2V_extracted by another judge: sg13g2_dlygate4sd3_1, sg13g2_mux2_1.

Left out at mos_ss_125C_1.08V_extracted by another judge: sg13g2_dlygate4sd3_1, sg13g2_mux2_1.

Left out at mos_ff_-40C_1.32V_extracted by another judge: sg13g2_dlygate4sd3_1, sg13g2_mux2_1.

Left out at mos_tt_25C_1.2V_extracted: sg13g2_nand2_2: past its class bound in the independent check: A rise_transition -9.5 % at sg13g2_inv_1 + 5.51e-15 F drives A (fall, slew 4.36e-11 s), load 4e-15 F.

Left out at mos_ss_125C_1.08V_extracted: sg13g2_inv_4: past its class bound in the independent check: A fall_transition -14.9 % at sg13g2_buf_2 + 6.76e-16 F drives A (rise, slew 6.922e-11 s), load 8e-15 F; A rise_transition -12.5 % at sg13g2_buf_2 + 6.76e-16 F drives A (fall, slew 6.08e-11 s), load 8e-15 F.

Left out at mos_ss_125C_1.08V_extracted: sg13g2_nand2_2: past its class bound in the independent check: A rise_transition -14.1 % at sg13g2_inv_1 + 1.37e-15 F drives A (fall, slew 4.772e-11 s), load 4e-15 F; A fall_transition -10.3 % at sg13g2_inv_1 + 1.37e-15 F drives A (rise, slew 5.899e-11 s), load 4e-15 F.

Left out at mos_ss_125C_1.08V_extracted: sg13g2_inv_1: past its class bound in the independent check: A fall_transition -11.6 % at sg13g2_inv_1 + 1.37e-15 F drives A (rise, slew 4.183e-11 s), load 2e-15 F.

Left out at mos_ff_-40C_1.32V_extracted: sg13g2_nor2_1: past its class bound in the independent check: A fall_capacitance -5.3 % at mean of 1 mid points' fall edges.

## mos_tt_25C_1.2V_extracted: the records past a bound

| cell | pin | entry | where | Liberty | ngspice | error | |
|---|---|---|---|---|---|---|---|
| sg13g2_a21oi_1 | A1 | cell_rise | sg13g2_inv_1 + 5.51e-15 F drives A1 (fall, slew 3.275e-11 s), load 2e-15 F | 60.827 ps | 65.550 ps | -7.2 % | -4.723 ps |
| sg13g2_nand2_2 | A | fall_transition | sg13g2_inv_1 + 5.51e-15 F drives A (rise, slew 5.862e-11 s), load 4e-15 F | 34.325 ps | 36.967 ps | -7.1 % | -2.642 ps |
| sg13g2_nand2_2 | A | rise_transition | sg13g2_inv_1 + 5.51e-15 F drives A (fall, slew 4.36e-11 s), load 4e-15 F | 24.588 ps | 27.180 ps | -9.5 % | -2.592 ps |
| sg13g2_nand2_2 | A | cell_rise | sg13g2_inv_1 + 5.51e-15 F drives A (fall, slew 4.36e-11 s), load 4e-15 F | 36.907 ps | 39.318 ps | -6.1 % | -2.412 ps |
| sg13g2_mux2_1 | A1 | fall_transition | sg13g2_inv_1 + 5.51e-15 F drives A1 [!A0&S] (fall, slew 3.318e-11 s), load 2e-15 F | 36.436 ps | 38.823 ps | -6.1 % | -2.387 ps |
| sg13g2_mux2_1 | A1 | fall_transition | default arc: sg13g2_inv_1 + 5.51e-15 F drives A1 in each of 2 states, load 2e-15 F, worst state's fall | 36.436 ps | 38.823 ps | -6.1 % | -2.387 ps |
| sg13g2_inv_1 | A | cell_rise | sg13g2_inv_1 + 5.51e-15 F drives A (fall, slew 3.268e-11 s), load 2e-15 F | 30.409 ps | 32.508 ps | -6.5 % | -2.098 ps |

## mos_ss_125C_1.08V_extracted: the records past a bound

| cell | pin | entry | where | Liberty | ngspice | error | |
|---|---|---|---|---|---|---|---|
| sg13g2_nand2_2 | A | rise_transition | sg13g2_inv_1 + 1.37e-15 F drives A (fall, slew 4.772e-11 s), load 4e-15 F | 33.025 ps | 38.458 ps | -14.1 % | -5.434 ps |
| sg13g2_inv_4 | A | fall_transition | sg13g2_buf_2 + 6.76e-16 F drives A (rise, slew 6.922e-11 s), load 8e-15 F | 29.923 ps | 35.177 ps | -14.9 % | -5.254 ps |
| sg13g2_inv_4 | A | rise_transition | sg13g2_buf_2 + 6.76e-16 F drives A (fall, slew 6.08e-11 s), load 8e-15 F | 31.493 ps | 35.989 ps | -12.5 % | -4.496 ps |
| sg13g2_nand2_2 | A | fall_transition | sg13g2_inv_1 + 1.37e-15 F drives A (rise, slew 5.899e-11 s), load 4e-15 F | 48.649 ps | 54.220 ps | -10.3 % | -5.571 ps |
| sg13g2_nand2_2 | A | cell_rise | sg13g2_inv_1 + 1.37e-15 F drives A (fall, slew 4.772e-11 s), load 4e-15 F | 51.633 ps | 56.490 ps | -8.6 % | -4.857 ps |
| sg13g2_inv_1 | A | fall_transition | sg13g2_inv_1 + 1.37e-15 F drives A (rise, slew 4.183e-11 s), load 2e-15 F | 25.958 ps | 29.372 ps | -11.6 % | -3.414 ps |
| sg13g2_a21oi_1 | A1 | cell_rise | sg13g2_inv_1 + 1.37e-15 F drives A1 (fall, slew 3.236e-11 s), load 2e-15 F | 89.000 ps | 96.009 ps | -7.3 % | -7.008 ps |
| sg13g2_inv_1 | A | cell_fall | sg13g2_inv_1 + 1.37e-15 F drives A (rise, slew 4.183e-11 s), load 2e-15 F | 44.535 ps | 48.027 ps | -7.3 % | -3.492 ps |
| sg13g2_inv_1 | A | cell_rise | sg13g2_inv_1 + 1.37e-15 F drives A (fall, slew 3.199e-11 s), load 2e-15 F | 41.461 ps | 44.652 ps | -7.1 % | -3.191 ps |
| sg13g2_nand2_2 | A | cell_fall | sg13g2_inv_1 + 1.37e-15 F drives A (rise, slew 5.899e-11 s), load 4e-15 F | 73.503 ps | 78.224 ps | -6.0 % | -4.721 ps |
| sg13g2_a21oi_1 | B1 | cell_fall | sg13g2_inv_4 + 9.39e-15 F drives B1 [!A1&A2] (rise, slew 3.046e-11 s), load 2e-15 F | 43.335 ps | 46.003 ps | -5.8 % | -2.668 ps |
| sg13g2_mux2_1 | A1 | fall_transition | sg13g2_inv_1 + 1.37e-15 F drives A1 [!A0&S] (fall, slew 3.372e-11 s), load 2e-15 F | 58.862 ps | 62.424 ps | -5.7 % | -3.562 ps |
| sg13g2_mux2_1 | A1 | fall_transition | default arc: sg13g2_inv_1 + 1.37e-15 F drives A1 in each of 2 states, load 2e-15 F, worst state's fall | 58.862 ps | 62.424 ps | -5.7 % | -3.562 ps |
| sg13g2_a21oi_1 | B1 | cell_fall | sg13g2_inv_4 + 9.39e-15 F drives B1 [A1&!A2] (rise, slew 3.046e-11 s), load 2e-15 F | 43.590 ps | 46.225 ps | -5.7 % | -2.635 ps |
| sg13g2_a21oi_1 | B1 | cell_fall | sg13g2_inv_4 + 9.39e-15 F drives B1 [!A1&!A2] (rise, slew 3.047e-11 s), load 2e-15 F | 43.052 ps | 45.650 ps | -5.7 % | -2.598 ps |
| sg13g2_a21oi_1 | B1 | cell_fall | default arc: sg13g2_inv_4 + 9.39e-15 F drives B1 in each of 3 states, load 2e-15 F, worst state's fall | 43.595 ps | 46.225 ps | -5.7 % | -2.630 ps |
| sg13g2_inv_4 | A | cell_rise | sg13g2_buf_2 + 6.76e-16 F drives A (fall, slew 6.08e-11 s), load 8e-15 F | 51.197 ps | 54.254 ps | -5.6 % | -3.057 ps |
| sg13g2_inv_1 | A | rise_transition | sg13g2_inv_1 + 1.37e-15 F drives A (fall, slew 3.199e-11 s), load 2e-15 F | 28.554 ps | 30.711 ps | -7.0 % | -2.157 ps |

## mos_ff_-40C_1.32V_extracted: the records past a bound

| cell | pin | entry | where | Liberty | ngspice | error | |
|---|---|---|---|---|---|---|---|
| sg13g2_a21oi_1 | A1 | cell_rise | sg13g2_inv_1 + 1.1e-14 F drives A1 (fall, slew 3.48e-11 s), load 2e-15 F | 42.303 ps | 45.331 ps | -6.7 % | -3.028 ps |
| sg13g2_nor2_1 | A | fall_capacitance | mean of 1 mid points' fall edges | 3.437 fF | 3.628 fF | -5.3 % | -0.191 fF |
