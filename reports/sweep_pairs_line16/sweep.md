# line16: max |DNL| < 0.5 LSB over 135 points

**Verdict: the user's goal (max |DNL| < 0.5 LSB, both edges) is met at 0 of 135 points.**
Worst: 8.310 LSB at mos_ss_1.08V_-40C (rise, bin t1-t1_1).
The line does not switch at mos_ss_res_bcs_1.08V_-40C, mos_ss_res_bcs_1.08V_27C, mos_ss_res_bcs_1.08V_125C (rows marked jammed).

Case tests/cases/line16/case.toml; every point answered from its own corner library (the line's cells at the point's cornerMOSlv section, supply and temperature; wires typical, rppd at its cornerRES section and temperature).

## Per pair: worst |DNL| (LSB, either edge) against supply and temperature

| pair | 1.08 V, -40 C | 1.08 V, 27 C | 1.08 V, 125 C | 1.2 V, -40 C | 1.2 V, 27 C | 1.2 V, 125 C | 1.32 V, -40 C | 1.32 V, 27 C | 1.32 V, 125 C | worst |
|---|---|---|---|---|---|---|---|---|---|---|
| mos_tt / res_typ | 3.310 | 3.556 | 3.047 | 1.418 | 1.940 | 1.996 | 1.319 | 1.214 | 1.441 | 3.556 at 1.08 V, 27 C |
| mos_tt / res_bcs | 4.145 | 4.336 | 3.676 | 1.881 | 2.402 | 2.431 | 1.206 | 1.559 | 1.779 | 4.336 at 1.08 V, 27 C |
| mos_tt / res_wcs | 2.645 | 2.922 | 2.528 | 1.304 | 1.547 | 1.631 | 1.390 | 1.135 | 1.153 | 2.922 at 1.08 V, 27 C |
| mos_ss / res_wcs | 8.310 | 5.760 | 4.774 | 3.071 | 3.572 | 3.295 | 1.376 | 2.016 | 2.222 | 8.310 at 1.08 V, -40 C |
| mos_ss / res_typ | 7.542 | 5.378 | 4.791 | 3.813 | 4.314 | 3.882 | 1.803 | 2.445 | 2.641 | 7.542 at 1.08 V, -40 C |
| mos_ss / res_bcs | jam | jam | jam | 4.761 | 5.111 | 4.410 | 2.293 | 2.964 | 3.145 | 5.111 at 1.2 V, 27 C |
| mos_ff / res_bcs | 1.329 | 1.414 | 1.313 | 1.417 | 1.260 | 1.245 | 1.370 | 1.264 | 1.199 | 1.417 at 1.2 V, -40 C |
| mos_ff / res_typ | 1.422 | 1.242 | 1.280 | 1.430 | 1.314 | 1.226 | 1.367 | 1.288 | 1.210 | 1.430 at 1.2 V, -40 C |
| mos_ff / res_wcs | 1.473 | 1.320 | 1.256 | 1.424 | 1.341 | 1.254 | 1.360 | 1.298 | 1.226 | 1.473 at 1.08 V, -40 C |
| mos_sf / res_typ | 1.653 | 1.594 | 1.461 | 1.604 | 1.478 | 1.414 | 1.491 | 1.435 | 1.367 | 1.653 at 1.08 V, -40 C |
| mos_sf / res_bcs | 1.791 | 2.211 | 1.876 | 1.593 | 1.413 | 1.375 | 1.510 | 1.412 | 1.341 | 2.211 at 1.08 V, 27 C |
| mos_sf / res_wcs | 1.738 | 1.507 | 1.486 | 1.579 | 1.506 | 1.431 | 1.464 | 1.436 | 1.374 | 1.738 at 1.08 V, -40 C |
| mos_fs / res_typ | 4.548 | 3.507 | 3.195 | 2.484 | 2.878 | 2.796 | 1.484 | 2.000 | 2.170 | 4.548 at 1.08 V, -40 C |
| mos_fs / res_bcs | 3.943 | 2.994 | 2.891 | 2.951 | 3.296 | 3.103 | 1.827 | 2.329 | 2.473 | 3.943 at 1.08 V, -40 C |
| mos_fs / res_wcs | 4.206 | 3.844 | 3.260 | 2.078 | 2.499 | 2.478 | 1.176 | 1.707 | 1.897 | 4.206 at 1.08 V, -40 C |

| point | res | extrap. | LSB rise / fall (ps) | max abs DNL rise / fall (LSB) | worst bin | max abs INL end-point / best-fit (LSB) | DNL ok | checked |
|---|---|---|---|---|---|---|---|---|
| mos_tt_1.08V_-40C | res_typ |  | 47.12 / 33.02 | 3.310 / 1.287 | t1-t1_1 (rise) | 4.847 / 4.837 | NO | - |
| mos_tt_1.08V_27C | res_typ |  | 43.63 / 31.48 | 3.556 / 1.237 | t1-t1_1 (rise) | 4.791 / 4.812 | NO | - |
| mos_tt_1.08V_125C | res_typ |  | 38.53 / 30.03 | 3.047 / 1.351 | t1-t1_1 (rise) | 4.181 / 4.082 | NO | - |
| mos_tt_1.2V_-40C | res_typ |  | 30.42 / 23.11 | 1.418 / 0.954 | t1-t1_1 (rise) | 2.850 / 2.531 | NO | - |
| mos_tt_1.2V_27C | res_typ |  | 29.81 / 23.13 | 1.940 / 1.006 | t1-t1_1 (rise) | 3.083 / 2.769 | NO | - |
| mos_tt_1.2V_125C | res_typ |  | 28.78 / 23.36 | 1.996 / 1.221 | t1-t1_1 (rise) | 3.048 / 2.724 | NO | - |
| mos_tt_1.32V_-40C | res_typ |  | 22.37 / 17.89 | 1.319 / 0.871 | t1_1-t1_2 (rise) | 2.168 / 1.683 | NO | - |
| mos_tt_1.32V_27C | res_typ |  | 22.67 / 18.41 | 1.214 / 0.942 | t1-t1_1 (rise) | 2.388 / 1.921 | NO | - |
| mos_tt_1.32V_125C | res_typ |  | 23.08 / 19.25 | 1.441 / 1.142 | t1-t1_1 (rise) | 2.484 / 2.042 | NO | - |
| mos_tt_res_bcs_1.08V_-40C | res_bcs |  | 49.04 / 33.53 | 4.145 / 1.388 | t1-t1_1 (rise) | 5.653 / 5.814 | NO | - |
| mos_tt_res_bcs_1.08V_27C | res_bcs |  | 45.23 / 31.87 | 4.336 / 1.324 | t1-t1_1 (rise) | 5.557 / 5.734 | NO | - |
| mos_tt_res_bcs_1.08V_125C | res_bcs |  | 39.61 / 30.33 | 3.676 / 1.385 | t1-t1_1 (rise) | 4.796 / 4.804 | NO | - |
| mos_tt_res_bcs_1.2V_-40C | res_bcs |  | 31.20 / 23.33 | 1.881 / 1.010 | t1-t1_1 (rise) | 3.211 / 2.948 | NO | - |
| mos_tt_res_bcs_1.2V_27C | res_bcs |  | 30.53 / 23.32 | 2.402 / 1.063 | t1-t1_1 (rise) | 3.479 / 3.226 | NO | - |
| mos_tt_res_bcs_1.2V_125C | res_bcs |  | 29.37 / 23.52 | 2.431 / 1.270 | t1-t1_1 (rise) | 3.429 / 3.162 | NO | - |
| mos_tt_res_bcs_1.32V_-40C | res_bcs |  | 22.79 / 18.01 | 1.206 / 0.901 | t1_1-t1_2 (rise) | 2.373 / 1.924 | NO | - |
| mos_tt_res_bcs_1.32V_27C | res_bcs |  | 23.08 / 18.52 | 1.559 / 0.977 | t1-t1_1 (rise) | 2.628 / 2.201 | NO | - |
| mos_tt_res_bcs_1.32V_125C | res_bcs |  | 23.47 / 19.36 | 1.779 / 1.182 | t1-t1_1 (rise) | 2.741 / 2.339 | NO | - |
| mos_tt_res_wcs_1.08V_-40C | res_wcs |  | 45.54 / 32.57 | 2.645 / 1.197 | t1-t1_1 (rise) | 4.225 / 4.099 | NO | - |
| mos_tt_res_wcs_1.08V_27C | res_wcs |  | 42.30 / 31.13 | 2.922 / 1.159 | t1-t1_1 (rise) | 4.181 / 4.092 | NO | - |
| mos_tt_res_wcs_1.08V_125C | res_wcs |  | 37.63 / 29.76 | 2.528 / 1.307 | t1-t1_1 (rise) | 3.687 / 3.509 | NO | - |
| mos_tt_res_wcs_1.2V_-40C | res_wcs |  | 29.75 / 22.91 | 1.304 / 0.909 | t1_1-t1_2 (rise) | 2.564 / 2.201 | NO | - |
| mos_tt_res_wcs_1.2V_27C | res_wcs |  | 29.18 / 22.96 | 1.547 / 0.960 | t1-t1_1 (rise) | 2.773 / 2.411 | NO | - |
| mos_tt_res_wcs_1.2V_125C | res_wcs |  | 28.27 / 23.21 | 1.631 / 1.176 | t1-t1_1 (rise) | 2.748 / 2.379 | NO | - |
| mos_tt_res_wcs_1.32V_-40C | res_wcs |  | 22.00 / 17.78 | 1.390 / 0.850 | t1_1-t1_2 (rise) | 2.011 / 1.490 | NO | - |
| mos_tt_res_wcs_1.32V_27C | res_wcs |  | 22.30 / 18.32 | 1.135 / 0.916 | t1_1-t1_2 (rise) | 2.199 / 1.697 | NO | - |
| mos_tt_res_wcs_1.32V_125C | res_wcs |  | 22.75 / 19.16 | 1.153 / 1.109 | t1-t1_1 (rise) | 2.280 / 1.805 | NO | - |
| mos_ss_1.08V_-40C | res_wcs |  | 79.67 / 46.58 | 8.310 / 1.865 | t1-t1_1 (rise) | 10.149 / 11.518 | NO | - |
| mos_ss_1.08V_27C | res_wcs |  | 68.89 / 43.89 | 5.760 / 1.638 | t1-t1_1 (rise) | 7.453 / 8.049 | NO | - |
| mos_ss_1.08V_125C | res_wcs |  | 56.70 / 40.77 | 4.774 / 1.491 | t1-t1_1 (rise) | 6.087 / 6.378 | NO | pass |
| mos_ss_1.2V_-40C | res_wcs |  | 42.55 / 29.60 | 3.071 / 1.088 | t1-t1_1 (rise) | 4.444 / 4.357 | NO | - |
| mos_ss_1.2V_27C | res_wcs |  | 41.85 / 29.77 | 3.572 / 1.120 | t1-t1_1 (rise) | 4.672 / 4.639 | NO | - |
| mos_ss_1.2V_125C | res_wcs |  | 39.09 / 29.84 | 3.295 / 1.317 | t1-t1_1 (rise) | 4.271 / 4.166 | NO | - |
| mos_ss_1.32V_-40C | res_wcs |  | 28.85 / 21.83 | 1.376 / 0.869 | t1-t1_1 (rise) | 2.731 / 2.362 | NO | - |
| mos_ss_1.32V_27C | res_wcs |  | 29.55 / 22.69 | 2.016 / 0.943 | t1-t1_1 (rise) | 3.046 / 2.706 | NO | - |
| mos_ss_1.32V_125C | res_wcs |  | 29.71 / 23.71 | 2.222 / 1.179 | t1-t1_1 (rise) | 3.124 / 2.797 | NO | - |
| mos_ss_res_typ_1.08V_-40C | res_typ |  | 81.34 / 47.74 | 7.542 / 1.984 | t1-t1_1 (rise) | 9.644 / 10.879 | NO | - |
| mos_ss_res_typ_1.08V_27C | res_typ |  | 70.52 / 44.75 | 5.378 / 1.731 | t1-t1_1 (rise) | 7.348 / 7.873 | NO | - |
| mos_ss_res_typ_1.08V_125C | res_typ |  | 57.94 / 41.38 | 4.791 / 1.478 | t1-t1_1 (rise) | 6.243 / 6.551 | NO | - |
| mos_ss_res_typ_1.2V_-40C | res_typ |  | 44.14 / 30.00 | 3.813 / 1.184 | t1-t1_1 (rise) | 5.137 / 5.187 | NO | - |
| mos_ss_res_typ_1.2V_27C | res_typ |  | 43.33 / 30.12 | 4.314 / 1.212 | t1-t1_1 (rise) | 5.389 / 5.498 | NO | - |
| mos_ss_res_typ_1.2V_125C | res_typ |  | 40.15 / 30.13 | 3.882 / 1.381 | t1-t1_1 (rise) | 4.841 / 4.837 | NO | - |
| mos_ss_res_typ_1.32V_-40C | res_typ |  | 29.54 / 22.02 | 1.803 / 0.920 | t1-t1_1 (rise) | 3.045 / 2.725 | NO | - |
| mos_ss_res_typ_1.32V_27C | res_typ |  | 30.24 / 22.87 | 2.445 / 1.001 | t1-t1_1 (rise) | 3.409 / 3.125 | NO | - |
| mos_ss_res_typ_1.32V_125C | res_typ |  | 30.32 / 23.88 | 2.641 / 1.237 | t1-t1_1 (rise) | 3.493 / 3.221 | NO | - |
| mos_ss_res_bcs_1.08V_-40C (jammed) | res_bcs |  | - / - | - / - | - (rise) | - / - | NO | - |
| mos_ss_res_bcs_1.08V_27C (jammed) | res_bcs |  | - / - | - / - | - (rise) | - / - | NO | - |
| mos_ss_res_bcs_1.08V_125C (jammed) | res_bcs |  | - / - | - / - | - (rise) | - / - | NO | pass |
| mos_ss_res_bcs_1.2V_-40C | res_bcs |  | 46.10 / 30.45 | 4.761 / 1.298 | t1-t1_1 (rise) | 6.043 / 6.299 | NO | - |
| mos_ss_res_bcs_1.2V_27C | res_bcs |  | 45.01 / 30.51 | 5.111 / 1.317 | t1-t1_1 (rise) | 6.182 / 6.470 | NO | - |
| mos_ss_res_bcs_1.2V_125C | res_bcs |  | 41.27 / 30.47 | 4.410 / 1.435 | t1-t1_1 (rise) | 5.379 / 5.480 | NO | - |
| mos_ss_res_bcs_1.32V_-40C | res_bcs |  | 30.35 / 22.24 | 2.293 / 0.984 | t1-t1_1 (rise) | 3.444 / 3.186 | NO | pass |
| mos_ss_res_bcs_1.32V_27C | res_bcs |  | 31.05 / 23.07 | 2.964 / 1.070 | t1-t1_1 (rise) | 3.876 / 3.665 | NO | - |
| mos_ss_res_bcs_1.32V_125C | res_bcs |  | 31.03 / 24.07 | 3.145 / 1.301 | t1-t1_1 (rise) | 3.958 / 3.759 | NO | - |
| mos_ff_1.08V_-40C | res_bcs |  | 30.52 / 24.63 | 1.329 / 1.149 | t1_1-t1_2 (rise) | 2.693 / 2.373 | NO | - |
| mos_ff_1.08V_27C | res_bcs |  | 28.95 / 23.93 | 1.414 / 1.195 | t1-t1_1 (rise) | 2.786 / 2.480 | NO | - |
| mos_ff_1.08V_125C | res_bcs |  | 27.14 / 23.46 | 1.313 / 1.301 | t1-t1_1 (rise) | 2.653 / 2.323 | NO | - |
| mos_ff_1.2V_-40C | res_bcs |  | 21.77 / 18.37 | 1.417 / 1.031 | t1_1-t1_2 (rise) | 1.983 / 1.517 | NO | - |
| mos_ff_1.2V_27C | res_bcs |  | 21.53 / 18.51 | 1.260 / 1.109 | t1_1-t1_2 (rise) | 2.137 / 1.672 | NO | - |
| mos_ff_1.2V_125C | res_bcs |  | 21.46 / 18.98 | 1.178 / 1.245 | t1_1-t1_2 (fall) | 2.162 / 1.710 | NO | - |
| mos_ff_1.32V_-40C | res_bcs |  | 16.92 / 14.73 | 1.370 / 1.024 | t1_1-t1_2 (rise) | 1.908 / 1.348 | NO | pass |
| mos_ff_1.32V_27C | res_bcs |  | 17.20 / 15.19 | 1.264 / 1.093 | t1_1-t1_2 (rise) | 1.984 / 1.402 | NO | - |
| mos_ff_1.32V_125C | res_bcs |  | 17.86 / 16.04 | 1.180 / 1.199 | t1_1-t1_2 (fall) | 2.040 / 1.468 | NO | - |
| mos_ff_res_typ_1.08V_-40C | res_typ |  | 29.87 / 24.37 | 1.422 / 1.094 | t1_1-t1_2 (rise) | 2.409 / 2.052 | NO | - |
| mos_ff_res_typ_1.08V_27C | res_typ |  | 28.39 / 23.72 | 1.242 / 1.145 | t1_1-t1_2 (rise) | 2.497 / 2.148 | NO | - |
| mos_ff_res_typ_1.08V_125C | res_typ |  | 26.71 / 23.28 | 1.204 / 1.280 | t1_1-t1_2 (fall) | 2.387 / 2.019 | NO | - |
| mos_ff_res_typ_1.2V_-40C | res_typ |  | 21.43 / 18.24 | 1.430 / 1.003 | t1_1-t1_2 (rise) | 1.922 / 1.428 | NO | - |
| mos_ff_res_typ_1.2V_27C | res_typ |  | 21.21 / 18.39 | 1.314 / 1.079 | t1_1-t1_2 (rise) | 2.009 / 1.473 | NO | - |
| mos_ff_res_typ_1.2V_125C | res_typ |  | 21.19 / 18.85 | 1.226 / 1.220 | t1_1-t1_2 (rise) | 2.063 / 1.520 | NO | - |
| mos_ff_res_typ_1.32V_-40C | res_typ |  | 16.71 / 14.65 | 1.367 / 1.012 | t1_1-t1_2 (rise) | 1.878 / 1.308 | NO | - |
| mos_ff_res_typ_1.32V_27C | res_typ |  | 16.99 / 15.11 | 1.288 / 1.075 | t1_1-t1_2 (rise) | 1.943 / 1.360 | NO | - |
| mos_ff_res_typ_1.32V_125C | res_typ |  | 17.66 / 15.95 | 1.210 / 1.179 | t1_1-t1_2 (rise) | 1.986 / 1.419 | NO | - |
| mos_ff_res_wcs_1.08V_-40C | res_wcs |  | 29.30 / 24.14 | 1.473 / 1.049 | t1_1-t1_2 (rise) | 2.180 / 1.796 | NO | - |
| mos_ff_res_wcs_1.08V_27C | res_wcs |  | 27.90 / 23.52 | 1.320 / 1.103 | t1_1-t1_2 (rise) | 2.267 / 1.884 | NO | - |
| mos_ff_res_wcs_1.08V_125C | res_wcs |  | 26.34 / 23.11 | 1.256 / 1.255 | t1_1-t1_2 (rise) | 2.184 / 1.778 | NO | pass |
| mos_ff_res_wcs_1.2V_-40C | res_wcs |  | 21.13 / 18.12 | 1.424 / 0.982 | t1_1-t1_2 (rise) | 1.874 / 1.380 | NO | - |
| mos_ff_res_wcs_1.2V_27C | res_wcs |  | 20.93 / 18.28 | 1.341 / 1.055 | t1_1-t1_2 (rise) | 1.956 / 1.419 | NO | - |
| mos_ff_res_wcs_1.2V_125C | res_wcs |  | 20.95 / 18.74 | 1.254 / 1.197 | t1_1-t1_2 (rise) | 2.004 / 1.466 | NO | - |
| mos_ff_res_wcs_1.32V_-40C | res_wcs |  | 16.52 / 14.58 | 1.360 / 1.005 | t1_1-t1_2 (rise) | 1.854 / 1.274 | NO | pass |
| mos_ff_res_wcs_1.32V_27C | res_wcs |  | 16.81 / 15.04 | 1.298 / 1.063 | t1_1-t1_2 (rise) | 1.916 / 1.323 | NO | - |
| mos_ff_res_wcs_1.32V_125C | res_wcs |  | 17.49 / 15.87 | 1.226 / 1.162 | t1_1-t1_2 (rise) | 1.947 / 1.376 | NO | - |
| mos_sf_1.08V_-40C | res_typ |  | 45.26 / 32.82 | 1.653 / 1.378 | t1_1-t1_2 (rise) | 3.514 / 3.265 | NO | - |
| mos_sf_1.08V_27C | res_typ |  | 42.20 / 31.16 | 1.594 / 1.318 | t1-t1_1 (rise) | 3.580 / 3.355 | NO | - |
| mos_sf_1.08V_125C | res_typ |  | 37.80 / 29.55 | 1.461 / 1.410 | t1_1-t1_2 (rise) | 3.244 / 2.992 | NO | - |
| mos_sf_1.2V_-40C | res_typ |  | 29.73 / 22.75 | 1.604 / 1.225 | t1_1-t1_2 (rise) | 2.229 / 1.830 | NO | - |
| mos_sf_1.2V_27C | res_typ |  | 29.21 / 22.74 | 1.478 / 1.256 | t1_1-t1_2 (rise) | 2.376 / 2.030 | NO | pass |
| mos_sf_1.2V_125C | res_typ |  | 28.40 / 22.92 | 1.414 / 1.206 | t1_1-t1_2 (rise) | 2.395 / 2.051 | NO | - |
| mos_sf_1.32V_-40C | res_typ |  | 22.00 / 17.56 | 1.491 / 1.101 | t1_1-t1_2 (rise) | 1.872 / 1.420 | NO | - |
| mos_sf_1.32V_27C | res_typ |  | 22.34 / 18.07 | 1.435 / 1.160 | t1_1-t1_2 (rise) | 1.973 / 1.472 | NO | - |
| mos_sf_1.32V_125C | res_typ |  | 22.85 / 18.88 | 1.367 / 1.199 | t1_1-t1_2 (rise) | 2.053 / 1.571 | NO | - |
| mos_sf_res_bcs_1.08V_-40C | res_bcs |  | 46.80 / 33.41 | 1.791 / 1.315 | t1-t1_1 (rise) | 4.068 / 3.909 | NO | - |
| mos_sf_res_bcs_1.08V_27C | res_bcs |  | 43.53 / 31.60 | 2.211 / 1.262 | t1-t1_1 (rise) | 4.161 / 4.027 | NO | - |
| mos_sf_res_bcs_1.08V_125C | res_bcs |  | 38.76 / 29.87 | 1.876 / 1.770 | t1-t1_1 (rise) | 3.761 / 3.577 | NO | - |
| mos_sf_res_bcs_1.2V_-40C | res_bcs |  | 30.41 / 22.99 | 1.593 / 1.274 | t1_1-t1_2 (rise) | 2.500 / 2.129 | NO | - |
| mos_sf_res_bcs_1.2V_27C | res_bcs |  | 29.85 / 22.96 | 1.413 / 1.290 | t1_1-t1_2 (rise) | 2.681 / 2.369 | NO | - |
| mos_sf_res_bcs_1.2V_125C | res_bcs |  | 28.93 / 23.10 | 1.375 / 1.163 | t1_1-t1_2 (rise) | 2.699 / 2.394 | NO | - |
| mos_sf_res_bcs_1.32V_-40C | res_bcs |  | 22.39 / 17.69 | 1.510 / 1.136 | t1_1-t1_2 (rise) | 1.933 / 1.478 | NO | - |
| mos_sf_res_bcs_1.32V_27C | res_bcs |  | 22.72 / 18.20 | 1.412 / 1.195 | t1_1-t1_2 (rise) | 2.113 / 1.667 | NO | - |
| mos_sf_res_bcs_1.32V_125C | res_bcs |  | 23.20 / 19.00 | 1.341 / 1.196 | t1_1-t1_2 (rise) | 2.229 / 1.806 | NO | - |
| mos_sf_res_wcs_1.08V_-40C | res_wcs |  | 43.96 / 32.31 | 1.738 / 1.394 | t1_1-t1_2 (rise) | 3.084 / 2.772 | NO | - |
| mos_sf_res_wcs_1.08V_27C | res_wcs |  | 41.09 / 30.76 | 1.507 / 1.338 | t1_1-t1_2 (rise) | 3.139 / 2.851 | NO | - |
| mos_sf_res_wcs_1.08V_125C | res_wcs |  | 37.01 / 29.26 | 1.486 / 1.124 | t1_1-t1_2 (rise) | 2.852 / 2.554 | NO | - |
| mos_sf_res_wcs_1.2V_-40C | res_wcs |  | 29.13 / 22.53 | 1.579 / 1.180 | t1_1-t1_2 (rise) | 2.024 / 1.594 | NO | - |
| mos_sf_res_wcs_1.2V_27C | res_wcs |  | 28.66 / 22.55 | 1.506 / 1.218 | t1_1-t1_2 (rise) | 2.144 / 1.765 | NO | - |
| mos_sf_res_wcs_1.2V_125C | res_wcs |  | 27.93 / 22.75 | 1.431 / 1.225 | t1_1-t1_2 (rise) | 2.168 / 1.784 | NO | - |
| mos_sf_res_wcs_1.32V_-40C | res_wcs |  | 21.66 / 17.44 | 1.464 / 1.072 | t1_1-t1_2 (rise) | 1.827 / 1.370 | NO | - |
| mos_sf_res_wcs_1.32V_27C | res_wcs |  | 22.01 / 17.96 | 1.436 / 1.130 | t1_1-t1_2 (rise) | 1.915 / 1.418 | NO | - |
| mos_sf_res_wcs_1.32V_125C | res_wcs |  | 22.54 / 18.77 | 1.374 / 1.191 | t1_1-t1_2 (rise) | 1.986 / 1.479 | NO | - |
| mos_fs_1.08V_-40C | res_typ |  | 47.59 / 33.56 | 4.548 / 0.841 | t1-t1_1 (rise) | 5.632 / 5.800 | NO | - |
| mos_fs_1.08V_27C | res_typ |  | 43.14 / 32.32 | 3.507 / 0.825 | t1-t1_1 (rise) | 4.486 / 4.412 | NO | - |
| mos_fs_1.08V_125C | res_typ |  | 38.07 / 31.05 | 3.195 / 1.122 | t1-t1_1 (rise) | 3.971 / 3.804 | NO | - |
| mos_fs_1.2V_-40C | res_typ |  | 30.40 / 23.60 | 2.484 / 0.657 | t1-t1_1 (rise) | 3.426 / 3.141 | NO | - |
| mos_fs_1.2V_27C | res_typ |  | 29.85 / 23.78 | 2.878 / 0.708 | t1-t1_1 (rise) | 3.600 / 3.325 | NO | - |
| mos_fs_1.2V_125C | res_typ |  | 28.74 / 24.13 | 2.796 / 1.005 | t1-t1_1 (rise) | 3.410 / 3.115 | NO | - |
| mos_fs_1.32V_-40C | res_typ |  | 22.22 / 18.27 | 1.484 / 0.655 | t1-t1_1 (rise) | 2.494 / 2.021 | NO | - |
| mos_fs_1.32V_27C | res_typ |  | 22.59 / 18.91 | 2.000 / 0.719 | t1-t1_1 (rise) | 2.709 / 2.269 | NO | - |
| mos_fs_1.32V_125C | res_typ |  | 23.01 / 19.86 | 2.170 / 0.975 | t1-t1_1 (rise) | 2.762 / 2.351 | NO | - |
| mos_fs_res_bcs_1.08V_-40C | res_bcs |  | 48.29 / 34.03 | 3.943 / 0.933 | t1-t1_1 (rise) | 5.204 / 5.272 | NO | - |
| mos_fs_res_bcs_1.08V_27C | res_bcs |  | 43.68 / 32.69 | 2.994 / 0.910 | t1-t1_1 (rise) | 4.107 / 3.977 | NO | - |
| mos_fs_res_bcs_1.08V_125C | res_bcs |  | 38.46 / 31.34 | 2.891 / 1.215 | t1-t1_1 (rise) | 3.754 / 3.561 | NO | - |
| mos_fs_res_bcs_1.2V_-40C | res_bcs |  | 31.21 / 23.82 | 2.951 / 0.696 | t1-t1_1 (rise) | 3.842 / 3.626 | NO | - |
| mos_fs_res_bcs_1.2V_27C | res_bcs |  | 30.57 / 23.97 | 3.296 / 0.751 | t1-t1_1 (rise) | 3.988 / 3.778 | NO | - |
| mos_fs_res_bcs_1.2V_125C | res_bcs |  | 29.27 / 24.30 | 3.103 / 1.065 | t1-t1_1 (rise) | 3.701 / 3.453 | NO | - |
| mos_fs_res_bcs_1.32V_-40C | res_bcs |  | 22.65 / 18.39 | 1.827 / 0.673 | t1-t1_1 (rise) | 2.729 / 2.298 | NO | - |
| mos_fs_res_bcs_1.32V_27C | res_bcs |  | 23.01 / 19.02 | 2.329 / 0.743 | t1-t1_1 (rise) | 2.971 / 2.574 | NO | - |
| mos_fs_res_bcs_1.32V_125C | res_bcs |  | 23.38 / 19.97 | 2.473 / 1.016 | t1-t1_1 (rise) | 3.019 / 2.648 | NO | - |
| mos_fs_res_wcs_1.08V_-40C | res_wcs |  | 46.21 / 33.14 | 4.206 / 0.767 | t1-t1_1 (rise) | 5.254 / 5.339 | NO | pass |
| mos_fs_res_wcs_1.08V_27C | res_wcs |  | 42.55 / 31.99 | 3.844 / 0.758 | t1-t1_1 (rise) | 4.726 / 4.690 | NO | - |
| mos_fs_res_wcs_1.08V_125C | res_wcs |  | 37.58 / 30.79 | 3.260 / 1.046 | t1-t1_1 (rise) | 3.990 / 3.821 | NO | - |
| mos_fs_res_wcs_1.2V_-40C | res_wcs |  | 29.70 / 23.41 | 2.078 / 0.637 | t1-t1_1 (rise) | 3.089 / 2.750 | NO | - |
| mos_fs_res_wcs_1.2V_27C | res_wcs |  | 29.22 / 23.62 | 2.499 / 0.675 | t1-t1_1 (rise) | 3.263 / 2.933 | NO | - |
| mos_fs_res_wcs_1.2V_125C | res_wcs |  | 28.25 / 23.98 | 2.478 / 0.957 | t1-t1_1 (rise) | 3.126 / 2.785 | NO | - |
| mos_fs_res_wcs_1.32V_-40C | res_wcs |  | 21.85 / 18.17 | 1.176 / 0.645 | t1-t1_1 (rise) | 2.304 / 1.795 | NO | - |
| mos_fs_res_wcs_1.32V_27C | res_wcs |  | 22.23 / 18.81 | 1.707 / 0.703 | t1-t1_1 (rise) | 2.497 / 2.020 | NO | - |
| mos_fs_res_wcs_1.32V_125C | res_wcs |  | 22.69 / 19.76 | 1.897 / 0.944 | t1-t1_1 (rise) | 2.548 / 2.102 | NO | - |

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
| mos_tt_res_bcs_1.08V_-40C | rise | 4.145 | t1-t1_1 | 0.506 | t2_1-t2_2 |
| mos_tt_res_bcs_1.08V_-40C | fall | 1.388 | t1_1-t1_2 | 0.286 | t14-t14_1 |
| mos_tt_res_bcs_1.08V_27C | rise | 4.336 | t1-t1_1 | 0.514 | t2_1-t2_2 |
| mos_tt_res_bcs_1.08V_27C | fall | 1.324 | t1_1-t1_2 | 0.265 | t2_1-t2_2 |
| mos_tt_res_bcs_1.08V_125C | rise | 3.676 | t1-t1_1 | 0.536 | t2_1-t2_2 |
| mos_tt_res_bcs_1.08V_125C | fall | 1.385 | t1_1-t1_2 | 0.379 | t2_1-t2_2 |
| mos_tt_res_bcs_1.2V_-40C | rise | 1.881 | t1-t1_1 | 0.691 | t2_1-t2_2 |
| mos_tt_res_bcs_1.2V_-40C | fall | 1.010 | t1_1-t1_2 | 0.378 | t2_1-t2_2 |
| mos_tt_res_bcs_1.2V_27C | rise | 2.402 | t1-t1_1 | 0.678 | t2_1-t2_2 |
| mos_tt_res_bcs_1.2V_27C | fall | 1.063 | t1_1-t1_2 | 0.387 | t2_1-t2_2 |
| mos_tt_res_bcs_1.2V_125C | rise | 2.431 | t1-t1_1 | 0.652 | t2_1-t2_2 |
| mos_tt_res_bcs_1.2V_125C | fall | 1.270 | t1_1-t1_2 | 0.492 | t2_1-t2_2 |
| mos_tt_res_bcs_1.32V_-40C | rise | 1.206 | t1_1-t1_2 | 0.832 | t2_1-t2_2 |
| mos_tt_res_bcs_1.32V_-40C | fall | 0.901 | t1_1-t1_2 | 0.499 | t2_1-t2_2 |
| mos_tt_res_bcs_1.32V_27C | rise | 1.559 | t1-t1_1 | 0.786 | t2_1-t2_2 |
| mos_tt_res_bcs_1.32V_27C | fall | 0.977 | t1_1-t1_2 | 0.507 | t2_1-t2_2 |
| mos_tt_res_bcs_1.32V_125C | rise | 1.779 | t1-t1_1 | 0.726 | t2_1-t2_2 |
| mos_tt_res_bcs_1.32V_125C | fall | 1.182 | t1_1-t1_2 | 0.593 | t2_1-t2_2 |
| mos_tt_res_wcs_1.08V_-40C | rise | 2.645 | t1-t1_1 | 0.567 | t2_1-t2_2 |
| mos_tt_res_wcs_1.08V_-40C | fall | 1.197 | t1_1-t1_2 | 0.303 | t2_1-t2_2 |
| mos_tt_res_wcs_1.08V_27C | rise | 2.922 | t1-t1_1 | 0.579 | t2_1-t2_2 |
| mos_tt_res_wcs_1.08V_27C | fall | 1.159 | t1_1-t1_2 | 0.308 | t2_1-t2_2 |
| mos_tt_res_wcs_1.08V_125C | rise | 2.528 | t1-t1_1 | 0.591 | t2_1-t2_2 |
| mos_tt_res_wcs_1.08V_125C | fall | 1.307 | t1_1-t1_2 | 0.423 | t2_1-t2_2 |
| mos_tt_res_wcs_1.2V_-40C | rise | 1.304 | t1_1-t1_2 | 0.754 | t2_1-t2_2 |
| mos_tt_res_wcs_1.2V_-40C | fall | 0.909 | t1_1-t1_2 | 0.429 | t2_1-t2_2 |
| mos_tt_res_wcs_1.2V_27C | rise | 1.547 | t1-t1_1 | 0.744 | t2_1-t2_2 |
| mos_tt_res_wcs_1.2V_27C | fall | 0.960 | t1_1-t1_2 | 0.437 | t2_1-t2_2 |
| mos_tt_res_wcs_1.2V_125C | rise | 1.631 | t1-t1_1 | 0.712 | t2_1-t2_2 |
| mos_tt_res_wcs_1.2V_125C | fall | 1.176 | t1_1-t1_2 | 0.543 | t2_1-t2_2 |
| mos_tt_res_wcs_1.32V_-40C | rise | 1.390 | t1_1-t1_2 | 0.898 | t2_1-t2_2 |
| mos_tt_res_wcs_1.32V_-40C | fall | 0.850 | t1_1-t1_2 | 0.557 | t2_1-t2_2 |
| mos_tt_res_wcs_1.32V_27C | rise | 1.135 | t1_1-t1_2 | 0.854 | t2_1-t2_2 |
| mos_tt_res_wcs_1.32V_27C | fall | 0.916 | t1_1-t1_2 | 0.565 | t2_1-t2_2 |
| mos_tt_res_wcs_1.32V_125C | rise | 1.153 | t1-t1_1 | 0.788 | t2_1-t2_2 |
| mos_tt_res_wcs_1.32V_125C | fall | 1.109 | t1_1-t1_2 | 0.647 | t2_1-t2_2 |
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
| mos_ss_res_typ_1.08V_-40C | rise | 7.542 | t1-t1_1 | 0.447 | t2_1-t2_2 |
| mos_ss_res_typ_1.08V_-40C | fall | 1.984 | t1_1-t1_2 | 0.299 | t14-t14_1 |
| mos_ss_res_typ_1.08V_27C | rise | 5.378 | t1-t1_1 | 0.474 | t2_1-t2_2 |
| mos_ss_res_typ_1.08V_27C | fall | 1.731 | t1_1-t1_2 | 0.274 | t14-t14_1 |
| mos_ss_res_typ_1.08V_125C | rise | 4.791 | t1-t1_1 | 0.460 | t2_1-t2_2 |
| mos_ss_res_typ_1.08V_125C | fall | 1.478 | t1_1-t1_2 | 0.255 | t14-t14_1 |
| mos_ss_res_typ_1.2V_-40C | rise | 3.813 | t1-t1_1 | 0.604 | t2_1-t2_2 |
| mos_ss_res_typ_1.2V_-40C | fall | 1.184 | t1_1-t1_2 | 0.295 | t14-t14_1 |
| mos_ss_res_typ_1.2V_27C | rise | 4.314 | t1-t1_1 | 0.574 | t2_1-t2_2 |
| mos_ss_res_typ_1.2V_27C | fall | 1.212 | t1_1-t1_2 | 0.275 | t8_2-t8_3 |
| mos_ss_res_typ_1.2V_125C | rise | 3.882 | t1-t1_1 | 0.562 | t2_1-t2_2 |
| mos_ss_res_typ_1.2V_125C | fall | 1.381 | t1_1-t1_2 | 0.348 | t2_1-t2_2 |
| mos_ss_res_typ_1.32V_-40C | rise | 1.803 | t1-t1_1 | 0.760 | t2_1-t2_2 |
| mos_ss_res_typ_1.32V_-40C | fall | 0.920 | t1_1-t1_2 | 0.382 | t2_1-t2_2 |
| mos_ss_res_typ_1.32V_27C | rise | 2.445 | t1-t1_1 | 0.716 | t2_1-t2_2 |
| mos_ss_res_typ_1.32V_27C | fall | 1.001 | t1_1-t1_2 | 0.377 | t2_1-t2_2 |
| mos_ss_res_typ_1.32V_125C | rise | 2.641 | t1-t1_1 | 0.666 | t2_1-t2_2 |
| mos_ss_res_typ_1.32V_125C | fall | 1.237 | t1_1-t1_2 | 0.458 | t2_1-t2_2 |
| mos_ss_res_bcs_1.2V_-40C | rise | 4.761 | t1-t1_1 | 0.566 | t2_1-t2_2 |
| mos_ss_res_bcs_1.2V_-40C | fall | 1.298 | t1_1-t1_2 | 0.292 | t14-t14_1 |
| mos_ss_res_bcs_1.2V_27C | rise | 5.111 | t1-t1_1 | 0.536 | t2_1-t2_2 |
| mos_ss_res_bcs_1.2V_27C | fall | 1.317 | t1_1-t1_2 | 0.272 | t14-t14_1 |
| mos_ss_res_bcs_1.2V_125C | rise | 4.410 | t1-t1_1 | 0.536 | t2_1-t2_2 |
| mos_ss_res_bcs_1.2V_125C | fall | 1.435 | t1_1-t1_2 | 0.328 | t2_1-t2_2 |
| mos_ss_res_bcs_1.32V_-40C | rise | 2.293 | t1-t1_1 | 0.725 | t2_1-t2_2 |
| mos_ss_res_bcs_1.32V_-40C | fall | 0.984 | t1_1-t1_2 | 0.358 | t2_1-t2_2 |
| mos_ss_res_bcs_1.32V_27C | rise | 2.964 | t1-t1_1 | 0.677 | t2_1-t2_2 |
| mos_ss_res_bcs_1.32V_27C | fall | 1.070 | t1_1-t1_2 | 0.353 | t2_1-t2_2 |
| mos_ss_res_bcs_1.32V_125C | rise | 3.145 | t1-t1_1 | 0.632 | t2_1-t2_2 |
| mos_ss_res_bcs_1.32V_125C | fall | 1.301 | t1_1-t1_2 | 0.435 | t2_1-t2_2 |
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
| mos_ff_res_typ_1.08V_-40C | rise | 1.422 | t1_1-t1_2 | 0.677 | t2_1-t2_2 |
| mos_ff_res_typ_1.08V_-40C | fall | 1.094 | t1_1-t1_2 | 0.464 | t2_1-t2_2 |
| mos_ff_res_typ_1.08V_27C | rise | 1.242 | t1_1-t1_2 | 0.699 | t2_1-t2_2 |
| mos_ff_res_typ_1.08V_27C | fall | 1.145 | t1_1-t1_2 | 0.495 | t2_1-t2_2 |
| mos_ff_res_typ_1.08V_125C | rise | 1.204 | t1_1-t1_2 | 0.688 | t2_1-t2_2 |
| mos_ff_res_typ_1.08V_125C | fall | 1.280 | t1_1-t1_2 | 0.612 | t2_1-t2_2 |
| mos_ff_res_typ_1.2V_-40C | rise | 1.430 | t1_1-t1_2 | 0.850 | t2_1-t2_2 |
| mos_ff_res_typ_1.2V_-40C | fall | 1.003 | t1_1-t1_2 | 0.618 | t2_1-t2_2 |
| mos_ff_res_typ_1.2V_27C | rise | 1.314 | t1_1-t1_2 | 0.835 | t2_1-t2_2 |
| mos_ff_res_typ_1.2V_27C | fall | 1.079 | t1_1-t1_2 | 0.645 | t2_1-t2_2 |
| mos_ff_res_typ_1.2V_125C | rise | 1.226 | t1_1-t1_2 | 0.786 | t2_1-t2_2 |
| mos_ff_res_typ_1.2V_125C | fall | 1.220 | t1_1-t1_2 | 0.722 | t2_1-t2_2 |
| mos_ff_res_typ_1.32V_-40C | rise | 1.367 | t1_1-t1_2 | 0.964 | t2_1-t2_2 |
| mos_ff_res_typ_1.32V_-40C | fall | 1.012 | t1_1-t1_2 | 0.762 | t2_1-t2_2 |
| mos_ff_res_typ_1.32V_27C | rise | 1.288 | t1_1-t1_2 | 0.920 | t2_1-t2_2 |
| mos_ff_res_typ_1.32V_27C | fall | 1.075 | t1_1-t1_2 | 0.774 | t2_1-t2_2 |
| mos_ff_res_typ_1.32V_125C | rise | 1.210 | t1_1-t1_2 | 0.849 | t2_1-t2_2 |
| mos_ff_res_typ_1.32V_125C | fall | 1.179 | t1_1-t1_2 | 0.804 | t2_1-t2_2 |
| mos_ff_res_wcs_1.08V_-40C | rise | 1.473 | t1_1-t1_2 | 0.705 | t2_1-t2_2 |
| mos_ff_res_wcs_1.08V_-40C | fall | 1.049 | t1_1-t1_2 | 0.491 | t2_1-t2_2 |
| mos_ff_res_wcs_1.08V_27C | rise | 1.320 | t1_1-t1_2 | 0.727 | t2_1-t2_2 |
| mos_ff_res_wcs_1.08V_27C | fall | 1.103 | t1_1-t1_2 | 0.523 | t2_1-t2_2 |
| mos_ff_res_wcs_1.08V_125C | rise | 1.256 | t1_1-t1_2 | 0.715 | t2_1-t2_2 |
| mos_ff_res_wcs_1.08V_125C | fall | 1.255 | t1_1-t1_2 | 0.639 | t2_1-t2_2 |
| mos_ff_res_wcs_1.2V_-40C | rise | 1.424 | t1_1-t1_2 | 0.880 | t2_1-t2_2 |
| mos_ff_res_wcs_1.2V_-40C | fall | 0.982 | t1_1-t1_2 | 0.649 | t2_1-t2_2 |
| mos_ff_res_wcs_1.2V_27C | rise | 1.341 | t1_1-t1_2 | 0.865 | t2_1-t2_2 |
| mos_ff_res_wcs_1.2V_27C | fall | 1.055 | t1_1-t1_2 | 0.676 | t2_1-t2_2 |
| mos_ff_res_wcs_1.2V_125C | rise | 1.254 | t1_1-t1_2 | 0.813 | t2_1-t2_2 |
| mos_ff_res_wcs_1.2V_125C | fall | 1.197 | t1_1-t1_2 | 0.749 | t2_1-t2_2 |
| mos_ff_res_wcs_1.32V_-40C | rise | 1.360 | t1_1-t1_2 | 0.992 | t2_1-t2_2 |
| mos_ff_res_wcs_1.32V_-40C | fall | 1.005 | t1_1-t1_2 | 0.794 | t2_1-t2_2 |
| mos_ff_res_wcs_1.32V_27C | rise | 1.298 | t1_1-t1_2 | 0.948 | t2_1-t2_2 |
| mos_ff_res_wcs_1.32V_27C | fall | 1.063 | t1_1-t1_2 | 0.805 | t2_1-t2_2 |
| mos_ff_res_wcs_1.32V_125C | rise | 1.226 | t1_1-t1_2 | 0.876 | t2_1-t2_2 |
| mos_ff_res_wcs_1.32V_125C | fall | 1.162 | t1_1-t1_2 | 0.830 | t2_1-t2_2 |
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
| mos_sf_res_bcs_1.08V_-40C | rise | 1.791 | t1-t1_1 | 0.440 | t2_1-t2_2 |
| mos_sf_res_bcs_1.08V_-40C | fall | 1.315 | t1_1-t1_2 | 0.398 | t2_1-t2_2 |
| mos_sf_res_bcs_1.08V_27C | rise | 2.211 | t1-t1_1 | 0.474 | t2_1-t2_2 |
| mos_sf_res_bcs_1.08V_27C | fall | 1.262 | t1_1-t1_2 | 0.404 | t2_1-t2_2 |
| mos_sf_res_bcs_1.08V_125C | rise | 1.876 | t1-t1_1 | 0.495 | t2_1-t2_2 |
| mos_sf_res_bcs_1.08V_125C | fall | 1.770 | t1-t1_1 | 0.494 | t2_1-t2_2 |
| mos_sf_res_bcs_1.2V_-40C | rise | 1.593 | t1_1-t1_2 | 0.636 | t2_1-t2_2 |
| mos_sf_res_bcs_1.2V_-40C | fall | 1.274 | t1_1-t1_2 | 0.515 | t2_1-t2_2 |
| mos_sf_res_bcs_1.2V_27C | rise | 1.413 | t1_1-t1_2 | 0.655 | t2_1-t2_2 |
| mos_sf_res_bcs_1.2V_27C | fall | 1.290 | t1_1-t1_2 | 0.524 | t2_1-t2_2 |
| mos_sf_res_bcs_1.2V_125C | rise | 1.375 | t1_1-t1_2 | 0.645 | t2_1-t2_2 |
| mos_sf_res_bcs_1.2V_125C | fall | 1.163 | t1_1-t1_2 | 0.597 | t2_1-t2_2 |
| mos_sf_res_bcs_1.32V_-40C | rise | 1.510 | t1_1-t1_2 | 0.802 | t2_1-t2_2 |
| mos_sf_res_bcs_1.32V_-40C | fall | 1.136 | t1_1-t1_2 | 0.631 | t2_1-t2_2 |
| mos_sf_res_bcs_1.32V_27C | rise | 1.412 | t1_1-t1_2 | 0.795 | t2_1-t2_2 |
| mos_sf_res_bcs_1.32V_27C | fall | 1.195 | t1_1-t1_2 | 0.638 | t2_1-t2_2 |
| mos_sf_res_bcs_1.32V_125C | rise | 1.341 | t1_1-t1_2 | 0.752 | t2_1-t2_2 |
| mos_sf_res_bcs_1.32V_125C | fall | 1.196 | t1_1-t1_2 | 0.681 | t2_1-t2_2 |
| mos_sf_res_wcs_1.08V_-40C | rise | 1.738 | t1_1-t1_2 | 0.487 | t2_1-t2_2 |
| mos_sf_res_wcs_1.08V_-40C | fall | 1.394 | t1_1-t1_2 | 0.445 | t2_1-t2_2 |
| mos_sf_res_wcs_1.08V_27C | rise | 1.507 | t1_1-t1_2 | 0.523 | t2_1-t2_2 |
| mos_sf_res_wcs_1.08V_27C | fall | 1.338 | t1_1-t1_2 | 0.452 | t2_1-t2_2 |
| mos_sf_res_wcs_1.08V_125C | rise | 1.486 | t1_1-t1_2 | 0.543 | t2_1-t2_2 |
| mos_sf_res_wcs_1.08V_125C | fall | 1.124 | t1_1-t1_2 | 0.541 | t2_1-t2_2 |
| mos_sf_res_wcs_1.2V_-40C | rise | 1.579 | t1_1-t1_2 | 0.690 | t2_1-t2_2 |
| mos_sf_res_wcs_1.2V_-40C | fall | 1.180 | t1_1-t1_2 | 0.568 | t2_1-t2_2 |
| mos_sf_res_wcs_1.2V_27C | rise | 1.506 | t1_1-t1_2 | 0.711 | t2_1-t2_2 |
| mos_sf_res_wcs_1.2V_27C | fall | 1.218 | t1_1-t1_2 | 0.578 | t2_1-t2_2 |
| mos_sf_res_wcs_1.2V_125C | rise | 1.431 | t1_1-t1_2 | 0.698 | t2_1-t2_2 |
| mos_sf_res_wcs_1.2V_125C | fall | 1.225 | t1_1-t1_2 | 0.650 | t2_1-t2_2 |
| mos_sf_res_wcs_1.32V_-40C | rise | 1.464 | t1_1-t1_2 | 0.862 | t2_1-t2_2 |
| mos_sf_res_wcs_1.32V_-40C | fall | 1.072 | t1_1-t1_2 | 0.689 | t2_1-t2_2 |
| mos_sf_res_wcs_1.32V_27C | rise | 1.436 | t1_1-t1_2 | 0.853 | t2_1-t2_2 |
| mos_sf_res_wcs_1.32V_27C | fall | 1.130 | t1_1-t1_2 | 0.695 | t2_1-t2_2 |
| mos_sf_res_wcs_1.32V_125C | rise | 1.374 | t1_1-t1_2 | 0.807 | t2_1-t2_2 |
| mos_sf_res_wcs_1.32V_125C | fall | 1.191 | t1_1-t1_2 | 0.734 | t2_1-t2_2 |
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
| mos_fs_res_bcs_1.08V_-40C | rise | 3.943 | t1-t1_1 | 0.524 | t2_1-t2_2 |
| mos_fs_res_bcs_1.08V_-40C | fall | 0.933 | t1_1-t1_2 | 0.264 | t14-t14_1 |
| mos_fs_res_bcs_1.08V_27C | rise | 2.994 | t1-t1_1 | 0.507 | t2_1-t2_2 |
| mos_fs_res_bcs_1.08V_27C | fall | 0.910 | t1_1-t1_2 | 0.296 | t2_2-t2_3 |
| mos_fs_res_bcs_1.08V_125C | rise | 2.891 | t1-t1_1 | 0.509 | t2_1-t2_2 |
| mos_fs_res_bcs_1.08V_125C | fall | 1.215 | t1_1-t1_2 | 0.297 | t2_2-t2_3 |
| mos_fs_res_bcs_1.2V_-40C | rise | 2.951 | t1-t1_1 | 0.669 | t2_1-t2_2 |
| mos_fs_res_bcs_1.2V_-40C | fall | 0.696 | t1_1-t1_2 | 0.366 | t7_2-t7_3 |
| mos_fs_res_bcs_1.2V_27C | rise | 3.296 | t1-t1_1 | 0.599 | t2_1-t2_2 |
| mos_fs_res_bcs_1.2V_27C | fall | 0.751 | t1_1-t1_2 | 0.372 | t10_2-t10_3 |
| mos_fs_res_bcs_1.2V_125C | rise | 3.103 | t1-t1_1 | 0.562 | t5_1-t5_2 |
| mos_fs_res_bcs_1.2V_125C | fall | 1.065 | t1_1-t1_2 | 0.375 | t2_1-t2_2 |
| mos_fs_res_bcs_1.32V_-40C | rise | 1.827 | t1-t1_1 | 0.794 | t2_1-t2_2 |
| mos_fs_res_bcs_1.32V_-40C | fall | 0.673 | t1_1-t1_2 | 0.399 | t14_3-t15 |
| mos_fs_res_bcs_1.32V_27C | rise | 2.329 | t1-t1_1 | 0.707 | t8_1-t8_2 |
| mos_fs_res_bcs_1.32V_27C | fall | 0.743 | t1_1-t1_2 | 0.408 | t14_3-t15 |
| mos_fs_res_bcs_1.32V_125C | rise | 2.473 | t1-t1_1 | 0.637 | t6_1-t6_2 |
| mos_fs_res_bcs_1.32V_125C | fall | 1.016 | t1_1-t1_2 | 0.491 | t2_1-t2_2 |
| mos_fs_res_wcs_1.08V_-40C | rise | 4.206 | t1-t1_1 | 0.562 | t2_1-t2_2 |
| mos_fs_res_wcs_1.08V_-40C | fall | 0.767 | t1_1-t1_2 | 0.289 | t2_2-t2_3 |
| mos_fs_res_wcs_1.08V_27C | rise | 3.844 | t1-t1_1 | 0.537 | t2_1-t2_2 |
| mos_fs_res_wcs_1.08V_27C | fall | 0.758 | t1_1-t1_2 | 0.329 | t2_2-t2_3 |
| mos_fs_res_wcs_1.08V_125C | rise | 3.260 | t1-t1_1 | 0.539 | t2_1-t2_2 |
| mos_fs_res_wcs_1.08V_125C | fall | 1.046 | t1_1-t1_2 | 0.314 | t6_2-t6_3 |
| mos_fs_res_wcs_1.2V_-40C | rise | 2.078 | t1-t1_1 | 0.752 | t2_1-t2_2 |
| mos_fs_res_wcs_1.2V_-40C | fall | 0.637 | t15_3-t16 | 0.389 | t6_2-t6_3 |
| mos_fs_res_wcs_1.2V_27C | rise | 2.499 | t1-t1_1 | 0.686 | t2_1-t2_2 |
| mos_fs_res_wcs_1.2V_27C | fall | 0.675 | t1_1-t1_2 | 0.387 | t6_2-t6_3 |
| mos_fs_res_wcs_1.2V_125C | rise | 2.478 | t1-t1_1 | 0.636 | t11_1-t11_2 |
| mos_fs_res_wcs_1.2V_125C | fall | 0.957 | t1_1-t1_2 | 0.423 | t2_1-t2_2 |
| mos_fs_res_wcs_1.32V_-40C | rise | 1.176 | t1-t1_1 | 0.875 | t2_1-t2_2 |
| mos_fs_res_wcs_1.32V_-40C | fall | 0.645 | t1_1-t1_2 | 0.449 | t14_3-t15 |
| mos_fs_res_wcs_1.32V_27C | rise | 1.707 | t1-t1_1 | 0.788 | t11_1-t11_2 |
| mos_fs_res_wcs_1.32V_27C | fall | 0.703 | t1_1-t1_2 | 0.453 | t14_3-t15 |
| mos_fs_res_wcs_1.32V_125C | rise | 1.897 | t1-t1_1 | 0.710 | t7_1-t7_2 |
| mos_fs_res_wcs_1.32V_125C | fall | 0.944 | t1_1-t1_2 | 0.545 | t2_1-t2_2 |

## Against ngspice (--check 2, seed 1)

Checked: mos_ss_1.08V_125C, mos_ss_res_bcs_1.08V_125C, mos_ss_res_bcs_1.32V_-40C, mos_ff_1.32V_-40C, mos_ff_res_wcs_1.08V_125C, mos_ff_res_wcs_1.32V_-40C, mos_sf_1.2V_27C, mos_fs_res_wcs_1.08V_-40C: every node and gap within the line's limits, DNL and INL within 0.1 LSB (spec.toml [limits]); all pass. The answer's worst node error (any node, either edge): mos_ss_1.08V_125C 3.64 ps, mos_ss_res_bcs_1.08V_125C - ps, mos_ss_res_bcs_1.32V_-40C 0.26 ps, mos_ff_1.32V_-40C 0.44 ps, mos_ff_res_wcs_1.08V_125C 0.36 ps, mos_ff_res_wcs_1.32V_-40C 0.42 ps, mos_sf_1.2V_27C 0.38 ps, mos_fs_res_wcs_1.08V_-40C 1.16 ps.

| point | gate | worst item | error | tolerance | pass |
|---|---|---|---|---|---|
| mos_ss_1.08V_125C | node arrival | t1 rise | -3.230 ps | 24.697 ps | yes |
| mos_ss_1.08V_125C | gap | t1-t1_1 fall | -0.217 ps | 3.735 ps | yes |
| mos_ss_1.08V_125C | dnl | t1-t1_1 fall | -0.005 LSB | 0.100 LSB | yes |
| mos_ss_1.08V_125C | inl_endpoint | t1_1 fall | -0.005 LSB | 0.100 LSB | yes |
| mos_ss_1.08V_125C | inl_bestfit | t1 fall | 0.003 LSB | 0.100 LSB | yes |
| mos_ss_res_bcs_1.08V_125C | jam (ngspice leaves a node unsettled too) | rise: t1, t1_1, t1_2 | -  | -  | yes |
| mos_ss_res_bcs_1.32V_-40C | node arrival | t1_1 rise | -0.168 ps | 12.652 ps | yes |
| mos_ss_res_bcs_1.32V_-40C | gap | t15_1-t15_2 rise | 0.083 ps | 2.000 ps | yes |
| mos_ss_res_bcs_1.32V_-40C | dnl | t1-t1_1 rise | -0.005 LSB | 0.100 LSB | yes |
| mos_ss_res_bcs_1.32V_-40C | inl_endpoint | t3_1 rise | -0.005 LSB | 0.100 LSB | yes |
| mos_ss_res_bcs_1.32V_-40C | inl_bestfit | t1 rise | 0.004 LSB | 0.100 LSB | yes |
| mos_ff_1.32V_-40C | node arrival | t15_2 rise | 0.435 ps | 55.354 ps | yes |
| mos_ff_1.32V_-40C | gap | t15_1-t15_2 rise | 0.090 ps | 2.000 ps | yes |
| mos_ff_1.32V_-40C | dnl | t15_1-t15_2 rise | 0.005 LSB | 0.100 LSB | yes |
| mos_ff_1.32V_-40C | inl_endpoint | t14_1 rise | -0.004 LSB | 0.100 LSB | yes |
| mos_ff_1.32V_-40C | inl_bestfit | t14_1 rise | -0.003 LSB | 0.100 LSB | yes |
| mos_ff_res_wcs_1.08V_125C | node arrival | t1_1 rise | -0.105 ps | 10.108 ps | yes |
| mos_ff_res_wcs_1.08V_125C | gap | t1-t1_1 fall | -0.066 ps | 2.000 ps | yes |
| mos_ff_res_wcs_1.08V_125C | dnl | t1-t1_1 fall | -0.003 LSB | 0.100 LSB | yes |
| mos_ff_res_wcs_1.08V_125C | inl_endpoint | t5_1 rise | -0.005 LSB | 0.100 LSB | yes |
| mos_ff_res_wcs_1.08V_125C | inl_bestfit | t1 rise | 0.003 LSB | 0.100 LSB | yes |
| mos_ff_res_wcs_1.32V_-40C | node arrival | t1 fall | 0.044 ps | 5.254 ps | yes |
| mos_ff_res_wcs_1.32V_-40C | gap | t15_1-t15_2 rise | 0.091 ps | 2.000 ps | yes |
| mos_ff_res_wcs_1.32V_-40C | dnl | t15_1-t15_2 rise | 0.005 LSB | 0.100 LSB | yes |
| mos_ff_res_wcs_1.32V_-40C | inl_endpoint | t14_1 rise | -0.005 LSB | 0.100 LSB | yes |
| mos_ff_res_wcs_1.32V_-40C | inl_bestfit | t14_1 rise | -0.003 LSB | 0.100 LSB | yes |
| mos_sf_1.2V_27C | node arrival | t1_1 rise | -0.114 ps | 10.085 ps | yes |
| mos_sf_1.2V_27C | gap | t1-t1_1 rise | -0.094 ps | 2.404 ps | yes |
| mos_sf_1.2V_27C | dnl | t1-t1_1 rise | -0.004 LSB | 0.100 LSB | yes |
| mos_sf_1.2V_27C | inl_endpoint | t4_1 rise | -0.005 LSB | 0.100 LSB | yes |
| mos_sf_1.2V_27C | inl_bestfit | t1 rise | 0.004 LSB | 0.100 LSB | yes |
| mos_fs_res_wcs_1.08V_-40C | node arrival | t1 rise | -0.399 ps | 11.591 ps | yes |
| mos_fs_res_wcs_1.08V_-40C | gap | t1-t1_1 rise | -0.406 ps | 12.048 ps | yes |
| mos_fs_res_wcs_1.08V_-40C | dnl | t1-t1_1 rise | -0.007 LSB | 0.100 LSB | yes |
| mos_fs_res_wcs_1.08V_-40C | inl_endpoint | t2_1 rise | -0.008 LSB | 0.100 LSB | yes |
| mos_fs_res_wcs_1.08V_-40C | inl_bestfit | t1 rise | 0.007 LSB | 0.100 LSB | yes |

![DNL per bin at every point](dnl_heatmap.png)

![worst |DNL| against supply and temperature](worst_dnl.png)

Figures per point and edge: sweep.csv, sweep.json; every node's arrival: arrivals.csv. Libraries: 8.2 s, answers 17.88 s for 135 points, checks 24.2 s.

Made 2026-12-18 16:30 UTC at commit bca3163 by `obrin sweep tests/cases/line16 --pairs all --check 2 --run-dir runs/reports/sweep_pairs_line16`, on 8 cores at load 1.9, 0.6, 0.3 (1, 5, 15 min).
