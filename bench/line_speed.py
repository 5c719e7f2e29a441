"""Speed and memory of OBRIN's line prediction against one direct ngspice run
of the whole line, measured in the same run and printed as ratios (no limit
is asserted: machines differ). Run: .venv/bin/python bench/line_speed.py [RUN_DIR]"""
from __future__ import annotations

import resource
import sys
import tempfile
import time
from pathlib import Path

from obrin.flow import predict_csm, run_line
from obrin.line.predict import solve_coupled
from obrin.line.spice_ref import run_line_spice

REPEATS = 3   # by count


def child_maxrss_mb() -> float:
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_maxrss / 1024


def main() -> int:
    run_dir = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(tempfile.mkdtemp(prefix="obrin-bench-"))
    run = run_line(run_dir=run_dir, sta=False, report=False, spice=False, methods=())
    nets = [run.nets[n] for n in ["in", "d0"] + run.case.taps]
    nodes = {n: run.line.measure_pin(n) for n in run.case.node_names}
    slew = run.case.input_slew_ps * 1e-12
    times = {"ngspice full line": [], "csm (answer)": [], "csm solve alone": [], "two_pole": []}
    for k in range(REPEATS):
        t = time.perf_counter()
        run_line_spice(run.kit, run.line, run_dir / "bench_spice", name=f"line{k}")
        times["ngspice full line"].append(time.perf_counter() - t)
        t = time.perf_counter()
        predict_csm(run, nets, nodes, slew)
        times["csm (answer)"].append(time.perf_counter() - t)
        times["csm solve alone"].append(run.csm.runtime_s)
        t = time.perf_counter()
        solve_coupled(nets, run.line.joins, run.pin_caps, run.drivers, "in", slew, run.case.corner.vdd,
                      nodes, method="two_pole")
        times["two_pole"].append(time.perf_counter() - t)
    ref = sorted(times["ngspice full line"])[REPEATS // 2]
    print(f"line {run.case.name}, {REPEATS} repeats, medians ("csm (answer)" includes measuring its cell models, once per cell and corner):")
    for k, v in times.items():
        med = sorted(v)[REPEATS // 2]
        print(f"  {k:20s} {med:7.2f} s   ratio to ngspice {med / ref:6.2f}")
    print(f"  peak memory: ngspice (largest child) {child_maxrss_mb():.0f} MB, OBRIN process "
          f"{resource.getrusage(resource.RUSAGE_SELF).ru_maxrss / 1024:.0f} MB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
