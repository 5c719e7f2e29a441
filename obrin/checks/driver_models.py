"""The driver models played back in ngspice against the transistor cell, as
`obrin line` runs them (issue 36):

  csm        every current-source model the line's answer rests on, as a
             behavioural netlist (obrin.dcalc.csm_netlist), on capacitive
             loads and on the case's own first tap nets, both input edges,
             two slews: output t50 and slew_20_80 within spec.toml [limits]
             node_rel or node_abs_ps, whichever is larger;
  thevenin   the Ceff + Thevenin ramp of every arc of every cell in the
             Liberty the run uses, each input pin under each of its
             sensitising side-input states (the side inputs held at VDD or
             VSS as the arc's `when` says), fitted from that arc's NLDM
             tables, on the same RC nets (which no fit saw), both output
             edges, two slews: within [limits] driver_rel or driver_abs_ps.

Both sides of each comparison see the same input edge: the driver waveform
the Liberty declares for the cell (the edge its tables, and the fits, were
made with). All cases of one cell and model go into one ngspice deck.
"""
from __future__ import annotations

from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np
import pandas as pd

from .. import ObrinError
from ..charz.cells import cell_inputs, cell_spec, side_states, when_of
from ..dcalc.ceff import ceff_thevenin, fit_arc_driver
from ..dcalc.playback import (T_IN0, PlayCase, csm_driver, input_pwl, not_measured, play,
                              thevenin_driver, transistor_driver)
from ..rcnet.network import RCNet, Resistor
from ..reduction import reduce_net
from ..spice.run import SpiceRunError
from .gates import rel_abs_gate, tolerance

EDGES = ("rise", "fall")
# input slew_20_80: off the characterisation grid (charz.cells SLEW_INDEX 20,
# 50, 110, 240 ps ...), near the line's input (50 ps) and its taps (120-170 ps)
SLEWS = (35e-12, 170e-12)
# the CSM playback adds a slow edge (between the grid's 520 and 1150 ps)
CSM_SLEWS = SLEWS + (700e-12,)
# capacitive loads of the CSM playback, off the grid (X1_LOADS 1, 3, 8, 20, 50 fF)
LOADS = (4e-15, 30e-15)
# the case's first taps: the nets a stage drives, with the ladder on them
TAP_NETS = 2
T_STOP = 1.2e-9      # after the input edge, plus the cell's inner delay (CellSpec.t_internal)


@dataclass
class Arc:
    cell: str
    pin: str
    out_pin: str
    when: str | None      # the Liberty arc's when (None: its default arc, the pin's only state)
    state: dict           # side inputs held: pin -> 0 / 1
    arc: object           # liberty.model.TimingArc

    @property
    def name(self) -> str:
        return f"{self.cell} {self.pin}->{self.out_pin}" + (f" when {self.when}" if self.when else "")


def cell_arcs(kit, lib, cell: str) -> list:
    """Every arc of the cell: each input pin under each sensitising state,
    with the Liberty arc of that state (its `when` arc; the default arc where
    the pin has one state only)."""
    spec = cell_spec(cell)
    inputs = cell_inputs(kit, spec)
    c = lib.cells[cell]
    out = []
    for pin in inputs:
        states = side_states(spec, inputs, pin)
        for st in states:
            when = when_of(st) if len(states) > 1 else None
            out.append(Arc(cell, pin, spec.output, when, st, c.arc(pin, spec.output, when)))
    return out


def driven_by(net: RCNet, pin: str) -> RCNet:
    """A copy of a single-driver net with its driver pin node renamed."""
    old = net.driver
    ren = (lambda n: pin if n == old else n)
    return replace(net, driver=pin, caps={ren(n): c for n, c in net.caps.items()},
                   res=[Resistor(r.name, ren(r.n1), ren(r.n2), r.ohms, r.kind, r.layer) for r in net.res])


def load_net(out_pin: str, c: float) -> RCNet:
    return RCNet(f"C{c * 1e15:g}fF", f"drv:{out_pin}", caps={f"drv:{out_pin}": c})


def _other(edge: str) -> str:
    return "fall" if edge == "rise" else "rise"


@dataclass
class DriverModelCheck:
    rows: pd.DataFrame                  # one per case and term (t50, slew)
    cells: dict = field(default_factory=dict)     # model -> cells checked
    left: dict = field(default_factory=dict)      # cell -> why none of its arcs was checked
    unfitted: dict = field(default_factory=dict)  # arc -> why no Thevenin ramp fits it (a miss)

    def gate(self, model: str, cell: str | None = None, arc: str | None = None):
        """The rel/abs gate over `model`'s rows (of one cell or arc)."""
        r = self.rows[self.rows.model == model]
        if cell is not None:
            r = r[r.cell == cell]
        if arc is not None:
            r = r[r.arc == arc]
        if r.empty:
            raise ValueError(f"no {model} playback rows" + (f" of {cell}" if cell else "")
                             + (f" arc {arc}" if arc else ""))
        rel, ab = r.rel_limit.iloc[0], r.abs_limit_ps.iloc[0] * 1e-12
        keys = [f"{x.arc} {x.load} slew {x.slew_ps:.0f}ps {x.out_edge} {x.term}" for x in r.itertuples()]
        g = rel_abs_gate(f"{model} playback vs transistor" + (f" ({cell})" if cell else ""),
                         dict(zip(keys, r.model_s)), dict(zip(keys, r.cell_s)), rel, ab, "ps", 1e12)
        for row, why in zip(g.rows, _whys(r)):
            row.why = why            # not measured: fails the gate, named (GateRow.ok)
        return g

    def summary(self, model: str, by: str = "cell") -> pd.DataFrame:
        """Per cell (or arc): cases, worst error (ps), its item, worst ratio
        of error to tolerance, pass."""
        out = []
        r = self.rows[self.rows.model == model].assign(why=lambda d: _whys(d))
        for key, grp in r.groupby(by, sort=False):
            # a case not measured is the worst (its ratio infinite), named with why
            w = grp.loc[grp.ratio.idxmax()]
            measured = not w.why
            out.append({by: key, "cell": w.cell, "cases": int(len(grp) // 2),
                        "worst_err_ps": round(float(w.err_ps), 3) if measured else None,
                        "worst_rel": round(float(w.err_ps / w.cell_ps), 4) if measured else None,
                        "at": f"{w.load} slew {w.slew_ps:.0f}ps {w.out_edge} {w.term}",
                        "ratio": round(float(w.ratio), 3) if measured else None,
                        "ok": bool((grp.ratio <= 1.0).all()),
                        "not_measured": int((grp.why != "").sum() // 2), "why": w.why})
        return pd.DataFrame(out)


def _whys(rows: pd.DataFrame) -> list:
    """Each row's reason it was not measured ("": measured); rows made
    before the column existed were all measured."""
    return list(rows["why"].fillna("")) if "why" in rows else [""] * len(rows)


def _rows(model, cases, got, ref, rel, ab, cell):
    """A row per case and term; a case the model or the cell did not make
    measurable is a failing row (ratio infinite) saying why."""
    rows = []
    for (arc_name, c), g, t in zip(cases, got, ref):
        why = "; ".join(f"{who} not measured: {p.why}" for who, p in (("model", g), ("cell", t))
                        if not p.measured)
        for term in ("t50", "slew"):
            v, r = getattr(g, term), getattr(t, term)
            tol = tolerance(r, rel, ab) if np.isfinite(r) else float("nan")   # as rel_abs_gate
            rows.append({"model": model, "cell": cell, "arc": arc_name, "load": c.net.name,
                         "slew_ps": c.slew * 1e12, "in_edge": c.in_edge, "out_edge": c.out_edge,
                         "term": term, "cell_s": r, "model_s": v, "cell_ps": r * 1e12,
                         "model_ps": v * 1e12, "err_ps": (v - r) * 1e12, "tol_ps": tol * 1e12,
                         "ratio": abs(v - r) / tol if not why else float("inf"),
                         "rel_limit": rel, "abs_limit_ps": ab * 1e12, "why": why})
    return rows


def _t_stop(cell: str, slews) -> float:
    """The run's end: the slowest input edge (its 0-100 % ramp of slew /
    0.6, or a driver waveform about as long), then T_STOP and the cell's
    inner delay."""
    return T_IN0 + max(slews) / 0.6 + T_STOP + cell_spec(cell).t_internal


def _play_pair(kit, corner, cell, cases, model_driver, files, run_dir, t_stop):
    """(model timings, transistor timings) of one cell's cases, each set in
    one deck. A deck whose run fails leaves each of its cases not measured,
    with the run's error: the check's failure, never the whole run's."""
    mod = [replace(c, driver=d) for (_, c), d in zip(cases, model_driver)]

    def one(which, deck_cases, includes):
        try:
            return play(kit, corner, deck_cases, run_dir, f"play_{cell}_{which}", includes, t_stop)
        except SpiceRunError as e:
            return [not_measured(" ".join(str(e).split())[:600])] * len(deck_cases)
    return one("model", mod, files), one("cell", [c for _, c in cases], None)


def csm_playback(kit, corner, model, nets, pin_caps, waves, run_dir, rel, ab) -> tuple:
    """The model as a behavioural netlist against the transistor cell on
    LOADS and on nets (their driver pin renamed to the cell's output; load
    pins at pin_caps[output edge]), CSM_SLEWS, both input edges, driven by waves
    {input edge: DriverWaveform or None}: (rows, {}) for DriverModelCheck."""
    from ..dcalc.csm_netlist import netlist_files
    cell = model.cell
    sub, files = netlist_files(model)
    # a capacitive load carries its C on the pin node; a tap net its load pins' C per edge
    loads = [(load_net(model.output, c), None) for c in LOADS] + \
        [(driven_by(n, f"drv:{model.output}"), pin_caps) for n in nets]
    cases = []
    for net, caps_of in loads:
        for s in CSM_SLEWS:
            for e in EDGES:
                oe = _other(e) if model.inverting else e
                caps = caps_of[oe] if caps_of is not None else None
                cases.append((f"{cell} {model.input}->{model.output}",
                              PlayCase(net, s, e, oe, transistor_driver(cell, model.input, model.output),
                                       waves.get(e), caps)))
    got, ref = _play_pair(kit, corner, cell, cases, [csm_driver(sub)] * len(cases), files, run_dir,
                          _t_stop(cell, CSM_SLEWS))
    return _rows("csm", cases, got, ref, rel, ab, cell), {}


def _thevenin_job(kit, corner, cell, arcs, nets, pin_caps, waves, run_dir, rel, ab):
    vdd = corner.vdd
    t_stop = _t_stop(cell, SLEWS)
    cases, drivers, left = [], [], {}
    c_max = max(n.total_cap() + sum(pin_caps[e].get(p, 0.0) for p in n.loads)
                for n in nets for e in EDGES)
    for a in arcs:
        try:
            fits = {oe: _fit(a, oe, max(SLEWS), c_max) for oe in EDGES}
        except ObrinError as e:        # no ramp fits the arc's tables: the arc misses, named
            left[a.name] = f"{type(e).__name__}: {e}"
            continue
        for net in nets:
            net = driven_by(net, f"drv:{a.out_pin}")
            pi = reduce_net(net).pi
            for s in SLEWS:
                for e in EDGES:
                    oe = a.arc.output_edge(e)
                    c = PlayCase(net, s, e, oe, transistor_driver(cell, a.pin, a.out_pin, a.state),
                                 waves.get(e), pin_caps[oe])
                    th = ceff_thevenin(fits[oe], s, pi).thevenin
                    t_in50 = input_pwl(vdd, s, e, T_IN0, t_stop, waves.get(e))[1]
                    cases.append((a.name, c))
                    drivers.append(thevenin_driver(th, vdd, oe, t_in50, t_stop))
    if not cases:
        return [], left
    got, ref = _play_pair(kit, corner, cell, cases, drivers, None, run_dir, t_stop)
    return _rows("thevenin", cases, got, ref, rel, ab, cell), left


def _fit(a: Arc, oe: str, slew_max: float, c_max: float):
    """The arc's Thevenin ramps over the part of its tables the playback
    reads: slews up to the first index at or past slew_max, loads up to the
    first at or past c_max (the nets' total C bounds their Ceff), at least
    two slews and three loads. Beyond them (up to 2.5 ns into 0.3 pF and
    more) a ramp behind a resistor need not fit, and is not asked to."""
    import numpy as np
    d, s = a.arc.tables[f"cell_{oe}"], a.arc.tables[f"{oe}_transition"]
    ni = max(int(np.searchsorted(d.index_1, slew_max)) + 1, 2)
    nj = max(int(np.searchsorted(d.index_2, c_max)) + 1, 3)
    return fit_arc_driver(a.cell, f"{a.pin}->{a.out_pin}", oe, d.index_1[:ni], d.index_2[:nj],
                          d.values[:ni, :nj], s.values[:ni, :nj])


def check_driver_models(kit, corner, lib, csm_models: dict, nets: list, pin_caps: dict,
                        run_dir: Path, limits: dict, workers: int | None = None,
                        step: str | None = None) -> DriverModelCheck:
    """Both playbacks: csm_models (cell -> CsmModel, those the answer uses)
    and the Thevenin fit of every arc of every cell of lib (LibraryData), on
    `nets` (the case's own single-driver RC nets; their driver pin is
    renamed to each cell's output) with pin_caps[edge] on their load pins.
    One pool job per cell and model."""
    from ..spice.pool import run_pool
    run_dir = Path(run_dir)
    csm_rel, csm_abs = limits["node_rel"], limits["node_abs_ps"] * 1e-12
    th_rel, th_abs = limits["driver_rel"], limits["driver_abs_ps"] * 1e-12
    jobs, fns, left = [], [], {}
    for cell in sorted(csm_models):
        waves = {e: lib.input_waveform(cell, e) for e in EDGES}
        jobs.append(dict(kind="csm", kit=kit, corner=corner, model=csm_models[cell], nets=nets,
                         pin_caps=pin_caps, waves=waves, run_dir=run_dir / f"csm_{cell}",
                         rel=csm_rel, ab=csm_abs))
    th_cells = []
    for cell in sorted(lib.cells):
        try:
            arcs = cell_arcs(kit, lib, cell)
        except ObrinError as e:      # a cell OBRIN has no spec for, or an arc the Liberty lacks
            left[cell] = f"{type(e).__name__}: {e}"
            continue
        th_cells.append(cell)
        waves = {e: lib.input_waveform(cell, e) for e in EDGES}
        for k, a in enumerate(arcs):      # a job an arc: the decks stay small (8 cases)
            jobs.append(dict(kind="thevenin", kit=kit, corner=corner, cell=cell, arcs=[a], nets=nets,
                             pin_caps=pin_caps, waves=waves,
                             run_dir=run_dir / f"thevenin_{cell}_{k}", rel=th_rel, ab=th_abs))
    for j in jobs:
        kit.prepare_run_dir(j["run_dir"])
    out = run_pool(_job, jobs, workers, step=step, unit="cells")
    rows = [r for part, _ in out for r in part]
    unfitted = {k: v for _, missed in out for k, v in missed.items()}
    return DriverModelCheck(pd.DataFrame(rows), {"csm": sorted(csm_models), "thevenin": th_cells},
                            left, unfitted)


def _job(kind, **kw):
    if kind == "csm":
        return csm_playback(**kw)
    return _thevenin_job(**kw)
