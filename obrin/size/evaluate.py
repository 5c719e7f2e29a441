"""Every sizing of a batch answered at every point: one pool job a point
answers the whole batch there from that point's corner library (the
libraries, layers and pin capacitances inherited by the forked workers,
never pickled a job). Per sizing, point and edge: max |DNL| over the timed
nodes, its bin and the LSB; a line that does not switch (or is still moving
after the answer's retries) is a jam, and a sizing that jams anywhere is
out. With `scale`, every rppd's R is multiplied by it (the switching
margin: a lower-ohm ladder holds a tap back harder)."""
from __future__ import annotations

import dataclasses
from dataclasses import dataclass, field

import numpy as np

from ..line.metrics import linearity

EDGES = ("rise", "fall")

# what the forked pool workers read (set before the pool starts)
_SHARED: dict = {}


@dataclass
class PointScore:
    point: str
    jam: str | None = None
    max_abs_dnl: dict = field(default_factory=dict)   # edge -> LSB
    worst_bin: dict = field(default_factory=dict)     # edge -> bin label
    lsb_ps: dict = field(default_factory=dict)        # edge -> ps
    ladder_ohms: float = 0.0                          # tap to tap
    supply_charge_fc: dict = field(default_factory=dict)  # edge -> fC the line drew from VDD


@dataclass
class Score:
    sizing: object
    points: list                                      # PointScore, in the points' order

    @property
    def jammed(self) -> list:
        return [p.point for p in self.points if p.jam is not None]

    @property
    def worst(self) -> float:
        """The largest max |DNL| over every point and edge (inf if it jams)."""
        if self.jammed:
            return float("inf")
        return max(p.max_abs_dnl[e] for p in self.points for e in EDGES)

    def worst_at(self) -> tuple:
        """(point, edge, bin, LSB) of the worst."""
        p, e = max(((p, e) for p in self.points for e in EDGES), key=lambda x: x[0].max_abs_dnl.get(x[1], np.inf)
                   if x[0].jam is None else np.inf)
        return p.point, e, p.worst_bin.get(e, ""), p.max_abs_dnl.get(e, float("inf"))

    def ranked_points(self) -> list:
        """The points, the worst (largest max |DNL| of either edge; a jam first) first."""
        return sorted(self.points, key=lambda p: -(np.inf if p.jam else max(p.max_abs_dnl.values())))


def share(case, points: list, libraries: dict, layers) -> None:
    """What every job reads: the case, the points and each point's library."""
    from ..liberty.model import pin_cap_table
    _SHARED.clear()
    _SHARED.update(case=case, points=list(points), layers=layers,
                   libs={p: libraries[p] for p in points},
                   pins={p: pin_cap_table(libraries[p].liberty) for p in points})


def line_for(case, sizing, point, lib, layers, pins, scale: float = 1.0):
    from ..rcnet.build import build_line
    from .space import case_with
    c = case_with(case, sizing, point.corner)
    values = lib.rppd_of(c)
    if scale != 1.0:
        values = {k: dataclasses.replace(v, r_ohm=v.r_ohm * scale) for k, v in values.items()}
    return build_line(c, layers, values, pins)


def answer_at(k: int, sizings: list, scale: float = 1.0) -> list:
    """Pool job: every sizing answered at point k."""
    from ..dcalc.csm import CsmError
    from ..line.answer import answer_line
    s = _SHARED
    p = s["points"][k]
    lib = s["libs"][p]
    out = []
    for z in sizings:
        line = line_for(s["case"], z, p, lib, s["layers"], s["pins"][p], scale)
        ps = PointScore(p.name, ladder_ohms=line.ladder_ohms_between_taps())
        try:
            a, = answer_line(line, lib.csm, p.vdd,
                             supply={c: lib.supply[c] for c in line.case.line_cells})
        except CsmError as e:          # a jam, or a line still moving after its retries
            ps.jam = str(e).split(". ")[0]
        else:
            nodes = line.case.node_names
            for e in EDGES:
                lin = linearity(a.arrival[e], nodes)
                j = int(np.argmax(np.abs(lin.dnl)))
                ps.max_abs_dnl[e] = float(abs(lin.dnl[j]))
                ps.worst_bin[e] = lin.bins[j]
                ps.lsb_ps[e] = lin.lsb * 1e12
                ps.supply_charge_fc[e] = a.solution.options["supply_charge"][e] * 1e15
        out.append(ps)
    return out


def evaluate(sizings: list, workers=None, scale: float = 1.0) -> list:
    """Score of each sizing over every shared point (share() first)."""
    from ..spice.pool import run_pool
    n = len(_SHARED["points"])
    per_point = run_pool(answer_at, [dict(k=k, sizings=list(sizings), scale=scale) for k in range(n)], workers)
    return [Score(z, [per_point[k][i] for k in range(n)]) for i, z in enumerate(sizings)]
