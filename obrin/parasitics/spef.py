"""SPEF (IEEE 1481) for the line's nets: written whole, read back strictly.

Units are declared in the header and every value is written in them. Pin
capacitances go in *CONN as *L so that a reader can check the net's total.
"""
from __future__ import annotations

import math
import re
from pathlib import Path

from .. import ObrinError
from ..files import write_whole  # noqa: F401  (re-exported: callers write SPEF whole)
from ..rcnet.network import RCNet, Resistor

R_UNITS = {"OHM": 1.0, "KOHM": 1e3}
C_UNITS = {"FF": 1e-15, "PF": 1e-12}
T_UNITS = {"PS": 1e-12, "NS": 1e-9}


class SpefError(ObrinError):
    pass


def _fmt(x: float) -> str:
    return f"{x:.6g}"


def spef_text(design: str, nets, ports: dict, header_notes=(), r_unit="OHM", c_unit="FF",
              r_scale: float | None = None) -> str:
    """`r_scale` overrides the factor R values are divided by (planted faults only)."""
    rs = R_UNITS[r_unit] if r_scale is None else r_scale
    cs = C_UNITS[c_unit]
    out = ['*SPEF "IEEE 1481-1998"', f'*DESIGN "{design}"', '*DATE "OBRIN"',
           '*VENDOR "OBRIN"', '*PROGRAM "obrin"', '*VERSION "0.1.0"',
           '*DESIGN_FLOW "EXTERNAL_LOADS" "EXTERNAL_SLEWS"',
           '*DIVIDER /', '*DELIMITER :', '*BUS_DELIMITER [ ]',
           '*T_UNIT 1 PS', f'*C_UNIT 1 {c_unit}', f'*R_UNIT 1 {r_unit}', '*L_UNIT 1 HENRY', '']
    out += [f"// {n}" for n in header_notes]
    out += ["", "*PORTS"]
    out += [f"{p} {'I' if d == 'input' else 'O'}" for p, d in ports.items()]
    for net in nets:
        out += ["", f"*D_NET {net.name} {_fmt(net.total_cap() / cs)}", "*CONN"]
        for node in [net.driver, *net.loads]:
            if node in ports:
                out.append(f"*P {node} {'I' if ports[node] == 'input' else 'O'}")
            else:
                direction = "O" if node == net.driver else "I"
                load = f" *L {_fmt(net.loads[node] / cs)}" if node in net.loads else ""
                cell = net.pin_cells.get(node)
                out.append(f"*I {node} {direction}{load}" + (f" *D {cell}" if cell else ""))
        out.append("*CAP")
        for i, (node, c) in enumerate(net.caps.items(), 1):
            out.append(f"{i} {node} {_fmt(c / cs)}")
        out.append("*RES")
        for i, r in enumerate(net.res, 1):
            out.append(f"{i} {r.n1} {r.n2} {_fmt(r.ohms / rs)}")
        out.append("*END")
    return "\n".join(out) + "\n"


def write_spef(line, path: Path, **kw) -> Path:
    """Write the split nets of a LineNetwork; the file appears whole or not at all."""
    lay = line.layers
    notes = [f"wire R/C: {lay.source.name} (RPERSQ, CPERSQDIST, EDGECAPACITANCE; vias RESISTANCE per cut)",
             f"rppd w={line.rppd.w_um:g}u l={line.rppd.l_um:g}u: {line.rppd.r_ohm:.6g} ohm, "
             f"body C {line.rppd.c_body * 1e15:.4g} fF in two end halves (ngspice, {line.case.corner.name})",
             "ladder split per tap driver; cut rppd ends joined back for the line prediction:"]
    notes += [f"  join {a} {b}" for a, b in line.joins]
    text = spef_text(line.case.name, line.nets.values(), line.ports, notes, **kw)
    return write_whole(path, text)


def read_spef(path: Path) -> dict:
    """SPEF -> {net name: RCNet} in SI units, with each net's declared total C
    kept as `declared_total`. Every malformed line is an error naming file,
    line and text."""
    path = Path(path)
    lines = path.read_text().splitlines()
    scale = {"R": None, "C": None, "T": None}
    nets, ports = {}, {}
    net, section = None, None

    def fail(no, why):
        return SpefError(f"{path}:{no}: {why}: '{lines[no - 1].strip()}'")

    def number(no, tok):
        try:
            value = float(tok)
        except ValueError:
            raise fail(no, f"'{tok}' is not a number") from None
        if not math.isfinite(value):
            raise fail(no, f"'{tok}' is not a finite number")
        return value

    for no, raw in enumerate(lines, 1):
        line = raw.split("//", 1)[0].strip()
        if not line:
            continue
        tok = line.split()
        key = tok[0]
        if key in ("*R_UNIT", "*C_UNIT", "*T_UNIT"):
            if net is not None:
                raise fail(no, f"{key} inside net {net.name}")
            table = {"*R_UNIT": R_UNITS, "*C_UNIT": C_UNITS, "*T_UNIT": T_UNITS}[key]
            if len(tok) != 3 or tok[2].upper() not in table:
                raise fail(no, f"unit not one of {', '.join(table)}")
            scale[key[1]] = number(no, tok[1]) * table[tok[2].upper()]
        elif key == "*PORTS":
            if net is not None:
                raise fail(no, f"*PORTS inside net {net.name}")
            section = "ports"
        elif key == "*D_NET":
            if net is not None:
                raise fail(no, f"*D_NET inside net {net.name} (its *END is missing)")
            if None in scale.values():
                raise fail(no, "*D_NET before *T_UNIT, *C_UNIT and *R_UNIT")
            if len(tok) != 3:
                raise fail(no, "*D_NET needs a name and a total capacitance")
            if tok[1] in nets:
                raise fail(no, f"net {tok[1]} given twice")
            net = RCNet(name=tok[1], driver="")
            net.declared_total = number(no, tok[2]) * scale["C"]
            net.line = no
            nets[tok[1]] = net
            section = None
        elif key in ("*CONN", "*CAP", "*RES"):
            if net is None:
                raise fail(no, f"{key} outside a *D_NET")
            section = key[1:].lower()
        elif key == "*END":
            if net is None:
                raise fail(no, "*END without *D_NET")
            if not net.driver:
                raise fail(no, f"net {net.name} has no driver in *CONN")
            net, section = None, None
        elif key.startswith("*") and section not in ("conn",):
            if net is not None:
                raise fail(no, f"unexpected {key} inside net {net.name}")
            continue  # header keywords
        elif section == "ports":
            if len(tok) < 2 or tok[1] not in ("I", "O", "B"):
                raise fail(no, "port needs a direction I, O or B")
            ports[tok[0]] = tok[1]
        elif section == "conn":
            if key not in ("*P", "*I") or len(tok) < 3 or tok[2] not in ("I", "O", "B"):
                raise fail(no, "connection must be '*P|*I name I|O|B ...'")
            node, direction = tok[1], tok[2]
            rest = tok[3:]
            opts = dict(zip(rest[::2], rest[1::2]))
            if direction == "O" or (key == "*P" and direction == "I"):
                if net.driver:
                    raise fail(no, f"net {net.name} has a second driver {node} (first {net.driver})")
                net.driver = node
            else:
                net.loads[node] = number(no, opts["*L"]) * scale["C"] if "*L" in opts else 0.0
            if "*D" in opts:
                net.pin_cells[node] = opts["*D"]
        elif section == "cap":
            if len(tok) == 3:
                net.add_cap(tok[1], number(no, tok[2]) * scale["C"])
            elif len(tok) == 4:
                raise fail(no, "coupling capacitance is not supported by OBRIN's checks")
            else:
                raise fail(no, "*CAP entry must be 'index node value'")
        elif section == "res":
            if len(tok) != 4:
                raise fail(no, "*RES entry must be 'index node node value'")
            net.res.append(Resistor(f"R{tok[0]}", tok[1], tok[2], number(no, tok[3]) * scale["R"]))
        else:
            raise fail(no, "line outside any SPEF section")
    if net is not None:
        raise fail(len(lines), f"file ends inside *D_NET {net.name} (no *END)")
    if not nets:
        raise SpefError(f"{path}: no *D_NET in file")
    return nets


def joins_from_header(path: Path) -> list:
    return [tuple(m.groups()) for m in
            re.finditer(r"^//\s+join\s+(\S+)\s+(\S+)", Path(path).read_text(), re.M)]
