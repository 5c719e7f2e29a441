"""NLDM characterisation of standard cells from OBRIN's own ngspice runs.

One deck per (cell, input pin, side-input state, input slew): the input is
the driver waveform of that slew (waveform.py: the edge a real sg13g2 cell
makes, declared in the Liberty as normalized_driver_waveform), rising then
falling, shared by one instance of the cell per load of index_2, each with
its own ammeter. The other inputs sit at one sensitising state; a pin with
more than one such state gets an arc per state (`when`) and a default arc.
Thresholds, slew derate and units come from the shipped library's header,
read at run time, so the tables mean what an STA tool reading them assumes.
"""
from __future__ import annotations

import csv
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..kit.corner import Corner
from ..liberty.model import (TABLE_TYPES, Cell, LibraryData, LibraryHeader, Pin, Table, TimingArc,
                             Waveform)
from ..liberty.reader import read_library_header
from ..spice.measure import MeasureError, crossing
from ..spice.run import header as deck_header
from ..spice.pool import run_pool
from ..spice.run import run_deck, template
from .cells import (SLEW_INDEX, CellSpec, CharzError, cell_area, cell_inputs, cell_spec,
                    sdf_cond_of, side_states, subckt_ports, when_of)
from .leakage import cell_leakage, measure_leakage
from .waveform import measure_driver_waveforms, pwl_points

SHIPPED_HEADER_LIB = "sg13g2_stdcell_typ_1p20V_25C"
# raised whenever the measurement changes in a way no constant of the recipe
# shows (a corner library's nldm entries record it and are remade on a change)
METHOD_VERSION = 2
T_FIRST = 100e-12        # quiet time before the first edge: the DC point settles
T_GUARD = 10e-12         # quiet lead of each window before its edge: the window holds the whole edge
SETTLE_FRACTION = 0.02   # output within 2 % of its rail at a window's end
SWITCH_FRACTION = 0.5    # an output that moves less than this x VDD did not switch

RULES = (
    "Input edges: the normalized_driver_waveform named by each cell's driver_waveform_rise/fall, "
    "the edge a real {ref} makes (an ideal ramp into a {ref} loaded to give about that slew, "
    "driving a second one loaded alike), measured at this corner and scaled to each index_1 slew. "
    "max_transition (every pin): the largest index_1 slew, so no table is read past its slew "
    "axis. max_capacitance (outputs): the largest load, up to index_2's last, at which every "
    "transition table of the pin stays within max_transition at every index_1 slew (linear "
    "between index_2 points). min_capacitance (outputs): index_2's first load; below it a "
    "table extrapolates. rise/fall_capacitance: the mean over the grid, every arc and state, "
    "of the charge the pin takes from its edge's start to its delay threshold over the swing "
    "to it; rise/fall_capacitance_range: the least and largest of those. A pin with several "
    "sensitising side-input states has an arc per state (when, sdf_cond) and a default arc "
    "whose every entry is the largest of the states' (timing_sense: theirs if they agree, else "
    "non_unate). leakage_power: the static power every source delivers at the input state's "
    "operating point; cell_leakage_power: their mean, states equally likely.")


def ramp_0_100(header: LibraryHeader, slew: float, edge: str) -> float:
    """Full-swing ramp time whose threshold-to-threshold time is the Liberty
    slew (actual slew = table value x slew_derate_from_library)."""
    lo, hi = header.slew_thresholds(edge)
    return slew * header.slew_derate_from_library / (hi - lo)


@dataclass(frozen=True)
class EdgeWindow:
    t_start: float    # window starts (T_GUARD before the edge)
    t_ramp0: float    # the input edge starts
    t_ramp: float     # the input edge's length, 0-100 %
    t_end: float      # window ends


def edge_windows(spec: CellSpec, slew: float, loads, waves: dict) -> list:
    """Rising then falling input edge, each given time for the output to
    settle at the heaviest load."""
    settle = 0.2e-9 + 2 * spec.t_internal + 7.0 * spec.r_settle * (max(loads) + 3e-15)
    wins = []
    t = T_FIRST
    for edge in ("rise", "fall"):
        ramp = float(waves[edge].times(slew)[-1])
        end = t + T_GUARD + ramp + settle
        wins.append(EdgeWindow(t, t + T_GUARD, ramp, end))
        t = end
    return wins


def max_step(spec: CellSpec, slew: float, loads) -> float:
    """Largest time step: 1/25 of the fastest output edge the run can make,
    the lightest load's time constant or, under a slow input, the input's
    20-80 % time over a gain of 15, within 0.2-10 ps (crossings are
    interpolated linearly; the input is piecewise linear between
    breakpoints ngspice steps on)."""
    fastest = max(spec.r_settle * (min(loads) + 3e-15), slew / 15.0)
    return float(np.clip(fastest / 25.0, 0.2e-12, 10e-12))


# loads whose output time constants (r x (C + 3 fF)) lie within this ratio
# share a run: a light load's fast edge does not set a heavy one's time step
GROUP_RATIO = 8.0


def load_groups(loads) -> list:
    """index_2 split into runs of neighbouring loads (load_groups)."""
    groups = []
    for c in loads:
        if groups and (c + 3e-15) <= GROUP_RATIO * (groups[-1][0] + 3e-15):
            groups[-1].append(float(c))
        else:
            groups.append([float(c)])
    return groups


def _pwl(vdd: float, wins: list, waves: dict, slew: float) -> str:
    pts = [(0.0, 0.0)]
    for w, edge in zip(wins, ("rise", "fall")):
        pts += pwl_points(waves[edge], slew, vdd, edge, w.t_ramp0)
    return " ".join(f"{t:.6e} {v:.6g}" for t, v in pts)


def measure_edge(t, v_in, v_out, vdd: float, header: LibraryHeader, t_start: float,
                 t_end: float, i_in=None, what: str = "") -> dict:
    """Delay, output slew, output edge and final value of one input edge inside
    [t_start, t_end]; with the pin current also the pin's charge and capacitance.

    Input capacitance: charge into the pin from the start of the input edge to
    its delay threshold, divided by the voltage swing to that threshold. A
    driver's delay is timed at that threshold, so this is the charge the pin
    takes from its driver by then (including the Miller share of the output's
    early movement), the C a lumped-load delay calculator needs; full-swing
    charge over VDD would add the Miller charge of the whole output swing,
    which arrives after the driver's delay point.
    """
    k = (t >= t_start) & (t <= t_end)
    tw, vi, vo = t[k], v_in[k], v_out[k]
    if tw.size < 4:
        raise CharzError(f"{what}: only {tw.size} samples in window {t_start:.4g}-{t_end:.4g} s")
    in_rise = vi[-1] > vi[0]
    in_edge = "rise" if in_rise else "fall"
    v_out_start, v_out_final = float(vo[0]), float(vo[-1])
    moved = v_out_final - v_out_start
    res = {"input_edge": in_edge, "v_out_start": v_out_start, "v_out_final": v_out_final}
    t_in = crossing(tw, vi, header.input_threshold(in_edge) * vdd, in_rise, what=f"{what} input")
    lo, hi = header.slew_thresholds(in_edge)
    a = crossing(tw, vi, (lo if in_rise else hi) * vdd, in_rise, what=f"{what} input")
    b = crossing(tw, vi, (hi if in_rise else lo) * vdd, in_rise, after=a, what=f"{what} input")
    res.update(t_in=t_in, input_slew=header.table_slew(b - a))
    if abs(moved) < SWITCH_FRACTION * vdd:
        res.update(output_edge="none", delay=math.nan, output_slew=math.nan)
    else:
        out_rise = moved > 0
        out_edge = "rise" if out_rise else "fall"
        t_out = crossing(tw, vo, header.output_threshold(out_edge) * vdd, out_rise,
                         after=t_start, what=f"{what} output")
        lo, hi = header.slew_thresholds(out_edge)
        a = crossing(tw, vo, (lo if out_rise else hi) * vdd, out_rise, after=t_start,
                     what=f"{what} output")
        b = crossing(tw, vo, (hi if out_rise else lo) * vdd, out_rise, after=a,
                     what=f"{what} output")
        res.update(output_edge=out_edge, t_out=t_out, delay=t_out - t_in,
                   output_slew=header.table_slew(b - a))
    if i_in is not None:
        ii = i_in[k]
        q = np.concatenate(([0.0], np.cumsum(0.5 * (ii[1:] + ii[:-1]) * np.diff(tw))))
        q_th = float(np.interp(t_in, tw, q))
        swing = header.input_threshold(in_edge) * vdd if in_rise \
            else (1.0 - header.input_threshold(in_edge)) * vdd
        res.update(q_in=q_th, c_in=abs(q_th) / swing)
    return res


def _instances(kit, spec: CellSpec, pin: str, state: dict, loads) -> tuple:
    """One instance of the cell per load, each behind its own ammeter VIN<k>;
    (netlist lines, wrdata vectors)."""
    ports = subckt_ports(kit, spec.name)
    lines, vectors = [], []
    for k, c in enumerate(loads):
        nodes = {spec.output: f"out{k}", pin: f"in{k}", "VDD": "vdd", "VSS": "vss"}
        nodes.update({p: f"side_{p}" for p in state})
        lines += [f"VIN{k} in in{k} 0", f"XDUT{k} {' '.join(nodes[p] for p in ports)} {spec.name}",
                  f"CLOAD{k} out{k} 0 {c:.6e}"]
        vectors += [f"v(out{k})", f"i(VIN{k})"]
    return lines, vectors


def run_point(kit, corner: Corner, header: LibraryHeader, cell: str, pin: str, state: dict,
              slew: float, loads, waves: dict, run_dir: str, tag: str = "") -> list:
    """One characterisation run (a group of loads at one slew); one result
    row per (load, input edge)."""
    spec = cell_spec(cell)
    loads = [float(c) for c in loads]
    when = when_of(state)
    side_src = "\n".join(f"VSIDE_{p} side_{p} 0 {v * corner.vdd:g}" for p, v in state.items())
    wins = edge_windows(spec, slew, loads, waves)
    lines, vectors = _instances(kit, spec, pin, state, loads)
    state_tag = f"_{when.replace('!', 'n').replace('&', '')}" if when else ""
    name = f"{tag}{cell}_{pin}{state_tag}_s{slew * 1e12:g}p_l{loads[0] * 1e15:g}f".replace(".", "p")
    table = f"{name}.tab"
    tmax = max_step(spec, slew, loads)
    tstop = math.ceil(wins[-1].t_end / tmax) * tmax
    deck = template("charz_arc.sp").substitute(
        header=deck_header(f"OBRIN charz {cell} {pin} {when or 'no side inputs'} slew {slew:.4g}",
                           corner),
        cell=cell, pin=pin, output=spec.output, state=when or "no side inputs",
        slew_ps=f"{slew * 1e12:g}", waves=" / ".join(waves[e].name for e in ("rise", "fall")),
        loads_ff=" ".join(f"{c * 1e15:g}" for c in loads), vdd=f"{corner.vdd:g}",
        pwl=_pwl(corner.vdd, wins, waves, slew), side_sources=side_src or "* no side inputs",
        instances="\n".join(lines), tstep=f"{tmax / 4:.4e}", tstop=f"{tstop:.6e}",
        tmax=f"{tmax:.4e}", table=table, vectors=" ".join(vectors))
    # a stop time on the step grid: ngspice can stall on a sliver of a last step
    run = run_deck(kit, Path(run_dir), name, deck, tables=[table])
    d = run.tables[table]
    rows = []
    for k, load in enumerate(loads):
        for w in wins:
            what = (f"run '{name}' in {run_dir}, load {load:.4g} F, window "
                    f"{w.t_start:.4g}-{w.t_end:.4g} s")
            try:
                m = measure_edge(d["time"], d["v(in)"], d[f"v(out{k})"], corner.vdd, header,
                                 w.t_start, w.t_end, i_in=-d[f"i(vin{k})"], what=what)
            except MeasureError as e:
                raise CharzError(str(e)) from None
            if m["output_edge"] == "none":
                raise CharzError(f"{what}: output did not switch ({m['v_out_start']:.3g} -> "
                                 f"{m['v_out_final']:.3g} V)")
            rail = corner.vdd if m["output_edge"] == "rise" else 0.0
            if abs(m["v_out_final"] - rail) > SETTLE_FRACTION * corner.vdd:
                raise CharzError(f"{what}: output not settled at the window end "
                                 f"({m['v_out_final']:.4g} V, rail {rail:g} V); widen r_settle "
                                 f"of {cell}")
            rows.append({"cell": cell, "related_pin": pin, "when": when, "slew": slew,
                         "load": load, "side": " ".join(f"{p}={v}" for p, v in state.items()),
                         "t_start": w.t_start, "t_end": w.t_end, "instance": k,
                         "wrdata": str(run.deck.parent / table), **m})
    return rows


def timing_sense_from(rows: list, what: str) -> str:
    """positive_unate if the output follows the input on both edges, negative
    if it opposes it on both, non_unate otherwise: as simulated."""
    pairs = {(r["input_edge"], r["output_edge"]) for r in rows}
    if pairs == {("rise", "rise"), ("fall", "fall")}:
        return "positive_unate"
    if pairs == {("rise", "fall"), ("fall", "rise")}:
        return "negative_unate"
    if pairs and all(i in ("rise", "fall") and o in ("rise", "fall") for i, o in pairs):
        return "non_unate"
    raise CharzError(f"{what}: simulated edges {sorted(pairs)} give no timing sense")


def arc_states(kit, cell: str) -> list:
    """(pin, state) of every arc to characterise: each input pin under each
    of its sensitising side-input states."""
    spec = cell_spec(cell)
    inputs = cell_inputs(kit, spec)
    return [(p, s) for p in inputs for s in side_states(spec, inputs, p)]


def simulate_grid(kit, corner: Corner, header: LibraryHeader, grids: dict, waves: dict, run_dir,
                  workers: int | None = None, tag: str = "", step: str | None = None) -> list:
    """Run every slew of grids[(cell, pin, when)] = (state, slews, loads), all
    loads in one run; one run folder per cell under run_dir. Returns all
    result rows. step: the name a terminal shows the runs' count under."""
    run_dir = Path(run_dir)
    jobs = []
    for (cell, pin, _), (state, slews, loads) in grids.items():
        cdir = kit.prepare_run_dir(run_dir / cell)   # made before the pool: no race on .spiceinit
        for s in slews:
            for group in load_groups(loads):
                jobs.append(dict(kit=kit, corner=corner, header=header, cell=cell, pin=pin,
                                 state=state, slew=float(s), loads=group, waves=waves,
                                 run_dir=str(cdir), tag=tag))
    rows = []
    for r in run_pool(run_point, jobs, workers, step=step):
        rows.extend(r)
    return rows


def tables_from_rows(rows: list, cell: str, pin: str, slews, loads, when: str | None = None) -> tuple:
    """(timing_sense, {table type: Table}) of one arc (pin under state
    `when`; None: the rows' only state) from its result rows."""
    sel = [r for r in rows if r["cell"] == cell and r["related_pin"] == pin
           and (when is None or r["when"] == when)]
    what = f"{cell} arc {pin}" + (f" when {when}" if when else "")
    if len({r["when"] for r in sel}) > 1:
        raise CharzError(f"{what}: rows of several states; name the state")
    sense = timing_sense_from(sel, what)
    slews = np.asarray(slews, float)
    loads = np.asarray(loads, float)
    vals = {k: np.full((slews.size, loads.size), np.nan) for k in TABLE_TYPES}
    for r in sel:
        i = int(np.argmin(abs(slews - r["slew"])))
        j = int(np.argmin(abs(loads - r["load"])))
        e = r["output_edge"]
        vals[f"cell_{e}"][i, j] = r["delay"]
        vals[f"{e}_transition"][i, j] = r["output_slew"]
    for k, v in vals.items():
        if np.isnan(v).any():
            raise CharzError(f"{what}: {int(np.isnan(v).sum())} {k} points missing")
    return sense, {k: Table(slews, loads, v) for k, v in vals.items()}


def default_arc(pin: str, arcs: list) -> TimingArc:
    """The arc an STA tool takes where it knows no state: every entry the
    largest of the states' arcs; their sense if all agree, else non_unate."""
    senses = {a.timing_sense for a in arcs}
    sense = senses.pop() if len(senses) == 1 else "non_unate"
    first = arcs[0].tables
    tables = {k: Table(first[k].index_1, first[k].index_2,
                       np.max([a.tables[k].values for a in arcs], axis=0)) for k in TABLE_TYPES}
    return TimingArc(pin, sense, tables)


def pin_capacitance(rows: list, cell: str, pin: str) -> dict:
    """rise/fall_capacitance of an input: the mean over the grid (every state)
    of the charge-to-threshold capacitance, its range the least and largest;
    `capacitance` the mean of the two edges."""
    out = {}
    for edge in ("rise", "fall"):
        c = [r["c_in"] for r in rows if r["cell"] == cell and r["related_pin"] == pin
             and r["input_edge"] == edge]
        if not c:
            raise CharzError(f"{cell} pin {pin}: no {edge} capacitance measured")
        out[f"{edge}_capacitance"] = float(np.mean(c))
        out[f"{edge}_capacitance_range"] = (float(np.min(c)), float(np.max(c)))
    out["capacitance"] = 0.5 * (out["rise_capacitance"] + out["fall_capacitance"])
    return out


def max_capacitance_rule(arcs: list, max_transition: float) -> float:
    """The largest load, up to index_2's last, at which every transition table
    of the arcs stays within max_transition at every slew (linear between
    index_2 points)."""
    worst = None
    for a in arcs:
        for k in ("rise_transition", "fall_transition"):
            t = a.tables[k]
            w = t.values.max(axis=0)
            worst = w if worst is None else np.maximum(worst, w)
    loads = arcs[0].tables["rise_transition"].index_2
    if worst[0] > max_transition:
        raise CharzError(f"at the lightest load {loads[0]:.4g} F a transition "
                         f"({worst[0]:.4g} s) already exceeds max_transition {max_transition:.4g} s")
    over = np.nonzero(worst > max_transition)[0]
    if over.size == 0:
        return float(loads[-1])
    j = int(over[0])
    u = (max_transition - worst[j - 1]) / (worst[j] - worst[j - 1])
    return float(loads[j - 1] + u * (loads[j] - loads[j - 1]))


CSV_FIELDS = ("cell", "related_pin", "when", "side", "input_edge", "output_edge", "slew", "load",
              "input_slew", "t_in", "t_out", "delay", "output_slew", "v_out_start",
              "v_out_final", "q_in", "c_in", "t_start", "t_end", "instance", "wrdata")


def write_rows_csv(rows: list, path: Path) -> Path:
    """Raw results in SI units (s, F, V, C), one row per simulated edge."""
    with open(path, "w", newline="") as f:
        w = csv.DictWriter(f, fieldnames=CSV_FIELDS, extrasaction="ignore")
        w.writeheader()
        for r in rows:
            w.writerow(r)
    return path


def rules_comment() -> str:
    """The rules comment characterise() writes into a Liberty (how limits,
    ranges and the input edge are made); the corner library's recipe hashes it."""
    from .waveform import REF_DRIVER
    return RULES.format(ref=REF_DRIVER)


def build_cell(kit, cell: str, rows: list, slews, leakage: list, waves: dict, loads=None) -> Cell:
    """A Cell from its result rows: arcs (per state, and the default where a
    pin has several), pins with capacitances, ranges and limits, leakage.
    loads: the index_2 the rows were run at (default the cell's own)."""
    spec = cell_spec(cell)
    loads = spec.load_index() if loads is None else np.asarray(loads, float)
    inputs = cell_inputs(kit, spec)
    slews = np.asarray(slews, float)
    max_tr = float(slews[-1])
    out = Pin(spec.output, "output", spec.function, max_transition=max_tr,
              min_capacitance=float(loads[0]))
    pins = {}
    for p in subckt_ports(kit, cell):
        if p in inputs:
            pins[p] = Pin(p, "input", max_transition=max_tr, **pin_capacitance(rows, cell, p))
        elif p == spec.output:
            pins[p] = out
    for p in inputs:
        states = side_states(spec, inputs, p)
        arcs = []
        for state in states:
            when = when_of(state)
            sense, tables = tables_from_rows(rows, cell, p, slews, loads, when)
            several = len(states) > 1
            arcs.append(TimingArc(p, sense, tables, when=when if several else None,
                                  sdf_cond=sdf_cond_of(state) if several else None))
        if len(arcs) > 1:
            arcs.append(default_arc(p, arcs))
        out.timing.extend(arcs)
    try:
        out.max_capacitance = max_capacitance_rule(out.timing, max_tr)
    except CharzError as e:
        raise CharzError(f"{cell} pin {spec.output}: {e}") from None
    return Cell(cell, cell_area(kit, cell), pins, footprint=spec.footprint,
                cell_leakage_power=cell_leakage(leakage), leakage=list(leakage),
                driver_waveform_rise=waves["rise"].name, driver_waveform_fall=waves["fall"].name)


def _loads(cell: str, loads: dict | None) -> np.ndarray:
    return np.asarray(loads[cell], float) if loads and cell in loads else cell_spec(cell).load_index()


def characterise(kit, corner: Corner = Corner(), cells=("sg13g2_buf_2", "sg13g2_inv_1",
                 "sg13g2_nor2_1"), run_dir="runs/charz", workers: int | None = None,
                 header: LibraryHeader | None = None, slews=SLEW_INDEX,
                 name: str | None = None, step: str | None = None,
                 waves: dict | None = None, loads: dict | None = None) -> LibraryData:
    """Characterise `cells` at `corner`; returns LibraryData (SI units) with
    each cell's tables, pins, limits and leakage, its driver waveforms, raw
    CSV paths and waveform references. waves: {'rise', 'fall'} driver
    waveforms over `slews` (default: measured here, waveform.py); loads:
    {cell: index_2} instead of the cell's own (a grid another tool uses)."""
    if header is None:
        header = read_library_header(kit.shipped_liberty(SHIPPED_HEADER_LIB))
    run_dir = Path(run_dir)
    slews = np.asarray(slews, float)
    if waves is None:
        waves = measure_driver_waveforms(kit, corner, header, run_dir / "driver_waveform", workers,
                                         slews)
    grids = {}
    for cell in cells:
        for pin, state in arc_states(kit, cell):
            grids[(cell, pin, when_of(state))] = (state, slews, _loads(cell, loads))
    rows = simulate_grid(kit, corner, header, grids, waves, run_dir, workers, step=step)
    leakage = measure_leakage(kit, corner, list(cells), run_dir / "leakage", workers)
    lib = LibraryData(name or f"obrin_sg13g2_{corner.name}", header, {}, corner,
                      driver_waveforms={w.name: w for w in waves.values()},
                      comment=rules_comment())
    for cell in cells:
        crow = [r for r in rows if r["cell"] == cell]
        lib.raw_csv[cell] = write_rows_csv(crow, run_dir / f"{cell}.csv")
        lib.cells[cell] = build_cell(kit, cell, crow, slews, leakage[cell], waves, _loads(cell, loads))
        for r in crow:
            key = (cell, r["related_pin"], r["when"], r["input_edge"], r["slew"], r["load"])
            k = r["instance"]
            lib.waveforms[key] = Waveform(Path(r["wrdata"]), r["t_start"], r["t_end"],
                                          r["input_edge"], r["output_edge"],
                                          ("time", "v(in)", f"v(out{k})", f"i(vin{k})"))
    return lib
