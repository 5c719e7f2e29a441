"""RC networks as an extractor sees them: one net, one driver pin, load pins,
resistors between nodes and grounded capacitances on nodes.

Node names follow SPEF: `inst:pin` for a pin, `net:N` for an internal node.
All values in SI units (ohm, farad); units are chosen only when writing SPEF.
"""
from __future__ import annotations

from dataclasses import dataclass, field


@dataclass(frozen=True)
class Resistor:
    name: str
    n1: str
    n2: str
    ohms: float
    kind: str = "wire"     # wire | via | rppd
    layer: str = ""


@dataclass
class RCNet:
    name: str
    driver: str                                    # driver pin node, e.g. "s1:X"
    loads: dict = field(default_factory=dict)      # load pin node -> pin capacitance (F)
    pin_cells: dict = field(default_factory=dict)  # pin node -> cell type (SPEF *D)
    res: list = field(default_factory=list)        # Resistor
    caps: dict = field(default_factory=dict)       # node -> grounded C (F), pins' own C excluded

    def nodes(self) -> list:
        seen = {self.driver: None}
        for r in self.res:
            seen.setdefault(r.n1, None)
            seen.setdefault(r.n2, None)
        for n in self.caps:
            seen.setdefault(n, None)
        for n in self.loads:
            seen.setdefault(n, None)
        return list(seen)

    def add_cap(self, node: str, farads: float) -> None:
        self.caps[node] = self.caps.get(node, 0.0) + farads

    def wire_cap(self) -> float:
        return sum(self.caps.values())

    def pin_cap(self) -> float:
        return sum(self.loads.values())

    def total_cap(self) -> float:
        return self.wire_cap() + self.pin_cap()

    def node_caps(self, with_pins: bool = True) -> dict:
        """Every node's grounded C, with the load pins' capacitance added if asked."""
        out = {n: 0.0 for n in self.nodes()}
        for n, c in self.caps.items():
            out[n] += c
        if with_pins:
            for n, c in self.loads.items():
                out[n] += c
        return out
