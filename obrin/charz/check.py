"""Independent check of a Liberty file against ngspice, with real drivers.

Independent of the characterisation (characterise.py, charz_arc.sp) in
everything but the kit and the Liberty it checks: its own deck
(charz_check.sp), its own stimulus and its own measurement. ngspice measures
each edge itself (`meas tran ... when` in .control, written to a file read
by read_meas); no Python crossing code is shared with the characterisation.
Thresholds and slew derate come from the header of the Liberty under check.

Stimulus: a SPICE PULSE source, one rising then one falling linear edge. Its
0-100 % edge time is slew x slew_derate_from_library / (upper - lower slew
threshold) of that edge, so the time between the header's slew thresholds,
divided by the derate, is the Liberty slew `slew`.

Timing (CheckPoint): a driving cell (itself driven by the PULSE) feeds the
cell under test, with extra capacitance on that net to shape the slew; the
load is off the table grid. The input slew is measured at the pin and the
Liberty tables looked up there (bilinear), for the output edge the
Liberty's timing_sense predicts; timing_sense itself is checked as the
predicted output final value against the simulated one.

Agreement (RampPoint): the PULSE drives the pin itself, through a 0 V
ammeter, at a point of the table grid: the same circuit and edge as a
characterisation run, measured by this module's path, so the two paths can
be compared value for value (tests/test_charz.py). The pin's charge to the
delay threshold is measured too (ngspice `integ`).

Capacitance (CapPoint): a near-step through a known resistor into the pin;
the time from the source's to the pin's delay threshold gives
C = t / (R ln(1/(1 - f))), f the fraction of the swing covered there.

Simulation (simulate_checks) is separate from judging (check_liberty) so one
set of runs checks any number of Liberty files, e.g. planted faults.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field
from pathlib import Path

from ..kit.corner import Corner
from ..liberty.lookup import inside, lookup
from ..liberty.model import LibraryData, LibraryHeader
from ..spice.run import header as deck_header
from ..spice.run import run_deck, run_pool, template
from .cells import CharzError, cell_inputs, cell_spec, side_values, subckt_ports
from .gates import CHECK_TOLERANCES, excess, within

SOURCE_SLEW = 30e-12    # Liberty slew of the PULSE edges into the driving cell
RC_R = 20e3             # Ohm: with ~2.5 fF a 50 ps time constant, 50x the source step
RC_STEP = 1e-12         # 0-100 % of the near-step behind the resistor
QUIET = 150e-12         # before the first window: the DC point settles
LEAD = 20e-12           # each window opens this long before its source edge
SWITCHED = 0.5          # an output that moves less than this x VDD did not switch


@dataclass(frozen=True)
class CheckPoint:
    """One timing check: `driver` drives `cell`.`pin` plus c_net; output load `load`."""
    cell: str
    pin: str
    driver: str
    c_net: float
    load: float


@dataclass(frozen=True)
class RampPoint:
    """The PULSE of Liberty slew `slew` drives `cell`.`pin` directly; load `load`."""
    cell: str
    pin: str
    slew: float
    load: float


@dataclass(frozen=True)
class CapPoint:
    """One capacitance check: RC_R into `cell`.`pin`; output load `load`."""
    cell: str
    pin: str
    load: float
    r: float = RC_R


# Loads and the input slews the drivers make sit between index points.
# Loads are heavy enough that every arc's rise and fall tables differ well
# beyond the tolerances (a swap shows) and that the driver's waveform tail,
# which NLDM's ramp cannot carry, costs under 10 % (it reaches 15 % on the
# rising output of x1 cells at 4 fF with a slow driver).
CHECK_POINTS = (
    CheckPoint("sg13g2_inv_1", "A", "sg13g2_buf_2", 8e-15, 30e-15),
    CheckPoint("sg13g2_inv_1", "A", "sg13g2_inv_1", 2e-15, 30e-15),
    CheckPoint("sg13g2_buf_2", "A", "sg13g2_inv_1", 8e-15, 60e-15),
    CheckPoint("sg13g2_buf_2", "A", "sg13g2_buf_2", 20e-15, 80e-15),
    CheckPoint("sg13g2_nor2_1", "A", "sg13g2_buf_2", 8e-15, 30e-15),
    CheckPoint("sg13g2_nor2_1", "A", "sg13g2_inv_1", 2e-15, 30e-15),
    CheckPoint("sg13g2_nor2_1", "B", "sg13g2_buf_2", 2e-15, 11e-15),
    CheckPoint("sg13g2_nor2_1", "B", "sg13g2_inv_1", 2e-15, 30e-15),
)
CAP_POINTS = (
    CapPoint("sg13g2_inv_1", "A", 10e-15),
    CapPoint("sg13g2_buf_2", "A", 25e-15),
    CapPoint("sg13g2_nor2_1", "A", 10e-15),
    CapPoint("sg13g2_nor2_1", "B", 10e-15),
)


@dataclass
class CheckSim:
    """Measured edges of one check point: dicts with input_edge, output_edge,
    input_slew, delay, output_slew, v_out_start, v_out_final (timing) or
    input_edge, c_rc, dt (capacitance); `meas` the values ngspice wrote."""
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
    entry: str             # the Liberty name checked: cell_rise, ..., timing_sense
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
    """A PULSE rising at QUIET + LEAD, falling one window later; the two windows."""
    t_a = QUIET + LEAD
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


def _timing_meas(wins, header, vdd, out, charge: bool) -> str:
    lines = []
    for i, (t0, t1) in enumerate(wins):
        w = f"w{i}"

        def q(edge, w=w, t0=t0):   # the pin's charge from the window start to its threshold
            return [f"meas tran {w}_q integ i(vpin) from={t0:.6e} to=$&{w}_in_t",
                    f'echo "{w}_q $&{w}_q" >> {out}']
        lines += _either_edge(f"{w}_in", "in", "in", t0, t1, header, vdd, out,
                              q if charge else None)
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


def _cap_meas(wins, header, vdd, out) -> str:
    lines = []
    for i, (t0, t1) in enumerate(wins):
        w = f"w{i}"
        lines += _either_edge(f"{w}_src", "src", "in", t0, t1, header, vdd, out)
        lines += _either_edge(f"{w}_in", "in", "in", t0, t1, header, vdd, out,
                              lambda e, w=w: [f"let {w}_dt = {w}_in_t - {w}_src_t",
                                              f'echo "{w}_dt $&{w}_dt" >> {out}'])
    return "\n".join(lines)


def _cap_edges(m: dict, nwin: int, header, r: float, what: str) -> list:
    edges = []
    for i in range(nwin):
        w = f"w{i}"
        edge = _edge_of(m, f"{w}_in", what)
        if edge == "none" or _edge_of(m, f"{w}_src", what) != edge:
            raise CharzError(f"{what}, window {i}: the pin did not follow the source")
        th = header.input_threshold(edge)
        frac = th if edge == "rise" else 1.0 - th     # fraction of the swing covered there
        dt = m[f"{w}_dt"]
        edges.append({"input_edge": edge, "dt": dt, "c_rc": dt / (r * math.log(1.0 / (1.0 - frac)))})
    return edges


# --- runs -----------------------------------------------------------------------------

def _nodes(kit, cell, pin, vdd):
    spec = cell_spec(cell)
    side = side_values(spec, cell_inputs(kit, spec), pin)
    nodes = {spec.output: "out", pin: "in", "VDD": "vdd", "VSS": "vss"}
    nodes.update({p: f"side_{p}" for p in side})
    ports = " ".join(nodes[p] for p in subckt_ports(kit, cell))
    side_src = "\n".join(f"VSIDE_{p} side_{p} 0 {v * vdd:g}" for p, v in side.items())
    return spec, ports, side_src or "* no side inputs"


def _settle(spec, c):
    return 0.2e-9 + 7.0 * spec.r_settle * (c + 3e-15)


def _deck(kit, corner, point, name, what, stimulus, note, wins, tmax, measures):
    spec, ports, side_src = _nodes(kit, point.cell, point.pin, corner.vdd)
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


def run_timing_point(kit, corner: Corner, header: LibraryHeader, point, run_dir: str,
                     index: int) -> CheckSim:
    """A CheckPoint (driver cell between PULSE and pin) or a RampPoint (PULSE at the pin)."""
    spec = cell_spec(point.cell)
    vdd = corner.vdd
    if isinstance(point, RampPoint):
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
        d_in = cell_inputs(kit, dspec)
        if len(d_in) != 1:
            raise CharzError(f"driver {point.driver} must have one input, has {d_in}")
        dports = {dspec.output: "in", "VDD": "vdd", "VSS": "vss", d_in[0]: "src"}
        t_r, t_f = (source_edge_time(header, SOURCE_SLEW, e) for e in ("rise", "fall"))
        half = LEAD + max(t_r, t_f) + _settle(dspec, point.c_net + 5e-15) + \
            _settle(spec, point.load)
        pulse, wins = _pulse(vdd, t_r, t_f, half)
        stim = (f"VSRC src 0 {pulse}\n"
                f"XDRV {' '.join(dports[p] for p in subckt_ports(kit, point.driver))} "
                f"{point.driver}\nCNET in 0 {point.c_net:.6e}")
        note = (f"PULSE of Liberty slew {SOURCE_SLEW * 1e12:g} ps into {point.driver}, which "
                f"drives pin {point.pin} with {point.c_net * 1e15:g} fF more on that net")
        tmax = 0.5e-12
        name = f"check{index}_{point.cell}_{point.pin}"
    what = f"arc {point.pin} -> {spec.output}, rising then falling input"
    deck = _deck(kit, corner, point, name, what, stim, note, wins, tmax,
                 _timing_meas(wins, header, vdd, f"{name}.meas", isinstance(point, RampPoint)))
    sim = _run(kit, run_dir, name, deck, point, corner, header)
    sim.edges = _timing_edges(sim.meas, len(wins), header, vdd, f"run '{name}' in {run_dir}")
    return sim


def run_cap_point(kit, corner: Corner, header: LibraryHeader, point: CapPoint, run_dir: str,
                  index: int) -> CheckSim:
    spec = cell_spec(point.cell)
    half = LEAD + RC_STEP + 12 * point.r * 6e-15 + _settle(spec, point.load)
    pulse, wins = _pulse(corner.vdd, RC_STEP, RC_STEP, half)
    name = f"checkcap{index}_{point.cell}_{point.pin}"
    note = f"PULSE with {RC_STEP * 1e12:g} ps edges through {point.r:g} Ohm into pin {point.pin}"
    deck = _deck(kit, corner, point, name, f"capacitance of pin {point.pin}",
                 f"VSRC src 0 {pulse}\nRDRV src in {point.r:g}", note, wins, 0.2e-12,
                 _cap_meas(wins, header, corner.vdd, f"{name}.meas"))
    sim = _run(kit, run_dir, name, deck, point, corner, header)
    sim.edges = _cap_edges(sim.meas, len(wins), header, point.r, f"run '{name}' in {run_dir}")
    return sim


def _job(kind, **kw):
    return (run_cap_point if kind == "cap" else run_timing_point)(**kw)


def simulate_checks(kit, corner: Corner, header: LibraryHeader, run_dir,
                    points=CHECK_POINTS, cap_points=CAP_POINTS, ramp_points=(),
                    workers=None) -> list:
    """Run every timing, capacitance and ramp point; returns CheckSims in that order.
    `header` is the header of the Liberty to be checked: its thresholds and
    derate shape the stimulus and the measurement."""
    run_dir = kit.prepare_run_dir(Path(run_dir))
    jobs = [dict(kind="timing", point=p, index=i) for i, p in enumerate(points)]
    jobs += [dict(kind="cap", point=p, index=i) for i, p in enumerate(cap_points)]
    jobs += [dict(kind="ramp", point=p, index=i) for i, p in enumerate(ramp_points)]
    for j in jobs:
        j.update(kit=kit, corner=corner, header=header, run_dir=str(run_dir))
    return run_pool(_job, jobs, workers)


# --- judging ----------------------------------------------------------------------

def _result(cell, pin, entry, where, predicted, simulated, tolerances):
    tol = tolerances[entry]
    return CheckResult(cell, pin, entry, where, predicted, simulated, tol.allowed(simulated),
                       within(predicted, simulated, tol), excess(predicted, simulated, tol))


def check_liberty(lib: LibraryData, sims: list, tolerances=None) -> list:
    """Judge a Liberty (read back as LibraryData) against the check runs; one
    CheckResult per (point, edge, Liberty entry)."""
    tolerances = tolerances or CHECK_TOLERANCES
    out = []
    for sim in sims:
        p = sim.point
        if sim.header.thresholds != lib.header.thresholds or \
                sim.header.slew_derate_from_library != lib.header.slew_derate_from_library:
            raise CharzError(f"{lib.name}: thresholds or slew derate differ from those the "
                             f"check runs were measured with")
        if p.cell not in lib.cells:
            raise CharzError(f"{lib.name}: no cell {p.cell} to check")
        cell = lib.cells[p.cell]
        if isinstance(p, CapPoint):
            pin = cell.pins[p.pin]
            c = {e["input_edge"]: e["c_rc"] for e in sim.edges}
            for edge in ("rise", "fall"):
                out.append(_result(p.cell, p.pin, f"{edge}_capacitance",
                                   f"R {p.r:g} Ohm, load {p.load:.3g} F, {edge}",
                                   getattr(pin, f"{edge}_capacitance"), c[edge], tolerances))
            out.append(_result(p.cell, p.pin, "capacitance", f"R {p.r:g} Ohm, mean of edges",
                               pin.capacitance, 0.5 * (c["rise"] + c["fall"]), tolerances))
            continue
        arc = cell.arc(p.pin)
        for e in sim.edges:
            by = (f"{p.driver} + {p.c_net:.3g} F" if isinstance(p, CheckPoint)
                  else f"a ramp of slew {p.slew:.4g} s")
            where = (f"{by} drives {p.pin} ({e['input_edge']}, slew "
                     f"{e['input_slew']:.4g} s), load {p.load:.3g} F")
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


def swap_rise_fall(lib: LibraryData, cell: str, pin: str) -> None:
    """Planted fault: exchange cell_rise/cell_fall and rise/fall_transition of an arc."""
    t = lib.cells[cell].arc(pin).tables
    t["cell_rise"], t["cell_fall"] = t["cell_fall"], t["cell_rise"]
    t["rise_transition"], t["fall_transition"] = t["fall_transition"], t["rise_transition"]


def swap_visibility(lib: LibraryData, sims: list, tolerances=None) -> dict:
    """For each timing point and edge, (cell, pin, where) -> the largest
    excess among its delay and transition values once that arc's rise and
    fall tables are swapped: above 1 the check catches the swap there."""
    import copy
    out = {}
    for sim in sims:
        p = sim.point
        if isinstance(p, CapPoint):
            continue
        swapped = copy.deepcopy(lib)
        swap_rise_fall(swapped, p.cell, p.pin)
        for r in check_liberty(swapped, [sim], tolerances):
            if r.entry == "timing_sense":
                continue
            key = (r.cell, r.related_pin, r.where)
            out[key] = max(out.get(key, 0.0), r.excess)
    return out
