# line16: max |DNL| < 0.5 LSB over 45 points

**Verdict: the user's goal (max |DNL| < 0.5 LSB, both edges) is met at 0 of 45 points.**
Worst: 8.310 LSB at mos_ss_1.08V_-40C (rise, bin t1-t1_1).

Case tests/cases/line16/case.toml; every point answered from its own corner library (the line's cells; wires typical, rppd at the point's cornerRES section and temperature).

| point | res | extrap. | LSB rise / fall (ps) | max abs DNL rise / fall (LSB) | worst bin | max abs INL end-point / best-fit (LSB) | DNL ok | checked |
|---|---|---|---|---|---|---|---|---|
| mos_tt_1.08V_-40C | res_typ |  | 47.12 / 33.02 | 3.310 / 1.287 | t1-t1_1 (rise) | 4.847 / 4.837 | NO | - |
| mos_tt_1.08V_27C | res_typ |  | 43.63 / 31.48 | 3.556 / 1.237 | t1-t1_1 (rise) | 4.791 / 4.812 | NO | - |
| mos_tt_1.08V_125C | res_typ |  | 38.53 / 30.03 | 3.047 / 1.351 | t1-t1_1 (rise) | 4.181 / 4.082 | NO | - |
| mos_tt_1.2V_-40C | res_typ |  | 30.42 / 23.11 | 1.418 / 0.954 | t1-t1_1 (rise) | 2.850 / 2.531 | NO | - |
| mos_tt_1.2V_27C | res_typ |  | 29.81 / 23.13 | 1.940 / 1.006 | t1-t1_1 (rise) | 3.083 / 2.769 | NO | pass |
| mos_tt_1.2V_125C | res_typ |  | 28.78 / 23.36 | 1.996 / 1.221 | t1-t1_1 (rise) | 3.048 / 2.724 | NO | - |
| mos_tt_1.32V_-40C | res_typ |  | 22.37 / 17.89 | 1.319 / 0.871 | t1_1-t1_2 (rise) | 2.168 / 1.683 | NO | - |
| mos_tt_1.32V_27C | res_typ |  | 22.67 / 18.41 | 1.214 / 0.942 | t1-t1_1 (rise) | 2.388 / 1.921 | NO | - |
| mos_tt_1.32V_125C | res_typ |  | 23.08 / 19.25 | 1.441 / 1.142 | t1-t1_1 (rise) | 2.484 / 2.042 | NO | - |
| mos_ss_1.08V_-40C | res_wcs |  | 79.67 / 46.58 | 8.310 / 1.865 | t1-t1_1 (rise) | 10.149 / 11.518 | NO | - |
| mos_ss_1.08V_27C | res_wcs |  | 68.89 / 43.89 | 5.760 / 1.638 | t1-t1_1 (rise) | 7.453 / 8.049 | NO | pass |
| mos_ss_1.08V_125C | res_wcs |  | 56.70 / 40.77 | 4.774 / 1.491 | t1-t1_1 (rise) | 6.087 / 6.378 | NO | pass |
| mos_ss_1.2V_-40C | res_wcs |  | 42.55 / 29.60 | 3.071 / 1.088 | t1-t1_1 (rise) | 4.444 / 4.357 | NO | - |
| mos_ss_1.2V_27C | res_wcs |  | 41.85 / 29.77 | 3.572 / 1.120 | t1-t1_1 (rise) | 4.672 / 4.639 | NO | - |
| mos_ss_1.2V_125C | res_wcs |  | 39.09 / 29.84 | 3.295 / 1.317 | t1-t1_1 (rise) | 4.271 / 4.166 | NO | - |
| mos_ss_1.32V_-40C | res_wcs |  | 28.85 / 21.83 | 1.376 / 0.869 | t1-t1_1 (rise) | 2.731 / 2.362 | NO | - |
| mos_ss_1.32V_27C | res_wcs |  | 29.55 / 22.69 | 2.016 / 0.943 | t1-t1_1 (rise) | 3.046 / 2.706 | NO | - |
| mos_ss_1.32V_125C | res_wcs |  | 29.71 / 23.71 | 2.222 / 1.179 | t1-t1_1 (rise) | 3.124 / 2.797 | NO | - |
| mos_ff_1.08V_-40C | res_bcs |  | 30.52 / 24.63 | 1.329 / 1.149 | t1_1-t1_2 (rise) | 2.693 / 2.373 | NO | - |
| mos_ff_1.08V_27C | res_bcs |  | 28.95 / 23.93 | 1.414 / 1.195 | t1-t1_1 (rise) | 2.786 / 2.480 | NO | - |
| mos_ff_1.08V_125C | res_bcs |  | 27.14 / 23.46 | 1.313 / 1.301 | t1-t1_1 (rise) | 2.653 / 2.323 | NO | - |
| mos_ff_1.2V_-40C | res_bcs |  | 21.77 / 18.37 | 1.417 / 1.031 | t1_1-t1_2 (rise) | 1.983 / 1.517 | NO | - |
| mos_ff_1.2V_27C | res_bcs |  | 21.53 / 18.51 | 1.260 / 1.109 | t1_1-t1_2 (rise) | 2.137 / 1.672 | NO | - |
| mos_ff_1.2V_125C | res_bcs |  | 21.46 / 18.98 | 1.178 / 1.245 | t1_1-t1_2 (fall) | 2.162 / 1.710 | NO | - |
| mos_ff_1.32V_-40C | res_bcs |  | 16.92 / 14.73 | 1.370 / 1.024 | t1_1-t1_2 (rise) | 1.908 / 1.348 | NO | pass |
| mos_ff_1.32V_27C | res_bcs |  | 17.20 / 15.19 | 1.264 / 1.093 | t1_1-t1_2 (rise) | 1.984 / 1.402 | NO | - |
| mos_ff_1.32V_125C | res_bcs |  | 17.86 / 16.04 | 1.180 / 1.199 | t1_1-t1_2 (fall) | 2.040 / 1.468 | NO | pass |
| mos_sf_1.08V_-40C | res_typ |  | 45.26 / 32.82 | 1.653 / 1.378 | t1_1-t1_2 (rise) | 3.514 / 3.265 | NO | - |
| mos_sf_1.08V_27C | res_typ |  | 42.20 / 31.16 | 1.594 / 1.318 | t1-t1_1 (rise) | 3.580 / 3.355 | NO | - |
| mos_sf_1.08V_125C | res_typ |  | 37.80 / 29.55 | 1.461 / 1.410 | t1_1-t1_2 (rise) | 3.244 / 2.992 | NO | pass |
| mos_sf_1.2V_-40C | res_typ |  | 29.73 / 22.75 | 1.604 / 1.225 | t1_1-t1_2 (rise) | 2.229 / 1.830 | NO | - |
| mos_sf_1.2V_27C | res_typ |  | 29.21 / 22.74 | 1.478 / 1.256 | t1_1-t1_2 (rise) | 2.376 / 2.030 | NO | - |
| mos_sf_1.2V_125C | res_typ |  | 28.40 / 22.92 | 1.414 / 1.206 | t1_1-t1_2 (rise) | 2.395 / 2.051 | NO | - |
| mos_sf_1.32V_-40C | res_typ |  | 22.00 / 17.56 | 1.491 / 1.101 | t1_1-t1_2 (rise) | 1.872 / 1.420 | NO | - |
| mos_sf_1.32V_27C | res_typ |  | 22.34 / 18.07 | 1.435 / 1.160 | t1_1-t1_2 (rise) | 1.973 / 1.472 | NO | - |
| mos_sf_1.32V_125C | res_typ |  | 22.85 / 18.88 | 1.367 / 1.199 | t1_1-t1_2 (rise) | 2.053 / 1.571 | NO | pass |
| mos_fs_1.08V_-40C | res_typ |  | 47.59 / 33.56 | 4.548 / 0.841 | t1-t1_1 (rise) | 5.632 / 5.800 | NO | - |
| mos_fs_1.08V_27C | res_typ |  | 43.14 / 32.32 | 3.507 / 0.825 | t1-t1_1 (rise) | 4.486 / 4.412 | NO | pass |
| mos_fs_1.08V_125C | res_typ |  | 38.07 / 31.05 | 3.195 / 1.122 | t1-t1_1 (rise) | 3.971 / 3.804 | NO | - |
| mos_fs_1.2V_-40C | res_typ |  | 30.40 / 23.60 | 2.484 / 0.657 | t1-t1_1 (rise) | 3.426 / 3.141 | NO | - |
| mos_fs_1.2V_27C | res_typ |  | 29.85 / 23.78 | 2.878 / 0.708 | t1-t1_1 (rise) | 3.600 / 3.325 | NO | - |
| mos_fs_1.2V_125C | res_typ |  | 28.74 / 24.13 | 2.796 / 1.005 | t1-t1_1 (rise) | 3.410 / 3.115 | NO | - |
| mos_fs_1.32V_-40C | res_typ |  | 22.22 / 18.27 | 1.484 / 0.655 | t1-t1_1 (rise) | 2.494 / 2.021 | NO | - |
| mos_fs_1.32V_27C | res_typ |  | 22.59 / 18.91 | 2.000 / 0.719 | t1-t1_1 (rise) | 2.709 / 2.269 | NO | - |
| mos_fs_1.32V_125C | res_typ |  | 23.01 / 19.86 | 2.170 / 0.975 | t1-t1_1 (rise) | 2.762 / 2.351 | NO | - |

## Where the DNL lies

The end segments (the bins between the first two taps and between the last two) apart from the interior ones, per point and edge (sweep.csv, sweep.json; report.md of `obrin line` gives the measured reason at its corner):

| point | edge | ends: max abs DNL (LSB) | at | interior: max abs DNL (LSB) | at |
|---|---|---|---|---|---|
| mos_tt_1.08V_-40C | rise | 3.310 | t1-t1_1 | 0.539 | t2_1-t2_2 |
| mos_tt_1.08V_-40C | fall | 1.287 | t1_1-t1_2 | 0.289 | t14-t14_1 |
| mos_tt_1.08V_27C | rise | 3.556 | t1-t1_1 | 0.548 | t2_1-t2_2 |
| mos_tt_1.08V_27C | fall | 1.237 | t1_1-t1_2 | 0.286 | t2_1-t2_2 |
| mos_tt_1.08V_125C | rise | 3.047 | t1-t1_1 | 0.564 | t2_1-t2_2 |
| mos_tt_1.08V_125C | fall | 1.351 | t1_1-t1_2 | 0.401 | t2_1-t2_2 |
| mos_tt_1.2V_-40C | rise | 1.418 | t1-t1_1 | 0.723 | t2_1-t2_2 |
| mos_tt_1.2V_-40C | fall | 0.954 | t1_1-t1_2 | 0.404 | t2_1-t2_2 |
| mos_tt_1.2V_27C | rise | 1.940 | t1-t1_1 | 0.712 | t2_1-t2_2 |
| mos_tt_1.2V_27C | fall | 1.006 | t1_1-t1_2 | 0.412 | t2_1-t2_2 |
| mos_tt_1.2V_125C | rise | 1.996 | t1-t1_1 | 0.683 | t2_1-t2_2 |
| mos_tt_1.2V_125C | fall | 1.221 | t1_1-t1_2 | 0.518 | t2_1-t2_2 |
| mos_tt_1.32V_-40C | rise | 1.319 | t1_1-t1_2 | 0.866 | t2_1-t2_2 |
| mos_tt_1.32V_-40C | fall | 0.871 | t1_1-t1_2 | 0.528 | t2_1-t2_2 |
| mos_tt_1.32V_27C | rise | 1.214 | t1-t1_1 | 0.821 | t2_1-t2_2 |
| mos_tt_1.32V_27C | fall | 0.942 | t1_1-t1_2 | 0.537 | t2_1-t2_2 |
| mos_tt_1.32V_125C | rise | 1.441 | t1-t1_1 | 0.758 | t2_1-t2_2 |
| mos_tt_1.32V_125C | fall | 1.142 | t1_1-t1_2 | 0.620 | t2_1-t2_2 |
| mos_ss_1.08V_-40C | rise | 8.310 | t1-t1_1 | 0.423 | t2_1-t2_2 |
| mos_ss_1.08V_-40C | fall | 1.865 | t1_1-t1_2 | 0.303 | t14-t14_1 |
| mos_ss_1.08V_27C | rise | 5.760 | t1-t1_1 | 0.468 | t2_1-t2_2 |
| mos_ss_1.08V_27C | fall | 1.638 | t1_1-t1_2 | 0.279 | t14-t14_1 |
| mos_ss_1.08V_125C | rise | 4.774 | t1-t1_1 | 0.463 | t2_1-t2_2 |
| mos_ss_1.08V_125C | fall | 1.491 | t1_1-t1_2 | 0.254 | t14-t14_1 |
| mos_ss_1.2V_-40C | rise | 3.071 | t1-t1_1 | 0.637 | t2_1-t2_2 |
| mos_ss_1.2V_-40C | fall | 1.088 | t1_1-t1_2 | 0.298 | t14-t14_1 |
| mos_ss_1.2V_27C | rise | 3.572 | t1-t1_1 | 0.610 | t2_1-t2_2 |
| mos_ss_1.2V_27C | fall | 1.120 | t1_1-t1_2 | 0.288 | t7_2-t7_3 |
| mos_ss_1.2V_125C | rise | 3.295 | t1-t1_1 | 0.592 | t2_1-t2_2 |
| mos_ss_1.2V_125C | fall | 1.317 | t1_1-t1_2 | 0.369 | t2_1-t2_2 |
| mos_ss_1.32V_-40C | rise | 1.376 | t1-t1_1 | 0.793 | t2_1-t2_2 |
| mos_ss_1.32V_-40C | fall | 0.869 | t1_1-t1_2 | 0.406 | t2_1-t2_2 |
| mos_ss_1.32V_27C | rise | 2.016 | t1-t1_1 | 0.751 | t2_1-t2_2 |
| mos_ss_1.32V_27C | fall | 0.943 | t1_1-t1_2 | 0.400 | t2_1-t2_2 |
| mos_ss_1.32V_125C | rise | 2.222 | t1-t1_1 | 0.697 | t2_1-t2_2 |
| mos_ss_1.32V_125C | fall | 1.179 | t1_1-t1_2 | 0.482 | t2_1-t2_2 |
| mos_ff_1.08V_-40C | rise | 1.329 | t1_1-t1_2 | 0.647 | t2_1-t2_2 |
| mos_ff_1.08V_-40C | fall | 1.149 | t1_1-t1_2 | 0.437 | t2_1-t2_2 |
| mos_ff_1.08V_27C | rise | 1.414 | t1-t1_1 | 0.668 | t2_1-t2_2 |
| mos_ff_1.08V_27C | fall | 1.195 | t1_1-t1_2 | 0.468 | t2_1-t2_2 |
| mos_ff_1.08V_125C | rise | 1.313 | t1-t1_1 | 0.661 | t2_1-t2_2 |
| mos_ff_1.08V_125C | fall | 1.301 | t1_1-t1_2 | 0.585 | t2_1-t2_2 |
| mos_ff_1.2V_-40C | rise | 1.417 | t1_1-t1_2 | 0.818 | t2_1-t2_2 |
| mos_ff_1.2V_-40C | fall | 1.031 | t1_1-t1_2 | 0.587 | t2_1-t2_2 |
| mos_ff_1.2V_27C | rise | 1.260 | t1_1-t1_2 | 0.804 | t2_1-t2_2 |
| mos_ff_1.2V_27C | fall | 1.109 | t1_1-t1_2 | 0.614 | t2_1-t2_2 |
| mos_ff_1.2V_125C | rise | 1.178 | t1_1-t1_2 | 0.758 | t2_1-t2_2 |
| mos_ff_1.2V_125C | fall | 1.245 | t1_1-t1_2 | 0.694 | t2_1-t2_2 |
| mos_ff_1.32V_-40C | rise | 1.370 | t1_1-t1_2 | 0.934 | t2_1-t2_2 |
| mos_ff_1.32V_-40C | fall | 1.024 | t1_1-t1_2 | 0.729 | t2_1-t2_2 |
| mos_ff_1.32V_27C | rise | 1.264 | t1_1-t1_2 | 0.890 | t2_1-t2_2 |
| mos_ff_1.32V_27C | fall | 1.093 | t1_1-t1_2 | 0.742 | t2_1-t2_2 |
| mos_ff_1.32V_125C | rise | 1.180 | t1_1-t1_2 | 0.821 | t2_1-t2_2 |
| mos_ff_1.32V_125C | fall | 1.199 | t1_1-t1_2 | 0.777 | t2_1-t2_2 |
| mos_sf_1.08V_-40C | rise | 1.653 | t1_1-t1_2 | 0.464 | t2_1-t2_2 |
| mos_sf_1.08V_-40C | fall | 1.378 | t1_1-t1_2 | 0.422 | t2_1-t2_2 |
| mos_sf_1.08V_27C | rise | 1.594 | t1-t1_1 | 0.499 | t2_1-t2_2 |
| mos_sf_1.08V_27C | fall | 1.318 | t1_1-t1_2 | 0.428 | t2_1-t2_2 |
| mos_sf_1.08V_125C | rise | 1.461 | t1_1-t1_2 | 0.519 | t2_1-t2_2 |
| mos_sf_1.08V_125C | fall | 1.410 | t1-t1_1 | 0.518 | t2_1-t2_2 |
| mos_sf_1.2V_-40C | rise | 1.604 | t1_1-t1_2 | 0.664 | t2_1-t2_2 |
| mos_sf_1.2V_-40C | fall | 1.225 | t1_1-t1_2 | 0.542 | t2_1-t2_2 |
| mos_sf_1.2V_27C | rise | 1.478 | t1_1-t1_2 | 0.683 | t2_1-t2_2 |
| mos_sf_1.2V_27C | fall | 1.256 | t1_1-t1_2 | 0.552 | t2_1-t2_2 |
| mos_sf_1.2V_125C | rise | 1.414 | t1_1-t1_2 | 0.672 | t2_1-t2_2 |
| mos_sf_1.2V_125C | fall | 1.206 | t1_1-t1_2 | 0.624 | t2_1-t2_2 |
| mos_sf_1.32V_-40C | rise | 1.491 | t1_1-t1_2 | 0.833 | t2_1-t2_2 |
| mos_sf_1.32V_-40C | fall | 1.101 | t1_1-t1_2 | 0.661 | t2_1-t2_2 |
| mos_sf_1.32V_27C | rise | 1.435 | t1_1-t1_2 | 0.825 | t2_1-t2_2 |
| mos_sf_1.32V_27C | fall | 1.160 | t1_1-t1_2 | 0.667 | t2_1-t2_2 |
| mos_sf_1.32V_125C | rise | 1.367 | t1_1-t1_2 | 0.780 | t2_1-t2_2 |
| mos_sf_1.32V_125C | fall | 1.199 | t1_1-t1_2 | 0.708 | t2_1-t2_2 |
| mos_fs_1.08V_-40C | rise | 4.548 | t1-t1_1 | 0.530 | t2_1-t2_2 |
| mos_fs_1.08V_-40C | fall | 0.841 | t1_1-t1_2 | 0.273 | t14-t14_1 |
| mos_fs_1.08V_27C | rise | 3.507 | t1-t1_1 | 0.520 | t2_1-t2_2 |
| mos_fs_1.08V_27C | fall | 0.825 | t1_1-t1_2 | 0.313 | t2_2-t2_3 |
| mos_fs_1.08V_125C | rise | 3.195 | t1-t1_1 | 0.521 | t2_1-t2_2 |
| mos_fs_1.08V_125C | fall | 1.122 | t1_1-t1_2 | 0.307 | t9_2-t9_3 |
| mos_fs_1.2V_-40C | rise | 2.484 | t1-t1_1 | 0.712 | t2_1-t2_2 |
| mos_fs_1.2V_-40C | fall | 0.657 | t1_1-t1_2 | 0.378 | t9_2-t9_3 |
| mos_fs_1.2V_27C | rise | 2.878 | t1-t1_1 | 0.644 | t2_1-t2_2 |
| mos_fs_1.2V_27C | fall | 0.708 | t1_1-t1_2 | 0.381 | t9_2-t9_3 |
| mos_fs_1.2V_125C | rise | 2.796 | t1-t1_1 | 0.599 | t9_1-t9_2 |
| mos_fs_1.2V_125C | fall | 1.005 | t1_1-t1_2 | 0.399 | t2_1-t2_2 |
| mos_fs_1.32V_-40C | rise | 1.484 | t1-t1_1 | 0.836 | t2_1-t2_2 |
| mos_fs_1.32V_-40C | fall | 0.655 | t1_1-t1_2 | 0.425 | t14_3-t15 |
| mos_fs_1.32V_27C | rise | 2.000 | t1-t1_1 | 0.749 | t6_1-t6_2 |
| mos_fs_1.32V_27C | fall | 0.719 | t1_1-t1_2 | 0.431 | t14_3-t15 |
| mos_fs_1.32V_125C | rise | 2.170 | t1-t1_1 | 0.674 | t9_1-t9_2 |
| mos_fs_1.32V_125C | fall | 0.975 | t1_1-t1_2 | 0.518 | t2_1-t2_2 |

## Against ngspice (--check 6, seed 1)

Checked: mos_tt_1.2V_27C, mos_ss_1.08V_27C, mos_ss_1.08V_125C, mos_ff_1.32V_-40C, mos_ff_1.32V_125C, mos_sf_1.08V_125C, mos_sf_1.32V_125C, mos_fs_1.08V_27C: every node and gap within the line's limits, DNL and INL within 0.1 LSB (spec.toml [limits]); all pass. The answer's worst node error (any node, either edge): mos_tt_1.2V_27C 0.32 ps, mos_ss_1.08V_27C 10.73 ps, mos_ss_1.08V_125C 3.64 ps, mos_ff_1.32V_-40C 0.44 ps, mos_ff_1.32V_125C 0.31 ps, mos_sf_1.08V_125C 0.26 ps, mos_sf_1.32V_125C 0.40 ps, mos_fs_1.08V_27C 1.47 ps.

| point | gate | worst item | error | tolerance | pass |
|---|---|---|---|---|---|
| mos_tt_1.2V_27C | node arrival | t1_1 rise | -0.160 ps | 12.317 ps | yes |
| mos_tt_1.2V_27C | gap | t15_1-t15_2 rise | 0.072 ps | 2.000 ps | yes |
| mos_tt_1.2V_27C | dnl | t1-t1_1 rise | -0.004 LSB | 0.100 LSB | yes |
| mos_tt_1.2V_27C | inl_endpoint | t4_1 rise | -0.005 LSB | 0.100 LSB | yes |
| mos_tt_1.2V_27C | inl_bestfit | t1 rise | 0.005 LSB | 0.100 LSB | yes |
| mos_ss_1.08V_27C | node arrival | t1 rise | -10.064 ps | 41.578 ps | yes |
| mos_ss_1.08V_27C | gap | t1-t1_1 fall | -0.189 ps | 2.920 ps | yes |
| mos_ss_1.08V_27C | dnl | t1-t1_1 rise | 0.005 LSB | 0.100 LSB | yes |
| mos_ss_1.08V_27C | inl_endpoint | t2_2 fall | -0.005 LSB | 0.100 LSB | yes |
| mos_ss_1.08V_27C | inl_bestfit | t1 fall | 0.005 LSB | 0.100 LSB | yes |
| mos_ss_1.08V_125C | node arrival | t1 rise | -3.230 ps | 24.697 ps | yes |
| mos_ss_1.08V_125C | gap | t1-t1_1 fall | -0.217 ps | 3.735 ps | yes |
| mos_ss_1.08V_125C | dnl | t1-t1_1 fall | -0.005 LSB | 0.100 LSB | yes |
| mos_ss_1.08V_125C | inl_endpoint | t1_1 fall | -0.005 LSB | 0.100 LSB | yes |
| mos_ss_1.08V_125C | inl_bestfit | t1 fall | 0.003 LSB | 0.100 LSB | yes |
| mos_ff_1.32V_-40C | node arrival | t15_2 rise | 0.435 ps | 55.354 ps | yes |
| mos_ff_1.32V_-40C | gap | t15_1-t15_2 rise | 0.090 ps | 2.000 ps | yes |
| mos_ff_1.32V_-40C | dnl | t15_1-t15_2 rise | 0.005 LSB | 0.100 LSB | yes |
| mos_ff_1.32V_-40C | inl_endpoint | t14_1 rise | -0.004 LSB | 0.100 LSB | yes |
| mos_ff_1.32V_-40C | inl_bestfit | t14_1 rise | -0.003 LSB | 0.100 LSB | yes |
| mos_ff_1.32V_125C | node arrival | t1_1 rise | -0.043 ps | 7.187 ps | yes |
| mos_ff_1.32V_125C | gap | t1_1-t1_2 fall | 0.068 ps | 2.000 ps | yes |
| mos_ff_1.32V_125C | dnl | t1-t1_1 fall | -0.004 LSB | 0.100 LSB | yes |
| mos_ff_1.32V_125C | inl_endpoint | t14_1 fall | -0.004 LSB | 0.100 LSB | yes |
| mos_ff_1.32V_125C | inl_bestfit | t1_1 fall | -0.003 LSB | 0.100 LSB | yes |
| mos_sf_1.08V_125C | node arrival | t1_1 rise | -0.257 ps | 14.446 ps | yes |
| mos_sf_1.08V_125C | gap | t1-t1_1 rise | -0.196 ps | 4.473 ps | yes |
| mos_sf_1.08V_125C | dnl | t1-t1_1 rise | -0.005 LSB | 0.100 LSB | yes |
| mos_sf_1.08V_125C | inl_endpoint | t4_1 rise | -0.006 LSB | 0.100 LSB | yes |
| mos_sf_1.08V_125C | inl_bestfit | t1 rise | 0.006 LSB | 0.100 LSB | yes |
| mos_sf_1.32V_125C | node arrival | t1_1 fall | -0.075 ps | 8.122 ps | yes |
| mos_sf_1.32V_125C | gap | t1_1-t1_2 fall | 0.074 ps | 2.071 ps | yes |
| mos_sf_1.32V_125C | dnl | t1-t1_1 fall | -0.004 LSB | 0.100 LSB | yes |
| mos_sf_1.32V_125C | inl_endpoint | t5_1 rise | -0.004 LSB | 0.100 LSB | yes |
| mos_sf_1.32V_125C | inl_bestfit | t1 rise | 0.003 LSB | 0.100 LSB | yes |
| mos_fs_1.08V_27C | node arrival | t1 rise | -1.468 ps | 17.488 ps | yes |
| mos_fs_1.08V_27C | gap | t1-t1_1 rise | 0.326 ps | 9.705 ps | yes |
| mos_fs_1.08V_27C | dnl | t1-t1_1 rise | 0.007 LSB | 0.100 LSB | yes |
| mos_fs_1.08V_27C | inl_endpoint | t1_1 rise | 0.007 LSB | 0.100 LSB | yes |
| mos_fs_1.08V_27C | inl_bestfit | t1 rise | -0.008 LSB | 0.100 LSB | yes |

![DNL per bin at every point](dnl_heatmap.png)

![worst |DNL| against supply and temperature](worst_dnl.png)

Figures per point and edge: sweep.csv, sweep.json; every node's arrival: arrivals.csv. Libraries: 1013.2 s, answers 5.52 s for 45 points, checks 42.3 s.

Made 2026-12-18 08:21 UTC at commit 177fb09 by `obrin sweep tests/cases/line16 --check 6 --run-dir runs/reports/sweep_line16`, on 4 cores at load 6.8, 6.7, 6.4 (1, 5, 15 min).
