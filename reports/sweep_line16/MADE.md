# the 45-point sweep of line16, eight points checked in ngspice

Made 2026-12-18 08:21 UTC at commit 177fb09 (with uncommitted changes) by `obrin sweep tests/cases/line16 --check 6 --run-dir runs/reports/sweep_line16`, on 4 cores at load 6.8, 6.7, 6.4 (1, 5, 15 min). Wall time 1064 s.

Files: `sweep.md`, `sweep.csv`, `check.csv`, `dnl_heatmap.png`, `worst_dnl.png` (copied from `runs/reports/sweep_line16`).
