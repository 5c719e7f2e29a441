"""OpenSTA's own delay calculation on the line: the SPEF views it is given
and the delay calculators it is run with, each against the direct ngspice
run at every tap and interpolated node.

Views (every value from OBRIN's extraction and reductions, none from a
timing simulation):

* `detailed`: the split *D_NET SPEF the flow writes (obrin/parasitics/spef.py):
  each tap driver owns its downstream ladder segment, the far rppd end cut.
* `reduced`: SPEF's reduced form, *R_NET with *C2_R1_C1 (OBRIN's
  O'Brien-Savarino pi of the same split net) and per-load *RC (OBRIN's
  Elmore delays) (obrin/parasitics/spef_reduced.py).

What OpenSTA 3.1.0 does with *R_NET (measured here, no message printed):
its reader keeps the pi and the *RC for rising outputs in max analysis only
(falling outputs and min arrivals get no wire C and no wire delay); there
dmp_ceff_elmore and ccs_ceff (without CCS tables the same calculator) use
the pi and the *RC, dmp_ceff_two_pole uses the pi and drops every *RC (it
wants poles and residues, which the reader does not keep). All of that is
caught below, per edge and max/min. arnoldi and prima read no reduced
parasitic at all (every driver unannotated, caught by the runner).

Why no single-driver RC view can hold a tap: in the line a tap's buffer
drives a ladder whose other end another buffer holds at the old rail, and
the current between them (about +-270 uA, twelve times the pins' own
charge) first loads the tap and then feeds it; a view per driver gives the
buffer a passive load only.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from ..parasitics.spef_reduced import write_reduced_spef
from ..reduction.elmore import elmore_delays
from .opensta import StaError, StaRun, time_line

EDGES = ("rise", "fall")
WHICH = ("max", "min")
CALCULATORS = ("dmp_ceff_elmore", "dmp_ceff_two_pole", "arnoldi", "prima", "ccs_ceff")
VIEWS = ("detailed", "reduced")
VIEW_TEXT = {
    "detailed": "split *D_NET (each tap driver owns its downstream ladder segment, far rppd end cut)",
    "reduced": "*R_NET: OBRIN's pi (*C2_R1_C1) of the split net and its Elmore delay to each load (*RC)",
}
# the pair the line's gate holds (the best tap figure measured on line4 and
# line16, and the calculator that reads the detailed view most fully; every
# pair is in the report's table)
GATED = ("detailed", "arnoldi")
# the unmet.toml row that holds the gate while no view meets it
UNMET_ROW = "opensta_own_delay_calculation"
# a load whose Elmore delay is at least this must arrive after its driver
WIRE_DELAY_MIN_ELMORE = 1e-12


@dataclass
class ViewTiming:
    view: str
    calculator: str
    spef: Path
    run: StaRun | None = None
    refused: dict = field(default_factory=dict)   # "rise max" etc. -> why this pair gives no timing there

    @property
    def name(self) -> str:
        return f"{self.view}/{self.calculator}"

    @property
    def clean(self) -> bool:
        return self.run is not None and not self.refused


# what the reduced view's pi holds of each load pin (OpenSTA reads *R_NET for
# rising max arrivals only, and there takes a pin's C as the top of its
# rise_capacitance_range)
REDUCED_PIN_C = "each pin's rising max C as OpenSTA takes it (top of rise_capacitance_range)"


def rise_max_pin_caps(line, lib) -> dict:
    """load pin -> the C OpenSTA gives it in rising max analysis: the top of
    the Liberty's rise_capacitance_range, rise_capacitance without a range."""
    out = {}
    for net in line.nets.values():
        for pin in net.loads:
            cell = net.pin_cells.get(pin)
            if cell is None or cell not in lib.cells:
                continue
            p = lib.cells[cell].pins[pin.split(":")[1]]
            rng = p.rise_capacitance_range
            out[pin] = rng[1] if rng is not None else (p.rise_capacitance if p.rise_capacitance
                                                       is not None else p.capacitance)
    return out


def write_views(line, out_dir, detailed_spef, lib=None) -> dict:
    """view -> SPEF path; the detailed one is the flow's own SPEF. lib
    (LibraryData, the Liberty OpenSTA reads): the reduced view's pi holds
    its pins' C as OpenSTA takes them where it reads *R_NET (rise_max_pin_caps),
    so it stands for what OpenSTA makes of the detailed net; without it,
    the SPEF's *L."""
    out_dir = Path(out_dir)
    caps = rise_max_pin_caps(line, lib) if lib is not None else None
    return {"detailed": Path(detailed_spef),
            "reduced": write_reduced_spef(line, out_dir / f"{line.case.name}_reduced.spef",
                                          pin_caps=caps, pin_caps_note=REDUCED_PIN_C)}


def dropped_wire_delays(run: StaRun, line) -> dict:
    """(edge, "max"/"min") -> loads to which OpenSTA gave no wire delay although their
    Elmore delay on the split net is at least WIRE_DELAY_MIN_ELMORE: their RC
    was dropped without a message."""
    dropped = {}
    for net in line.nets.values():
        if net.driver not in run.arrivals:
            continue
        elmore = elmore_delays(net)
        for load in net.loads:
            if load not in run.arrivals or elmore[load] < WIRE_DELAY_MIN_ELMORE:
                continue
            for e in EDGES:
                for which in WHICH:
                    if run.arrival(load, e, which) <= run.arrival(net.driver, e, which):
                        dropped.setdefault((e, which), []).append(
                            f"{load} (Elmore {elmore[load] * 1e12:.2f} ps)")
    return dropped


def check_wire_delays(run: StaRun, line) -> None:
    """Raise StaError on any load whose RC OpenSTA dropped (dropped_wire_delays)."""
    for (e, which), loads in dropped_wire_delays(run, line).items():
        raise StaError(f"{run.log}: OpenSTA ({run.delay_calculator}, {run.view} SPEF) gave "
                       f"{len(loads)} loads no {which} {e} wire delay, e.g. {loads[0]}: their RC "
                       f"was dropped")


def time_views(line, spec: dict, liberty, spefs: dict, out_dir, calculators=CALCULATORS,
               sta: str = "sta") -> dict:
    """(view, calculator) -> ViewTiming for every pair. A pair OpenSTA
    refuses (a warning, unannotated drivers) is kept with its reason and no
    numbers; an edge and max/min on which it dropped wire delays is refused
    alone."""
    out = {}
    for view, spef in spefs.items():
        for calc in calculators:
            vt = ViewTiming(view, calc, Path(spef))
            try:
                vt.run = time_line(line, spec, liberty, spef, Path(out_dir) / f"{view}_{calc}",
                                   delay_calculator=calc, view=view, sta=sta)
            except StaError as e:
                vt.refused = {f"{ed} {w}": short_reason(str(e)) for ed in EDGES for w in WHICH}
            else:
                for (e, w), loads in dropped_wire_delays(vt.run, line).items():
                    vt.refused[f"{e} {w}"] = (f"no wire delay at {len(loads)} loads, e.g. "
                                              f"{loads[0]}: RC dropped")
            out[(view, calc)] = vt
    return out


def short_reason(message: str) -> str:
    """The first line of a StaError without its log path."""
    first = message.strip().splitlines()[0]
    first = re.sub(r"^\S+\.(log|stdout|tcl): ", "", first).rstrip(":")
    m = re.match(r"OpenSTA found (\d+) unannotated and (\d+) partially", first)
    if m:
        return f"{m.group(1)} unannotated and {m.group(2)} partially unannotated drivers"
    return first


def own_arrivals(run: StaRun, line, nodes, which: str = "max") -> dict:
    """edge -> {node: s} at each node's measure pin."""
    return {e: {n: run.arrival(line.measure_pin(n), e, which) for n in nodes} for e in EDGES}


def worst_errors(run: StaRun, line, spice_arrival: dict, taps, nodes, skip=()) -> dict:
    """edge -> {"tap": [node, rel], "node": [node, rel], "which": [...]}: the
    worst relative arrival error against ngspice over the taps and over the
    interpolated nodes (None without any), over max and min arrivals except
    the "<edge> <max|min>" in skip; an edge with both skipped is left out."""
    out = {}
    inner = [n for n in nodes if n not in taps]
    for e in EDGES:
        whiches = [w for w in WHICH if f"{e} {w}" not in skip]
        if not whiches:
            continue
        row = {}
        for key, group in (("tap", taps), ("node", inner)):
            worst = None
            for which in whiches:
                arr = own_arrivals(run, line, group, which)[e]
                for n in group:
                    rel = arr[n] / spice_arrival[e][n] - 1.0
                    if worst is None or abs(rel) > abs(worst[1]):
                        worst = [n, rel]
            row[key] = worst
        row["which"] = whiches
        out[e] = row
    return out


def view_table(timings: dict, line, spice_arrival: dict, taps, nodes) -> dict:
    """"view/calculator" -> {"view", "calculator", "refused": {"<edge> <max|min>": why}}
    and, per edge it timed, the worst errors (worst_errors)."""
    out = {}
    for vt in timings.values():
        row = {"view": vt.view, "calculator": vt.calculator, "refused": dict(vt.refused)}
        if vt.run is not None:
            row.update(worst_errors(vt.run, line, spice_arrival, taps, nodes, skip=vt.refused))
        out[vt.name] = row
    return out


def best_figure(table: dict):
    """(pair name, worst |rel| over taps, nodes and edges) of the pair whose
    worst is smallest among those timing both edges; None when none does."""
    best = None
    for name, row in table.items():
        if row["refused"]:
            continue
        w = max(abs(row[e][k][1]) for e in EDGES for k in ("tap", "node") if row[e][k])
        if best is None or w < best[1]:
            best = (name, w)
    return best
