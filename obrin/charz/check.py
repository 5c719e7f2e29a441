"""Independent check of a Liberty file against ngspice, with real drivers.

Timing: a driving cell (itself driven by a ramp) feeds the cell under test,
with extra capacitance on that net to shape the slew; the load is off the
table grid. The input slew is measured at the pin and the Liberty tables
looked up there (bilinear), for the output edge the Liberty's timing_sense
predicts; timing_sense itself is checked as the predicted output final
value against the simulated one.

Capacitance: a near-step through a known resistor into the pin; the time to
the delay threshold gives C = t / (R ln(1/(1 - threshold))) for that edge.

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
from ..spice.measure import MeasureError, crossing
from ..spice.run import header as deck_header
from ..spice.run import run_deck, run_pool, template
from .cells import CharzError, cell_inputs, cell_spec, side_values, subckt_ports
from .characterise import T_FIRST, T_GUARD, measure_edge, ramp_0_100
from .gates import CHECK_TOLERANCES, excess, within

SOURCE_SLEW = 30e-12    # 20-80 % of the ramp into the driving cell
RC_R = 20e3             # Ohm: with ~2.5 fF a 35 ps time constant, 40x the source step
RC_STEP = 1e-12         # 0-100 % of the near-step behind the resistor


@dataclass(frozen=True)
class CheckPoint:
    """One timing check: `driver` drives `cell`.`pin` plus c_net; output load `load`."""
    cell: str
    pin: str
    driver: str
    c_net: float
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
    """Simulated edges of one check point (rows from measure_edge)."""
    point: object
    vdd: float
    header: LibraryHeader
    edges: list = field(default_factory=list)
    wrdata: str = ""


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


def _nodes(kit, cell, pin, vdd):
    spec = cell_spec(cell)
    side = side_values(spec, cell_inputs(kit, spec), pin)
    nodes = {spec.output: "out", pin: "in", "VDD": "vdd", "VSS": "vss"}
    nodes.update({p: f"side_{p}" for p in side})
    ports = " ".join(nodes[p] for p in subckt_ports(kit, cell))
    side_src = "\n".join(f"VSIDE_{p} side_{p} 0 {v * vdd:g}" for p, v in side.items())
    return spec, ports, side_src or "* no side inputs"


def _two_edges(vdd, t_ramp, half):
    """PWL rising then falling, each ramp T_GUARD into its window of length half."""
    t0, t1 = T_FIRST, T_FIRST + half
    pts = [(0, 0), (t0 + T_GUARD, 0), (t0 + T_GUARD + t_ramp, vdd), (t1 + T_GUARD, vdd),
           (t1 + T_GUARD + t_ramp, 0)]
    return " ".join(f"{t:.6e} {v:g}" for t, v in pts), [(t0, t1), (t1, t1 + half)]


def _settle(spec, c):
    return 0.2e-9 + 7.0 * spec.r_settle * (c + 3e-15)


def run_timing_point(kit, corner: Corner, header: LibraryHeader, point: CheckPoint,
                     run_dir: str, index: int) -> CheckSim:
    spec, ports, side_src = _nodes(kit, point.cell, point.pin, corner.vdd)
    dspec = cell_spec(point.driver)
    dports = {dspec.output: "in", "VDD": "vdd", "VSS": "vss"}
    d_in = cell_inputs(kit, dspec)
    if len(d_in) != 1:
        raise CharzError(f"driver {point.driver} must have one input, has {d_in}")
    dports[d_in[0]] = "src"
    t_ramp = ramp_0_100(header, SOURCE_SLEW, "rise")
    half = T_GUARD + t_ramp + _settle(dspec, point.c_net + 5e-15) + _settle(spec, point.load)
    pwl, wins = _two_edges(corner.vdd, t_ramp, half)
    name = f"check{index}_{point.cell}_{point.pin}"
    table = f"{name}.tab"
    tmax = 0.5e-12
    deck = template("charz_check.sp").substitute(
        header=deck_header(f"OBRIN check {point}", corner), driver=point.driver,
        src_slew_ps=f"{SOURCE_SLEW * 1e12:g}", cell=point.cell, pin=point.pin,
        c_net_ff=f"{point.c_net * 1e15:g}", output=spec.output, load_ff=f"{point.load * 1e15:g}",
        vdd=f"{corner.vdd:g}", pwl=pwl,
        driver_ports=" ".join(dports[p] for p in subckt_ports(kit, point.driver)),
        driver_cell=point.driver, c_net=f"{point.c_net:.6e}", side_sources=side_src, ports=ports,
        load=f"{point.load:.6e}", tstep=f"{tmax / 4:.4e}", tstop=f"{wins[-1][1]:.6e}",
        tmax=f"{tmax:.4e}", table=table)
    run = run_deck(kit, Path(run_dir), name, deck, tables=[table])
    d = run.tables[table]
    sim = CheckSim(point, corner.vdd, header, wrdata=str(run.deck.parent / table))
    for t0, t1 in wins:
        try:
            sim.edges.append(measure_edge(d["time"], d["v(in)"], d["v(out)"], corner.vdd, header,
                                          t0, t1, what=f"run '{name}' in {run_dir}"))
        except MeasureError as e:
            raise CharzError(str(e)) from None
    return sim


def run_cap_point(kit, corner: Corner, header: LibraryHeader, point: CapPoint, run_dir: str,
                  index: int) -> CheckSim:
    spec, ports, side_src = _nodes(kit, point.cell, point.pin, corner.vdd)
    half = T_GUARD + RC_STEP + 12 * point.r * 6e-15 + _settle(spec, point.load)
    pwl, wins = _two_edges(corner.vdd, RC_STEP, half)
    name = f"checkcap{index}_{point.cell}_{point.pin}"
    table = f"{name}.tab"
    tmax = 0.2e-12
    deck = template("charz_rc.sp").substitute(
        header=deck_header(f"OBRIN pin capacitance {point}", corner), r_kohm=f"{point.r / 1e3:g}",
        cell=point.cell, pin=point.pin, output=spec.output, load_ff=f"{point.load * 1e15:g}",
        vdd=f"{corner.vdd:g}", pwl=pwl, r=f"{point.r:g}", side_sources=side_src, ports=ports,
        load=f"{point.load:.6e}", tstep=f"{tmax / 4:.4e}", tstop=f"{wins[-1][1]:.6e}",
        tmax=f"{tmax:.4e}", table=table)
    run = run_deck(kit, Path(run_dir), name, deck, tables=[table])
    d = run.tables[table]
    t, src, pin = d["time"], d["v(src)"], d["v(in)"]
    sim = CheckSim(point, corner.vdd, header, wrdata=str(run.deck.parent / table))
    for t0, t1 in wins:
        k = (t >= t0) & (t <= t1)
        rising = src[k][-1] > src[k][0]
        edge = "rise" if rising else "fall"
        th = header.input_threshold(edge)
        level = th * corner.vdd
        # the source's own threshold time is the ramp start plus its share of RC_STEP
        try:
            t_src = crossing(t[k], src[k], level, rising, what=f"run '{name}' source")
            t_pin = crossing(t[k], pin[k], level, rising, what=f"run '{name}' pin")
        except MeasureError as e:
            raise CharzError(str(e)) from None
        frac = th if rising else 1.0 - th     # fraction of the swing the pin has covered
        c = (t_pin - t_src) / (point.r * math.log(1.0 / (1.0 - frac)))
        sim.edges.append({"input_edge": edge, "c_rc": c, "t_src": t_src, "t_pin": t_pin})
    return sim


def _run(kind, **kw):
    return (run_timing_point if kind == "timing" else run_cap_point)(**kw)


def simulate_checks(kit, corner: Corner, header: LibraryHeader, run_dir,
                    points=CHECK_POINTS, cap_points=CAP_POINTS, workers=None) -> list:
    """Run every timing and capacitance check point; returns CheckSims."""
    run_dir = kit.prepare_run_dir(Path(run_dir))
    jobs = [dict(kind="timing", kit=kit, corner=corner, header=header, point=p,
                 run_dir=str(run_dir), index=i) for i, p in enumerate(points)]
    jobs += [dict(kind="cap", kit=kit, corner=corner, header=header, point=p,
                  run_dir=str(run_dir), index=i) for i, p in enumerate(cap_points)]
    return run_pool(_run, jobs, workers)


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
            where = (f"{p.driver} + {p.c_net:.3g} F drives {p.pin} ({e['input_edge']}, slew "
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
