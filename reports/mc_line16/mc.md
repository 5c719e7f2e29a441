# OBRIN Monte Carlo: line16

Corner mos_tt_res_typ_27C_1.2V; 100 samples, seed 1 (each sample's own seed in mc.json); each sample's whole line in one ngspice deck at a 5 ps step with OBRIN's draws of the kit's mismatch written in (every transistor's w, l, delvto, factuo; every rppd's nsmm_rsh, nsmm_w, nsmm_l, drawn about the kit's own mean, one sigma high for the rppd); OBRIN's answer fed the same draws. Library: runs/lib/sg13g2_mos_tt_res_typ_27C_1.2V.

## The user's question over the samples

| edge | yield (max abs DNL < 0.5 LSB), answer | ngspice | max abs DNL median / p95 / worst, answer | ngspice | LSB mean (sigma), ps |
|---|---|---|---|---|---|
| rise | 0% | 0% | 1.757 / 2.350 / 2.553 | 1.761 / 2.329 / 2.557 | 29.666 (0.397) |
| fall | 0% | 0% | 0.977 / 1.127 / 1.181 | 0.974 / 1.118 / 1.165 | 23.052 (0.145) |

## Against ngspice, sample for sample

- Monte Carlo sigma of every tap spacing: pass; worst t6-t7 fall: 1.987 ps vs 2.079 ps (error -0.09158 ps, tolerance 0.3 ps)
- Monte Carlo arrival and gap of every node of every sample: pass; worst sample 32 (seed 1034661811) gap t1-t1_1 rise: 75.07 ps vs 73.12 ps (error +1.949 ps, tolerance 3.656 ps)

| edge | interval | sigma ngspice (ps) | sigma answer (ps) | error (ps) | tolerance (ps) | worst sample error (ps) |
|---|---|---|---|---|---|---|
| rise | t1-t2 | 14.050 | 13.880 | -0.170 | 1.405 | 2.595 |
| rise | t2-t3 | 5.565 | 5.605 | +0.040 | 0.556 | 0.979 |
| rise | t3-t4 | 4.892 | 4.911 | +0.019 | 0.489 | 1.218 |
| rise | t4-t5 | 5.526 | 5.540 | +0.014 | 0.553 | 1.291 |
| rise | t5-t6 | 5.432 | 5.424 | -0.007 | 0.543 | 0.959 |
| rise | t6-t7 | 5.284 | 5.285 | +0.001 | 0.528 | 1.267 |
| rise | t7-t8 | 4.653 | 4.643 | -0.010 | 0.465 | 1.318 |
| rise | t8-t9 | 4.235 | 4.228 | -0.007 | 0.423 | 1.208 |
| rise | t9-t10 | 5.437 | 5.422 | -0.015 | 0.544 | 1.121 |
| rise | t10-t11 | 5.687 | 5.723 | +0.036 | 0.569 | 1.234 |
| rise | t11-t12 | 5.396 | 5.326 | -0.070 | 0.540 | 1.293 |
| rise | t12-t13 | 5.549 | 5.488 | -0.060 | 0.555 | 1.240 |
| rise | t13-t14 | 4.894 | 4.898 | +0.004 | 0.489 | 1.384 |
| rise | t14-t15 | 5.114 | 5.062 | -0.052 | 0.511 | 1.265 |
| rise | t15-t16 | 3.099 | 3.108 | +0.009 | 0.310 | 0.811 |
| fall | t1-t2 | 3.355 | 3.270 | -0.085 | 0.335 | 1.502 |
| fall | t2-t3 | 2.275 | 2.210 | -0.065 | 0.300 | 1.095 |
| fall | t3-t4 | 2.082 | 2.057 | -0.025 | 0.300 | 1.262 |
| fall | t4-t5 | 2.000 | 1.932 | -0.068 | 0.300 | 1.030 |
| fall | t5-t6 | 2.178 | 2.179 | +0.001 | 0.300 | 1.003 |
| fall | t6-t7 | 2.079 | 1.987 | -0.092 | 0.300 | 0.917 |
| fall | t7-t8 | 2.110 | 2.111 | +0.001 | 0.300 | 0.994 |
| fall | t8-t9 | 2.192 | 2.150 | -0.043 | 0.300 | 0.902 |
| fall | t9-t10 | 1.812 | 1.852 | +0.041 | 0.300 | 1.068 |
| fall | t10-t11 | 2.051 | 2.087 | +0.036 | 0.300 | 0.973 |
| fall | t11-t12 | 2.012 | 1.971 | -0.041 | 0.300 | 1.206 |
| fall | t12-t13 | 2.029 | 2.023 | -0.007 | 0.300 | 0.852 |
| fall | t13-t14 | 2.341 | 2.300 | -0.041 | 0.300 | 1.233 |
| fall | t14-t15 | 1.970 | 1.937 | -0.032 | 0.300 | 1.018 |
| fall | t15-t16 | 1.240 | 1.292 | +0.052 | 0.300 | 0.617 |

Every gap, rise: the sigma missed most is t1-t1_1's, 9.856 against 10.064 ps (-2.1%); the largest error of one gap in one sample 1.949 ps.

Every gap, fall: the sigma missed most is t1_2-t1_3's, 1.758 against 1.824 ps (-3.6%); the largest error of one gap in one sample 0.725 ps.

## Time

Answers 5.94 s (59.4 ms a sample); the ngspice samples 89.8 s in the pool; the library, the line and the draws 13.4 s (`obrin bench --mc` times both on one core each).

## Files

| file | what |
|---|---|
| mc.json | every sample's seed and arrivals (ngspice's and the answer's), the summary, the gates |
| samples.csv | per sample and edge: LSB, max abs DNL and its bin, INL, both sides |
| spacings.csv | per edge and interval: mean and sigma of both, the error, the tolerance |
| sigma_per_gap.png | sigma of every gap, ngspice and the answer |
| max_dnl_hist.png | max abs DNL over the samples, both, with the goal |
| spice/ | each sample's deck and log (its waves are not kept) |

Made 2026-12-18 07:44 UTC at commit 194de66 by `obrin mc tests/cases/line16 --run-dir runs/reports/mc_line16`, on 4 cores at load 6.6, 5.5, 4.0 (1, 5, 15 min).
