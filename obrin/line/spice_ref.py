"""The reference: one direct ngspice run of the whole line, both edges."""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path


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


def line_stimulus(case, half: float | None = None):
    """The input's rise then fall, each edge given `half` seconds (default
    0.5 ns + 0.3 ns a stage: room at tt and the fast corners; a slow corner
    asks for more)."""
    s0100 = case.input_slew_ps * 1e-12 / 0.6
    half = half or 0.5e-9 + 0.3e-9 * case.stages
    t_rise0 = 0.1e-9
    t_fall0 = t_rise0 + half
    return dict(t_rise0=t_rise0, t_rise1=t_rise0 + s0100, t_fall0=t_fall0, t_fall1=t_fall0 + s0100,
                tstop=t_fall0 + half)


def run_line_waves(kit, line, run_dir: Path, name: str = "line", tstep: float = 1e-12,
                   cell_subckt: dict | None = None, extra_subckts: str = "",
                   half: float | None = None, rppd_subckt: dict | None = None) -> dict:
    """The direct run's waves as they are: "time", "v(in)" and v(<pin>) of
    each node's measure pin (spice_node), both edges (line_stimulus);
    nothing measured, so a line that does not switch can still be read."""
    case = line.case
    st = line_stimulus(case, half)
    pins = [line.measure_pin(n) for n in case.node_names]
    vectors = ["v(in)"] + [f"v({spice_node(p)})" for p in pins]
    table = f"{name}.tbl"
    deck = template("line.sp").substitute(
        header=header(f"{case.name} line", case.corner), title=case.name, subckts=extra_subckts,
        vdd=f"{case.corner.vdd:g}", body=line_body(line, cell_subckt, rppd_subckt),
        tstep=f"{tstep:g}",
        tstop=f"{st['tstop']:g}", table=table, vectors=" ".join(vectors),
        **{k: f"{v:g}" for k, v in st.items() if k != "tstop"})
    run = run_deck(kit, run_dir, name, deck, tables=[table])
    return run.tables[table]


def run_line_spice(kit, line, run_dir: Path, name: str = "line", tstep: float = 1e-12,
                   cell_subckt: dict | None = None, extra_subckts: str = "") -> LineTiming:
    w = run_line_waves(kit, line, run_dir, name, tstep, cell_subckt, extra_subckts)
    return line_timing(line, w, name)


def line_timing(line, w: dict, name: str = "line", half: float | None = None) -> LineTiming:
    """Every node's 50 % arrival and slew_20_80 from the direct run's waves
    (run_line_waves); a node not at its rail at an edge's end is an error
    naming the run."""
    case = line.case
    st = line_stimulus(case, half)
    nodes = case.node_names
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
            if abs(settled - (vdd if rising else 0.0)) > 0.02 * vdd:
                raise SpiceRunError(f"run '{name}': node {n} ({p}) ends the {edge} window at "
                                    f"{settled:.4g} V, not settled")
            t50, s = edge_times(t[sel], v[sel], vdd, rising, what=f"run {name} node {n} {edge}")
            arrival[edge][n] = t50 - t_in
            slew[edge][n] = s
    return LineTiming(arrival, slew, w)
