"""`obrin bench`: how fast OBRIN answers a line question, against the full-line
ngspice run that answers the same question, measured side by side in one run.

For each line length (the built-in line4 case with N stages: same corner,
geometry and cells) and one after the other, never two timed things at once:

- ngspice: the whole line, both edges, at a 1 ps and at a 5 ps step
  (run_line_spice: deck, run, reading its table, measuring every node), one
  run each, one thread; not run above NGSPICE_MAX_STAGES stages;
- OBRIN in this process: the line built from geometry and answered
  (build_line + answer_line) once as warm-up (the solver may compile on first
  use), then `repeats` times (median);
- a batch: `batch` input slews over 20-200 ps in one answer_line call.

Speed is printed as ratios against ngspice from the same run, with the
accuracy of the answer against the 1 ps run beside it, the thread counts, the
core count and peak memory. Targets are printed as met or not; nothing here
asserts a time or sets an exit code from one. The corner library (cell
models, rppd values) is read, or built if missing, before any timing and is
in no time.
"""
from __future__ import annotations

import gc
import json
import os
import resource
import statistics
import threading
import time
from argparse import ArgumentTypeError
from dataclasses import replace
from pathlib import Path
from typing import Callable

import numpy as np

from . import ObrinError
from .files import STAGE_PREFIX, write_whole
from .spec import load_spec, runs_root

DEFAULT_STAGES = (4, 8, 16, 32, 64)
NGSPICE_MAX_STAGES = 32
NGSPICE_STEPS = (("1ps", 1e-12), ("5ps", 5e-12))
BATCH_SLEWS_PS = (20.0, 200.0)
EDGES = ("rise", "fall")
# spec.toml [speed]; printed as met or not, never asserted
TARGETS = dict(load_spec()["speed"])


class BenchError(ObrinError):
    pass


# ----------------------------------------------------------------------------
# ngspice children: threads and peak memory, read from /proc while they run
# ----------------------------------------------------------------------------

class ChildWatch:
    """Watches this process's ngspice children while the block runs: the most
    threads any had (/proc status Threads) and its peak RSS (VmHWM), read
    every `poll_s`. Values stay None if no ngspice child was seen."""

    def __init__(self, comm: str = "ngspice", poll_s: float = 0.02):
        self.comm, self.poll_s = comm, poll_s
        self.threads = None
        self.peak_rss_mb = None
        self.seen = set()
        self._stop = threading.Event()

    def _children(self) -> list:
        pids = []
        task_dir = Path(f"/proc/{os.getpid()}/task")
        for task in task_dir.iterdir():
            try:
                pids += (task / "children").read_text().split()
            except OSError:
                continue
        return pids

    def _poll(self) -> None:
        for pid in self._children():
            try:
                status = Path(f"/proc/{pid}/status").read_text()
            except OSError:
                continue
            fields = dict(l.split(":", 1) for l in status.splitlines() if ":" in l)
            if fields.get("Name", "").strip() != self.comm:
                continue
            self.seen.add(pid)
            th = int(fields["Threads"])
            self.threads = max(self.threads or 0, th)
            if "VmHWM" in fields:
                mb = int(fields["VmHWM"].split()[0]) / 1024
                self.peak_rss_mb = max(self.peak_rss_mb or 0.0, mb)

    def _loop(self) -> None:
        while not self._stop.wait(self.poll_s):
            self._poll()

    def __enter__(self):
        self._thread = threading.Thread(target=self._loop, daemon=True)
        self._thread.start()
        return self

    def __exit__(self, *exc):
        self._stop.set()
        self._thread.join()


def _self_peak_rss_mb() -> float:
    return resource.getrusage(resource.RUSAGE_SELF).ru_maxrss / 1024


def _children_cpu_s() -> float:
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def _deck_threads(deck: Path):
    """`set num_threads=N` in a deck's .control, or None."""
    if not deck.exists():
        return None
    for line in deck.read_text().splitlines():
        s = line.strip().lower().replace(" ", "")
        if s.startswith("setnum_threads="):
            return int(s.split("=", 1)[1])
    return None


# ----------------------------------------------------------------------------
# the bench
# ----------------------------------------------------------------------------

def line_case(base, stages: int):
    """The base case with `stages` stages (same corner, geometry, cells)."""
    return replace(base, name=f"line{stages}", stages=stages)


def _worst_ps(arrival: dict, ref_arrival: dict, nodes: list) -> float:
    return max(abs(arrival[e][n] - ref_arrival[e][n]) for e in EDGES for n in nodes) * 1e12


def _check_answers(answers, n_expected: int, nodes: list, what: str) -> None:
    if len(answers) != n_expected:
        raise BenchError(f"{what}: {len(answers)} answers for {n_expected} questions")
    for a in answers:
        for e in EDGES:
            missing = [n for n in nodes if not np.isfinite(a.arrival.get(e, {}).get(n, np.nan))]
            if missing:
                raise BenchError(f"{what}: input slew {a.input_slew * 1e12:.4g} ps, {e} edge: no arrival "
                                 f"at {', '.join(missing[:5])}{' ...' if len(missing) > 5 else ''}")


def _ratio(num, den):
    return None if num is None or den is None else num / den


def run_bench(stages=(4, 8), out: Path | str | None = None, repeats: int = 3, batch: int = 20,
              workers: int | None = None, case_path=None, lib_dir=None, log: Callable = print,
              charz: bool = False, sweep: bool = False, library: bool = False, lib_root=None,
              mc: int = 0, peer: str | None = None, venv=None) -> dict:
    from .environment import require
    from .files import writes_to
    from .geometry.case import builtin_case, load_case
    from .runfolder import RunFolder
    from .spice.run import stopping
    from .threads import pin_blas

    if repeats < 1 or batch < 1:
        raise BenchError(f"bench: repeats ({repeats}) and batch ({batch}) must be at least 1")
    pin_blas()
    out = Path(out or runs_root() / "bench")
    base = load_case(case_path or builtin_case("line4"))
    require("bench", base.kit)
    cases = {n: line_case(base, n) for n in stages}
    # the folder held and a stage made before anything; the stage swapped in
    # for the previous bench after bench.json, the last output
    with stopping(), RunFolder(out, "obrin bench", base.name, _bench_output,
                               stages=list(stages)) as folder, writes_to(out):
        folder.begin()
        work = folder.work              # made in the folder's stage, swapped in at the end
        result = _bench(cases, base, work, repeats, batch, workers, lib_dir, log)
        bench_json = Path(result["path"])
        result["path"] = str(folder.final(bench_json))

        def write_result():
            write_whole(bench_json, json.dumps(result, indent=1) + "\n")
        write_result()
        if charz:
            # the nine cells' tables made afresh, after the line timing (never two at once)
            from .charz.speed import bench_charz
            log("obrin bench: characterising the nine cells afresh")
            result["charz"] = bench_charz(work / "charz", workers=workers,
                                          step="obrin bench: characterise the nine cells afresh")
            write_result()
        if peer:
            # CharLib and OBRIN on the same cells and grid (peer: "3x3" or "CELLS@3x3")
            from .charz.cells import CELLS
            from .peer.run import parse_grid
            from .peer.speed import bench_peer
            cells, _, g = peer.rpartition("@")
            result["peer"] = bench_peer(work / "peer", cells.split(",") if cells else list(CELLS),
                                        parse_grid(g), workers, venv, log=log)
            write_result()
        if mc:
            from .mc.speed import bench_mc
            result["mc"] = bench_mc(load_case(builtin_case("line16")), lib_dir, work, mc,
                                    workers=workers, log=log)
            result["target_met"]["mc_ratio_16"] = result["mc"]["met"]
            write_result()
        if sweep or library:
            from .sweep.speed import bench_library, bench_sweep
            line16 = load_case(builtin_case("line16"))
            if sweep:
                from .sweep.grid import grid
                result["sweep"] = bench_sweep(line16, grid(), lib_root, work, workers=workers, log=log)
            if library:
                log("obrin bench: one corner's library characterised afresh on 8 and on 2 cores")
                result["library_build"] = bench_library(line16, work / "library")
            write_result()
        folder.complete({"bench": bench_json})
    return result


def _bench_output(name: str) -> bool:
    """Whether `name` in a bench folder is one a bench writes."""
    return name in ("bench.json", "charz", "sweep", "library", "mc", "peer") or (name.startswith("line") and name[4:].isdigit())


def _bench(cases, base, out, repeats, batch, workers, lib_dir, log) -> dict:
    from .kit.layers import read_tech_lef
    from .liberty.model import pin_cap_table
    from .library import ensure_library, line_needs
    from .line.answer import answer_line
    from .line.spice_ref import run_line_spice
    from .rcnet.build import build_line
    from .threads import blas_threads, pool_threads

    load_start = os.getloadavg()

    # corner data, once for every length (not timed)
    lib = ensure_library(base, lib_dir=lib_dir, workers=workers, needs=line_needs(base))
    log(f"bench: corner library {lib.path}" + (f" (built {', '.join(lib.built)})" if lib.built else ""))
    rppd = lib.rppd_of(base)
    layers = read_tech_lef(lib.kit.tech_lef)
    pin_caps = pin_cap_table(lib.liberty)
    vdd = base.corner.vdd
    batch_slews = np.linspace(*BATCH_SLEWS_PS, batch) * 1e-12
    rss_before = _self_peak_rss_mb()

    def question(case, slews=None):
        line = build_line(case, layers, rppd, pin_caps)
        # no waves kept: the answer is arrivals and slews (and a batch's
        # questions may then follow one another, time-shifted)
        return answer_line(line, lib.csm, vdd, input_slews=slews)

    def timed(fn, *args):
        gc.collect()
        t0 = time.perf_counter()
        r = fn(*args)
        return time.perf_counter() - t0, r

    rows = []
    ng_threads, ng_deck_threads, ng_rss = None, None, None
    for n, case in cases.items():
        name = case.name
        nodes = case.node_names
        row = {"stages": n, "nodes": len(nodes)}
        ref = {}
        # ngspice, the whole line: one run per step, alone
        line = build_line(case, layers, rppd, pin_caps)
        for tag, step in NGSPICE_STEPS:
            key = f"ngspice_{tag}_s"
            if n > NGSPICE_MAX_STAGES:
                row[key] = row[f"ngspice_{tag}_cpu_s"] = None
                continue
            run_dir = out / name / f"ngspice_{tag}"
            # named where it lies once the bench ends (the stage is swapped into its folder)
            stage = out
            shown = stage.parent / run_dir.relative_to(stage) if stage.name.startswith(STAGE_PREFIX) else run_dir
            log(f"bench: {name} ngspice at {tag} in {shown}")
            cpu0 = _children_cpu_s()
            with ChildWatch() as watch:
                row[key], ref[tag] = timed(run_line_spice, lib.kit, line, run_dir, f"{name}_{tag}", step)
            row[f"ngspice_{tag}_cpu_s"] = _children_cpu_s() - cpu0
            if watch.threads is not None:
                ng_threads = max(ng_threads or 0, watch.threads)
                ng_rss = max(ng_rss or 0.0, watch.peak_rss_mb)
                row["ngspice_peak_rss_mb"] = max(row.get("ngspice_peak_rss_mb") or 0.0, watch.peak_rss_mb)
            dt = _deck_threads(run_dir / f"{name}_{tag}.sp")
            ng_deck_threads = dt if ng_deck_threads is None else max(ng_deck_threads, dt or 0)
        row.setdefault("ngspice_peak_rss_mb", None)

        # OBRIN in this process: warm-up, then repeats
        what = f"bench {name} answer"
        log(f"bench: {name} OBRIN answer, 1 warm-up + {repeats} repeats")
        try:
            row["answer_first_s"], first = timed(question, case)
            _check_answers(first, 1, nodes, what)
            times = []
            for _ in range(repeats):
                t, again = timed(question, case)
                times.append(t)
            _check_answers(again, 1, nodes, what)
            log(f"bench: {name} OBRIN batch of {batch} questions in one call")
            t_batch, answers = timed(question, case, batch_slews)
            _check_answers(answers, batch, nodes, f"bench {name} batch")
        except BenchError:
            raise
        except ObrinError as e:
            raise BenchError(f"{what}: {e}") from e
        row["answer_s"] = statistics.median(times)
        row["answer_all_s"] = times
        # the solver's work (rows solved x steps, both edges): what its time follows
        row["answer_row_steps"] = again[0].solution.options["row_steps"]
        row["answer_ns_per_row_step"] = row["answer_s"] / row["answer_row_steps"] * 1e9
        row["batch_questions"] = batch
        row["batch_call_s"] = t_batch
        row["batch_per_question_s"] = t_batch / batch
        row["obrin_peak_rss_mb"] = _self_peak_rss_mb()
        row["ratio_1ps"] = _ratio(row["ngspice_1ps_s"], row["answer_s"])
        row["ratio_5ps"] = _ratio(row["ngspice_5ps_s"], row["answer_s"])
        row["batch_ratio_1ps"] = _ratio(row["ngspice_1ps_s"], row["batch_per_question_s"])
        # accuracy beside the speed: every node, both edges, against the 1 ps run
        if "1ps" in ref:
            row["worst_node_err_ps"] = _worst_ps(first[0].arrival, ref["1ps"].arrival, nodes)
            row["ngspice_5ps_vs_1ps_ps"] = _worst_ps(ref["5ps"].arrival, ref["1ps"].arrival, nodes)
        else:
            row["worst_node_err_ps"] = row["ngspice_5ps_vs_1ps_ps"] = None
        rows.append(row)
        log(format_row(row))

    by = {r["stages"]: r for r in rows}
    scaling = (by[64]["answer_s"] / by[16]["answer_s"]) if 64 in by and 16 in by else None
    work_scaling = (by[64]["answer_row_steps"] / by[16]["answer_row_steps"]) if 64 in by and 16 in by else None
    r16 = by.get(16, {})
    met = {
        "ratio_1ps_16": None if r16.get("ratio_1ps") is None else r16["ratio_1ps"] >= TARGETS["ratio_1ps_16"],
        "batch_ratio_1ps_16": None if r16.get("batch_ratio_1ps") is None
        else r16["batch_ratio_1ps"] >= TARGETS["batch_ratio_1ps_16"],
        "answer_scaling_64_over_16": None if scaling is None
        else scaling <= TARGETS["answer_scaling_64_over_16"],
        "mc_ratio_16": None,            # set by --mc N
    }
    result = {
        "case": base.name, "case_path": str(base.path),
        "corner": {"mos": base.corner.mos, "res": base.corner.res, "temp_c": base.corner.temp_c,
                   "vdd": base.corner.vdd},
        "what": {"ngspice": "run_line_spice: deck, one ngspice run of the whole line (both edges), "
                            "reading and measuring every node; one run per step",
                 "answer": "build_line from geometry + answer_line, in-process; median of repeats "
                           "after one warm-up call (answer_first_s)",
                 "batch": "build_line + one answer_line call for batch_questions input slews",
                 "not_timed": "corner library (cell models, rppd values), tech LEF: obtained once per corner"},
        "library": str(lib.path), "library_built": list(lib.built),
        "repeats": repeats,
        "batch_slews_ps": [float(s * 1e12) for s in batch_slews],
        "threads": {"blas_per_process": blas_threads(), "pools": pool_threads(),
                    "ngspice_seen": ng_threads, "ngspice_deck": ng_deck_threads},
        "cores": {"cpu_count": os.cpu_count(), "allowed": len(os.sched_getaffinity(0))},
        "load_avg_1min": {"start": load_start[0], "end": os.getloadavg()[0]},
        "peak_rss_mb": {"obrin": _self_peak_rss_mb(), "obrin_before_timing": rss_before,
                        "ngspice_largest": ng_rss},
        "lines": rows,
        "answer_scaling_64_over_16": scaling,
        "answer_work_scaling_64_over_16": work_scaling,
        "targets": TARGETS,
        "target_met": met,
    }
    result["path"] = str(write_whole(out / "bench.json", json.dumps(result, indent=1) + "\n"))
    return result


# ----------------------------------------------------------------------------
# command line
# ----------------------------------------------------------------------------

def stage_list(text: str) -> list:
    """argparse type of --stages: "4,8,16"."""
    try:
        out = [int(x) for x in text.split(",") if x.strip()]
    except ValueError:
        raise ArgumentTypeError(f"'{text}': stage counts separated by commas, e.g. 4,8,16") from None
    bad = [n for n in out if not 2 <= n <= 64]
    if not out or bad or len(set(out)) != len(out):
        raise ArgumentTypeError(f"'{text}': distinct stage counts from 2 to 64")
    return out


def count(text: str) -> int:
    """argparse type of a count: an integer of at least 1."""
    from .spice.pool import positive_int
    n = positive_int(text)
    if n is None:
        raise ArgumentTypeError(f"'{text}': a count of at least 1")
    return n


# ----------------------------------------------------------------------------
# printing
# ----------------------------------------------------------------------------

COLUMNS = (("stages", "stages", "{:d}"), ("ngspice_1ps_s", "ngspice 1ps s", "{:.3g}"),
           ("ngspice_5ps_s", "ngspice 5ps s", "{:.3g}"), ("answer_first_s", "answer 1st s", "{:.3g}"),
           ("answer_s", "answer s", "{:.3g}"), ("batch_per_question_s", "batch/q s", "{:.3g}"),
           ("ratio_1ps", "1ps/answer", "{:.3g}"), ("ratio_5ps", "5ps/answer", "{:.3g}"),
           ("batch_ratio_1ps", "1ps/batch-q", "{:.3g}"), ("worst_node_err_ps", "err ps", "{:.3g}"),
           ("ngspice_5ps_vs_1ps_ps", "5ps-1ps ps", "{:.3g}"), ("answer_ns_per_row_step", "ns/row-step", "{:.0f}"),
           ("obrin_peak_rss_mb", "OBRIN MB", "{:.0f}"),
           ("ngspice_peak_rss_mb", "ngspice MB", "{:.0f}"))


def _cell(row, key, fmt) -> str:
    v = row.get(key)
    if v is not None:
        return fmt.format(v)
    return "not run" if row.get("ngspice_1ps_s") is None else "not seen"


def format_row(row) -> str:
    return "  ".join(f"{h}={_cell(row, k, f)}" for k, h, f in COLUMNS)


def format_table(result: dict) -> str:
    th, co = result["threads"], result["cores"]
    la = result["load_avg_1min"]
    L = [f"obrin bench: case {result['case']} at {len(result['lines'])} lengths, corner "
         f"{result['corner']['mos']}/{result['corner']['res']} {result['corner']['temp_c']:g} C "
         f"{result['corner']['vdd']:g} V",
         f"  answer: median of {result['repeats']} after one warm-up call; batch: "
         f"{len(result['batch_slews_ps'])} input slews {result['batch_slews_ps'][0]:g}-"
         f"{result['batch_slews_ps'][-1]:g} ps in one call; ngspice: one run per step, "
         f"not run above {NGSPICE_MAX_STAGES} stages",
         f"  threads: BLAS {th['blas_per_process']} per process, ngspice {_na(th['ngspice_seen'])} seen "
         f"(deck says {_na(th['ngspice_deck'])}); cores: os.cpu_count() {co['cpu_count']}, "
         f"allowed {co['allowed']}; load average {la['start']:.2f} -> {la['end']:.2f}",
         f"  x/answer = ngspice time / OBRIN time (higher is faster); err = worst |answer - ngspice 1 ps| "
         f"over every node and both edges", ""]
    heads = [h for _, h, _ in COLUMNS]
    cells = [[_cell(r, k, f) for k, _, f in COLUMNS] for r in result["lines"]]
    widths = [max(len(h), *(len(c[i]) for c in cells)) for i, h in enumerate(heads)]
    L.append(" | ".join(h.rjust(w) for h, w in zip(heads, widths)))
    L.append("-|-".join("-" * w for w in widths))
    for c in cells:
        L.append(" | ".join(x.rjust(w) for x, w in zip(c, widths)))
    pk = result["peak_rss_mb"]
    L += ["", f"peak RSS: OBRIN process {pk['obrin']:.0f} MB ({pk['obrin_before_timing']:.0f} MB with the "
              f"models, before any timing), largest ngspice child "
              f"{_na(pk['ngspice_largest'], '{:.0f} MB')}"]
    t, met = result["targets"], result["target_met"]
    by = {r["stages"]: r for r in result["lines"]}
    r16 = by.get(16, {})
    sc = result["answer_scaling_64_over_16"]
    L += ["targets (printed, not asserted):",
          f"  16 stages, ngspice 1 ps / answer >= {t['ratio_1ps_16']:g}: "
          f"{_target(r16.get('ratio_1ps'), met['ratio_1ps_16'], 'needs 16 stages')}",
          f"  16 stages, ngspice 1 ps / batch per question >= {t['batch_ratio_1ps_16']:g}: "
          f"{_target(r16.get('batch_ratio_1ps'), met['batch_ratio_1ps_16'], 'needs 16 stages')}",
          f"  answer time 64 / 16 stages <= {t['answer_scaling_64_over_16']:g}: "
          f"{_target(sc, met['answer_scaling_64_over_16'], 'needs 16 and 64 stages')}"
          + ("" if sc is None else f" (row-steps 64 / 16: {result['answer_work_scaling_64_over_16']:.3g})"),
          f"  Monte Carlo, 16 stages, a sample's ngspice run / its answer >= {t['mc_ratio_16']:g}: "
          f"{_target(result.get('mc', {}).get('ratio'), met['mc_ratio_16'], 'needs --mc N')}",
          f"written: {result.get('path', '')}"]
    if "charz" in result:
        from .charz.speed import format_charz
        L += ["", format_charz(result["charz"])]
    if "peer" in result:
        from .peer.speed import format_peer
        L += ["", format_peer(result["peer"])]
    if "mc" in result:
        from .mc.speed import format_mc
        L += ["", format_mc(result["mc"])]
    if "sweep" in result:
        from .sweep.speed import format_sweep
        L += ["", format_sweep(result["sweep"])]
    if "library_build" in result:
        from .sweep.speed import format_library
        L += ["", format_library(result["library_build"])]
    return "\n".join(L)


def _na(v, fmt="{}") -> str:
    return "not measured" if v is None else fmt.format(v)


def _target(value, ok, needs: str) -> str:
    if ok is None:
        return f"not measured ({needs})"
    return f"{value:.3g} -> {'met' if ok else 'NOT met'}"
