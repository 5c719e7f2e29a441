"""SPICE netlists of OBRIN's networks: cells as the kit's subckts, rppd as the
kit's device, wires as extracted R and C."""
from __future__ import annotations

import re

from .. import ObrinError

# Pin order of the kit's stdcell subckts (sg13g2_stdcell.spice), power last.
CELL_PINS = {
    "sg13g2_inv_1": ("Y", "A"), "sg13g2_inv_4": ("Y", "A"),
    "sg13g2_buf_2": ("X", "A"), "sg13g2_buf_8": ("X", "A"), "sg13g2_dlygate4sd3_1": ("X", "A"),
    "sg13g2_nand2_2": ("Y", "A", "B"), "sg13g2_nor2_1": ("Y", "A", "B"),
    "sg13g2_a21oi_1": ("Y", "A1", "A2", "B1"), "sg13g2_mux2_1": ("X", "A0", "A1", "S"),
}


def spice_node(node: str) -> str:
    """SPEF names (inst:pin, net:N) as ngspice node names."""
    return node.replace(":", "__").lower()


def cell_line(inst: str, cell: str, pins: dict, subckt: str | None = None) -> str:
    try:
        order = CELL_PINS[cell]
    except KeyError:
        raise ObrinError(f"cell {cell} has no known pin order for the kit's spice view") from None
    nodes = " ".join(spice_node(pins[p]) if p in pins else "0" for p in order)
    return f"X{inst} {nodes} vdd 0 {subckt or cell}"


def kit_subckt(kit, cell: str) -> str:
    text = kit.stdcell_spice.read_text()
    m = re.search(rf"^\.subckt\s+{cell}\s.*?^\.ends", text, re.S | re.M | re.I)
    if not m:
        raise ObrinError(f"{kit.stdcell_spice}: no subckt {cell}")
    return m.group(0)


def line_body(line, cell_subckt: dict | None = None, rppd_subckt: dict | None = None) -> str:
    """All instances and parasitics of a LineNetwork; the split's cut ends are
    joined, each ladder resistor is the kit's rppd with its own body C.
    cell_subckt: instance -> the subcircuit it is instead of its cell;
    rppd_subckt: (net, resistor) -> (subcircuit, extra instance parameters)
    instead of the kit's rppd (a Monte Carlo sample's draws)."""
    cell_subckt = cell_subckt or {}
    rppd_subckt = rppd_subckt or {}
    join = {a: b for a, b in line.joins}
    node = lambda n: spice_node(join.get(n, n))
    rppd = {(net, r): (a, b) for net, r, a, b in line.rppd_devices}
    body_c = {}
    for net, n, c in line.rppd_caps:
        body_c[(net, n)] = body_c.get((net, n), 0.0) + c
    out = []
    for inst in line.cells.values():
        pins = {p: join.get(n, n) for p, n in inst.pins.items()}
        out.append(cell_line(inst.name, inst.cell, pins, cell_subckt.get(inst.name)))
    for net in line.nets.values():
        out.append(f"* net {net.name}")
        for r in net.res:
            if (net.name, r.name) in rppd:
                name, extra = rppd_subckt.get((net.name, r.name), ("rppd", ""))
                rp = line.rppd_at[(net.name, r.name)]
                out.append(f"XR_{net.name}_{r.name} {node(r.n1)} {node(r.n2)} 0 {name} "
                           f"w={rp.w_um:g}u l={rp.l_um:g}u{' ' + extra if extra else ''}")
            else:
                out.append(f"R_{net.name}_{r.name} {node(r.n1)} {node(r.n2)} {r.ohms:.6g}")
        for n, c in net.caps.items():
            c_wire = c - body_c.get((net.name, n), 0.0)
            if c_wire > 1e-21:
                out.append(f"C_{net.name}_{spice_node(n).replace('__', '_')} {node(n)} 0 {c_wire:.6g}")
    for port, c in line.port_loads.items():
        out.append(f"CL_{port} {spice_node(port)} 0 {c:.6g}")
    return "\n".join(out)
