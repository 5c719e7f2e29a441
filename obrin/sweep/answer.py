"""One sweep point answered from its corner library: the case's line built
at the point's corner (rppd R and C and pin capacitances from that corner's
library, wires typical) and every node's arrival from the library's
current-source models. A line that does not switch is an answer too: the
point says so."""
from __future__ import annotations

import dataclasses
import time
from dataclasses import dataclass, field

from ..line.jam import LineJamError
from ..liberty.model import pin_cap_table
from ..line.answer import answer_line
from ..rcnet.build import build_line

EDGES = ("rise", "fall")


@dataclass
class PointAnswer:
    point: object                  # SweepPoint
    library: str                   # the corner library's folder
    arrival: dict = field(default_factory=dict)    # edge -> {node: s}; empty when jammed
    slew: dict = field(default_factory=dict)       # edge -> {node: s}
    jam: str | None = None         # the solver's verdict when the line does not switch
    jam_edges: list = field(default_factory=list)
    seconds: float = 0.0           # build from geometry + answer
    withheld: str | None = None    # not answered: the library leaves one of the line's cells out
    supply_charge: dict = field(default_factory=dict)  # edge -> C the line drew from VDD


def case_at(case, point):
    """The case with the point's corner in place of its own."""
    return dataclasses.replace(case, corner=point.corner)


def line_at(case, point, library, layers):
    """The case's RC network at the point: its rppd from the point's library,
    pin capacitances from that library's Liberty. A point whose library
    leaves one of the line's cells out (a judge's verdict) is refused, naming it."""
    from ..library.store import LibraryError
    why = library.left_out(case.line_cells)
    if why:
        raise LibraryError(f"point {point.name}: {why}")
    c = case_at(case, point)
    return build_line(c, layers, library.rppd_of(c), pin_cap_table(library.liberty))


def answer_point(case, point, library, layers) -> PointAnswer:
    """The point's answer; a point whose library leaves one of the line's
    cells out (a judge's verdict on its model there) is named, not answered."""
    t = time.perf_counter()
    out = PointAnswer(point, str(library.path))
    out.withheld = library.left_out(case.line_cells)
    if out.withheld:
        return out
    line = line_at(case, point, library, layers)
    try:
        # the VDD charge too, from the point's supply tables (line_needs builds them)
        supply = {c: library.supply[c] for c in case.line_cells if c in library.supply}
        missing = sorted(set(case.line_cells) - set(supply))
        if missing:
            from ..library.store import LibraryError
            raise LibraryError(f"point {point.name}: library {library.path} has no supply tables of "
                               f"{', '.join(missing)}: the VDD charge needs them (obrin sweep builds them)")
        a, = answer_line(line, library.csm, point.vdd, supply=supply)
    except LineJamError as e:
        out.jam, out.jam_edges = str(e), list(e.edges)
    else:
        out.arrival, out.slew = a.arrival, a.slew
        out.supply_charge = dict(a.solution.options["supply_charge"])
    out.seconds = time.perf_counter() - t
    return out
