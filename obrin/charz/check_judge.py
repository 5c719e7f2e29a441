"""The independent check's judging (simulation: obrin.charz.check): each
CheckSim of a Liberty's points against that Liberty's tables, looked up at
the pin's measured slew and the point's load for the edge the arc's
timing_sense predicts; a default arc against the worst state simulated at
its point; each pin's capacitance range, each output's max_capacitance and
leakage; every value judged by its class's tolerance (gates.py). One set of
runs judges any number of Liberty files (a test gives it faulty copies)."""
from __future__ import annotations

import math

from ..liberty.lookup import inside, lookup
from ..liberty.model import LibraryData
from .cells import CharzError
from .check import MID_KIND, TIMED_KINDS, CheckPoint, CheckResult, LeakPoint, RampPoint, _when
from .gates import excess, tolerance_for, within


def _result(cell, pin, entry, where, predicted, simulated, tolerances, kind=None):
    tol = tolerance_for(cell, kind or entry, tolerances)
    return CheckResult(cell, pin, entry, where, predicted, simulated, tol.allowed(simulated),
                       within(predicted, simulated, tol), excess(predicted, simulated, tol))


def _same_state(a: str | None, b: str | None) -> bool:
    """Two `when`s naming the same state (by meaning, not spelling)."""
    if a is None or b is None:
        return a is b
    norm = lambda w: frozenset(t.strip().replace(" ", "") for t in w.split("&"))
    return norm(a) == norm(b)


def _arc_for(cell, pin: str, when: str | None):
    for a in cell.arcs(pin):
        if _same_state(a.when, when):
            return a
    raise CharzError(f"{cell.name}: no timing arc from {pin}" +
                     (f" when {when}" if when else " without a when"))


def _where(p, e) -> str:
    by = (f"{p.driver}{' (pre-driven)' if p.pre else ''} + {p.c_net:.3g} F"
          if isinstance(p, CheckPoint) else f"a ramp of slew {p.slew:.4g} s")
    state = f" [{p.when}]" if p.when else ""
    return (f"{by} drives {p.pin}{state} ({e['input_edge']}, slew {e['input_slew']:.4g} s), "
            f"load {p.load:.3g} F")


def _timing_results(cell, p, sim, tolerances) -> list:
    arc = _arc_for(cell, p.pin, p.when)
    out = []
    for e in sim.edges:
        where = _where(p, e)
        out_edge = arc.output_edge(e["input_edge"])
        final = 1.0 if out_edge == "rise" else 0.0
        out.append(_result(p.cell, p.pin, "timing_sense", where, final,
                           e["v_out_final"] / sim.vdd, tolerances))
        if e["output_edge"] == "none":
            continue   # the sense check above already fails by the final value
        for kind, measured in ((f"cell_{out_edge}", e["delay"]),
                               (f"{out_edge}_transition", e["output_slew"])):
            table = arc.tables[kind]
            if not inside(table, e["input_slew"], p.load):
                raise CharzError(f"check point {where}: outside the {kind} table of "
                                 f"{p.cell}; move the point onto the grid's span")
            out.append(_result(p.cell, p.pin, kind, where,
                               lookup(table, e["input_slew"], p.load), measured, tolerances))
    return out


def _default_results(cell, group: list, tolerances) -> list:
    """The default arc of a pin with several states, at one point (same
    driver, net and load) simulated in each state. Where the states share a
    sense their output edges come from the same input edge: per table, the
    default at the slews the states saw against the worst state simulated.
    Where they do not (non_unate), each state's edge comes from another
    input edge and slew: the default at each edge's own slew must not be
    below what that state simulated (one-sided: it is the largest)."""
    p0 = group[0].point
    default = cell.arc(p0.pin)
    by = f"{p0.driver}{' (pre-driven)' if p0.pre else ''} + {p0.c_net:.3g} F"
    out = []
    for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        edge = "rise" if kind in ("cell_rise", "rise_transition") else "fall"
        seen = [(e["input_slew"], e["delay"] if kind.startswith("cell_") else e["output_slew"],
                 sim.point.when) for sim in group for e in sim.edges if e["output_edge"] == edge]
        if not seen:
            continue
        if default.timing_sense != "non_unate":
            predicted = max(lookup(default.tables[kind], s, p0.load) for s, _, _ in seen)
            simulated = max(v for _, v, _ in seen)
            out.append(_result(p0.cell, p0.pin, kind, f"default arc: {by} drives {p0.pin} in each "
                               f"of {len(group)} states, load {p0.load:.3g} F, worst state's {edge}",
                               predicted, simulated, tolerances))
            continue
        for s, v, when in seen:
            predicted = lookup(default.tables[kind], s, p0.load)
            r = _result(p0.cell, p0.pin, kind, f"default non_unate arc at least state [{when}]: "
                        f"{by} drives {p0.pin} (slew {s:.4g} s), load {p0.load:.3g} F",
                        predicted, v, tolerances)
            r.excess = max(0.0, v - predicted) / r.allowed
            r.passed = r.excess <= 1.0
            out.append(r)
    return out


def _capacitance_results(cell, sims: list, tolerances) -> list:
    """Per input pin: rise/fall_capacitance (the grid's mean) against the mean
    charge-to-threshold capacitance of its MID_KIND points (a slew in the
    middle of index_1, log scale), `capacitance` against the mean of the two;
    rise/fall_capacitance_range against the least and largest over all its
    points (the sharpest and slowest edges are among them)."""
    out = []
    pins = {}
    for sim in sims:
        pins.setdefault(sim.point.pin, []).append(sim)
    for pin, group in pins.items():
        lib_pin = cell.pins[pin]
        mids = {}
        for edge in ("rise", "fall"):
            kind = f"{edge}_capacitance"
            c_all = [e["c_in"] for s in group for e in s.edges if e["input_edge"] == edge]
            c_mid = [e["c_in"] for s in group for e in s.edges
                     if e["input_edge"] == edge and s.point.kind == MID_KIND]
            if not c_mid:
                raise CharzError(f"{cell.name} pin {pin}: no {MID_KIND} point measured its {kind}")
            mids[edge] = sum(c_mid) / len(c_mid)
            out.append(_result(cell.name, pin, kind, f"mean of {len(c_mid)} {MID_KIND} points' "
                               f"{edge} edges", getattr(lib_pin, kind), mids[edge], tolerances))
            rng = getattr(lib_pin, f"{kind}_range")
            if rng is None:
                out.append(CheckResult(cell.name, pin, f"{kind}_range", "no range written",
                                       math.nan, min(c_all), 0.0, False, math.inf))
                continue
            for end, pred, sim_v in (("min", rng[0], min(c_all)), ("max", rng[1], max(c_all))):
                out.append(_result(cell.name, pin, f"{kind}_range", f"{end} over {len(c_all)} "
                                   f"timing points' {edge} edges", pred, sim_v, tolerances, kind))
        out.append(_result(cell.name, pin, "capacitance", f"mean of the {MID_KIND} points' edges",
                           lib_pin.capacitance, 0.5 * (mids["rise"] + mids["fall"]), tolerances))
    return out


def _max_cap_results(cell, p, sim, tolerances) -> list:
    """max_capacitance by its rule: at that load the worst transition reaches
    max_transition, or, where the table's last load is the limit, stays
    within it (one-sided there)."""
    out = cell.outputs[0]
    if abs(p.load - out.max_capacitance) > 1e-6 * out.max_capacitance:
        raise CharzError(f"{cell.name}: the run was made at max_capacitance {p.load:.6g} F, the "
                         f"Liberty says {out.max_capacitance:.6g} F: make its points from it "
                         f"(max_cap_points)")
    worst = max(e["output_slew"] for e in sim.edges if e["output_edge"] != "none")
    top = cell.arc(p.pin, when=p.when).tables["rise_transition"].index_2[-1]
    limited = out.max_capacitance < top * (1 - 1e-6)
    if out.max_capacitance > top * (1 + 1e-6):
        return [CheckResult(cell.name, out.name, "max_capacitance", f"max_capacitance "
                            f"{out.max_capacitance:.4g} F beyond the table's last load {top:.4g} F",
                            out.max_capacitance, top, 0.0, False, math.inf)]
    r = _result(cell.name, out.name, "max_capacitance", f"worst transition at max_capacitance "
                f"{p.load:.4g} F, {p.pin}{f' [{p.when}]' if p.when else ''} slew {p.slew:.4g} s"
                f"{'' if limited else ' (the table ends there: at most max_transition)'}",
                out.max_transition, worst, tolerances)
    if not limited:
        r.excess = max(0.0, worst - out.max_transition) / r.allowed
        r.passed = r.excess <= 1.0
    return [r]


def _leak_results(cell, sim, tolerances) -> list:
    out = []
    powers = []
    for e in sim.edges:
        state = e["state"]
        when = _when(state)
        lk = [x for x in cell.leakage if _same_state(x.when, when)]
        powers.append(e["power"])
        if not lk:
            out.append(CheckResult(cell.name, "", "leakage_power", f"state {when}: none written",
                                   math.nan, e["power"], 0.0, False, math.inf))
            continue
        out.append(_result(cell.name, "", "leakage_power", f"state {when}", lk[0].value,
                           e["power"], tolerances))
    mean = sum(powers) / len(powers)
    pred = cell.cell_leakage_power if cell.cell_leakage_power is not None else math.nan
    r = _result(cell.name, "", "cell_leakage_power", f"mean of {len(powers)} states", pred, mean,
                tolerances, "leakage_power")
    if math.isnan(pred):
        r.passed, r.excess = False, math.inf
    out.append(r)
    return out


def check_liberty(lib: LibraryData, sims: list, tolerances=None) -> list:
    """Judge a Liberty (read back as LibraryData) against the check runs; one
    CheckResult per (point, edge, Liberty entry), plus the default arcs,
    capacitance ranges and leakage. tolerances: entry -> Tolerance for
    every cell (default: gates.tolerance_for, the class bounds)."""
    out = []
    timing = {}
    for sim in sims:
        p = sim.point
        if sim.header.thresholds != lib.header.thresholds or \
                sim.header.slew_derate_from_library != lib.header.slew_derate_from_library:
            raise CharzError(f"{lib.name}: thresholds or slew derate differ from those the "
                             f"check runs were measured with")
        if p.cell not in lib.cells:
            raise CharzError(f"{lib.name}: no cell {p.cell} to check")
        cell = lib.cells[p.cell]
        if isinstance(p, LeakPoint):
            out += _leak_results(cell, sim, tolerances)
        else:
            if isinstance(p, RampPoint) and p.kind == "max_capacitance":
                out += _max_cap_results(cell, p, sim, tolerances)   # its load may lie off the table
            elif not isinstance(p, CheckPoint) or p.kind in TIMED_KINDS:
                out += _timing_results(cell, p, sim, tolerances)
            if isinstance(p, CheckPoint):
                timing.setdefault(p.cell, []).append(sim)
    for name, group in timing.items():
        cell = lib.cells[name]
        out += _capacitance_results(cell, group, tolerances)
        points = {}
        for sim in group:
            p = sim.point
            if p.when is not None and p.kind in TIMED_KINDS:
                points.setdefault((p.pin, p.kind, p.driver, p.c_net, p.load, p.pre), []).append(sim)
        for g in points.values():
            if len(g) > 1:
                out += _default_results(cell, g, tolerances)
    return out
