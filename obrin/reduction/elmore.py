"""Elmore delay and the single-pole model it stands for.

The Elmore delay of a node is the first moment of its impulse response,
-m1, for a step from the driver; it is an upper bound on the 50 % delay of an
RC tree, which is why the lead's ngspice check can lean on it.  With several
ports a transfer H_{n,p} has gain m0 < 1 and its own time constant -m1/m0.
"""
from __future__ import annotations

from .mna import Moments, moments, net_mna
from .twopole import PoleResidue, elmore_pole


def elmore_delays(net) -> dict:
    """{node: Elmore delay (s)} for every node of an RCNet, the driver pin an ideal step."""
    mom = moments(net_mna(net), order=1)
    return {n: float(-mom.m[1, i, 0]) for i, n in enumerate(mom.nodes)}


def elmore_from_moments(mom: Moments, port=0) -> dict:
    """{node: -m1} of H_{node,port}; a delay only when the port alone drives the net."""
    j = port if isinstance(port, int) else mom.ports.index(port)
    return {n: float(-mom.m[1, i, j]) for i, n in enumerate(mom.nodes)}


def tau_single_pole(m0: float, m1: float) -> float:
    """tau = -m1/m0 of the single-pole model m0 / (1 + s tau)."""
    return -m1 / m0


def single_pole_models(mom: Moments) -> dict:
    """{(node, port): PoleResidue} single-pole model of every transfer function."""
    out = {}
    for i, n in enumerate(mom.nodes):
        for j, p in enumerate(mom.ports):
            out[(n, p)] = elmore_pole(mom.m[0, i, j], mom.m[1, i, j], name=f"H({n},{p})")
    return out


__all__ = ["elmore_delays", "elmore_from_moments", "tau_single_pole", "single_pole_models",
           "elmore_pole", "PoleResidue"]
