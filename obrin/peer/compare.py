"""CharLib's tables against OBRIN's, at CharLib's index points.

Every delay and transition table of every arc both libraries hold (OBRIN's
default arc of the pin: for a pin of several sensitising states, the one
the tables' worst state makes, as CharLib keeps its worst test vector),
each point of CharLib's grid: OBRIN's value there (bilinear in its own
table; a point off OBRIN's index is marked interpolated) against CharLib's.
The figure is relative, OBRIN / CharLib - 1: per cell and table the median
of its magnitude and the worst point, signed. Input capacitance too.
A report, not a gate: neither library is the reference here (the referee,
obrin.peer.referee, says which one a real driver agrees with).
"""
from __future__ import annotations

import numpy as np
import pandas as pd

from ..liberty.lookup import lookup
from .charlib_liberty import TABLES

DIFFER = 0.05           # points whose tables differ by more go to the referee
ON_GRID = 1e-6          # relative distance from an index value that counts as on it


def _on(index, x) -> bool:
    index = np.asarray(index, float)
    return bool(np.any(np.abs(index - x) <= ON_GRID * abs(x)))


def point_table(ours, peer, cells) -> pd.DataFrame:
    """A row per cell, pin, table and CharLib index point: slew_ps (Liberty
    20-80 %), load_ff, charlib_ps, obrin_ps, rel, interpolated."""
    rows = []
    for cell in cells:
        pc, oc = peer.cells[cell], ours.cells[cell]
        for opin in pc.outputs:
            for parc in opin.timing:
                oarc = oc.arc(parc.related_pin, opin.name)
                for kind in TABLES:
                    tp, to = parc.tables[kind], oarc.tables[kind]
                    for i, s in enumerate(tp.index_1):
                        for j, c in enumerate(tp.index_2):
                            v, o = float(tp.values[i, j]), float(lookup(to, s, c))
                            rows.append({"cell": cell, "pin": parc.related_pin, "table": kind,
                                         "slew_ps": s * 1e12, "load_ff": c * 1e15,
                                         "charlib_ps": v * 1e12, "obrin_ps": o * 1e12,
                                         "rel": o / v - 1.0,
                                         "interpolated": not (_on(to.index_1, s) and _on(to.index_2, c)),
                                         "obrin_sense": oarc.timing_sense})
    return pd.DataFrame(rows)


def table_summary(points: pd.DataFrame) -> pd.DataFrame:
    """Per cell, pin and table: points, median |rel|, the worst point
    (signed rel, its slew and load), points past DIFFER, interpolated points."""
    out = []
    for (cell, pin, kind), g in points.groupby(["cell", "pin", "table"], sort=False):
        w = g.loc[g.rel.abs().idxmax()]
        out.append({"cell": cell, "pin": pin, "table": kind, "points": len(g),
                    "median_rel": float(np.median(g.rel.abs())), "worst_rel": float(abs(w.rel)),
                    "worst_signed": float(w.rel), "worst_at": f"{w.slew_ps:.4g} ps, {w.load_ff:.4g} fF",
                    "past_5pct": int((g.rel.abs() > DIFFER).sum()),
                    "interpolated": int(g.interpolated.sum())})
    return pd.DataFrame(out)


def capacitance_table(ours, peer, cells) -> pd.DataFrame:
    """Each input pin's capacitance: CharLib's (AC sweep) against OBRIN's
    `capacitance` (and its rise/fall values, which CharLib writes as 0)."""
    rows = []
    for cell in cells:
        for pin in peer.cells[cell].inputs:
            o = ours.cells[cell].pins[pin.name]
            rows.append({"cell": cell, "pin": pin.name, "charlib_ff": pin.capacitance * 1e15,
                         "obrin_ff": o.capacitance * 1e15,
                         "obrin_rise_ff": (o.rise_capacitance or np.nan) * 1e15,
                         "obrin_fall_ff": (o.fall_capacitance or np.nan) * 1e15,
                         "rel": o.capacitance / pin.capacitance - 1.0})
    return pd.DataFrame(rows)
