"""Sanity checks of extracted nets, for what OpenSTA accepts without a word:
broken or floating nodes, non-positive R or C, wrong units, a total C below
the pins it must at least carry. Each failure names the net, the element and
the value."""
from __future__ import annotations

from collections import defaultdict

from .. import ObrinError


class NetCheckError(ObrinError):
    pass


def check_connectivity(net) -> None:
    adj = defaultdict(set)
    for r in net.res:
        adj[r.n1].add(r.n2)
        adj[r.n2].add(r.n1)
    seen, todo = {net.driver}, [net.driver]
    while todo:
        for m in adj[todo.pop()]:
            if m not in seen:
                seen.add(m)
                todo.append(m)
    for pin in net.loads:
        if pin not in seen:
            raise NetCheckError(f"net {net.name}: load pin {pin} is not reached from driver {net.driver}")
    for node in net.nodes():
        if node not in seen:
            raise NetCheckError(f"net {net.name}: node {node} is floating (no resistive path to "
                                f"driver {net.driver})")


def check_positive(net) -> None:
    for r in net.res:
        if not r.ohms > 0:
            raise NetCheckError(f"net {net.name}: resistor {r.name} {r.n1}-{r.n2} = {r.ohms:g} ohm, not > 0")
    for node, c in net.caps.items():
        if not c > 0:
            raise NetCheckError(f"net {net.name}: capacitance at {node} = {c:g} F, not > 0")


def check_pin_cap(net, rel: float = 1e-4) -> None:
    total = getattr(net, "declared_total", net.total_cap())
    if total < net.pin_cap() * (1 - rel):
        raise NetCheckError(f"net {net.name}: total C {total * 1e15:.6g} fF is below the sum of its "
                            f"pin capacitances {net.pin_cap() * 1e15:.6g} fF")


def check_against(net, ref, rel: float) -> None:
    """Every R and C of a net read back equals the extraction from geometry
    within `rel`: catches unit mistakes (kOhm read as Ohm is 1000x) and
    mis-assigned elements."""
    def off(a, b):
        return abs(a - b) > rel * abs(b)

    if len(net.res) != len(ref.res):
        raise NetCheckError(f"net {net.name}: {len(net.res)} resistors, extraction has {len(ref.res)}")
    for r, q in zip(net.res, ref.res):
        if {r.n1, r.n2} != {q.n1, q.n2}:
            raise NetCheckError(f"net {net.name}: resistor {r.name} joins {r.n1}-{r.n2}, "
                                f"extraction {q.n1}-{q.n2}")
        if off(r.ohms, q.ohms):
            raise NetCheckError(f"net {net.name}: resistor {r.name} {r.n1}-{r.n2} = {r.ohms:.6g} ohm, "
                                f"extraction {q.ohms:.6g} ohm (ratio {r.ohms / q.ohms:.4g})")
    for node in [*ref.caps, *(n for n in net.caps if n not in ref.caps)]:
        got, c = net.caps.get(node, 0.0), ref.caps.get(node, 0.0)
        if off(got, c):
            ratio = f"ratio {got / c:.4g}" if c else "not in the extraction"
            raise NetCheckError(f"net {net.name}: C at {node} = {got * 1e15:.6g} fF, "
                                f"extraction {c * 1e15:.6g} fF ({ratio})")
    for pin in [*ref.loads, *(n for n in net.loads if n not in ref.loads)]:
        got, c = net.loads.get(pin), ref.loads.get(pin)
        if got is None or c is None or off(got, c):
            raise NetCheckError(f"net {net.name}: pin {pin} load {got} F, extraction {c} F")
    if net.driver != ref.driver:
        raise NetCheckError(f"net {net.name}: driver {net.driver}, extraction {ref.driver}")


def check_net(net, ref=None, rel: float = 1e-4) -> None:
    check_positive(net)
    check_connectivity(net)
    check_pin_cap(net, rel)
    if ref is not None:
        check_against(net, ref, rel)


def check_spef(nets: dict, line=None, rel: float = 1e-4) -> None:
    """All checks on nets read from SPEF; with `line`, also against its extraction."""
    if line is not None:
        missing = set(line.nets) - set(nets)
        if missing:
            raise NetCheckError(f"SPEF lacks *D_NET for {', '.join(sorted(missing))}")
    for name, net in nets.items():
        check_net(net, line.nets.get(name) if line is not None else None, rel)
