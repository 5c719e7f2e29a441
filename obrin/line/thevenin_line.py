"""Thevenin ramps on the whole extracted line, in the time domain.

The same driver model as obrin.line.predict.solve_coupled (each buffer a
saturated ramp behind rd, started th.t0 after its input pin's 50 % crossing,
th taken at that pin's slew_20_80), but on the full network instead of a
reduced transfer function: this is the Thevenin ramp's own error, with no
net reduction in it.

One fixed-step BDF2 transient per sweep (the compiled loop of
obrin.line.thevenin_kernel, a sparse LU of the network a sweep). Each ramp starts when its input pin
crosses 50 % during the run, so arrival times are consistent within a sweep;
only the slews (and with them t0, dt and rd) come from the sweep before.
Sweeps stop when no driver's input slew or rd moves, limited by count.
"""
from __future__ import annotations

import numpy as np
from scipy import sparse
from scipy.sparse.linalg import splu

from .. import ObrinError
from ..dcalc.csm_integrate import edge_measure
from ..rcnet.flat import flat_network
from ..reduction.mna import build_mna
from .predict import EDGES, Prediction
from .thevenin_kernel import lu_arrays, thevenin_steps

H_STEP = 0.25e-12
MAX_SWEEPS = 20
TOL_SLEW = 1e-14      # s: 0.01 ps of input slew moves no arrival by 1 fs
TOL_RD = 1e-6         # relative


class TheveninLineError(ObrinError):
    pass


def _first_guess(drivers, edge, input_slew):
    """Slew at each driver's input, stage by stage, as if no ladder joined them."""
    s_in, s = [], input_slew
    for d in drivers:
        s_in.append(s)
        s = d.models[edge].at(s).dt * 0.6
    return np.array(s_in)


def solve_thevenin_line(nets, joins, pin_caps: dict, drivers: list, input_port: str,
                        input_slew: float, vdd: float, nodes: dict, h: float = H_STEP,
                        t_stop: float | None = None, max_sweeps: int = MAX_SWEEPS,
                        slew_probe=(0.2, 0.8)) -> Prediction:
    """drivers: obrin.line.predict.Driver (positive unate), in signal order.
    nodes: node name -> measure pin. pin_caps: edge -> {pin: C}."""
    for d in drivers:
        if d.sense != "positive_unate":
            raise TheveninLineError(f"driver {d.inst}: the time-domain Thevenin line takes "
                                    f"buffers, not {d.sense}")
    lo, hi = slew_probe
    ramp_in = input_slew / (hi - lo)
    t_in0 = 10e-12
    t_in50 = t_in0 + 0.5 * ramp_in
    K = len(drivers)
    if t_stop is None:
        t_stop = t_in0 + ramp_in + 250e-12 * (K + 1)
    n_steps = int(np.ceil(t_stop / h))
    a0 = 1.5 / h
    t = np.arange(n_steps + 1) * h
    pred = Prediction("thevenin_full", {}, {}, {}, {}, {})
    ports = [input_port] + [d.out_pin for d in drivers]
    meas = list(nodes.items())
    for edge in EDGES:
        rising = edge == "rise"
        v0, amp = (0.0, vdd) if rising else (vdd, -vdd)
        res, caps = flat_network(nets, joins, pin_caps[edge])
        s_in = _first_guess(drivers, edge, input_slew)
        ths = [d.models[edge].at(s) for d, s in zip(drivers, s_in)]
        for sweep in range(1, max_sweeps + 1):
            rd = {d.out_pin: th.rd for d, th in zip(drivers, ths)}
            mna = build_mna(res, caps, ports, rd=rd, name=f"{edge} line")
            row = lambda p: mna.row[p]
            lu = splu(sparse.csc_matrix(mna.G + sparse.diags(a0 * mna.C)), permc_spec="COLAMD")
            in_rows = np.array([row(d.in_pin) for d in drivers])
            if (in_rows < 0).any():
                raise TheveninLineError("a driver input sits on the ideal input port")
            rec = np.array([row(p) for _, p in meas] + list(in_rows) + [row(d.out_pin) for d in drivers])
            if (rec < 0).any():
                raise TheveninLineError("a measured pin sits on an ideal port")
            t0 = np.array([th.t0 for th in ths])
            dt = np.array([th.dt for th in ths])
            w, start, late_k = thevenin_steps(
                *lu_arrays(lu), np.ascontiguousarray(mna.B, dtype=float), np.asarray(mna.C, dtype=float),
                np.full(len(mna.unknowns), v0), rec.astype(np.int64),
                np.arange(len(meas), len(meas) + K, dtype=np.int64), t, h, v0, amp, t_in0, ramp_in,
                t0, dt, vdd)
            late = int(late_k)
            t50, sl = edge_measure(t, w, vdd, rising, (0.5, lo, hi))
            names = [n for n, _ in meas] + [f"{d.inst} input" for d in drivers] + \
                    [f"{d.inst} output" for d in drivers]
            bad = [nm for nm, a, b in zip(names, t50, sl) if np.isnan(a) or np.isnan(b)]
            if bad:
                raise TheveninLineError(f"{edge}: {', '.join(bad[:6])} did not complete the edge "
                                        f"by {t_stop:.4g} s on sweep {sweep}")
            s_new = sl[len(meas):len(meas) + K]
            new = [d.models[edge].at(s) for d, s in zip(drivers, s_new)]
            moved = float(np.max(np.abs(s_new - s_in)))
            moved_rd = max(abs(a.rd - b.rd) / b.rd for a, b in zip(new, ths))
            s_in, ths = s_new, new
            if moved <= TOL_SLEW and moved_rd <= TOL_RD:
                break
        else:
            raise TheveninLineError(f"{edge}: driver input slews still moved {moved:.3g} s (rd "
                                    f"{moved_rd:.3g} relative) after {max_sweeps} sweeps")
        nm = len(meas)
        pred.arrival[edge] = {n: float(t50[i] - t_in50) for i, (n, _) in enumerate(meas)}
        pred.slew[edge] = {n: float(sl[i]) for i, (n, _) in enumerate(meas)}
        pred.pins[edge] = {}
        for i, d in enumerate(drivers):
            pred.pins[edge][d.in_pin] = (float(t50[nm + i] - t_in50), float(sl[nm + i]))
            pred.pins[edge][d.out_pin] = (float(t50[nm + K + i] - t_in50), float(sl[nm + K + i]))
        # (start from the input's 50 % crossing, 0-100 % time, rd) of the last sweep's ramps
        pred.sources[edge] = {d.inst: (float(start[i] - t_in50), float(dt[i]), float(rd[d.out_pin]))
                              for i, d in enumerate(drivers)}
        pred.iterations[edge] = sweep
        if late:
            pred.extrapolated.append((edge, "ramps started after their own start time", late))
    return pred
