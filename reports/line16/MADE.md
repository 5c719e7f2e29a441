# the user's line at tt: verdict, methods, OpenSTA

Made 2026-12-21 04:14 UTC at commit 12938d3 by `obrin line tests/cases/line16 --run-dir runs/reports/line16`, on 8 cores at load 21.4, 22.6, 21.0 (1, 5, 15 min). Wall time 304 s.

Files: `report.md`, `metrics.json`, `nodes.csv`, `bins.csv`, `dnl_inl.png`, `error_hist.png`, `tap_waveforms.png` (copied from `runs/reports/line16`).
