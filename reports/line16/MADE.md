# the user's line at tt: verdict, methods, OpenSTA

Made 2026-12-18 07:41 UTC at commit 194de66 by `obrin line tests/cases/line16 --run-dir runs/reports/line16`, on 4 cores at load 5.6, 4.7, 3.4 (1, 5, 15 min). Wall time 53 s.

Files: `report.md`, `metrics.json`, `nodes.csv`, `bins.csv`, `dnl_inl.png`, `error_hist.png`, `tap_waveforms.png` (copied from `runs/reports/line16`).
