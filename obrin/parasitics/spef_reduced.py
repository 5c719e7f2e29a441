"""SPEF's reduced form (IEEE 1481 *R_NET) from OBRIN's own reductions.

Per net driven by a cell, one *R_NET holding exactly what OBRIN's reduction
gives for the split net as written in the detailed SPEF:

    *R_NET t2 <total C>
    *DRIVER s2:X
    *CELL sg13g2_buf_2
    *C2_R1_C1 <near C> <R> <far C>     O'Brien-Savarino pi (reduction/pi.py)
    *LOADS
    *RC s3:A <Elmore delay>            reduction/elmore.py, per load pin
    ...
    *END

SPEF's C2 is the driver side and C1 the far side (OpenSTA reads them so:
its own reduction gives c2 = y1 - y2^2/y3 and c1 = y2^2/y3); OBRIN's PiModel
calls them c1 (near) and c2 (far). The pi and the Elmore delays include the
load pins' C and, on a net ending at an output port, the port's external
load: OpenSTA takes a reduced pi as holding every pin and external C. The
pins' C are the SPEF's *L unless the caller gives the C the reader will use
(pin_caps: obrin/sta/views.py gives OpenSTA's rising max pin C, the only
arrivals OpenSTA 3.1.0 takes from *R_NET). Nets
driven by a port (the line's input) keep their detailed *D_NET: *R_NET names
a driving cell. No number here comes from a timing simulation.
"""
from __future__ import annotations

import dataclasses
from pathlib import Path

from .. import ObrinError
from ..files import write_whole
from ..reduction import reduce_net
from ..reduction.elmore import elmore_delays
from .spef import C_UNITS, R_UNITS, T_UNITS, _fmt, spef_text

VIEW_TEXT = ("reduced view: per cell-driven net OBRIN's O'Brien-Savarino pi of the split net "
             "(*C2_R1_C1: near C, R, far C) and OBRIN's Elmore delay to each load (*RC); "
             "port-driven nets detailed (*D_NET)")


class ReducedSpefError(ObrinError):
    pass


def with_port_loads(net, port_loads: dict):
    """The net with each output port's external load as a grounded C at the port node."""
    extra = {p: c for p, c in port_loads.items() if p in net.nodes()}
    if not extra:
        return net
    caps = dict(net.caps)
    for p, c in extra.items():
        caps[p] = caps.get(p, 0.0) + c
    return dataclasses.replace(net, caps=caps)


def with_pin_caps(net, pin_caps: dict | None):
    """The net with its load pins' C replaced by pin_caps[pin] where given."""
    if not pin_caps:
        return net
    return dataclasses.replace(net, loads={p: pin_caps.get(p, c) for p, c in net.loads.items()})


def r_net_text(net, ports: dict, port_loads: dict, c_scale: float, r_scale: float,
               t_scale: float, pin_caps: dict | None = None) -> list:
    """One *R_NET block for a cell-driven net (load pins' C: pin_caps where
    given, else the net's *L)."""
    cell = net.pin_cells.get(net.driver)
    if not cell:
        raise ReducedSpefError(f"net {net.name}: driver {net.driver} has no cell for *CELL")
    full = with_port_loads(with_pin_caps(net, pin_caps), port_loads)
    red = reduce_net(full)
    elmore = elmore_delays(full)
    loads = list(net.loads) + [p for p in full.nodes() if ports.get(p) == "output"]
    pi = red.pi
    out = [f"*R_NET {net.name} {_fmt(full.total_cap() / c_scale)}",
           f"*DRIVER {net.driver}", f"*CELL {cell}",
           f"*C2_R1_C1 {_fmt(pi.c1 / c_scale)} {_fmt(pi.r / r_scale)} {_fmt(pi.c2 / c_scale)}",
           "*LOADS"]
    for pin in loads:
        out.append(f"*RC {pin} {_fmt(elmore[pin] / t_scale)}")
    out.append("*END")
    return out


def reduced_spef_text(line, header_notes=(), r_unit="OHM", c_unit="FF", t_unit="PS",
                      pin_caps: dict | None = None) -> str:
    """The line's nets in SPEF's reduced form; port-driven nets detailed;
    pin_caps: load pin -> the C its pi holds (default: its *L)."""
    cs, rs, ts = C_UNITS[c_unit], R_UNITS[r_unit], T_UNITS[t_unit]
    if t_unit != "PS":
        raise ReducedSpefError("the reduced SPEF is written with *T_UNIT 1 PS")
    detailed = [n for n in line.nets.values() if n.driver in line.ports]
    # the detailed writer gives the header and the port-driven nets
    head = spef_text(line.case.name, detailed, line.ports, [VIEW_TEXT, *header_notes],
                     r_unit=r_unit, c_unit=c_unit).rstrip("\n").split("\n")
    out = head
    for net in line.nets.values():
        if net.driver in line.ports:
            continue
        out += [""] + r_net_text(net, line.ports, line.port_loads, cs, rs, ts, pin_caps)
    return "\n".join(out) + "\n"


def write_reduced_spef(line, path: Path, header_notes=(), pin_caps: dict | None = None,
                       pin_caps_note: str = "") -> Path:
    """Write the reduced view whole; returns the path. pin_caps: load pin ->
    the C its pi and Elmore delays hold (default: its *L); pin_caps_note
    says in the header where they came from."""
    lay = line.layers
    ohms = ", ".join(f"{v.r_ohm:.6g}" for _, v in sorted(line.rppd_values.items()))
    notes = [f"from the extracted split nets (wire R/C: {lay.source.name}; rppd "
             f"{ohms} ohm, ngspice at {line.case.corner.name}); the ladder's cut "
             f"ends stay cut", *([f"load pin C in the pi and *RC: {pin_caps_note}"] if pin_caps else []),
             *header_notes]
    return write_whole(path, reduced_spef_text(line, notes, pin_caps=pin_caps))
