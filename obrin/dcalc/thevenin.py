"""The driver model: a Thevenin ramp (a saturated voltage ramp behind a
driver resistance rd), fitted from the cell's characterisation runs.

For each input slew and output edge, (t0, dt, rd) are fitted at once over all
the loads of the table, so one linear source stands for the cell whatever it
drives: the ladder's taps cannot be given one effective capacitance each (the
ladder current changes sign within the edge), so the coupled line solve needs
a driver that is independent of its load. t0 is measured from the input's
50 % crossing; dt is the ramp's 0-100 % duration.
"""
from __future__ import annotations

from dataclasses import dataclass
from functools import lru_cache
import math

import numpy as np
from scipy.optimize import brentq, least_squares

from .. import ObrinError
from ..reduction.twopole import PoleResidue


class DriverFitError(ObrinError):
    pass


@dataclass(frozen=True)
class TheveninRamp:
    t0: float     # ramp start after the input's 50 % crossing (s)
    dt: float     # ramp duration 0-100 % (s)
    rd: float     # driver resistance (ohm)


def mono_crossing(h: PoleResidue, t0: float, dt: float):
    """frac -> time at which a unit ramp through a monotonic response with
    unit DC gain (an RC driving point) reaches frac: bracketed root finding,
    no scan."""
    t_end = t0 + dt + 60.0 * h.tau_max
    y = ramp_scalar(h, t0, dt)
    return lambda frac: brentq(lambda t: y(t) - frac, t0, t_end, xtol=1e-17, rtol=1e-12)


def mono_delay_slew(h: PoleResidue, t0: float, dt: float, lo: float = 0.2, hi: float = 0.8):
    """t50 and lo-hi slew of a unit ramp through a monotonic unit-gain response."""
    at = mono_crossing(h, t0, dt)
    return at(0.5), at(hi) - at(lo)


def ramp_scalar(h: PoleResidue, t0: float, dt: float):
    """h's response to a unit ramp from t0 over dt, as a plain function of t
    (the root finders call it a great many times)."""
    terms = [(float(p), float(k)) for p, k in zip(h.poles, h.residues)]
    d, dc = float(h.direct), float(h.dc)

    def y(t):
        x = t - t0
        if x <= 0:
            return 0.0
        if x < dt:
            return (d * x + sum(k / (p * p) * (math.expm1(p * x) - p * x) for p, k in terms)) / dt
        return dc + sum(k / (p * p) * math.exp(p * (x - dt)) * math.expm1(p * dt) for p, k in terms) / dt
    return y


def _unit_rc(x: float, frac: float) -> float:
    """Time (in tau) at which a ramp of duration x (in tau) through one RC
    reaches `frac` of its swing."""
    def y(t):
        if t <= x:
            return (t - 1.0 + np.exp(-t)) / x
        return 1.0 - (np.exp(-(t - x)) - np.exp(-t)) / x
    return brentq(lambda t: y(t) - frac, 0.0, x + 60.0, xtol=1e-14, rtol=1e-14)


@lru_cache(maxsize=None)
def _rc_table():
    """t50, t20 and t80 of the unit RC ramp response over log(dt/tau): the
    fits evaluate it thousands of times."""
    lx = np.linspace(np.log(1e-4), np.log(1e4), 4001)
    tab = np.array([[_unit_rc(float(np.exp(v)), f) for f in (0.5, 0.2, 0.8)] for v in lx])
    return lx, tab


def rc_response(rd: float, c: float, t0: float, dt: float):
    """t50 and slew_20_80 of a unit ramp through rd into c."""
    tau = max(rd * c, 1e-18)
    lx, tab = _rc_table()
    v = np.log(max(dt, 1e-30) / tau)
    if not lx[0] <= v <= lx[-1]:
        h = PoleResidue(poles=[-1.0 / tau], residues=[1.0 / tau], fit="rc")
        return mono_delay_slew(h, t0, dt)
    t50, t20, t80 = (np.interp(v, lx, tab[:, k]) for k in range(3))
    return t0 + tau * t50, tau * (t80 - t20)


@dataclass
class DriverModel:
    """Thevenin ramps of one cell arc (one output edge) over input slew."""
    cell: str
    arc: str            # e.g. "A->X"
    edge: str           # output edge: rise | fall
    slews: np.ndarray   # input slew_20_80 (s), ascending
    params: list        # TheveninRamp per slew
    residual: np.ndarray  # worst relative fit error per slew

    def at(self, slew: float) -> TheveninRamp:
        """Linear in input slew; outside the characterised range the end
        segment is extended (the caller flags extrapolation)."""
        s = self.slews
        i = int(np.clip(np.searchsorted(s, slew) - 1, 0, len(s) - 2))
        w = (slew - s[i]) / (s[i + 1] - s[i])
        a, b = self.params[i], self.params[i + 1]
        mix = lambda x, y: x + w * (y - x)
        return TheveninRamp(mix(a.t0, b.t0), max(mix(a.dt, b.dt), 1e-15), max(mix(a.rd, b.rd), 1.0))

    def extrapolated(self, slew: float) -> bool:
        return not (self.slews[0] <= slew <= self.slews[-1])


def fit_thevenin(loads, t50, slew_20_80, what: str = "", rd_fixed: float | None = None) -> tuple:
    """(t0, dt, rd) that best reproduce t50 and slew_20_80 at every load.
    Residuals are relative, so small loads count as much as large ones."""
    loads, t50, sl = map(np.asarray, (loads, t50, slew_20_80))

    def resid(x):
        t0, dt, rd = (*x, rd_fixed) if rd_fixed else x
        out = []
        for c, d, s in zip(loads, t50, sl):
            m50, ms = rc_response(rd, c, t0, dt)
            out += [(m50 - d) / d, (ms - s) / s]
        return np.array(out)

    # a start that lands near: ramp as fast as the smallest-load edge
    dt0 = sl[0] / 0.6
    rd0 = max((sl[-1] - sl[0]) / (loads[-1] - loads[0]) / 2.2, 10.0) if len(loads) > 1 else 1e3
    t00 = max(t50[0] - 0.5 * dt0, 0.0)
    x0, lo, hi, xs = [t00, dt0, rd0], [-dt0 * 10, 1e-13, 1.0], [np.inf, np.inf, 1e6], [1e-11, 1e-11, 1e3]
    n = 2 if rd_fixed else 3
    fit = least_squares(resid, x0=x0[:n], bounds=(lo[:n], hi[:n]), x_scale=xs[:n],
                        xtol=1e-12, ftol=1e-12, max_nfev=400)
    if not fit.success:
        raise DriverFitError(f"{what}: Thevenin fit did not converge ({fit.message})")
    x = (*fit.x, rd_fixed) if rd_fixed else fit.x
    return TheveninRamp(*x), float(np.max(np.abs(fit.fun)))


def fit_driver(cell: str, arc: str, edge: str, slews, loads, t50, slew_20_80,
               rd_fixed: float | None = None) -> DriverModel:
    """t50 and slew_20_80 are tables [slew index, load index] in seconds."""
    params, worst = [], []
    for i, s in enumerate(slews):
        p, r = fit_thevenin(loads, t50[i], slew_20_80[i], what=f"{cell} {arc} {edge} slew {s:.4g}",
                            rd_fixed=rd_fixed)
        params.append(p)
        worst.append(r)
    return DriverModel(cell, arc, edge, np.asarray(slews), params, np.asarray(worst))
