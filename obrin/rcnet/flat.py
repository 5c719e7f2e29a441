"""The joined line as one flat RC network: every net's resistors and grounded
capacitances, each load pin's capacitance for the edge, the split nets
joined back by 0-ohm resistors; what the whole line's MNA (obrin.reduction.mna)
and its solvers (obrin.line) are built from. Below the delay calculators, so
that the line's solvers above them reach down for it, never up."""
from __future__ import annotations

from .. import ObrinError


# the line prediction's error (obrin.line.predict raises it too): a load pin
# without its capacitance is the prediction's input gap, not the network's
class PredictError(ObrinError):
    pass


def flat_network(nets, joins, pin_caps: dict):
    """Resistors and grounded caps of the joined line; `pin_caps` maps each
    load pin to its capacitance for this edge."""
    res, caps = [], {}
    for net in nets:
        res += [(r.n1, r.n2, r.ohms) for r in net.res]
        for n, c in net.caps.items():
            caps[n] = caps.get(n, 0.0) + c
        for pin in net.loads:
            if pin not in pin_caps:
                raise PredictError(f"net {net.name}: no pin capacitance for {pin}")
            caps[pin] = caps.get(pin, 0.0) + pin_caps[pin]
    res += [(a, b, 0.0) for a, b in joins]
    return res, caps
