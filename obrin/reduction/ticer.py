"""Realizable reduction of an extracted RC network that keeps every pin.

The line's answer needs the voltage at every cell pin (current-source models
draw their currents there), so a port-only macromodel would be dense over
about a hundred pins; this one stays an RC network with the ladder's banded
shape. After TICER (Sheehan, ICCAD 1999): 0-ohm joins merge their nodes; then
every non-pin node with at most max_degree neighbours whose own time
constant C / sum(G) is under tau_node is eliminated: its neighbours are
joined by g_i g_j / G and its C goes to them in proportion g_j / G. With
max_degree 2 that turns a series chain (a via stack, a wire, an rppd end and
its link) into one resistor of the same DC value, with no fill-in, so the
network keeps its ladder shape.

Nothing is shorted: the taps fight each other through the ladder, so every
series ohm counts at DC. Shorting the 0.675 ohm links between rppd (0.1 % of
the ladder's R) moved line4's arrivals by 0.5 ps; eliminating the same nodes
as above moved them by 0.014 ps (measured Dec 2026).

What is left: the pins, the ladder's spine nodes and the input port.
"""
from __future__ import annotations

import heapq
from dataclasses import dataclass, field

from .. import ObrinError

TAU_NODE = 10e-15      # s: an eliminated node answers within about this


class ReductionError(ObrinError):
    pass


@dataclass
class ReducedRC:
    nodes: list                 # kept nodes (ports first, in the order given, then spine nodes)
    of: dict                    # every original node that survives -> its kept representative
    g: dict                     # (a, b) with a < b -> conductance (S) between kept nodes
    caps: dict                  # kept node -> grounded C (F)
    stats: dict = field(default_factory=dict)

    def neighbours(self) -> dict:
        out = {n: {} for n in self.nodes}
        for (a, b), g in self.g.items():
            out[a][b] = out[a].get(b, 0.0) + g
            out[b][a] = out[b].get(a, 0.0) + g
        return out


def _key(a, b):
    return (a, b) if a < b else (b, a)


def reduce_rc(resistors, caps: dict, pins, tau_node: float = TAU_NODE,
              max_degree: int = 2) -> ReducedRC:
    """resistors: (n1, n2, ohms) (0 ohm allowed: a join); caps: node -> C;
    pins: nodes that must stay (cell pins and the input port)."""
    pins = list(dict.fromkeys(pins))
    pin_set = set(pins)
    n_res, nodes0 = 0, set(caps)
    # union-find for shorts
    up = {}

    def find(a):
        up.setdefault(a, a)
        while up[a] != a:
            up[a] = up[up[a]]
            a = up[a]
        return a

    res = []
    for n1, n2, ohms in resistors:
        n_res += 1
        nodes0 |= {n1, n2}
        if ohms < 0 or ohms != ohms:
            raise ReductionError(f"resistor {n1}-{n2}: {ohms} ohm")
        res.append((n1, n2, float(ohms)))
    missing = pin_set - nodes0
    if missing:
        raise ReductionError(f"pins not on the network: {sorted(missing)[:5]}")
    is_pin = lambda n: n in pin_set

    # 0-ohm joins merge
    pinned = {}           # representative -> the pin it holds, if any
    for n in nodes0:
        find(n)
        if is_pin(n):
            pinned[n] = n
    joined = 0
    for n1, n2, ohms in res:
        a, b = find(n1), find(n2)
        if a == b:
            continue
        if pinned.get(a) and pinned.get(b):
            if ohms == 0:
                raise ReductionError(f"pins {pinned[a]} and {pinned[b]} are joined by 0 ohm")
            continue
        if ohms == 0:
            keep, drop = (b, a) if pinned.get(b) else (a, b)
            up[drop] = keep
            if pinned.get(drop):
                pinned[keep] = pinned[drop]
            joined += 1
    rep = {n: find(n) for n in nodes0}
    # name each group by its pin (or its first member in a stable order)
    name = {}
    for n in sorted(nodes0):
        r = rep[n]
        if r in pinned:
            name[r] = pinned[r]
        else:
            name.setdefault(r, n)
    of = {n: name[rep[n]] for n in nodes0}
    adj = {}
    cap = {}
    for n in nodes0:
        k = of[n]
        cap[k] = cap.get(k, 0.0) + caps.get(n, 0.0)
        adj.setdefault(k, {})
    for n1, n2, ohms in res:
        a, b = of[n1], of[n2]
        if a == b:
            continue
        g = 1.0 / ohms
        adj[a][b] = adj[a].get(b, 0.0) + g
        adj[b][a] = adj[b].get(a, 0.0) + g

    # eliminate quick non-pin nodes of low degree, quickest first
    def tau(n):
        gs = sum(adj[n].values())
        return cap[n] / gs if gs > 0 else float("inf")

    def eligible(n):
        return n in adj and not is_pin(n) and len(adj[n]) <= max_degree and tau(n) < tau_node

    heap = [(tau(n), n) for n in adj if eligible(n)]
    heapq.heapify(heap)
    eliminated, tau_max_seen, gone = 0, 0.0, set()
    while heap:
        t, n = heapq.heappop(heap)
        if n in gone or not eligible(n) or t != tau(n):
            continue
        nb = adj.pop(n)
        G = sum(nb.values())
        for j, gj in nb.items():
            del adj[j][n]
            cap[j] += cap[n] * gj / G
        items = list(nb.items())
        for i, (a, ga) in enumerate(items):
            for b, gb in items[i + 1:]:
                g = ga * gb / G
                adj[a][b] = adj[a].get(b, 0.0) + g
                adj[b][a] = adj[b].get(a, 0.0) + g
        del cap[n]
        gone.add(n)
        eliminated += 1
        tau_max_seen = max(tau_max_seen, t)
        for j in nb:
            if eligible(j):
                heapq.heappush(heap, (tau(j), j))
    of = {k: v for k, v in of.items() if v not in gone}
    floating = [n for n in adj if not adj[n]]
    if floating and len(adj) > 1:
        raise ReductionError(f"nodes with no resistive path: {floating[:5]}")
    kept = pins + sorted(n for n in adj if not is_pin(n))
    g = {}
    for a in adj:
        for b, gab in adj[a].items():
            if a < b:
                g[(a, b)] = gab
    return ReducedRC(kept, of, g, {n: cap[n] for n in kept},
                     {"nodes_in": len(nodes0), "resistors_in": n_res, "joined": joined,
                      "eliminated": eliminated, "nodes_out": len(kept), "conductances_out": len(g),
                      "tau_node_s": tau_node, "max_degree": max_degree,
                      "tau_eliminated_max_s": tau_max_seen})
