# obrin size on line16 over the spec's 45 points: the search, the mismatch margin, the chosen sizing checked by ngspice

Made 2026-12-21 03:52 UTC at commit ea6f707 by `obrin size tests/cases/line16 --run-dir runs/reports/size_line16`, on 8 cores at load 20.2, 19.2, 18.9 (1, 5, 15 min). Wall time 3275 s.

Files: `size.md`, `case.toml`, `search.csv`, `tradeoff.csv` (copied from `runs/reports/size_line16`).
