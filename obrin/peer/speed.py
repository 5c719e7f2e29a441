"""CharLib and OBRIN side by side on the same cells, grid and cores (part
of `obrin bench --peer`): CharLib's wall time (its environment made first,
not timed) against OBRIN's NLDM characterisation of the same slews and
loads (its driver-shaped input edges measured as part of it, every arc and
sensitising state, leakage), one after the other, never at once."""
from __future__ import annotations

import os
import time
from pathlib import Path


def bench_peer(out, cells, grid=(3, 3), workers=None, venv=None, kit=None, corner=None,
               log=print) -> dict:
    from ..charz.characterise import characterise
    from ..kit.corner import Corner
    from ..kit.pdk import load_kit
    from ..spice.pool import default_workers
    from .charlib import peer_python, run_charlib
    from .run import grid_of, peer_cells
    kit = kit or load_kit()
    corner = corner or Corner()
    workers = workers or default_workers()
    out = Path(out)
    peer_python(venv, log)                  # made (or found) before the clock starts
    spec = peer_cells(kit, cells)
    config = {c: (*spec[c], *grid_of(c, grid)) for c in cells}
    log(f"obrin bench: CharLib on {len(cells)} cells at {grid[0]} x {grid[1]}")
    charlib_s = run_charlib(kit, corner, config, out / "charlib", workers, venv, log)["seconds"]
    slews = grid_of(cells[0], grid)[0]
    log(f"obrin bench: OBRIN's characterisation of the same grid")
    t0 = time.perf_counter()
    characterise(kit, corner, tuple(cells), out / "obrin", workers, slews=slews,
                 loads={c: grid_of(c, grid)[1] for c in cells})
    obrin_s = time.perf_counter() - t0
    cores = len(os.sched_getaffinity(0)) if hasattr(os, "sched_getaffinity") else os.cpu_count()
    return {"cells": list(cells), "grid": list(grid), "workers": workers, "cores": cores,
            "charlib_s": charlib_s, "obrin_s": obrin_s, "ratio": obrin_s / charlib_s}


def format_peer(res: dict) -> str:
    return (f"CharLib beside OBRIN, {len(res['cells'])} cells at {res['grid'][0]} x {res['grid'][1]}, "
            f"{res['workers']} workers on {res['cores']} cores: CharLib {res['charlib_s']:.1f} s, "
            f"OBRIN {res['obrin_s']:.1f} s (x{res['ratio']:.2f} CharLib's time; OBRIN's includes its "
            f"driver-shaped input edges, every sensitising state and leakage)")
