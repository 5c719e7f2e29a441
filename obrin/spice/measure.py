"""Waveform measurements: threshold crossings, t50 and slew_20_80."""
from __future__ import annotations

import numpy as np

from .. import ObrinError


class MeasureError(ObrinError):
    pass


def crossing(t, v, level, rising: bool, after: float = -np.inf, what: str = "") -> float:
    """First time after `after` that v crosses `level` in the given direction
    (linear interpolation between samples)."""
    t = np.asarray(t)
    v = np.asarray(v)
    d = v - level
    if rising:
        idx = np.nonzero((d[:-1] < 0) & (d[1:] >= 0) & (t[1:] > after))[0]
    else:
        idx = np.nonzero((d[:-1] > 0) & (d[1:] <= 0) & (t[1:] > after))[0]
    if idx.size == 0:
        edge = "rising" if rising else "falling"
        raise MeasureError(f"{what}: no {edge} crossing of {level:.4g} V after {after:.4g} s "
                           f"(v from {v.min():.4g} to {v.max():.4g} V)")
    i = idx[0]
    return float(t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i]))


def edge_times(t, v, vdd, rising: bool, lo=0.2, hi=0.8, what: str = ""):
    """(t50, slew between lo and hi fractions) of one edge."""
    t50 = crossing(t, v, 0.5 * vdd, rising, what=what)
    a = crossing(t, v, lo * vdd if rising else hi * vdd, rising, what=what)
    b = crossing(t, v, hi * vdd if rising else lo * vdd, rising, after=a, what=what)
    return t50, b - a
