"""`obrin peer charlib`: CharLib beside OBRIN on the nine cells (or some),
at the case's corner, into one run folder:

    charlib/        CharLib's folder: its configuration, .spiceinit, logs, results
    charlib.lib     CharLib's Liberty as it wrote it
    obrin.lib       the corner library's Liberty, as OBRIN wrote it
    points.csv      every table point of both (compare.point_table)
    referee.csv     the points past 5 %, against a real driver (referee.py)
    compare.json    the figures: per cell and table, capacitances, referee, seconds
    compare.md      the same as a report
"""
from __future__ import annotations

import json
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import ObrinError

PEER_OUTPUTS = ("charlib", "charlib.lib", "obrin.lib", "points.csv", "referee.csv", "referee",
                "compare.json", "compare.md")


@dataclass
class PeerRun:
    case: object
    run_dir: Path
    cells: list
    grid: tuple
    files: dict = field(default_factory=dict)
    seconds: dict = field(default_factory=dict)
    doc: dict = field(default_factory=dict)


def parse_grid(text: str) -> tuple:
    """'3x3' -> (3, 3): slews x loads, each 2 to 7 (OBRIN's own index has 7)."""
    try:
        n, m = (int(x) for x in text.lower().split("x"))
    except ValueError:
        raise ObrinError(f"--grid {text!r}: give slews x loads, e.g. 3x3") from None
    if not (2 <= n <= 7 and 2 <= m <= 7):
        raise ObrinError(f"--grid {text!r}: each side from 2 to 7 (OBRIN's index has 7 points)")
    return n, m


def grid_of(cell: str, grid: tuple) -> tuple:
    """(slews, loads) of a cell: n of OBRIN's slews and m of the cell's own
    loads, spread over each index from its first point to its last."""
    from ..charz.cells import SLEW_INDEX, cell_spec
    def pick(index, k):
        index = np.asarray(index, float)
        return index[np.unique(np.round(np.linspace(0, index.size - 1, k)).astype(int))]
    return pick(SLEW_INDEX, grid[0]), pick(cell_spec(cell).load_index(), grid[1])


def peer_cells(kit, cells) -> dict:
    """config_text's cells: inputs, output, function, area, slews, loads."""
    from ..charz.cells import cell_area, cell_inputs, cell_spec
    return {c: (cell_inputs(kit, cell_spec(c)), cell_spec(c).output, cell_spec(c).function,
                cell_area(kit, c)) for c in cells}


def default_run_dir(case) -> Path:
    from ..spec import runs_root
    return runs_root() / "peer" / case.name


def run_peer(case_path=None, cells=None, grid=(3, 3), run_dir=None, lib_dir=None, workers=None,
             venv=None, referee_points: bool = True, log=print, command: str = "obrin peer charlib") -> PeerRun:
    from ..charz.cells import CELLS
    from ..environment import require, run_context
    from ..files import write_whole, writes_to
    from ..geometry.case import builtin_case, load_case
    from ..kit.pdk import load_kit
    from ..library import ensure_library
    from ..runfolder import RunFolder
    from ..spice.pool import default_workers
    from ..spice.run import stopping
    from . import compare, report
    from .charlib import run_charlib
    from .charlib_liberty import read_charlib_liberty
    from .referee import referee
    t0 = time.perf_counter()
    case = load_case(case_path or builtin_case())
    require("char", case.kit)
    kit = load_kit(case.kit)
    cells = list(cells or CELLS)
    unknown = [c for c in cells if c not in CELLS]
    if unknown:
        raise ObrinError(f"--cells: {', '.join(unknown)} not among the cells OBRIN characterises "
                         f"({', '.join(CELLS)})")
    workers = workers or default_workers()
    run_dir = Path(run_dir or default_run_dir(case))
    run = PeerRun(case, run_dir, cells, tuple(grid))
    with stopping(), RunFolder(run_dir, "obrin peer charlib", case.name, lambda n: n in PEER_OUTPUTS,
                               case_path=str(case.path), cells=cells, grid=list(grid)) as folder:
        folder.begin()
        work = folder.work
        library = ensure_library(case, lib_dir=lib_dir, workers=workers, kit=kit)
        ours = library.liberty
        spec = peer_cells(kit, cells)
        config = {c: (*spec[c], *grid_of(c, grid)) for c in cells}
        got = run_charlib(kit, case.corner, config, work / "charlib", workers, venv, log)
        run.seconds["charlib"] = got["seconds"]
        with writes_to(run_dir):
            write_whole(work / "charlib.lib", got["liberty"].read_text())
            write_whole(work / "obrin.lib", library.liberty_path.read_text())
        peer = read_charlib_liberty(work / "charlib.lib",
                                    {c: (spec[c][1], spec[c][2]) for c in cells}, case.corner)
        points = compare.point_table(ours, peer, cells)
        past = points[points.rel.abs() > compare.DIFFER]
        t1 = time.perf_counter()
        refereed = (referee(kit, case.corner, ours, peer, past, work / "referee", workers)
                    if referee_points else None)
        run.seconds["referee"] = time.perf_counter() - t1
        with writes_to(run_dir):
            run.files["points"] = write_whole(work / "points.csv", points.to_csv(index=False, float_format="%.6g"))
            if refereed is not None:
                run.files["referee"] = write_whole(work / "referee.csv",
                                                   refereed.to_csv(index=False, float_format="%.6g"))
            run.seconds["total"] = time.perf_counter() - t0
            run.doc = report.compare_doc(run, library, points, refereed, peer, ours, got)
            run.doc["made"] = run_context(command)
            run.files["json"] = write_whole(work / "compare.json", json.dumps(run.doc, indent=1) + "\n")
            run.files["md"] = write_whole(work / "compare.md", report.compare_md(run.doc))
            folder.complete(run.files, seconds=run.seconds)
        run.files = {k: folder.final(v) for k, v in run.files.items()}
    return run

