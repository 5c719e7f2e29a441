"""NLDM table lookup: bilinear interpolation in (input slew, output load).

Outside the grid the edge cells are extended linearly, as STA tools do;
`inside` tells a caller whether a point needed that.
"""
from __future__ import annotations

import numpy as np

from .model import Table
from .parse import LibertyError


def _bracket(index: np.ndarray, x: float) -> tuple:
    """Lower index i of the interval used for x and the fraction along it."""
    if index.size == 1:
        return 0, 0.0
    i = int(np.searchsorted(index, x, side="right") - 1)
    i = min(max(i, 0), index.size - 2)
    return i, (x - index[i]) / (index[i + 1] - index[i])


def bilinear(index_1, index_2, values, x1: float, x2: float) -> float:
    """Value of a 2-D table at (x1, x2); index_1 runs down the rows."""
    index_1 = np.asarray(index_1, float)
    index_2 = np.asarray(index_2, float)
    values = np.asarray(values, float)
    if values.shape != (index_1.size, index_2.size):
        raise LibertyError(f"table {values.shape} does not match indexes "
                           f"{index_1.size} x {index_2.size}")
    if np.any(np.diff(index_1) <= 0) or np.any(np.diff(index_2) <= 0):
        raise LibertyError("table indexes must increase strictly")
    i, u = _bracket(index_1, x1)
    j, w = _bracket(index_2, x2)
    i1 = min(i + 1, index_1.size - 1)
    j1 = min(j + 1, index_2.size - 1)
    v00, v01 = values[i, j], values[i, j1]
    v10, v11 = values[i1, j], values[i1, j1]
    return float((1 - u) * (1 - w) * v00 + (1 - u) * w * v01 + u * (1 - w) * v10 + u * w * v11)


def lookup(table: Table, slew: float, load: float) -> float:
    """Table value (s) at an input slew (s, Liberty definition) and load (F)."""
    return bilinear(table.index_1, table.index_2, table.values, slew, load)


def inside(table: Table, slew: float, load: float) -> bool:
    return bool(table.index_1[0] <= slew <= table.index_1[-1]
                and table.index_2[0] <= load <= table.index_2[-1])
