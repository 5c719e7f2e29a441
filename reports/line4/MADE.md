# line4 at tt with the nine-cell library: the driver models played back

Made 2026-12-18 22:00 UTC at commit ccedfd0 (with uncommitted changes) by `obrin char tests/cases/line4 && obrin line tests/cases/line4 --run-dir runs/reports/line4`, on 8 cores at load 12.0, 8.3, 5.2 (1, 5, 15 min). Wall time 87 s, 36 s (one a command).

Files: `report.md`, `metrics.json`, `nodes.csv`, `bins.csv`, `dnl_inl.png`, `error_hist.png`, `tap_waveforms.png` (copied from `runs/reports/line4`).
