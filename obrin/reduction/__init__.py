"""Reduction of extracted RC nets: moments, Elmore, two-pole models and the pi load.

`reduce_net(net)` is what the report and the line prediction use; the
modules below it also serve multi-port networks (superposition of drivers).
"""
from __future__ import annotations

from collections import Counter
from dataclasses import dataclass, field

import numpy as np

from .elmore import elmore_delays, elmore_from_moments, single_pole_models, tau_single_pole
from .mna import (MNA, ExactModel, Moments, admittance_moments, build_mna,
                  exact_poles_residues, moments, net_mna)
from .pi import PiModel, check_pi, pi_model, pi_moments
from .twopole import (PoleResidue, Ramp, count_fits, crossing_time, delay_slew, elmore_pole,
                      final_value, fit_two_pole, superpose)


@dataclass
class NetReduction:
    net: str
    driver: str
    moments: dict = field(default_factory=dict)    # load pin -> array m0..m3 (step at driver)
    elmore: dict = field(default_factory=dict)     # load pin -> Elmore delay (s)
    two_pole: dict = field(default_factory=dict)   # load pin -> PoleResidue
    y: tuple = (0.0, 0.0, 0.0)                     # y1, y2, y3 of the driving-point admittance
    pi: PiModel | None = None

    def fits(self) -> Counter:
        """Count of the fit each load pin's two-pole model used (fallbacks show here)."""
        return count_fits(self.two_pole)


def reduce_net(net, order: int = 3) -> NetReduction:
    """Moments, Elmore delays and two-pole models at every load pin of an RCNet,
    with the pi model of its driving-point admittance.  The driver pin is an
    ideal source; load pin capacitances are part of the net."""
    mna = net_mna(net)
    mom = moments(mna, order=max(order, 3))
    y = tuple(float(v) for v in admittance_moments(mna, 3))
    red = NetReduction(net=net.name, driver=net.driver, y=y,
                       pi=pi_model(*y, net=net.name))
    for pin in net.loads:
        m = np.array(mom.of(pin, 0))
        red.moments[pin] = m
        red.elmore[pin] = float(-m[1])
        red.two_pole[pin] = fit_two_pole(m[:4], name=f"net {net.name} pin {pin}")
    return red


__all__ = [
    "NetReduction", "reduce_net",
    "MNA", "Moments", "ExactModel", "build_mna", "net_mna", "moments", "admittance_moments",
    "exact_poles_residues",
    "elmore_delays", "elmore_from_moments", "single_pole_models", "tau_single_pole",
    "PoleResidue", "Ramp", "fit_two_pole", "elmore_pole", "count_fits", "superpose",
    "final_value", "crossing_time", "delay_slew",
    "PiModel", "pi_model", "pi_moments", "check_pi",
]
