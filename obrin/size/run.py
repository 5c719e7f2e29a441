"""`obrin size CASE`: the ladder sized for the user's goal, max |DNL| < 0.5
LSB, over the sweep's points (spec.toml's pairs by default), with a margin
for local mismatch, answered by OBRIN and the result checked by ngspice.

1. Every point's corner library, with every width of the grid at the case's
   rppd length, and the cells a first stage may be (the plan said first).
2. The search (obrin.size.search): every sizing answered at every point.
3. The mismatch margin: the best few sizings (spec.toml [size] finalists)
   answered at their worst points (mc_points) over `samples` Monte Carlo
   samples each; the one whose least yield (both edges under the goal) is
   highest is chosen, the worst max |DNL| breaking ties.
4. The chosen sizing written as a case file, and checked by ngspice: an
   `obrin sweep` of it at its three worst points and the spec's extremes
   the points hold, every point run directly in ngspice and gated; an
   `obrin mc` of it at its worst point (the case's corner comes first),
   samples checked by the rule.
5. size.md (the verdict first), size.json, the search's every trial
   (search.csv) and the trade-off against the original ladder
   (tradeoff.csv).
"""
from __future__ import annotations

import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..runfolder import RunFolder
from ..spec import goal_lsb, runs_root
from .space import SizeError, Sizing, size_spec, width_grid

SIZE_OUTPUTS = ("size.md", "size.json", "case.toml", "search.csv", "tradeoff.csv", "check", "mc")
EDGES = ("rise", "fall")


@dataclass
class SizeRun:
    case: object
    run_dir: Path
    points: list
    budget: int
    samples: int
    seed: int
    search: object = None                     # obrin.size.search.Search
    finalists: list = field(default_factory=list)   # dicts: sizing, score, mc {point: figures}
    chosen: object = None                     # Sizing
    original: object = None                   # Score of the case's own ladder
    front: list = field(default_factory=list)  # Scores between the original and the chosen
    check: object = None                      # SweepRun of the chosen case
    mc: object = None                         # McPointsRun of the chosen case
    seconds: dict = field(default_factory=dict)
    files: dict = field(default_factory=dict)
    command: str = ""

    @property
    def met(self) -> bool:
        return self.chosen is not None and self.score(self.chosen).worst < goal_lsb()

    def score(self, z):
        return self.search.tried[z]

    @property
    def check_ok(self) -> bool:
        return (self.check is not None and all(c.ok for c in self.check.checks)
                and (self.mc is None or self.mc.ok))


def default_run_dir(case) -> Path:
    return runs_root() / "size" / case.name


def _mc_job(case, sizing, point, lib, layers, pins, draws_seed: int, samples: int) -> dict:
    """The sizing's Monte Carlo at one point, answered only: per sample the
    max |DNL| of each edge (None for a jam)."""
    from ..dcalc.csm import CsmError
    from ..line.metrics import linearity
    from ..mc.draws import draw_sample, sample_seeds
    from ..mc.sample import answer_sample, mismatch_models
    from .evaluate import line_for
    line = line_for(case, sizing, point, lib, layers, pins)
    mm = mismatch_models(lib, line)
    nodes = line.case.node_names
    out = []
    for k, sd in enumerate(sample_seeds(draws_seed, samples)):
        try:
            a, _ = answer_sample(line, mm, draw_sample(lib.kit, line, k, sd))
        except CsmError:
            out.append(None)
            continue
        out.append({e: float(np.max(np.abs(linearity(a[e], nodes).dnl))) for e in EDGES})
    return {"point": point.name, "samples": out}


def mc_figures(samples: list, goal: float) -> dict:
    """Yield of both edges under the goal (a jam misses), its Wilson
    interval, and the 95th percentile of the worse edge's max |DNL|."""
    from ..mc.figures import wilson
    ok = [s is not None and all(v < goal for v in s.values()) for s in samples]
    worse = [max(s.values()) for s in samples if s is not None]
    k, n = int(sum(ok)), len(ok)
    return {"yield": k / n, "of": n, "ci95": list(wilson(k, n)), "jams": sum(s is None for s in samples),
            "p95_max_abs_dnl": float(np.percentile(worse, 95)) if worse else None}


def run_size(case_path, points: list, budget: int | None = None, samples: int | None = None,
             seed: int | None = None, run_dir=None, lib_dir=None, workers=None,
             command: str | None = None, log=None) -> SizeRun:
    from ..environment import require
    from ..files import matplotlib_config, writes_to
    from ..geometry.case import builtin_case, load_case
    from ..kit.layers import read_tech_lef
    from ..kit.pdk import load_kit
    from ..library import Needs, library_for
    from ..library.needs import default_lib_dir
    from ..library.points import point_libraries
    from ..spice.pool import run_pool
    from ..spice.run import stopping
    from .evaluate import evaluate, share
    from .search import run_search
    from .space import length_of, stage_cells_to_try, start
    log = log or (lambda m: print(m, file=sys.stderr, flush=True))
    t0 = time.perf_counter()
    spec = size_spec()
    budget = int(spec["budget"]) if budget is None else budget
    samples = int(spec["samples"]) if samples is None else samples
    seed = int(spec["seed"]) if seed is None else seed
    if not int(spec["budget_min"]) <= budget <= int(spec["budget_max"]):
        raise SizeError(f"--budget {budget}: from {spec['budget_min']} to {spec['budget_max']} answers "
                        f"(spec.toml [size] budget_min, budget_max: below it no round of the search fits, "
                        f"above it a run takes hours)")
    if not 2 <= samples <= int(spec["samples_max"]):
        raise SizeError(f"--samples {samples}: from 2 (a yield's interval needs them) to {spec['samples_max']} "
                        f"(spec.toml [size] samples_max)")
    case = load_case(case_path or builtin_case())
    require("size", case.kit)
    kit = load_kit(case.kit)
    length = length_of(case)
    if not points:
        raise SizeError("no points to size the ladder for")
    if budget < len(points):
        raise SizeError(f"--budget {budget}: fewer answers than the {len(points)} points (one sizing is "
                        f"{len(points)} answers)")
    run_dir = Path(run_dir or default_run_dir(case))
    run = SizeRun(case, run_dir, list(points), budget, samples, seed,
                  command=command or f"obrin size {case.path}")
    grid = width_grid()
    firsts = stage_cells_to_try(case)
    cells = tuple(dict.fromkeys((case.driver_cell, *case.stage_cells, *firsts, case.tap_buffer_cell)))
    sizes = tuple(dict.fromkeys([(w, length) for w in grid] + list(case.rppd_size_set)))
    with stopping(), RunFolder(run_dir, "obrin size", case.name, lambda n: n in SIZE_OUTPUTS,
                               case_path=str(case.path), points=len(points), budget=budget) as folder:
        folder.begin()
        matplotlib_config()
        work = folder.work
        root = Path(lib_dir) if lib_dir else default_lib_dir()
        libs, _, _ = point_libraries(case.name, points, kit, root, Needs(cells, cells, sizes, supply=cells),
                                      workers)
        layers = read_tech_lef(kit.tech_lef)
        t_lib = time.perf_counter()
        share(case, points, libs, layers)
        log(f"obrin size: {case.name} over {len(points)} points, a budget of {budget} answers; widths "
            f"{grid[0]:g}-{grid[-1]:g} um in {grid[1] - grid[0]:.3g} um at l {length:g} um, dummies "
            f"{', '.join(str(d) for d in spec['dummies'])}, first stage {', '.join(firsts)}")
        run.search = run_search(case, len(points), budget, workers, log)
        s0 = start(case)
        own = Sizing(tuple(w for w, _ in case.rppd_sizes), case.dummies, case.first_cell or case.stage_cell)
        run.original, = evaluate([own], workers)
        t_search = time.perf_counter()
        # the mismatch margin at the finalists' worst points
        best = run.search.best(int(spec["finalists"]))
        if best:
            k_pts = int(spec["mc_points"])
            mm_cells = tuple(dict.fromkeys((case.driver_cell, *case.stage_cells, *(z.first_cell for z in best),
                                            case.tap_buffer_cell)))
            jobs, where = [], []
            for z in best:
                worst = [p for p in points if p.name in [x.point for x in run.score(z).ranked_points()[:k_pts]]]
                for p in worst:
                    need = Needs(mm_cells, mm_cells, sizes, mm_cells, tuple(sorted({(w, length) for w in z.widths})))
                    lib = library_for(kit, p.corner, need, root, workers)
                    from ..liberty.model import pin_cap_table
                    jobs.append(dict(case=case, sizing=z, point=p, lib=lib, layers=layers,
                                     pins=pin_cap_table(lib.liberty), draws_seed=seed, samples=samples))
                    where.append(z)
            res = run_pool(_mc_job, jobs, workers, step=f"{case.name}: Monte Carlo of {len(best)} sizings",
                           unit="points")
            for z in best:
                figs = {r["point"]: mc_figures(r["samples"], goal_lsb()) for r, w in zip(res, where) if w == z}
                run.finalists.append({"sizing": z, "score": run.score(z), "mc": figs,
                                      "least_yield": min(f["yield"] for f in figs.values())})
            run.finalists.sort(key=lambda f: (-f["least_yield"], f["score"].worst))
            run.chosen = run.finalists[0]["sizing"]
        t_mc = time.perf_counter()
        if run.chosen is not None:
            run.front = evaluate(_front(own, run.chosen, grid), workers)
        from .report import write_case, write_size
        files = {}
        with writes_to(run_dir):
            if run.chosen is not None:
                files["case"] = write_case(case, run.chosen, length, work / "case.toml")
                _check(run, files["case"], work, root, workers, log)
            t_check = time.perf_counter()
            run.seconds = {"libraries": t_lib - t0, "search": t_search - t_lib, "mc": t_mc - t_search,
                           "check": t_check - t_mc, "answers": run.search.answers,
                           "answers_per_s": run.search.answers / max(run.search.seconds, 1e-9)}
            files.update(write_size(run, work))
            run.seconds["total"] = time.perf_counter() - t0
            run.files = files
            folder.complete(files, seconds=run.seconds, ok=run.check_ok)
        run.files = {k: folder.final(v) for k, v in files.items()}
    run.run_dir = run_dir
    return run


def _front(own: Sizing, chosen: Sizing, grid: list) -> list:
    """Sizings a third and two thirds of the way from the case's widths to
    the chosen ones (snapped to the grid), with the chosen ends."""
    from .space import snap
    out = []
    for f in (1 / 3, 2 / 3):
        w = tuple(snap(a + f * (b - a), grid) for a, b in zip(own.widths, chosen.widths))
        z = Sizing(w, chosen.dummies, chosen.first_cell)
        if z not in out and z != chosen:
            out.append(z)
    return out


def check_points(run) -> list:
    """The points ngspice runs for the chosen sizing: its three worst and
    the spec's extremes the points hold, in the points' order."""
    from ..sweep.grid import extremes
    worst = {p.point for p in run.score(run.chosen).ranked_points()[:int(size_spec()["check_worst"])]}
    held = set(extremes())
    return [p for p in run.points if p.name in worst or p in held]


def _check(run, case_file: Path, work: Path, root: Path, workers, log) -> None:
    """The chosen case through `obrin sweep` at the check points (each run
    directly in ngspice and gated) and `obrin mc` at its worst point."""
    from ..mc.points import run_mc_points
    from ..sweep.run import run_sweep
    pts = check_points(run)
    log(f"obrin size: checking {run.chosen.name} in ngspice at {', '.join(p.name for p in pts)}")
    run.check = run_sweep(case_file, pts, run_dir=work / "check", lib_root=root, workers=workers,
                          check=len(pts), seed=run.seed, command=f"{run.command} (its check: obrin sweep)")
    worst = next(p for p in run.points if p.name == run.score(run.chosen).ranked_points()[0].point)
    n = min(int(size_spec()["mc_check"]), run.samples)
    run.mc = run_mc_points(case_file, [worst], samples=run.samples, seed=run.seed, check=max(2, n),
                           run_dir=work / "mc", lib_dir=root, workers=workers,
                           command=f"{run.command} (its check: obrin mc)")
