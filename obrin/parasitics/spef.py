"""SPEF (IEEE 1481) for the line's nets: written whole, read back strictly.

Units are declared in the header and every value is written in them. Pin
capacitances go in *CONN as *L so that a reader can check the net's total.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from .. import ObrinError
from ..files import NotText, decode_text, write_whole  # noqa: F401  (write_whole re-exported: callers write SPEF whole)
from ..rcnet.network import RCNet, Resistor

R_UNITS = {"OHM": 1.0, "KOHM": 1e3}
C_UNITS = {"FF": 1e-15, "PF": 1e-12}
T_UNITS = {"PS": 1e-12, "NS": 1e-9}


class SpefError(ObrinError):
    pass


def _fmt(x: float) -> str:
    return f"{x:.6g}"


def spef_text(design: str, nets, ports: dict, header_notes=(), r_unit="OHM", c_unit="FF") -> str:
    rs = R_UNITS[r_unit]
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
             *[f"rppd w={v.w_um:g}u l={v.l_um:g}u: {v.r_ohm:.6g} ohm, body C {v.c_body * 1e15:.4g} fF in "
               f"two end halves (ngspice, {line.case.corner.name})" for _, v in sorted(line.rppd_values.items())],
             *([f"ladder positions in a tap gap (w/l um): "
                f"{', '.join(f'{w:g}/{l:g}' for w, l in line.case.rppd_sizes)}"] if len(line.rppd_values) > 1 else []),
             "ladder split per tap driver; cut rppd ends joined back for the line prediction:"]
    notes += [f"  join {a} {b}" for a, b in line.joins]
    text = spef_text(line.case.name, line.nets.values(), line.ports, notes, **kw)
    return write_whole(path, text)


# IEEE 1481's header, every keyword required once, before *PORTS and the nets
HEADER = ("*SPEF", "*DESIGN", "*DATE", "*VENDOR", "*PROGRAM", "*VERSION", "*DESIGN_FLOW", "*DIVIDER",
          "*DELIMITER", "*BUS_DELIMITER", "*T_UNIT", "*C_UNIT", "*R_UNIT", "*L_UNIT")
# what OBRIN writes and its node names assume (inst:pin, net:N): another
# divider or delimiter renames every node, which OpenSTA takes silently
NAMING = {"*DIVIDER": ("/",), "*DELIMITER": (":",), "*BUS_DELIMITER": ("[", "]")}
NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?\Z", re.ASCII)
RPPD_NOTE = re.compile(r"^//\s*rppd w=(\S+)u l=(\S+)u: (\S+) ohm, body C (\S+) fF")
JOIN_NOTE = re.compile(r"^//\s+join\s+(\S+)\s+(\S+)\s*$")
PIN_NAME = re.compile(r"^[^:\s]+:[^:\s]+$")


@dataclass
class SpefNet(RCNet):
    """A net as read from a SPEF file: the RCNet plus where each part stands."""
    path: str = ""
    line: int = 0                                     # its *D_NET line
    declared_total: float = 0.0                       # *D_NET's total C (F)
    conn_lines: dict = field(default_factory=dict)    # *CONN node -> line
    port_pins: set = field(default_factory=set)       # *CONN nodes given as *P
    cap_lines: dict = field(default_factory=dict)     # *CAP node -> line of its first entry
    res_lines: list = field(default_factory=list)     # line of each resistor, in order
    sections: dict = field(default_factory=dict)      # "CONN" | "CAP" | "RES" | "END" -> line

    def at(self, line: int | None = None) -> str:
        return f"{self.path}:{line or self.line}"


class SpefFile(dict):
    """{net name: SpefNet} with what the file says around its nets."""

    def __init__(self, path):
        super().__init__()
        self.path = str(path)
        self.header = {}         # keyword -> (line, [values])
        self.ports = {}          # port -> direction (I, O, B)
        self.port_lines = {}     # port -> line
        self.units = {}          # "R" | "C" | "T" -> (SI scale, line)
        self.joins = []          # (node, node, line) from `// join a b` notes
        self.rppd = None         # (r_ohm, c_body F, line) from the rppd note
        self.last_line = 1

    def at(self, line: int) -> str:
        return f"{self.path}:{line}"

    @property
    def design(self) -> str:
        return self.header.get("*DESIGN", (1, [""]))[1][0].strip('"')

    @property
    def design_line(self) -> int:
        return self.header.get("*DESIGN", (1,))[0]


def spef_lines(path) -> list:
    """The file as text lines; a file that is not text (unreadable, gzip,
    binary, not UTF-8) is an error naming its line."""
    try:
        data = Path(path).read_bytes()
    except OSError as e:
        raise SpefError(f"{path}:1: cannot read the file ({e.strerror or e})") from None
    try:
        text = decode_text(data, "SPEF")
    except NotText as e:
        raise SpefError(f"{path}:{e.line}: {e.why}") from None
    return [ln.rstrip("\r") for ln in text.split("\n")]


def read_spef(path: Path) -> SpefFile:
    """SPEF -> SpefFile {net name: SpefNet} in SI units. Strict: the header
    OBRIN writes (IEEE 1481's, naming as OBRIN's), *PORTS, then *D_NETs with
    *CONN, *CAP, *RES and *END; every malformed line is an error naming file,
    line and text. What the nets mean is checked in checks.py."""
    path = Path(path)
    lines = spef_lines(path)
    out = SpefFile(path)
    scale = {"R": None, "C": None, "T": None}
    net, section = None, None

    def fail(no, why):
        return SpefError(f"{path}:{no}: {why}: '{lines[no - 1].strip()}'")

    def number(no, tok):
        # the format's numbers (ASCII digits, an optional exponent): float()
        # also takes 2_0 and full-width digits, which OpenSTA stops on (Error 1670)
        try:
            value = float(tok)
        except ValueError:
            raise fail(no, f"'{tok}' is not a number") from None
        if math.isfinite(value) and not NUMBER.match(tok):
            raise fail(no, f"'{tok}' is not a number as SPEF writes one (ASCII digits, an optional exponent)")
        if not math.isfinite(value):
            raise fail(no, f"'{tok}' is not a finite number")
        return value

    def header_done(no, key):
        missing = [k for k in HEADER if k not in out.header]
        if missing:
            raise fail(no, f"{key} before the header's {', '.join(missing)}")

    def conn(no, tok):
        key = tok[0]
        if key not in ("*P", "*I") or len(tok) < 3 or tok[2] not in ("I", "O", "B"):
            raise fail(no, "connection must be '*P|*I name I|O|B ...'")
        node, direction = tok[1], tok[2]
        if key == "*I" and not PIN_NAME.match(node):
            raise fail(no, f"*I pin '{node}' is not instance:pin (*DELIMITER ':')")
        if node in net.conn_lines:
            raise fail(no, f"net {net.name}: {node} given twice in *CONN (line {net.conn_lines[node]})")
        opts, rest = {}, tok[3:]
        while rest:
            arity = {"*L": 1, "*D": 1, "*C": 2, "*S": 2}.get(rest[0])
            if arity is None or len(rest) <= arity:
                raise fail(no, f"'{rest[0]}' is not a connection attribute *L value, *D cell, *C x y "
                               f"or *S r1 r2")
            opts[rest[0]] = rest[1:1 + arity]
            rest = rest[1 + arity:]
        if direction == "O" or (key == "*P" and direction == "I"):
            if net.driver:
                raise fail(no, f"net {net.name} has a second driver {node} (first {net.driver})")
            net.driver = node
        else:
            net.loads[node] = number(no, opts["*L"][0]) * scale["C"] if "*L" in opts else 0.0
        if "*D" in opts:
            net.pin_cells[node] = opts["*D"][0]
        net.conn_lines[node] = no
        if key == "*P":
            net.port_pins.add(node)

    for no, raw in enumerate(lines, 1):
        if "//" in raw:
            note = raw[raw.index("//"):]
            if (m := JOIN_NOTE.match(note)):
                out.joins.append((m.group(1), m.group(2), no))
            elif (m := RPPD_NOTE.match(note)):
                try:
                    out.rppd = (float(m.group(3)), float(m.group(4)) * 1e-15, no)
                except ValueError:
                    raise fail(no, "rppd note's values are not numbers") from None
        line = raw.split("//", 1)[0].strip()
        if not line:
            continue
        out.last_line = no
        tok = line.split()
        key = tok[0]
        if not out.header and key != "*SPEF":
            raise fail(no, "not a SPEF file: it must begin with *SPEF")
        if net is None and key in HEADER:
            if section is not None:
                raise fail(no, f"header keyword {key} after *PORTS")
            if key in out.header:
                raise fail(no, f"{key} given twice (first at line {out.header[key][0]})")
            out.header[key] = (no, tok[1:])
            if key in NAMING and tuple(tok[1:]) != NAMING[key]:
                raise fail(no, f"{key} must be '{' '.join(NAMING[key])}' (OBRIN's node names are "
                               f"instance:pin and net:N; another {key[1:].lower()} renames every node)")
            if key in ("*R_UNIT", "*C_UNIT", "*T_UNIT"):
                table = {"*R_UNIT": R_UNITS, "*C_UNIT": C_UNITS, "*T_UNIT": T_UNITS}[key]
                if len(tok) != 3 or tok[2].upper() not in table:
                    raise fail(no, f"unit not one of {', '.join(table)}")
                value = number(no, tok[1])
                if not value > 0:
                    raise fail(no, f"unit multiplier {tok[1]} is not > 0")
                scale[key[1]] = value * table[tok[2].upper()]
                out.units[key[1]] = (scale[key[1]], no)
            continue
        if key in HEADER:
            raise fail(no, f"header keyword {key} inside net {net.name}")
        if key == "*PORTS":
            header_done(no, key)
            if section is not None or out:
                raise fail(no, "*PORTS after the first *D_NET or given twice")
            section = "ports"
        elif key == "*D_NET":
            header_done(no, key)
            if net is not None:
                raise fail(no, f"*D_NET inside net {net.name} (its *END is missing)")
            if len(tok) != 3:
                raise fail(no, "*D_NET needs a name and a total capacitance")
            if tok[1] in out:
                raise fail(no, f"net {tok[1]} given twice (first at line {out[tok[1]].line})")
            net = SpefNet(name=tok[1], driver="", path=str(path), line=no)
            net.declared_total = number(no, tok[2]) * scale["C"]
            out[tok[1]] = net
            section = None
        elif key in ("*CONN", "*CAP", "*RES", "*END"):
            if net is None:
                raise fail(no, f"{key} outside a *D_NET")
            order = ("*CONN", "*CAP", "*RES", "*END")
            if len(tok) != 1 or key[1:] in net.sections or any(
                    k[1:] in net.sections for k in order[order.index(key) + 1:]):
                raise fail(no, f"net {net.name}: {key} out of order or given twice "
                               f"(*CONN, *CAP, *RES, *END once each)")
            net.sections[key[1:]] = no
            section = key[1:].lower()
            if key == "*END":
                if not net.driver:
                    raise fail(no, f"net {net.name} has no driver in *CONN")
                net, section = None, None
        elif key.startswith("*") and section != "conn":
            raise fail(no, f"'{key}' is not a keyword OBRIN's reader takes"
                           + (f" inside net {net.name}" if net is not None else ""))
        elif section == "ports":
            if len(tok) < 2 or tok[1] not in ("I", "O", "B"):
                raise fail(no, "port needs a direction I, O or B")
            if tok[0] in out.ports:
                raise fail(no, f"port {tok[0]} given twice (first at line {out.port_lines[tok[0]]})")
            out.ports[tok[0]] = tok[1]
            out.port_lines[tok[0]] = no
        elif section == "conn":
            conn(no, tok)
        elif section == "cap":
            if len(tok) == 3:
                net.add_cap(tok[1], number(no, tok[2]) * scale["C"])
                net.cap_lines.setdefault(tok[1], no)
            elif len(tok) == 4:
                raise fail(no, "coupling capacitance is not supported by OBRIN's checks")
            else:
                raise fail(no, "*CAP entry must be 'index node value'")
        elif section == "res":
            if len(tok) != 4:
                raise fail(no, "*RES entry must be 'index node node value'")
            net.res.append(Resistor(f"R{tok[0]}", tok[1], tok[2], number(no, tok[3]) * scale["R"]))
            net.res_lines.append(no)
        else:
            raise fail(no, "line outside any SPEF section")
    if not out.header:
        raise SpefError(f"{path}:1: empty: not a SPEF file")
    if net is not None:
        raise fail(out.last_line, f"file ends inside *D_NET {net.name} (no *END)")
    if not out:
        raise SpefError(f"{path}:{out.last_line}: no *D_NET in the file")
    return out


def joins_from_header(path: Path) -> list:
    return [(a, b) for a, b, _ in read_spef(path).joins]
