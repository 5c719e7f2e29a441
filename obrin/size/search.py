"""The search: from each number of extra stages at each end and each first
stage's cell (spec.toml [size] dummies, obrin.size.space.stage_cells_to_try),
a coordinate descent over the positions' widths on the grid, started from
the case's own ladder: each round tries every position one grid step wider
and narrower and the whole ladder one step wider and narrower (its overall
scale), and moves to the best of them that lowers the worst max |DNL| over
every point and edge; a round that lowers nothing ends that descent (the
grid's step is the finest). A sizing that jams at a point is out, and
a move is made only to a sizing that also switches with every rppd's R
lowered by spec.toml [size] switch_margin (a lower-ohm ladder holds a tap
back harder). Every start is answered first, then descended from in the
order of its worst max |DNL|, the best first. The budget is a count of
answers (a sizing at a point is one, its margin check another); the order
of every trial is fixed, so the same case and points give the same search."""
from __future__ import annotations

from dataclasses import dataclass, field

from .evaluate import evaluate
from .space import Sizing, size_spec, stage_cells_to_try, start, width_grid


@dataclass
class Search:
    tried: dict = field(default_factory=dict)        # Sizing -> Score
    answers: int = 0                                 # answers made (sizings x points)
    margin_checked: dict = field(default_factory=dict)   # Sizing -> (ok, jammed points)
    path: list = field(default_factory=list)         # (start, round, Sizing, worst) of each move
    seconds: float = 0.0

    def best(self, n: int = 1) -> list:
        """The n best sizings tried that switch with the margin (checked; by
        worst max |DNL|, ties in the order they were tried)."""
        ok = [z for z, s in self.tried.items() if s.worst < float("inf") and self.margin_checked.get(z, (False,))[0]]
        return sorted(ok, key=lambda z: self.tried[z].worst)[:n]


def neighbours(z: Sizing, grid: list) -> list:
    """Every position one grid step wider and narrower, then the whole
    ladder one step wider and narrower; in that order, each once, inside
    the grid."""
    idx = [grid.index(w) for w in z.widths]
    out = []
    for k in range(len(idx)):
        for d in (1, -1):
            j = idx[k] + d
            if 0 <= j < len(grid):
                w = list(z.widths)
                w[k] = grid[j]
                out.append(Sizing(tuple(w), z.dummies, z.first_cell))
    for d in (1, -1):
        j = [i + d for i in idx]
        if all(0 <= i < len(grid) for i in j):
            out.append(Sizing(tuple(grid[i] for i in j), z.dummies, z.first_cell))
    return list(dict.fromkeys(out))


def run_search(case, n_points: int, budget: int, workers=None, log=print) -> Search:
    """Every start (the case's own ladder with each number of dummies and
    each first stage's cell) answered first; then a descent from each start
    in the order of their worst max |DNL|, the best first, each to its end
    (no neighbour lowers it) or until the budget is spent."""
    import time
    t0 = time.perf_counter()
    spec = size_spec()
    grid = width_grid()
    s0 = start(case)
    starts = [s0] + [z for z in (Sizing(s0.widths, d, c) for d in spec["dummies"]
                                 for c in stage_cells_to_try(case)) if z != s0]
    out = Search()
    margin = 1.0 - float(spec["switch_margin"])

    def score(batch):
        new = [z for z in batch if z not in out.tried]
        if new:
            for z, s in zip(new, evaluate(new, workers)):
                out.tried[z] = s
            out.answers += len(new) * n_points
        return [out.tried[z] for z in batch]

    def margin_ok(z) -> bool:
        if z not in out.margin_checked:
            s, = evaluate([z], workers, scale=margin)
            out.answers += n_points
            out.margin_checked[z] = (not s.jammed, s.jammed)
        return out.margin_checked[z][0]

    first = score(starts[:max(1, min(len(starts), budget // n_points))])
    log(f"obrin size: {len(first)} starts answered: " + "; ".join(f"{s.sizing.name} {s.worst:.3f} LSB" for s in first))
    order = sorted(range(len(first)), key=lambda k: first[k].worst)
    for k in order:
        cur = first[k]
        if cur.worst == float("inf"):
            continue
        r = 0
        while True:
            trial = neighbours(cur.sizing, grid)
            cost = sum(1 for t in trial if t not in out.tried) * n_points
            if out.answers + cost > budget:
                break
            better = sorted((s for s in score(trial) if s.worst < cur.worst), key=lambda s: s.worst)
            moved = False
            for s in better:                       # the best that also keeps the margin
                if out.answers + n_points > budget and s.sizing not in out.margin_checked:
                    break
                if margin_ok(s.sizing):
                    cur, moved = s, True
                    break
            if not moved:
                break
            r += 1
            out.path.append((k, r, cur.sizing, cur.worst))
        if cur.sizing not in out.margin_checked and out.answers + n_points <= budget:
            margin_ok(cur.sizing)
        log(f"obrin size: from {first[k].sizing.name} ({first[k].worst:.3f} LSB) to {cur.sizing.name}: "
            f"{cur.worst:.3f} LSB after {r} moves ({out.answers} of {budget} answers)")
        if out.answers + n_points > budget:
            break
    out.seconds = time.perf_counter() - t0
    return out
