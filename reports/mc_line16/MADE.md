# 100 Monte Carlo samples of line16, each against its own ngspice run

Made 2026-12-18 07:44 UTC at commit 194de66 by `obrin mc tests/cases/line16 --run-dir runs/reports/mc_line16`, on 4 cores at load 6.6, 5.5, 4.0 (1, 5, 15 min). Wall time 111 s.

Files: `mc.md`, `samples.csv`, `spacings.csv`, `sigma_per_gap.png`, `max_dnl_hist.png` (copied from `runs/reports/mc_line16`).
