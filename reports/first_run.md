# obrin line from an empty corner library: what a first run costs

Made 2026-12-18 09:12 UTC at commit 0c5b135 by `obrin line tests/cases/line16 --run-dir runs/reports/first_run/line --lib-dir runs/reports/first_run/lib`, on 8 cores at load 2.4, 2.3, 1.8 (1, 5, 15 min). Wall time 52 s.

`obrin line` on the user's line16 with an empty corner library folder: the library of the line's cells (buf_2, inv_1: NLDM, current-source models, rppd) built first, then every step of the checked run. Wall time 52 s, of which the library 17 s (run.json `seconds`: library 17.1, total 47.7). numba's cache started empty (NUMBA_CACHE_DIR in the run folder): compiling the answer's step loop took 8.2 s of it (metrics.json `answer_solver.compile_s`). Not counted: `./setup.sh` making the environment.
