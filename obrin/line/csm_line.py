"""The coupled interpolating line solved with current-source cell models on
the whole extracted network (dense): the full-network check of the answer's
banded solver, and the port-model rows of the method table.

Equations and integrator: obrin.dcalc.csm, obrin.dcalc.csm_integrate; its
gates against the ngspice reference: obrin.checks.line_compare.
"""
from __future__ import annotations

import time
from dataclasses import dataclass, field

import numpy as np

from ..dcalc.csm import _CII, _CIO, EDGES, CsmError, Grid2, StageTables
from ..dcalc.csm_integrate import _bdf2, _Circuit, _integrate, edge_measure

# ----------------------------------------------------------------------------
# the coupled line: linear network + CSM drivers
# ----------------------------------------------------------------------------

_R_HOLD = 1e15   # ohm: lets build_mna take a driver pin as a port; removed again below
SETTLED_END = 0.005  # of vdd: a timed node this close to its final rail has finished its edge


@dataclass
class LineSolution:
    arrival: dict          # edge -> {node: s from the input's mid crossing}
    slew: dict             # edge -> {node: s, lo-hi}
    time: np.ndarray       # s, shared by every edge
    waves: dict            # edge -> {node: V} at each node's measure pin
    pins: dict             # edge -> {pin: V} at each driver's input and output pin
    internal: dict         # edge -> {inst: V} at each driver's internal node
    t_in: float            # input mid crossing (s)
    steps: int
    h: float
    newton_max: int        # most Newton iterations any step took
    runtime_s: float
    options: dict = field(default_factory=dict)
    pin_times: dict = field(default_factory=dict)  # edge -> {pin: (t50 from the input's, slew)}
    # edge -> {node: (first, last) s on `time`}: when the banded solver solved
    # each recorded node; outside that span its wave is held, not solved
    solved: dict = field(default_factory=dict)


def _driver_fields(d):
    if isinstance(d, (tuple, list)):
        return tuple(d[:4])
    return d.inst, d.cell, d.in_pin, d.out_pin


def check_line_models(drv, models: dict, load_models: dict) -> None:
    """Every driver a two-stage (buffer) CSM, every load model one stage."""
    for inst, cell, _, _ in drv:
        m = models.get(cell)
        if m is None:
            raise CsmError(f"driver {inst}: no CSM for cell {cell}")
        if len(m.stages) != 2:
            raise CsmError(f"driver {inst}: the line solver takes two-stage (buffer) drivers, "
                           f"{cell} has {len(m.stages)} stage(s)")
    for pin, (m, _) in load_models.items():
        if len(m.stages) != 1:
            raise CsmError(f"load {pin}: a load model must be a single-stage cell, not {m.cell}")


def check_model_vdd(used, vdd: float) -> None:
    for m in used:
        if abs(m.vdd - vdd) > 1e-9:
            raise CsmError(f"CSM of {m.cell} was measured at {m.vdd} V, the line runs at {vdd} V")


def solve_line_csm(nets, joins, pin_caps_by_edge: dict, drivers, input_port: str,
                   input_slew: float, vdd: float, nodes: dict, models: dict,
                   h: float = 0.5e-12, t_stop: float | None = None, slew_probe=(0.2, 0.8),
                   driver_input: str = "linear", load_models: dict | None = None,
                   newton: int = 12, tol_v: float = 1e-7, edges=EDGES,
                   taps=None, net_model: str = "full") -> LineSolution:
    """The whole line at once, both edges in one batch: the linear network of
    `nets` (joined at the split), an ideal ramp at `input_port` (lo-hi time
    input_slew, from a quiet start), and each driver's CSM: its stage 1 reads
    the voltage of its input pin (a network node), its output current enters
    its output pin. Fixed step h (BDF2), ceil(t_stop / h) steps.

    drivers: objects with inst, cell, in_pin, out_pin (or such tuples), in any
    order; models: cell -> CsmModel (non-inverting: every node follows the input).
    nodes: node name -> measure pin. pin_caps_by_edge: edge -> {pin: C}, the
    linear C of every load pin (drivers' input pins included).
    driver_input: "linear" keeps each driver's input pin as its linear pin C;
    "csm" replaces it by the stage-1 input current (C1ii vA' + C1io vn1').
    load_models: {pin: (CsmModel of a single-stage cell, C at its output)}
    (see line_load_models): those load pins take their cell's input current,
    Miller charge included, instead of a linear C (the cell's output is an
    internal node with that C).
    net_model: "full" solves every extracted node; "elmore" or "two_pole"
    first reduce each net to a port model (obrin.reduction.ports) that
    keeps the cell pins, the measured nodes and the joins.

    On the 4-stage line at tt (Dec 2026) the drivers are exact (tap buffers
    as linear C in ngspice too: 0.15 ps); with every pin linear the nodes
    come up to 35 ps early: a pin's charge after its own 50 % point (the
    Miller charge of its switching cell) is missing from the Liberty C.
    driver_input="csm" with the tap buffers as load_models: within 0.16 ps.

    Nodes that do not complete an edge by t_stop: the line is solved again
    to a later time (obrin.line.jam), and the error is a LineJamError when
    the stuck nodes hold still (taps: the tap names, listed first), else a
    LineSlowError naming the nodes still moving.
    """
    from ..rcnet.flat import flat_network
    from ..reduction.mna import build_mna
    t_start = time.perf_counter()
    if driver_input not in ("linear", "csm"):
        raise CsmError(f"driver_input must be 'linear' or 'csm', not {driver_input!r}")
    load_models = load_models or {}
    drv = [_driver_fields(d) for d in drivers]
    K = len(drv)
    check_line_models(drv, models, load_models)
    check_model_vdd([models[c] for _, c, _, _ in drv] + [m for m, _ in load_models.values()], vdd)
    lo, hi = slew_probe
    ramp = input_slew / (hi - lo)
    t_in0 = 10e-12
    t_in = t_in0 + 0.5 * ramp
    if t_stop is None:
        t_stop = t_in0 + ramp + 250e-12 * (K + 1)
    n_steps = int(np.ceil(t_stop / h))
    a0 = _bdf2()[0] / h
    E = len(edges)

    outs = [o for _, _, _, o in drv]
    nonlinear_pins = set(load_models)
    if driver_input == "csm":
        nonlinear_pins |= {i for _, _, i, _ in drv}
    mnas = []
    for edge in edges:
        caps = {p: (0.0 if p in nonlinear_pins else c) for p, c in pin_caps_by_edge[edge].items()}
        res, ncaps = flat_network(nets, joins, caps)
        mnas.append(build_mna(res, ncaps, [input_port] + outs, rd={o: _R_HOLD for o in outs},
                              name=f"{edge} line"))
    m0 = mnas[0]
    for m in mnas[1:]:
        if m.unknowns != m0.unknowns:
            raise CsmError("the line's nodes differ between edges")
    full_row = lambda p: m0.row[p]
    if any(full_row(o) < 0 for o in outs):
        raise CsmError(f"a driver output is shorted to the input port {input_port}")
    Gs = []
    for m in mnas:
        G = m.G.toarray()
        o = [full_row(p) for p in outs]
        G[o, o] -= 1.0 / _R_HOLD            # the driver pins float: only the cells hold them
        Gs.append(G)
    x_start = None
    if net_model == "full":
        row = full_row
        n = len(m0.unknowns)
        Ainv = np.stack([np.linalg.inv(G + a0 * np.diag(m.C)) for G, m in zip(Gs, mnas)])
        Cd = np.stack([m.C for m in mnas])
        bu = np.stack([m.B[:, 0] for m in mnas])
    else:
        from ..reduction.ports import port_model
        pins = {p for _, _, i, o in drv for p in (i, o)} | set(load_models) | set(nodes.values())
        keep = {full_row(p) for p in pins if full_row(p) >= 0}
        keep |= {full_row(a) for a, _ in joins if full_row(a) >= 0}
        pms = [port_model(G, m.C, m.B[:, :1], sorted(keep), net_model) for G, m in zip(Gs, mnas)]
        pm = pms[0]
        row = lambda p: pm.index(full_row(p)) if full_row(p) >= 0 else full_row(p)
        n = pm.size
        Ainv = np.stack([np.linalg.inv(q.G + a0 * q.C) for q in pms])
        Cd = np.stack([q.C for q in pms])
        bu = np.stack([q.B[:, 0] for q in pms])
        x_start = np.concatenate([np.ones(pm.kept.size), np.zeros(n - pm.kept.size)])

    # device nodes: network rows P (driver outputs, driver inputs, modelled loads), then internals
    P_rows, P_index = [], {}

    def pnode(pin):
        r = row(pin)
        if r < 0:
            return None                      # the ideal port itself
        if r not in P_index:
            P_index[r] = len(P_rows)
            P_rows.append(r)
        return P_index[r]

    links = []    # (StageTables, in ref, out ref); ref: ("P", i) | ("Q", j) | ("U",)
    q_caps = []   # linear C of each internal node
    in_ref = lambda pin: ("P", pnode(pin)) if pnode(pin) is not None else ("U",)
    for inst, cell, a_pin, x_pin in drv:
        m = models[cell]
        q = len(q_caps)
        q_caps.append(0.0)
        links.append((m.stages[0], in_ref(a_pin), ("Q", q), "stage1", inst))
        links.append((m.stages[1], ("Q", q), ("P", pnode(x_pin)), "stage2", inst))
    for pin, (m, c_out) in load_models.items():
        q = len(q_caps)
        q_caps.append(float(c_out))
        links.append((m.stages[0], in_ref(pin), ("Q", q), "load", pin))
    NP, NQ = len(P_rows), len(q_caps)
    N = NP + NQ
    idx = lambda ref: ref[1] if ref[0] == "P" else (NP + ref[1] if ref[0] == "Q" else N)
    # with linear driver inputs, stage 1's input current is dropped: its terminal is a
    # read-only copy of the pin voltage. Done by zeroing Cii/Cio in a stage-1 view.
    groups = {}
    for tab, ri, ro, kind, _ in links:
        key = (id(tab), kind == "stage1" and driver_input == "linear")
        g = groups.setdefault(key, [tab if not key[1] else _input_blind(tab), [], []])
        g[1].append(idx(ri))
        g[2].append(idx(ro))
    groups = [(tab, np.array(gi), np.array(go)) for tab, gi, go in groups.values()]
    circ = _Circuit(Ainv=Ainv, bu=bu, Cd=Cd, P=np.array(P_rows, int),
                    Cq=np.repeat(np.array(q_caps)[None, :], E, axis=0), groups=groups)

    rising = np.array([e == "rise" for e in edges])
    v0 = np.where(rising, 0.0, vdd)
    u_of = lambda tt: v0 + np.where(rising, 1.0, -1.0) * vdd * np.clip((tt - t_in0) / ramp, 0, 1)
    # quiet start: every node at v0 (a port model's coordinates beyond its
    # kept nodes are then 0)
    x_init = v0[:, None] * (np.ones(n) if x_start is None else x_start)[None, :]
    V_init = np.repeat(v0[:, None], N, axis=1)
    for tab, ri, ro, kind, _ in links:           # every stage output starts opposite its input
        if ro[0] == "Q":
            src = v0 if ri[0] != "Q" else vdd - v0
            V_init[:, idx(ro)] = vdd - src
    meas = list(nodes.items())
    dpins = list(dict.fromkeys([p for _, _, i, o in drv for p in (i, o)]))
    rec_net = [row(p) if row(p) >= 0 else -1 for p in [p for _, p in meas] + dpins]
    rec_dev = [NP + k for k in range(K)]
    # the solve ends once every timed node of every edge sits within SETTLED_END of its
    # final rail (checked every 100 ps): past that a step changes no crossing
    nm = len(meas)
    rail = np.where(rising, vdd, 0.0)[:, None]
    settled = lambda w: bool((np.abs(w[-1, :, :nm] - rail) <= SETTLED_END * vdd).all())
    t, w, wd, most = _integrate(circ, u_of, h, n_steps, x_init, V_init, rec_net, rec_dev,
                                newton, tol_v, done=settled, check_every=max(1, int(round(100e-12 / h))))

    arrival, slew, waves, pins, internal = {}, {}, {}, {}, {}
    stuck = {}
    for e, edge in enumerate(edges):
        wm = w[:, e, :nm]
        up = bool(rising[e])
        t50, s = edge_measure(t, wm, vdd, up, (0.5, lo, hi))
        bad = [name for (name, _), tt, ss, f in zip(meas, t50, s, wm[-1])
               if np.isnan(tt) or np.isnan(ss) or abs(f - (vdd if up else 0.0)) > 0.02 * vdd]
        if bad:
            stuck[edge] = bad
    if stuck:
        # only on the error path: the whole batch again, to the end of the extra time
        from .jam import late_time, stuck_verdict
        t_from, t_to = late_time(t_stop, t_in0 + ramp)
        tl, wl, _, _ = _integrate(circ, u_of, h, int(np.ceil(t_to / h)), x_init, V_init,
                                  rec_net[:nm], [], newton, tol_v)
        col = {name: i for i, (name, _) in enumerate(meas)}
        late = {edge: {name: wl[:, edges.index(edge), col[name]] for name in bad}
                for edge, bad in stuck.items()}
        raise stuck_verdict(tl, late, t_stop, t_from, input_slew, taps)
    for e, edge in enumerate(edges):
        wm = w[:, e, :nm]
        up = bool(rising[e])
        t50, s = edge_measure(t, wm, vdd, up, (0.5, lo, hi))
        arrival[edge] = {name: float(v - t_in) for (name, _), v in zip(meas, t50)}
        slew[edge] = {name: float(v) for (name, _), v in zip(meas, s)}
        waves[edge] = {name: wm[:, i] for i, (name, _) in enumerate(meas)}
        pins[edge] = {p: w[:, e, nm + i] for i, p in enumerate(dpins)}
        internal[edge] = {d[0]: wd[:, e, i] for i, d in enumerate(drv)}
    return LineSolution(arrival, slew, t, waves, pins, internal, t_in, len(t) - 1, h, most,
                        time.perf_counter() - t_start,
                        {"driver_input": driver_input, "load_models": sorted(load_models),
                         "t_stop": t_stop, "input_slew": input_slew, "net_model": net_model,
                         "states": n})


def line_load_models(line, models: dict, pins) -> dict:
    """load_models for solve_line_csm from a LineNetwork: each of `pins` (load
    pins) with its cell's single-stage CSM from `models` (cell -> CsmModel) and,
    as the C at the cell's output, everything on the net that output drives
    (wire C, load pins, port loads: the wire R there is left out)."""
    by_pin = {}
    for inst in line.cells.values():
        for pin_name, node in inst.pins.items():
            by_pin[node] = (inst, pin_name)
    driven = {net.driver: net for net in line.nets.values()}
    out = {}
    for pin in pins:
        if pin not in by_pin:
            raise CsmError(f"load pin {pin}: no cell instance has it")
        inst, _ = by_pin[pin]
        if inst.cell not in models:
            raise CsmError(f"load pin {pin}: no CSM for cell {inst.cell}")
        m = models[inst.cell]
        y = inst.pins.get(m.output)
        net = driven.get(y)
        if net is None:
            raise CsmError(f"load pin {pin}: the output {y} of {inst.name} drives no net")
        c_out = net.total_cap() + sum(line.port_loads.get(n, 0.0) for n in net.nodes())
        out[pin] = (m, float(c_out))
    return out


def _input_blind(tab: StageTables) -> StageTables:
    """A view of a stage whose input terminal draws no current (Cii and Cio
    zeroed): the input voltage is read, the pin's charge is left to the
    network's linear pin C. Kept on the stage, made once."""
    blind = tab.__dict__.get("_input_blind")
    if blind is None:
        m = tab.merged
        v = m.values.copy()
        v[..., _CII] = 0.0
        v[..., _CIO] = 0.0
        blind = StageTables(tab.current, tab.caps)
        blind.__dict__["merged"] = Grid2(m.x0, m.dx, m.y0, m.dy, v)
        tab.__dict__["_input_blind"] = blind
    return blind
