# the user's line at tt: verdict, methods, OpenSTA

Made 2026-12-18 23:04 UTC at commit 333a93f by `obrin line tests/cases/line16 --run-dir runs/reports/line16`, on 8 cores at load 7.6, 9.0, 7.5 (1, 5, 15 min). Wall time 37 s.

Files: `report.md`, `metrics.json`, `nodes.csv`, `bins.csv`, `dnl_inl.png`, `error_hist.png`, `tap_waveforms.png` (copied from `runs/reports/line16`).
