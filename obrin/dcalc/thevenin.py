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

import numpy as np
from scipy.optimize import least_squares

from .. import ObrinError
from ..reduction.twopole import PoleResidue, Ramp, delay_slew


class DriverFitError(ObrinError):
    pass


@dataclass(frozen=True)
class TheveninRamp:
    t0: float     # ramp start after the input's 50 % crossing (s)
    dt: float     # ramp duration 0-100 % (s)
    rd: float     # driver resistance (ohm)


def rc_response(rd: float, c: float, t0: float, dt: float):
    """t50 and slew_20_80 of a unit ramp through rd into c."""
    tau = max(rd * c, 1e-18)
    h = PoleResidue(poles=[-1.0 / tau], residues=[1.0 / tau], fit="rc")
    return delay_slew([(h, Ramp(t0, dt, 1.0))])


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
