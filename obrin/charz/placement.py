"""The independent check's points placed at a corner (issue 43).

The check's point kinds (check.POINT_KINDS) set each driver's net
capacitance for tt, 27 C, 1.2 V: a sharp edge of 25-45 ps, a slow one of
about 2 ns, the capacitance kinds just beyond both ends of index_1. At a slow
corner the same nets make edges past the tables' slowest slew, at a fast one
edges sharper than their sharpest, so timed points fell off the tables (20
at mos_ss 125 C 1.08 V, 6 at mos_ff -40 C 1.32 V) and the capacitance kinds
no longer reached the ends of the capacitance ranges they check (inv_1's
fall range max +5.9 % at ff: its slowest point fell inside the grid).

Here each driver's edge is measured at tt and at the corner, on one deck
each, against the net capacitance it drives (C_GRID per drive unit, both
with the PULSE straight into the driver and behind a pre-driver loaded
alike, as the check drives), and each point's net is set at the corner to
the capacitance that gives the edge it has at tt: the same kind of edge at
every corner. Where no net can make the edge as sharp as at tt (a driver
alone is slower at a slow corner), the net is left empty.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..kit.corner import Corner

# the check's reference: its kinds were set here
TT = Corner("mos_tt", "res_typ", 27.0, 1.2)
# net capacitance per driver unit (F) the curves are measured at: every
# kind's own value among them, so at tt a point keeps its net exactly
C_GRID = (0.0, 2e-15, 6e-15, 15e-15, 40e-15, 80e-15, 160e-15, 240e-15, 520e-15, 760e-15, 1.2e-12)
PIN_ALLOWANCE = 3e-15   # on every net: the checked pin (x1 inputs 2.5-4 fF)
T_RISE = 0.1e-9         # the PULSE rises here ...
T_FALL = 22e-9          # ... and falls here; the run ends T_FALL + 22 ns (inv_1 behind inv_1 into 1.2 pF: a 7.6 ns slew at mos_ss 125 C 1.08 V)


def same_conditions(a, b) -> bool:
    """Whether two corners make the same cells' edges (MOS section,
    temperature, supply; the resistor section drives no cell)."""
    return (a.mos, float(a.temp_c), float(a.vdd)) == (b.mos, float(b.temp_c), float(b.vdd))


@dataclass
class SlewCurves:
    """(driver, pre) -> slews (s, mean of the rising and falling output
    edge's Liberty slew) at C_GRID x the driver's units, at `corner`."""
    corner: Corner
    slews: dict

    def net_for(self, driver: str, pre: bool, slew: float, units: float) -> float:
        """The net capacitance (F) that makes `slew` behind driver (and its
        pre-driver); 0 where even an empty net is slower."""
        s = self.slews[(driver, pre)]
        c = np.array(C_GRID) * units
        if slew <= s[0]:
            return 0.0
        if slew >= s[-1]:        # past the grid the edge grows as the net
            return float(c[-1] * slew / s[-1])
        return float(np.interp(slew, s, c))

    def slew_at(self, driver: str, pre: bool, c_net: float, units: float) -> float:
        return float(np.interp(c_net, np.array(C_GRID) * units, self.slews[(driver, pre)]))


def _driver_curves(kit, corner, header, driver: str, units: float, run_dir: str) -> dict:
    """(driver, pre) -> slews at C_GRID of one driver, from one ngspice run."""
    from ..spice.measure import edge_times
    from ..spice.run import header as deck_header, run_deck
    from .check import SOURCE_SLEW, _driver_lines, source_edge_time
    vdd = corner.vdd
    t_r, t_f = (source_edge_time(header, SOURCE_SLEW, e) for e in ("rise", "fall"))
    lines = [f"VDD vdd 0 {vdd:g}", "VSS vss 0 0",
             f"VSRC src 0 PULSE(0 {vdd:g} {T_RISE:g} {t_r:.6g} {t_f:.6g} {T_FALL - T_RISE - t_r:.6g} 1)"]
    probes = []
    for pre in (False, True):
        for k, c in enumerate(C_GRID):
            tag = f"{int(pre)}_{k}"
            c_net = c * units
            if pre:
                lines += [_driver_lines(kit, driver, "src", f"p{tag}", f"P{tag}"),
                          f"CP{tag} p{tag} 0 {c_net + PIN_ALLOWANCE:.6e}",
                          _driver_lines(kit, driver, f"p{tag}", f"d{tag}", f"D{tag}")]
            else:
                lines.append(_driver_lines(kit, driver, "src", f"d{tag}", f"D{tag}"))
            lines.append(f"CN{tag} d{tag} 0 {c_net + PIN_ALLOWANCE:.6e}")
            probes.append((pre, k, f"d{tag}"))
    table = "placement.tbl"
    deck = "\n".join([deck_header(f"OBRIN check placement: {driver}'s slews at {corner.name}", corner),
                      *lines, ".control", "set num_threads=1", f"tran 1p {2 * T_FALL:g} 0 20p",
                      "set wr_singlescale", "set wr_vecnames",
                      f"wrdata {table} " + " ".join(f"v({p})" for *_, p in probes), "quit", ".endc", ".end", ""])
    run = run_deck(kit, kit.prepare_run_dir(Path(run_dir)), f"placement_{driver}", deck, tables=[table])
    w = run.tables[table]
    t = w["time"]
    got = {}
    for pre, k, p in probes:
        s = []
        for edge in ("rise", "fall"):
            lo, hi = header.slew_thresholds(edge)
            _, raw = edge_times(t, w[f"v({p})"], vdd, edge == "rise", lo=lo, hi=hi,
                                what=f"placement run at {corner.name}: {driver} (pre {pre}) net {k}")
            s.append(header.table_slew(raw))
        got.setdefault((driver, pre), [None] * len(C_GRID))[k] = float(np.mean(s))
    return got


def measure_curves(kit, corners, header, run_dir, workers=None) -> list:
    """Every check driver's output slew against its net at each corner of
    `corners`: a SlewCurves each, one ngspice run a driver and corner."""
    from ..spice.pool import run_pool
    from .check import DRIVERS
    jobs = [dict(kit=kit, corner=c, header=header, driver=d, units=u,
                 run_dir=str(Path(run_dir) / f"{i}_{d}")) for i, c in enumerate(corners) for d, u in DRIVERS]
    out = run_pool(_driver_curves, jobs, workers)
    curves = []
    for c in corners:
        got = {}
        for j, part in zip(jobs, out):
            if j["corner"] is c:
                got.update(part)
        # an edge grows with its net: kept monotone against a solver's last digit
        curves.append(SlewCurves(c, {key: np.maximum.accumulate(np.array(v)) for key, v in got.items()}))
    return curves


def placed_nets(kit, corner, header, run_dir, workers=None) -> callable | None:
    """(driver, pre, c_net at tt) -> c_net at `corner`: the net that gives
    the edge the point has at tt. None at tt's own conditions (the kinds
    were set there)."""
    if same_conditions(corner, TT):
        return None
    from .check import DRIVERS
    ref, here = measure_curves(kit, [TT, corner], header, run_dir, workers)
    units = dict(DRIVERS)

    def place(driver: str, pre: bool, c_net: float) -> float:
        u = units[driver]
        return here.net_for(driver, pre, ref.slew_at(driver, pre, c_net, u), u)
    place.curves = (ref, here)
    return place
