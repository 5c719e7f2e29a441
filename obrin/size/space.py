"""What `obrin size` searches: at the case's one rppd length, a width for
each position within a tap gap on spec.toml [size]'s grid, the number of
extra stages at each end and the first physical stage's cell; and a sizing
as a case (the case itself with those fields replaced)."""
from __future__ import annotations

import dataclasses
from dataclasses import dataclass

import numpy as np

from .. import ObrinError
from ..spec import load_spec


class SizeError(ObrinError):
    pass


def size_spec() -> dict:
    return load_spec()["size"]


@dataclass(frozen=True)
class Sizing:
    widths: tuple          # um, one a position within a tap gap
    dummies: int
    first_cell: str

    @property
    def name(self) -> str:
        return (f"w {'/'.join(f'{w:g}' for w in self.widths)} um, {self.dummies} dummies, "
                f"first {self.first_cell.removeprefix('sg13g2_')}")


def width_grid() -> list:
    """The widths a position may take (um): spec.toml [size] width_min_um
    to width_max_um in width_step_um."""
    s = size_spec()
    lo, hi, step = float(s["width_min_um"]), float(s["width_max_um"]), float(s["width_step_um"])
    n = int(round((hi - lo) / step))
    return [round(lo + k * step, 6) for k in range(n + 1)]


def snap(w: float, grid: list) -> float:
    """The grid's width nearest w (the lower of two at equal distance)."""
    g = np.asarray(grid)
    return float(g[int(np.argmin(np.round(np.abs(g - w), 9)))])


def length_of(case) -> float:
    """The one rppd length of the case's ladder: equal length is the rule
    `obrin size` keeps (a ladder of several lengths is refused)."""
    ls = {l for _, l in case.rppd_sizes}
    if len(ls) != 1:
        raise SizeError(f"{case.path}: rppd_l_um holds {len(ls)} lengths ({', '.join(f'{l:g}' for l in sorted(ls))} um): "
                        f"obrin size keeps one length for every resistor (equal length, the user's rule)")
    return ls.pop()


def stage_cells_to_try(case) -> list:
    """The first stage's cells: the case's own stage cell first, then every
    other cell that can be a stage (obrin.geometry.case.role_cells), in the
    Liberty's order."""
    from ..geometry.case import role_cells
    own = case.first_cell or case.stage_cell
    return [own] + [c for c in role_cells("stage") if c != own]


def start(case) -> Sizing:
    """The case's own ladder as a sizing (its widths snapped to the grid)."""
    grid = width_grid()
    return Sizing(tuple(snap(w, grid) for w, _ in case.rppd_sizes), case.dummies,
                  case.first_cell or case.stage_cell)


def case_with(case, s: Sizing, corner=None):
    """The case with the sizing in place (and the point's corner, if given)."""
    w = s.widths[0] if len(set(s.widths)) == 1 else tuple(s.widths)
    first = None if s.first_cell == case.stage_cell else s.first_cell
    return dataclasses.replace(case, rppd_w_um=w, rppd_l_um=length_of(case), dummies=s.dummies, first_cell=first,
                               **({"corner": corner} if corner is not None else {}))
