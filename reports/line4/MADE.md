# line4 at tt with the nine-cell library: the driver models played back

Made 2026-12-18 07:40 UTC at commit 194de66 by `obrin char tests/cases/line4 && obrin line tests/cases/line4 --run-dir runs/reports/line4`, on 4 cores at load 4.8, 4.4, 3.3 (1, 5, 15 min). Wall time 1 s, 31 s (one a command).

Files: `report.md`, `metrics.json`, `nodes.csv`, `bins.csv`, `dnl_inl.png`, `error_hist.png`, `tap_waveforms.png` (copied from `runs/reports/line4`).
