# line16 with its ladder sized (graded widths, two dummies at each end, a buf_8 first stage) at tt against ngspice

Made 2026-12-21 04:17 UTC at commit 12938d3 by `obrin line tests/cases/line16_sized --run-dir runs/reports/line16_sized`, on 8 cores at load 9.6, 18.5, 19.8 (1, 5, 15 min). Wall time 189 s.

Files: `report.md`, `metrics.json`, `nodes.csv`, `bins.csv`, `dnl_inl.png`, `error_hist.png`, `tap_waveforms.png` (copied from `runs/reports/line16_sized`).
