"""The independent real-driver check (obrin.charz.check, judged by
obrin.charz.check_judge) of corner libraries' Liberty, as a committed
report (a comparison of built libraries, so it sits with the checks, above
the library it opens):

    python -m obrin.checks.check_report LIB_DIR [LIB_DIR ...] --out FILE [--workers N]

Each library (built by `obrin char`, all nine cells) is opened as it is
(nothing built), its Liberty checked at every point the check makes (every
point kind of every arc and state, each output at its max_capacitance,
leakage), judged twice: by the class bounds the check holds
(obrin/charz/gates.py) and by the brief's 5 % or 2 ps on every delay and
transition. The report records the commit, the command line, the cores and
the load it ran at.
"""
from __future__ import annotations

import argparse
import shutil
import sys
import tempfile
from pathlib import Path

import numpy as np

from ..environment import run_context

TIMING = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def worst_record(records: list):
    """The record furthest past its tolerance (its error over the allowed)."""
    return max(records, key=lambda r: r.excess)


def check_library(lib_dir, workers=None) -> dict:
    """The check of one library: its corner, records judged, misses at the
    class bounds and at 5 % or 2 ps, the timing records' median error and
    the worst of them. Every cell the library characterised is judged, one
    left out of its Liberty by an earlier judgement too; the check's points
    are placed at the library's corner (obrin.charz.placement)."""
    from ..library import open_library
    from ..library.build import nldm_tables
    from ..charz.check import check_points, max_cap_points, simulate_checks
    from ..charz.check_judge import check_liberty
    from ..charz.gates import CHECK_TOLERANCES, Tolerance
    from ..charz.placement import placed_nets
    lib = open_library(lib_dir)
    cells = sorted(lib.parts["cells"].manifest["cells"]["nldm"])
    data = nldm_tables(lib, cells)
    tmp = Path(tempfile.mkdtemp(prefix="obrin-check-"))
    try:
        place = placed_nets(lib.kit, lib.corner, data.header, tmp / "placement", workers)
        sims = simulate_checks(lib.kit, lib.corner, data.header, tmp, points=check_points(lib.kit, cells, place),
                               ramp_points=max_cap_points(data, cells), workers=workers, cells=cells)
    finally:
        shutil.rmtree(tmp, ignore_errors=True)
    # a timed point whose edge at this corner still falls outside the
    # tables' span (the placement could not make it) is set aside, counted
    # and named: a table says nothing there
    from ..charz.check import CheckPoint, TIMED_KINDS
    from ..charz.check_judge import _arc_for
    from ..liberty.lookup import inside
    kept, outside = [], []
    for sim in sims:
        p = sim.point
        if isinstance(p, CheckPoint) and p.kind in TIMED_KINDS:
            arc = _arc_for(data.cells[p.cell], p.pin, p.when)
            t = arc.tables["cell_rise"]
            if not all(inside(t, e["input_slew"], p.load) for e in sim.edges):
                outside.append(sim)
                continue
        kept.append(sim)
    sims = kept
    res = check_liberty(data, sims)
    five = {k: Tolerance(0.05, v.abs) if k in TIMING else v for k, v in CHECK_TOLERANCES.items()}
    res5 = check_liberty(data, sims, five)
    timing = [r for r in res5 if r.entry in TIMING]
    rel = np.array([r.predicted / r.simulated - 1 for r in timing])
    worst = worst_record(timing)
    return {"corner": lib.corner.name, "library": str(lib.path), "part": str(lib.parts["cells"].path),
            "placed": place is not None,
            "created": lib.parts["cells"].manifest.get("created"),
            "cells": cells, "records": len(res),
            "timing_records": len(timing), "median_abs_rel": float(np.median(np.abs(rel))),
            "fail_class": [r for r in res if not r.passed], "fail_five": [r for r in timing if not r.passed],
            "worst": worst, "outside": [f"{s.point.cell} {s.point.pin} {s.point.kind} ({s.point.driver}): "
                                        + ", ".join(f"{e['input_edge']} {e['input_slew'] * 1e12:.0f} ps"
                                                    for e in s.edges) for s in outside]}


def left_out(s: dict) -> dict:
    """cell -> why, of the cells of one library's check with a record past
    its class bound: what main() leaves out of that corner's Liberty."""
    out = {}
    for r in sorted(s["fail_class"], key=lambda r: -r.excess):
        err = (f"{(r.predicted / r.simulated - 1) * 100:+.1f} %" if r.simulated and r.predicted == r.predicted
               else "not written")
        out.setdefault(r.cell, []).append(f"{r.related_pin} {r.entry} {err} at {r.where}")
    return {c: "past its class bound in the independent check: " + "; ".join(w[:3])
            + (f" and {len(w) - 3} more" if len(w) > 3 else "") for c, w in out.items()}


def _row(r) -> str:
    scale, unit = (1e15, "fF") if "capacitance" in r.entry else (1e12, "ps")
    return (f"| {r.cell} | {r.related_pin} | {r.entry} | {r.where} | {r.predicted * scale:.3f} {unit} | "
            f"{r.simulated * scale:.3f} {unit} | {(r.predicted / r.simulated - 1) * 100:+.1f} % | "
            f"{(r.predicted - r.simulated) * scale:+.3f} {unit} |")


def report_md(results: list, argv: list) -> str:
    L = ["# The nine cells' Liberty against the independent real-driver check, by corner", ""]
    L.append(run_context(" ".join(argv)))
    L += ["", "Libraries (the cells' part of each corner, nine cells; a corner named `_extracted` "
              "holds the cells extracted from the kit's layout, whose netlist the check's own "
              "decks include too): "
              + "; ".join(f"{s['corner']}: {s['library']} (made {s['created']})" for s in results) + "."]
    L += ["", "The check (obrin/charz/check.py) drives each pin with a real sg13g2 cell at every "
              "point kind of every arc and state; each delay and transition is judged by its "
              "class's bound (obrin/charz/gates.py: one-stage gates 9 %, mux2_1 8 %, buffers 5 %, "
              "or 2 ps) and by the brief's 5 % or 2 ps.", "",
          "| corner | timing records | median abs error | past the class bounds (all entries) | "
          "past 5 % or 2 ps | worst | points set aside | cells written |", "|---|---|---|---|---|---|---|---|"]
    for s in results:
        w = s["worst"]
        out = left_out(s)
        L.append(f"| {s['corner']} | {s['timing_records']} | {s['median_abs_rel'] * 100:.2f} % | "
                 f"{len(s['fail_class'])} of {s['records']} | {len(s['fail_five'])} | {w.cell} "
                 f"{w.entry} {(w.predicted / w.simulated - 1) * 100:+.1f} % "
                 f"({(w.predicted - w.simulated) * 1e12:+.2f} ps) at {w.where} | {len(s['outside'])} | "
                 f"{len(s.get('written', [c for c in s['cells'] if c not in out]))} of {len(s['cells'])} |")
    L += ["", "The check's point kinds were set for tt, 27 C, 1.2 V; at another corner each point's "
              "net is set to the capacitance that gives its driver the edge it has at tt there "
              "(obrin/charz/placement.py: each driver's edge against its net measured at both). A point "
              "set aside is a timed point whose input edge still fell outside the tables' slew span; a "
              "table says nothing there, so it is not judged.",
          "", "A cell with any record past its class bound is left out of that corner's Liberty "
              "(obrin.library.build.withhold: the part's manifest says why; a cell characterised again "
              "is judged again); the cells written are the rest, less any another judge leaves out "
              "(the extracted cells' comparison with the shipped tables)."]
    for s in results:
        other = [c for c in s["cells"] if c not in s.get("written", s["cells"]) and c not in left_out(s)]
        if other:
            L += ["", f"Left out at {s['corner']} by another judge: {', '.join(other)}."]
    for s in results:
        for cell, why in left_out(s).items():
            L += ["", f"Left out at {s['corner']}: {cell}: {why}."]
    for s in results:
        if s["outside"]:
            L += ["", f"Set aside at {s['corner']}: " + "; ".join(s["outside"]) + "."]
    for s in results:
        if s["fail_five"] or s["fail_class"]:
            L += ["", f"## {s['corner']}: the records past a bound", "",
                  "| cell | pin | entry | where | Liberty | ngspice | error | |", "|---|---|---|---|---|---|---|---|"]
            seen = set()
            for r in sorted(s["fail_five"] + s["fail_class"], key=lambda r: -r.excess):
                key = (r.cell, r.related_pin, r.entry, r.where)
                if key not in seen:
                    seen.add(key)
                    L.append(_row(r))
    return "\n".join(L) + "\n"


def main(argv=None) -> int:
    argv = list(sys.argv[1:] if argv is None else argv)
    ap = argparse.ArgumentParser(prog="python -m obrin.checks.check_report")
    ap.add_argument("libs", nargs="+", help="corner library folders (nine cells each)")
    ap.add_argument("--out", required=True, help="the report (markdown)")
    ap.add_argument("--workers", type=int, default=None)
    args = ap.parse_args(argv)
    results = [check_library(d, args.workers) for d in args.libs]
    from ..library.build import withhold
    for s in results:       # a model that misses is not shipped: out of that corner's file
        s["written"] = withhold(Path(s["part"]), left_out(s), judged=s["cells"], judge="the independent check")
    from ..files import write_whole
    write_whole(Path(args.out), report_md(results, ["python -m obrin.checks.check_report", *argv]))
    for s in results:
        out = left_out(s)
        print(f"{s['corner']}: {len(s['fail_five'])} timing records past 5 % or 2 ps of "
              f"{s['timing_records']}; median {s['median_abs_rel'] * 100:.2f} %; "
              f"{len(s['outside'])} points set aside; left out: {', '.join(out) or 'none'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
