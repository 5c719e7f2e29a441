"""A view fitted to OBRIN's own answer: the split *D_NET with a grounded C at
each cut ladder end, one SPEF per edge, each C chosen so that OpenSTA's own
calculation (one calculator) meets OBRIN's answer at the taps.

No ngspice number enters: the targets are OBRIN's predicted tap arrivals.
It asks whether any passive far-end load lets OpenSTA's own calculation
reproduce the line: its tap figures are a fit (a round trip of the answer),
its interpolated nodes are OpenSTA's own. It is never the gated view.

The fit (fit_edge) goes tap by tap, C >= 0; it costs tens of OpenSTA runs
per edge, so it belongs to the study (obrin/sta/study.py), not the flow.
"""
from __future__ import annotations

import dataclasses
from pathlib import Path

from ..files import write_whole
from ..parasitics.spef import spef_text
from .opensta import StaError, time_line

VIEW = "fitted"
VIEW_TEXT = ("split *D_NET plus a grounded C at each cut ladder end, per edge, fitted so OpenSTA "
             "meets OBRIN's answer at the taps (tap figures a fit; node figures OpenSTA's own)")
C_PROBE = 20e-15        # the first far C tried at each tap
TOL_S = 0.1e-12         # a tap this close to its target is fitted
C_JUMP = 1e-3           # a bracket this narrow (of its C) around a target missed holds a jump
RUNS_PER_TAP = 40
C_MAX = C_PROBE * 4 ** 10  # the bracket's search stops here (about 21 nF): the tap stays early


def cut_ends(line) -> dict:
    """net -> its cut ladder end node (the far rppd end the split left dangling)."""
    out = {}
    for a, _ in line.joins:
        out[line.net_of(a)] = a
    return out


def fitted_spef(line, far_c: dict, path: Path, edge: str) -> Path:
    """The split SPEF with far_c[net] (F) added at each net's cut end."""
    ends = cut_ends(line)
    nets = []
    for name, net in line.nets.items():
        if far_c.get(name):
            caps = dict(net.caps)
            caps[ends[name]] = caps.get(ends[name], 0.0) + far_c[name]
            net = dataclasses.replace(net, caps=caps)
        nets.append(net)
    notes = [f"fitted view ({edge} edge): {VIEW_TEXT}",
             "far-end C added (fF): " + ", ".join(f"{n} {c * 1e15:.4g}" for n, c in far_c.items())]
    return write_whole(path, spef_text(line.case.name, nets, line.ports, notes))


def fit_edge(line, spec: dict, liberty, target: dict, edge: str, out_dir, calculator: str,
             sta: str = "sta"):
    """(far C per net, the last StaRun, runs used, jumps) for one edge;
    target: {tap: s}.

    Tap by tap along the line (a net's far C moves only its own tap and
    those after it): bracket the C that puts the tap on its target, then
    regula falsi inside the bracket (Illinois: an end kept twice has its
    residual halved; every third step a bisection, so the bracket at least
    halves), to TOL_S, or until the bracket is narrower than C_JUMP of its
    C, or RUNS_PER_TAP runs. A tap already late with no far C keeps C = 0 (no
    passive C makes it earlier); one still early at C_MAX keeps that (it
    misses its target, early). A tap whose arrival jumps across its target
    as its far C grows (the 50 % point leaves the edge's fast part for the
    far C's slow tail) has no C that meets it: it keeps the bracket's early
    end, and jumps[tap] says where the jump lies and what the arrival was on
    each side of it.
    """
    taps = line.case.taps
    ends = cut_ends(line)
    c = {t: 0.0 for t in taps if t in ends}
    count = [0]
    jumps = {}

    def arrival(t):
        d = Path(out_dir) / f"{edge}_{count[0]}"
        count[0] += 1
        spef = fitted_spef(line, c, d / f"{line.case.name}_{VIEW}_{edge}.spef", edge)
        run = time_line(line, spec, liberty, spef, d, delay_calculator=calculator, view=VIEW, sta=sta)
        return run.arrival(line.measure_pin(t), edge) - target[t], run

    run = None
    for t in c:
        lo, hi = None, None                      # (C, residual) early / late, as measured
        f_lo = f_hi = 0.0                        # their residuals as regula falsi weighs them
        x, kept, done = 0.0, None, False
        for k in range(RUNS_PER_TAP):
            c[t] = x
            r, run = arrival(t)
            if abs(r) <= TOL_S:
                done = True
                break
            if r < 0:
                lo, f_lo = (x, r), r
                if hi is not None:
                    f_hi = 0.5 * f_hi if kept == "hi" else f_hi
                    kept = "hi"
            else:
                if x == 0.0:
                    done = True
                    break                        # late already with no far C
                hi, f_hi = (x, r), r
                if lo is not None:
                    f_lo = 0.5 * f_lo if kept == "lo" else f_lo
                    kept = "lo"
            if hi is None:
                if x >= C_MAX:
                    break                        # no passive C makes it late enough
                x = C_PROBE if x == 0.0 else 4.0 * x
                continue
            if hi[0] - lo[0] <= C_JUMP * hi[0]:
                break
            x = lo[0] - f_lo * (hi[0] - lo[0]) / (f_hi - f_lo)
            if k % 3 == 2:
                x = 0.5 * (lo[0] + hi[0])
        if not done and hi is not None and hi[0] - lo[0] <= C_JUMP * hi[0]:
            c[t] = lo[0]
            jumps[t] = {"c_early": lo[0], "early_s": lo[1], "c_late": hi[0], "late_s": hi[1]}
    if run is None or count[0] == 0:
        raise StaError(f"{line.case.name}: no cut ladder end to fit")
    # the final C everywhere, all taps timed together
    _, run = arrival(taps[0])
    return dict(c), run, count[0], jumps


def time_fitted(line, spec: dict, liberty, answer: dict, out_dir, calculator: str = "arnoldi",
                sta: str = "sta"):
    """A StaRun with each edge's arrivals from its own fitted SPEF, the far C
    per edge and the taps per edge no far C can fit (fit_edge's jumps);
    answer: edge -> {tap: s} (OBRIN's)."""
    runs, far, jumps = {}, {}, {}
    for edge in ("rise", "fall"):
        far[edge], runs[edge], _, jumps[edge] = fit_edge(line, spec, liberty, answer[edge], edge,
                                                         Path(out_dir) / VIEW, calculator, sta)
    merged = {}
    for what in ("arrivals", "slews"):
        rise, fall = getattr(runs["rise"], what), getattr(runs["fall"], what)
        if set(rise) != set(fall):
            raise StaError(f"{runs['fall'].log}: {what} at other pins than {runs['rise'].log}")
        merged[what] = {pin: {"rise": rise[pin]["rise"], "fall": fall[pin]["fall"]} for pin in rise}
    merged = dataclasses.replace(runs["rise"], view=VIEW, **merged)
    return merged, far, jumps
