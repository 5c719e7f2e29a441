# speed against ngspice: the answer, the batch, the sweep, a library, Monte Carlo, CharLib

Made 2026-12-18 15:17 UTC at commit 6ac3a98 by `obrin bench --sweep --library --mc 10 --peer 3x3 --out runs/reports/bench`, on 8 cores at load 2.0, 2.5, 2.6 (1, 5, 15 min). Wall time 826 s.

Files: `bench.json` (copied from `runs/reports/bench`).
