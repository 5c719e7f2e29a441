"""NLDM characterisation of standard cells from OBRIN's own ngspice runs.

One run per (cell, input pin, slew, load): an ideal linear ramp whose
threshold-to-threshold time equals the index slew drives the pin up, then
down; the other inputs sit at their non-controlling values. Thresholds,
slew derate and units come from the shipped library's header, read at run
time, so the tables mean what an STA tool reading them assumes.
"""
from __future__ import annotations

import csv
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..kit.corner import Corner
from ..liberty.model import Cell, LibraryData, LibraryHeader, Pin, Table, TimingArc, Waveform
from ..liberty.reader import read_library_header
from ..spice.measure import MeasureError, crossing
from ..spice.run import header as deck_header
from ..spice.run import run_deck, run_pool, template
from .cells import (SLEW_INDEX, CellSpec, CharzError, cell_area, cell_inputs, cell_spec,
                    side_values, subckt_ports)

SHIPPED_HEADER_LIB = "sg13g2_stdcell_typ_1p20V_25C"
T_FIRST = 100e-12        # quiet time before the first edge: the DC point settles
SETTLE_FRACTION = 0.02   # output within 2 % of its rail at a window's end
SWITCH_FRACTION = 0.5    # an output that moves less than this x VDD did not switch


def ramp_0_100(header: LibraryHeader, slew: float, edge: str) -> float:
    """Full-swing ramp time whose threshold-to-threshold time is the Liberty
    slew (actual slew = table value x slew_derate_from_library)."""
    lo, hi = header.slew_thresholds(edge)
    return slew * header.slew_derate_from_library / (hi - lo)


T_GUARD = 10e-12         # quiet lead of each window before its ramp: the window holds the whole edge


@dataclass(frozen=True)
class EdgeWindow:
    t_start: float    # window starts (T_GUARD before the ramp)
    t_ramp0: float    # ramp starts
    t_ramp: float     # ramp length, 0-100 %
    t_end: float      # window ends


def edge_windows(header, spec: CellSpec, slew: float, load: float) -> list:
    """Rising then falling input edge, each given time for the output to settle."""
    settle = 0.2e-9 + 7.0 * spec.r_settle * (load + 3e-15)
    wins = []
    t = T_FIRST
    for edge in ("rise", "fall"):
        ramp = ramp_0_100(header, slew, edge)
        end = t + T_GUARD + ramp + settle
        wins.append(EdgeWindow(t, t + T_GUARD, ramp, end))
        t = end
    return wins


def max_step(header, spec: CellSpec, slew: float, load: float) -> float:
    """Largest time step: 1/25 of the faster of the input ramp and an output
    time constant, within 0.2-10 ps (crossings are interpolated linearly)."""
    fastest = min(ramp_0_100(header, slew, "rise"), ramp_0_100(header, slew, "fall"),
                  spec.r_settle * (load + 3e-15))
    return float(np.clip(fastest / 25.0, 0.2e-12, 10e-12))


def _pwl(vdd: float, wins: list) -> str:
    (r, f) = wins
    pts = [(0.0, 0.0), (r.t_ramp0, 0.0), (r.t_ramp0 + r.t_ramp, vdd),
           (f.t_ramp0, vdd), (f.t_ramp0 + f.t_ramp, 0.0)]
    return " ".join(f"{t:.6e} {v:g}" for t, v in pts)


def measure_edge(t, v_in, v_out, vdd: float, header: LibraryHeader, t_start: float,
                 t_end: float, i_in=None, what: str = "") -> dict:
    """Delay, output slew, output edge and final value of one input edge inside
    [t_start, t_end]; with the pin current also the pin's charge and capacitance.

    Input capacitance: charge into the pin from the start of the input edge to
    its delay threshold, divided by the voltage swing to that threshold. A
    driver's delay is timed at that threshold, so this is the charge the pin
    takes from its driver by then (including the Miller share of the output's
    early movement), the C a lumped-load delay calculator needs; full-swing
    charge over VDD would add the Miller charge of the whole output swing,
    which arrives after the driver's delay point.
    """
    k = (t >= t_start) & (t <= t_end)
    tw, vi, vo = t[k], v_in[k], v_out[k]
    if tw.size < 4:
        raise CharzError(f"{what}: only {tw.size} samples in window {t_start:.4g}-{t_end:.4g} s")
    in_rise = vi[-1] > vi[0]
    in_edge = "rise" if in_rise else "fall"
    v_out_start, v_out_final = float(vo[0]), float(vo[-1])
    moved = v_out_final - v_out_start
    res = {"input_edge": in_edge, "v_out_start": v_out_start, "v_out_final": v_out_final}
    t_in = crossing(tw, vi, header.input_threshold(in_edge) * vdd, in_rise, what=f"{what} input")
    lo, hi = header.slew_thresholds(in_edge)
    a = crossing(tw, vi, (lo if in_rise else hi) * vdd, in_rise, what=f"{what} input")
    b = crossing(tw, vi, (hi if in_rise else lo) * vdd, in_rise, after=a, what=f"{what} input")
    res.update(t_in=t_in, input_slew=header.table_slew(b - a))
    if abs(moved) < SWITCH_FRACTION * vdd:
        res.update(output_edge="none", delay=math.nan, output_slew=math.nan)
    else:
        out_rise = moved > 0
        out_edge = "rise" if out_rise else "fall"
        t_out = crossing(tw, vo, header.output_threshold(out_edge) * vdd, out_rise,
                         after=t_start, what=f"{what} output")
        lo, hi = header.slew_thresholds(out_edge)
        a = crossing(tw, vo, (lo if out_rise else hi) * vdd, out_rise, after=t_start,
                     what=f"{what} output")
        b = crossing(tw, vo, (hi if out_rise else lo) * vdd, out_rise, after=a,
                     what=f"{what} output")
        res.update(output_edge=out_edge, t_out=t_out, delay=t_out - t_in,
                   output_slew=header.table_slew(b - a))
    if i_in is not None:
        ii = i_in[k]
        q = np.concatenate(([0.0], np.cumsum(0.5 * (ii[1:] + ii[:-1]) * np.diff(tw))))
        q_th = float(np.interp(t_in, tw, q))
        swing = header.input_threshold(in_edge) * vdd if in_rise \
            else (1.0 - header.input_threshold(in_edge)) * vdd
        res.update(q_in=q_th, c_in=abs(q_th) / swing)
    return res


def run_point(kit, corner: Corner, header: LibraryHeader, cell: str, pin: str, slew: float,
              load: float, run_dir: str, tag: str = "") -> list:
    """One characterisation run; returns one result row per input edge."""
    spec = cell_spec(cell)
    inputs = cell_inputs(kit, spec)
    side = side_values(spec, inputs, pin)
    nodes = {spec.output: "out", pin: "in", "VDD": "vdd", "VSS": "vss"}
    nodes.update({p: f"side_{p}" for p in side})
    ports = " ".join(nodes[p] for p in subckt_ports(kit, cell))
    side_src = "\n".join(f"VSIDE_{p} side_{p} 0 {v * corner.vdd:g}" for p, v in side.items())
    wins = edge_windows(header, spec, slew, load)
    name = f"{tag}{cell}_{pin}_s{slew * 1e12:g}p_l{load * 1e15:g}f".replace(".", "p")
    table = f"{name}.tab"
    deck = template("charz_arc.sp").substitute(
        header=deck_header(f"OBRIN charz {cell} {pin} slew {slew:.4g} load {load:.4g}", corner),
        cell=cell, pin=pin, output=spec.output, slew_ps=f"{slew * 1e12:g}",
        ramp_ps=f"{wins[0].t_ramp * 1e12:.4g}", load_ff=f"{load * 1e15:g}", vdd=f"{corner.vdd:g}",
        pwl=_pwl(corner.vdd, wins), side_sources=side_src or "* no side inputs", ports=ports,
        load=f"{load:.6e}", tstep=f"{max_step(header, spec, slew, load) / 4:.4e}",
        tstop=f"{wins[-1].t_end:.6e}", tmax=f"{max_step(header, spec, slew, load):.4e}",
        table=table)
    run = run_deck(kit, Path(run_dir), name, deck, tables=[table])
    d = run.tables[table]
    rows = []
    for w in wins:
        what = f"run '{name}' in {run_dir}, window {w.t_start:.4g}-{w.t_end:.4g} s"
        try:
            m = measure_edge(d["time"], d["v(in)"], d["v(out)"], corner.vdd, header, w.t_start,
                             w.t_end, i_in=-d["i(vin)"], what=what)
        except MeasureError as e:
            raise CharzError(str(e)) from None
        if m["output_edge"] == "none":
            raise CharzError(f"{what}: output did not switch ({m['v_out_start']:.3g} -> "
                             f"{m['v_out_final']:.3g} V)")
        rail = corner.vdd if m["output_edge"] == "rise" else 0.0
        if abs(m["v_out_final"] - rail) > SETTLE_FRACTION * corner.vdd:
            raise CharzError(f"{what}: output not settled at the window end "
                             f"({m['v_out_final']:.4g} V, rail {rail:g} V); widen r_settle of {cell}")
        rows.append({"cell": cell, "related_pin": pin, "slew": slew, "load": load,
                     "side": " ".join(f"{p}={v}" for p, v in side.items()),
                     "t_start": w.t_start, "t_end": w.t_end, "wrdata": str(run.deck.parent / table),
                     **m})
    return rows


def timing_sense_from(rows: list, what: str) -> str:
    """positive_unate if the output follows the input on both edges, negative
    if it opposes it on both, non_unate otherwise: as simulated."""
    pairs = {(r["input_edge"], r["output_edge"]) for r in rows}
    if pairs == {("rise", "rise"), ("fall", "fall")}:
        return "positive_unate"
    if pairs == {("rise", "fall"), ("fall", "rise")}:
        return "negative_unate"
    if pairs and all(i in ("rise", "fall") and o in ("rise", "fall") for i, o in pairs):
        return "non_unate"
    raise CharzError(f"{what}: simulated edges {sorted(pairs)} give no timing sense")


def simulate_grid(kit, corner: Corner, header: LibraryHeader, grids: dict, run_dir,
                  workers: int | None = None, tag: str = "", step: str | None = None) -> list:
    """Run every (slew, load) of grids[(cell, pin)] = (slews, loads); one run
    folder per cell under run_dir. Returns all result rows. step: the name a
    terminal shows the runs' count under (run_pool)."""
    run_dir = Path(run_dir)
    jobs = []
    for (cell, pin), (slews, loads) in grids.items():
        cdir = kit.prepare_run_dir(run_dir / cell)   # made before the pool: no race on .spiceinit
        for s in slews:
            for l in loads:
                jobs.append(dict(kit=kit, corner=corner, header=header, cell=cell, pin=pin,
                                 slew=float(s), load=float(l), run_dir=str(cdir), tag=tag))
    rows = []
    for r in run_pool(run_point, jobs, workers, step=step):
        rows.extend(r)
    return rows


def tables_from_rows(rows: list, cell: str, pin: str, slews, loads) -> tuple:
    """(timing_sense, {table type: Table}) of one arc from its result rows."""
    sel = [r for r in rows if r["cell"] == cell and r["related_pin"] == pin]
    sense = timing_sense_from(sel, f"{cell} arc {pin}")
    slews = np.asarray(slews, float)
    loads = np.asarray(loads, float)
    vals = {k: np.full((slews.size, loads.size), np.nan)
            for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    for r in sel:
        i = int(np.argmin(abs(slews - r["slew"])))
        j = int(np.argmin(abs(loads - r["load"])))
        e = r["output_edge"]
        vals[f"cell_{e}"][i, j] = r["delay"]
        vals[f"{e}_transition"][i, j] = r["output_slew"]
    for k, v in vals.items():
        if np.isnan(v).any():
            raise CharzError(f"{cell} arc {pin}: {int(np.isnan(v).sum())} {k} points missing")
    return sense, {k: Table(slews, loads, v) for k, v in vals.items()}


def pin_capacitance(rows: list, cell: str, pin: str) -> dict:
    """rise/fall_capacitance of an input: the mean over the grid of the
    charge-to-threshold capacitance; `capacitance` the mean of the two."""
    out = {}
    for edge in ("rise", "fall"):
        c = [r["c_in"] for r in rows if r["cell"] == cell and r["related_pin"] == pin
             and r["input_edge"] == edge]
        if not c:
            raise CharzError(f"{cell} pin {pin}: no {edge} capacitance measured")
        out[f"{edge}_capacitance"] = float(np.mean(c))
    out["capacitance"] = 0.5 * (out["rise_capacitance"] + out["fall_capacitance"])
    return out


CSV_FIELDS = ("cell", "related_pin", "side", "input_edge", "output_edge", "slew", "load",
              "input_slew", "t_in", "t_out", "delay", "output_slew", "v_out_start",
              "v_out_final", "q_in", "c_in", "t_start", "t_end", "wrdata")


def write_rows_csv(rows: list, path: Path) -> Path:
    """Raw results in SI units (s, F, V, C), one row per simulated edge."""
    with open(path, "w", newline="") as f:
        w = csv.DictWriter(f, fieldnames=CSV_FIELDS, extrasaction="ignore")
        w.writeheader()
        for r in rows:
            w.writerow(r)
    return path


def characterise(kit, corner: Corner = Corner(), cells=("sg13g2_buf_2", "sg13g2_inv_1",
                 "sg13g2_nor2_1"), run_dir="runs/charz", workers: int | None = None,
                 header: LibraryHeader | None = None, slews=SLEW_INDEX,
                 name: str | None = None, step: str | None = None) -> LibraryData:
    """Characterise `cells` at `corner`; returns LibraryData (SI units) with
    each cell's tables, pin caps, raw CSV paths and waveform references."""
    if header is None:
        header = read_library_header(kit.shipped_liberty(SHIPPED_HEADER_LIB))
    run_dir = Path(run_dir)
    grids = {}
    for cell in cells:
        spec = cell_spec(cell)
        for pin in cell_inputs(kit, spec):
            grids[(cell, pin)] = (np.asarray(slews, float), spec.load_index())
    rows = simulate_grid(kit, corner, header, grids, run_dir, workers, step=step)
    lib = LibraryData(name or f"obrin_sg13g2_{corner.name}", header, {}, corner)
    for cell in cells:
        spec = cell_spec(cell)
        inputs = cell_inputs(kit, spec)
        crow = [r for r in rows if r["cell"] == cell]
        lib.raw_csv[cell] = write_rows_csv(crow, run_dir / f"{cell}.csv")
        out = Pin(spec.output, "output", spec.function,
                  max_capacitance=float(spec.load_index()[-1]))
        pins = {}
        for p in subckt_ports(kit, cell):
            if p in inputs:
                pins[p] = Pin(p, "input", **pin_capacitance(crow, cell, p))
            elif p == spec.output:
                pins[p] = out
        for p in inputs:
            sense, tables = tables_from_rows(crow, cell, p, *grids[(cell, p)])
            out.timing.append(TimingArc(p, sense, tables))
        lib.cells[cell] = Cell(cell, cell_area(kit, cell), pins)
        for r in crow:
            key = (cell, r["related_pin"], r["input_edge"], r["slew"], r["load"])
            lib.waveforms[key] = Waveform(Path(r["wrdata"]), r["t_start"], r["t_end"],
                                          r["input_edge"], r["output_edge"])
    return lib
