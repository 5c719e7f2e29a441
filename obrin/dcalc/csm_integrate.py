"""The current-source models' integrator: a linear network (eliminated) and
stage instances (Newton), BDF2 at a fixed step; the crossings it measures;
one cell driving a capacitive load or a network of its own (the
characterisation set-up, batched). The equations: obrin.dcalc.csm."""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from .csm import _CII, _CIO, _COI, _COO, _J, CsmError, CsmModel

# ----------------------------------------------------------------------------
# the integrator: a linear network (eliminated) and stage instances (Newton)
# ----------------------------------------------------------------------------

def _bdf2():
    """v'(t_k+1) ~ (a0 v_k+1 - a1 v_k + a2 v_k-1) / h with a fixed step."""
    return 1.5, 2.0, 0.5


@dataclass
class _Circuit:
    """E independent copies (a batch) of one topology.

    Network: n unknown nodes, (G + a0/h C) precomputed as Ainv (E, n, n), the
    port's conductance column bu (E, n), grounded C Cd (E, n) or, for a
    reduced network, its full C matrix (E, n, n). Device nodes:
    the network nodes P (rows into the network) where stage currents enter,
    then internal nodes Q (with a linear grounded C Cq (E, NQ), maybe 0), then
    one slot for the port itself. groups: (StageTables, in_idx, out_idx) with
    indices into that node list (index N = len(P) + NQ is the port)."""
    Ainv: np.ndarray
    bu: np.ndarray
    Cd: np.ndarray
    P: np.ndarray
    Cq: np.ndarray
    groups: list


class _Stacked:
    """Several merged stage tables on one grid, looked up together: one gather
    per Newton iteration for every stage terminal of the circuit."""

    def __init__(self, tables: list):
        grids = [t.merged for t in tables]
        g0 = grids[0]
        for g in grids[1:]:
            if (g.x0, g.dx, g.y0, g.dy, g.values.shape) != (g0.x0, g0.dx, g0.y0, g0.dy,
                                                              g0.values.shape):
                raise CsmError("CSM tables on different grids cannot be solved together; "
                               "measure them with the same dc_step and margin")
        self.x0, self.y0, self.rx, self.ry = g0.x0, g0.y0, 1.0 / g0.dx, 1.0 / g0.dy
        self.nx, self.ny = g0.nx, g0.ny
        # every table padded with zero channels to the most basis channels of any
        width = max(g.values.shape[-1] for g in grids)
        self.basis = width - 5

        def padded(a):
            return np.pad(a, [(0, 0)] * (a.ndim - 1) + [(0, width - a.shape[-1])])
        # (table, i, j, 4 coefficients, channel) flattened over (table, i, j)
        coef = np.stack([np.stack([padded(g._a), padded(g._bx), padded(g._by), padded(g._bxy)],
                                  axis=-2) for g in grids])
        self.coef = coef.reshape(-1, 4, coef.shape[-1])
        self.stride = (self.nx - 1) * (self.ny - 1)

    def __call__(self, tab, x, y):
        """f, df/dx, df/dy at (x, y) of table tab (each broadcast alike): (..., channels)."""
        u = (x - self.x0) * self.rx
        w = (y - self.y0) * self.ry
        i = np.minimum(np.maximum(u.astype(np.intp), 0), self.nx - 2)
        j = np.minimum(np.maximum(w.astype(np.intp), 0), self.ny - 2)
        fu = (u - i)[..., None]
        fw = (w - j)[..., None]
        c = self.coef[tab * self.stride + i * (self.ny - 1) + j]
        a, bx, by, bxy = c[..., 0, :], c[..., 1, :], c[..., 2, :], c[..., 3, :]
        dy = by + bxy * fu
        return a + bx * fu + dy * fw, (bx + bxy * fw) * self.rx, dy * self.ry


def _integrate(c: _Circuit, u_of, h: float, n_steps: int, x_init, V_init, rec_net, rec_dev,
               newton: int = 12, tol_v: float = 1e-7, done=None, check_every: int = 200):
    """BDF2 at step h from a quiet start (x_init, V_init held since t = -inf).
    rec_net: network rows to record (-1: the port); rec_dev: device-node
    indices to record. done(out_net so far): every check_every steps, whether
    everything wanted has happened; the solve then ends there (what it
    recorded is what the full n_steps would have recorded up to that step).
    Returns t, rec_net waves (steps, E, k), rec_dev waves, the most Newton
    iterations any step took."""
    a0, a1, a2 = (a / h for a in _bdf2())
    E, n = c.Cd.shape[:2]
    NP = c.P.size
    NQ = c.Cq.shape[1]
    N = NP + NQ
    Zpp = c.Ainv[:, c.P][:, :, c.P]          # (E, NP, NP): volts at P per amp drawn at P
    Zxp = c.Ainv[:, :, c.P]                  # (E, n, NP)
    tables = list({id(g[0]): g[0] for g in c.groups}.values())
    if any(t.basis is not None for t in tables):
        raise CsmError("stage tables with mismatch channels are solved by the banded answer "
                       "(obrin.line.csm_banded) alone")
    slot = {id(tb): k for k, tb in enumerate(tables)}
    stack = _Stacked(tables)
    tab = np.concatenate([np.full(g[1].size, slot[id(g[0])]) for g in c.groups])
    tin = np.concatenate([g[1] for g in c.groups])
    tout = np.concatenate([g[2] for g in c.groups])
    T = tin.size
    # currents: [into inputs | into outputs] (E, 2T) -> nodes (E, N); the port column dropped
    S_cur = np.zeros((2 * T, N + 1))
    S_cur[np.arange(T), tin] = 1.0
    S_cur[T + np.arange(T), tout] = 1.0
    S_cur = S_cur[:, :N]
    # derivatives: [dIin/dvin | dIin/dvout | dIout/dvin | dIout/dvout] (E, 4T) -> Jacobian entries
    rows = np.concatenate([tin, tin, tout, tout])
    cols = np.concatenate([tin, tout, tin, tout])
    keep = (rows < N) & (cols < N)
    flat = rows * N + cols
    upos, inv = np.unique(flat[keep], return_inverse=True)
    S_jac = np.zeros((4 * T, upos.size))
    S_jac[np.nonzero(keep)[0], inv] = 1.0
    eyeP = np.eye(NP)
    dq = a0 * c.Cq                                           # (E, NQ)
    qdiag = (NP + np.arange(NQ)) * N + NP + np.arange(NQ)

    t = np.arange(n_steps + 1) * h
    x, x_p = x_init.copy(), x_init.copy()
    V, V_p = V_init.copy(), V_init.copy()
    u = u_of(t[0])
    u_p = u.copy()
    rec_net = np.asarray(rec_net)
    net_rows = np.clip(rec_net, 0, None)
    on_port = rec_net < 0
    out_net = np.empty((n_steps + 1, E, rec_net.size))
    out_dev = np.empty((n_steps + 1, E, len(rec_dev)))
    out_net[0] = np.where(on_port, u[:, None], x[:, net_rows])
    out_dev[0] = V[:, rec_dev]
    most = 0
    cur = np.empty((E, 2 * T))
    dcur = np.empty((E, 4 * T))
    dI = np.zeros((E, N * N))
    for k in range(1, n_steps + 1):
        u_n = u_of(t[k])
        hist = a1 * x - a2 * x_p
        hist = np.matmul(c.Cd, hist[..., None])[..., 0] if c.Cd.ndim == 3 else c.Cd * hist
        x0 = np.matmul(c.Ainv, (c.bu * u_n[:, None] + hist)[..., None])[..., 0]
        hV = np.concatenate([a1 * V - a2 * V_p, (a1 * u - a2 * u_p)[:, None]], axis=1)
        x0P = x0[:, c.P]
        Vn = 2.0 * V - V_p
        for it in range(newton):
            Ve = np.concatenate([Vn, u_n[:, None]], axis=1)
            D = a0 * Ve - hV
            vi, vo, Di, Do = Ve[:, tin], Ve[:, tout], D[:, tin], D[:, tout]
            f, fi, fo = stack(tab, vi, vo)
            cii, cio, coi, coo = f[..., _CII], f[..., _CIO], f[..., _COI], f[..., _COO]
            cur[:, :T] = cii * Di + cio * Do
            cur[:, T:] = f[..., _J] + coi * Di + coo * Do
            dcur[:, :T] = a0 * cii
            dcur[:, T:2 * T] = a0 * cio
            dcur[:, 2 * T:3 * T] = fi[..., _J] + a0 * coi
            dcur[:, 3 * T:] = fo[..., _J] + a0 * coo
            I = cur @ S_cur                                   # (E, N) into the devices
            dI[:, upos] = dcur @ S_jac
            dI[:, qdiag] += dq
            dIm = dI.reshape(E, N, N)
            IP = I[:, :NP]
            R = np.concatenate([Vn[:, :NP] - x0P + np.matmul(Zpp, IP[..., None])[..., 0],
                                I[:, NP:] + c.Cq * D[:, NP:N]], axis=1)
            Jac = np.concatenate([np.matmul(Zpp, dIm[:, :NP, :]), dIm[:, NP:, :]], axis=1)
            Jac[:, :NP, :NP] += eyeP
            step = np.linalg.solve(Jac, R[..., None])[..., 0]
            Vn = Vn - step
            worst = np.abs(step).max()
            if worst < tol_v:
                break
        else:
            raise CsmError(f"step {k} (t = {t[k]:.4g} s): Newton did not converge in {newton} "
                           f"iterations (last update {worst:.3g} V)")
        most = max(most, it + 1)
        IP = IP - np.matmul(dIm[:, :NP, :], step[..., None])[..., 0]   # currents at the final Vn
        x_p, x = x, x0 - np.matmul(Zxp, IP[..., None])[..., 0]
        V_p, V = V, Vn
        u_p, u = u, u_n
        out_net[k] = np.where(on_port, u[:, None], x[:, net_rows])
        out_dev[k] = V[:, rec_dev]
        if done is not None and k % check_every == 0 and done(out_net[:k + 1]):
            return t[:k + 1], out_net[:k + 1], out_dev[:k + 1], most
    return t, out_net, out_dev, most


def _crossings(t, w, level, rising):
    """First crossing of `level` in each column of w (steps, k), linear
    between samples; rising: bool per column. NaN where none."""
    d = w - level
    rising = np.broadcast_to(np.asarray(rising), d.shape[1:])
    up = (d[:-1] < 0) & (d[1:] >= 0)
    dn = (d[:-1] > 0) & (d[1:] <= 0)
    hit = np.where(rising, up, dn)
    any_ = hit.any(axis=0)
    i = np.argmax(hit, axis=0)
    k = np.arange(w.shape[1])
    w0, w1 = w[i, k], w[i + 1, k]
    with np.errstate(invalid="ignore", divide="ignore"):
        out = t[i] + (level - w0) / (w1 - w0) * (t[i + 1] - t[i])
    return np.where(any_, out, np.nan)


def edge_measure(t, w, vdd, rising, thresholds=(0.5, 0.2, 0.8)):
    """(t_mid, slew lo-hi) of every column of w; rising: bool or one per column."""
    mid, lo, hi = thresholds
    r = np.asarray(rising)
    t50 = _crossings(t, w, mid * vdd, r)
    a = _crossings(t, w, np.where(r, lo, hi) * vdd, r)
    b = _crossings(t, w, np.where(r, hi, lo) * vdd, r)
    return t50, b - a


# ----------------------------------------------------------------------------
# the cell on a capacitive load (the characterisation set-up), batched
# ----------------------------------------------------------------------------

def input_edge(slew, in_edge: str, vdd: float, thresholds, wave=None, t0: float = 5e-12):
    """The input edge of each batch entry (lo-hi time slew[e]) from t0: an
    ideal linear ramp (wave None), or the driver waveform a Liberty declares
    (obrin.liberty.model.DriverWaveform: its times at slew[e], its
    normalized voltages, piecewise linear between them as the
    characterisation's pwl source). Returns u_of(t) -> (E,) input volts, the
    time each entry crosses the input threshold, and the edge's full length."""
    slew = np.asarray(slew, float)
    mid, lo, hi = thresholds
    rising = in_edge == "rise"
    v_in0 = 0.0 if rising else vdd
    sign = 1.0 if rising else -1.0
    f_mid = mid if rising else 1.0 - mid        # the fraction of the swing covered at mid
    if wave is None:
        ramp = slew / (hi - lo)
        u_of = lambda tt: v_in0 + sign * vdd * np.clip((tt - t0) / ramp, 0.0, 1.0)
        return u_of, t0 + ramp * f_mid, ramp
    frac = np.asarray(wave.index_2, float)
    if np.any(np.diff(frac) <= 0) or frac[0] != 0.0 or frac[-1] != 1.0:
        raise CsmError(f"driver waveform {wave.name}: normalized voltages must rise from 0 to 1")
    times = np.stack([wave.times(float(x)) for x in slew]) + t0      # (E, L)
    if np.any(np.diff(times, axis=1) < 0):
        raise CsmError(f"driver waveform {wave.name}: times fall with the voltage")
    rows = np.arange(slew.size)
    L = frac.size

    def u_of(tt):
        k = np.clip(np.sum(times <= tt, axis=1) - 1, 0, L - 2)
        ta, tb = times[rows, k], times[rows, k + 1]
        u = np.where(tb > ta, (tt - ta) / np.where(tb > ta, tb - ta, 1.0), 1.0)
        f = np.where(tt <= times[:, 0], 0.0, np.where(tt >= times[:, -1], 1.0,
                     frac[k] + np.clip(u, 0.0, 1.0) * (frac[k + 1] - frac[k])))
        return v_in0 + sign * vdd * f

    t_mid = np.array([np.interp(f_mid, frac, row) for row in times])
    return u_of, t_mid, times[:, -1] - t0


def simulate_load(model: CsmModel, slew, load, in_edge: str, h: float = 0.25e-12,
                  thresholds=(0.5, 0.2, 0.8), t_end: float | None = None, waves: bool = False,
                  input_wave=None):
    """The cell driven by an input edge (lo-hi time = slew; an ideal linear
    ramp, or the DriverWaveform input_wave) into a grounded C, as in
    characterisation: arrays of delay (output mid minus input mid) and output
    slew over the broadcast shape of slew and load. With waves=True also
    (t, v_out (steps, k), v_internal or None)."""
    slew, load = np.broadcast_arrays(np.asarray(slew, float), np.asarray(load, float))
    shape = slew.shape
    slew, load = slew.ravel(), load.ravel()
    if t_end is None:
        _, _, length = input_edge(slew, in_edge, model.vdd, thresholds, input_wave)
        t_end = 5e-12 + float(np.max(length)) + 150e-12 + 12e3 * (load.max() + 3e-15)
    d, s, t, out, internal = drive_network(model, slew, np.zeros((slew.size, 1, 1)), load[:, None],
                                           in_edge, h, thresholds, t_end, what="output",
                                           input_wave=input_wave, whole=waves)
    res = d.reshape(shape), s.reshape(shape)
    if waves:
        return res + (t, out, internal)
    return res


def drive_network(model: CsmModel, slew, G, C, in_edge: str, h: float, thresholds, t_end: float,
                  what: str = "driver pin", input_wave=None, whole: bool = False):
    """The cell driven by an input edge (lo-hi time slew[e]; an ideal linear
    ramp by default, the DriverWaveform input_wave if given) into a linear
    network of its own per batch entry e: conductances G (E, n, n) and
    grounded C (E, n), node 0 the cell's output pin. Returns delay (output
    mid minus input mid) and output slew per entry, then t, the output waves
    (steps, E) and the internal node's (or None): up to t_end if whole, else
    until every output has passed its last slew threshold (t_end at most)."""
    slew = np.asarray(slew, float)
    E, n = C.shape
    vdd = model.vdd
    rising = in_edge == "rise"
    n_steps = int(np.ceil(t_end / h))
    a0 = _bdf2()[0] / h
    v_in0 = 0.0 if rising else vdd
    u_of, t_in, _ = input_edge(slew, in_edge, vdd, thresholds, input_wave)
    ns = len(model.stages)
    # node list: P = [out], Q = [internal] (two stages), then the port (the input)
    NQ = ns - 1
    N = 1 + NQ
    # one instance per stage; the batch axis carries the E copies
    if ns == 2:
        groups = [(model.stages[0], np.array([N]), np.array([1])),
                  (model.stages[1], np.array([1]), np.array([0]))]
    else:
        groups = [(model.stages[0], np.array([N]), np.array([0]))]
    A = G + a0 * C[:, :, None] * np.eye(n)[None]
    c = _Circuit(Ainv=np.linalg.inv(A), bu=np.zeros((E, n)), Cd=C, P=np.array([0]),
                 Cq=np.zeros((E, NQ)), groups=groups)
    out_start = vdd - v_in0 if model.inverting else v_in0
    x_init = np.full((E, n), out_start)
    V_init = np.full((E, N), out_start)
    if NQ:
        V_init[:, 1] = vdd - out_start
    out_rising = (not rising) if model.inverting else rising
    mid, lo, hi = thresholds
    last = (hi if out_rising else lo) * vdd        # the output's last threshold to cross
    # every output past its last threshold: its crossings are all known
    done = lambda w: bool(((w[-1, :, 0] >= last) if out_rising else (w[-1, :, 0] <= last)).all())
    t, w, wd, _ = _integrate(c, u_of, h, n_steps, x_init, V_init, [0], list(range(N)),
                             done=None if whole else done)
    out = w[:, :, 0]
    t_out, s = edge_measure(t, out, vdd, out_rising, thresholds)
    if np.isnan(t_out).any() or np.isnan(s).any():
        raise CsmError(f"{model.cell}: {what} did not cross its thresholds within {t_end:.3g} s")
    return t_out - t_in, s, t, out, (wd[:, :, 1] if NQ else None)
