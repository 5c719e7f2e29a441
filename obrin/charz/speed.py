"""How fast the nine cells' NLDM tables are made at one corner (part of
`obrin bench`): the whole characterisation timed once, wall clock, with its
ngspice runs logged, so each cell's runs and their seconds (summed run
times) are printed beside the total.

The peer's figure is a fixed reference, not re-run here: CharLib 1.0.0 made
the same nine cells at 3 x 3 (375 transients) in 41 s on 8 cores on this
kind of machine (facts.md). OBRIN's target (issue 8): at most 2 minutes on 8
cores for its 7 x 7 tables of every arc and state.
"""
from __future__ import annotations

import os
import time
from pathlib import Path

from ..spice.pool import default_workers
from ..spice.run import SPICE_LOG_ENV, read_run_log
from .cells import CELLS

CHARLIB_S = 41.0            # CharLib, nine cells, 3 x 3, 8 cores (facts.md)
CHARLIB_CORES = 8
TARGET_S = 120.0            # nine cells, one corner, 8 cores


def bench_charz(out, corner=None, workers: int | None = None, kit=None, cells=tuple(CELLS),
                step: str | None = None) -> dict:
    """Characterise the nine cells (or `cells`) afresh under `out` (a folder
    of its own) and time it; returns the figures (seconds, runs per cell,
    ratios; the targets judged for the nine only)."""
    from ..kit.corner import Corner
    from ..kit.pdk import load_kit
    from .characterise import characterise
    kit = kit or load_kit()
    corner = corner or Corner()
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    log = out / "charz_runs.log"
    log.unlink(missing_ok=True)
    saved = os.environ.get(SPICE_LOG_ENV)
    os.environ[SPICE_LOG_ENV] = str(log)
    try:
        t0 = time.perf_counter()
        characterise(kit, corner, tuple(cells), out / "charz", workers, step=step)
        wall = time.perf_counter() - t0
    finally:
        if saved is None:
            os.environ.pop(SPICE_LOG_ENV, None)
        else:
            os.environ[SPICE_LOG_ENV] = saved
    runs = read_run_log(log)
    per_cell = {c: {"runs": 0, "run_s": 0.0} for c in cells}
    other = {"driver_waveform": {"runs": 0, "run_s": 0.0}}
    for r in runs:
        if r.end is None:
            continue
        cell = next((c for c in sorted(cells, key=len, reverse=True)
                     if r.name.startswith(c) or r.name == f"leakage_{c}"), None)
        slot = per_cell[cell] if cell else other["driver_waveform"]
        slot["runs"] += 1
        slot["run_s"] += r.end - r.start
    n = sum(v["runs"] for v in per_cell.values()) + other["driver_waveform"]["runs"]
    nine = tuple(cells) == tuple(CELLS)
    cores = len(os.sched_getaffinity(0)) if hasattr(os, "sched_getaffinity") else os.cpu_count()
    return {"corner": corner.name, "cells": len(cells), "wall_s": wall, "runs": n,
            "cores": cores, "workers": workers or default_workers(),
            "per_cell": per_cell, **other,
            "charlib_s": CHARLIB_S, "charlib_cores": CHARLIB_CORES,
            "ratio_to_charlib": wall / CHARLIB_S if nine else None, "target_s": TARGET_S,
            "target_met": bool(wall <= TARGET_S) if nine and cores == 8 else None}


def format_charz(res: dict) -> str:
    lines = [f"characterisation of {res['cells']} cells at {res['corner']}: {res['wall_s']:.1f} s "
             f"wall, {res['runs']} ngspice runs, {res['workers']} workers on {res['cores']} cores",
             f"{'cell':24s} {'runs':>5s} {'run s':>8s}"]
    for cell, v in res["per_cell"].items():
        lines.append(f"{cell:24s} {v['runs']:5d} {v['run_s']:8.1f}")
    d = res["driver_waveform"]
    lines.append(f"{'(driver waveform)':24s} {d['runs']:5d} {d['run_s']:8.1f}")
    if res["ratio_to_charlib"] is None:
        lines.append("(not the nine cells: no comparison with CharLib, no target)")
        return "\n".join(lines)
    met = {True: "met", False: "NOT met", None: f"not judged on {res['cores']} cores"}[res["target_met"]]
    lines.append(f"x{res['ratio_to_charlib']:.2f} CharLib's {res['charlib_s']:g} s (nine cells, 3 x 3, "
                 f"{res['charlib_cores']} cores); target at most {res['target_s']:g} s on 8 cores: {met}")
    return "\n".join(lines)
