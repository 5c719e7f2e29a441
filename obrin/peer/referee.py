"""Which of two tables a real driver agrees with, where they differ.

At a point of CharLib's grid where its table and OBRIN's differ by more than
5 %, the project's independent check (obrin.charz.check: its own decks,
stimulus and measurement, a real sg13g2 cell driving the pin) is run with
the pin's input slew brought near the point's: sg13g2_inv_1 behind a
pre-driver of its kind, or sg13g2_buf_8 behind the check's PULSE for the
sharpest slews, its net's capacitance found by a few runs (secant in log
slew over log capacitance) until the slew at the pin is within SLEW_TOL of
the point's (a point whose slew the search does not reach is not judged). Both tables are then read at the slew the pin got (bilinear)
and set against what the cell did. The same point is also run with an
ideal linear ramp at the pin (the check's PULSE, Liberty slew of the point),
which is CharLib's own input edge: where CharLib agrees with the ramp and
OBRIN with the real driver, the input edge is the measured reason.
"""
from __future__ import annotations

import math
import re
from pathlib import Path

import numpy as np
import pandas as pd

from .. import ObrinError
from ..charz.cells import cell_inputs, cell_spec, side_states, when_of
from ..charz.check import CheckPoint, RampPoint, run_timing_point
from ..liberty.lookup import lookup

SLEW_TOL = 0.03          # the pin's slew within 3 % of the point's
MAX_RUNS = 6             # runs of the search per point (a count, not a time)
SHARP = 45e-12           # below this slew the sharp driver (buf_8, no net C)


def _edges_for(table: str, sense: str) -> tuple:
    """(input edge, output edge) of a table under the arc's sense."""
    out = "rise" if table in ("cell_rise", "rise_transition") else "fall"
    if sense == "positive_unate":
        return out, out
    if sense == "negative_unate":
        return ("fall" if out == "rise" else "rise"), out
    return None, out


def _pick(sim, in_edge):
    return next(e for e in sim.edges if e["input_edge"] == in_edge)


# (driver, behind a pre-driver of its kind, about how many s of 20-80 % slew
# per F of its net): the sharpest slews from buf_8 behind the check's PULSE
DRIVERS = (("sg13g2_buf_8", False, 0.5e-12 / 1e-15), ("sg13g2_inv_1", True, 4e-12 / 1e-15))


def _search(kit, corner, header, cell, pin, when, in_edge, slew, load, run_dir, tag):
    """Runs of the real-driver point, its net's capacitance moved (secant in
    log slew over log capacitance) until the pin's in_edge slew is within
    SLEW_TOL of `slew`, or MAX_RUNS: the closest run's CheckSim, the runs."""
    driver, pre, per_f = DRIVERS[0] if slew < SHARP else DRIVERS[1]
    c, tried = slew / per_f, []
    for k in range(MAX_RUNS):
        p = CheckPoint(cell, pin, driver, c, load, when, pre, "referee")
        sim = run_timing_point(kit, corner, header, p, run_dir, index=tag * 10 + k)
        got = _pick(sim, in_edge)["input_slew"]
        tried.append((c, got, sim))
        if abs(got / slew - 1) <= SLEW_TOL:
            break
        if len(tried) == 1:
            c = c * (slew / got) ** 1.5
        else:
            (c0, s0, _), (c1, s1, _) = tried[-2], tried[-1]
            g = (math.log(s1) - math.log(s0)) / (math.log(c1) - math.log(c0)) if c1 != c0 else 0.0
            c = c1 * math.exp((math.log(slew) - math.log(s1)) / g) if g > 0.05 else c1 * (slew / got) ** 1.5
        c = float(np.clip(c, 1e-16, 5e-12))
    best = min(tried, key=lambda t: abs(t[1] / slew - 1))
    return best[2], len(tried)


def _point_job(kit, corner, header, cell, pin, when, in_edge, slew, load, run_dir, tag):
    """(real driver's edge, ideal ramp's edge, runs), or (None, why, runs)
    when an ngspice run of the point failed: the point is then not judged
    (the failed run's deck and log stay in the referee folder)."""
    run_dir = str(kit.prepare_run_dir(Path(run_dir)))
    try:
        real, runs = _search(kit, corner, header, cell, pin, when, in_edge, slew, load, run_dir, tag)
        ramp = run_timing_point(kit, corner, header, RampPoint(cell, pin, slew, load, when,
                                                                kind="referee"), run_dir, index=tag * 10 + 9)
    except ObrinError as e:
        first = str(e).splitlines()[0]
        m = re.search(r"ngspice run '([^']+)'", first)
        # the run folder moves when the run completes: name the run, not the path
        return None, (f"ngspice run {m.group(1)} failed (its deck and log are under referee/{cell}/)"
                      if m else first), 0
    return _pick(real, in_edge), _pick(ramp, in_edge), runs


def worst_state(got: list, q: str):
    """Of a pin's states' (real edge, ramp edge, runs), the one whose real
    edge is the latest delay or the slowest transition (q), as the default
    arc is the worst of its states."""
    return max(got, key=lambda g: g[0][q])


def referee(kit, corner, ours, peer, points: pd.DataFrame, run_dir, workers=None) -> pd.DataFrame:
    """The points (compare.point_table's rows) refereed: per row the real
    driver's and the ideal ramp's value, both tables read at the slew the pin
    got, which table is closer, and the reason where the ramp shows one. A
    pin of several sensitising states is run in each and its worst (the
    latest delay, the slowest transition) taken, as OBRIN's default arc."""
    from ..spice.pool import run_pool
    if points.empty:
        return points.assign(real_ps=[], ramp_ps=[], closer=[])
    header = ours.header
    keys, jobs = {}, []
    for r in points.itertuples():
        in_edge, out_edge = _edges_for(r.table, r.obrin_sense)
        if in_edge is None:
            continue
        spec = cell_spec(r.cell)
        inputs = cell_inputs(kit, spec)
        states = side_states(spec, inputs, r.pin)
        for st in states:
            when = when_of(st) if len(states) > 1 else None
            key = (r.cell, r.pin, when, in_edge, round(r.slew_ps, 6), round(r.load_ff, 6))
            if key not in keys:
                keys[key] = len(jobs)
                jobs.append(dict(kit=kit, corner=corner, header=header, cell=r.cell, pin=r.pin,
                                 when=when, in_edge=in_edge, slew=r.slew_ps * 1e-12,
                                 load=r.load_ff * 1e-15, run_dir=str(Path(run_dir) / r.cell),
                                 tag=len(jobs)))
    out = run_pool(_point_job, jobs, workers, step="referee: real drivers at the points that differ",
                   unit="points")
    rows = []
    for r in points.itertuples():
        in_edge, out_edge = _edges_for(r.table, r.obrin_sense)
        row = r._asdict()
        row.pop("Index", None)
        if in_edge is None:
            rows.append({**row, "closer": "not refereed: non_unate arc (no one input edge)"})
            continue
        spec = cell_spec(r.cell)
        states = side_states(spec, cell_inputs(kit, spec), r.pin)
        whens = [when_of(st) if len(states) > 1 else None for st in states]
        got = [out[keys[(r.cell, r.pin, w, in_edge, round(r.slew_ps, 6), round(r.load_ff, 6))]]
               for w in whens]
        q = "delay" if r.table.startswith("cell_") else "output_slew"
        failed = [g for g in got if g[0] is None]
        if failed:
            rows.append({**row, "closer": f"not judged: {failed[0][1]}"})
            continue
        e_real, e_ramp, runs = worst_state(got, q)
        s_pin = e_real["input_slew"]
        if abs(s_pin / (r.slew_ps * 1e-12) - 1) > SLEW_TOL:
            rows.append({**row, "pin_slew_ps": s_pin * 1e12, "search_runs": runs,
                         "closer": f"not judged: the pin's slew came to {s_pin * 1e12:.4g} ps against "
                                   f"the point's {r.slew_ps:.4g} ps in {runs} runs"})
            continue
        c = r.load_ff * 1e-15
        o = lookup(ours.cells[r.cell].arc(r.pin).tables[r.table], s_pin, c)
        p = lookup(next(a for a in peer.cells[r.cell].outputs[0].timing if a.related_pin == r.pin)
                   .tables[r.table], s_pin, c)
        sim, ramp = e_real[q], e_ramp[q]
        closer = "OBRIN" if abs(o - sim) < abs(p - sim) else "CharLib"
        why = ""
        if closer == "OBRIN" and abs(r.charlib_ps * 1e-12 / ramp - 1) < abs(r.charlib_ps * 1e-12 / sim - 1):
            why = "CharLib's ideal ramp: it agrees with the cell under an ideal ramp, not under a real driver"
        elif len(states) > 1:
            why = "a pin of several states: CharLib's worst test vector against OBRIN's worst state"
        rows.append({**row, "pin_slew_ps": s_pin * 1e12, "search_runs": runs,
                     "real_ps": sim * 1e12, "ramp_ps": ramp * 1e12,
                     "obrin_at_pin_ps": o * 1e12, "charlib_at_pin_ps": p * 1e12,
                     "obrin_err": o / sim - 1, "charlib_err": p / sim - 1,
                     "closer": closer, "why": why})
    return pd.DataFrame(rows)
