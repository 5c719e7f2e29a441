"""Nets reduced with their pins kept: the port model a current-source driver
can drive.

A transfer-function fit (two-pole, Elmore) needs a linear driver; a cell
model is nonlinear and must see the net as a small linear network whose
pins are still nodes. This is PRIMA's congruence on an RC network, the way
PACT does it: every node a cell or a join touches is kept, and each piece of
net between kept nodes is replaced by a few generalised coordinates.

With x = [xk; xi] (kept; internal) and (G + sC) x = B u,

    xi(s) = -(Gii + s Cii)^-1 Gik xk = (W0 + s W1 + ...) xk
    W0 = -Gii^-1 Gik            (each kept node at 1 V, the rest at DC)
    W1 = -Gii^-1 Cii W0

and V = [[I, 0], [W0, orth(W1)]]. A congruence (V' G V, V' C V) matches
twice as many admittance moments as it has blocks on an RC net, so

    "elmore":   V = [I; W0]         keeps Y0, Y1 of the kept nodes: every
                                    Elmore delay between them
    "two_pole": both blocks         keeps Y0..Y3: the four moments a
                                    two-pole fit matches

Internal nodes of different nets never touch (the nets meet at kept join
nodes), so the pieces are reduced one by one: this is each net reduced on
its own. A piece that touches the ideal input source, or that has no more
nodes than coordinates, is kept whole.
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np
from scipy import sparse
from scipy.sparse.csgraph import connected_components
from scipy.sparse.linalg import splu

from .. import ObrinError

BLOCKS = {"elmore": 1, "two_pole": 2}
RANK_TOL = 1e-10     # relative singular value below which a W1 column adds nothing


@dataclass
class PortModel:
    """x ~ V z: z = [kept node voltages (in `kept` order); generalised coordinates]."""
    order: str
    kept: np.ndarray      # rows of the full system kept as nodes
    V: np.ndarray         # (n, m)
    G: np.ndarray         # (m, m) V' G V
    C: np.ndarray         # (m, m) V' C V
    B: np.ndarray         # (m, P) V' B
    pieces: int           # pieces of net reduced
    whole: int            # internal nodes kept whole

    @property
    def size(self) -> int:
        return self.V.shape[1]

    def index(self, row: int) -> int:
        """Position in z of a kept row of the full system."""
        hit = np.nonzero(self.kept == row)[0]
        if hit.size != 1:
            raise ObrinError(f"row {row} is not a kept node of the {self.order} port model")
        return int(hit[0])


def port_model(G, C, B, keep, order: str) -> PortModel:
    """G (n, n) sparse or dense, C (n,) grounded C, B (n, P) conductance to
    the ideal sources, keep: rows that must stay nodes (cell pins, joins)."""
    if order not in BLOCKS:
        raise ObrinError(f"port model order must be one of {', '.join(BLOCKS)}, not {order!r}")
    G = sparse.csc_matrix(G)
    C = np.asarray(C, float)
    B = np.asarray(B, float)
    n = G.shape[0]
    keep_mask = np.zeros(n, bool)
    keep_mask[np.asarray(list(keep), int)] = True
    blocks = BLOCKS[order]

    def pieces_of(mask):
        inner = np.nonzero(~mask)[0]
        sub = G[inner][:, inner]
        k, label = connected_components(abs(sub) > 0, directed=False)
        return inner, k, label

    # pieces on the input source, or with no more nodes than the second block
    # would give them coordinates, stay whole
    inner, k, label = pieces_of(keep_mask)
    on_source = np.abs(B[inner]).sum(axis=1) > 0
    Gk = G[:, np.nonzero(keep_mask)[0]]
    whole = 0
    for c in range(k):
        rows = inner[label == c]
        touch = np.count_nonzero(abs(Gk[rows]).sum(axis=0))
        if on_source[label == c].any() or rows.size <= (blocks - 1) * touch:
            keep_mask[rows] = True
            whole += rows.size
    kept = np.nonzero(keep_mask)[0]
    inner, k, label = pieces_of(keep_mask)
    m_k = kept.size
    V_blocks = [np.zeros((n, m_k))]
    V_blocks[0][kept, np.arange(m_k)] = 1.0
    if inner.size:
        Gii = G[inner][:, inner].tocsc()
        Gik = G[inner][:, kept].toarray()
        lu = splu(Gii)
        W0 = -lu.solve(Gik)
        V_blocks[0][inner] = W0
        if blocks == 2:
            W1 = -lu.solve(C[inner, None] * W0)
            cols = []
            for c in range(k):
                sel = label == c
                w = W1[sel]
                w = w[:, np.abs(w).sum(axis=0) > 0]
                if not w.size:
                    continue
                u, s, _ = np.linalg.svd(w, full_matrices=False)
                r = int(np.count_nonzero(s > RANK_TOL * s[0]))
                col = np.zeros((n, r))
                col[inner[sel]] = u[:, :r]
                cols.append(col)
            if cols:
                V_blocks.append(np.concatenate(cols, axis=1))
    V = np.concatenate(V_blocks, axis=1)
    Gd = G @ V
    return PortModel(order=order, kept=kept, V=V, G=V.T @ Gd, C=V.T @ (C[:, None] * V),
                     B=V.T @ B, pieces=k, whole=whole)
