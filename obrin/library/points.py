"""The corner libraries of several points (a sweep's, a Monte Carlo's over
the grid): each point's cells' and rppd's parts in one library folder, the
plan said before anything is built, a part shared by several points built
(or with rebuild made again) once."""
from __future__ import annotations

import sys
from pathlib import Path

from ..progress import note
from .build import library_for, part_plan
from .needs import Needs, part_needs, planned_runs
from .store import PARTS, part_corner, part_dir


def plan_line(case_name: str, points: list, root: Path, kit, needs: Needs, rebuild: bool) -> str:
    """One line of what building the points' parts takes: the points, the
    parts to build of all they use, the ngspice runs and the parts' names."""
    parts = {}
    for p in points:
        for part in PARTS:
            parts.setdefault(part_dir(root, kit, p.corner, part), (part, p.corner))
    plans = {d: part_plan(kit, part_corner(c, part), part_needs(needs, part), d, rebuild)
             for d, (part, c) in parts.items()}
    todo = [d for d in parts if plans[d]]
    runs = sum(planned_runs(kit, plans[d], parts[d][1]) for d in todo)
    cells = sum(1 for d in todo if parts[d][0] == "cells")
    return (f"obrin: {case_name}: {len(points)} points ({', '.join(p.name for p in points)}); "
            f"library parts to build: {len(todo)} of {len(parts)}"
            + (f" ({cells} cells', {len(todo) - cells} rppd's), {runs} ngspice runs "
               f"({', '.join(d.name for d in todo)})" if todo else ""))


def point_libraries(case_name: str, points: list, kit, root, needs: Needs, workers=None,
                    rebuild: bool = False) -> tuple:
    """({point: CornerLibrary}, {point: {part: folder}}, {point: entry keys
    built}) of `points` in the library folder root, the plan printed on
    stderr first."""
    root = Path(root)
    print(plan_line(case_name, points, root, kit, needs, rebuild), file=sys.stderr, flush=True)
    libs, folders, built, remade = {}, {}, {}, set()
    for k, p in enumerate(points, 1):
        note(f"{case_name}: corner library of {p.name} ({k}/{len(points)})")
        again = set()
        if rebuild:
            again = {part for part in PARTS if part_dir(root, kit, p.corner, part) not in remade}
            remade |= {part_dir(root, kit, p.corner, part) for part in again}
        lib = library_for(kit, p.corner, needs, root, workers, again)
        libs[p] = lib
        folders[p] = {part: str(x.path) for part, x in lib.parts.items()}
        built[p] = list(lib.built)
    return libs, folders, built
