# the driver models played back in ngspice at the sweep's slow and fast ends (line4 and line16 checked at mos_ss/res_wcs/125 C/1.08 V and mos_ff/res_bcs/-40 C/1.32 V)

Made 2026-12-18 21:58 UTC at commit ccedfd0 (with uncommitted changes) by `obrin line runs/reports/cases/line4_ss --run-dir runs/reports/playback_corners/line4_ss && obrin line runs/reports/cases/line4_ff --run-dir runs/reports/playback_corners/line4_ff && obrin line runs/reports/cases/line16_ss --run-dir runs/reports/playback_corners/line16_ss && obrin line runs/reports/cases/line16_ff --run-dir runs/reports/playback_corners/line16_ff`, on 8 cores at load 8.5, 5.9, 4.1 (1, 5, 15 min). Wall time 15 s, 14 s, 63 s, 35 s (one a command).

Files: `line4_ss/report.md`, `line4_ss/metrics.json`, `line4_ff/report.md`, `line4_ff/metrics.json`, `line16_ss/report.md`, `line16_ss/metrics.json`, `line16_ff/report.md`, `line16_ff/metrics.json` (copied from `runs/reports/playback_corners`).
