"""Sanity checks of extracted nets, for what OpenSTA accepts without a word:
broken or floating nodes, non-positive R or C, wrong units, totals that do
not add up, names that point nowhere, and, against a case's extraction,
every net, pin, cell, R and C. Each problem names the file and line (when
the net was read from SPEF), the net, the element and the value.

What a SPEF alone shows (the file's own consistency) is in file_problems and
net_problems; what only the extraction shows (a net or load dropped whole,
values scaled consistently, extra nets) is in line_problems."""
from __future__ import annotations

import re
from collections import defaultdict
from dataclasses import dataclass

from .. import ObrinError


class NetCheckError(ObrinError):
    pass


# An sg13g2 input pin is 1.5-10 fF (OBRIN's Liberty: buf_2 A 2.4 fF, inv_1
# A 2.7 fF); three decades around that hold any pin of the kit and no pin
# read with the wrong *C_UNIT, which is off by 1000.
PIN_C_RANGE = (0.1e-15, 100e-15)
# kinds of per-net differences from the extraction listed one by one before
# the rest are counted (a wrong unit differs at every element)
SHOW = 3


@dataclass(frozen=True)
class Problem:
    where: str      # "FILE:LINE", or "" for a net that was not read from a file
    text: str

    def __str__(self) -> str:
        return f"{self.where}: {self.text}" if self.where else self.text

    @property
    def line(self) -> int:
        m = re.search(r":(\d+)$", self.where)
        return int(m.group(1)) if m else 0


def _at(net, line=None) -> str:
    return net.at(line) if hasattr(net, "at") else ""


def _conn_at(net, node) -> str:
    return _at(net, getattr(net, "conn_lines", {}).get(node))


def _cap_at(net, node) -> str:
    return _at(net, getattr(net, "cap_lines", {}).get(node))


def _res_at(net, i: int) -> str:
    lines = getattr(net, "res_lines", [])
    return _at(net, lines[i] if i < len(lines) else None)


def _section_at(net, section: str) -> str:
    return _at(net, getattr(net, "sections", {}).get(section))


def _node_at(net, node) -> str:
    """The first line that names a node: *CONN, *CAP or the first resistor."""
    for where in (getattr(net, "conn_lines", {}).get(node), getattr(net, "cap_lines", {}).get(node)):
        if where:
            return _at(net, where)
    for i, r in enumerate(net.res):
        if node in (r.n1, r.n2):
            return _res_at(net, i)
    return _at(net)


def _ff(c: float) -> str:
    return f"{c * 1e15:.6g} fF"


def _raise(problems) -> None:
    if problems:
        raise NetCheckError("\n".join(str(p) for p in problems))


# ------------------------------------------------------------- one net alone

def positive_problems(net) -> list:
    out = []
    for i, r in enumerate(net.res):
        if not r.ohms > 0:
            out.append(Problem(_res_at(net, i), f"net {net.name}: resistor {r.name} {r.n1}-{r.n2} = "
                                                f"{r.ohms:g} ohm, not > 0"))
    for node, c in net.caps.items():
        if not c > 0:
            out.append(Problem(_cap_at(net, node), f"net {net.name}: capacitance at {node} = {_ff(c)}, "
                                                   f"not > 0"))
    for pin, c in net.loads.items():
        if c < 0:
            out.append(Problem(_conn_at(net, pin), f"net {net.name}: pin {pin} *L = {_ff(c)}, not >= 0"))
    return out


def _adjacency(net) -> dict:
    adj = defaultdict(list)
    for i, r in enumerate(net.res):
        adj[r.n1].append(i)
        adj[r.n2].append(i)
    return adj


def _reached(net, adj) -> set:
    seen, todo = {net.driver}, [net.driver]
    while todo:
        for i in adj[todo.pop()]:
            r = net.res[i]
            for m in (r.n1, r.n2):
                if m not in seen:
                    seen.add(m)
                    todo.append(m)
    return seen


def _isolated(net, adj) -> list:
    return [n for n in net.caps if n not in adj and n != net.driver and n not in net.loads]


def reach_problems(net) -> list:
    """Every load pin and node reached from the driver through resistors: a
    broken ladder or an empty *RES loses the whole net's RC in OpenSTA."""
    if net.loads and not net.res:
        return [Problem(_section_at(net, "RES"), f"net {net.name}: *RES is empty: no resistive path "
                                                 f"from driver {net.driver} to its load pins "
                                                 f"{', '.join(net.loads)}")]
    adj = _adjacency(net)
    seen = _reached(net, adj)
    out = [Problem(_conn_at(net, pin), f"net {net.name}: load pin {pin} is not reached from driver "
                                       f"{net.driver}") for pin in net.loads if pin not in seen]
    isolated = _isolated(net, adj)
    floating = [n for n in net.nodes() if n not in seen and n not in net.loads and n not in isolated]
    if floating:
        out.append(Problem(_node_at(net, floating[0]),
                           f"net {net.name}: node{'s' if len(floating) > 1 else ''} {', '.join(floating)} "
                           f"{'are' if len(floating) > 1 else 'is'} floating (no resistive path to "
                           f"driver {net.driver})"))
    return out


def isolated_problems(net) -> list:
    """A C on a node no resistor touches (OpenSTA drops it)."""
    return [Problem(_cap_at(net, node), f"net {net.name}: node {node} is isolated: its C "
                                        f"{_ff(net.caps[node])} touches no resistor")
            for node in _isolated(net, _adjacency(net))]


def dangling_problems(net, joins: set) -> list:
    """An internal node that ends a resistor with no C, pin or join (the cut
    ladder ends the file declares): a stray resistor or a mistyped node."""
    internal = re.compile(rf"^{re.escape(net.name)}:\d+$")
    out = []
    for node, rs in _adjacency(net).items():
        if (len(rs) == 1 and internal.match(node) and node not in net.caps and node not in joins
                and node not in net.loads and node != net.driver):
            r = net.res[rs[0]]
            out.append(Problem(_res_at(net, rs[0]),
                               f"net {net.name}: node {node} ends resistor {r.name} ({r.ohms:.6g} ohm) "
                               f"with no C, no pin and no join: a stray resistor or a mistyped node name"))
    return out


def connectivity_problems(net, joins=None) -> list:
    return (reach_problems(net) + isolated_problems(net)
            + (dangling_problems(net, joins) if joins is not None else []))


def name_problems(net, ports: dict) -> list:
    """Every node of *CAP and *RES is a pin of the net's *CONN, a port, or
    an internal node net:N of this net; a port in *CONN is in *PORTS."""
    conn = {net.driver, *net.loads}
    internal = re.compile(rf"^{re.escape(net.name)}:\d+$")
    out, named = [], set()
    for node in getattr(net, "port_pins", ()):
        if ports and node not in ports:
            out.append(Problem(_conn_at(net, node), f"net {net.name}: *P {node} is not in *PORTS"))
    for node in net.nodes():
        if node in conn or node in ports or internal.match(node) or node in named:
            continue
        named.add(node)
        out.append(Problem(_node_at(net, node), f"net {net.name}: {node} is not a pin of its *CONN, a port "
                                                    f"or an internal node {net.name}:N"))
    return out


def total_problems(net, rel: float) -> list:
    """*D_NET's total C is the sum of the net's *CAP and *L (OBRIN writes it
    so): a total scaled alone, or a C entry lost, shows here."""
    total = getattr(net, "declared_total", None)
    if total is None:
        return []
    parts = net.total_cap()
    if abs(total - parts) <= rel * abs(parts) and total > 0:
        return []
    ratio = f"ratio {total / parts:.6g}" if parts else "its parts are 0"
    return [Problem(_at(net), f"net {net.name}: *D_NET total C {_ff(total)}, but its *CAP and *L sum to "
                              f"{_ff(parts)} ({ratio})")]


def net_problems(net, ports=None, joins=None, rel: float = 1e-4) -> list:
    out = positive_problems(net) + connectivity_problems(net, joins)
    if ports is not None:
        out += name_problems(net, ports)
    return out + total_problems(net, rel)


# ---------------------------------------------------------- the file alone

def port_problems(spef) -> list:
    """Every *PORTS port is a node of exactly one net: a file cut at a net
    boundary, or a dropped output net, leaves a port in none."""
    where = defaultdict(list)
    for net in spef.values():
        for node in net.nodes():
            if node in spef.ports:
                where[node].append(net.name)
    out = []
    for port, line in spef.port_lines.items():
        nets = where.get(port, [])
        if not nets:
            out.append(Problem(spef.at(line), f"port {port} is in no *D_NET: the file is cut short or "
                                              f"the port's net is missing"))
        elif len(nets) > 1:
            out.append(Problem(spef.at(line), f"port {port} is in nets {', '.join(nets)}"))
    return out


def _unit_text(spef, key: str) -> str:
    line, values = spef.header.get(f"*{key}_UNIT", (0, []))
    return f"*{key}_UNIT {' '.join(values)}"


def pin_cap_problems(spef, lo: float = PIN_C_RANGE[0], hi: float = PIN_C_RANGE[1]) -> list:
    """*L pin capacitances read with the file's *C_UNIT lie in PIN_C_RANGE;
    a fF file under a PF header (OpenSTA: every delay x1000) leaves it."""
    pins = [(net, p, c) for net in spef.values() for p, c in net.loads.items()
            if p in getattr(net, "conn_lines", {}) and c > 0]
    bad = [(net, p, c) for net, p, c in pins if not lo <= c <= hi]
    if not bad:
        return []
    net, p, c = bad[0]
    hint = ""
    if all(lo <= x * 1e-3 <= hi for _, _, x in bad):
        hint = ": fF numbers under a PF unit?"
    elif all(lo <= x * 1e3 <= hi for _, _, x in bad):
        hint = ": pF numbers under an FF unit?"
    line = spef.units.get("C", (0, net.line))[1]
    return [Problem(spef.at(line), f"{_unit_text(spef, 'C')}: {len(bad)} of {len(pins)} *L pin "
                                   f"capacitances lie outside {_ff(lo)}-{_ff(hi)}, e.g. {p} in net "
                                   f"{net.name} (line {net.conn_lines[p]}) = {_ff(c)}{hint}")]


def rppd_unit_problems(spef, rel: float) -> list:
    """OBRIN's header note gives the rppd R in ohm: some resistor of the
    file has that value under *R_UNIT, or the unit is wrong (or the note)."""
    if spef.rppd is None:
        return []
    r_note, _, note_line = spef.rppd
    res = [(net, i, r) for net in spef.values() for i, r in enumerate(net.res)]
    line = spef.units.get("R", (0, note_line))[1]
    if any(abs(r.ohms - r_note) <= rel * r_note for _, _, r in res):
        return _rppd_unit_by_net(spef, res, r_note, note_line, rel)
    for k, guess in ((1e3, "ohm numbers under a KOHM unit?"), (1e-3, "kohm numbers under an OHM unit?")):
        hits = [(net, i, r) for net, i, r in res if abs(r.ohms - k * r_note) <= rel * k * r_note]
        if hits:
            net, i, r = hits[0]
            return [Problem(spef.at(line), f"{_unit_text(spef, 'R')}: no resistor has the rppd's "
                                           f"{r_note:.6g} ohm (header note, line {note_line}); {len(hits)} "
                                           f"have {k:g}x it, e.g. net {net.name} {r.name} "
                                           f"(line {net.res_lines[i]}) = {r.ohms:.6g} ohm: {guess}")]
    return [Problem(spef.at(line), f"{_unit_text(spef, 'R')}: no resistor has the rppd's {r_note:.6g} ohm "
                                   f"that the header note at line {note_line} gives")]


def _rppd_unit_by_net(spef, res, r_note: float, note_line: int, rel: float) -> list:
    """The file's unit holds for most rppd: a net whose rppd stand at 1000x
    or 1/1000 of the note was written (or edited) in another unit. A wire
    segment within rel (1e-4) of those values is not expected."""
    out = []
    for net in spef.values():
        for k in (1e3, 1e-3):
            hits = [(i, r) for n, i, r in res if n is net and abs(r.ohms - k * r_note) <= rel * k * r_note]
            if hits:
                i, r = hits[0]
                out.append(Problem(spef.at(net.res_lines[i]), f"net {net.name}: {len(hits)} resistors at "
                                   f"{k:g}x the rppd's {r_note:.6g} ohm (header note, line {note_line}), "
                                   f"e.g. {r.name} = {r.ohms:.6g} ohm, while other resistors of the file "
                                   f"have it: this net's R numbers in another unit?"))
    return out


def cell_problems(spef) -> list:
    """One instance, one cell: a *D that differs between an instance's pins."""
    first, out = {}, []
    for net in spef.values():
        for pin, cell in net.pin_cells.items():
            inst = pin.split(":")[0] if pin not in spef.ports else pin
            line = net.conn_lines.get(pin, net.line)
            if inst not in first:
                first[inst] = (cell, line)
            elif first[inst][0] != cell:
                out.append(Problem(spef.at(line), f"net {net.name}: instance {inst} is *D {cell} at pin "
                                                  f"{pin}, but *D {first[inst][0]} at line {first[inst][1]}"))
    return out


def join_problems(spef) -> list:
    """A `// join a b` note names a node of the file on each side."""
    nodes = {n for net in spef.values() for n in net.nodes()}
    return [Problem(spef.at(line), f"join note names {n}, a node of no net")
            for a, b, line in spef.joins for n in (a, b) if n not in nodes]


def file_problems(spef, rel: float) -> list:
    return (port_problems(spef) + pin_cap_problems(spef) + rppd_unit_problems(spef, rel)
            + cell_problems(spef) + join_problems(spef))


# --------------------------------------------- against the case's extraction

def _limited(kind_problems: dict, net) -> list:
    out = []
    for kind, probs in kind_problems.items():
        out += probs[:SHOW]
        if len(probs) > SHOW:
            out.append(Problem(probs[SHOW].where, f"net {net.name}: and {len(probs) - SHOW} more {kind}"))
    return out


def against_problems(net, ref, rel: float, cells=None) -> list:
    """Every R, C, pin, pin C, driver and *D cell of a net read back equals
    the extraction from geometry within `rel`: catches unit mistakes (kOhm
    read as Ohm is 1000x), dropped or stray elements and wrong cells.
    Resistors are matched by the nodes they join, not by their order."""
    def off(a, b):
        return abs(a - b) > rel * abs(b)

    kinds = defaultdict(list)
    if net.driver != ref.driver:
        kinds["drivers"].append(Problem(_conn_at(net, net.driver), f"net {net.name}: driver {net.driver}, "
                                                                   f"extraction {ref.driver}"))
    want = defaultdict(list)
    for q in ref.res:
        want[frozenset((q.n1, q.n2))].append(q)
    for i, r in enumerate(net.res):
        pair = frozenset((r.n1, r.n2))
        if not want.get(pair):
            kinds["resistors not in the extraction"].append(Problem(
                _res_at(net, i), f"net {net.name}: resistor {r.name} {r.n1}-{r.n2} = {r.ohms:.6g} ohm "
                                 f"is not in the extraction"))
            continue
        q = want[pair].pop(0)
        if off(r.ohms, q.ohms):
            kinds["resistor values off"].append(Problem(
                _res_at(net, i), f"net {net.name}: resistor {r.name} {r.n1}-{r.n2} = {r.ohms:.6g} ohm, "
                                 f"extraction {q.ohms:.6g} ohm (ratio {r.ohms / q.ohms:.4g})"))
    for q in (q for qs in want.values() for q in qs):
        kinds["resistors missing"].append(Problem(
            _section_at(net, "RES"), f"net {net.name}: the extraction's resistor {q.n1}-{q.n2} "
                                     f"({q.ohms:.6g} ohm) is missing"))
    for node in [*ref.caps, *(n for n in net.caps if n not in ref.caps)]:
        got, c = net.caps.get(node, 0.0), ref.caps.get(node, 0.0)
        if off(got, c):
            ratio = f"ratio {got / c:.4g}" if c else "not in the extraction"
            kinds["C values off"].append(Problem(
                _cap_at(net, node) if node in net.caps else _section_at(net, "CAP"),
                f"net {net.name}: C at {node} = {_ff(got)}, extraction {_ff(c)} ({ratio})"))
    for pin in [*ref.loads, *(n for n in net.loads if n not in ref.loads)]:
        got, c = net.loads.get(pin), ref.loads.get(pin)
        if got is None:
            kinds["load pins missing"].append(Problem(
                _section_at(net, "CONN"), f"net {net.name}: load pin {pin} of the extraction is not in "
                                          f"*CONN (a dropped load)"))
        elif c is None:
            kinds["load pins not in the extraction"].append(Problem(
                _conn_at(net, pin), f"net {net.name}: load pin {pin} is not in the extraction"))
        elif off(got, c):
            ratio = f"ratio {got / c:.4g}" if c else "extraction 0"
            kinds["pin C values off"].append(Problem(
                _conn_at(net, pin), f"net {net.name}: pin {pin} *L = {_ff(got)}, extraction {_ff(c)} "
                                    f"({ratio})"))
    for pin, cell in net.pin_cells.items():
        inst = pin.split(":")[0]
        want_cell = cells[inst].cell if cells and inst in cells else ref.pin_cells.get(pin)
        if want_cell is not None and cell != want_cell:
            kinds["cells off"].append(Problem(
                _conn_at(net, pin), f"net {net.name}: {pin} *D {cell}, but the case's instance {inst} "
                                    f"is {want_cell}"))
    return _limited(kinds, net)


def net_set_problems(nets, line) -> list:
    """The design is the case's, every net of the case is present, no other."""
    path = getattr(nets, "path", "")
    top = f"{path}:{getattr(nets, 'design_line', 1)}" if path else ""
    case = line.case.name
    out = []
    design = getattr(nets, "design", None)
    if design is not None and design != case:
        out.append(Problem(top, f"*DESIGN \"{design}\", but the case is {case}"))
    for name in line.nets:
        if name not in nets:
            out.append(Problem(top, f"SPEF lacks *D_NET for {name}, a net of case {case}'s extraction "
                                    f"(OpenSTA would see its pin C only)"))
    extra = [n for n in nets if n not in line.nets]
    if len(extra) > SHOW:
        first = nets[extra[0]]
        out.append(Problem(_at(first), f"{len(extra)} nets are not in case {case}'s extraction: "
                                       f"{', '.join(extra[:SHOW])}, ... {extra[-1]}"))
    else:
        out += [Problem(_at(nets[n]), f"net {n} is not in case {case}'s extraction") for n in extra]
    return out


def line_problems(nets, line, rel: float) -> list:
    """The nets against a LineNetwork: the set of nets, then each net
    against its extraction."""
    out = net_set_problems(nets, line)
    for name, net in nets.items():
        if name in line.nets:
            out += against_problems(net, line.nets[name], rel, line.cells)
    return out


# ------------------------------------------------------------------ entries

def spef_problems(nets: dict, line=None, rel: float = 1e-4) -> list:
    """Every problem of nets read from SPEF (a SpefFile: file and line named),
    in file order; with `line`, also against its extraction."""
    ports = getattr(nets, "ports", None)
    # OBRIN's cut ladder ends are declared by `// join` notes; a file with
    # none (spef_text without notes) cannot tell a cut end from a stray one
    joins = {n for a, b, _ in getattr(nets, "joins", ()) for n in (a, b)} or None
    out = file_problems(nets, rel) if hasattr(nets, "header") else []
    for net in nets.values():
        out += net_problems(net, ports, joins, rel)
    if line is not None:
        out += line_problems(nets, line, rel)
    return sorted(out, key=lambda p: p.line)


def check_spef(nets: dict, line=None, rel: float = 1e-4) -> None:
    """All checks on nets read from SPEF; with `line`, also against its
    extraction. NetCheckError lists every problem, one a line."""
    _raise(spef_problems(nets, line, rel))


def check_connectivity(net) -> None:
    _raise(connectivity_problems(net))


def check_positive(net) -> None:
    _raise(positive_problems(net))


def check_total(net, rel: float = 1e-4) -> None:
    _raise(total_problems(net, rel))


def check_against(net, ref, rel: float) -> None:
    _raise(against_problems(net, ref, rel))


def check_net(net, ref=None, rel: float = 1e-4) -> None:
    _raise(net_problems(net, rel=rel) + (against_problems(net, ref, rel) if ref is not None else []))
