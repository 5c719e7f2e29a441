"""The line's gates against the direct ngspice run: node arrivals and gaps
(relative or absolute, whichever larger), DNL and INL (absolute, in LSB),
OpenSTA's own arrivals from OBRIN's SPEF at every node (relative); and the
SDF round trip: OpenSTA given OBRIN's SDF against OBRIN's answer (absolute)."""
from __future__ import annotations

from ..line.metrics import bin_labels, linearity
from ..spec import limits as spec_limits, sdf_ocv
from .gates import abs_gate, rel_abs_gate

EDGES = ("rise", "fall")


def _per_node(pred: dict, spice: dict, nodes: list):
    """pred/spice: edge -> {node: value}; both keyed "<node> <edge>"."""
    keys = [(n, e) for e in EDGES for n in nodes]
    return ({f"{n} {e}": pred[e][n] for n, e in keys}, {f"{n} {e}": spice[e][n] for n, e in keys})


def arrival_gate(pred: dict, spice: dict, nodes: list, rel: float, abs_s: float, what: str = ""):
    """pred/spice: edge -> {node: s}."""
    vals, refs = _per_node(pred, spice, nodes)
    return rel_abs_gate(f"{what}node arrival", vals, refs, rel, abs_s, "ps", 1e12)


def gap_gate(pred: dict, spice: dict, nodes: list, rel: float, abs_s: float, what: str = ""):
    vals, refs = {}, {}
    for e in EDGES:
        for a, b in zip(nodes, nodes[1:]):
            vals[f"{a}-{b} {e}"] = pred[e][b] - pred[e][a]
            refs[f"{a}-{b} {e}"] = spice[e][b] - spice[e][a]
    return rel_abs_gate(f"{what}gap", vals, refs, rel, abs_s, "ps", 1e12)


def answer_gate(pred: dict, spice: dict, nodes: list, abs_s: float, what: str = ""):
    """The answer's worst node error: every node and edge within abs_s."""
    vals, refs = _per_node(pred, spice, nodes)
    return abs_gate(f"{what}answer node error", vals, refs, abs_s, "ps", 1e12)


def supply_charge_gate(pred: dict | None, spice: dict | None, rel: float, what: str = ""):
    """The line's VDD charge per edge, the answer's within rel of ngspice's
    (a relative limit only: the charge is hundreds of fC, never near zero).
    Either side missing is an error, never a pass."""
    from .gates import GateError
    for who, d in (("the answer", pred), ("ngspice", spice)):
        if not d or any(d.get(e) is None for e in EDGES):
            raise GateError(f"gate {what}supply charge: {who} gave no VDD charge per edge ({d!r})")
    return rel_abs_gate(f"{what}supply charge", {e: pred[e] for e in EDGES},
                        {e: spice[e] for e in EDGES}, rel, 0.0, "fC", 1e15)


def linearity_gates(pred: dict, spice: dict, nodes: list, tol_lsb: float, what: str = "") -> list:
    """DNL per bin, INL end-point and best-fit per node: each within tol_lsb."""
    out = []
    for kind in ("dnl", "inl_endpoint", "inl_bestfit"):
        vals, refs = {}, {}
        for e in EDGES:
            p, s = linearity(pred[e], nodes), linearity(spice[e], nodes)
            labels = bin_labels(nodes) if kind == "dnl" else nodes
            for lab, pv, sv in zip(labels, getattr(p, kind), getattr(s, kind), strict=True):
                vals[f"{lab} {e}"] = pv
                refs[f"{lab} {e}"] = sv
        out.append(abs_gate(f"{what}{kind}", vals, refs, tol_lsb, "LSB"))
    return out


def sta_gate(sta_arrival: dict, spice: dict, nodes: list, rel: float, what: str = ""):
    """OpenSTA's own arrivals against ngspice, each within rel.
    sta_arrival: edge -> {node: s}; max and min are gated by the caller, who
    names the delay calculator and the SPEF view in `what`."""
    vals, refs = _per_node(sta_arrival, spice, nodes)
    return rel_abs_gate(f"{what}OpenSTA node arrival", vals, refs, rel, 0.0, "ps", 1e12)


def sdf_round_trip_gate(sta_arrival: dict, answer: dict, nodes: list, abs_s: float, what: str = ""):
    """OpenSTA given OBRIN's SDF against OBRIN's answer: a round trip of the
    SDF, not OpenSTA timing the line. sta_arrival/answer: edge -> {node: s}."""
    vals, refs = _per_node(sta_arrival, answer, nodes)
    return abs_gate(f"{what}OpenSTA with OBRIN's SDF vs OBRIN's answer", vals, refs, abs_s, "ps", 1e12)


def sta_gates(run, lim: dict) -> dict:
    """sta_own_max/min: OpenSTA's own delay calculation (run.sta_own, its
    calculator and view named) against ngspice at every node; sta_sdf_max/min:
    the SDF round trip (run.sta) against the answer at every node."""
    gates = {}
    nodes = run.case.node_names
    for which in ("max", "min"):
        if run.sta_own is not None:
            own = run.sta_own
            sta = {e: {n: own.arrival(run.line.measure_pin(n), e, which) for n in nodes} for e in EDGES}
            gates[f"sta_own_{which}"] = sta_gate(
                sta, run.spice.arrival, nodes, lim["sta_rel"],
                what=f"{which} ({own.delay_calculator}, {own.view} SPEF) ")
        if run.sta is not None:
            # the SDF carries (early x d : d : late x d): min arrivals are early x
            # the answer's, max late x (the input arrives at 0)
            f = sdf_ocv()["early" if which == "min" else "late"]
            sdf = {e: {n: run.sta.arrival(run.line.measure_pin(n), e, which) for n in nodes} for e in EDGES}
            ref = {e: {n: f * t for n, t in run.predictions[run.answer].arrival[e].items()} for e in EDGES}
            gates[f"sta_sdf_{which}"] = sdf_round_trip_gate(
                sdf, ref, nodes, lim["sta_sdf_abs_ps"] * 1e-12, what=f"{which} (x{f:g} OCV) ")
    return gates


def line_gates(run, method: str | None = None) -> dict:
    """Every line gate of a LineRun for one prediction method (default: the answer)."""
    lim = spec_limits()
    method = method or run.answer
    pred = run.predictions[method]
    nodes = run.case.node_names
    rel, ab = lim["node_rel"], lim["node_abs_ps"] * 1e-12
    gates = {"arrival": arrival_gate(pred.arrival, run.spice.arrival, nodes, rel, ab),
             "gap": gap_gate(pred.arrival, run.spice.arrival, nodes, rel, ab)}
    if method == run.answer:
        gates["answer"] = answer_gate(pred.arrival, run.spice.arrival, nodes,
                                      lim["answer_node_abs_ps"] * 1e-12)
        gates["supply_charge"] = supply_charge_gate(pred.supply_charge, run.spice.supply_charge,
                                                    lim["supply_charge_rel"])
    for g in linearity_gates(pred.arrival, run.spice.arrival, nodes, lim["dnl_inl_abs_lsb"]):
        gates[g.name] = g
    gates.update(sta_gates(run, lim))
    return gates
