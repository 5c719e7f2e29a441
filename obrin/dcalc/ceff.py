"""Effective capacitance with a Thevenin ramp, for a driver alone on its net.

The Thevenin ramp is fitted at every (input slew, load) point of the cell's
tables from that load and its neighbours, so a pure capacitance gets back its
table values; a resistive net is first reduced to its pi, and the effective
capacitance is the one that draws the same charge as the pi up to the
output's 50 % point (iterated, limited by count).
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from .. import ObrinError
from ..reduction.mna import build_mna, exact_poles_residues
from ..reduction.twopole import Ramp, crossing_time, delay_slew
from .thevenin import TheveninRamp, fit_thevenin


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
    return ArcDriver(cell, arc, edge, slews, loads, t0, dt, rd, res)


@dataclass
class CeffResult:
    ceff: float
    thevenin: TheveninRamp
    t50: float        # driver pin, from the input's 50 % crossing
    slew: float       # driver pin slew_20_80
    iterations: int


def pi_response(th: TheveninRamp, pi, vdd: float = 1.0):
    """Pole-residue models of the driver pin and the far node of a pi behind rd."""
    if pi.r > 0 and pi.c2 > 0:
        mna = build_mna([("src", "near", th.rd), ("near", "far", pi.r)],
                        {"near": pi.c1, "far": pi.c2}, ["src"])
    else:
        mna = build_mna([("src", "near", th.rd)], {"near": pi.c1 + pi.c2}, ["src"],
                        nodes=["src", "near"])
    ex = exact_poles_residues(mna)
    near = ex.model("near", "src")
    far = ex.model("far", "src") if "far" in ex.nodes else near
    return near, far


def ceff_thevenin(driver: ArcDriver, slew: float, pi, max_iter: int = 30,
                  tol: float = 1e-4, window=(0.0, 0.5)) -> CeffResult:
    """Ceff by charge to the 50 % point; delay and slew of the Thevenin ramp
    into the pi (the driver pin's waveform)."""
    ceff = pi.c1 + pi.c2
    for it in range(1, max_iter + 1):
        th = driver.at(slew, ceff)
        near, far = pi_response(th, pi)
        # charge drawn while the pin moves across `window`, over that swing
        lo, hi = window
        terms = [(near, Ramp(th.t0, th.dt, 1.0))]
        t_a = crossing_time(terms, lo) if lo > 0 else -np.inf
        t_b = crossing_time(terms, hi)
        v_far = lambda t: 0.0 if t == -np.inf else float(far.ramp(np.array([t]), th.t0, th.dt)[0])
        new = pi.c1 + pi.c2 * (v_far(t_b) - v_far(t_a)) / (hi - lo) if pi.c2 > 0 else pi.c1
        if abs(new - ceff) <= tol * ceff:
            ceff = new
            break
        ceff = new
    else:
        raise CeffError(f"{driver.cell} {driver.arc} {driver.edge}: Ceff did not settle in "
                        f"{max_iter} iterations (last {ceff:.4g} F)")
    th = driver.at(slew, ceff)
    near, _ = pi_response(th, pi)
    t50, s = delay_slew([(near, Ramp(th.t0, th.dt, 1.0))])
    return CeffResult(ceff, th, t50, s, it)
