"""A delay line's linearity from its node arrivals: LSB (mean gap), DNL per
bin, INL against the end-point line and against the best-fit line, in LSB."""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from .. import ObrinError


@dataclass
class Linearity:
    nodes: list
    arrival: np.ndarray       # s, in node order
    gaps: np.ndarray          # s, len(nodes) - 1
    lsb: float                # s: mean gap = (last - first) / bins
    dnl: np.ndarray           # LSB, per bin
    inl_endpoint: np.ndarray  # LSB, per node; 0 at both ends
    inl_bestfit: np.ndarray   # LSB of the best-fit slope, per node
    lsb_bestfit: float        # s: slope of the best-fit line

    @property
    def bins(self) -> list:
        """The label of each DNL bin, in dnl's order."""
        return bin_labels(self.nodes)


def bin_labels(nodes: list) -> list:
    """Bin k lies between nodes k and k+1: labelled "<node k>-<node k+1>"."""
    return [f"{a}-{b}" for a, b in zip(nodes, nodes[1:])]


def linearity(arrival: dict, nodes: list) -> Linearity:
    t = np.array([arrival[n] for n in nodes], float)
    if t.size < 3:
        raise ObrinError(f"linearity needs at least 3 nodes, got {t.size}")
    gaps = np.diff(t)
    lsb = (t[-1] - t[0]) / gaps.size
    if not lsb > 0:
        raise ObrinError(f"nodes {nodes[0]}..{nodes[-1]} do not arrive in order (LSB {lsb:.4g} s)")
    k = np.arange(t.size)
    slope, icpt = np.polyfit(k, t, 1)
    return Linearity(nodes=list(nodes), arrival=t, gaps=gaps, lsb=lsb, dnl=gaps / lsb - 1.0,
                     inl_endpoint=(t - t[0]) / lsb - k, inl_bestfit=(t - (icpt + slope * k)) / slope,
                     lsb_bestfit=slope)
