# line16 over every pair of cornerMOSlv and cornerRES sections (135 points): 45 cell parts and 9 rppd parts, the crossed extremes checked in ngspice

Made 2026-12-18 13:26 UTC at commit 64fb7a0 by `obrin sweep tests/cases/line16 --pairs all --check 2 --run-dir runs/reports/sweep_pairs_line16`, on 2 cores at load 1.6, 2.4, 3.4 (1, 5, 15 min). Wall time 113 s.

Files: `sweep.md`, `sweep.csv`, `check.csv`, `dnl_heatmap.png`, `worst_dnl.png` (copied from `runs/reports/sweep_pairs_line16`).
