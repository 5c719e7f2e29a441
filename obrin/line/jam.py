"""A line whose nodes do not complete the edge: jammed or only slow.

Both line solvers (obrin.line.csm_line solve_line_csm, obrin.line.csm_banded
solve_line_banded) stop at t_stop. A node that has not completed the edge
by then is either on a line that does not switch at all (a jam: a stage
cannot pull its tap past the next stage's switching point against the
ladder into the taps that have not switched) or on one that needs more
time. The two need different fixes, so on that error path the solver
solves the failing edges again on the whole line (no sleeping nets, which
could look settled) to a later time and hands the stuck nodes' waves here.

A jam is a DC state: the stuck nodes hold still. A line is called jammed on
an edge when every stuck node moved less than JAM_DV over the extra time.
"""
from __future__ import annotations

import numpy as np

from ..dcalc.csm import CsmError

# V: a stuck node that moves less than this over the extra time holds still.
# A jammed 4-stage line at tt holds still to well under 1 mV; a slow edge
# moves by a good part of the swing in that time.
JAM_DV = 5e-3
RATE_DT = 10e-12         # s: a node's speed at t_stop is read over this time
LIST_ALL = 8             # every stuck node is named when there are at most this many


def late_time(t_stop: float, t_ramp_end: float) -> tuple:
    """(from, to) of the extra time: it starts once the input ramp is over,
    so a line asked too early (the input still moving) is never a jam."""
    t_from = max(t_stop, t_ramp_end)
    return t_from, 2.0 * t_from


def _fmt_ns(t: float) -> str:
    return f"{t * 1e9:.3g} ns"


def _node_list(volts: dict, taps) -> str:
    """The stuck nodes with their voltages: all when few, else the taps and
    the range of the rest."""
    if len(volts) <= LIST_ALL or not taps:
        return ", ".join(f"{n} {v:.3f} V" for n, v in volts.items())
    tap_set = set(taps)
    shown = {n: v for n, v in volts.items() if n in tap_set}
    rest = [v for n, v in volts.items() if n not in tap_set]
    text = ", ".join(f"{n} {v:.3f} V" for n, v in shown.items())
    if rest:
        text += f" and {len(rest)} more node(s) between {min(rest):.3f} and {max(rest):.3f} V"
    return text


def _edge_words(edges) -> str:
    return (f"{edges[0]} edge" if len(edges) == 1
            else f"{' and '.join(edges)} edges")


class LineJamError(CsmError):
    """The line does not switch: on `edges` the stuck nodes hold still.

    stuck: edge -> {node: V at the end of the extra time} (every node that
    did not complete that edge); moved: edge -> {node: V, the most it moved
    over the extra time}."""

    def __init__(self, edges, stuck: dict, moved: dict, t_from: float, t_to: float,
                 input_slew: float | None = None, taps=None, case=None):
        self.edges = list(edges)
        self.stuck = stuck
        self.moved = moved
        self.t_from, self.t_to = t_from, t_to
        self.input_slew = input_slew
        self.taps = list(taps or [])
        self.case = case
        super().__init__(self._message())

    def __reduce__(self):
        # a pool worker's verdict crosses to the parent whole (an exception
        # pickles by its message alone otherwise, and cannot be remade)
        return (LineJamError, (self.edges, self.stuck, self.moved, self.t_from, self.t_to,
                               self.input_slew, self.taps, self.case))

    def in_case(self, case) -> "LineJamError":
        """The same jam, its message naming the case, its file and the case's
        own ladder and stage cell."""
        return LineJamError(self.edges, self.stuck, self.moved, self.t_from, self.t_to,
                            self.input_slew, self.taps or case.taps, case)

    def _message(self) -> str:
        case = self.case
        head = "the line does not switch"
        if case is not None:
            head = f"case {case.name} ({case.path}): {head}"
        slew = "" if self.input_slew is None else f" (input slew {self.input_slew * 1e12:.4g} ps)"
        parts = []
        for e in self.edges:
            count = f"{len(self.stuck[e])} node(s)"
            if self.taps:
                count += f", {sum(n in self.stuck[e] for n in self.taps)} of {len(self.taps)} taps"
            parts.append(f"Stuck on the {e} edge ({count}): "
                         f"{_node_list(self.stuck[e], self.taps)}")
        worst = max(v for e in self.edges for v in self.moved[e].values())
        still = "under 1 uV" if worst < 1e-6 else f"at most {worst * 1e3:.3g} mV"
        if case is not None:
            sizes = ", ".join(f"{l:g} / {w:g}" for w, l in case.rppd_sizes) if case.sized else \
                f"{case.rppd_sizes[0][1]:g} / {case.rppd_sizes[0][0]:g}"
            ladder = (f"[ladder] interpolation, now {case.interpolation}; or a longer rppd_l_um "
                      f"or narrower rppd_w_um, now {sizes} um")
            stage = (f"[line] stage_cell, now {case.stage_cell}" + (
                f"; or a stronger first_cell, now {case.first_cell or case.stage_cell}" if case.sized else ""))
        else:
            ladder = "[ladder] interpolation; or a longer rppd_l_um or narrower rppd_w_um"
            stage = "[line] stage_cell"
        return (f"{head} on the {_edge_words(self.edges)}{slew}. {'. '.join(parts)}. "
                f"Solved again on the whole line, from {_fmt_ns(self.t_from)} to {_fmt_ns(self.t_to)} "
                f"they moved {still} (a jam: under {JAM_DV * 1e3:g} mV): a stage cannot pull "
                f"its tap past the next stage's switching point against the ladder into the "
                f"taps that have not switched. Give the taps more ladder resistance between them "
                f"(more rppd per tap gap: {ladder}) or use a stronger stage cell ({stage}).")


class LineSlowError(CsmError):
    """Nodes did not complete the edge by t_stop but are still moving: the
    line is slower than the solve's time allows, not jammed.

    moving: edge -> {node: (V at t_stop, V/s at t_stop, V at the end of the
    extra time)}."""

    def __init__(self, edges, moving: dict, t_stop: float, t_to: float,
                 input_slew: float | None = None, case=None):
        self.edges = list(edges)
        self.moving = moving
        self.t_stop, self.t_to = t_stop, t_to
        self.input_slew = input_slew
        self.case = case
        super().__init__(self._message())

    def __reduce__(self):
        return (LineSlowError, (self.edges, self.moving, self.t_stop, self.t_to, self.input_slew,
                                self.case))

    def in_case(self, case) -> "LineSlowError":
        return LineSlowError(self.edges, self.moving, self.t_stop, self.t_to, self.input_slew,
                             case)

    def _message(self) -> str:
        head = "the line is slow, not jammed"
        if self.case is not None:
            head = f"case {self.case.name} ({self.case.path}): {head}"
        slew = "" if self.input_slew is None else f", input slew {self.input_slew * 1e12:.4g} ps"
        parts = []
        for e in self.edges:
            items = list(self.moving[e].items())
            shown = ", ".join(f"{n} {v:.3f} V moving {r * 1e-9:+.3g} V/ns ({w:.3f} V at "
                              f"{_fmt_ns(self.t_to)})" for n, (v, r, w) in items[:LIST_ALL])
            more = f" and {len(items) - LIST_ALL} more" if len(items) > LIST_ALL else ""
            parts.append(f"{e}: {shown}{more}")
        return (f"{head} ({_edge_words(self.edges)}{slew}): node(s) that had not completed "
                f"the edge by t_stop = {_fmt_ns(self.t_stop)}, the solve's end for this line, "
                f"moved on after it (at t_stop, and later): {'; '.join(parts)}. The line needs "
                f"more time than t_stop gives it.")


def stuck_verdict(t, waves: dict, t_stop: float, t_from: float, input_slew=None,
                  taps=None) -> CsmError:
    """The error for nodes that did not complete the edge by t_stop.

    t: sample times (s) of the solve again on the whole line, from 0 to the
    end of the extra time (late_time); waves: edge -> {node: V at t} of
    every node that did not complete that edge. Jammed on an edge when each
    of them moved less than JAM_DV from t_from on; a LineJamError when any
    edge jams (a slow other edge goes unsaid: the jam is what to fix), else
    a LineSlowError."""
    t = np.asarray(t, float)
    late = t >= t_from - 1e-15
    t_to = float(t[-1])
    jammed, stuck, moved, moving = [], {}, {}, {}
    for e, nodes in waves.items():
        swing = {n: float(np.ptp(np.asarray(v)[late])) for n, v in nodes.items()}
        if max(swing.values()) < JAM_DV:
            jammed.append(e)
            stuck[e] = {n: float(np.asarray(v)[-1]) for n, v in nodes.items()}
            moved[e] = swing
        else:
            dt = max(RATE_DT, float(np.diff(t).max()))
            moving[e] = {}
            for n, v in nodes.items():
                v = np.asarray(v, float)
                v1, v0 = np.interp(t_stop, t, v), np.interp(t_stop - dt, t, v)
                if swing[n] >= JAM_DV:
                    moving[e][n] = (float(v1), float((v1 - v0) / dt), float(v[-1]))
    if jammed:
        return LineJamError(jammed, stuck, moved, t_from, t_to, input_slew, taps)
    return LineSlowError(list(moving), moving, t_stop, t_to, input_slew)
