"""SDF 3.0 from OBRIN's predicted arrivals.

OpenSTA sees the split nets as independent RC trees and cannot model the
ladder that two tap drivers share. The coupled solution reaches it as delays:

* INTERCONNECT driver -> load for every load pin: load arrival minus driver
  arrival, per edge. The split hangs every interpolated node on the earlier
  tap, so each of these is positive; a value <= 0 means the arrivals and the
  network disagree, and is refused.
* IOPATH input -> output for every cell whose output arrival is given:
  output arrival minus the arrival of the input edge that causes it.
* IOPATH of the other cells (the distributional inverters that drive the
  o_* ports) from `cell_delays`, given per output edge.

Conventions:
* Arrivals are in seconds from the 50 % crossing of the input port `in`,
  keyed by pin node as in the LineNetwork (`s1:X`, `tb_t1_2:A`), each a dict
  {"rise": s, "fall": s} naming the edge at that pin. An input port that is
  not in `arrivals` arrives at 0 (the SDC's set_input_delay 0).
* SDF delay values name the transition at the arc's end (IOPATH: the output
  pin; INTERCONNECT: the load pin): `(IOPATH A Y (rise) (fall))` for an
  inverter is the delay to Y rising (caused by A falling), then to Y falling.
* Each value is written as a triple (min:typ:max): typ is the prediction
  (one number per edge); min and max are typ x `ocv` early and late (the
  spec's [sdf_ocv] in the flow; without it min = typ = max). OpenSTA 3.1.0
  reads min into its min (early) and max into its max (late) arrivals, so an
  arrival there is early or late x OBRIN's; a set_timing_derate would apply
  on top. Timescale 1 ps, 0.1 fs resolution.
* An output port whose arrival is not given gets no INTERCONNECT: that wire
  feeds no tap, and OpenSTA calculates it from the SPEF.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from .. import ObrinError, __version__
from ..files import write_whole

EDGES = ("rise", "fall")
_FLIP = {"rise": "fall", "fall": "rise"}
# timing sense of the sg13g2 cells OBRIN uses; Liberty timing_sense names
SENSE = {"buf": "positive_unate", "dlygate4sd3": "positive_unate",
         "inv": "negative_unate", "nor2": "negative_unate", "nand2": "negative_unate"}


class SdfError(ObrinError):
    pass


@dataclass(frozen=True)
class Arc:
    kind: str        # "IOPATH" | "INTERCONNECT"
    inst: str        # IOPATH: instance; INTERCONNECT: "" (top level)
    start: str       # SDF port spec: pin name (IOPATH) or inst/pin or port (INTERCONNECT)
    end: str
    delay: dict      # edge at `end` -> seconds


def timing_sense(cell: str) -> str:
    m = re.fullmatch(r"sg13g2_([a-z0-9]+?)_\d+", cell)
    if not m or m.group(1) not in SENSE:
        raise SdfError(f"cell '{cell}': timing sense unknown (known: {', '.join(sorted(SENSE))})")
    return SENSE[m.group(1)]


def _sdf_pin(node: str) -> str:
    """`inst:pin` -> `inst/pin`; a port keeps its name."""
    return node.replace(":", "/")


def _edges(where: str, value) -> dict:
    try:
        out = {e: float(value[e]) for e in EDGES}
    except (KeyError, TypeError, ValueError):
        raise SdfError(f"{where}: need {{'rise': s, 'fall': s}}, got {value!r}") from None
    for e, v in out.items():
        if v != v or abs(v) == float("inf"):
            raise SdfError(f"{where}: {e} value {v} is not finite")
    return out


def line_arcs(line, arrivals: dict, cell_delays: dict | None = None) -> list:
    """The SDF arcs of the line, delays in seconds (see the module's conventions)."""
    cell_delays = dict(cell_delays or {})
    arr = {node: _edges(f"arrival at '{node}'", v) for node, v in arrivals.items()}
    for port, d in line.ports.items():
        if d == "input":
            arr.setdefault(port, {"rise": 0.0, "fall": 0.0})
    for inst in cell_delays:
        if inst not in line.cells:
            raise SdfError(f"cell_delays names '{inst}', which is no instance of the line")

    arcs = []
    # cells: IOPATH, and arrivals at the outputs of cells timed by cell_delays
    for inst in line.cells.values():
        sense = timing_sense(inst.cell)
        ins = [p for p in inst.pins if p not in inst.outputs]
        for out in inst.outputs:
            out_node = inst.pins[out]
            for pin in ins:
                in_node = inst.pins[pin]
                cause = (lambda e: e) if sense == "positive_unate" else (lambda e: _FLIP[e])
                if inst.name in cell_delays:
                    if out_node in arrivals:
                        raise SdfError(f"{inst.name}: both an arrival at '{out_node}' and cell_delays given")
                    d = _edges(f"cell_delays['{inst.name}']", cell_delays[inst.name])
                    if in_node in arr:
                        arr.setdefault(out_node, {e: arr[in_node][cause(e)] + d[e] for e in EDGES})
                else:
                    for node in (in_node, out_node):
                        if node not in arr:
                            raise SdfError(f"{inst.name} ({inst.cell}): no arrival at '{node}' and no "
                                           f"cell_delays entry: its IOPATH is unknown")
                    d = {e: arr[out_node][e] - arr[in_node][cause(e)] for e in EDGES}
                for e in EDGES:
                    if d[e] <= 0:
                        raise SdfError(f"IOPATH {inst.name} {pin}->{out} {e}: delay {d[e] * 1e12:.4f} ps "
                                       f"is not positive")
                arcs.append(Arc("IOPATH", inst.name, pin, out, d))

    # nets: INTERCONNECT driver -> every load pin
    for name, net in line.nets.items():
        loads = list(net.loads) + [n for n in net.nodes() if line.ports.get(n) == "output"]
        for load in loads:
            if load not in arr:
                if line.ports.get(load) == "output":
                    continue
                raise SdfError(f"net '{name}': no arrival at load pin '{load}'")
            if net.driver not in arr:
                raise SdfError(f"net '{name}': no arrival at its driver '{net.driver}'")
            d = {e: arr[load][e] - arr[net.driver][e] for e in EDGES}
            for e in EDGES:
                if d[e] <= 0:
                    raise SdfError(f"INTERCONNECT {net.driver} -> {load} (net '{name}') {e}: delay "
                                   f"{d[e] * 1e12:.4f} ps is not positive; the split should hang every "
                                   f"node on the earlier tap")
            arcs.append(Arc("INTERCONNECT", "", _sdf_pin(net.driver), _sdf_pin(load), d))
    return arcs


def check_ocv(ocv: dict | None) -> tuple:
    """(early, late) of an ocv {"early": f, "late": f}, 0 < early <= 1 <= late; None: (1, 1)."""
    if ocv is None:
        return 1.0, 1.0
    try:
        early, late = float(ocv["early"]), float(ocv["late"])
    except (KeyError, TypeError, ValueError):
        raise SdfError(f"ocv: need {{'early': factor, 'late': factor}}, got {ocv!r}") from None
    if not (0 < early <= 1 <= late < 2):
        raise SdfError(f"ocv: early {early} and late {late} must satisfy 0 < early <= 1 <= late < 2")
    return early, late


def _triple(seconds: float, digits: int, early: float = 1.0, late: float = 1.0) -> str:
    """(min:typ:max) in ps: typ the value, min and max it times early and late."""
    v = [f"{seconds * f * 1e12:.{digits}f}" for f in (early, 1.0, late)]
    return f"({v[0]}:{v[1]}:{v[2]})"


def sdf_text(line, arrivals: dict, cell_delays: dict | None = None, *, design: str | None = None,
             digits: int = 4, ocv: dict | None = None) -> str:
    design = design or line.case.name
    early, late = check_ocv(ocv)
    arcs = line_arcs(line, arrivals, cell_delays)
    tri = lambda s: _triple(s, digits, early, late)
    rf = lambda a: f"{tri(a.delay['rise'])} {tri(a.delay['fall'])}"
    out = ["(DELAYFILE",
           '  (SDFVERSION "3.0")',
           f'  (DESIGN "{design}")',
           f'  (VENDOR "OBRIN")',
           f'  (PROGRAM "obrin.sdf.writer")',
           f'  (VERSION "{__version__}")',
           "  (DIVIDER /)",
           "  (TIMESCALE 1ps)"]
    inter = [a for a in arcs if a.kind == "INTERCONNECT"]
    if inter:
        out += ["  (CELL", f'    (CELLTYPE "{design}")', "    (INSTANCE)", "    (DELAY", "      (ABSOLUTE"]
        out += [f"        (INTERCONNECT {a.start} {a.end} {rf(a)})" for a in inter]
        out += ["      )", "    )", "  )"]
    for inst in line.cells.values():
        paths = [a for a in arcs if a.kind == "IOPATH" and a.inst == inst.name]
        if not paths:
            continue
        out += ["  (CELL", f'    (CELLTYPE "{inst.cell}")', f"    (INSTANCE {inst.name})", "    (DELAY",
                "      (ABSOLUTE"]
        out += [f"        (IOPATH {a.start} {a.end} {rf(a)})" for a in paths]
        out += ["      )", "    )", "  )"]
    out.append(")")
    return "\n".join(out) + "\n"


def write_sdf(line, arrivals: dict, path, cell_delays: dict | None = None, *, design: str | None = None,
              digits: int = 4, ocv: dict | None = None) -> Path:
    """Write the line's SDF.

    line:        LineNetwork (its nets, cells and ports name the arcs)
    arrivals:    {pin node: {"rise": s, "fall": s}} for every cell pin on the
                 line (inputs and outputs of the cells not in cell_delays,
                 every load pin); see the module's conventions
    cell_delays: {instance: {"rise": s, "fall": s}} IOPATH delay per output
                 edge, for cells whose output arrival is not given (the inv_1
                 distributional buffers)
    ocv:         {"early": f, "late": f}: min and max of every triple are the
                 value times these (obrin.spec.sdf_ocv() in the flow)
    """
    path = Path(path)
    write_whole(path, sdf_text(line, arrivals, cell_delays, design=design, digits=digits, ocv=ocv))
    return path
