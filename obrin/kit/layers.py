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


class LefError(ObrinError):
    pass


_NUM = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


def read_tech_lef(path: Path) -> LayerData:
    """Metal1..MetalN (WIDTH, RPERSQ, CPERSQDIST, EDGECAPACITANCE) and Via1..Via(N-1)
    (RESISTANCE per cut). A missing or non-positive value is an error naming the
    file, the line of the layer's statement and the layer."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as e:
        raise LefError(f"{path}: cannot read technology LEF ({e.strerror})") from None
    routing, via_ohms, order = {}, {}, []
    for m in re.finditer(r"^[ \t]*LAYER[ \t]+(\S+)[ \t]*\n(.*?)^[ \t]*END[ \t]+\1[ \t]*$", text, re.S | re.M):
        name, body = m.group(1), m.group(2)
        body_start = m.start(2)
        layer_line = text.count("\n", 0, m.start()) + 1
        body = re.sub(r"#[^\n]*", "", body)          # comments out, line count kept
        kind = re.search(r"^\s*TYPE\s+(\w+)", body, re.M)
        kind = kind.group(1) if kind else ""

        def num(keyword, pat, scale=1.0):
            hit = re.search(r"^\s*" + pat + r"\s+" + _NUM + r"\s*;", body, re.M)
            if not hit:
                raise LefError(f"{path}:{layer_line}: LAYER {name} has no {keyword} statement")
            value = float(hit.group(1))
            if not value > 0:
                no = text.count("\n", 0, body_start + hit.start(1)) + 1
                raise LefError(f"{path}:{no}: LAYER {name} {keyword} {hit.group(1)}: must be > 0")
            return value * scale

        if kind == "ROUTING" and re.match(r"Metal\d$", name):
            routing[name] = RoutingLayer(
                name=name, width_um=num("WIDTH", r"WIDTH"),
                rpersq=num("RESISTANCE RPERSQ", r"RESISTANCE\s+RPERSQ"),
                cpersqdist=num("CAPACITANCE CPERSQDIST", r"CAPACITANCE\s+CPERSQDIST", 1e-12),
                edgecap=num("EDGECAPACITANCE", r"EDGECAPACITANCE", 1e-12))
            order.append(name)
        elif kind == "CUT" and re.match(r"Via\d$", name):
            via_ohms[name] = num("RESISTANCE", r"RESISTANCE")
    want = [f"Metal{k}" for k in range(1, len(order) + 1)]
    if not order or order != want:
        raise LefError(f"{path}: routing layers {', '.join(order) or 'none'} are not Metal1..MetalN in order")
    for k in range(1, len(order)):
        if f"Via{k}" not in via_ohms:
            raise LefError(f"{path}: no LAYER Via{k} (TYPE CUT) between Metal{k} and Metal{k + 1}")
    return LayerData(source=path, routing=routing, via_ohms=via_ohms, order=tuple(order))
