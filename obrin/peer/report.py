"""compare.json and compare.md of `obrin peer charlib`."""
from __future__ import annotations

import numpy as np

from .compare import DIFFER, capacitance_table, table_summary


def _index(peer, cell):
    return peer.cells[cell].outputs[0].timing[0].tables["cell_rise"]


def compare_doc(run, library, points, refereed, peer, ours, got) -> dict:
    """The figures: per cell, "PIN/TABLE" -> median and worst |OBRIN /
    CharLib - 1| over CharLib's points (worst signed and where), points past
    5 %, interpolated points; input capacitances; the referee's count of
    which table the real driver agreed with; seconds."""
    summ = table_summary(points)
    cells = {}
    for r in summ.to_dict("records"):
        cells.setdefault(r["cell"], {})[f"{r['pin']}/{r['table']}"] = {
            k: (round(v, 6) if isinstance(v, float) else v)
            for k, v in r.items() if k not in ("cell", "pin", "table")}
    caps = capacitance_table(ours, peer, run.cells)
    doc = {"case": run.case.name, "corner": run.case.corner.name, "cells": cells,
           "grid": {"slews_x_loads": list(run.grid),
                    "slews_ps": {c: [round(s * 1e12, 4) for s in _index(peer, c).index_1]
                                 for c in run.cells},
                    "loads_ff": {c: [round(x * 1e15, 4) for x in _index(peer, c).index_2]
                                 for c in run.cells}},
           "library": str(library.path), "charlib_python": got["python"],
           "what": "rel = OBRIN / CharLib - 1 at each of CharLib's index points (OBRIN's default "
                   "arc, bilinear where its index differs: 'interpolated'); CharLib's index_1 is its "
                   "0-100 % ramp, read as the 20-80 % slew x 0.6",
           "capacitance": [{k: (round(v, 6) if isinstance(v, float) else v) for k, v in r.items()}
                           for r in caps.to_dict("records")],
           "past_5pct": int((points.rel.abs() > DIFFER).sum()), "points": int(len(points)),
           "seconds": {k: round(v, 2) for k, v in run.seconds.items()}}
    if refereed is not None:
        judged = refereed[refereed.closer.isin(["OBRIN", "CharLib"])]
        doc["referee"] = {"points": int(len(refereed)), "judged": int(len(judged)),
                          "obrin_closer": int((judged.closer == "OBRIN").sum()),
                          "charlib_closer": int((judged.closer == "CharLib").sum()),
                          "why": {w: int(n) for w, n in judged.why.value_counts().items() if w},
                          "not_judged": {w: int(n) for w, n in
                                         refereed[~refereed.closer.isin(["OBRIN", "CharLib"])]
                                         .closer.value_counts().items()}}
    return doc


def _pct(x) -> str:
    return f"{x * 100:+.1f} %"


def compare_md(doc: dict) -> str:
    L = [f"# CharLib beside OBRIN: {', '.join(doc['cells'])}", "", doc.get("made", ""), "",
         f"Corner {doc['corner']} (case {doc['case']}); grid {doc['grid']['slews_x_loads'][0]} x "
         f"{doc['grid']['slews_x_loads'][1]} of OBRIN's own index points per cell. {doc['what']}. "
         f"A report, not a gate. {doc['past_5pct']} of {doc['points']} points differ by more than "
         f"{DIFFER:.0%}.", "",
         "| cell | pin/table | points | median abs | worst | at (slew, load) | past 5 % | interpolated |",
         "|---|---|---|---|---|---|---|---|"]
    for cell, tabs in doc["cells"].items():
        for key, r in tabs.items():
            L.append(f"| {cell} | {key} | {r['points']} | {r['median_rel'] * 100:.1f} % | "
                     f"{_pct(r['worst_signed'])} | {r['worst_at']} | {r['past_5pct']} | {r['interpolated']} |")
    L += ["", "## Input capacitance", "",
          "CharLib measures one capacitance per pin (an AC sweep) and writes rise_capacitance and "
          "fall_capacitance as 0, which an STA tool would read as no load.", "",
          "| cell | pin | CharLib (fF) | OBRIN (fF) | OBRIN rise / fall (fF) | OBRIN / CharLib - 1 |",
          "|---|---|---|---|---|---|"]
    for r in doc["capacitance"]:
        L.append(f"| {r['cell']} | {r['pin']} | {r['charlib_ff']:.4g} | {r['obrin_ff']:.4g} | "
                 f"{r['obrin_rise_ff']:.4g} / {r['obrin_fall_ff']:.4g} | {_pct(r['rel'])} |")
    L += ["", "CharLib writes no leakage: none is compared."]
    ref = doc.get("referee")
    if ref is not None:
        L += ["", "## Where they differ by more than 5 %: a real driver", "",
              f"{ref['points']} points went to the referee (obrin/peer/referee.py: the project's "
              f"independent check, a real sg13g2 cell driving the pin at the point's slew and load; "
              f"both tables read at the slew the pin got). Of the {ref['judged']} judged, the real "
              f"driver agreed better with OBRIN at {ref['obrin_closer']} and with CharLib at "
              f"{ref['charlib_closer']}."]
        for why, n in ref["why"].items():
            L.append(f"- {n} points: {why}")
        for why, n in ref["not_judged"].items():
            L.append(f"- {n} points {why}")
    L += ["", "## Seconds", "", "| step | s |", "|---|---|"]
    L += [f"| {k} | {v:g} |" for k, v in doc["seconds"].items()]
    return "\n".join(L) + "\n"
