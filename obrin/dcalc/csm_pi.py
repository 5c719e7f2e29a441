"""A current-source cell model on a pi: the per-net CCS delay calculation.

Each driver alone on its own (split) net, the net seen as the three-moment
pi of its driving-point admittance, as a CCS delay calculator sees it: the
cell's two-stage model driven by an ideal ramp of its input pin's slew_20_80
into c1 - r - c2, load pins at the driver pin's 50 % time plus their Elmore
delay, slews degraded in quadrature (PERI), as obrin.line.predict's
Thevenin "pi" method does. No coupling between taps: what a per-net delay
calculator with the exact cell misses on the ladder.
"""
from __future__ import annotations

import numpy as np

from ..line.predict import EDGES, LN4, Prediction
from .csm import CsmError, CsmModel, _bdf2, _Circuit, _integrate, edge_measure

H_STEP = 0.25e-12


def simulate_pi(model: CsmModel, slew: float, pi, in_edge: str, h: float = H_STEP,
                thresholds=(0.5, 0.2, 0.8)) -> tuple:
    """(delay input mid to driver pin mid, driver pin slew lo-hi) of the cell
    driven by an ideal linear ramp into the pi (obrin.reduction.pi.PiModel)."""
    vdd = model.vdd
    mid, lo, hi = thresholds
    rising = in_edge == "rise"
    ramp = slew / (hi - lo)
    t0 = 5e-12
    c_all = pi.c1 + pi.c2
    t_end = t0 + ramp + 150e-12 + 12e3 * (c_all + 3e-15) + 10 * pi.r * pi.c2
    n_steps = int(np.ceil(t_end / h))
    a0 = _bdf2()[0] / h
    v_in0 = 0.0 if rising else vdd
    sign = 1.0 if rising else -1.0
    u_of = lambda tt: np.atleast_1d(v_in0 + sign * vdd * np.clip((tt - t0) / ramp, 0.0, 1.0))
    if pi.lumped:
        G = np.zeros((1, 1))
        C = np.array([c_all])
    else:
        g = 1.0 / pi.r
        G = np.array([[g, -g], [-g, g]])
        C = np.array([pi.c1, pi.c2])
    n = C.size
    Ainv = np.linalg.inv(G + a0 * np.diag(C))[None]
    ns = len(model.stages)
    NQ = ns - 1
    N = 1 + NQ
    if ns == 2:
        groups = [(model.stages[0], np.array([N]), np.array([1])),
                  (model.stages[1], np.array([1]), np.array([0]))]
    else:
        groups = [(model.stages[0], np.array([N]), np.array([0]))]
    c = _Circuit(Ainv=Ainv, bu=np.zeros((1, n)), Cd=C[None], P=np.array([0]),
                 Cq=np.zeros((1, NQ)), groups=groups)
    out_start = vdd - v_in0 if model.inverting else v_in0
    V_init = np.full((1, N), out_start)
    if NQ:
        V_init[:, 1] = vdd - out_start
    t, w, _, _ = _integrate(c, u_of, h, n_steps, np.full((1, n), out_start), V_init, [0], [])
    out_rising = (not rising) if model.inverting else rising
    t_out, s = edge_measure(t, w[:, 0, :], vdd, out_rising, thresholds)
    if np.isnan(t_out).any() or np.isnan(s).any():
        raise CsmError(f"{model.cell} on pi {pi}: driver pin did not cross its thresholds "
                       f"within {t_end:.3g} s")
    return float(t_out[0] - (t0 + ramp * (mid if rising else 1.0 - mid))), float(s[0])


def solve_uncoupled_csm(nets: dict, reductions: dict, drivers: list, models: dict,
                        input_port: str, input_slew: float, nodes: dict,
                        h: float = H_STEP) -> Prediction:
    """nets: name -> RCNet (split, from the SPEF); reductions: name ->
    NetReduction (pi, Elmore); drivers: obrin.line.predict.Driver in signal
    order; models: cell -> CsmModel (buffers)."""
    pred = Prediction("pi_csm", {}, {}, {}, {}, {})
    net_of_pin = {pin: name for name, net in nets.items() for pin in [net.driver, *net.loads]}
    for edge in EDGES:
        at = {input_port: (0.0, input_slew)}

        def load_pin(pin):
            net = net_of_pin[pin]
            t_d, s_d = at[nets[net].driver]
            el = reductions[net].elmore[pin]
            at[pin] = (t_d + el, float(np.hypot(s_d, LN4 * el)))

        for d in drivers:
            if d.sense != "positive_unate":
                raise CsmError(f"driver {d.inst}: the pi method takes buffers, not {d.sense}")
            load_pin(d.in_pin)
            t_in, s_in = at[d.in_pin]
            net = net_of_pin[d.out_pin]
            delay, slew = simulate_pi(models[d.cell], s_in, reductions[net].pi, edge, h)
            at[d.out_pin] = (t_in + delay, slew)
        for pin in nodes.values():
            load_pin(pin)
        pred.arrival[edge] = {n: at[p][0] for n, p in nodes.items()}
        pred.slew[edge] = {n: at[p][1] for n, p in nodes.items()}
        pred.pins[edge] = {p: at[p] for d in drivers for p in (d.in_pin, d.out_pin)}
        pred.iterations[edge] = 1
    return pred
