"""A line result against its ngspice reference: the project's gates (every
node arrival and gap, DNL and end-point INL) on the dense solver's answer
(obrin.line.csm_line); a comparison, so it sits with the checks, above the
line it judges."""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from ..dcalc.csm import EDGES


@dataclass
class LineComparison:
    edge: str
    nodes: list
    arrival_err: dict     # node -> s (model - reference)
    slew_err: dict        # node -> s
    gap_err: dict         # "a-b" -> s
    dnl_err: np.ndarray   # LSB per bin (model DNL - reference DNL)
    inl_err: np.ndarray   # LSB per node, end-point INL
    inl_bestfit_err: np.ndarray
    lsb: tuple            # (model, reference) s
    gates: list           # obrin.checks.gates.Gate: arrival, gap, DNL, INL

    @property
    def ok(self) -> bool:
        return all(g.ok for g in self.gates)


def compare_line(arrival: dict, slew: dict, ref_arrival: dict, ref_slew: dict, nodes: list,
                 edges=EDGES, limits: dict | None = None) -> dict:
    """edge -> LineComparison of a predicted line (arrival[edge][node]) against
    its reference, with the spec's gates: every node arrival and every gap
    within max(node_rel x ref, node_abs_ps), DNL and end-point INL within
    dnl_inl_abs_lsb of the reference's."""
    from .gates import abs_gate, rel_abs_gate
    from ..line.metrics import linearity
    from ..spec import limits as spec_limits
    lim = limits or spec_limits()
    rel, floor, lsb_tol = lim["node_rel"], lim["node_abs_ps"] * 1e-12, lim["dnl_inl_abs_lsb"]
    out = {}
    for edge in edges:
        a, r = arrival[edge], ref_arrival[edge]
        lm, lr = linearity(a, nodes), linearity(r, nodes)
        pairs = [f"{p}-{q}" for p, q in zip(nodes, nodes[1:])]
        gm = dict(zip(pairs, lm.gaps))
        gr = dict(zip(pairs, lr.gaps))
        bins = [f"bin {p}" for p in pairs]
        gates = [
            rel_abs_gate(f"{edge} node arrival", {n: a[n] for n in nodes}, {n: r[n] for n in nodes},
                         rel, floor, "ps", 1e12),
            rel_abs_gate(f"{edge} gap", gm, gr, rel, floor, "ps", 1e12),
            abs_gate(f"{edge} DNL", dict(zip(bins, lm.dnl)), dict(zip(bins, lr.dnl)), lsb_tol, "LSB"),
            abs_gate(f"{edge} INL", dict(zip(nodes, lm.inl_endpoint)),
                     dict(zip(nodes, lr.inl_endpoint)), lsb_tol, "LSB"),
        ]
        out[edge] = LineComparison(
            edge, list(nodes), {n: a[n] - r[n] for n in nodes},
            {n: slew[edge][n] - ref_slew[edge][n] for n in nodes},
            {p: gm[p] - gr[p] for p in pairs}, lm.dnl - lr.dnl, lm.inl_endpoint - lr.inl_endpoint,
            lm.inl_bestfit - lr.inl_bestfit, (lm.lsb, lr.lsb), gates)
    return out
