"""Pass/fail gates of the characterisation: agreement with the shipped tables
(a comparison only) and the tolerances of the independent check.

Every limit is a parameter; the shipped-table limit defaults to the spec's
[limits] shipped_median_rel, read when a gate is made.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..kit.corner import Corner
from ..liberty.model import TABLE_TYPES
from ..liberty.reader import read_library_header, read_liberty_tables
from ..spec import res_corner_for, shipped_median_rel
from .cells import CharzError, cell_inputs, cell_spec
from .characterise import SHIPPED_HEADER_LIB, pin_capacitance, simulate_grid, tables_from_rows

# spec [limits] shipped_median_rel: median |relative error| per cell and table type
# (as the spec held it at import; the gates read the spec when called)
SHIPPED_MEDIAN_REL = shipped_median_rel()
# which 4 of the shipped 7 index values are simulated (spread over the whole range)
SHIPPED_SUBSET = (0, 2, 4, 6)


@dataclass(frozen=True)
class Tolerance:
    """|predicted - simulated| <= max(rel x |simulated|, abs)."""
    rel: float
    abs: float

    def allowed(self, simulated: float) -> float:
        return max(self.rel * abs(simulated), self.abs)


# Independent check (check.py). Delays: a real driver's waveform (its slow
# tail) against the ramp the tables were made with costs up to 10 % at the
# checked points, bilinear interpolation on the 5x5 grid under 3 %; 12 %
# still catches a factor of 2 and, at those points, a rise/fall swap.
# Output transitions follow the input's shape less: up to 5 % there.
# Capacitance: RC time vs charge to the threshold agree within 2 %.
# timing_sense: predicted vs simulated output final value, as a fraction of VDD.
CHECK_TOLERANCES = {
    "cell_rise": Tolerance(0.12, 2e-12),
    "cell_fall": Tolerance(0.12, 2e-12),
    "rise_transition": Tolerance(0.10, 3e-12),
    "fall_transition": Tolerance(0.10, 3e-12),
    "rise_capacitance": Tolerance(0.06, 0.05e-15),
    "fall_capacitance": Tolerance(0.06, 0.05e-15),
    "capacitance": Tolerance(0.06, 0.05e-15),
    "timing_sense": Tolerance(0.0, 0.1),
}
# A swap of rise and fall tables must move a checked value this many times
# its allowed error (tests/test_charz.py holds every check point to it).
SWAP_EXCESS = 2.0


def within(predicted: float, simulated: float, tol: Tolerance) -> bool:
    """The gate of one independent-check value."""
    return bool(abs(predicted - simulated) <= tol.allowed(simulated))


def excess(predicted: float, simulated: float, tol: Tolerance) -> float:
    """|error| / allowed error: above 1 fails."""
    return float(abs(predicted - simulated) / tol.allowed(simulated))


def median_rel_gate(rel_errors, limit: float | None = None) -> tuple:
    """(median |relative error|, passed) of one cell's table type; limit
    default: the spec's shipped_median_rel."""
    limit = shipped_median_rel() if limit is None else limit
    e = np.abs(np.asarray(rel_errors, float))
    if e.size == 0 or not np.all(np.isfinite(e)):
        raise CharzError(f"median gate: {e.size} errors, not all finite")
    med = float(np.median(e))
    return med, bool(med <= limit)


@dataclass
class ShippedComparison:
    limit: float
    corner: Corner
    median: dict          # (cell, table type) -> median |rel error|
    passed: dict          # (cell, table type) -> bool
    points: list          # dicts: cell, related_pin, table, slew, load, obrin, shipped, rel

    @property
    def all_passed(self) -> bool:
        return all(self.passed.values())

    def worst(self) -> tuple:
        key = max(self.median, key=self.median.get)
        return key, self.median[key]


def shipped_corner(header) -> Corner:
    """The shipped typical library's conditions: tt models, with the resistor
    corner the spec pairs them with, at its nominal temperature and voltage."""
    return Corner("mos_tt", res_corner_for("mos_tt"), header.nom_temperature,
                  header.nom_voltage * header.voltage_scale)


def compare_with_shipped(kit, cells=("sg13g2_buf_2", "sg13g2_inv_1", "sg13g2_nor2_1"),
                         run_dir="runs/charz_shipped", workers=None,
                         limit: float | None = None, corner: Corner | None = None,
                         shipped: str = SHIPPED_HEADER_LIB, subset=SHIPPED_SUBSET,
                         ) -> ShippedComparison:
    """Simulate the cells at a subset of each shipped table's own index points
    and compare with the shipped values there. Nothing from the shipped
    tables is used by OBRIN's models; this only gates the simulation setup.
    limit default: the spec's shipped_median_rel."""
    limit = shipped_median_rel() if limit is None else limit
    path = kit.shipped_liberty(shipped)
    header = read_library_header(path)
    corner = corner or shipped_corner(header)
    ref = read_liberty_tables(path, cells)
    grids = {}
    for cell in cells:
        for pin in cell_inputs(kit, cell_spec(cell)):
            arc = ref.cells[cell].arc(pin)
            s, l = set(), set()
            for kind in TABLE_TYPES:   # each table's own index; the union is simulated
                t = arc.tables[kind]
                s.update(t.index_1[list(subset)])
                l.update(t.index_2[list(subset)])
            grids[(cell, pin)] = (np.array(sorted(s)), np.array(sorted(l)))
    rows = simulate_grid(kit, corner, header, grids, Path(run_dir), workers, tag="shipped_")
    points = []
    for (cell, pin), (slews, loads) in grids.items():
        ref_arc = ref.cells[cell].arc(pin)
        _, ours = tables_from_rows(rows, cell, pin, slews, loads)
        for kind in TABLE_TYPES:
            t = ref_arc.tables[kind]
            for i in subset:
                for j in subset:
                    a = int(np.argmin(abs(slews - t.index_1[i])))
                    b = int(np.argmin(abs(loads - t.index_2[j])))
                    o, r = ours[kind].values[a, b], t.values[i, j]
                    points.append(dict(cell=cell, related_pin=pin, table=kind,
                                       slew=t.index_1[i], load=t.index_2[j], obrin=o,
                                       shipped=r, rel=(o - r) / r))
        caps = pin_capacitance(rows, cell, pin)
        ref_pin = ref.cells[cell].pins[pin]
        for kind in ("rise_capacitance", "fall_capacitance"):
            r = getattr(ref_pin, kind)
            points.append(dict(cell=cell, related_pin=pin, table=kind, slew=np.nan, load=np.nan,
                               obrin=caps[kind], shipped=r, rel=(caps[kind] - r) / r))
    median, passed = {}, {}
    for cell in cells:
        for kind in (*TABLE_TYPES, "rise_capacitance", "fall_capacitance"):
            rel = [p["rel"] for p in points if p["cell"] == cell and p["table"] == kind]
            median[(cell, kind)], passed[(cell, kind)] = median_rel_gate(rel, limit)
    return ShippedComparison(limit, corner, median, passed, points)
