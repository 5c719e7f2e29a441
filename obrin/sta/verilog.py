"""Structural Verilog of the line, as OpenSTA and Yosys read it.

One module named after the case; its ports are the LineNetwork's ports (`in`
and one `o_<node>` per distributional buffer). Every RC net of the network
becomes a wire of the same name, so SPEF `*D_NET` names, SDF pin paths and
the netlist agree without a name map. Pins connect by name (`.A(t1)`).
"""
from __future__ import annotations

import re
from pathlib import Path

from .. import ObrinError
from ..files import write_whole
from ..geometry.case import VERILOG_WORDS

# plain Verilog identifiers only: an escaped name would have to be spelt the
# same way in SPEF and SDF, and nothing in the line needs one
_IDENT = re.compile(r"[A-Za-z_][A-Za-z0-9_$]*\Z")


class NetlistError(ObrinError):
    pass


def _ident(name: str, what: str) -> str:
    if not _IDENT.match(name) or name in VERILOG_WORDS:
        raise NetlistError(f"{what} '{name}' is not a plain Verilog identifier")
    return name


def pin_nets(line) -> dict:
    """Every pin node on a net (driver or load) -> its net name.

    A pin on two nets, or a cell pin on none, is an error: both would make
    the netlist and the SPEF disagree.
    """
    where = {}
    for name, net in line.nets.items():
        for node in [net.driver, *net.loads]:
            if node in where and where[node] != name:
                raise NetlistError(f"pin '{node}' is on nets '{where[node]}' and '{name}'")
            where[node] = name
        # an output port sits on its net as an internal node, not as a load
        for node in net.nodes():
            if node in line.ports and line.ports[node] == "output":
                where.setdefault(node, name)
    for inst in line.cells.values():
        for pin, node in inst.pins.items():
            if node not in where:
                raise NetlistError(f"pin {inst.name}/{pin} (node '{node}') is on no net")
    for port in line.ports:
        if port not in where:
            raise NetlistError(f"port '{port}' is on no net")
        if where[port] != port:
            # a port's net must carry the port's name, or Verilog needs an assign
            raise NetlistError(f"port '{port}' is on net '{where[port]}'; nets at ports take the port's name")
    return where


def verilog_text(line, module: str | None = None) -> str:
    module = _ident(module or line.case.name, "module")
    where = pin_nets(line)
    ports = list(line.ports)
    for p in ports:
        _ident(p, "port")
    out = [f"// {module}: structural netlist written by obrin.sta.verilog",
           f"module {module} ({', '.join(ports)});"]
    for p, d in line.ports.items():
        if d not in ("input", "output"):
            raise NetlistError(f"port '{p}': direction '{d}' is neither input nor output")
        out.append(f"  {d} {p};")
    for name in line.nets:
        if name not in line.ports:
            out.append(f"  wire {_ident(name, 'net')};")
    out.append("")
    for inst in line.cells.values():
        conns = ", ".join(f".{_ident(pin, 'pin')}({where[node]})" for pin, node in inst.pins.items())
        out.append(f"  {_ident(inst.cell, 'cell')} {_ident(inst.name, 'instance')} ({conns});")
    out.append("endmodule")
    return "\n".join(out) + "\n"


def write_verilog(line, path, module: str | None = None) -> Path:
    """Write the line's netlist; returns the path. The module defaults to the case name."""
    path = Path(path)
    write_whole(path, verilog_text(line, module))
    return path
