# OBRIN size: line16

**Met at every point**: worst max |DNL| 0.493 LSB < 0.5 LSB over 45 points (the answer), at mos_fs_1.32V_-40C (fall, bin t1_2-t1_3); the case's own ladder 8.310 LSB.

Chosen: w 0.6/0.8/0.6/0.5 um, 3 dummies, first buf_8; written as `case.toml` (run it with `obrin line` or `obrin sweep`).

Mismatch, the answer over 30 samples at its worst points: mos_ff_1.32V_-40C yield 0 % [0.0, 11.4] (Wilson 95 %), 95th percentile of max |DNL| 0.718 LSB; mos_fs_1.32V_-40C yield 0 % [0.0, 11.4] (Wilson 95 %), 95th percentile of max |DNL| 0.726 LSB; mos_fs_1.32V_27C yield 0 % [0.0, 11.4] (Wilson 95 %), 95th percentile of max |DNL| 0.668 LSB.

**Checked by ngspice: pass** at mos_ss_1.08V_125C, mos_ff_1.32V_-40C, mos_fs_1.32V_-40C, mos_fs_1.32V_27C (`check/`, every line gate: node and gap 5 % or 2 ps, DNL and INL within 0.1 LSB), and the Monte Carlo at mos_tt_1.2V_27C, mos_fs_1.32V_-40C (`mc/`, its samples checked by the rule).

## Trade-off

| sizing | widths (um) | dummies | first cell | worst max abs DNL rise / fall (LSB) | LSB rise / fall (ps) | ladder tap to tap (ohm) | VDD charge rise / fall (fC) |
|---|---|---|---|---|---|---|---|
| the case's own ladder | 0.5/0.5/0.5/0.5 | 0 | sg13g2_buf_2 | 8.310 / 1.865 | 29.81 / 23.13 | 1577 | 894.3 / 1080.2 |
| between (1 of 2) | 0.5/0.6/0.5/0.5 | 3 | sg13g2_buf_8 | 0.714 / 0.524 | 29.58 / 23.56 | 1512 | 1246.3 / 1525.1 |
| between (2 of 2) | 0.6/0.7/0.6/0.5 | 3 | sg13g2_buf_8 | 0.623 / 0.445 | 30.59 / 23.89 | 1335 | 1344.4 / 1584.9 |
| chosen | 0.6/0.8/0.6/0.5 | 3 | sg13g2_buf_8 | 0.485 / 0.493 | 30.81 / 23.96 | 1300 | 1367.1 / 1598.6 |

LSB, VDD charge and R at mos_tt_1.2V_27C (the answer's; the charge: every cell of the line from the input's edge until it settles, as `obrin line` reports it).

## Finalists (the mismatch margin)

| sizing | worst max abs DNL (LSB) | least yield at its worst points |
|---|---|---|
| w 0.6/0.8/0.6/0.5 um, 3 dummies, first buf_8 | 0.493 | 0 % |
| w 0.6/0.8/0.6/0.6 um, 3 dummies, first buf_8 | 0.524 | 0 % |
| w 0.6/0.8/0.6/0.6 um, 2 dummies, first buf_8 | 0.525 | 0 % |

## The search

129 sizings tried, 6975 answers (6.1 answers a second in the pool) in 1152 s; libraries 1126 s, the Monte Carlo margin 216 s, the ngspice check 779 s. ngspice for the same 6975 answers would take about 286.0 h in the same pool, scaled from the check's 4 runs (147.6 s a run).

Every trial is in `search.csv`; the figures of every point in `size.json`.

Made 2026-12-21 03:52 UTC at commit ea6f707 by `obrin size tests/cases/line16 --run-dir runs/reports/size_line16`, on 8 cores at load 20.2, 19.2, 18.9 (1, 5, 15 min).
