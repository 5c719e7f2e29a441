"""`obrin mc CASE --samples N --seed S`: the line's local mismatch, sample
for sample against ngspice.

Each sample has its own seed (obrin.mc.draws, from S), OBRIN draws every
transistor's and every rppd's deviations from the kit's definitions, runs
the sample's whole line in one ngspice deck with the draws written in
(spec.toml [mc] tstep_ps) and answers the same sample from the corner
library's current-source models with their mismatch channels. The figures
(obrin.mc.figures) and the two gates follow; mc.json keeps every sample's
arrivals, which every figure is made from.
"""
from __future__ import annotations

import json
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from .. import ObrinError
from ..runfolder import RunFolder
from ..spec import goal_lsb, limits, load_spec, runs_root

# what an `obrin mc` may write into its folder (obrin.runfolder)
MC_OUTPUTS = ("mc.json", "mc.md", "samples.csv", "spacings.csv", "sigma_per_gap.png",
              "max_dnl_hist.png", "spice")


class McError(ObrinError):
    pass


@dataclass
class McRun:
    case: object
    run_dir: Path
    samples: list = field(default_factory=list)   # dicts: index, seed, checked, rise/fall spice_ps, pred_ps
    picks: list = field(default_factory=list)     # the samples ngspice ran (all, or --check's)
    not_judged: dict = field(default_factory=dict)  # gate -> why it was not judged
    gates: dict = field(default_factory=dict)     # name -> Gate
    seconds: dict = field(default_factory=dict)
    files: dict = field(default_factory=dict)
    library: object = None
    command: str = ""                             # the command line the run was made by

    @property
    def ok(self) -> bool:
        return all(g.ok for g in self.gates.values())


def mc_spec() -> dict:
    return load_spec()["mc"]


def default_run_dir(case) -> Path:
    """runs/mc/<case>: beside the line's and the sweep's folders, never inside them."""
    return runs_root() / "mc" / case.name


def _reference(kit, line, draws, run_dir: str, tstep: float, half=None, fallback=None):
    """A sample's ngspice run (obrin.mc.sample.reference_job) in a pool
    worker, its waves not kept (the deck and the log are)."""
    from .sample import reference_job
    arrival, _ = reference_job(kit, line, draws, run_dir, tstep, half, fallback)
    for t in Path(run_dir).rglob(f"mc{draws.index}.tbl"):
        t.unlink()
    return arrival


@dataclass
class McSetup:
    library: object
    line: object
    models: object        # obrin.mc.sample.MismatchModels
    draws: list           # SampleDraws, one a sample


def prepare(case, kit, lib_dir, workers, seed: int, samples: int) -> McSetup:
    """The corner library with its mismatch entries (built if missing), the
    line, its mismatch models and every sample's draws: what `obrin mc` and
    `obrin bench --mc` both start from."""
    from ..kit.layers import read_tech_lef
    from ..liberty.model import pin_cap_table
    from ..library import ensure_library, mc_needs
    from ..rcnet.build import build_line
    from .draws import draw_sample, sample_seeds
    from .sample import mismatch_models
    lib = ensure_library(case, lib_dir=lib_dir, workers=workers, kit=kit, needs=mc_needs(case))
    line = build_line(case, read_tech_lef(kit.tech_lef), lib.rppd_of(case),
                      pin_cap_table(lib.liberty))
    draws = [draw_sample(kit, line, k, s) for k, s in enumerate(sample_seeds(seed, samples))]
    return McSetup(lib, line, mismatch_models(lib, line), draws)


def check_counts(samples, seed, check, tstep) -> tuple:
    """The run's counts from the options and spec.toml [mc], each bound
    refused in one sentence before anything runs."""
    spec = mc_spec()
    samples = int(spec["samples"]) if samples is None else samples
    seed = int(spec["seed"]) if seed is None else seed
    tstep = float(spec["tstep_ps"]) * 1e-12 if tstep is None else tstep
    if samples < int(spec["samples_min"]):
        raise McError(f"--samples {samples}: a sigma needs at least {spec['samples_min']} samples")
    if samples > int(spec["samples_max"]):
        raise McError(f"--samples {samples}: at most {spec['samples_max']} (spec.toml [mc] samples_max: "
                      f"mc.json keeps every sample's arrivals, and every sample's draws sit in memory "
                      f"together)")
    if not 0 <= seed <= int(spec["seed_max"]):
        raise McError(f"--seed {seed}: a seed is a whole number from 0 to {spec['seed_max']} "
                      f"(spec.toml [mc] seed_max)")
    if check is not None and not 2 <= check <= samples:
        raise McError(f"--check {check}: between 2 (a sigma needs them) and the {samples} samples")
    return samples, seed, check, tstep


def run_mc(case_path, samples: int | None = None, seed: int | None = None, run_dir=None,
           lib_dir=None, workers: int | None = None, tstep: float | None = None,
           command: str | None = None, check: int | None = None) -> McRun:
    """Samples of the case's line into run_dir (default runs/mc/<case>).
    check: every sample is answered, and ngspice runs `check` of them chosen
    by obrin.mc.figures.check_picks (None: all, sample for sample)."""
    from ..environment import require
    from ..files import matplotlib_config, writes_to
    from ..geometry.case import builtin_case, load_case
    from ..kit.pdk import load_kit
    from ..progress import note
    from ..spice.pool import run_pool
    from ..spice.run import stopping
    from ..line.spice_ref import answer_half, fallback_half
    from .figures import check_picks, max_abs_dnl
    from .sample import answer_sample
    t0 = time.perf_counter()
    samples, seed, check, tstep = check_counts(samples, seed, check, tstep)
    case = load_case(case_path or builtin_case())
    require("mc", case.kit)
    kit = load_kit(case.kit)
    run_dir = Path(run_dir or default_run_dir(case))
    run = McRun(case, run_dir, command=command or f"obrin mc {case.path}")
    with stopping(), RunFolder(run_dir, "obrin mc", case.name, lambda n: n in MC_OUTPUTS,
                               case_path=str(case.path), samples=samples, seed=seed) as folder:
        folder.begin()
        matplotlib_config()
        work = folder.work
        s = prepare(case, kit, lib_dir, workers, seed, samples)
        run.library, line, mm, draws = s.library, s.line, s.models, s.draws
        t_lib = time.perf_counter()        # the library, the line and every sample's draws
        runs = samples if check is None else check
        # what the run will cost, before it costs it
        print(f"obrin: {case.name} Monte Carlo: {samples} samples answered, {runs} of them run in "
              f"ngspice ({tstep * 1e12:g} ps step); mc.json about "
              f"{6.8e-3 * samples * len(case.node_names) / 62:.1f} MB",
              file=sys.stderr, flush=True)
        note(f"{case.name}: answer {samples} samples")
        answered = [answer_sample(line, mm, d) for d in draws]
        answers = [a for a, _ in answered]
        t_ans = time.perf_counter()
        nodes = case.node_names
        picks = list(range(samples)) if check is None else check_picks(
            [max_abs_dnl(a, nodes) for a in answers], check, seed)
        run.picks = picks
        # each checked sample's run in its answer's window (obrin.line.spice_ref.answer_half)
        halves = {k: answer_half(case, *answered[k]) for k in picks}
        refs = run_pool(_reference, [dict(kit=kit, line=line, draws=draws[k], tstep=tstep, half=halves[k],
                                          fallback=fallback_half(case, halves[k]),
                                          run_dir=str(work / "spice" / f"s{draws[k].index}"))
                                     for k in picks],
                        workers, step=f"{case.name}: ngspice of {len(picks)} samples", unit="runs")
        refs = dict(zip(picks, refs))
        t_ref = time.perf_counter()
        for k, (d, a) in enumerate(zip(draws, answers)):
            r = refs.get(k)
            run.samples.append({"index": d.index, "seed": d.seed, "checked": r is not None, **{
                e: {"spice_ps": {n: r[e][n] * 1e12 for n in nodes} if r is not None else None,
                    "pred_ps": {n: a[e][n] * 1e12 for n in nodes}} for e in ("rise", "fall")}})
        run.seconds = {"library": t_lib - t0, "answers": t_ans - t_lib,
                       "answer_per_sample": (t_ans - t_lib) / samples,
                       "ngspice": t_ref - t_ans, "tstep_ps": tstep * 1e12,
                       "ngspice_per_sample": (t_ref - t_ans) / len(picks) if picks else float("nan")}
        with writes_to(run_dir):
            run.files = write_mc(run, work, seed, tstep)
            run.seconds["total"] = time.perf_counter() - t0
            folder.complete(run.files, seconds=run.seconds, ok=run.ok)
        run.files = {k: folder.final(v) for k, v in run.files.items()}
    run.run_dir = run_dir
    return run


def write_mc(run: McRun, out: Path, seed: int, tstep: float) -> dict:
    """mc.json, samples.csv, spacings.csv, mc.md and the plots into `out`."""
    from ..files import write_whole
    from . import figures, report
    case = run.case
    nodes, taps = case.node_names, case.taps
    lim, goal = limits(), goal_lsb()
    figures.check_samples(run.samples, nodes)
    per = figures.per_sample(run.samples, nodes, goal)
    table = figures.spacing_table(run.samples, nodes, taps, lim)
    run.gates = {"arrival": figures.arrival_gate(run.samples, nodes, lim)}
    n_chk = sum(figures.checked(s) for s in run.samples)
    spec = mc_spec()
    every = n_chk == len(run.samples)
    need = int(spec["sigma_samples_min"]) if every else int(spec["samples"])
    if n_chk >= need:
        run.gates = {"sigma": figures.sigma_gate(table), **run.gates}
    else:       # a sigma of a few checked samples says little: not judged, said so
        run.not_judged["sigma"] = (
            f"{n_chk} samples checked against ngspice; the sigma gate is judged on at least {need} "
            + ("when every sample is checked (spec.toml [mc] sigma_samples_min)" if every
               else "checked of a run that checks some (spec.toml [mc] samples)"))
    summ = figures.summary(run.samples, per, table, goal)
    from ..environment import run_context
    doc = {"made": run_context(run.command or f"obrin mc {case.name}"),
           "case": case.name, "case_path": str(case.path), "corner": case.corner.name,
           "seed": seed, "tstep_ps": tstep * 1e12, "library": str(run.library.path),
           "limits": {k: lim[k] for k in ("mc_sigma_rel", "mc_sigma_abs_ps", "node_rel", "node_abs_ps")},
           "gates": {k: {"ok": g.ok, "rows": len(g.rows),
                         "failures": [g.describe(r) for r in g.failures]}
                     for k, g in run.gates.items()},
           "not_judged": dict(run.not_judged),
           "checked": [s["index"] for s in run.samples if figures.checked(s)],
           "summary": summ, "seconds": {k: round(v, 4) for k, v in run.seconds.items()},
           "samples": run.samples}
    files = {"json": write_whole(out / "mc.json", json.dumps(doc, indent=1) + "\n"),
             "samples": write_whole(out / "samples.csv", per.to_csv(index=False, float_format="%.6g")),
             "spacings": write_whole(out / "spacings.csv", table.to_csv(index=False, float_format="%.6g"))}
    files.update(report.plots(run, table, per, out))
    files["md"] = write_whole(out / "mc.md", report.markdown(run, doc, table, files))
    return files
