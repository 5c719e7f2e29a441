# line16 over every pair of cornerMOSlv and cornerRES sections (135 points): 45 cell parts and 9 rppd parts, the crossed extremes checked in ngspice

Made 2026-12-18 16:30 UTC at commit bca3163 by `obrin sweep tests/cases/line16 --pairs all --check 2 --run-dir runs/reports/sweep_pairs_line16`, on 8 cores at load 1.9, 0.6, 0.3 (1, 5, 15 min). Wall time 58 s.

Files: `sweep.md`, `sweep.csv`, `check.csv`, `dnl_heatmap.png`, `worst_dnl.png` (copied from `runs/reports/sweep_pairs_line16`).
