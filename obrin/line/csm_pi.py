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

from ..dcalc.csm import CsmError, CsmModel
from ..dcalc.csm_integrate import drive_network
from .predict import Prediction, propagate_uncoupled

H_STEP = 0.25e-12


def simulate_pi(model: CsmModel, slew: float, pi, in_edge: str, h: float = H_STEP,
                thresholds=(0.5, 0.2, 0.8)) -> tuple:
    """(delay input mid to driver pin mid, driver pin slew lo-hi) of the cell
    driven by an ideal linear ramp into the pi (obrin.reduction.pi.PiModel)."""
    c_all = pi.c1 + pi.c2
    t_end = 5e-12 + slew / (thresholds[2] - thresholds[1]) + 150e-12 + 12e3 * (c_all + 3e-15) \
        + 10 * pi.r * pi.c2
    if pi.lumped:
        G, C = np.zeros((1, 1)), np.array([c_all])
    else:
        g = 1.0 / pi.r
        G, C = np.array([[g, -g], [-g, g]]), np.array([pi.c1, pi.c2])
    d, s, *_ = drive_network(model, [slew], G[None], C[None], in_edge, h, thresholds, t_end,
                             what=f"driver pin on pi {pi}")
    return float(d[0]), float(s[0])


def solve_uncoupled_csm(nets: dict, reductions: dict, drivers: list, models: dict,
                        input_port: str, input_slew: float, nodes: dict,
                        h: float = H_STEP) -> Prediction:
    """nets: name -> RCNet (split, from the SPEF); reductions: name ->
    NetReduction (pi, Elmore); drivers: obrin.line.predict.Driver in signal
    order; models: cell -> CsmModel (buffers)."""

    def stage(d, edge, s_in, red, pred):
        if d.sense != "positive_unate":
            raise CsmError(f"driver {d.inst}: the pi method takes buffers, not {d.sense}")
        return simulate_pi(models[d.cell], s_in, red.pi, edge, h)

    return propagate_uncoupled("pi_csm", nets, reductions, drivers, input_port, input_slew, nodes,
                               stage)
