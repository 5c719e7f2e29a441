"""Independent check of a Liberty file against ngspice, with real drivers.

Independent of the characterisation (characterise.py, waveform.py,
leakage.py and their decks) in everything but the kit and the Liberty it
checks: its own decks (charz_check.sp, check_leakage.sp), its own stimulus
and its own measurement. ngspice measures each edge itself (`meas tran ...
when` in .control, written to a file read by read_meas); no Python crossing
code is shared with the characterisation. Thresholds and slew derate come
from the header of the Liberty under check.

Timing (CheckPoint): a real driving cell feeds the cell under test through a
0 V ammeter, with extra capacitance on that net to shape the slew; the
driver is fed by a PULSE or, for a driver whose own input should be as slow
as a path makes it, by a pre-driver of its kind loaded alike. The loads and
the slews the drivers make sit between index points, across the whole grid
(light loads of 2 fF per drive unit, slews from about 30 ps to 2 ns). The
input slew is measured at the pin and the Liberty tables looked up there
(bilinear) for the output edge the arc's timing_sense predicts; the arc is
the one whose `when` names the point's side-input state, and where a pin has
several states, the default arc is judged against the worst state simulated
at the same point. timing_sense is checked as the predicted output final
value against the simulated one. The pin's charge to its delay threshold
(ngspice `integ` of the ammeter) over the swing to it gives the capacitance
the point sees: the least and largest over a pin's points are judged against
its rise/fall_capacitance_range (the points include the sharpest and the
slowest edges, where the range's ends lie).

Source at the pin (RampPoint): a PULSE, or the piecewise-linear edge the
point carries (the Liberty's declared waveform, read from the file under
check), drives the pin itself. At grid points it repeats a characterisation
run through this module's measurement, so the two paths can be compared
value for value (tests/test_charz_check.py); at an output's
max_capacitance, with the declared edge, it checks that limit's rule.

Leakage (LeakPoint): each input state held still in a transient; the
average power every source delivers over a quiet window, per state, against
leakage_power, and their mean against cell_leakage_power.

Simulation (simulate_checks, here) is separate from judging (check_liberty,
obrin.charz.check_judge) so one set of runs checks any number of Liberty
files (a test gives it faulty copies).
"""
from __future__ import annotations

import itertools
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..kit.corner import Corner
from ..liberty.lookup import lookup
from ..liberty.model import LibraryData, LibraryHeader
from ..spice.pool import run_pool
from ..spice.run import header as deck_header
from ..spice.run import run_deck, template
from .cells import CELLS, CharzError, cell_inputs, cell_spec, side_states, state_of, subckt_ports

SOURCE_SLEW = 30e-12    # Liberty slew of the PULSE edges into the driving cell
QUIET = 150e-12         # before the first window: the DC point settles
LEAD = 20e-12           # each window opens this long before its source edge
SWITCHED = 0.5          # an output that moves less than this x VDD did not switch
LEAK_HOLD = 2e-9        # leakage: each state held this long, averaged over its second half


@dataclass(frozen=True)
class CheckPoint:
    """One timing check: `driver` (behind a PULSE, or behind a pre-driver of
    its kind loaded with c_net when `pre`) drives `cell`.`pin` plus c_net,
    the other inputs at state `when` (None: the pin's only state); output
    load `load`."""
    cell: str
    pin: str
    driver: str
    c_net: float
    load: float
    when: str | None = None
    pre: bool = False
    kind: str = ""           # which of POINT_KINDS


@dataclass(frozen=True)
class RampPoint:
    """The PULSE of Liberty slew `slew` drives `cell`.`pin` directly; load
    `load`. With `wave` ((fractions of the swing), (rise times), (fall
    times), the times from each edge's start in s) a piecewise-linear source
    of that shape replaces the PULSE's linear edges."""
    cell: str
    pin: str
    slew: float
    load: float
    when: str | None = None
    wave: tuple | None = None
    kind: str = ""          # "max_capacitance": the load is the output's max_capacitance


@dataclass(frozen=True)
class LeakPoint:
    """Every input state of `cell`, held still."""
    cell: str


# Drivers by strength (x1 units): c_net scales with the driver so each kind
# makes about the same slew. Point kinds per arc and state: (name, c_net per
# driver unit, load per output drive unit, pre-driver, timing judged, driver
# or None: rotated over DRIVERS, so each arc meets each kind of driver).
DRIVERS = (("sg13g2_inv_1", 1), ("sg13g2_buf_2", 2), ("sg13g2_inv_4", 4), ("sg13g2_buf_8", 8))
POINT_KINDS = (
    ("sharp_light", 6e-15, 2e-15, False, True, None),     # ~25-45 ps into 2 fF per drive unit
    ("slow_light", 520e-15, 2e-15, True, True, None),     # ~2.2 ns rising, 1.7 falling, 2 fF per unit
    ("mid", 80e-15, 35e-15, False, True, None),           # ~250 ps into 35 fF per drive unit
    ("slow_heavy", 240e-15, 200e-15, True, True, None),   # ~0.8 ns into 200 fF per drive unit
    # the pin's charge beyond both ends of index_1 (the capacitance range's
    # ends lie at its sharpest and slowest slews); these slews are off the
    # tables, so their timing is not judged
    ("sharp_cap", 0.0, 2e-15, False, False, "sg13g2_buf_8"),   # ~16 ps: buf_8 alone on the pin
    ("slow_cap", 760e-15, 2e-15, True, False, None),      # ~3 ns rising, 2.3 falling
)
# the kind whose slew sits in the middle of index_1 (log scale): its pin
# charge stands for the grid's mean, rise/fall_capacitance
MID_KIND = "mid"
TIMED_KINDS = tuple(k[0] for k in POINT_KINDS if k[4])


def check_points(kit, cells=None, place=None) -> tuple:
    """The points of `cells` (default: all OBRIN characterises): every point
    kind for every arc and side-input state. Drivers rotate by the pin's
    place among all OBRIN's pins, so a cell's points do not depend on which
    other cells are checked; a pin's states share each point (its default
    arc is judged there). place: (driver, pre, net at tt) -> the net at the
    corner checked (obrin.charz.placement.placed_nets); None: tt's nets."""
    order = [(c, p) for c in CELLS for p in cell_inputs(kit, cell_spec(c))]
    pts = []
    for cell in (cells or CELLS):
        spec = cell_spec(cell)
        inputs = cell_inputs(kit, spec)
        for pin in inputs:
            n = order.index((cell, pin))
            states = side_states(spec, inputs, pin)
            for state in states:
                when = _when(state) if len(states) > 1 else None
                for i, (kind, c_net, load, pre, _, driver) in enumerate(POINT_KINDS):
                    if driver is None:
                        driver, units = DRIVERS[(n + i) % len(DRIVERS)]
                    else:
                        units = dict(DRIVERS)[driver]
                    net = c_net * units if place is None else place(driver, pre, c_net * units)
                    pts.append(CheckPoint(cell, pin, driver, net, load * spec.drive, when, pre, kind))
    return tuple(pts)


def max_cap_points(lib: LibraryData, cells=None) -> tuple:
    """Per cell, the arc, state and index slew whose transition table is
    largest at the output's max_capacitance, driven there by the Liberty's
    own declared input edge (read from the file under check, given to the
    point as its wave): the simulated transition must reach max_transition
    there (or stay within it where the table's last load is the limit)."""
    pts = []
    for name in (cells or CELLS):
        cell = lib.cells[name]
        out = cell.outputs[0]
        best = None
        for arc in out.timing:
            if arc.when is None and len(cell.arcs(arc.related_pin)) > 1:
                continue            # the default arc is the states' worst: simulate the state
            for kind in ("rise_transition", "fall_transition"):
                t = arc.tables[kind]
                for i, s in enumerate(t.index_1):
                    v = lookup(t, s, out.max_capacitance)
                    if best is None or v > best[0]:
                        best = (v, arc, float(s))
        _, arc, slew = best
        rise, fall = (lib.input_waveform(name, e) for e in ("rise", "fall"))
        wave = (tuple(rise.index_2), tuple(rise.times(slew)), tuple(fall.times(slew)))
        pts.append(RampPoint(name, arc.related_pin, slew, float(out.max_capacitance), arc.when,
                             wave, "max_capacitance"))
    return tuple(pts)


def leak_points(cells=None) -> tuple:
    return tuple(LeakPoint(c) for c in (cells or CELLS))


def _when(state: dict) -> str:
    """The Liberty `when` of a state, as the check writes it (its own words:
    the same syntax the characterisation writes, compared by meaning)."""
    return "&".join(p if v else f"!{p}" for p, v in state.items())


@dataclass
class CheckSim:
    """Measured edges of one check point: dicts with input_edge, output_edge,
    input_slew, delay, output_slew, v_out_start, v_out_final, c_in (timing)
    or state, power (leakage); `meas` the values ngspice wrote."""
    point: object
    vdd: float
    header: LibraryHeader
    edges: list = field(default_factory=list)
    wrdata: str = ""
    meas: dict = field(default_factory=dict)


@dataclass
class CheckResult:
    cell: str
    related_pin: str
    entry: str             # the Liberty name checked: cell_rise, ..., timing_sense, leakage_power
    where: str             # the point and edge
    predicted: float
    simulated: float
    allowed: float
    passed: bool
    excess: float          # |error| / allowed


# --- stimulus -------------------------------------------------------------------

def source_edge_time(header: LibraryHeader, slew: float, edge: str) -> float:
    """0-100 % time of a linear edge whose threshold-to-threshold time over
    the derate is the Liberty slew `slew` (actual = table x derate)."""
    lo, hi = header.slew_thresholds(edge)
    if not 0.0 <= lo < hi <= 1.0:
        raise CharzError(f"Liberty header: slew thresholds {lo:g}/{hi:g} of {edge} are not "
                         f"0 <= lower < upper <= 1")
    return slew * header.slew_derate_from_library / (hi - lo)


def _pulse(vdd, t_rise, t_fall, half):
    """A PULSE rising at QUIET + LEAD, falling one window later; the two
    windows. The window is a whole number of ps: a PULSE corner at an odd
    fraction of a ps stalled ngspice-45 (timestep too small) at that corner."""
    t_a = QUIET + LEAD
    half = math.ceil(half / 1e-12) * 1e-12
    width = half - t_rise
    card = (f"pulse(0 {vdd:g} {t_a:.6e} {t_rise:.6e} {t_fall:.6e} {width:.6e} "
            f"{4 * (QUIET + 2 * half):.6e})")
    return card, [(QUIET, QUIET + half), (QUIET + half, QUIET + 2 * half)]


# --- measurement (ngspice meas in .control) ---------------------------------------

def _levels(header: LibraryHeader, role: str, edge: str) -> tuple:
    """(delay threshold, first slew level, second slew level) of an edge at an
    input ('in') or output ('out'), as fractions of VDD, the slew levels in
    the order the edge crosses them."""
    th = header.input_threshold(edge) if role == "in" else header.output_threshold(edge)
    lo, hi = header.slew_thresholds(edge)
    return (th, lo, hi) if edge == "rise" else (th, hi, lo)


def _edge_meas(p: str, node: str, role: str, edge: str, t0: float, header, vdd, out) -> list:
    """ngspice lines timing one edge of v(node) after t0: {p}_t at the delay
    threshold, {p}_s between the slew thresholds; both echoed to `out`."""
    th, a, b = _levels(header, role, edge)
    cnt = f"td={t0:.6e} {edge}=1"
    return [f"meas tran {p}_t when v({node})={th * vdd:.6g} {cnt}",
            f"meas tran {p}_a when v({node})={a * vdd:.6g} {cnt}",
            f"meas tran {p}_b when v({node})={b * vdd:.6g} {cnt}",
            f"let {p}_s = {p}_b - {p}_a",
            f'echo "{p}_{edge} 1" >> {out}',
            f'echo "{p}_s $&{p}_s" >> {out}']


def _find(p: str, node: str, t: float, out: str) -> list:
    return [f"meas tran {p} find v({node}) at={t:.6e}", f'echo "{p} $&{p}" >> {out}']


def _either_edge(p: str, node: str, role: str, t0: float, t1: float, header, vdd, out,
                 extra=None) -> list:
    """Measure v(node)'s edge in window (t0, t1) with the rise or the fall
    thresholds, as ngspice finds the edge going; a node that moves less than
    SWITCHED x VDD gets no edge measured. extra(edge): more lines per edge."""
    lines = _find(f"{p}0", node, t0, out) + _find(f"{p}1", node, t1, out)
    for edge, (hi, lo) in (("rise", (f"{p}1", f"{p}0")), ("fall", (f"{p}0", f"{p}1"))):
        lines.append(f"if {hi} - {lo} > {SWITCHED * vdd:.6g}")
        lines += ["  " + l for l in _edge_meas(p, node, role, edge, t0, header, vdd, out)]
        lines += ["  " + l for l in (extra(edge) if extra else [])]
        lines.append("end")
    return lines


def _timing_meas(wins, header, vdd, out) -> str:
    lines = []
    for i, (t0, t1) in enumerate(wins):
        w = f"w{i}"

        def q(edge, w=w, t0=t0):   # the pin's charge from the window start to its threshold
            return [f"meas tran {w}_q integ i(vpin) from={t0:.6e} to=$&{w}_in_t",
                    f'echo "{w}_q $&{w}_q" >> {out}']
        lines += _either_edge(f"{w}_in", "in", "in", t0, t1, header, vdd, out, q)
        # delay: the output's threshold time less the input's, whichever way each went
        lines += _either_edge(f"{w}_out", "out", "out", t0, t1, header, vdd, out,
                              lambda e, w=w: [f"let {w}_d = {w}_out_t - {w}_in_t",
                                              f'echo "{w}_d $&{w}_d" >> {out}'])
    return "\n".join(lines)


def _edge_of(m: dict, p: str, what: str) -> str:
    """The edge ngspice measured for p, from the flags it echoed."""
    found = [e for e in ("rise", "fall") if f"{p}_{e}" in m]
    if not found:
        return "none"
    if len(found) > 1:
        raise CharzError(f"{what}: {p} measured as both rising and falling")
    return found[0]


def _timing_edges(m: dict, nwin: int, header, vdd, what: str) -> list:
    edges = []
    for i in range(nwin):
        w = f"w{i}"
        e_in = _edge_of(m, f"{w}_in", what)
        if e_in == "none":
            raise CharzError(f"{what}, window {i}: the input did not switch "
                             f"({m[w + '_in0']:.3g} -> {m[w + '_in1']:.3g} V)")
        e = {"input_edge": e_in, "input_slew": m[f"{w}_in_s"] / header.slew_derate_from_library,
             "v_out_start": m[f"{w}_out0"], "v_out_final": m[f"{w}_out1"],
             "output_edge": _edge_of(m, f"{w}_out", what)}
        if e["output_edge"] == "none":
            e.update(delay=math.nan, output_slew=math.nan)
        else:
            e.update(delay=m[f"{w}_d"],
                     output_slew=m[f"{w}_out_s"] / header.slew_derate_from_library)
        if f"{w}_q" in m:
            th = header.input_threshold(e_in) * vdd
            e["c_in"] = abs(m[f"{w}_q"]) / abs(th - m[f"{w}_in0"])
        edges.append(e)
    return edges


# --- runs -----------------------------------------------------------------------------

def _state(kit, cell: str, pin: str, when: str | None) -> dict:
    """The side-input values of a point: its `when`, or the pin's only state."""
    spec = cell_spec(cell)
    inputs = cell_inputs(kit, spec)
    states = side_states(spec, inputs, pin)
    if when is None:
        if len(states) > 1:
            raise CharzError(f"{cell} pin {pin} has {len(states)} sensitising states: name one")
        return states[0]
    state = state_of(when, inputs)
    if state not in states:
        raise CharzError(f"{cell} pin {pin}: state {when} does not let it switch {spec.output}")
    return state


def _nodes(kit, cell, pin, vdd, when=None):
    spec = cell_spec(cell)
    side = _state(kit, cell, pin, when)
    nodes = {spec.output: "out", pin: "in", "VDD": "vdd", "VSS": "vss"}
    nodes.update({p: f"side_{p}" for p in side})
    ports = " ".join(nodes[p] for p in subckt_ports(kit, cell))
    side_src = "\n".join(f"VSIDE_{p} side_{p} 0 {v * vdd:g}" for p, v in side.items())
    return spec, ports, side_src or "* no side inputs"


def _settle(spec, c):
    return 0.2e-9 + 2 * spec.t_internal + 7.0 * spec.r_settle * (c + 3e-15)


def _deck(kit, corner, point, name, what, stimulus, note, wins, tmax, measures):
    spec, ports, side_src = _nodes(kit, point.cell, point.pin, corner.vdd, point.when)
    tstop = wins[-1][1] + 1e-12    # the last window's end inside the run (find at= it)
    return template("charz_check.sp").substitute(
        header=deck_header(f"OBRIN check {point}", corner), what=what, cell=point.cell,
        output=spec.output, load_ff=f"{point.load * 1e15:g}", stimulus_note=note,
        vdd=f"{corner.vdd:g}", stimulus=stimulus, side_sources=side_src, ports=ports,
        load=f"{point.load:.6e}", tstep=f"{tmax / 4:.4e}", tstop=f"{tstop:.6e}",
        tmax=f"{tmax:.4e}", table=f"{name}.tab", meas=f"{name}.meas", measures=measures)


def _run(kit, run_dir, name, deck, point, corner, header):
    run = run_deck(kit, Path(run_dir), name, deck, tables=[f"{name}.tab"], meas=[f"{name}.meas"])
    return CheckSim(point, corner.vdd, header, wrdata=str(run.deck.parent / f"{name}.tab"),
                    meas=run.tables[f"{name}.meas"])


def _driver_lines(kit, driver: str, a: str, y: str, tag: str) -> str:
    dspec = cell_spec(driver)
    d_in = cell_inputs(kit, dspec)
    if len(d_in) != 1:
        raise CharzError(f"driver {driver} must have one input, has {d_in}")
    dports = {dspec.output: y, "VDD": "vdd", "VSS": "vss", d_in[0]: a}
    return f"X{tag} {' '.join(dports[p] for p in subckt_ports(kit, driver))} {driver}"


def run_timing_point(kit, corner: Corner, header: LibraryHeader, point, run_dir: str,
                     index: int) -> CheckSim:
    """A CheckPoint (driver cell between PULSE and pin) or a RampPoint (PULSE at the pin)."""
    spec = cell_spec(point.cell)
    vdd = corner.vdd
    if isinstance(point, RampPoint) and point.wave is not None:
        frac, t_rise, t_fall = point.wave
        half = LEAD + max(t_rise[-1], t_fall[-1]) + _settle(spec, point.load)
        half = math.ceil(half / 1e-12) * 1e-12
        wins = [(QUIET, QUIET + half), (QUIET + half, QUIET + 2 * half)]
        pts = [(0.0, 0.0)]
        for (t0, _), times, up in ((wins[0], t_rise, True), (wins[1], t_fall, False)):
            pts += [(t0 + LEAD + t, (f if up else 1.0 - f) * vdd) for f, t in zip(frac, times)]
        stim = (f"VSRC src 0 pwl({' '.join(f'{t:.6e} {v:.6g}' for t, v in pts)})\nVPIN src in 0")
        note = (f"a piecewise-linear edge of {len(frac)} points given with the point, Liberty "
                f"slew {point.slew * 1e12:g} ps, straight into the pin through the ammeter VPIN")
        tmax = min(0.5e-12, max(0.1e-12, point.slew / 25))
        name = f"checkwave{index}_{point.cell}_{point.pin}"
    elif isinstance(point, RampPoint):
        t_r, t_f = (source_edge_time(header, point.slew, e) for e in ("rise", "fall"))
        half = LEAD + max(t_r, t_f) + _settle(spec, point.load)
        pulse, wins = _pulse(vdd, t_r, t_f, half)
        stim = f"VSRC src 0 {pulse}\nVPIN src in 0"
        note = (f"PULSE, Liberty slew {point.slew * 1e12:g} ps (0-100 % {t_r * 1e12:.4g} / "
                f"{t_f * 1e12:.4g} ps), straight into the pin through the ammeter VPIN")
        tmax = min(0.5e-12, max(0.1e-12, min(t_r, t_f) / 25))
        name = f"checkramp{index}_{point.cell}_{point.pin}"
    else:
        dspec = cell_spec(point.driver)
        t_r, t_f = (source_edge_time(header, SOURCE_SLEW, e) for e in ("rise", "fall"))
        one = _settle(dspec, point.c_net + 10e-15)
        half = LEAD + max(t_r, t_f) + one * (2 if point.pre else 1) + _settle(spec, point.load)
        pulse, wins = _pulse(vdd, t_r, t_f, half)
        stim = [f"VSRC src 0 {pulse}"]
        if point.pre:
            stim += [_driver_lines(kit, point.driver, "src", "pre", "PRE"),
                     f"CPRE pre 0 {point.c_net:.6e}",
                     _driver_lines(kit, point.driver, "pre", "drv", "DRV")]
        else:
            stim.append(_driver_lines(kit, point.driver, "src", "drv", "DRV"))
        stim += [f"CNET drv 0 {point.c_net:.6e}", "VPIN drv in 0"]
        stim = "\n".join(stim)
        behind = (f"behind a {point.driver} loaded alike" if point.pre
                  else f"behind a PULSE of Liberty slew {SOURCE_SLEW * 1e12:g} ps")
        note = (f"{point.driver} {behind} drives pin {point.pin} (ammeter VPIN) with "
                f"{point.c_net * 1e15:g} fF more on that net")
        # 25 steps over the fastest output edge: the load's time constant, or
        # under a slow input (its driver's time constant) that over a gain of 15
        fastest = max(spec.r_settle * (point.load + 3e-15),
                      dspec.r_settle * (point.c_net + 3e-15) / 15)
        tmax = float(np.clip(fastest / 25, 0.1e-12, 5e-12))
        name = f"check{index}_{point.cell}_{point.pin}"
    what = f"arc {point.pin} -> {spec.output}, rising then falling input"
    deck = _deck(kit, corner, point, name, what, stim, note, wins, tmax,
                 _timing_meas(wins, header, vdd, f"{name}.meas"))
    sim = _run(kit, run_dir, name, deck, point, corner, header)
    sim.edges = _timing_edges(sim.meas, len(wins), header, vdd, f"run '{name}' in {run_dir}")
    return sim


def run_leak_point(kit, corner: Corner, header: LibraryHeader, point: LeakPoint, run_dir: str,
                   index: int) -> CheckSim:
    """Every input state of the cell in one transient, each instance with its
    own supply; per state the average power its sources deliver over the
    second half of LEAK_HOLD."""
    spec = cell_spec(point.cell)
    inputs = cell_inputs(kit, spec)
    ports = subckt_ports(kit, point.cell)
    vdd = corner.vdd
    name = f"checkleak{index}_{point.cell}"
    out = f"{name}.meas"
    lines, meas, states = [], [], []
    for k, combo in enumerate(itertools.product((0, 1), repeat=len(inputs))):
        state = dict(zip(inputs, combo))
        states.append(state)
        nodes = {spec.output: f"o{k}", "VDD": f"s{k}", "VSS": "0"}
        lines.append(f"VS{k} s{k} 0 {vdd:g}")
        sources = [f"VS{k}"]
        for p, v in state.items():
            nodes[p] = f"i{k}_{p}"
            lines.append(f"VI{k}{p} i{k}_{p} 0 {v * vdd:g}")
            if v:
                sources.append(f"VI{k}{p}")
        lines.append(f"XL{k} {' '.join(nodes[p] for p in ports)} {point.cell}")
        meas += [f"let isum{k} = {' + '.join(f'i({s.lower()})' for s in sources)}",
                 f"meas tran a{k} avg isum{k} from={LEAK_HOLD / 2:.6e} to={LEAK_HOLD:.6e}",
                 f"let w{k} = -{vdd:g} * a{k}", f'echo "w{k} $&w{k}" >> {out}']
    deck = template("check_leakage.sp").substitute(
        header=deck_header(f"OBRIN check leakage {point.cell}", corner), cell=point.cell,
        instances="\n".join(lines), tstep=f"{LEAK_HOLD / 200:.4e}", tstop=f"{LEAK_HOLD:.6e}",
        meas=out, measures="\n".join(meas))
    run = run_deck(kit, Path(run_dir), name, deck, meas=[out])
    m = run.tables[out]
    sim = CheckSim(point, vdd, header, meas=m)
    sim.edges = [{"state": s, "power": m[f"w{k}"]} for k, s in enumerate(states)]
    return sim


_RUNNERS = {"timing": run_timing_point, "ramp": run_timing_point, "leak": run_leak_point}


def _job(kind, **kw):
    return _RUNNERS[kind](**kw)


def simulate_checks(kit, corner: Corner, header: LibraryHeader, run_dir, points=None,
                    ramp_points=(), leak_points_=None, workers=None, cells=None) -> list:
    """Run every timing, ramp and leakage point (None: those of `cells`,
    default all OBRIN characterises); returns CheckSims in that order.
    `header` is the header of the Liberty to be checked: its thresholds and
    derate shape the stimulus and the measurement."""
    run_dir = kit.prepare_run_dir(Path(run_dir))
    points = check_points(kit, cells) if points is None else points
    leak_points_ = leak_points(cells) if leak_points_ is None else leak_points_
    jobs = [dict(kind="timing", point=p, index=i) for i, p in enumerate(points)]
    jobs += [dict(kind="ramp", point=p, index=i) for i, p in enumerate(ramp_points)]
    jobs += [dict(kind="leak", point=p, index=i) for i, p in enumerate(leak_points_)]
    for j in jobs:
        j.update(kit=kit, corner=corner, header=header, run_dir=str(run_dir))
    return run_pool(_job, jobs, workers)
