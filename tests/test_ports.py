"""Port models (obrin.reduction.ports): the kept nodes' admittance moments
against the full network's, computed here by a different route (the
Schur complement's power series, not a congruence)."""
import numpy as np
import pytest
from scipy import sparse

from obrin import ObrinError
from obrin.reduction.ports import port_model


def _ladder_tree(seed=3):
    """Two nets joined at a kept node, each a wire with side branches;
    resistances 10-400 ohm, C 0.1-3 fF; node 0 next to the ideal source."""
    rng = np.random.default_rng(seed)
    n = 40
    edges = [(0, 1), *((k, k + 1) for k in range(1, 19)), (19, 20),
             *((k, k + 1) for k in range(20, 39))]
    G = np.zeros((n, n))
    for a, b in edges:
        g = 1.0 / rng.uniform(10, 400)
        G[a, a] += g
        G[b, b] += g
        G[a, b] -= g
        G[b, a] -= g
    B = np.zeros((n, 1))
    g_src = 1.0 / 50.0
    G[0, 0] += g_src
    B[0, 0] = g_src
    C = rng.uniform(0.1e-15, 3e-15, n)
    keep = [3, 8, 12, 19, 20, 27, 33, 39]
    return G, C, B, keep


def _series(G, C, kept, order):
    """Y_0..Y_order of the kept nodes with every other row eliminated:
    Y(s) = Gkk + s Ckk - Gki (Gii + s Cii)^-1 (Gik + s Cik) as a power series."""
    n = G.shape[0]
    Cm = np.diag(C) if C.ndim == 1 else C
    k = np.asarray(kept)
    i = np.setdiff1d(np.arange(n), k)
    Gkk, Gki, Gik, Gii = G[np.ix_(k, k)], G[np.ix_(k, i)], G[np.ix_(i, k)], G[np.ix_(i, i)]
    Ckk, Cki, Cik, Cii = Cm[np.ix_(k, k)], Cm[np.ix_(k, i)], Cm[np.ix_(i, k)], Cm[np.ix_(i, i)]
    inv = np.linalg.inv(Gii)
    # X(s) = (Gii + s Cii)^-1 (Gik + s Cik) = sum X_j s^j
    X = [inv @ Gik]
    for j in range(1, order + 1):
        X.append(inv @ ((Cik if j == 1 else 0) - Cii @ X[j - 1]))
    Y = []
    for j in range(order + 1):
        y = -Gki @ X[j] - (Cki @ X[j - 1] if j >= 1 else 0)
        y = y + (Gkk if j == 0 else Ckk if j == 1 else 0)
        Y.append(y)
    return Y


def _reduced_series(pm, order):
    m_k = pm.kept.size
    return _series(pm.G, pm.C, np.arange(m_k), order)


def _rel(a, b):
    return np.abs(a - b).max() / np.abs(b).max()


@pytest.mark.parametrize("order,matched", [("elmore", 2), ("two_pole", 4)])
def test_admittance_moments_matched(order, matched):
    G, C, B, keep = _ladder_tree()
    pm = port_model(sparse.csc_matrix(G), C, B, keep, order)
    full = _series(G, C, pm.kept, matched)
    red = _reduced_series(pm, matched)
    for j in range(matched):
        assert _rel(red[j], full[j]) < 1e-9, f"{order}: Y{j} off by {_rel(red[j], full[j]):.2e}"
    # the next moment is not matched: the model is a reduction, not the network
    assert _rel(red[matched], full[matched]) > 1e-3


def test_two_pole_is_smaller_than_the_net_and_elmore_keeps_only_pins():
    G, C, B, keep = _ladder_tree()
    el = port_model(G, C, B, keep, "elmore")
    tp = port_model(G, C, B, keep, "two_pole")
    assert el.size == el.kept.size < tp.size < G.shape[0]
    # the piece on the ideal source (node 0 to node 3) stays whole
    assert {0, 1, 2} <= set(el.kept.tolist())


def test_quiet_start_is_a_steady_state():
    """All nodes at one voltage: the kept nodes at v, coordinates at 0."""
    G, C, B, keep = _ladder_tree()
    G = G.copy()
    G[0, 0] -= B[0, 0]           # float the network: no source, every node at v holds
    pm = port_model(G, C, np.zeros_like(B), keep, "two_pole")
    z = np.concatenate([np.ones(pm.kept.size), np.zeros(pm.size - pm.kept.size)])
    assert np.abs(pm.G @ z).max() < 1e-12 * np.abs(pm.G).max()
    assert np.abs(pm.V @ z - 1.0).max() < 1e-12


def test_unknown_order_is_refused():
    G, C, B, keep = _ladder_tree()
    with pytest.raises(ObrinError, match="three_pole"):
        port_model(G, C, B, keep, "three_pole")
