"""Line prediction from the reduced nets and the driver models alone.

The ladder joins neighbouring taps, so the taps are solved together: every
driver is a Thevenin ramp behind its rd, all of them drive one linear network
(the SPEF nets joined back at the split), and each node's waveform is the sum
of every driver's ramp through the reduced transfer function H(node, port).
A driver's ramp starts from its input's 50 % crossing and depends on its input
slew, and its input sits on the ladder it helps to drive: the sources are
found by Gauss-Seidel sweeps, limited by count.

Methods: "two_pole" (moment-matched, [1/2] fallback), "elmore" (one pole per
H), "exact" (all poles; the linear network's own answer, for the report) and
"pi" (no coupling: each tap driver into the pi of its own split net, load pins
by Elmore, as a Ceff-style delay calculator does).
"""
from __future__ import annotations

from dataclasses import dataclass, field

import numpy as np

from ..rcnet.flat import PredictError, flat_network
from ..reduction.mna import build_mna, exact_poles_residues, moments
from ..reduction.twopole import Ramp, delay_slew, elmore_pole, fit_two_pole

EDGES = ("rise", "fall")
METHODS = ("two_pole", "elmore", "exact", "pi")


@dataclass
class Driver:
    inst: str
    cell: str
    in_pin: str       # node of its input pin
    out_pin: str      # node of its output pin (the port)
    models: dict      # output edge -> DriverModel
    sense: str = "positive_unate"


@dataclass
class Prediction:
    method: str
    arrival: dict                 # edge -> {node: s from the input's 50 % crossing}
    slew: dict                    # edge -> {node: s}
    pins: dict                    # edge -> {pin: (t50 abs, slew)} for drivers' in/out pins
    sources: dict                 # edge -> {inst: (t0 abs, dt, rd)}
    iterations: dict              # edge -> sweeps used
    fits: dict = field(default_factory=dict)       # edge -> Counter of two-pole fits
    extrapolated: list = field(default_factory=list)
    supply_charge: dict | None = None   # edge -> C the line drew from VDD (the answer's)


def out_edge(sense: str, in_edge: str) -> str:
    if sense == "positive_unate":
        return in_edge
    if sense == "negative_unate":
        return "fall" if in_edge == "rise" else "rise"
    raise PredictError(f"timing_sense {sense} is not unate")


def _transfer_models(mna, rows, method: str):
    """H(row, port) for each row of interest and every port."""
    if method == "exact":
        ex = exact_poles_residues(mna)
        return {(n, p): ex.model(n, p) for n in rows for p in mna.ports}
    mom = moments(mna, order=3)
    out = {}
    for n in rows:
        i = mom.nodes.index(n)
        for j, p in enumerate(mom.ports):
            m = mom.m[:, i, j]
            name = f"H({n},{p})"
            out[(n, p)] = fit_two_pole(m, name) if method == "two_pole" else elmore_pole(m[0], m[1], name)
    return out


def solve_coupled(nets, joins, pin_caps: dict, drivers: list, input_port: str, input_slew: float,
                  vdd: float, nodes: dict, method: str = "two_pole", max_sweeps: int = 40,
                  tol: float = 1e-15, slew_probe=(0.2, 0.8)) -> Prediction:
    """nodes: design node name -> measure pin. pin_caps: edge -> {pin: C}.
    drivers: in signal order (each one's input is driven by the ones before it
    or by the input port)."""
    pred = Prediction(method, {}, {}, {}, {}, {})
    lo, hi = slew_probe
    to_2080 = 0.6 / (hi - lo)
    for edge in EDGES:
        res, caps = flat_network(nets, joins, pin_caps[edge])
        ports = [input_port] + [d.out_pin for d in drivers]
        rows = list(dict.fromkeys([*nodes.values(), *(d.in_pin for d in drivers),
                                   *(d.out_pin for d in drivers)]))
        rising = edge == "rise"
        v0, amp = (0.0, vdd) if rising else (vdd, -vdd)
        in_dt = input_slew / 0.6
        t_in50 = 0.0
        ramps = {input_port: Ramp(t_in50 - in_dt / 2, in_dt, amp)}
        rd = {}
        # first guess: each stage starts after the one before, from the fit at the input slew
        t_prev, s_prev = t_in50, input_slew
        for d in drivers:
            e_out = out_edge(d.sense, edge)
            th = d.models[e_out].at(s_prev)
            a = vdd if e_out == "rise" else -vdd
            ramps[d.out_pin] = Ramp(t_prev + th.t0, th.dt, a)
            rd[d.out_pin] = th.rd
            t_prev, s_prev = t_prev + th.t0 + th.dt / 2, th.dt * 0.6
        sweeps = 0
        for sweeps in range(1, max_sweeps + 1):
            mna = build_mna(res, caps, ports, rd=rd, name=f"{edge} line")
            H = _transfer_models(mna, rows, method)
            change = 0.0
            for d in drivers:
                e_in = edge
                terms = [(H[(d.in_pin, p)], ramps[p]) for p in ports]
                v0_in = v0
                t50, _ = delay_slew(terms, v0_in)
                t_lo, t_hi = _probe(terms, v0_in, lo, hi)
                s_in = (t_hi - t_lo) * to_2080
                e_out = out_edge(d.sense, e_in)
                m = d.models[e_out]
                if m.extrapolated(s_in):
                    pred.extrapolated.append((edge, d.inst, s_in))
                th = m.at(s_in)
                a = vdd if e_out == "rise" else -vdd
                new = Ramp(t50 + th.t0, th.dt, a)
                old = ramps[d.out_pin]
                change = max(change, abs(new.t0 - old.t0), abs(new.tr - old.tr),
                             abs(th.rd - rd[d.out_pin]) * 1e-15)
                ramps[d.out_pin] = new
                rd[d.out_pin] = th.rd
            if change < tol:
                break
        else:
            raise PredictError(f"{method} {edge}: driver sources still moved {change:.3g} s after "
                               f"{max_sweeps} sweeps")
        mna = build_mna(res, caps, ports, rd=rd, name=f"{edge} line")
        H = _transfer_models(mna, rows, method)
        if method == "two_pole":
            from collections import Counter
            pred.fits[edge] = Counter(h.fit for h in H.values())
        pred.arrival[edge], pred.slew[edge], pred.pins[edge] = {}, {}, {}
        for name, pin in nodes.items():
            terms = [(H[(pin, p)], ramps[p]) for p in ports]
            t50, s = delay_slew(terms, v0)
            pred.arrival[edge][name] = t50 - t_in50
            pred.slew[edge][name] = s
        for d in drivers:
            for pin in (d.in_pin, d.out_pin):
                terms = [(H[(pin, p)], ramps[p]) for p in ports]
                pred.pins[edge][pin] = delay_slew(terms, v0)
        pred.sources[edge] = {d.inst: (ramps[d.out_pin].t0, ramps[d.out_pin].tr, rd[d.out_pin])
                              for d in drivers}
        pred.iterations[edge] = sweeps
    return pred


def _probe(terms, v0, lo, hi):
    from ..reduction.twopole import crossing_times
    return tuple(crossing_times(terms, [lo, hi], v0))


LN4 = float(np.log(4.0))  # 20-80 % time of a single-pole step, in tau


def propagate_uncoupled(method: str, nets: dict, reductions: dict, drivers: list, input_port: str,
                        input_slew: float, nodes: dict, stage) -> Prediction:
    """Each driver alone on its split net: its output pin's (delay, slew)
    from stage(driver, input edge, input slew, its net's NetReduction,
    prediction), load pins by Elmore with slew degraded in quadrature (PERI).
    No coupling: what a per-net delay calculator sees, kept to show what the
    ladder's coupling is worth."""
    pred = Prediction(method, {}, {}, {}, {}, {})
    net_of_pin = {pin: name for name, net in nets.items() for pin in [net.driver, *net.loads]}
    for edge in EDGES:
        at = {input_port: (0.0, input_slew)}

        def load_pin(pin):
            net = net_of_pin[pin]
            t_d, s_d = at[nets[net].driver]
            el = reductions[net].elmore[pin]
            at[pin] = (t_d + el, float(np.hypot(s_d, LN4 * el)))

        for d in drivers:
            load_pin(d.in_pin)
            t_in, s_in = at[d.in_pin]
            delay, slew = stage(d, edge, s_in, reductions[net_of_pin[d.out_pin]], pred)
            at[d.out_pin] = (t_in + delay, slew)
        for pin in nodes.values():
            load_pin(pin)
        pred.arrival[edge] = {n: at[p][0] for n, p in nodes.items()}
        pred.slew[edge] = {n: at[p][1] for n, p in nodes.items()}
        pred.pins[edge] = {p: at[p] for d in drivers for p in (d.in_pin, d.out_pin)}
        pred.iterations[edge] = 1
    return pred


def solve_uncoupled(nets: dict, reductions: dict, drivers: list, arc_drivers: dict, input_port: str,
                    input_slew: float, nodes: dict) -> Prediction:
    """The "pi" method with Thevenin drivers: Ceff from the pi (dcalc.ceff).

    arc_drivers: cell -> output edge -> ArcDriver."""
    from ..dcalc.ceff import ceff_thevenin

    def stage(d, edge, s_in, red, pred):
        arc = arc_drivers[d.cell][out_edge(d.sense, edge)]
        r = ceff_thevenin(arc, s_in, red.pi)
        if arc.extrapolated(s_in, r.ceff):
            pred.extrapolated.append((edge, d.inst, s_in, r.ceff))
        return r.t50, r.slew

    return propagate_uncoupled("pi", nets, reductions, drivers, input_port, input_slew, nodes, stage)


def node_waves(pred_sources: dict, nets, joins, pin_caps: dict, drivers: list, input_port: str,
               input_slew: float, vdd: float, pins: list, t, method: str = "two_pole") -> dict:
    """Waveforms at `pins` on times `t` from a coupled solution's sources (for plots)."""
    out = {}
    for edge in EDGES:
        res, caps = flat_network(nets, joins, pin_caps[edge])
        ports = [input_port] + [d.out_pin for d in drivers]
        rd = {d.out_pin: pred_sources[edge][d.inst][2] for d in drivers}
        mna = build_mna(res, caps, ports, rd=rd, name=f"{edge} line")
        H = _transfer_models(mna, pins, method)
        v0, amp = (0.0, vdd) if edge == "rise" else (vdd, -vdd)
        in_dt = input_slew / 0.6
        ramps = {input_port: Ramp(-in_dt / 2, in_dt, amp)}
        for d in drivers:
            t0, tr, _ = pred_sources[edge][d.inst]
            ramps[d.out_pin] = Ramp(t0, tr, vdd if out_edge(d.sense, edge) == "rise" else -vdd)
        from ..reduction.twopole import superpose
        out[edge] = {p: superpose([(H[(p, q)], ramps[q]) for q in ports], t, v0) for p in pins}
    return out
