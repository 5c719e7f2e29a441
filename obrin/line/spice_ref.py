"""The reference: one direct ngspice run of the whole line, both edges."""
from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np


from ..spice.deck import line_body, spice_node
from ..spice.measure import crossing, edge_times
from ..spice.run import SpiceRunError, header, run_deck, template

EDGES = ("rise", "fall")


@dataclass
class LineTiming:
    """Per node and edge: 50 % arrival from the input's 50 % crossing, and slew_20_80."""
    arrival: dict   # edge -> {node: s}
    slew: dict      # edge -> {node: s}
    waves: dict     # vector name -> array (time under "time")
    half: float | None = None   # each edge's window in the run (line_stimulus; None: the default)
    # edge -> C the VDD source delivered over the edge's window (None: not recorded)
    supply_charge: dict | None = None


def line_stimulus(case, half: float | None = None):
    """The input's rise then fall, each edge given `half` seconds (default
    0.5 ns + 0.3 ns a stage: room at tt and the fast corners; a slow corner
    asks for more)."""
    s0100 = case.input_slew_ps * 1e-12 / 0.6
    half = half or 0.5e-9 + 0.3e-9 * case.physical_stages
    t_rise0 = 0.1e-9
    t_fall0 = t_rise0 + half
    return dict(t_rise0=t_rise0, t_rise1=t_rise0 + s0100, t_fall0=t_fall0, t_fall1=t_fall0 + s0100,
                tstop=t_fall0 + half)


def reference_tstep() -> float:
    """The direct run's step (s): spec.toml [reference] tstep_ps."""
    from ..spec import load_spec
    return float(load_spec()["reference"]["tstep_ps"]) * 1e-12


def run_line_waves(kit, line, run_dir: Path, name: str = "line", tstep: float | None = None,
                   cell_subckt: dict | None = None, extra_subckts: str = "",
                   half: float | None = None, rppd_subckt: dict | None = None) -> dict:
    """The direct run's waves as they are: "time", "v(in)", v(<pin>) of
    each node's measure pin (spice_node) and i(vdd), the supply source's
    current (into its + terminal), both edges (line_stimulus);
    nothing measured, so a line that does not switch can still be read.
    tstep: the step (default reference_tstep())."""
    case = line.case
    tstep = reference_tstep() if tstep is None else tstep
    st = line_stimulus(case, half)
    pins = [line.measure_pin(n) for n in case.ladder_nodes]
    vectors = ["v(in)"] + [f"v({spice_node(p)})" for p in pins] + ["i(vdd)"]
    table = f"{name}.tbl"
    deck = template("line.sp").substitute(
        header=header(f"{case.name} line", case.corner), title=case.name, subckts=extra_subckts,
        vdd=f"{case.corner.vdd:g}", body=line_body(line, cell_subckt, rppd_subckt),
        tstep=f"{tstep:g}",
        tstop=f"{st['tstop']:g}", table=table, vectors=" ".join(vectors),
        **{k: f"{v:g}" for k, v in st.items() if k != "tstop"})
    run = run_deck(kit, run_dir, name, deck, tables=[table])
    return run.tables[table]


# A reference whose answer is known is given the answer's window: the
# latest node's end of edge (arrival + slew_20_80 after the input's 50 %) and
# the input's first half, a quarter more, and 0.3 ns to settle. Past that the
# line sits at its rails and ngspice still steps it (on line16 at tt the
# default 5.3 ns an edge took 5.2 s at a 5 ps step, 2.6 ns 3.3 s, every
# arrival the same to 1e-12 ps). A run that ends unsettled is run again at
# the fallback window: a wrong answer costs a run, never the reference.
WINDOW_GROWTH, WINDOW_SETTLE_S, WINDOW_GRAIN_S = 1.25, 0.3e-9, 10e-12
SETTLED = 0.02          # of vdd: a node this close to its rail at the window's end has switched


def answer_half(case, arrival: dict, slew: dict) -> float | None:
    """Seconds each edge of the reference gets from an answer's arrivals and
    slews (edge -> {node: s}); None when the answer lacks a node (a jam)."""
    try:
        last = max(arrival[e][n] + slew[e][n] for e in EDGES for n in case.ladder_nodes)
    except KeyError:
        return None
    st = line_stimulus(case)
    in50 = 0.5 * (st["t_rise1"] - st["t_rise0"])
    half = WINDOW_GROWTH * (in50 + max(last, 0.0)) + WINDOW_SETTLE_S
    # up to 10 ps: the deck writes times to 6 digits, the measurement splits the edges there
    return math.ceil(half / WINDOW_GRAIN_S) * WINDOW_GRAIN_S


def default_half(case) -> float:
    st = line_stimulus(case)
    return st["t_fall0"] - st["t_rise0"]


def fallback_half(case, half: float | None) -> float | None:
    """The window a run tried in `half` gets again if a node ends unsettled:
    twice the answer's, never less than the default; None with no half."""
    return None if half is None else max(default_half(case), 2.0 * half)


def unsettled_nodes(line, w: dict, half: float | None = None) -> dict:
    """edge -> [node] not within SETTLED x vdd of its rail at its window's end."""
    case = line.case
    st = line_stimulus(case, half)
    t, vdd, half_t = w["time"], case.corner.vdd, st["t_fall0"]
    out = {}
    for edge in EDGES:
        sel = (t < half_t) if edge == "rise" else (t >= half_t)
        rail = vdd if edge == "rise" else 0.0
        bad = [n for n in case.ladder_nodes
               if abs(w[f"v({spice_node(line.measure_pin(n))})"][sel][-1] - rail) > SETTLED * vdd]
        if bad:
            out[edge] = bad
    return out


def run_line_waves_sized(kit, line, run_dir: Path, name: str = "line", tstep: float | None = None,
                         cell_subckt: dict | None = None, extra_subckts: str = "",
                         half: float | None = None, fallback: float | None = None,
                         rppd_subckt: dict | None = None) -> tuple:
    """run_line_waves at `half`, and again at `fallback` if a node ends an
    edge unsettled and the fallback is longer: (waves, the half they ran at)."""
    w = run_line_waves(kit, line, run_dir, name, tstep, cell_subckt, extra_subckts, half=half,
                       rppd_subckt=rppd_subckt)
    ran = half or default_half(line.case)
    if fallback is not None and fallback > ran and unsettled_nodes(line, w, ran):
        w = run_line_waves(kit, line, run_dir, name, tstep, cell_subckt, extra_subckts, half=fallback,
                           rppd_subckt=rppd_subckt)
        ran = fallback
    return w, ran


def run_line_spice(kit, line, run_dir: Path, name: str = "line", tstep: float | None = None,
                   cell_subckt: dict | None = None, extra_subckts: str = "",
                   answer=None) -> LineTiming:
    """The direct run, measured; given the answer (arrival and slew per edge
    and node), in the answer's window with the default one as its fallback."""
    half = fallback = None
    if answer is not None:
        half = answer_half(line.case, answer.arrival, answer.slew)
        fallback = fallback_half(line.case, half)
    w, ran = run_line_waves_sized(kit, line, run_dir, name, tstep, cell_subckt, extra_subckts,
                                  half=half, fallback=fallback)
    return line_timing(line, w, name, half=ran)


def line_timing(line, w: dict, name: str = "line", half: float | None = None) -> LineTiming:
    """Every node's 50 % arrival and slew_20_80 from the direct run's waves
    (run_line_waves); a node not at its rail at an edge's end is an error
    naming the run."""
    case = line.case
    st = line_stimulus(case, half)
    nodes = case.ladder_nodes
    pins = [line.measure_pin(n) for n in nodes]
    t = w["time"]
    vdd = case.corner.vdd
    arrival, slew = {e: {} for e in EDGES}, {e: {} for e in EDGES}
    half = st["t_fall0"]
    for edge in EDGES:
        rising = edge == "rise"
        sel = (t < half) if rising else (t >= half)
        t_in = crossing(t[sel], w["v(in)"][sel], 0.5 * vdd, rising, what=f"run {name} in")
        for n, p in zip(nodes, pins):
            v = w[f"v({spice_node(p)})"]
            settled = v[sel][-1]
            if abs(settled - (vdd if rising else 0.0)) > SETTLED * vdd:
                raise SpiceRunError(f"run '{name}': node {n} ({p}) ends the {edge} window at "
                                    f"{settled:.4g} V, not settled")
            t50, s = edge_times(t[sel], v[sel], vdd, rising, what=f"run {name} node {n} {edge}")
            arrival[edge][n] = t50 - t_in
            slew[edge][n] = s
    return LineTiming(arrival, slew, w, half=st["t_fall0"] - st["t_rise0"],
                      supply_charge=supply_charge(w, st["t_fall0"]))


def supply_charge(w: dict, t_fall0: float) -> dict | None:
    """edge -> C delivered by the VDD source over the edge's window (the rise
    from the run's start to the input's fall, the fall from there to the
    end): minus the integral of its current (ngspice's i(vdd) flows into
    the source's + terminal), by the trapezoid rule on the run's samples.
    Every cell of the line is on that source, the input ramp is not."""
    if "i(vdd)" not in w:
        return None
    t, i = np.asarray(w["time"]), -np.asarray(w["i(vdd)"])
    out = {}
    for edge in EDGES:
        sel = (t <= t_fall0) if edge == "rise" else (t >= t_fall0)
        out[edge] = float(np.trapezoid(i[sel], t[sel]))
    return out
