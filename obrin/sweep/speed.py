"""How fast a sweep is (part of `obrin bench`):

- bench_sweep: the sweep's points answered with their libraries built
  (each library opened from disk and the line answered, in this process,
  one point after another) against full-line ngspice runs at a 1 ps step,
  run on a few of the points one at a time and scaled to every point by
  count (the figure says how many were run);
- bench_library: one corner's library characterised afresh (the line's
  cells, then all nine), in a child pinned to N cores with N workers.

Nothing here asserts a time."""
from __future__ import annotations

import json
import os
import subprocess
import sys
import time
from pathlib import Path


def bench_sweep(case, points: list, lib_root, out, ngspice_points: int = 2, workers=None,
                log=print) -> dict:
    """Time the sweep of `case` over `points` (libraries built first where
    missing, not timed) against ngspice on the first `ngspice_points` of
    them, in `out`."""
    from ..kit.layers import read_tech_lef
    from ..kit.pdk import load_kit
    from ..library import line_needs, open_library, library_for
    from ..line.spice_ref import run_line_spice
    from .answer import answer_point, line_at
    from .run import lib_dir_for
    kit = load_kit(case.kit)
    built = []
    for p in points:
        lib = library_for(kit, p.corner, line_needs(case), lib_dir_for(lib_root, kit, p), workers)
        if lib.built:
            built.append(p.name)
    layers = read_tech_lef(kit.tech_lef)
    log(f"bench: sweep of {case.name} over {len(points)} points, libraries built")
    t0 = time.perf_counter()
    answers = []
    for p in points:
        lib = open_library(lib_dir_for(lib_root, kit, p), kit, p.corner)
        answers.append(answer_point(case, p, lib, layers))
    sweep_s = time.perf_counter() - t0
    ng = []
    for p in points[:ngspice_points]:
        lib = open_library(lib_dir_for(lib_root, kit, p), kit, p.corner)
        log(f"bench: ngspice, the whole line at {p.name} (1 ps step)")
        t = time.perf_counter()
        run_line_spice(kit, line_at(case, p, lib, layers), Path(out) / "sweep" / p.name, tstep=1e-12)
        ng.append(time.perf_counter() - t)
    ng_total = sum(ng) / len(ng) * len(points) if ng else None
    return {"case": case.name, "points": len(points), "libraries_built_first": built,
            "sweep_s": sweep_s, "per_point_s": sweep_s / len(points),
            "jammed": [a.point.name for a in answers if a.jam is not None],
            "ngspice_points_run": [p.name for p in points[:ngspice_points]], "ngspice_each_s": ng,
            "ngspice_scaled_s": ng_total,
            "ratio": None if ng_total is None else ng_total / sweep_s,
            "how": f"ngspice run on {len(ng)} of {len(points)} points, its mean scaled by count"}


def format_sweep(r: dict) -> str:
    lines = [f"sweep of {r['case']} over {r['points']} points, libraries built: {r['sweep_s']:.2f} s "
             f"({r['per_point_s'] * 1e3:.0f} ms a point: library read + answer)"]
    if r["ratio"] is not None:
        lines.append(f"  ngspice, the same points at 1 ps: {r['ngspice_scaled_s']:.0f} s ({r['how']}); "
                     f"ratio {r['ratio']:.0f}x")
    return "\n".join(lines)


def bench_library(case, out, cores=(8, 2)) -> list:
    """One corner's library characterised afresh for each core count: the
    line's cells, then all nine, then all nine extracted from the kit's
    layout (extraction and LVS timed apart); each in a child process pinned
    to that many of this machine's cores (fewer if it has fewer), with as
    many workers."""
    have = sorted(os.sched_getaffinity(0))
    rows = []
    for n in cores:
        use = have[:n]
        for what in ("line", "nine", "extracted"):
            d = Path(out) / f"library_{what}_{n}cores"
            cmd = [sys.executable, "-m", "obrin.sweep.speed", str(case.path), what, str(d), str(len(use))]
            t = time.perf_counter()
            done = subprocess.run(cmd, capture_output=True, text=True,
                                  preexec_fn=lambda u=use: os.sched_setaffinity(0, u))
            wall = time.perf_counter() - t
            if done.returncode != 0:
                from .. import ObrinError
                raise ObrinError(f"bench: library build ({what}, {n} cores) failed:\n{done.stderr[-2000:]}")
            rows.append({"cells": what, "cores_asked": n, "cores": len(use), "workers": len(use),
                         "wall_s": wall, **json.loads(done.stdout.splitlines()[-1])})
    return rows


def format_library(rows: list) -> str:
    out = ["corner library characterised afresh (one corner):"]
    names = {"line": "the line cells", "nine": "all nine cells", "extracted": "nine extracted"}
    for r in rows:
        ext = f", extraction and LVS {r['extract_s']:.1f} s of it" if "extract_s" in r else ""
        out.append(f"  {names[r['cells']]:15s} on {r['cores']} cores ({r['workers']} workers): "
                   f"{r['build_s']:.1f} s ({r['entries']} entries{ext})")
    return "\n".join(out)


def _build(case_path: str, what: str, lib_dir: str, workers: int) -> None:
    """The child of bench_library: build afresh and print the figures as JSON."""
    import shutil
    from ..geometry.case import load_case
    from ..kit.pdk import load_kit
    from ..library import Needs, library_for, line_needs, needs_of
    from ..library.build import extracted_corner
    from ..threads import pin_blas
    pin_blas()
    case = load_case(case_path)
    kit = load_kit(case.kit)
    shutil.rmtree(lib_dir, ignore_errors=True)
    t = time.perf_counter()
    more = {}
    corner, needs = case.corner, line_needs(case) if what == "line" else needs_of(case)
    if what == "extracted":
        corner, needs = extracted_corner(kit, case.corner, lib_dir), Needs(nldm=needs_of(case).nldm)
        more["extract_s"] = time.perf_counter() - t
    lib = library_for(kit, corner, needs, lib_dir, workers)
    print(json.dumps({"build_s": time.perf_counter() - t, "entries": len(lib.manifest["entries"]),
                      "built": lib.built, **more}))


if __name__ == "__main__":
    _build(sys.argv[1], sys.argv[2], sys.argv[3], int(sys.argv[4]))
