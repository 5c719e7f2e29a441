"""`obrin mc CASE --pairs all` (or --mos, --vdd, --temp, --point): the
user's whole question, max |DNL| < 0.5 LSB over corners, supplies and
temperatures under local mismatch.

The case's own corner comes first, then the points asked for (the sweep's
options, obrin.sweep.grid). Every point answers the same samples: each
sample's draws are made once from the case's line (obrin.mc.draws: the
kit's mismatch deviations do not depend on its corner sections) and fed to
every point's answer, so points compare sample for sample (common random
numbers). Each point's corner library is built once with its mismatch
entries (obrin.library.mc_needs), its parts shared with the sweep's at that
point; the plan is said before anything is built. Every sample of every
point is answered from its library in a process pool; ngspice runs `check`
samples of each point chosen by the rule of obrin.mc.point_figures
.pick_samples, gated sample for sample as `obrin mc` gates them.
"""
from __future__ import annotations

import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from ..runfolder import RunFolder
from .run import McError, check_counts, default_run_dir, mc_spec

# what an `obrin mc` over points may write into its folder (obrin.runfolder)
MC_POINTS_OUTPUTS = ("mc.json", "mc.md", "points.csv", "yield_heatmap.png", "samples", "spice")


@dataclass
class PointMc:
    point: object                      # SweepPoint
    library: dict = field(default_factory=dict)   # part -> its folder
    samples: list = field(default_factory=list)   # dicts, obrin.mc.point_figures
    picks: list = field(default_factory=list)
    gates: dict = field(default_factory=dict)     # name -> Gate
    disagree: list = field(default_factory=list)  # a jam one side only: why
    not_judged: dict = field(default_factory=dict)
    summary: dict = field(default_factory=dict)
    withheld: str | None = None                   # not answered: the library leaves a line cell out

    @property
    def ok(self) -> bool:
        return not self.disagree and all(g.ok for g in self.gates.values())


@dataclass
class McPointsRun:
    case: object
    run_dir: Path
    points: list                      # SweepPoint, the case's corner first
    samples: int
    seed: int
    check: int
    results: list = field(default_factory=list)   # PointMc, in points' order
    built: dict = field(default_factory=dict)     # point name -> entry keys built by this run
    seconds: dict = field(default_factory=dict)
    files: dict = field(default_factory=dict)
    command: str = ""

    @property
    def ok(self) -> bool:
        return all(r.ok for r in self.results)


def case_point(case):
    """The case's own corner as a point of the grid."""
    from ..sweep.grid import SweepPoint
    c = case.corner
    return SweepPoint(c.mos, c.res, float(c.vdd), float(c.temp_c))


def with_case_point(case, points: list) -> list:
    """The case's corner first, then `points` (the case's corner once)."""
    first = case_point(case)
    return [first] + [p for p in points if p != first]


# what the forked pool workers read (set before the pool starts): each
# point's library and line, so a job pickles only its point's name and the
# draws, and a point's mismatch models live in its worker while it answers
_SHARED: dict = {}


def _answer_point(point, draws: list) -> list:
    """Every sample of one point answered (a pool job): per sample
    {arrival, slew} (s) or {jam, jam_edges}."""
    from ..line.jam import LineJamError, LineSlowError
    from .sample import answer_sample, mismatch_models
    line = _SHARED["lines"][point]
    mm = mismatch_models(_SHARED["libs"][point], line)
    out = []
    for d in draws:
        try:
            a, s = answer_sample(line, mm, d)
        except (LineJamError, LineSlowError) as e:
            # a sample still moving after the answer's retries (four times
            # its span) has not switched in time either: a miss like a jam,
            # its own words in the message
            out.append({"jam": str(e), "jam_edges": list(e.edges)})
        else:
            out.append({"jam": None, "arrival": a, "slew": s})
    return out


def _reference(kit, line, draws, run_dir: str, tstep: float, half=None, fallback=None) -> tuple:
    """A checked sample's ngspice run (a pool job): (arrival, unsettled), its
    waves not kept (the deck and the log are)."""
    from .sample import reference_settled
    out = reference_settled(kit, line, draws, run_dir, tstep, half, fallback)
    for t in Path(run_dir).rglob(f"mc{draws.index}.tbl"):
        t.unlink()
    return out


def run_mc_points(case_path, points: list, samples: int | None = None, seed: int | None = None,
                  check: int | None = None, run_dir=None, lib_dir=None, workers: int | None = None,
                  tstep: float | None = None, command: str | None = None) -> McPointsRun:
    """Samples of the case's line at the case's corner and `points` into
    run_dir (default runs/mc/<case>): libraries, draws, every answer, the
    checks, then the tables and plots; the folder marked complete last.
    check: samples ngspice runs at each point (default spec.toml [mc]
    points_check, or every sample when there are fewer)."""
    from ..environment import require
    from ..files import matplotlib_config, writes_to
    from ..geometry.case import builtin_case, load_case
    from ..kit.layers import read_tech_lef
    from ..kit.pdk import load_kit
    from ..library import mc_needs
    from ..library.needs import default_lib_dir
    from ..library.points import point_libraries
    from ..line.spice_ref import answer_half, fallback_half
    from ..progress import note
    from ..spice.pool import run_pool
    from ..spice.run import stopping
    from ..sweep.answer import line_at
    from ..sweep.grid import SweepInputError, check_count
    from .draws import draw_sample, sample_seeds
    from .point_figures import pick_samples
    from .sample import check_mismatch_entries
    t0 = time.perf_counter()
    if check is None:       # the spec's count a point, never more than the samples
        n = int(mc_spec()["samples"]) if samples is None else samples
        check = min(int(mc_spec()["points_check"]), n) if n >= 2 else 2
    samples, seed, check, tstep = check_counts(samples, seed, check, tstep)
    case = load_case(case_path or builtin_case())
    require("mc", case.kit)
    kit = load_kit(case.kit)
    points = with_case_point(case, list(points))
    if len(set(points)) != len(points):
        raise SweepInputError("a point twice in the Monte Carlo: " + ", ".join(
            sorted({p.name for p in points if points.count(p) > 1})))
    check_count(len(points))
    for p in points:
        kit.check_corner(p.mos, p.res, where=f"point {p.name}")
    run_dir = Path(run_dir or default_run_dir(case))
    run = McPointsRun(case, run_dir, points, samples, seed, check,
                      command=command or f"obrin mc {case.path}")
    nodes = case.node_names
    with stopping(), RunFolder(run_dir, "obrin mc", case.name, lambda n: n in MC_POINTS_OUTPUTS,
                               case_path=str(case.path), samples=samples, seed=seed,
                               points=len(points)) as folder:
        folder.begin()
        matplotlib_config()
        work = folder.work
        libs, folders, run.built = point_libraries(
            case.name, points, kit, Path(lib_dir) if lib_dir else default_lib_dir(), mc_needs(case),
            workers)
        run.built = {p.name: b for p, b in run.built.items()}
        layers = read_tech_lef(kit.tech_lef)
        # a point whose library leaves one of the line's cells out (a judge's
        # verdict on its model there) is named and not answered; the case's
        # own corner must be answered: its line gives every point's draws
        withheld = {p: libs[p].left_out(case.line_cells) for p in points}
        if withheld[points[0]]:
            raise McError(f"the case's own corner {points[0].name}: {withheld[points[0]]}")
        answered = [p for p in points if not withheld[p]]
        lines = {p: line_at(case, p, libs[p], layers) for p in answered}
        base = lines[points[0]]
        # the draws once, from the case's line: the same numbers at every point
        draws = [draw_sample(kit, base, k, s) for k, s in enumerate(sample_seeds(seed, samples))]
        for p in answered[1:]:
            _same_devices(base, lines[p], p)
        for p in answered:              # refused here, before any answer, if an entry is missing
            check_mismatch_entries(libs[p], lines[p].case)
        _SHARED.clear()
        _SHARED.update(libs=libs, lines=lines)
        t_lib = time.perf_counter()
        print(f"obrin: {case.name} Monte Carlo over {len(points)} points: {samples} samples answered at "
              f"each ({len(answered) * samples} answers), {check} a point run in ngspice "
              f"({tstep * 1e12:g} ps step), the same draws at every point"
              + "".join(f"; not answered at {p.name}: {withheld[p]}" for p in points if withheld[p]),
              file=sys.stderr, flush=True)
        note(f"{case.name}: answer {samples} samples at {len(points)} points")
        got_ans = run_pool(_answer_point, [dict(point=p, draws=draws) for p in answered],
                           workers, step=f"{case.name}: answers at {len(answered)} points", unit="points")
        answers = dict(zip(answered, got_ans))
        t_ans = time.perf_counter()
        jobs, where = [], []
        for p in points:
            if withheld[p]:
                run.results.append(PointMc(p, folders[p], withheld=withheld[p]))
                continue
            ans = answers[p]
            r = PointMc(p, folders[p])
            r.picks = pick_samples(p.name, ans, nodes, check, seed)
            run.results.append(r)
            for k in r.picks:
                a = ans[k]
                half = None if a["jam"] else answer_half(case, a["arrival"], a["slew"])
                jobs.append(dict(kit=kit, line=lines[p], draws=draws[k], tstep=tstep, half=half,
                                 fallback=fallback_half(case, half),
                                 run_dir=str(work / "spice" / p.name / f"s{k}")))
                where.append((r, k))
        refs = run_pool(_reference, jobs, workers,
                        step=f"{case.name}: ngspice of {len(jobs)} samples at {len(points)} points",
                        unit="runs")
        got = {(id(r), k): ref for (r, k), ref in zip(where, refs)}
        t_ref = time.perf_counter()
        for r in run.results:
            for k, (d, a) in enumerate(zip(draws, answers.get(r.point, []))):
                ref = got.get((id(r), k))
                s = {"index": d.index, "seed": d.seed, "checked": ref is not None, "jam": a["jam"]}
                if a["jam"]:
                    s["jam_edges"] = a["jam_edges"]
                if ref is not None:
                    arrival, unsettled = ref
                    s["spice_switched"] = not unsettled
                    s["spice_unsettled"] = unsettled
                for e in ("rise", "fall"):
                    s[e] = {"pred_ps": None if a["jam"] else {n: a["arrival"][e][n] * 1e12 for n in nodes},
                            "spice_ps": ({n: ref[0][e][n] * 1e12 for n in nodes}
                                         if ref is not None and not ref[1] else None)}
                r.samples.append(s)
        n_runs = len(jobs)
        run.seconds = {"libraries": t_lib - t0, "answers": t_ans - t_lib,
                       "answer_per_sample": (t_ans - t_lib) / (samples * len(answered)),
                       "ngspice": t_ref - t_ans, "ngspice_runs": n_runs, "tstep_ps": tstep * 1e12,
                       "ngspice_per_sample": (t_ref - t_ans) / n_runs if n_runs else float("nan")}
        from .points_report import write_mc_points
        with writes_to(run_dir):
            run.files = write_mc_points(run, work)
            run.seconds["total"] = time.perf_counter() - t0
            folder.complete(run.files, seconds=run.seconds, ok=run.ok)
        run.files = {k: folder.final(v) for k, v in run.files.items()}
    run.run_dir = run_dir
    return run


def _same_devices(base, line, point) -> None:
    """Common draws need every point's line to hold the same cell instances
    and ladder resistors as the case's."""
    a = (sorted(base.cells), sorted((n, r) for n, r, _, _ in base.rppd_devices))
    b = (sorted(line.cells), sorted((n, r) for n, r, _, _ in line.rppd_devices))
    if a != b:
        raise McError(f"point {point.name}: its line's cells or ladder resistors differ from the case's "
                      f"own corner's: the same draws cannot be fed to both")
