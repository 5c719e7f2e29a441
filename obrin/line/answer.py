"""OBRIN's answer to a line question: every node's arrival and slew from the
line's reduced nets and the corner library's current-source cell models
(obrin.line.csm_banded).

One call answers one question or a batch of them (input slews); both edges
of each, the set-up shared. This is what `obrin line --no-check` and
`obrin bench` time.
"""
from __future__ import annotations

from dataclasses import dataclass

EDGES = ("rise", "fall")
# a line still moving at the solve's end is solved again with twice the
# time, at most this many times (mos_ss at -40 C and 1.08 V needs one)
SLOW_RETRIES = 2


@dataclass
class Answer:
    input_slew: float      # s, 20-80 % of the line's input ramp
    arrival: dict          # edge -> {node: s from the input's 50 % crossing}
    slew: dict             # edge -> {node: s, 20-80 %}
    solution: object       # the solver's LineSolution (waves, pins, steps)


def ladder_nets(line) -> list:
    """The nets that carry a stage or a tap, in signal order."""
    case = line.case
    return [line.nets[n] for n in ["in", "d0"] + [p for _, p in case.stage_points]]


def line_drivers_csm(line) -> list:
    """(inst, cell, input pin, output pin) of the driver and every stage
    (a sized line's dummies too)."""
    out = []
    for name in ["drv"] + [i for i, _ in line.case.stage_points]:
        inst = line.cells[name]
        out.append((name, inst.cell, inst.pins["A"], inst.pins[inst.outputs[0]]))
    return out


def answer_nodes(line) -> dict:
    """{node: its measure pin} of every node the answer times: every ladder
    node, a sized line's dummies' too (the SDF times their tap buffers);
    LSB, DNL and INL read the timed ones (Case.node_names)."""
    return {n: line.measure_pin(n) for n in line.case.ladder_nodes}


def answer_line(line, models: dict, vdd: float, input_slews=None, nets=None,
                pin_caps: dict | None = None, record=False, **solver) -> list:
    """Answers for each input slew (s; default the case's), both edges.

    line: LineNetwork; models: cell -> CsmModel for the driver, stage and tap
    buffer cells; nets: the ladder nets (default: the line's own, as built
    from geometry; the flow passes the SPEF's, read back); pin_caps: edge ->
    {pin: C} of load pins that no cell model covers (none on a line of
    buffers with modelled tap buffers). record: node names whose waves
    the answers keep (True: all; the default none, since waves grow with
    nodes x time and the answer does not need them). solver: options of
    solve_line_banded (reduce=False, window=False: the full network;
    t_stop: the time span; slow_retries: how often a line still moving at
    its end is solved again with twice the time, default SLOW_RETRIES with
    the solver's own span, none with the caller's).
    A line that does not switch raises obrin.line.jam.LineJamError naming
    the case, its file, the stuck taps and what to change in the case."""
    from ..dcalc.csm import CsmError
    from .csm_line import line_load_models
    from .csm_banded import solve_line_banded
    from .jam import LineJamError, LineSlowError
    case = line.case
    if input_slews is None:
        input_slews = [case.input_slew_ps * 1e-12]
    nets = nets if nets is not None else ladder_nets(line)
    nodes = answer_nodes(line)
    drivers = line_drivers_csm(line)
    missing = sorted(({c for _, c, _, _ in drivers} | {case.tap_buffer_cell}) - set(models))
    if missing:
        raise CsmError(f"case {case.name}: no current-source model for {', '.join(missing)}")
    if pin_caps is None:
        pins = {p for net in nets for p in net.loads}
        pin_caps = {e: {p: 0.0 for p in pins} for e in EDGES}
    loads = line_load_models(line, {case.tap_buffer_cell: models[case.tap_buffer_cell]},
                             list(nodes.values()))
    t_stop = solver.pop("t_stop", None)
    # the solver's own time span is doubled on a slow line; one the caller set is kept
    retries = solver.pop("slow_retries", SLOW_RETRIES if t_stop is None else 0)
    for again in range(retries + 1):
        try:
            sols = solve_line_banded(nets, line.joins, pin_caps, drivers, "in", input_slews, vdd,
                                     nodes, models, loads, record=record, taps=case.taps,
                                     t_stop=t_stop, **solver)
            break
        except LineSlowError as e:
            # still moving at the solve's end (a slow corner): twice the time
            if again == retries:
                raise e.in_case(case) from None
            t_stop = 2.0 * e.t_stop
        except LineJamError as e:
            # the same verdict, named for the case and its file, with the case's own values
            raise e.in_case(case) from None
    return [Answer(s.options["input_slew"], s.arrival, s.slew, s) for s in sols]


def warm_solver(case, library) -> float:
    """Answer a 2-stage copy of the case once, so the solver's compiled loop
    (numba, cached on disk beside its source) is ready before the first
    real question; seconds taken."""
    import dataclasses
    import time
    from ..kit.layers import read_tech_lef
    from ..rcnet.build import build_line
    t = time.perf_counter()
    small = dataclasses.replace(case, stages=2, name=f"{case.name}_warm")
    pins = {(cell.name, p.name): p.capacitance for cell in library.liberty.cells.values()
            for p in cell.inputs}
    line = build_line(small, read_tech_lef(library.kit.tech_lef), library.rppd_of(case), pins)
    answer_line(line, library.csm, case.corner.vdd, record=False)
    return time.perf_counter() - t
