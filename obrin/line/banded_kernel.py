"""The compiled inner loop of the banded line solver (obrin.line.csm_banded).

One instance (a question and an edge) at a time: a fixed step h and a
backward differentiation formula given by its coefficients (BDF2 or BDF3:
v'(t_k) = (a0 v_k - b1 v_k-1 + b2 v_k-2 - b3 v_k-3) / h), Newton from a
quadratic predictor on the network rows inside the active window plus the
cells' private nodes (eliminated into the band, a Schur complement each),
and a banded LU without pivoting (G + a0/h C plus the cells' conductances:
every row has its own capacitance and a conductance to its neighbours, so
the diagonal leads).

The window: rows (ordered along the line, grouped in blocks) ahead of block
hi are frozen at their initial rail; block hi + 1 wakes when block hi has
moved more than eps_on from its initial state. Behind the edge, a node (row
or private) sleeps once the input ramp is over, its block is `guard` blocks
behind the furthest timed row past mid-swing, and it is within eps_off of
its final state (the rail opposite its initial one) and moved less than
eps_off in the last step. A frozen node keeps its value and its history, so
its derivative is zero; a sleeping row inside the window is solved as an
identity row. Stages, private nodes and timed rows are sorted along the
line and looped over in ranges that travel with the window, so a step
costs the same on a long line as on a short one.

Channels of a stage table: J (A into the stage's output terminal), Cii, Cio,
Coi, Coo (F); see obrin.dcalc.csm.
"""
from __future__ import annotations

import time

import numpy as np
from numba import njit
from numba.core import event


class _CompilerClock(event.Listener):
    """Wall time inside numba's compiler lock, outermost holds only (the
    lock is re-entered for every function a compiled one calls)."""

    def __init__(self):
        self.depth = 0
        self.t0 = 0.0
        self.seconds = 0.0

    def on_start(self, ev):
        if self.depth == 0:
            self.t0 = time.perf_counter()
        self.depth += 1

    def on_end(self, ev):
        self.depth -= 1
        if self.depth == 0:
            self.seconds += time.perf_counter() - self.t0


# installed before any function below is first called, so a solve can
# tell the time numba took to make them ready from its own
_CLOCK = _CompilerClock()
event.register("numba:compiler_lock", _CLOCK)


def compiler_seconds() -> float:
    """Seconds numba has spent so far in this process making compiled
    functions ready: compiling them (a first run, or after their source
    changed) or loading them from its disk cache. Set-up, not solving: a
    solve reports the difference over its call apart from its own time."""
    return _CLOCK.seconds


@njit(cache=True)
def _lookup(coef, stride, tab, x0, rx, y0, ry, nx, ny, vi, vo, out, wts):
    """Bilinear J, Cii, Cio, Coi, Coo at (vi, vo) into out[0:5]; dJ/dvi, dJ/dvo into out[5:7].
    wts: the instance's weight of each basis channel (5 on): their weighted
    sum, and its derivatives, are added to J (a mismatch draw)."""
    u = (vi - x0) * rx
    w = (vo - y0) * ry
    i = int(u)
    if i < 0:
        i = 0
    elif i > nx - 2:
        i = nx - 2
    j = int(w)
    if j < 0:
        j = 0
    elif j > ny - 2:
        j = ny - 2
    fu = u - i
    fw = w - j
    k = tab * stride + i * (ny - 1) + j
    for c in range(5):
        a = coef[k, 0, c]
        bx = coef[k, 1, c]
        by = coef[k, 2, c]
        bxy = coef[k, 3, c]
        dy = by + bxy * fu
        out[c] = a + bx * fu + dy * fw
        if c == 0:
            out[5] = (bx + bxy * fw) * rx
            out[6] = dy * ry
    for m in range(wts.shape[0]):
        wm = wts[m]
        if wm == 0.0:
            continue
        a = coef[k, 0, 5 + m]
        bx = coef[k, 1, 5 + m]
        by = coef[k, 2, 5 + m]
        bxy = coef[k, 3, 5 + m]
        dy = by + bxy * fu
        out[0] += wm * (a + bx * fu + dy * fw)
        out[5] += wm * (bx + bxy * fw) * rx
        out[6] += wm * dy * ry


@njit(cache=True)
def _supply(scoef, stride, tab, x0, rx, y0, ry, nx, ny, vi, vo, out):
    """Bilinear Jsup, Cvi, Cvo (obrin.dcalc.csm_supply) at (vi, vo) into out[0:3]."""
    u = (vi - x0) * rx
    w = (vo - y0) * ry
    i = int(u)
    if i < 0:
        i = 0
    elif i > nx - 2:
        i = nx - 2
    j = int(w)
    if j < 0:
        j = 0
    elif j > ny - 2:
        j = ny - 2
    fu = u - i
    fw = w - j
    k = tab * stride + i * (ny - 1) + j
    for c in range(3):
        out[c] = (scoef[k, 0, c] + scoef[k, 1, c] * fu
                  + (scoef[k, 2, c] + scoef[k, 3, c] * fu) * fw)


@njit(cache=True)
def fill_pattern(pat):
    """Fill of an LU without pivoting on a band pattern pat (n, 2bw+1), in place."""
    n = pat.shape[0]
    bw = (pat.shape[1] - 1) // 2
    for kk in range(n):
        top = min(kk + bw + 1, n)
        for i in range(kk + 1, top):
            if pat[i, bw + kk - i]:
                for j in range(kk + 1, top):
                    if pat[kk, bw + j - kk]:
                        pat[i, bw + j - i] = True
    return pat


@njit(cache=True)
def integrate(Gb, pat_ptr, pat_col, pat_up, low_ptr, low_row, gu, Cn, blk_row0, row_blk,
              Cq, q_blk, q_rows, st_tab, st_in, st_out, st_blo, st_bhi,
              st_slot, st_w, coef, grid, rising, t_ramp0, ramp, vdd, h, bdf, t_stop, newton, tol_v,
              eps_on, eps_off, guard, window, meas_row, levels, rec_rows, rec_dt,
              meas_tap, follow, ref_slot, merge_tap, merge_tol, snap,
              out_cross, out_steps, out_merged, out_newton, out_work, out_waves, out_final,
              out_solved, scoef, charge, out_charge, out_settled):
    """Every instance e of the batch, one after another.

    Gb (n, 2bw+1): G band, Gb[i, bw + j - i] = G[i, j], the port conductance
    gu on the diagonal too; the LU's fill pattern (fill_pattern): row i's
    columns pat_col[pat_ptr[i]:pat_ptr[i + 1]] (sorted; those right of the
    diagonal from pat_up[i]) and column k's rows below the diagonal
    low_row[low_ptr[k]:low_ptr[k + 1]]; gu (n,); Cn (E, n) grounded C; blk_row0 (nb+1,);
    Cq (NQ,), q_blk (NQ,) non-decreasing, q_rows (NQ, K): network rows each
    private node couples to (-1: none); stages sorted by st_blo: table, in
    and out terminal (0..n-1 a network row, n + q a private node), block
    span, st_slot (T,): the slot of the network terminal in its private
    node's q_rows, st_w (T, M): each stage's weights of its table's M
    basis channels (mismatch draws; M = 0: none). grid: (x0, rx, y0, ry,
    nx, ny, stride). bdf: (a0, b1, b2, b3). meas_row non-decreasing; levels: fractions of vdd timed at every
    meas_row (first crossing in the edge's direction). Waves of rec_rows are
    sampled every rec_dt.
    A batch of questions that differ only in their input edge: instance e
    with follow[e] = r >= 0 is the same edge as the earlier instance r, whose
    whole state is kept (ref_slot[r], snap (slots, taps, 4, N)) at the four
    steps around each tap's mid crossing (meas_tap: the tap of each timed
    row, -1 for none). From tap merge_tap on, when e crosses a tap at the
    same state as r did (every awake node within merge_tol, r's state
    interpolated at the shifted time), the line ahead cannot tell them apart:
    e's remaining crossings are r's, shifted.
    Writes out_cross (E, M, L), out_merged (E,): the tap at which a question
    took its reference's crossings (-1: none), out_steps (steps taken; -k:
    Newton failed at step k), out_newton (most iterations), out_work (E, 2):
    rows solved and Newton iterations, summed over steps, out_waves (E, S,
    R), out_final (E, n + NQ), out_solved (E, R, 2): the span (first, last
    step's time) over which each recorded row was solved. Outside it the
    row's wave holds a value nobody solved: its initial rail before the
    window reached it, its last value once it slept or the question ended.
    charge: also the VDD charge of every stage over the edge into
    out_charge (E,) (C), from the supply tables scoef (stage tables' order
    and grid; Jsup, Cvi, Cvo): each step, every stage with a terminal
    awake adds h Jsup + Cvi dv_in + Cvo dv_out at its solved state (the
    rectangle rule: the currents are zero at both ends of an edge). A
    question then runs on past its last crossing until every node awake
    is within eps_off of its final rail (out_settled[e]; never, by t_stop:
    False). Merging (follow) is the caller's to turn off."""
    n = Gb.shape[0]
    bw = (Gb.shape[1] - 1) // 2
    NQ = Cq.shape[0]
    NT = st_tab.shape[0]
    nb = blk_row0.shape[0] - 1
    K = q_rows.shape[1]
    E = rising.shape[0]
    M = meas_row.shape[0]
    L = levels.shape[0]
    R = rec_rows.shape[0]
    S = out_waves.shape[1]
    x0g, rx, y0g, ry = grid[0], grid[1], grid[2], grid[3]
    nx, ny, stride = int(grid[4]), int(grid[5]), int(grid[6])
    a0h = bdf[0] / h
    b1 = bdf[1] / h
    b2 = bdf[2] / h
    b3 = bdf[3] / h
    p1, p2, p3 = 3.0, -3.0, 1.0          # quadratic extrapolation through the last three steps
    n_max = int(np.ceil(t_stop / h))
    N = n + NQ
    x = np.empty(N)
    xp1 = np.empty(N)
    xp2 = np.empty(N)
    xp3 = np.empty(N)
    init = np.empty(N)
    hist = np.empty(N)
    on = np.zeros(N, np.bool_)
    res = np.empty(n)
    dx = np.empty(n)
    band = np.empty((n, 2 * bw + 1))
    rq = np.empty(NQ)
    dqq = np.empty(NQ)
    pc_rq = np.empty((NQ, K))
    pc_qr = np.empty((NQ, K))
    f = np.empty(7)
    fs = np.empty(3)
    nfound = np.zeros(M, np.int64)
    KT = snap.shape[1]
    pend = np.zeros(KT, np.int64)
    snap_t = np.full((snap.shape[0], KT), np.nan)
    snap_t0 = np.zeros((snap.shape[0], KT))
    for e in range(E):
        up = rising[e]
        v0 = 0.0 if up else vdd
        sgn = 1.0 if up else -1.0
        for i in range(n):
            init[i] = v0
        for q in range(NQ):
            init[n + q] = vdd - v0       # every stage inverts: a private node starts opposite
        for i in range(N):
            x[i] = init[i]
            xp1[i] = init[i]
            xp2[i] = init[i]
            xp3[i] = init[i]
            on[i] = False
        lvl = levels * vdd
        for m in range(M):
            nfound[m] = 0
            for l in range(L):
                out_cross[e, m, l] = np.nan
        hi = nb - 1
        if window:
            hi = 1 if nb > 1 else 0
        r0 = 0
        r1 = blk_row0[hi + 1]
        for i in range(r1):
            on[i] = True
        q0 = 0
        q1 = 0
        while q1 < NQ and q_blk[q1] <= hi:
            on[n + q1] = True
            q1 += 1
        s0 = 0
        s1 = 0
        while s1 < NT and st_blo[s1] <= hi:
            s1 += 1
        m0 = 0
        m1 = 0
        wave = 0
        ref = follow[e]
        rslot = ref_slot[e]
        merged_at = -1
        merged_shift = 0.0
        for j in range(KT):
            pend[j] = 0
            if rslot >= 0:
                snap_t[rslot, j] = np.nan
        found = 0
        qsum = 0.0
        settled = False
        most = 0
        work = 0
        iters = 0
        status = 0
        k = 0
        rec_k = 0
        if R > 0:
            for r in range(R):
                out_waves[e, 0, r] = x[rec_rows[r]]
                out_solved[e, r, 0] = np.nan
                out_solved[e, r, 1] = np.nan
            rec_k = 1
        while k < n_max:
            k += 1
            t = k * h
            t1 = t - h
            s = (t - t_ramp0[e]) / ramp[e]
            if s < 0.0:
                s = 0.0
            elif s > 1.0:
                s = 1.0
            u = v0 + sgn * vdd * s
            for i in range(r0, r1):
                if on[i]:
                    hist[i] = b1 * xp1[i] - b2 * xp2[i] + b3 * xp3[i]
                    x[i] = p1 * xp1[i] + p2 * xp2[i] + p3 * xp3[i]
            for q in range(q0, q1):
                j = n + q
                if on[j]:
                    hist[j] = b1 * xp1[j] - b2 * xp2[j] + b3 * xp3[j]
                    x[j] = p1 * xp1[j] + p2 * xp2[j] + p3 * xp3[j]
            it = 0
            worst = 0.0
            while True:
                it += 1
                # linear network rows of the window; a sleeping row is an identity row
                for i in range(r0, r1):
                    for p_ in range(pat_ptr[i], pat_ptr[i + 1]):
                        band[i, bw + pat_col[p_] - i] = 0.0
                    if not on[i]:
                        band[i, bw] = 1.0
                        res[i] = 0.0
                        continue
                    acc = -gu[i] * u + Cn[e, i] * (a0h * x[i] - hist[i])
                    for p_ in range(pat_ptr[i], pat_ptr[i + 1]):
                        j = pat_col[p_]
                        g = Gb[i, bw + j - i]
                        acc += g * x[j]
                        if on[j] and r0 <= j < r1:
                            band[i, bw + j - i] = g
                    band[i, bw] += a0h * Cn[e, i]
                    res[i] = acc
                for q in range(q0, q1):
                    if on[n + q]:
                        rq[q] = Cq[q] * (a0h * x[n + q] - hist[n + q])
                        dqq[q] = a0h * Cq[q]
                        for c in range(K):
                            pc_rq[q, c] = 0.0
                            pc_qr[q, c] = 0.0
                # cell stages with a terminal awake
                for s_ in range(s0, s1):
                    a = st_in[s_]
                    b = st_out[s_]
                    a_on = on[a] and (a >= n or a < r1)
                    b_on = on[b] and (b >= n or b < r1)
                    if not (a_on or b_on):
                        continue
                    va = x[a]
                    vb = x[b]
                    Da = (a0h * va - hist[a]) if a_on else 0.0
                    Db = (a0h * vb - hist[b]) if b_on else 0.0
                    _lookup(coef, stride, st_tab[s_], x0g, rx, y0g, ry, nx, ny, va, vb, f, st_w[s_])
                    Ia = f[1] * Da + f[2] * Db
                    Ib = f[0] + f[3] * Da + f[4] * Db
                    dIa_a = a0h * f[1]
                    dIa_b = a0h * f[2]
                    dIb_a = f[5] + a0h * f[3]
                    dIb_b = f[6] + a0h * f[4]
                    slot = st_slot[s_]
                    if a < n and b < n:
                        if a_on:
                            res[a] += Ia
                            band[a, bw] += dIa_a
                            if b_on:
                                band[a, bw + b - a] += dIa_b
                        if b_on:
                            res[b] += Ib
                            band[b, bw] += dIb_b
                            if a_on:
                                band[b, bw + a - b] += dIb_a
                    elif a < n:                   # network input, private output
                        q = b - n
                        if a_on:
                            res[a] += Ia
                            band[a, bw] += dIa_a
                            if b_on:
                                pc_rq[q, slot] += dIa_b
                        if b_on:
                            rq[q] += Ib
                            dqq[q] += dIb_b
                            if a_on:
                                pc_qr[q, slot] += dIb_a
                    else:                         # private input, network output
                        q = a - n
                        if a_on:
                            rq[q] += Ia
                            dqq[q] += dIa_a
                            if b_on:
                                pc_qr[q, slot] += dIa_b
                        if b_on:
                            res[b] += Ib
                            band[b, bw] += dIb_b
                            if a_on:
                                pc_rq[q, slot] += dIb_a
                # private nodes into the band
                for q in range(q0, q1):
                    if not on[n + q]:
                        continue
                    piv = dqq[q]
                    for c1 in range(K):
                        i1 = q_rows[q, c1]
                        if i1 < r0 or i1 >= r1 or pc_rq[q, c1] == 0.0 or not on[i1]:
                            continue
                        w1 = pc_rq[q, c1] / piv
                        res[i1] -= w1 * rq[q]
                        for c2 in range(K):
                            i2 = q_rows[q, c2]
                            if i2 < r0 or i2 >= r1 or not on[i2]:
                                continue
                            band[i1, bw + i2 - i1] -= w1 * pc_qr[q, c2]
                # LU without pivoting on rows r0..r1-1, over the band's fill pattern only
                for kk in range(r0, r1):
                    piv = band[kk, bw]
                    for p_ in range(low_ptr[kk], low_ptr[kk + 1]):
                        i = low_row[p_]
                        if i >= r1:
                            break
                        l_ = band[i, bw + kk - i]
                        if l_ != 0.0:
                            l_ /= piv
                            for pu in range(pat_up[kk], pat_ptr[kk + 1]):
                                j = pat_col[pu]
                                if j >= r1:
                                    break
                                band[i, bw + j - i] -= l_ * band[kk, bw + j - kk]
                            res[i] -= l_ * res[kk]
                worst = 0.0
                for i in range(r1 - 1, r0 - 1, -1):
                    acc = res[i]
                    for pu in range(pat_up[i], pat_ptr[i + 1]):
                        j = pat_col[pu]
                        if j >= r1:
                            break
                        acc -= band[i, bw + j - i] * dx[j]
                    dx[i] = acc / band[i, bw]
                    x[i] -= dx[i]
                    if abs(dx[i]) > worst:
                        worst = abs(dx[i])
                for q in range(q0, q1):
                    if not on[n + q]:
                        continue
                    acc = rq[q]
                    for c in range(K):
                        i1 = q_rows[q, c]
                        if r0 <= i1 < r1:
                            acc -= pc_qr[q, c] * dx[i1]
                    dq = acc / dqq[q]
                    x[n + q] -= dq
                    if abs(dq) > worst:
                        worst = abs(dq)
                if worst < tol_v or it >= newton:
                    break
            work += r1 - r0
            iters += it
            if worst >= tol_v:
                status = -k
                break
            if it > most:
                most = it
            if charge:
                for s_ in range(s0, s1):
                    a = st_in[s_]
                    b = st_out[s_]
                    a_on = on[a] and (a >= n or a < r1)
                    b_on = on[b] and (b >= n or b < r1)
                    if not (a_on or b_on):
                        continue
                    _supply(scoef, stride, st_tab[s_], x0g, rx, y0g, ry, nx, ny, x[a], x[b], fs)
                    qsum += h * fs[0] + fs[1] * (x[a] - xp1[a]) + fs[2] * (x[b] - xp1[b])
            for r in range(R):
                if on[rec_rows[r]]:
                    if out_solved[e, r, 0] != out_solved[e, r, 0]:
                        out_solved[e, r, 0] = t1
                    out_solved[e, r, 1] = t
            # a reference keeps its whole state at the steps around each tap's mid crossing
            if rslot >= 0:
                for j in range(KT):
                    if pend[j] > 0:
                        for i in range(N):
                            snap[rslot, j, 4 - pend[j], i] = x[i]
                        pend[j] -= 1
            # first crossings of every timed row in the window
            while m1 < M and meas_row[m1] < r1:
                m1 += 1
            merged = False
            for m in range(m0, m1):
                i = meas_row[m]
                if nfound[m] == L or not on[i]:
                    continue
                va = xp1[i]
                vb = x[i]
                for l in range(L):
                    if out_cross[e, m, l] == out_cross[e, m, l]:
                        continue
                    hit = (va < lvl[l] <= vb) if up else (va > lvl[l] >= vb)
                    if hit:
                        tc_ = t1 + (lvl[l] - va) / (vb - va) * h
                        out_cross[e, m, l] = tc_
                        nfound[m] += 1
                        found += 1
                        if l == 1 and row_blk[i] > wave:
                            wave = row_blk[i]
                        j = meas_tap[m]
                        if l != 1 or j < 0:
                            continue
                        if rslot >= 0:
                            snap_t[rslot, j] = tc_
                            snap_t0[rslot, j] = t1
                            for i2 in range(N):
                                snap[rslot, j, 0, i2] = xp1[i2] if on[i2] else x[i2]
                                snap[rslot, j, 1, i2] = x[i2]
                            pend[j] = 2
                        if ref >= 0 and j >= merge_tap and not merged:
                            rs = ref_slot[ref]
                            if snap_t[rs, j] != snap_t[rs, j]:
                                continue
                            # the same state a time shift later? compare at this step
                            shift = tc_ - snap_t[rs, j]
                            uu = (t - shift - snap_t0[rs, j]) / h
                            w0 = -(uu - 1.0) * (uu - 2.0) * (uu - 3.0) / 6.0
                            w1 = uu * (uu - 2.0) * (uu - 3.0) / 2.0
                            w2 = -uu * (uu - 1.0) * (uu - 3.0) / 2.0
                            w3 = uu * (uu - 1.0) * (uu - 2.0) / 6.0
                            dmax = 0.0
                            for i2 in range(N):
                                if not on[i2]:
                                    continue
                                vr = (w0 * snap[rs, j, 0, i2] + w1 * snap[rs, j, 1, i2]
                                      + w2 * snap[rs, j, 2, i2] + w3 * snap[rs, j, 3, i2])
                                dd = abs(x[i2] - vr)
                                if dd > dmax:
                                    dmax = dd
                            if dmax < merge_tol:
                                merged = True
                                merged_at = j
                                merged_shift = shift
            while m0 < m1 and nfound[m0] == L:
                m0 += 1
            while R > 0 and rec_k < S and rec_k * rec_dt <= t:
                fr = (rec_k * rec_dt - t1) / h
                for r in range(R):
                    i = rec_rows[r]
                    out_waves[e, rec_k, r] = xp1[i] + fr * (x[i] - xp1[i])
                rec_k += 1
            for i in range(r0, r1):
                if on[i]:
                    xp3[i] = xp2[i]
                    xp2[i] = xp1[i]
                    xp1[i] = x[i]
            for q in range(q0, q1):
                j = n + q
                if on[j]:
                    xp3[j] = xp2[j]
                    xp2[j] = xp1[j]
                    xp1[j] = x[j]
            if merged:
                # the rest of this question is the reference's, shifted in time
                for m in range(M):
                    for l in range(L):
                        if out_cross[e, m, l] != out_cross[e, m, l]:
                            out_cross[e, m, l] = out_cross[ref, m, l] + merged_shift
                found = M * L
            if found == M * L:
                if not charge:
                    break
                # the charge runs on until every node awake sits at its final rail
                settled = hi == nb - 1
                for i in range(r0, r1):
                    if settled and on[i] and abs(x[i] - (vdd - init[i])) >= eps_off:
                        settled = False
                for q in range(q0, q1):
                    if settled and on[n + q] and abs(x[n + q] - (vdd - init[n + q])) >= eps_off:
                        settled = False
                if settled:
                    break
            if not window:
                continue
            # wake the next block once the front block moves
            if hi < nb - 1:
                moved = False
                for i in range(blk_row0[hi], blk_row0[hi + 1]):
                    if abs(x[i] - init[i]) > eps_on:
                        moved = True
                for q in range(q0, q1):
                    if q_blk[q] == hi and abs(x[n + q] - init[n + q]) > eps_on:
                        moved = True
                if moved:
                    hi += 1
                    for i in range(r1, blk_row0[hi + 1]):
                        on[i] = True
                    r1 = blk_row0[hi + 1]
                    while q1 < NQ and q_blk[q1] <= hi:
                        on[n + q1] = True
                        q1 += 1
                    while s1 < NT and st_blo[s1] <= hi:
                        s1 += 1
            # put settled nodes behind the edge to sleep, once the input is over
            if s < 1.0:
                continue
            for j in range(r0, r1 + (q1 - q0)):
                i = j if j < r1 else n + q0 + (j - r1)
                if not on[i]:
                    continue
                if (row_blk[i] if i < n else q_blk[i - n]) > wave - guard:
                    continue
                fin = vdd - init[i]
                if abs(x[i] - fin) < eps_off and abs(x[i] - xp2[i]) < eps_off:
                    on[i] = False
                    xp1[i] = x[i]
                    xp2[i] = x[i]
                    xp3[i] = x[i]
            while r0 < r1 and not on[r0]:
                r0 += 1
            while q0 < q1 and not on[n + q0]:
                q0 += 1
            while s0 < s1 and not on[st_in[s0]] and not on[st_out[s0]]:
                s0 += 1
        out_steps[e] = k if status == 0 else status
        out_charge[e] = qsum
        out_settled[e] = settled
        out_merged[e] = merged_at
        out_newton[e] = most
        out_work[e, 0] = work
        out_work[e, 1] = iters
        if R > 0:
            for kk in range(rec_k, S):
                for r in range(R):
                    out_waves[e, kk, r] = x[rec_rows[r]]
        for i in range(N):
            out_final[e, i] = x[i]
