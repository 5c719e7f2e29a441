# The nine cells' Liberty against the independent real-driver check, by corner

Made 2026-12-18 22:42 UTC at commit 525342a (with uncommitted changes) by `python -m obrin.charz.check_report runs/lib/sg13g2_mos_ss_125C_1.08V runs/lib/sg13g2_mos_ff_-40C_1.32V --out reports/liberty_corners.md`, on 8 cores at load 5.3, 5.5, 6.5 (1, 5, 15 min).

Libraries (the cells' part of each corner, nine cells; a corner named `_extracted` holds the cells extracted from the kit's layout, whose netlist the check's own decks include too): mos_ss_125C_1.08V: runs/lib/sg13g2_mos_ss_125C_1.08V (made 2026-12-18T21:44:57Z); mos_ff_-40C_1.32V: runs/lib/sg13g2_mos_ff_-40C_1.32V (made 2026-12-18T21:45:43Z).

The check (obrin/charz/check.py) drives each pin with a real sg13g2 cell at every point kind of every arc and state; each delay and transition is judged by its class's bound (obrin/charz/gates.py: one-stage gates 9 %, mux2_1 8 %, buffers 5 %, or 2 ps) and by the brief's 5 % or 2 ps.

| corner | timing records | median abs error | past the class bounds (all entries) | past 5 % or 2 ps | worst | points set aside | cells written |
|---|---|---|---|---|---|---|---|
| mos_ss_125C_1.08V | 400 | 0.68 % | 4 of 717 | 15 | sg13g2_nand2_2 rise_transition -11.0 % (-3.53 ps) at sg13g2_inv_1 + 1.85e-15 F drives A (fall, slew 4.164e-11 s), load 4e-15 F | 0 | 6 of 9 |
| mos_ff_-40C_1.32V | 400 | 0.91 % | 1 of 717 | 1 | sg13g2_a21oi_1 cell_rise -6.5 % (-2.79 ps) at sg13g2_inv_1 + 1.15e-14 F drives A1 (fall, slew 3.395e-11 s), load 2e-15 F | 0 | 8 of 9 |

The check's point kinds were set for tt, 27 C, 1.2 V; at another corner each point's net is set to the capacitance that gives its driver the edge it has at tt there (obrin/charz/placement.py: each driver's edge against its net measured at both). A point set aside is a timed point whose input edge still fell outside the tables' slew span; a table says nothing there, so it is not judged.

A cell with any record past its class bound is left out of that corner's Liberty (obrin.library.build.withhold: the part's manifest says why; a cell characterised again is judged again); the cells written are the rest, less any another judge leaves out (the extracted cells' comparison with the shipped tables).

Left out at mos_ss_125C_1.08V: sg13g2_inv_4: past its class bound in the independent check: A fall_transition -11.8 % at sg13g2_buf_2 + 3.62e-15 F drives A (rise, slew 5.978e-11 s), load 8e-15 F; A rise_transition -9.6 % at sg13g2_buf_2 + 3.62e-15 F drives A (fall, slew 5.129e-11 s), load 8e-15 F.

Left out at mos_ss_125C_1.08V: sg13g2_nand2_2: past its class bound in the independent check: A rise_transition -11.0 % at sg13g2_inv_1 + 1.85e-15 F drives A (fall, slew 4.164e-11 s), load 4e-15 F.

Left out at mos_ss_125C_1.08V: sg13g2_inv_1: past its class bound in the independent check: A fall_transition -10.9 % at sg13g2_inv_1 + 1.85e-15 F drives A (rise, slew 3.972e-11 s), load 2e-15 F.

Left out at mos_ff_-40C_1.32V: sg13g2_nor2_1: past its class bound in the independent check: A fall_capacitance -5.1 % at mean of 1 mid points' fall edges.

## mos_ss_125C_1.08V: the records past a bound

| cell | pin | entry | where | Liberty | ngspice | error | |
|---|---|---|---|---|---|---|---|
| sg13g2_nand2_2 | A | rise_transition | sg13g2_inv_1 + 1.85e-15 F drives A (fall, slew 4.164e-11 s), load 4e-15 F | 28.678 ps | 32.211 ps | -11.0 % | -3.532 ps |
| sg13g2_inv_4 | A | fall_transition | sg13g2_buf_2 + 3.62e-15 F drives A (rise, slew 5.978e-11 s), load 8e-15 F | 25.785 ps | 29.228 ps | -11.8 % | -3.443 ps |
| sg13g2_nand2_2 | A | fall_transition | sg13g2_inv_1 + 1.85e-15 F drives A (rise, slew 5.154e-11 s), load 4e-15 F | 41.738 ps | 45.600 ps | -8.5 % | -3.862 ps |
| sg13g2_nand2_2 | A | cell_rise | sg13g2_inv_1 + 1.85e-15 F drives A (fall, slew 4.164e-11 s), load 4e-15 F | 43.575 ps | 47.285 ps | -7.8 % | -3.710 ps |
| sg13g2_a21oi_1 | A1 | cell_rise | sg13g2_inv_1 + 1.85e-15 F drives A1 (fall, slew 3.034e-11 s), load 2e-15 F | 84.691 ps | 91.371 ps | -7.3 % | -6.680 ps |
| sg13g2_inv_1 | A | fall_transition | sg13g2_inv_1 + 1.85e-15 F drives A (rise, slew 3.972e-11 s), load 2e-15 F | 23.706 ps | 26.613 ps | -10.9 % | -2.907 ps |
| sg13g2_inv_4 | A | rise_transition | sg13g2_buf_2 + 3.62e-15 F drives A (fall, slew 5.129e-11 s), load 8e-15 F | 26.947 ps | 29.822 ps | -9.6 % | -2.875 ps |
| sg13g2_inv_1 | A | cell_rise | sg13g2_inv_1 + 1.85e-15 F drives A (fall, slew 3.03e-11 s), load 2e-15 F | 38.024 ps | 40.919 ps | -7.1 % | -2.895 ps |
| sg13g2_inv_1 | A | cell_fall | sg13g2_inv_1 + 1.85e-15 F drives A (rise, slew 3.972e-11 s), load 2e-15 F | 41.158 ps | 44.156 ps | -6.8 % | -2.998 ps |
| sg13g2_mux2_1 | A1 | fall_transition | sg13g2_inv_1 + 1.85e-15 F drives A1 [!A0&S] (fall, slew 2.847e-11 s), load 2e-15 F | 49.127 ps | 52.599 ps | -6.6 % | -3.472 ps |
| sg13g2_mux2_1 | A1 | fall_transition | default arc: sg13g2_inv_1 + 1.85e-15 F drives A1 in each of 2 states, load 2e-15 F, worst state's fall | 49.127 ps | 52.599 ps | -6.6 % | -3.472 ps |
| sg13g2_a21oi_1 | B1 | cell_fall | sg13g2_inv_4 + 1.21e-14 F drives B1 [!A1&A2] (rise, slew 3.041e-11 s), load 2e-15 F | 40.798 ps | 43.048 ps | -5.2 % | -2.250 ps |
| sg13g2_a21oi_1 | B1 | cell_fall | sg13g2_inv_4 + 1.21e-14 F drives B1 [!A1&!A2] (rise, slew 3.041e-11 s), load 2e-15 F | 40.515 ps | 42.704 ps | -5.1 % | -2.189 ps |
| sg13g2_a21oi_1 | B1 | cell_fall | sg13g2_inv_4 + 1.21e-14 F drives B1 [A1&!A2] (rise, slew 3.041e-11 s), load 2e-15 F | 41.057 ps | 43.268 ps | -5.1 % | -2.211 ps |
| sg13g2_a21oi_1 | B1 | cell_fall | default arc: sg13g2_inv_4 + 1.21e-14 F drives B1 in each of 3 states, load 2e-15 F, worst state's fall | 41.061 ps | 43.268 ps | -5.1 % | -2.207 ps |

## mos_ff_-40C_1.32V: the records past a bound

| cell | pin | entry | where | Liberty | ngspice | error | |
|---|---|---|---|---|---|---|---|
| sg13g2_a21oi_1 | A1 | cell_rise | sg13g2_inv_1 + 1.15e-14 F drives A1 (fall, slew 3.395e-11 s), load 2e-15 F | 40.245 ps | 43.037 ps | -6.5 % | -2.792 ps |
| sg13g2_nor2_1 | A | fall_capacitance | mean of 1 mid points' fall edges | 3.032 fF | 3.195 fF | -5.1 % | -0.164 fF |
