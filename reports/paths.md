# a chain of the nine cells: OpenSTA from OBRIN's Liberty against ngspice

Made 2026-12-18 08:04 UTC at commit 1b1602d by `python -m obrin.checks.paths --run-dir runs/reports/paths`, on 4 cores at load 7.5, 6.5, 5.7 (1, 5, 15 min). Wall time 7 s.

```
net input_edge edge  spice_ps  sta_max_ps  sta_min_ps  stage_max_ps  stage_min_ps  stage_spice_ps  max_err_pct  stage_max_err_pct  min_err_pct
 n1       rise fall     72.99       77.91       71.94         77.91         71.94           72.99         6.74               6.74        -1.44
 n2       rise rise    122.63      125.53      116.62         47.62         44.68           49.64         2.36              -4.07        -4.90
 n3       rise rise    187.07      189.32      178.61         63.78         61.99           64.44         1.20              -1.02        -4.52
 n4       rise fall    238.79      242.06      229.78         52.74         51.16           51.72         1.37               1.98        -3.78
 n5       rise rise    367.01      367.70      351.45        125.64        121.67          128.22         0.19              -2.01        -4.24
 n6       rise fall    510.11      510.16      489.99        142.46        138.54          143.10         0.01              -0.45        -3.94
 n7       rise fall    683.75      683.08      634.35        172.92        144.36          173.64        -0.10              -0.41        -7.23
 n8       rise fall   1097.48     1100.15     1045.65        417.08        411.30          413.74         0.24               0.81        -4.72
  y       rise rise   1196.33     1201.49     1146.00        101.33        100.35           98.85         0.43               2.51        -4.21
 n1       fall rise     80.30       85.32       78.58         85.32         78.58           80.30         6.25               6.25        -2.14
 n2       fall fall    135.39      137.01      126.77         51.69         48.18           55.09         1.20              -6.17        -6.37
 n3       fall fall    205.38      206.07      193.82         69.06         67.05           69.99         0.34              -1.33        -5.63
 n4       fall rise    242.43      243.44      230.21         37.37         36.39           37.05         0.42               0.87        -5.04
 n5       fall fall    306.63      307.27      291.59         63.83         61.38           64.20         0.21              -0.58        -4.91
 n6       fall rise    436.68      438.55      414.06        131.27        122.47          130.05         0.43               0.94        -5.18
 n7       fall rise    596.64      598.84      557.20        160.29        143.14          159.96         0.37               0.21        -6.61
 n8       fall rise   1000.13     1004.54      958.13        405.70        400.93          403.49         0.44               0.55        -4.20
  y       fall fall   1094.38     1099.97     1052.27         95.43         94.14           94.25         0.51               1.25        -3.85
PASS: worst arrival n1 fall (input rise) max: 77.91 ps vs 72.99 ps (error +4.92 ps, tolerance 7.299 ps)
```
