"""`obrin sweep CASE`: the user's question (max |DNL| < 0.5 LSB) answered at
every point of a grid of corners, supplies and temperatures.

Each point's corner library is built once (the line's cells only, see
obrin.library.line_needs) and reused by later sweeps and lines: its cells'
part serves every point of its MOS section, temperature and supply, its
rppd's part every point of its resistor section and temperature. Every
answer comes from its library. With check=N the spec's extremes and N
seeded points are run directly in ngspice and gated (obrin.sweep.check).
Characterisation runs in the local pool, or on a Dask cluster given its
scheduler's address (obrin.spice.pool.dask_scheduler).
"""
from __future__ import annotations

import time
from dataclasses import dataclass, field
from pathlib import Path

from ..files import matplotlib_config
from ..progress import note
from ..runfolder import RunFolder
from ..spec import runs_root
from .answer import answer_point, line_at
from .check import PointCheck, answer_window, gate_point, reference_job, window_for
from .grid import check_picks
from .tables import write_sweep

# what an `obrin sweep` may write into its folder (obrin.runfolder)
SWEEP_OUTPUTS = ("sweep.csv", "sweep.json", "sweep.md", "arrivals.csv", "check.csv",
                 "dnl_heatmap.png", "worst_dnl.png", "check")


@dataclass
class SweepRun:
    case: object
    run_dir: Path
    points: list                                   # SweepPoint, in sweep order
    answers: list = field(default_factory=list)    # PointAnswer, in points' order
    libraries: dict = field(default_factory=dict)  # point -> {part: its folder}
    built: dict = field(default_factory=dict)      # point -> entry keys built by this sweep
    checks: list = field(default_factory=list)     # PointCheck of the checked points
    check_n: int | None = None
    seed: int = 0
    scheduler: str | None = None
    seconds: dict = field(default_factory=dict)
    files: dict = field(default_factory=dict)
    command: str = ""                              # the command line the sweep was made by


def default_run_dir(case) -> Path:
    """runs/sweep/<case>: beside the line's runs/line/<case>, never inside it."""
    return runs_root() / "sweep" / case.name


def lib_dir_for(lib_root, kit, point) -> Path:
    """The library folder that holds the point's parts (default runs/lib)."""
    from ..library.needs import default_lib_dir
    return Path(lib_root) if lib_root else default_lib_dir()


def run_sweep(case_path, points: list, run_dir=None, lib_root=None, workers: int | None = None,
              check: int | None = None, seed: int = 0, scheduler: str | None = None,
              rebuild: bool = False, command: str | None = None) -> SweepRun:
    """Sweep a case over `points` (obrin.sweep.grid) into run_dir (default
    runs/<case>/sweep): libraries first (their parts in lib_root, default
    runs/lib), then every answer, then the checks; the tables and plots
    last, the run folder marked complete after them."""
    from ..environment import require
    from ..files import writes_to
    from ..geometry.case import builtin_case, load_case
    from ..kit.layers import read_tech_lef
    from ..kit.pdk import load_kit
    from ..spice.pool import dask_scheduler
    from ..spice.run import stopping
    from .grid import SweepInputError
    t0 = time.perf_counter()
    case = load_case(case_path or builtin_case())
    require("sweep", case.kit)
    kit = load_kit(case.kit)
    if not points:
        raise SweepInputError("the sweep has no points")
    if len(set(points)) != len(points):
        raise SweepInputError("a point twice in the sweep: " + ", ".join(
            sorted({p.name for p in points if points.count(p) > 1})))
    for p in points:
        kit.check_corner(p.mos, p.res, where=f"point {p.name}")
    picks = check_picks(points, check, seed) if check is not None else []
    run_dir = Path(run_dir or default_run_dir(case))
    run = SweepRun(case, run_dir, list(points), check_n=check, seed=seed, scheduler=scheduler,
                   command=command or f"obrin sweep {case.path}")
    with stopping(), dask_scheduler(scheduler), \
            RunFolder(run_dir, "obrin sweep", case.name, lambda n: n in SWEEP_OUTPUTS,
                      case_path=str(case.path), points=len(points), scheduler=scheduler) as folder:
        folder.begin()
        matplotlib_config()
        run.run_dir = folder.work        # made in the stage, swapped in at the end
        libraries = _libraries(run, kit, lib_root, workers, rebuild)
        t1 = time.perf_counter()
        layers = read_tech_lef(kit.tech_lef)
        for k, p in enumerate(points, 1):
            note(f"{case.name}: answer {p.name} ({k}/{len(points)})")
            run.answers.append(answer_point(case, p, libraries[p], layers))
        t2 = time.perf_counter()
        # a point not answered (its library leaves a line cell out) has nothing to check
        picks = [a.point for a in run.answers if a.point in set(picks) and not a.withheld]
        if picks:
            run.checks = _check(run, kit, libraries, layers, picks, workers)
        t3 = time.perf_counter()
        run.seconds = {"libraries": t1 - t0, "answers": t2 - t1, "check": t3 - t2}
        with writes_to(run_dir):
            run.files.update(write_sweep(run))
            run.seconds["total"] = time.perf_counter() - t0
            folder.complete(run.files, seconds=run.seconds)
    run.run_dir = run_dir
    run.files = {k: folder.final(v) for k, v in run.files.items()}
    for c in run.checks:
        c.run_dir = str(folder.final(c.run_dir))
    return run


def _libraries(run, kit, lib_root, workers, rebuild) -> dict:
    """Each point's corner library, its parts built where missing (one at a
    time, each build's runs in the pool or on the Dask cluster): a part
    shared by several points is built, or with rebuild made again, once."""
    from ..library import line_needs
    from ..library.points import point_libraries
    libs, run.libraries, run.built = point_libraries(
        run.case.name, run.points, kit, lib_dir_for(lib_root, kit, None), line_needs(run.case), workers,
        rebuild)
    return libs


def _check(run, kit, libraries, layers, picks, workers) -> list:
    """The picked points' direct ngspice runs in one pool, then their gates."""
    from ..spice.pool import run_pool
    answers = {a.point: a for a in run.answers}
    jobs, checks = [], []
    for p in picks:
        d = run.run_dir / "check" / p.name
        jobs.append(dict(kit=kit, line=line_at(run.case, p, libraries[p], layers), run_dir=str(d),
                         half=answer_window(answers[p], run.case),
                         fallback=window_for(answers[p], run.case)))
        checks.append(PointCheck(p, str(d)))
    out = run_pool(reference_job, jobs, workers, step=f"{run.case.name}: ngspice at the checked points",
                   unit="runs")
    nodes = run.case.node_names
    for c, (arrival, unsettled, charge) in zip(checks, out):
        c.arrival, c.unsettled, c.supply_charge = arrival, unsettled, charge
        c.gates, c.jam_agrees = gate_point(answers[c.point], arrival, unsettled, nodes, charge)
    return checks
