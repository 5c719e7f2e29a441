"""From the case's geometry to RC networks.

The physical line is one resistive network: every tap's buffer drives one end
of a ladder whose other end another buffer drives. An extractor hands STA one
net per driver, so the ladder is split: tap tK's net owns the whole segment
down to tK+1, and the last rppd's far end is cut off tK+1's tap point (a
dangling node, joined back for the line prediction). All interpolated
nodes of a segment then hang on the earlier tap, so every interconnect delay in
the SDF is positive. What the split costs is stated in the report.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from ..kit.layers import LayerData
from .network import RCNet, Resistor


@dataclass(frozen=True)
class CellInst:
    name: str
    cell: str
    pins: dict          # pin -> node (input pins on their net's pin node)
    outputs: tuple      # output pin names


@dataclass
class LineNetwork:
    case: object
    layers: LayerData
    rppd_values: dict                           # (w_um, l_um) -> RppdValues of each size the ladder uses
    nets: dict                                  # net name -> RCNet (split, as in SPEF)
    joins: list                                 # (node, node) the split cut apart
    cells: dict                                 # inst name -> CellInst
    rppd_devices: list                          # (net, res name, n1, n2): kit rppd in SPICE
    rppd_caps: list = field(default_factory=list)   # (net, node, C): the device's own body C
    ports: dict = field(default_factory=dict)   # port name -> direction
    port_loads: dict = field(default_factory=dict)  # output port -> external load (F)
    rppd_at: dict = field(default_factory=dict)     # (net, res name) -> RppdValues of that resistor

    @property
    def rppd(self):
        """The ladder's one rppd size (a line sized with several has none)."""
        if len(self.rppd_values) != 1:
            raise ValueError(f"line {self.case.name}: {len(self.rppd_values)} rppd sizes, not one")
        return next(iter(self.rppd_values.values()))

    def ladder_ohms_between_taps(self) -> float:
        """The ladder's R from one tap to the next: every position's in series."""
        return float(sum(self.rppd_values[s].r_ohm for s in self.case.rppd_sizes))

    def measure_pin(self, node: str) -> str:
        """The distributional buffer's input pin at a tap or interpolated node."""
        return f"tb_{node}:A"

    def net_of(self, node: str) -> str:
        for name, net in self.nets.items():
            if node in net.nodes():
                return name
        raise KeyError(node)


class _NetBuilder:
    def __init__(self, net: RCNet, layers: LayerData):
        self.net, self.layers, self.n = net, layers, 0

    def node(self) -> str:
        self.n += 1
        return f"{self.net.name}:{self.n}"

    def res(self, n1, n2, ohms, kind, layer="") -> Resistor:
        r = Resistor(f"R{len(self.net.res) + 1}", n1, n2, ohms, kind, layer)
        self.net.res.append(r)
        return r

    def wire(self, n1: str, n2: str, wire) -> None:
        """A wire as one R with half its C at each end; pins sit on Metal1, so a
        route on a higher layer climbs through vias at both ends."""
        lay = self.layers.routing[wire.layer]
        r = lay.r_per_um() * wire.length_um
        vias = self.layers.vias_between("Metal1", wire.layer)
        r_via = sum(self.layers.via_ohms[v] for v in vias)
        if r_via:
            mid1, mid2 = self.node(), self.node()
            self.res(n1, mid1, r_via, "via", "+".join(vias))
            self.res(mid1, mid2, r, "wire", wire.layer)
            self.res(mid2, n2, r_via, "via", "+".join(vias))
            a, b = mid1, mid2
        else:
            self.res(n1, n2, r, "wire", wire.layer)
            a, b = n1, n2
        c = lay.c_per_um() * wire.length_um
        self.net.add_cap(a, c / 2)
        self.net.add_cap(b, c / 2)


def rppd_by_size(rppd) -> dict:
    """{(w_um, l_um): RppdValues} from one RppdValues or such a mapping."""
    if isinstance(rppd, dict):
        return dict(rppd)
    return {(float(rppd.w_um), float(rppd.l_um)): rppd}


def build_line(case, layers: LayerData, rppd, pin_caps: dict) -> LineNetwork:
    """rppd: the RppdValues of every size the case's ladder uses
    ({(w_um, l_um): values}, or one RppdValues for an equal ladder);
    pin_caps: (cell, pin) -> input pin capacitance (F), written as SPEF *L.
    A sized line's dummy stages are built like its taps (ladder, tap
    buffers and loads) under their own names (Case.stage_points)."""
    from ..geometry.case import Wire

    values = rppd_by_size(rppd)
    missing = [s for s in case.rppd_size_set if s not in values]
    if missing:
        raise KeyError(f"case {case.name}: no rppd values of size {missing}")
    sizes = [values[s] for s in case.rppd_sizes]
    nets, cells, joins, devices, rppd_caps, rppd_at = {}, {}, [], [], [], {}
    I = case.interpolation
    W = case.wires
    stage_wire = Wire(case.stage_wire_layer, case.cell_pitch_um)
    stages = case.stage_points
    P = len(stages)

    def new_net(name, driver, driver_cell):
        net = RCNet(name=name, driver=driver)
        if driver_cell:
            net.pin_cells[driver] = driver_cell
        nets[name] = net
        return _NetBuilder(net, layers)

    def load(b, node, cell, pin):
        b.net.loads[node] = pin_caps[(cell, pin)]
        b.net.pin_cells[node] = cell

    cells["drv"] = CellInst("drv", case.driver_cell, {"A": "drv:A", "X": "drv:X"}, ("X",))
    b = new_net("in", "in", None)
    b.wire("in", "drv:A", W["input_to_driver"])
    load(b, "drv:A", case.driver_cell, "A")

    first = stages[0][0]
    b = new_net("d0", "drv:X", case.driver_cell)
    b.wire("drv:X", f"{first}:A", stage_wire)
    load(b, f"{first}:A", case.stage_cell_of(first), "A")

    tap_point, far_end = {}, {}
    for k, (inst, tap) in enumerate(stages):
        cell = case.stage_cell_of(inst)
        cells[inst] = CellInst(inst, cell, {"A": f"{inst}:A", "X": f"{inst}:X"}, ("X",))
        b = new_net(tap, f"{inst}:X", cell)
        tp = b.node()
        tap_point[k] = tp
        b.wire(f"{inst}:X", tp, W["stage_to_ladder"])
        if k < P - 1:
            nxt = stages[k + 1][0]
            b.wire(f"{inst}:X", f"{nxt}:A", stage_wire)
            load(b, f"{nxt}:A", case.stage_cell_of(nxt), "A")
        ladder_nodes = [(tap, tp)]
        if k < P - 1:
            a_end = tp
            for j in range(1, I + 1):
                rp = sizes[j - 1]
                b_end = b.node()
                if j == I:
                    far_end[k] = b_end
                r = b.res(a_end, b_end, rp.r_ohm, "rppd")
                devices.append((tap, r.name, a_end, b_end))
                rppd_at[(tap, r.name)] = rp
                b.net.add_cap(a_end, rp.c_end)
                rppd_caps.append((tap, a_end, rp.c_end))
                if j < I:
                    b.net.add_cap(b_end, rp.c_end)
                    rppd_caps.append((tap, b_end, rp.c_end))
                    ladder_nodes.append((f"{tap}_{j}", b_end))
                    a_end = b.node()
                    b.wire(b_end, a_end, W["ladder_link"])
        for node, point in ladder_nodes:
            pin = f"tb_{node}:A"
            b.wire(point, pin, W["node_to_tap_buffer"])
            load(b, pin, case.tap_buffer_cell, "A")
            cells[f"tb_{node}"] = CellInst(f"tb_{node}", case.tap_buffer_cell,
                                           {"A": pin, "Y": f"tb_{node}:Y"}, ("Y",))
    # the cut rppd end's body C sits at the next stage's tap point, in that stage's net
    last = sizes[-1]
    for k in range(P - 1):
        nxt = stages[k + 1][1]
        nets[nxt].add_cap(tap_point[k + 1], last.c_end)
        rppd_caps.append((nxt, tap_point[k + 1], last.c_end))
        joins.append((far_end[k], tap_point[k + 1]))

    ports, port_loads = {"in": "input"}, {}
    for node in case.ladder_nodes:
        out = f"o_{node}"
        b = new_net(out, f"tb_{node}:Y", case.tap_buffer_cell)
        b.wire(f"tb_{node}:Y", out, W["tap_buffer_out"])
        ports[out] = "output"
        port_loads[out] = case.tap_buffer_load_ff * 1e-15
    return LineNetwork(case=case, layers=layers, rppd_values=values, nets=nets, joins=joins, cells=cells,
                       rppd_devices=devices, rppd_caps=rppd_caps, ports=ports, port_loads=port_loads,
                       rppd_at=rppd_at)
