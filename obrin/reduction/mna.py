"""Nodal equations of an RC network driven by ideal voltage sources at its ports.

With the port voltages u as inputs and the other node voltages x as unknowns,

    (G + s C) x = B u

where G holds the conductances among unknown nodes, C their grounded
capacitances (diagonal: an extracted net has no coupling C here) and B the
conductances from unknown nodes to the ports.  A port may sit behind a
Thevenin resistance Rd; the ideal source is then a hidden node behind Rd and
the port node itself becomes an unknown.

Zero-ohm resistors merge their two nodes.  Nodes without capacitance are kept:
the moment recursion only needs G, and the exact solver works on
L^-1 C L^-T (G = L L^T), where a zero-C node simply gives a zero eigenvalue,
i.e. an instantaneous (direct) part of the response.
"""
from __future__ import annotations

from dataclasses import dataclass, field

import numpy as np
from scipy import linalg, sparse
from scipy.sparse.linalg import splu

from obrin import ObrinError

from .twopole import PoleResidue


def _rvals(r) -> tuple:
    if hasattr(r, "n1"):
        return r.n1, r.n2, float(r.ohms), getattr(r, "name", "")
    n1, n2, ohms = r[:3]
    return n1, n2, float(ohms), ""


class _Union:
    def __init__(self):
        self.up = {}

    def find(self, a):
        self.up.setdefault(a, a)
        while self.up[a] != a:
            self.up[a] = self.up[self.up[a]]
            a = self.up[a]
        return a

    def join(self, a, b):
        ra, rb = self.find(a), self.find(b)
        if ra != rb:
            self.up[rb] = ra


@dataclass
class MNA:
    name: str
    nodes: list           # named nodes, the rows of every result
    ports: list           # port nodes, the columns of every result
    unknowns: list        # representative node of each row of G
    G: sparse.csc_matrix  # (n, n) conductance among unknowns (sparse: a net is a near-tree)
    C: np.ndarray         # (n,) grounded C of unknowns
    B: np.ndarray         # (n, P) conductance from unknowns to ideal sources
    port_caps: np.ndarray  # (P,) C sitting directly on an ideal source node
    row: dict = field(default_factory=dict)  # node -> unknown index, or -1-j for ideal port j

    def expand(self, x: np.ndarray, at_ports: np.ndarray) -> np.ndarray:
        """Unknown-block rows (n, P) -> named-node rows (len(nodes), P)."""
        out = np.empty((len(self.nodes), len(self.ports)), dtype=np.result_type(x, at_ports))
        for i, n in enumerate(self.nodes):
            k = self.row[n]
            out[i] = x[k] if k >= 0 else at_ports[-1 - k]
        return out

    def port_index(self, port) -> int:
        if isinstance(port, (int, np.integer)):
            return int(port)
        return self.ports.index(port)


def build_mna(resistors, caps: dict, ports, rd=None, nodes=None, name: str = "rc") -> MNA:
    """Nodal matrices of an RC network.

    resistors: Resistor objects (n1, n2, ohms) or (n1, n2, ohms) tuples.
    caps: node -> grounded C (F).  ports: nodes driven by ideal sources.
    rd: optional Thevenin resistance per port (mapping port -> ohms, or a
    sequence aligned with ports); 0 or missing means an ideal source.
    """
    ports = list(ports)
    if not ports:
        raise ObrinError(f"net {name}: no port to drive it")
    if len(set(ports)) != len(ports):
        raise ObrinError(f"net {name}: a port is listed twice in {ports}")
    if rd is None:
        rd = {}
    elif not isinstance(rd, dict):
        rd = dict(zip(ports, rd))

    rs = [_rvals(r) for r in resistors]
    named = dict.fromkeys(nodes or [])
    for p in ports:
        named.setdefault(p, None)
    for n1, n2, _, _ in rs:
        named.setdefault(n1, None)
        named.setdefault(n2, None)
    for n in caps:
        named.setdefault(n, None)
    named = list(named)

    uf = _Union()
    for n in named:
        uf.find(n)
    for n1, n2, ohms, rname in rs:
        if not np.isfinite(ohms) or ohms < 0:
            raise ObrinError(f"net {name}: resistor {rname or (n1, n2)} has {ohms} ohm")
        if ohms == 0:
            uf.join(n1, n2)

    # hidden ideal node behind each Thevenin resistance; a tuple cannot clash with a node name
    src = {}
    extra = []
    for p in ports:
        r = float(rd.get(p, 0.0) or 0.0)
        if r < 0 or not np.isfinite(r):
            raise ObrinError(f"net {name}: port {p} has source resistance {r} ohm")
        if r > 0:
            src[p] = ("src", p)
            extra.append((src[p], p, r, f"Rd({p})"))
        else:
            src[p] = p
    ideal = {}
    for j, p in enumerate(ports):
        rep = uf.find(src[p])
        if rep in ideal:
            raise ObrinError(f"net {name}: ports {ports[ideal[rep]]} and {p} are shorted together")
        ideal[rep] = j

    unknowns = []
    uidx = {}
    for n in named:
        rep = uf.find(n)
        if rep not in ideal and rep not in uidx:
            uidx[rep] = len(unknowns)
            unknowns.append(rep)
    row = {}
    for n in named:
        rep = uf.find(n)
        row[n] = uidx[rep] if rep in uidx else -1 - ideal[rep]

    n, P = len(unknowns), len(ports)
    gi, gj, gv = [], [], []
    B = np.zeros((n, P))
    adj = {}
    for n1, n2, ohms, _ in rs + extra:
        if ohms == 0:
            continue
        a, b = uf.find(n1), uf.find(n2)
        if a == b:
            continue
        adj.setdefault(a, []).append(b)
        adj.setdefault(b, []).append(a)
        g = 1.0 / ohms
        ia, ib = uidx.get(a), uidx.get(b)
        if ia is not None:
            gi.append(ia), gj.append(ia), gv.append(g)
        if ib is not None:
            gi.append(ib), gj.append(ib), gv.append(g)
        if ia is not None and ib is not None:
            gi += [ia, ib]
            gj += [ib, ia]
            gv += [-g, -g]
        elif ia is not None:
            B[ia, ideal[b]] += g
        elif ib is not None:
            B[ib, ideal[a]] += g

    G = sparse.coo_matrix((gv, (gi, gj)), shape=(n, n)).tocsc()   # duplicates add up
    C = np.zeros(n)
    port_caps = np.zeros(P)
    for node, c in caps.items():
        c = float(c)
        if not np.isfinite(c) or c < 0:
            raise ObrinError(f"net {name}: node {node} has capacitance {c} F")
        rep = uf.find(node)
        if rep in uidx:
            C[uidx[rep]] += c
        else:
            port_caps[ideal[rep]] += c

    # an unknown with no resistive path to a source makes G singular: say which
    seen = set(ideal)
    todo = list(ideal)
    while todo:
        a = todo.pop()
        for b in adj.get(a, ()):
            if b not in seen:
                seen.add(b)
                todo.append(b)
    lost = [u for u in unknowns if u not in seen]
    if lost:
        more = f" and {len(lost) - 5} more" if len(lost) > 5 else ""
        raise ObrinError(f"net {name}: node(s) {', '.join(map(str, lost[:5]))}{more} "
                         f"have no resistive path to a port")

    return MNA(name=name, nodes=named, ports=ports, unknowns=unknowns, G=G, C=C, B=B,
               port_caps=port_caps, row=row)


def net_mna(net, rd: float = 0.0) -> MNA:
    """The single-port system of an RCNet, driven at its driver pin (load pin C included)."""
    return build_mna(net.res, net.node_caps(with_pins=True), [net.driver],
                     rd={net.driver: rd} if rd else None, nodes=net.nodes(), name=net.name)


@dataclass(frozen=True)
class Moments:
    """Taylor coefficients of H_{node,port}(s) = V_node / V_port: m[k, node, port]."""
    nodes: list
    ports: list
    m: np.ndarray

    @property
    def order(self) -> int:
        return self.m.shape[0] - 1

    def of(self, node, port=0) -> np.ndarray:
        j = port if isinstance(port, (int, np.integer)) else self.ports.index(port)
        return self.m[:, self.nodes.index(node), j]


def moments(mna: MNA, order: int = 3) -> Moments:
    """m0..m_order of every H_{node,port}: G m0 = B, G m_k = -C m_{k-1}."""
    n, P = len(mna.unknowns), len(mna.ports)
    out = np.zeros((order + 1, len(mna.nodes), P))
    eye = np.eye(P)
    zero = np.zeros((P, P))
    if n:
        solve = splu(mna.G).solve
        mk = solve(mna.B)
    else:
        mk = np.zeros((0, P))
    for k in range(order + 1):
        out[k] = mna.expand(mk, eye if k == 0 else zero)
        if n and k < order:
            mk = solve(-mna.C[:, None] * mk)
    return Moments(nodes=list(mna.nodes), ports=list(mna.ports), m=out)


def admittance_moments(mna: MNA, order: int = 3) -> np.ndarray:
    """[y1, ..., y_order] of the driving-point admittance of a single-port net.

    All source current ends in grounded caps, so Y(s) = s * sum_n C_n H_n(s)
    and y_{k+1} = sum_n C_n m_k[n]; a cap on the ideal source node only adds to y1.
    """
    if len(mna.ports) != 1:
        raise ObrinError(f"net {mna.name}: driving-point admittance needs one port, "
                         f"got {len(mna.ports)}")
    n = len(mna.unknowns)
    y = np.zeros(order)
    y[0] = mna.port_caps[0]
    if n == 0:
        return y
    solve = splu(mna.G).solve
    mk = solve(mna.B[:, 0])
    for k in range(order):
        y[k] += float(mna.C @ mk)
        if k + 1 < order:
            mk = solve(-mna.C * mk)
    return y


@dataclass(frozen=True)
class ExactModel:
    """H_{node,port}(s) = direct + sum_i residues[node, port, i] / (s - poles[i])."""
    nodes: list
    ports: list
    poles: np.ndarray      # (M,) all real and negative
    residues: np.ndarray   # (len(nodes), P, M)
    direct: np.ndarray     # (len(nodes), P)

    def H(self, s) -> np.ndarray:
        """Every transfer function at one complex frequency s: (len(nodes), P)."""
        return self.direct + (self.residues / (s - self.poles)).sum(axis=-1)

    def model(self, node, port=0):
        j = port if isinstance(port, (int, np.integer)) else self.ports.index(port)
        i = self.nodes.index(node)
        return PoleResidue(poles=self.poles.copy(), residues=self.residues[i, j].copy(),
                           direct=float(self.direct[i, j]), fit="exact")


def exact_poles_residues(mna: MNA) -> ExactModel:
    """Poles and residues of every H_{node,port}, from the symmetric eigenproblem
    of S = L^-1 C L^-T with G = L L^T.  An eigenvalue sigma > 0 is a pole at
    -1/sigma; the zero eigenvalues (one per node without C) are the direct part.
    Working with G^-1-like S keeps the slow poles, the ones that matter for
    delay, accurate to round-off even when some nodes carry tiny C.
    """
    n, P = len(mna.unknowns), len(mna.ports)
    N = len(mna.nodes)
    if n == 0:
        return ExactModel(list(mna.nodes), list(mna.ports), np.zeros(0),
                          np.zeros((N, P, 0)), mna.expand(np.zeros((0, P)), np.eye(P)))
    L = linalg.cholesky(mna.G.toarray(), lower=True)
    M = linalg.solve_triangular(L, np.diag(np.sqrt(mna.C)), lower=True)
    S = M @ M.T
    S = 0.5 * (S + S.T)
    sigma, W = linalg.eigh(S)
    phi = linalg.solve_triangular(L.T, W, lower=False)            # (n, n): columns L^-T w_i
    psi = W.T @ linalg.solve_triangular(L, mna.B, lower=True)     # (n, P)
    n_zero = int(np.count_nonzero(mna.C == 0))
    smax = sigma[-1] if sigma.size else 0.0
    dyn = np.ones(n, dtype=bool)
    dyn[:n_zero] = False                       # eigh sorts ascending
    dyn &= sigma > 1e-15 * max(smax, 0.0)       # round-off zeros join the direct part
    d_unk = np.einsum("ni,ip->np", phi[:, ~dyn], psi[~dyn])
    d_unk[mna.C > 0] = 0.0     # a node with C is held at ground as s -> inf: no direct part
    sig = sigma[dyn]
    poles = -1.0 / sig
    r_unk = phi[:, dyn][:, None, :] * psi[dyn].T[None, :, :] / sig   # (n, P, M)
    direct = mna.expand(d_unk, np.eye(P))
    M_ = sig.size
    residues = np.empty((N, P, M_))
    for i, node in enumerate(mna.nodes):
        k = mna.row[node]
        residues[i] = r_unk[k] if k >= 0 else 0.0
    return ExactModel(list(mna.nodes), list(mna.ports), poles, residues, direct)
