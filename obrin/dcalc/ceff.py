"""Effective capacitance with a Thevenin ramp, for a driver alone on its net.

The driver resistance rd comes from how the cell's tables move with load
(a fit over each load and its neighbours). A resistive net is reduced to its
pi, and two effective capacitances are found as in the two-Ceff variant of
the method: one that draws the pi's charge up to the pin's 50 % point (the
table's delay there) and one that draws it between 20 and 80 % (the table's
slew there). The Thevenin ramp's t0 and dt are then solved so that the ramp
behind rd into the pi gives exactly that delay and slew; Ceffs, table values
and ramp are iterated together, limited by count. On a pure capacitance both
Ceffs equal it and the table comes back unchanged.
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from .. import ObrinError
from ..reduction.twopole import PoleResidue, _two_poles
from scipy.optimize import least_squares

from .thevenin import TheveninRamp, fit_thevenin, mono_crossing, mono_delay_slew, ramp_scalar


class CeffError(ObrinError):
    pass


@dataclass
class ArcDriver:
    """Thevenin ramps over the (input slew, load) grid of one arc and output edge."""
    cell: str
    arc: str
    edge: str
    slews: np.ndarray
    loads: np.ndarray
    t0: np.ndarray
    dt: np.ndarray
    rd: np.ndarray
    residual: np.ndarray
    t50: np.ndarray = None       # the table the fit came from: delay ...
    slew_20_80: np.ndarray = None  # ... and output slew, [slew index, load index]

    def table(self, slew: float, load: float) -> tuple:
        from ..liberty.lookup import bilinear
        return (bilinear(self.slews, self.loads, self.t50, slew, load),
                bilinear(self.slews, self.loads, self.slew_20_80, slew, load))

    def at(self, slew: float, load: float) -> TheveninRamp:
        def lerp(ax, x):
            i = int(np.clip(np.searchsorted(ax, x) - 1, 0, len(ax) - 2))
            return i, (x - ax[i]) / (ax[i + 1] - ax[i])
        i, u = lerp(self.slews, slew)
        j, v = lerp(self.loads, load)

        def bil(a):
            return ((1 - u) * (1 - v) * a[i, j] + u * (1 - v) * a[i + 1, j]
                    + (1 - u) * v * a[i, j + 1] + u * v * a[i + 1, j + 1])
        return TheveninRamp(bil(self.t0), max(bil(self.dt), 1e-15), max(bil(self.rd), 1.0))

    def extrapolated(self, slew: float, load: float) -> bool:
        return not (self.slews[0] <= slew <= self.slews[-1] and self.loads[0] <= load <= self.loads[-1])


def fit_arc_driver(cell: str, arc: str, edge: str, slews, loads, t50, slew_20_80) -> ArcDriver:
    slews, loads = np.asarray(slews, float), np.asarray(loads, float)
    n, m = t50.shape
    shape = (n, m)
    t0, dt, rd, res = (np.zeros(shape) for _ in range(4))
    for i in range(n):
        for j in range(m):
            k = slice(max(0, j - 1), min(m, j + 2))
            what = f"{cell} {arc} {edge} slew {slews[i]:.4g} load {loads[j]:.4g}"
            # rd from the load and its neighbours; then t0, dt so the point itself is met
            th, _ = fit_thevenin(loads[k], t50[i, k], slew_20_80[i, k], what=what)
            th, r = fit_thevenin(loads[j:j + 1], t50[i, j:j + 1], slew_20_80[i, j:j + 1],
                                 what=what, rd_fixed=th.rd)
            t0[i, j], dt[i, j], rd[i, j], res[i, j] = th.t0, th.dt, th.rd, r
    return ArcDriver(cell, arc, edge, slews, loads, t0, dt, rd, res, np.asarray(t50, float),
                     np.asarray(slew_20_80, float))


@dataclass
class CeffResult:
    ceff: float
    thevenin: TheveninRamp
    t50: float        # driver pin, from the input's 50 % crossing
    slew: float       # driver pin slew_20_80
    iterations: int
    ceff_slew: float = 0.0   # the Ceff whose table slew the pin takes


def pi_response(th: TheveninRamp, pi, vdd: float = 1.0):
    """Pole-residue models of the driver pin (near) and the far node of a pi
    behind rd, in closed form:
    H_near = (1 + s r c2) / D, H_far = 1 / D,
    D = 1 + s (rd (c1 + c2) + r c2) + s^2 rd r c1 c2."""
    rd, c1, r, c2 = th.rd, pi.c1, pi.r, pi.c2
    if not (r > 0 and c2 > 0):
        tau = rd * (c1 + c2)
        h = PoleResidue(poles=[-1.0 / tau], residues=[1.0 / tau], fit="rc")
        return h, h
    b1 = rd * (c1 + c2) + r * c2
    b2 = rd * r * c1 * c2
    if b2 <= 1e-12 * b1 * b1:   # no near C: one pole, the near pin steps by the divider
        p = -1.0 / b1
        direct = r * c2 / b1
        near = PoleResidue(poles=[p], residues=[(1.0 - direct) / b1], direct=direct, fit="pi")
        return near, PoleResidue(poles=[p], residues=[1.0 / b1], fit="pi")
    near = _two_poles(1.0, r * c2, b1, b2, "pi")
    far = _two_poles(1.0, 0.0, b1, b2, "pi")
    if near is None or far is None:
        raise CeffError(f"pi {pi} behind rd {rd:.4g}: poles not real and negative")
    return near, far


def _charge_ceff(pi, near, far, th, window) -> float:
    """C that draws the pi's charge while the pin crosses `window` of its swing."""
    if not pi.c2 > 0:
        return pi.c1
    lo, hi = window
    cross, v_far = mono_crossing(near, th.t0, th.dt), ramp_scalar(far, th.t0, th.dt)
    dv_far = v_far(cross(hi)) - (v_far(cross(lo)) if lo > 0 else 0.0)
    return pi.c1 + pi.c2 * dv_far / (hi - lo)


def _ramp_into_pi(pi, rd, t50, slew, start: TheveninRamp) -> TheveninRamp:
    """t0, dt of the ramp behind rd whose pin response has this t50 and slew."""
    def resid(x):
        th = TheveninRamp(x[0], x[1], rd)
        near, _ = pi_response(th, pi)
        m50, ms = mono_delay_slew(near, th.t0, th.dt)
        return [(m50 - t50) / t50, (ms - slew) / slew]
    fit = least_squares(resid, [start.t0, start.dt], bounds=([-np.inf, 1e-14], [np.inf, np.inf]),
                        x_scale=[1e-11, 1e-11], xtol=1e-12, ftol=1e-12, max_nfev=200)
    return TheveninRamp(fit.x[0], fit.x[1], rd)


def ceff_thevenin(driver: ArcDriver, slew: float, pi, max_iter: int = 30,
                  tol: float = 1e-4) -> CeffResult:
    """Delay and slew of the driver pin on a pi load, and the Thevenin ramp
    that reproduces them (for playback or a network solve)."""
    ceff_d = ceff_s = pi.c1 + pi.c2
    th = driver.at(slew, ceff_d)
    for it in range(1, max_iter + 1):
        t50, _ = driver.table(slew, ceff_d)
        _, s_out = driver.table(slew, ceff_s)
        th = _ramp_into_pi(pi, driver.at(slew, ceff_d).rd, t50, s_out, th)
        near, far = pi_response(th, pi)
        new_d = _charge_ceff(pi, near, far, th, (0.0, 0.5))
        new_s = _charge_ceff(pi, near, far, th, (0.2, 0.8))
        done = abs(new_d - ceff_d) <= tol * ceff_d and abs(new_s - ceff_s) <= tol * ceff_s
        ceff_d, ceff_s = new_d, new_s
        if done:
            break
    else:
        raise CeffError(f"{driver.cell} {driver.arc} {driver.edge}: Ceff did not settle in "
                        f"{max_iter} iterations (last {ceff_d:.4g} / {ceff_s:.4g} F)")
    near, _ = pi_response(th, pi)
    t50, s = mono_delay_slew(near, th.t0, th.dt)
    return CeffResult(ceff_d, th, t50, s, it, ceff_s)
