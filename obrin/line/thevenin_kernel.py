"""The compiled step loop of the time-domain Thevenin line
(obrin.line.thevenin_line): one sweep of one edge.

BDF2 at a fixed step h on a linear RC network driven by saturated ramps:
    (G + a0 C) x_k = B u_k + C (a1 x_k-1 - a2 x_k-2),
solved each step with the sparse LU of G + a0 C (scipy's SuperLU: its row
and column permutations and the L and U factors in CSC form, L with a unit
diagonal), so a step costs the factors' nonzeros rather than n^2. Each
driver's ramp starts t0 after its input crosses vdd / 2, found by linear
interpolation between steps as the run goes.
"""
from __future__ import annotations

import numpy as np
from numba import njit


def lu_arrays(lu) -> tuple:
    """(perm_r, perm_c, Lp, Li, Lx, Up, Ui, Ux) of a scipy SuperLU object."""
    L, U = lu.L.tocsc(), lu.U.tocsc()
    L.sort_indices()
    U.sort_indices()
    return (lu.perm_r.astype(np.int64), lu.perm_c.astype(np.int64),
            L.indptr.astype(np.int64), L.indices.astype(np.int64), L.data.astype(np.float64),
            U.indptr.astype(np.int64), U.indices.astype(np.int64), U.data.astype(np.float64))


@njit(cache=True)
def _lu_solve(perm_r, perm_c, Lp, Li, Lx, Up, Ui, Ux, b, y, x):
    """x = A^-1 b for Pr A Pc = L U; y is work space."""
    n = b.size
    for i in range(n):
        y[perm_r[i]] = b[i]
    for j in range(n):                       # L: unit lower, column by column
        yj = y[j]
        if yj != 0.0:
            for p in range(Lp[j], Lp[j + 1]):
                i = Li[p]
                if i > j:
                    y[i] -= Lx[p] * yj
    for j in range(n - 1, -1, -1):           # U: upper, its diagonal last in each sorted column
        d = 0.0
        for p in range(Up[j], Up[j + 1]):
            if Ui[p] == j:
                d = Ux[p]
        y[j] /= d
        yj = y[j]
        if yj != 0.0:
            for p in range(Up[j], Up[j + 1]):
                i = Ui[p]
                if i < j:
                    y[i] -= Ux[p] * yj
    for i in range(n):
        x[i] = y[perm_c[i]]


@njit(cache=True)
def thevenin_steps(perm_r, perm_c, Lp, Li, Lx, Up, Ui, Ux, B, C, x_init, rec, in_rec,
                   t, h, v0, amp, t_in0, ramp_in, t0, dt, vdd):
    """Every step of one sweep: (waves at rec (steps, len(rec)), each ramp's
    start, how many ramps started after their own start time). in_rec: the
    columns of rec holding each driver's input."""
    n = x_init.size
    K = t0.size
    a1, a2 = 2.0 / h, 0.5 / h
    x = x_init.copy()
    x_p = x_init.copy()
    x_n = np.empty(n)
    b = np.empty(n)
    y = np.empty(n)
    u = np.empty(K + 1)
    start = np.full(K, np.inf)
    w = np.empty((t.size, rec.size))
    for r in range(rec.size):
        w[0, r] = x[rec[r]]
    late = 0
    half = 0.5 * vdd
    for k in range(1, t.size):
        tk = t[k]
        u[0] = v0 + amp * min(max((tk - t_in0) / ramp_in, 0.0), 1.0)
        for i in range(K):
            f = 0.0
            if start[i] != np.inf:
                f = min(max((tk - start[i]) / dt[i], 0.0), 1.0)
            u[i + 1] = v0 + amp * f
        for i in range(n):
            s = C[i] * (a1 * x[i] - a2 * x_p[i])
            for j in range(K + 1):
                s += B[i, j] * u[j]
            b[i] = s
        _lu_solve(perm_r, perm_c, Lp, Li, Lx, Up, Ui, Ux, b, y, x_n)
        for i in range(n):
            x_p[i] = x[i]
            x[i] = x_n[i]
        for r in range(rec.size):
            w[k, r] = x[rec[r]]
        # ramps start t0 after their input's 50 % crossing, found as it happens
        for i in range(K):
            if start[i] == np.inf:
                vp, vn = w[k - 1, in_rec[i]], w[k, in_rec[i]]
                if (vn - half) * (vp - half) <= 0.0 and vn != vp:
                    tc = t[k - 1] + (half - vp) / (vn - vp) * h
                    start[i] = tc + t0[i]
                    if start[i] < tk:
                        late += 1
    return w, start, late
