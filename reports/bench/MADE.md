# speed against ngspice: the answer, the batch, the sweep, a library, Monte Carlo, CharLib

Made 2026-12-18 09:10 UTC at commit 1c3ace9 (with uncommitted changes) by `obrin bench --sweep --library --mc 10 --peer 3x3 --out runs/reports/bench`, on 8 cores at load 2.1, 2.4, 1.8 (1, 5, 15 min). Wall time 614 s.

Files: `bench.json` (copied from `runs/reports/bench`).
