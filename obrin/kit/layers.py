"""Wire R and C per layer, read from the kit's technology LEF at run time.

Why the tech LEF: of the kit's three sources it is the only one that gives both
R and C per layer (the ITF has R only; OpenROAD's setRC.tcl has a placeholder
Metal1 C of 1e-7 and a Metal1 R ten times the LEF's), and it is the file the
place-and-route tools and OpenSTA's flow read. LEF units: RPERSQ ohm/square,
CPERSQDIST pF/um^2, EDGECAPACITANCE pF/um per edge, via RESISTANCE ohm per cut.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from .. import ObrinError


@dataclass(frozen=True)
class RoutingLayer:
    name: str
    width_um: float
    rpersq: float          # ohm/sq
    cpersqdist: float      # F/um^2
    edgecap: float         # F/um per edge

    def r_per_um(self, width_um: float | None = None) -> float:
        return self.rpersq / (width_um or self.width_um)

    def c_per_um(self, width_um: float | None = None) -> float:
        return self.cpersqdist * (width_um or self.width_um) + 2 * self.edgecap


@dataclass(frozen=True)
class LayerData:
    source: Path
    routing: dict   # name -> RoutingLayer
    via_ohms: dict  # cut layer name -> ohm per cut
    order: tuple    # routing layer names bottom-up

    def vias_between(self, lower: str, upper: str) -> list:
        """Cut layers crossed going from `lower` to `upper` routing layer."""
        i, j = sorted((self.order.index(lower), self.order.index(upper)))
        return [f"Via{k}" for k in range(i + 1, j + 1)]


def read_tech_lef(path: Path) -> LayerData:
    path = Path(path)
    text = path.read_text()
    routing, via_ohms, order = {}, {}, []
    for m in re.finditer(r"^LAYER\s+(\S+)\s*\n(.*?)^END\s+\1", text, re.S | re.M):
        name, body = m.group(1), m.group(2)
        body = re.sub(r"#.*", "", body)
        kind = re.search(r"TYPE\s+(\w+)", body)
        kind = kind.group(1) if kind else ""
        line = text[:m.start()].count("\n") + 1
        if kind == "ROUTING" and re.match(r"Metal\d$", name):
            def num(pat, scale=1.0):
                hit = re.search(pat + r"\s+([-+0-9.eE]+)", body)
                if not hit:
                    raise ObrinError(f"{path}:{line}: layer {name} has no '{pat}'")
                return float(hit.group(1)) * scale
            routing[name] = RoutingLayer(
                name=name, width_um=num(r"\bWIDTH"), rpersq=num(r"RESISTANCE\s+RPERSQ"),
                cpersqdist=num(r"CAPACITANCE\s+CPERSQDIST", 1e-12),
                edgecap=num(r"EDGECAPACITANCE", 1e-12))
            order.append(name)
        elif kind == "CUT" and re.match(r"Via\d$", name):
            hit = re.search(r"RESISTANCE\s+([-+0-9.eE]+)", body)
            if hit:
                via_ohms[name] = float(hit.group(1))
    for name, lay in routing.items():
        for what, v in (("RPERSQ", lay.rpersq), ("CPERSQDIST", lay.cpersqdist),
                        ("EDGECAPACITANCE", lay.edgecap), ("WIDTH", lay.width_um)):
            if not v > 0:
                raise ObrinError(f"{path}: layer {name} {what} = {v}: must be > 0")
    return LayerData(source=path, routing=routing, via_ohms=via_ohms, order=tuple(order))
