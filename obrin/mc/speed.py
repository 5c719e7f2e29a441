"""How fast the Monte Carlo is (part of `obrin bench --mc N`): N samples of
line16 answered one after another in this process (after one warm-up
answer that is not timed) against the same N samples' ngspice runs, each
timed on its own inside its pool worker (one thread each), at the step
`obrin mc` uses (spec.toml [mc] tstep_ps): judged in `obrin line`'s default
window, the run a user without OBRIN's answer makes, and reported too in the
answer's window `obrin mc` gives it (obrin.line.spice_ref.answer_half). The corner library with its
mismatch entries is built first and not timed. The same samples run at a 1 ps
step too (the line's own reference step), and the whole question (every
point of --pairs all at the spec's sample count) is projected from the
medians. Nothing here asserts a time."""
from __future__ import annotations

import statistics
import time
from pathlib import Path

FINE_STEP = 1e-12       # the step of obrin line's own reference run


def _timed_reference(kit, line, draws, run_dir: str, tstep: float, half=None, fallback=None) -> float:
    from .run import _reference
    t = time.perf_counter()
    _reference(kit, line, draws, run_dir, tstep, half, fallback)
    return time.perf_counter() - t


def bench_mc(case, lib_dir, out, samples: int, workers=None, log=print) -> dict:
    from ..kit.pdk import load_kit
    from ..line.spice_ref import answer_half, fallback_half
    from ..spec import load_spec
    from ..spice.pool import run_pool
    from .run import mc_spec, prepare
    from .sample import answer_sample
    kit = load_kit(case.kit)
    spec = mc_spec()
    tstep = float(spec["tstep_ps"]) * 1e-12
    s = prepare(case, kit, lib_dir, workers, int(spec["seed"]), samples)
    line, mm, draws = s.line, s.models, s.draws
    answer_sample(line, mm, draws[0])            # warm-up: the solver compiled or loaded
    log(f"bench: {samples} Monte Carlo samples of {case.name} answered")
    answer_s, halves = [], []
    for d in draws:
        t = time.perf_counter()
        a, sl = answer_sample(line, mm, d)
        answer_s.append(time.perf_counter() - t)
        halves.append(answer_half(case, a, sl))
    log(f"bench: {samples} Monte Carlo samples of {case.name} in ngspice ({tstep * 1e12:g} ps step)")
    # judged: the run a user without OBRIN's answer makes (obrin line's default
    # window); reported beside it: the run obrin mc makes, in the answer's window
    ngspice_s = run_pool(_timed_reference, [
        dict(kit=kit, line=line, draws=d, tstep=tstep,
             run_dir=str(Path(out) / "mc" / f"s{d.index}")) for d in draws], workers, unit="runs")
    windowed_s = run_pool(_timed_reference, [
        dict(kit=kit, line=line, draws=d, tstep=tstep, half=h,
             fallback=fallback_half(case, h),
             run_dir=str(Path(out) / "mc_window" / f"s{d.index}")) for d, h in zip(draws, halves)],
        workers, unit="runs")
    log(f"bench: {samples} Monte Carlo samples of {case.name} in ngspice at 1 ps")
    fine_s = run_pool(_timed_reference, [
        dict(kit=kit, line=line, draws=d, tstep=FINE_STEP,
             run_dir=str(Path(out) / "mc_1ps" / f"s{d.index}")) for d in draws], workers, unit="runs")
    target = float(load_spec()["speed"]["mc_ratio_16"])
    ratio = sum(ngspice_s) / sum(answer_s)
    # the whole question (obrin mc --pairs all at the spec's sample count),
    # one core each, from the medians measured here: a projection, not a run
    from ..sweep.grid import grid
    whole = len(grid(pairs="all")) * int(spec["samples"])
    return {"case": case.name, "samples": samples, "tstep_ps": tstep * 1e12,
            "answer_s_median": statistics.median(answer_s), "answer_s_total": sum(answer_s),
            "ngspice_s_median": statistics.median(ngspice_s), "ngspice_s_total": sum(ngspice_s),
            "ngspice_answer_window_s_median": statistics.median(windowed_s),
            "ngspice_answer_window_s_total": sum(windowed_s),
            "ngspice_1ps_s_median": statistics.median(fine_s), "ngspice_1ps_s_total": sum(fine_s),
            "ratio_1ps": sum(fine_s) / sum(answer_s),
            "whole_question_samples": whole,
            "whole_question_answer_s": whole * statistics.median(answer_s),
            "whole_question_ngspice_s": whole * statistics.median(ngspice_s),
            "ratio": ratio, "ratio_answer_window": sum(windowed_s) / sum(answer_s),
            "target_ratio": target, "met": ratio >= target}


def format_mc(r: dict) -> str:
    return (f"Monte Carlo, {r['case']}, {r['samples']} samples (ngspice at {r['tstep_ps']:g} ps, one "
            f"thread a run): answer {r['answer_s_median'] * 1e3:.1f} ms a sample (median), ngspice "
            f"{r['ngspice_s_median']:.2f} s in obrin line's default window; {r['ratio']:.0f}x in "
            f"total (target >= {r['target_ratio']:g}x: {'met' if r['met'] else 'not met'}); in the "
            f"answer's window, as obrin mc runs it, ngspice {r['ngspice_answer_window_s_median']:.2f} "
            f"s, {r['ratio_answer_window']:.0f}x"
            + (f"; at a 1 ps step ngspice {r['ngspice_1ps_s_median']:.2f} s, {r['ratio_1ps']:.0f}x. "
               f"The whole question ({r['whole_question_samples']} samples: every point of --pairs all "
               f"at spec.toml [mc] samples), from these medians on one core: answers "
               f"{r['whole_question_answer_s'] / 3600:.2f} h, ngspice in obrin line's window "
               f"{r['whole_question_ngspice_s'] / 3600:.1f} h" if "ratio_1ps" in r else ""))
