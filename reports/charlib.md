# CharLib beside OBRIN's tables on the whole 7 x 7 grid

Made 2026-12-18 09:24 UTC at commit cc93c45 by `obrin peer charlib tests/cases/line4 --grid 7x7 --run-dir runs/reports/charlib`, on 8 cores at load 7.2, 6.6, 4.3 (1, 5, 15 min). Wall time 668 s.
The run folder's compare.md follows whole.

# CharLib beside OBRIN: sg13g2_inv_1, sg13g2_inv_4, sg13g2_buf_2, sg13g2_buf_8, sg13g2_nand2_2, sg13g2_nor2_1, sg13g2_a21oi_1, sg13g2_mux2_1, sg13g2_dlygate4sd3_1

Made 2026-12-18 09:24 UTC at commit cc93c45 by `obrin peer charlib tests/cases/line4 --grid 7x7 --run-dir runs/reports/charlib`, on 8 cores at load 7.2, 6.6, 4.3 (1, 5, 15 min).

Corner mos_tt_res_typ_27C_1.2V (case line4); grid 7 x 7 of OBRIN's own index points per cell. rel = OBRIN / CharLib - 1 at each of CharLib's index points (OBRIN's default arc, bilinear where its index differs: 'interpolated'); CharLib's index_1 is its 0-100 % ramp, read as the 20-80 % slew x 0.6. A report, not a gate. 715 of 2940 points differ by more than 5%.

| cell | pin/table | points | median abs | worst | at (slew, load) | past 5 % | interpolated |
|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | A/cell_rise | 49 | 1.6 % | +9.7 % | 1150 ps, 300 fF | 12 | 0 |
| sg13g2_inv_1 | A/cell_fall | 49 | 3.0 % | +13.8 % | 1150 ps, 300 fF | 22 | 0 |
| sg13g2_inv_1 | A/rise_transition | 49 | 1.8 % | +14.8 % | 2500 ps, 300 fF | 13 | 0 |
| sg13g2_inv_1 | A/fall_transition | 49 | 2.7 % | +22.3 % | 2500 ps, 300 fF | 20 | 0 |
| sg13g2_inv_4 | A/cell_rise | 49 | 1.6 % | +9.7 % | 1150 ps, 1200 fF | 12 | 0 |
| sg13g2_inv_4 | A/cell_fall | 49 | 3.0 % | +13.8 % | 1150 ps, 1200 fF | 22 | 0 |
| sg13g2_inv_4 | A/rise_transition | 49 | 1.9 % | +14.8 % | 2500 ps, 1200 fF | 14 | 0 |
| sg13g2_inv_4 | A/fall_transition | 49 | 2.9 % | +22.3 % | 2500 ps, 1200 fF | 20 | 0 |
| sg13g2_buf_2 | A/cell_rise | 49 | 1.0 % | +8.9 % | 50 ps, 2 fF | 9 | 0 |
| sg13g2_buf_2 | A/cell_fall | 49 | 0.6 % | +5.9 % | 50 ps, 2 fF | 2 | 0 |
| sg13g2_buf_2 | A/rise_transition | 49 | 0.3 % | +10.4 % | 110 ps, 2 fF | 3 | 0 |
| sg13g2_buf_2 | A/fall_transition | 49 | 0.2 % | -7.7 % | 20 ps, 2 fF | 2 | 0 |
| sg13g2_buf_8 | A/cell_rise | 49 | 0.9 % | +9.3 % | 50 ps, 8 fF | 9 | 0 |
| sg13g2_buf_8 | A/cell_fall | 49 | 0.6 % | +6.0 % | 50 ps, 8 fF | 2 | 0 |
| sg13g2_buf_8 | A/rise_transition | 49 | 0.3 % | +10.3 % | 110 ps, 8 fF | 3 | 0 |
| sg13g2_buf_8 | A/fall_transition | 49 | 0.2 % | +6.3 % | 110 ps, 24 fF | 2 | 0 |
| sg13g2_nand2_2 | A/cell_rise | 49 | 1.7 % | +9.7 % | 1150 ps, 600 fF | 12 | 0 |
| sg13g2_nand2_2 | A/cell_fall | 49 | 3.1 % | +10.7 % | 240 ps, 100 fF | 17 | 0 |
| sg13g2_nand2_2 | A/rise_transition | 49 | 1.8 % | +14.8 % | 2500 ps, 600 fF | 14 | 0 |
| sg13g2_nand2_2 | A/fall_transition | 49 | 2.2 % | +17.3 % | 240 ps, 40 fF | 17 | 0 |
| sg13g2_nand2_2 | B/cell_rise | 49 | 1.9 % | +9.7 % | 1150 ps, 600 fF | 15 | 0 |
| sg13g2_nand2_2 | B/cell_fall | 49 | 2.2 % | +7.4 % | 240 ps, 100 fF | 13 | 0 |
| sg13g2_nand2_2 | B/rise_transition | 49 | 1.5 % | +14.8 % | 2500 ps, 600 fF | 17 | 0 |
| sg13g2_nand2_2 | B/fall_transition | 49 | 2.1 % | +11.8 % | 240 ps, 40 fF | 15 | 0 |
| sg13g2_nor2_1 | A/cell_rise | 49 | 0.8 % | +4.6 % | 2500 ps, 300 fF | 0 | 0 |
| sg13g2_nor2_1 | A/cell_fall | 49 | 3.3 % | +13.9 % | 1150 ps, 300 fF | 23 | 0 |
| sg13g2_nor2_1 | A/rise_transition | 49 | 1.4 % | +9.2 % | 110 ps, 3 fF | 13 | 0 |
| sg13g2_nor2_1 | A/fall_transition | 49 | 3.6 % | +22.4 % | 2500 ps, 300 fF | 22 | 0 |
| sg13g2_nor2_1 | B/cell_rise | 49 | 1.4 % | +7.7 % | 2500 ps, 300 fF | 10 | 0 |
| sg13g2_nor2_1 | B/cell_fall | 49 | 3.2 % | +13.8 % | 1150 ps, 300 fF | 22 | 0 |
| sg13g2_nor2_1 | B/rise_transition | 49 | 1.3 % | +9.8 % | 240 ps, 20 fF | 12 | 0 |
| sg13g2_nor2_1 | B/fall_transition | 49 | 3.2 % | +22.3 % | 2500 ps, 300 fF | 22 | 0 |
| sg13g2_a21oi_1 | A1/cell_rise | 49 | 1.3 % | -4.9 % | 240 ps, 1 fF | 0 | 0 |
| sg13g2_a21oi_1 | A1/cell_fall | 49 | 3.7 % | +10.6 % | 240 ps, 50 fF | 19 | 0 |
| sg13g2_a21oi_1 | A1/rise_transition | 49 | 1.3 % | +10.1 % | 110 ps, 1 fF | 14 | 0 |
| sg13g2_a21oi_1 | A1/fall_transition | 49 | 2.2 % | +17.1 % | 520 ps, 50 fF | 19 | 0 |
| sg13g2_a21oi_1 | A2/cell_rise | 49 | 0.9 % | +4.6 % | 2500 ps, 300 fF | 0 | 0 |
| sg13g2_a21oi_1 | A2/cell_fall | 49 | 3.1 % | +7.4 % | 520 ps, 120 fF | 14 | 0 |
| sg13g2_a21oi_1 | A2/rise_transition | 49 | 1.3 % | +9.4 % | 110 ps, 1 fF | 12 | 0 |
| sg13g2_a21oi_1 | A2/fall_transition | 49 | 2.2 % | +11.6 % | 110 ps, 3 fF | 16 | 0 |
| sg13g2_a21oi_1 | B1/cell_rise | 49 | 1.6 % | +7.7 % | 2500 ps, 300 fF | 11 | 0 |
| sg13g2_a21oi_1 | B1/cell_fall | 49 | 3.0 % | +13.9 % | 1150 ps, 300 fF | 22 | 0 |
| sg13g2_a21oi_1 | B1/rise_transition | 49 | 1.0 % | +9.7 % | 110 ps, 3 fF | 12 | 0 |
| sg13g2_a21oi_1 | B1/fall_transition | 49 | 4.1 % | +22.8 % | 50 ps, 3 fF | 23 | 0 |
| sg13g2_mux2_1 | A0/cell_rise | 49 | 0.9 % | +7.6 % | 50 ps, 1 fF | 7 | 0 |
| sg13g2_mux2_1 | A0/cell_fall | 49 | 1.3 % | +11.3 % | 110 ps, 1 fF | 11 | 0 |
| sg13g2_mux2_1 | A0/rise_transition | 49 | 4.0 % | +34.8 % | 240 ps, 1 fF | 23 | 0 |
| sg13g2_mux2_1 | A0/fall_transition | 49 | 0.3 % | -7.9 % | 2500 ps, 1 fF | 8 | 0 |
| sg13g2_mux2_1 | A1/cell_rise | 49 | 0.9 % | +7.7 % | 50 ps, 1 fF | 7 | 0 |
| sg13g2_mux2_1 | A1/cell_fall | 49 | 1.3 % | +11.4 % | 110 ps, 1 fF | 11 | 0 |
| sg13g2_mux2_1 | A1/rise_transition | 49 | 4.0 % | +34.6 % | 240 ps, 1 fF | 23 | 0 |
| sg13g2_mux2_1 | A1/fall_transition | 49 | 0.3 % | -7.9 % | 2500 ps, 1 fF | 8 | 0 |
| sg13g2_mux2_1 | S/cell_rise | 49 | 0.6 % | +15.6 % | 2500 ps, 20 fF | 8 | 0 |
| sg13g2_mux2_1 | S/cell_fall | 49 | 0.8 % | +5.6 % | 2500 ps, 50 fF | 2 | 0 |
| sg13g2_mux2_1 | S/rise_transition | 49 | 1.2 % | +142.9 % | 2500 ps, 1 fF | 17 | 0 |
| sg13g2_mux2_1 | S/fall_transition | 49 | 1.2 % | +132.3 % | 2500 ps, 1 fF | 17 | 0 |
| sg13g2_dlygate4sd3_1 | A/cell_rise | 49 | 0.8 % | +2.7 % | 110 ps, 1 fF | 0 | 0 |
| sg13g2_dlygate4sd3_1 | A/cell_fall | 49 | 1.1 % | +3.3 % | 240 ps, 1 fF | 0 | 0 |
| sg13g2_dlygate4sd3_1 | A/rise_transition | 49 | 0.2 % | -3.4 % | 50 ps, 1 fF | 0 | 0 |
| sg13g2_dlygate4sd3_1 | A/fall_transition | 49 | 0.2 % | -2.3 % | 50 ps, 1 fF | 0 | 0 |

## Input capacitance

CharLib measures one capacitance per pin (an AC sweep) and writes rise_capacitance and fall_capacitance as 0, which an STA tool would read as no load.

| cell | pin | CharLib (fF) | OBRIN (fF) | OBRIN rise / fall (fF) | OBRIN / CharLib - 1 |
|---|---|---|---|---|---|
| sg13g2_inv_1 | A | 2.757 | 2.766 | 2.812 / 2.719 | +0.3 % |
| sg13g2_inv_4 | A | 9.468 | 9.512 | 9.709 / 9.315 | +0.5 % |
| sg13g2_buf_2 | A | 2.383 | 2.448 | 2.489 / 2.407 | +2.7 % |
| sg13g2_buf_8 | A | 7.064 | 7.305 | 7.447 / 7.163 | +3.4 % |
| sg13g2_nand2_2 | A | 4.72 | 4.921 | 5.008 / 4.835 | +4.3 % |
| sg13g2_nand2_2 | B | 4.837 | 5.027 | 5.229 / 4.826 | +3.9 % |
| sg13g2_nor2_1 | A | 2.754 | 2.786 | 2.798 / 2.775 | +1.2 % |
| sg13g2_nor2_1 | B | 2.752 | 2.717 | 2.786 / 2.647 | -1.3 % |
| sg13g2_a21oi_1 | A1 | 2.618 | 2.768 | 2.771 / 2.765 | +5.7 % |
| sg13g2_a21oi_1 | A2 | 2.677 | 2.831 | 2.893 / 2.77 | +5.8 % |
| sg13g2_a21oi_1 | B1 | 2.754 | 2.724 | 2.79 / 2.657 | -1.1 % |
| sg13g2_mux2_1 | A0 | 2.354 | 2.542 | 2.573 / 2.512 | +8.0 % |
| sg13g2_mux2_1 | A1 | 2.098 | 2.542 | 2.573 / 2.512 | +21.2 % |
| sg13g2_mux2_1 | S | 4.482 | 4.682 | 4.739 / 4.624 | +4.5 % |
| sg13g2_dlygate4sd3_1 | A | 1.176 | 1.264 | 1.244 / 1.283 | +7.5 % |

CharLib writes no leakage: none is compared.

## Where they differ by more than 5 %: a real driver

715 points went to the referee (obrin/peer/referee.py: the project's independent check, a real sg13g2 cell driving the pin at the point's slew and load; both tables read at the slew the pin got). Of the 662 judged, the real driver agreed better with OBRIN at 596 and with CharLib at 66.
- 557 points: CharLib's ideal ramp: it agrees with the cell under an ideal ramp, not under a real driver
- 46 points: a pin of several states: CharLib's worst test vector against OBRIN's worst state
- 44 points not refereed: non_unate arc (no one input edge)
- 2 points not judged: the pin's slew came to 67.11 ps against the point's 50 ps in 6 runs
- 2 points not judged: the pin's slew came to 52.45 ps against the point's 50 ps in 6 runs
- 2 points not judged: ngspice run check5161_sg13g2_mux2_1_A0 failed (its deck and log are under referee/sg13g2_mux2_1/)
- 2 points not judged: ngspice run check5921_sg13g2_mux2_1_A1 failed (its deck and log are under referee/sg13g2_mux2_1/)
- 1 points not judged: the pin's slew came to 52.9 ps against the point's 50 ps in 6 runs

## Seconds

| step | s |
|---|---|
| charlib | 348.62 |
| referee | 315.14 |
| total | 664.08 |
