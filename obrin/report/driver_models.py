"""The driver models' playback in ngspice (obrin.checks.driver_models) in
metrics.json and report.md: a row per current-source model and per
Thevenin arc, each with its worst error against the transistor cell."""
from __future__ import annotations

from ..checks.driver_models import CSM_SLEWS, LOADS, SLEWS, TAP_NETS
from ..unmet import load_unmet

# the unmet rows these tables stand for while an arc misses. A current-source
# model the answer rests on has none: its playback failing fails the run
UNMET = {"thevenin": "thevenin_driver_nine_cells"}
GATE = {"csm": "csm_playback", "thevenin": "thevenin_arcs"}


def driver_metrics(run) -> dict:
    """metrics.json's "driver_models": per model kind, a row per cell (csm)
    or arc (thevenin), the cells and arcs not played back with why, the
    set-up; and the two gates as metrics' gates list them."""
    chk = run.driver_check
    case = run.case
    out = {"nets": list(case.taps[:TAP_NETS]), "slews_ps": [round(s * 1e12, 3) for s in SLEWS],
           "csm_slews_ps": [round(s * 1e12, 3) for s in CSM_SLEWS], "loads_ff": [round(c * 1e15, 3) for c in LOADS], "cells": dict(chk.cells),
           "left": dict(chk.left), "unfitted": dict(chk.unfitted), "gates": {}}
    for kind, by in (("csm", "cell"), ("thevenin", "arc")):
        rows = chk.rows[chk.rows.model == kind]
        out[kind] = {r[by]: {k: r[k] for k in ("cell", "cases", "worst_err_ps", "worst_rel", "at",
                                               "ratio", "ok", "not_measured", "why")}
                     for r in chk.summary(kind, by).to_dict("records")} if not rows.empty else {}
        if not rows.empty:
            lim = rows.iloc[0]
            out[f"{kind}_limit"] = {"rel": float(lim.rel_limit), "abs_ps": float(lim.abs_limit_ps)}
            g = chk.gate(kind)
            missed = list(chk.unfitted) if kind == "thevenin" else []
            out["gates"][GATE[kind]] = {"ok": g.ok and not missed,
                                        "failures": len(g.failures) + len(missed),
                                        "checked": len(g.rows), "worst": g.describe(g.worst()),
                                        "gate": g.name}
    unmet = load_unmet()
    for kind, name in GATE.items():
        g = out["gates"].get(name)
        if g is not None and not g["ok"] and UNMET.get(kind) in unmet:
            g["unmet"] = UNMET[kind]
    return out


def answer_caveat(m: dict) -> list:
    """Below the verdict: the current-source models the answer rests on
    that miss their playback in ngspice, each with its worst error."""
    d = m.get("driver_models") or {}
    bad = {c: r for c, r in (d.get("csm") or {}).items() if not r["ok"]}
    if not bad:
        return []
    return ["", "The answer rests on current-source models that miss their playback in ngspice "
                "against the transistor cell: " + "; ".join(
                    f"{c} by {r['worst_err_ps']:+.3f} ps ({r['worst_rel']:+.2%}) at {r['at']}"
                    if r.get("worst_err_ps") is not None else
                    f"{c}: {r['not_measured']} of {r['cases']} cases not measured, first at {r['at']}"
                    for c, r in bad.items()) + " (see 'Driver models played back in ngspice')."]


def _table(key: str, rows: dict) -> list:
    L = [f"| {key} | cases | worst error (ps) | relative | at | of the limit | result |",
         "|---|---|---|---|---|---|---|"]
    for k, r in rows.items():
        if r.get("worst_err_ps") is None:       # a case not measured: the row's failure
            L.append(f"| {k} | {r['cases']} | not measured | | {r['at']} | | FAIL |")
            continue
        L.append(f"| {k} | {r['cases']} | {r['worst_err_ps']:+.3f} | {r['worst_rel']:+.2%} | "
                 f"{r['at']} | {r['ratio']:.2f} | {'pass' if r['ok'] else 'FAIL'} |")
    for k, r in rows.items():
        if r.get("not_measured"):
            L += ["", f"FAIL, not measured: {k}: {r['not_measured']} of {r['cases']} cases, "
                      f"first at {r['at']}: {r['why']}"]
    return L


def driver_section(m: dict) -> list:
    """report.md's section of the playback tables, from metrics' figures."""
    d = m.get("driver_models")
    if d is None:
        return []
    L = ["", "## Driver models played back in ngspice", "",
         f"Each model against the kit's transistor cell, both driven by the input edge the "
         f"Liberty declares, at input slews {', '.join(f'{s:g}' for s in d['slews_ps'])} ps (off "
         f"the characterisation grid), both edges, on the case's tap nets "
         f"{', '.join(d['nets'])} (RC nets no fit saw; their driver pin renamed to the cell's "
         f"output); t50 and slew_20_80 at the driver pin. Each cell's or arc's cases run in one "
         f"ngspice deck per model (`drivers/`)."]
    intro = {
        "csm": ("cell", "Current-source models (neither OpenSTA nor Yosys reads them) as behavioural "
                        "netlists (XSPICE table2d tables of J and the four transcapacitances), also at "
                        f"{d['csm_slews_ps'][-1]:g} ps and on capacitive loads of "
                        f"{', '.join(f'{c:g}' for c in d['loads_ff'])} fF; gate {{rel}} or {{abs}} ps "
                        "(spec.toml [limits] node_rel, node_abs_ps):"),
        "thevenin": ("arc", "Ceff + Thevenin ramp of every arc of the Liberty's cells, each input pin "
                            "under each sensitising state (side inputs held as `when` says), fitted from "
                            "that arc's tables; gate {rel} or {abs} ps (spec.toml [limits] driver_rel, "
                            "driver_abs_ps). An arc that misses is not to be used as a driver model: it "
                            f"stands on the unmet list (`{UNMET['thevenin']}`)."),
    }
    for kind, (key, text) in intro.items():
        if d.get(kind):
            lim = d[f"{kind}_limit"]
            L += ["", text.format(rel=f"{lim['rel']:.0%}", abs=f"{lim['abs_ps']:g}"), "",
                  *_table(key, d[kind])]
    for arc, why in d["unfitted"].items():
        L += ["", f"FAIL, no ramp fitted: {arc}: {why}"]
    for cell, why in d["left"].items():
        L += ["", f"Not played back: {cell}: {why}"]
    return L
