# line4 at tt with the nine-cell library: the driver models played back

Made 2026-12-18 23:03 UTC at commit 333a93f by `obrin char tests/cases/line4 && obrin line tests/cases/line4 --run-dir runs/reports/line4`, on 8 cores at load 9.1, 9.4, 7.6 (1, 5, 15 min). Wall time 55 s, 27 s (one a command).

Files: `report.md`, `metrics.json`, `nodes.csv`, `bins.csv`, `dnl_inl.png`, `error_hist.png`, `tap_waveforms.png` (copied from `runs/reports/line4`).
