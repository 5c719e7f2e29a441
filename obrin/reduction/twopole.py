"""Two-pole moment matching of RC transfer functions and their time responses.

For an RC network driven by voltage sources every impulse response h_{n,p}(t)
is non-negative, so m1 < 0 < m2.  The all-pole [0/2] fit

    H(s) = m0 / (1 + b1 s + b2 s^2),  b1 = -m1/m0,  b2 = (m1^2 - m0 m2)/m0^2

has two real negative poles only when the response's spread lies between half
and all of that of a single exponential.  Near a port the response rises
quickly and has a long tail (b2 < 0: one pole in the right half plane), which
a zero absorbs: the [1/2] Pade fit (a0 + a1 s)/(1 + b1 s + b2 s^2) from m0..m3.
If that also fails, the single-pole Elmore model is used.  `fit` records which.

Responses to steps and saturated ramps are closed-form sums over real poles.
Delay and slew of a superposition of ramps from several ports are found by a
dense scan followed by brentq.
"""
from __future__ import annotations

from collections import Counter
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

from obrin import ObrinError

FITS = ("2pole", "pade12", "elmore", "direct")

# below this a moment-0 gain is round-off: the node is cut off from the port by other ports
M0_FLOOR = 1e-12


@dataclass(frozen=True)
class PoleResidue:
    """H(s) = direct + sum_i residues[i] / (s - poles[i]), real negative poles."""
    poles: np.ndarray
    residues: np.ndarray
    direct: float = 0.0
    fit: str = ""

    def __post_init__(self):
        object.__setattr__(self, "poles", np.atleast_1d(np.asarray(self.poles, dtype=float)))
        object.__setattr__(self, "residues", np.atleast_1d(np.asarray(self.residues, dtype=float)))

    @property
    def dc(self) -> float:
        return float(self.direct - np.sum(self.residues / self.poles))

    @property
    def tau_max(self) -> float:
        return float(np.max(-1.0 / self.poles)) if self.poles.size else 0.0

    @property
    def stable(self) -> bool:
        return bool(np.all(np.isfinite(self.poles)) and np.all(self.poles < 0))

    def H(self, s):
        s = np.asarray(s)
        return self.direct + np.sum(self.residues / (s[..., None] - self.poles), axis=-1)

    def moments(self, order: int = 3) -> np.ndarray:
        """Taylor coefficients about s = 0: 1/(s-p) = -sum s^k / p^(k+1)."""
        m = np.array([-np.sum(self.residues / self.poles ** (k + 1)) for k in range(order + 1)])
        m[0] += self.direct
        return m

    def step(self, t, t0: float = 0.0) -> np.ndarray:
        """Response to a unit step at t0."""
        tau = np.asarray(t, dtype=float) - t0
        on = tau >= 0
        x = np.where(on, tau, 0.0)[..., None] * self.poles
        y = self.direct + np.sum(self.residues / self.poles * np.expm1(x), axis=-1)
        return np.where(on, y, 0.0)

    def ramp(self, t, t0: float = 0.0, tr: float = 0.0) -> np.ndarray:
        """Response to a saturated ramp rising 0 -> 1 from t0 over tr (tr = 0: a step)."""
        if tr <= 0:
            return self.step(t, t0)
        tau = np.asarray(t, dtype=float) - t0
        p, k = self.poles, self.residues
        rising = (tau >= 0) & (tau < tr)
        # while rising: unit-slope ramp response / tr; expm1(x) - x kept accurate for small x
        x = np.where(rising, tau, 0.0)[..., None] * p
        y_rise = (self.direct * np.where(rising, tau, 0.0)
                  + np.sum(k / p ** 2 * _expm1_minus_x(x), axis=-1)) / tr
        # after: no large-term cancellation, the exponentials decay from the ramp's end
        after = tau >= tr
        x_end = np.where(after, tau - tr, 0.0)[..., None] * p
        y_after = self.dc + np.sum(k / p ** 2 * np.exp(x_end) * np.expm1(p * tr), axis=-1) / tr
        return np.where(rising, y_rise, np.where(after, y_after, 0.0))


def _expm1_minus_x(x: np.ndarray) -> np.ndarray:
    small = np.abs(x) < 1e-3
    xs = np.where(small, x, 0.0)
    series = xs * xs * (0.5 + xs * (1.0 / 6 + xs * (1.0 / 24 + xs / 120)))
    return np.where(small, series, np.expm1(np.where(small, 0.0, x)) - x)


def _two_poles(a0: float, a1: float, b1: float, b2: float, fit: str):
    """(a0 + a1 s)/(1 + b1 s + b2 s^2) as a pole-residue model, or None if not
    two real poles in the left half plane."""
    if not (np.isfinite(b1) and np.isfinite(b2) and b1 > 0 and b2 > 0):
        return None
    disc = b1 * b1 - 4.0 * b2
    if disc < 0:
        return None
    # a double pole has no simple-pole form; part it by a hair (1e-6 of b1)
    root = max(np.sqrt(disc), 1e-6 * b1)
    q = -0.5 * (b1 + root)           # stable root formula: no cancellation for small b2
    p_fast, p_slow = q / b2, 1.0 / q
    k_fast = (a0 + a1 * p_fast) / (b2 * (p_fast - p_slow))
    k_slow = (a0 + a1 * p_slow) / (b2 * (p_slow - p_fast))
    return PoleResidue(poles=np.array([p_slow, p_fast]), residues=np.array([k_slow, k_fast]),
                       direct=0.0, fit=fit)


def elmore_pole(m0: float, m1: float, name: str = "") -> PoleResidue:
    """Single pole with gain m0 and tau = -m1/m0 (the Elmore time constant)."""
    if abs(m0) < M0_FLOOR or m1 == 0:
        return PoleResidue(poles=np.zeros(0), residues=np.zeros(0),
                           direct=0.0 if abs(m0) < M0_FLOOR else float(m0), fit="direct")
    tau = -m1 / m0
    if not (np.isfinite(tau) and tau > 0):
        raise ObrinError(f"{name or 'transfer function'}: moments m0={m0:.6g}, m1={m1:.6g} "
                         f"give a non-positive Elmore tau {tau:.6g} s; not an RC response")
    return PoleResidue(poles=np.array([-1.0 / tau]), residues=np.array([m0 / tau]),
                       direct=0.0, fit="elmore")


def fit_two_pole(m, name: str = "") -> PoleResidue:
    """Two-pole model of one H_{node,port} from its moments m = (m0, m1, m2[, m3]).

    Order of trial: "2pole" [0/2] from m0..m2, then "pade12" [1/2] from m0..m3,
    then "elmore".  "direct" marks a constant transfer (m1 = 0: the port node
    itself, or a node the port cannot reach past other ports).
    """
    m = [float(v) for v in m]
    m0, m1 = m[0], m[1]
    if abs(m0) < M0_FLOOR or m1 == 0:
        return elmore_pole(m0, m1, name)
    if len(m) >= 3:
        m2 = m[2]
        b1 = -m1 / m0
        b2 = (m1 * m1 - m0 * m2) / (m0 * m0)
        got = _two_poles(m0, 0.0, b1, b2, "2pole")
        if got is not None:
            return got
    if len(m) >= 4:
        m2, m3 = m[2], m[3]
        det = m1 * m1 - m0 * m2
        if det != 0:
            b1 = (m0 * m3 - m1 * m2) / det
            b2 = (m2 * m2 - m1 * m3) / det
            a1 = m1 + m0 * b1
            got = _two_poles(m0, a1, b1, b2, "pade12")
            if got is not None:
                return got
    return elmore_pole(m0, m1, name)


def count_fits(models) -> Counter:
    """How many models used each fit; accepts a dict or an iterable of models."""
    if isinstance(models, dict):
        models = models.values()
    return Counter(m.fit for m in models)


@dataclass(frozen=True)
class Ramp:
    """A saturated input edge: 0 -> amp from t0 over tr (amp < 0 for a falling edge)."""
    t0: float
    tr: float
    amp: float = 1.0


class _Stacked:
    """Many (H, ramp) terms evaluated at a few times at once (the root
    search's single points): each term's poles and residues padded to the
    longest (a pad has residue 0, so it adds exactly 0) and summed term by
    term in the given order, as superpose does. On a long time grid the
    per-term loop of superpose is the faster."""

    def __init__(self, terms):
        terms = list(terms)
        n = max((h.poles.size for h, _ in terms), default=0)
        self.P = np.full((len(terms), n), -1.0)
        self.K = np.zeros((len(terms), n))
        for j, (h, _) in enumerate(terms):
            self.P[j, :h.poles.size], self.K[j, :h.poles.size] = h.poles, h.residues
        self.direct = np.array([h.direct for h, _ in terms], dtype=float)
        self.dc = np.array([h.dc for h, _ in terms], dtype=float)
        self.amp = np.array([u.amp for _, u in terms], dtype=float)
        self.t0 = np.array([u.t0 for _, u in terms], dtype=float)
        tr = np.array([u.tr for _, u in terms], dtype=float)
        self.step = tr <= 0
        self.tr = np.where(self.step, 1.0, tr)        # a step's own formula below
        self.kp = self.K / self.P
        self.kp2 = self.K / self.P ** 2
        self.tail = self.kp2 * np.expm1(self.P * self.tr[:, None])

    def __call__(self, t, v0: float = 0.0) -> np.ndarray:
        t = np.asarray(t, dtype=float)
        tau = t[..., None] - self.t0                          # (..., terms)
        on = tau >= 0
        x = np.where(on, tau, 0.0)[..., None] * self.P
        y_step = np.where(on, self.direct + np.sum(self.kp * np.expm1(x), axis=-1), 0.0)
        rising = on & (tau < self.tr)
        tau_r = np.where(rising, tau, 0.0)
        y_rise = (self.direct * tau_r
                  + np.sum(self.kp2 * _expm1_minus_x(tau_r[..., None] * self.P), axis=-1)) / self.tr
        after = tau >= self.tr
        x_end = np.where(after, tau - self.tr, 0.0)[..., None] * self.P
        y_after = self.dc + np.sum(np.exp(x_end) * self.tail, axis=-1) / self.tr
        y = np.where(self.step, y_step, np.where(rising, y_rise, np.where(after, y_after, 0.0)))
        v = np.full(t.shape, float(v0))
        for j in range(y.shape[-1]):
            v = v + self.amp[j] * y[..., j]
        return v


def superpose(terms, t, v0: float = 0.0) -> np.ndarray:
    """v(t) = v0 + sum over (H, ramp) of amp * (H * unit ramp)(t)."""
    t = np.asarray(t, dtype=float)
    v = np.full(t.shape, float(v0))
    for h, u in terms:
        v = v + u.amp * h.ramp(t, u.t0, u.tr)
    return v


def final_value(terms, v0: float = 0.0) -> float:
    return float(v0 + sum(u.amp * h.dc for h, u in terms))


def _span(terms) -> tuple:
    terms = list(terms)
    if not terms:
        raise ObrinError("no input edge to take a response from")
    t_lo = min(u.t0 for _, u in terms)
    t_end = max(u.t0 + max(u.tr, 0.0) for _, u in terms)
    tau = max(h.tau_max for h, _ in terms)
    return t_lo, t_end + 40.0 * tau + 1e-3 * max(t_end - t_lo, tau, 1e-15)


def crossing_times(terms, fracs, v0: float = 0.0, which: str = "first",
                   n_grid: int = 4001) -> list:
    """Times at which v(t) passes v0 + frac * (v_final - v0) for each frac, in
    the edge's direction: one dense scan brackets every level, brentq refines."""
    terms = list(terms)
    v1 = final_value(terms, v0)
    swing = v1 - v0
    if swing == 0:
        raise ObrinError("the superposed response has no swing: final value equals the start")
    sign = 1.0 if swing > 0 else -1.0
    t_lo, t_hi = _span(terms)
    kinks = [u.t0 for _, u in terms] + [u.t0 + u.tr for _, u in terms]
    t = np.union1d(np.linspace(t_lo, t_hi, n_grid), kinks)
    v = superpose(terms, t, v0)
    stacked = _Stacked(terms)
    out = []
    for frac in fracs:
        level = v0 + frac * swing
        past = sign * (v - level) >= 0
        if past[0]:
            out.append(float(t[0]))
            continue
        up = np.nonzero(past[1:] & ~past[:-1])[0]
        if up.size == 0:
            raise ObrinError(f"the response never crosses {frac:.0%} of its swing "
                             f"({level:.6g}) between {t_lo:.4g} s and {t_hi:.4g} s")
        i = up[0] if which == "first" else up[-1]
        f = lambda x, level=level: sign * (float(stacked(np.array([x]), v0)[0]) - level)
        out.append(float(brentq(f, t[i], t[i + 1], xtol=1e-18, rtol=1e-12)))
    return out


def crossing_time(terms, frac: float, v0: float = 0.0, which: str = "first",
                  n_grid: int = 4001) -> float:
    """Time at which v(t) passes v0 + frac * (v_final - v0), in the edge's direction."""
    return crossing_times(terms, [frac], v0, which, n_grid)[0]


def delay_slew(terms, v0: float = 0.0, lo: float = 0.2, hi: float = 0.8) -> tuple:
    """(t50, slew): the 50 % crossing time and the lo-hi transition time of the
    superposed response (fractions of the swing, so falling edges work alike)."""
    t50, t_lo, t_hi = crossing_times(terms, [0.5, lo, hi], v0)
    return t50, abs(t_hi - t_lo)
