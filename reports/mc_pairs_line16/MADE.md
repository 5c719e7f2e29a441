# the user's whole question: 100 Monte Carlo samples of line16 at each of 135 points (every pair of cornerMOSlv and cornerRES sections), the same draws at every point, 10 a point checked in ngspice

Made 2026-12-21 04:17 UTC at commit f5d25ff by `obrin mc tests/cases/line16 --pairs all --samples 100 --check 10 --run-dir runs/reports/mc_pairs_line16`, on 8 cores at load 15.0, 20.6, 20.6 (1, 5, 15 min). Wall time 8746 s.

Files: `mc.md`, `points.csv`, `yield_heatmap.png` (copied from `runs/reports/mc_pairs_line16`).
