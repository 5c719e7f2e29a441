"""`obrin sweep --check N`: the chosen points' full lines run directly in
ngspice (one run each, in a pool, each in its own folder) and each point
gated as `obrin line` gates its answer: every node's arrival and every gap
within spec.toml node_rel or node_abs_ps, DNL and INL (end-point, best-fit)
within dnl_inl_abs_lsb. A point OBRIN calls jammed is checked the other way:
ngspice must leave a node of that edge unsettled too."""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from ..checks.line_gates import arrival_gate, gap_gate, linearity_gates, supply_charge_gate
from ..spec import limits

EDGES = ("rise", "fall")


@dataclass
class PointCheck:
    point: object                    # SweepPoint
    run_dir: str
    arrival: dict = field(default_factory=dict)   # ngspice: edge -> {node: s}
    unsettled: dict = field(default_factory=dict)  # ngspice: edge -> [node] not at its rail
    supply_charge: dict = field(default_factory=dict)  # ngspice: edge -> C from VDD
    gates: list = field(default_factory=list)      # obrin.checks.gates.Gate
    jam_agrees: bool | None = None   # for a jammed point: whether ngspice jams too

    @property
    def worst_node_ps(self) -> float | None:
        """The answer's worst node error against ngspice (ps, any node and
        edge; `obrin line` holds it to answer_node_abs_ps at its corner):
        reported here, gated by the node and gap gates."""
        g = next((g for g in self.gates if g.name.endswith("node arrival")), None)
        return None if g is None else max(abs(r.err) for r in g.rows) * 1e12

    @property
    def ok(self) -> bool:
        if self.jam_agrees is not None:
            return self.jam_agrees
        return bool(self.gates) and all(g.ok for g in self.gates)


def window_for(answer, case) -> float | None:
    """Fallback seconds each edge of the reference gets: room for the
    answer's latest node and its slew twice over (a slow corner outlasts
    `obrin line`'s window), never less than that window; None (its default)
    for a jam. The run is tried first in the answer's own window
    (answer_window)."""
    from ..line.spice_ref import default_half
    if answer.jam is not None:
        return None
    last = max(t + answer.slew[e][n] for e in EDGES for n, t in answer.arrival[e].items())
    return max(default_half(case), 2.0 * last + 0.2e-9)


def answer_window(answer, case) -> float | None:
    """The first try's seconds an edge (obrin.line.spice_ref.answer_half);
    None for a jam, which runs at the default window alone."""
    from ..line.spice_ref import answer_half
    if answer.jam is not None:
        return None
    return answer_half(case, answer.arrival, answer.slew)


def reference_job(kit, line, run_dir: str, half: float | None = None,
                  fallback: float | None = None) -> tuple:
    """One direct ngspice run of a point's line, each edge given `half`
    seconds (and `fallback` if a node ends it unsettled): (arrival,
    unsettled), the arrivals measured as `obrin line` measures them when
    every node settles, and the VDD charge per edge (empty when not)."""
    from ..line.spice_ref import line_timing, run_line_waves_sized, unsettled_nodes
    w, ran = run_line_waves_sized(kit, line, Path(run_dir), half=half, fallback=fallback)
    unsettled = unsettled_nodes(line, w, ran)
    if unsettled:
        return {}, unsettled, {}
    lt = line_timing(line, w, half=ran)
    return lt.arrival, {}, lt.supply_charge


def gate_point(answer, ref_arrival: dict, unsettled: dict, nodes: list,
               ref_charge: dict | None = None) -> tuple:
    """(gates, jam_agrees) of one checked point; with ref_charge (ngspice's
    VDD charge per edge) the answer's is gated too."""
    if answer.jam is not None:
        return [], any(unsettled.get(e) for e in answer.jam_edges)
    if unsettled:
        return [], None
    lim = limits()
    rel, ab = lim["node_rel"], lim["node_abs_ps"] * 1e-12
    what = f"{answer.point.name}: "
    gates = [arrival_gate(answer.arrival, ref_arrival, nodes, rel, ab, what),
             gap_gate(answer.arrival, ref_arrival, nodes, rel, ab, what)]
    gates += linearity_gates(answer.arrival, ref_arrival, nodes, lim["dnl_inl_abs_lsb"], what)
    if ref_charge is not None:
        gates.append(supply_charge_gate(answer.supply_charge, ref_charge, lim["supply_charge_rel"], what))
    return gates, None
