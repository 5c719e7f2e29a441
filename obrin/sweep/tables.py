"""What `obrin sweep` writes: sweep.csv and sweep.json (a row per point and
edge), arrivals.csv (every node's arrival and slew at every point, OBRIN's
and, at checked points, ngspice's: what the figures are made from),
check.csv (every gate of every checked point), sweep.md and the plots.
Each file is written whole or not at all."""
from __future__ import annotations

import json
import math

import numpy as np
import pandas as pd

from ..files import write_whole
from ..line.metrics import linearity
from ..report.bins import segments
from ..spec import goal_lsb
from .plots import plot_heatmap, plot_worst
from .report import sweep_md

EDGES = ("rise", "fall")
PS = 1e12
ROW_COLUMNS = ["point", "mos", "res", "vdd", "temp_c", "extrapolated", "edge", "status", "lsb_ps",
               "lsb_bestfit_ps", "supply_charge_fc", "spice_supply_charge_fc", "max_abs_dnl_lsb", "worst_bin", "worst_dnl_lsb",
               "max_abs_inl_endpoint_lsb", "max_abs_inl_bestfit_lsb", "max_abs_dnl_ends_lsb",
               "worst_bin_ends", "max_abs_dnl_interior_lsb", "worst_bin_interior", "dnl_ok", "checked",
               "check_ok"]


def point_rows(run) -> pd.DataFrame:
    """A row per point and edge (ROW_COLUMNS); a jammed point's figures are
    empty (NaN) and its verdict False."""
    checked = {c.point: c.ok for c in run.checks}
    # ngspice's VDD charge per edge at the checked points (its gate's reference)
    spice_q = {c.point: c.supply_charge for c in run.checks}
    nodes = run.case.node_names
    goal = goal_lsb()
    seg = segments(nodes, run.case.taps)
    rows = []
    for a in run.answers:
        p = a.point
        for edge in EDGES:
            r = {"point": p.name, "mos": p.mos, "res": p.res, "vdd": p.vdd, "temp_c": p.temp_c,
                 "extrapolated": p.extrapolated, "edge": edge, "checked": p in checked,
                 "check_ok": checked.get(p)}
            if a.withheld:
                r.update(status="withheld", dnl_ok=False)       # not answered: not met either
            elif a.jam is not None:
                r.update(status="jammed" if edge in a.jam_edges else "jammed (other edge)",
                         dnl_ok=False)
            else:
                lin = linearity(a.arrival[edge], nodes)
                k = int(np.argmax(np.abs(lin.dnl)))
                r.update(status="answered", lsb_ps=lin.lsb * PS, lsb_bestfit_ps=lin.lsb_bestfit * PS,
                         # (an answer made without supply tables has none: empty, not 0)
                         supply_charge_fc=a.supply_charge.get(edge, np.nan) * 1e15,
                         spice_supply_charge_fc=(spice_q.get(p) or {}).get(edge, np.nan) * 1e15,
                         max_abs_dnl_lsb=float(np.max(np.abs(lin.dnl))), worst_bin=lin.bins[k],
                         worst_dnl_lsb=float(lin.dnl[k]),
                         max_abs_inl_endpoint_lsb=float(np.max(np.abs(lin.inl_endpoint))),
                         max_abs_inl_bestfit_lsb=float(np.max(np.abs(lin.inl_bestfit))))
                # the end segments (first two taps, last two) apart from the interior
                for part in ("ends", "interior"):
                    ks = [i for i, g in enumerate(seg) if (g != "interior") == (part == "ends")]
                    if ks:
                        w = max(ks, key=lambda i: abs(lin.dnl[i]))
                        r.update({f"max_abs_dnl_{part}_lsb": float(abs(lin.dnl[w])),
                                  f"worst_bin_{part}": lin.bins[w]})
                r["dnl_ok"] = bool(r["max_abs_dnl_lsb"] < goal)
            rows.append(r)
    return pd.DataFrame(rows).reindex(columns=ROW_COLUMNS)


def worst_row(rows: list) -> dict | None:
    """Of sweep.json's rows, the one of the greatest max |DNL| (a jammed
    row, with none, left out); None when every row is jammed."""
    answered = [r for r in rows if r.get("max_abs_dnl_lsb") is not None
                and not math.isnan(r["max_abs_dnl_lsb"])]
    return max(answered, key=lambda r: r["max_abs_dnl_lsb"]) if answered else None


def arrival_rows(run) -> pd.DataFrame:
    """Every node's arrival and slew (ps): OBRIN's at every answered point,
    ngspice's at every checked point where it settled."""
    rows = []
    for a in run.answers:
        for edge in a.arrival:
            for n, t in a.arrival[edge].items():
                rows.append((a.point.name, "obrin", edge, n, t * PS, a.slew[edge][n] * PS))
    for c in run.checks:
        for edge in c.arrival:
            for n, t in c.arrival[edge].items():
                rows.append((c.point.name, "ngspice", edge, n, t * PS, math.nan))
    return pd.DataFrame(rows, columns=["point", "source", "edge", "node", "arrival_ps", "slew_ps"])


def check_rows(run) -> pd.DataFrame:
    """Every gate of every checked point: its worst item against its tolerance."""
    rows = []
    for c in run.checks:
        if c.jam_agrees is not None:
            rows.append({"point": c.point.name, "gate": "jam (ngspice leaves a node unsettled too)",
                         "worst": "; ".join(f"{e}: {', '.join(v[:3])}" for e, v in c.unsettled.items()),
                         "error": math.nan, "tolerance": math.nan, "unit": "", "ok": c.jam_agrees})
            continue
        if not c.gates:
            rows.append({"point": c.point.name, "gate": "ngspice switches every node",
                         "worst": "; ".join(f"{e}: {', '.join(v[:3])}" for e, v in c.unsettled.items()),
                         "error": math.nan, "tolerance": math.nan, "unit": "", "ok": False})
        for g in c.gates:
            w = g.worst()
            rows.append({"point": c.point.name, "gate": g.name.split(": ", 1)[-1], "worst": w.item,
                         "error": w.err * g.scale, "tolerance": w.tol * g.scale, "unit": g.unit,
                         "ok": g.ok})
    return pd.DataFrame(rows, columns=["point", "gate", "worst", "error", "tolerance", "unit", "ok"])


def _json_value(v):
    if isinstance(v, (np.bool_, bool)):
        return bool(v)
    if isinstance(v, (np.integer,)):
        return int(v)
    if isinstance(v, (float, np.floating)):
        return None if math.isnan(v) else round(float(v), 6)
    return v


def _records(df: pd.DataFrame) -> list:
    return [{k: _json_value(v) for k, v in r.items()} for r in df.to_dict("records")]


def sweep_json(run, rows: pd.DataFrame, checks: pd.DataFrame) -> dict:
    ok = rows.groupby("point", sort=False)["dnl_ok"].all()
    return {"case": run.case.name, "case_path": str(run.case.path), "goal_max_abs_dnl_lsb": goal_lsb(),
            "verdict": {"points": int(ok.size), "points_dnl_ok": int(ok.sum()),
                        "all_dnl_ok": bool(ok.all()),
                        "jammed": sorted({a.point.name for a in run.answers if a.jam is not None}),
                        "not_answered": {a.point.name: a.withheld for a in run.answers if a.withheld}},
            "libraries": {p.name: {"parts": run.libraries[p], "built_now": run.built[p]}
                          for p in run.points},
            "check": None if run.check_n is None else {
                "n": run.check_n, "seed": run.seed, "points": [c.point.name for c in run.checks],
                "all_ok": bool(all(c.ok for c in run.checks)),
                "worst_node_error_ps": {c.point.name: _json_value(c.worst_node_ps) for c in run.checks},
                "gates": _records(checks)},
            "scheduler": run.scheduler, "seconds": {k: round(v, 3) for k, v in run.seconds.items()},
            "answer_seconds": {a.point.name: round(a.seconds, 4) for a in run.answers},
            "rows": _records(rows)}


def write_sweep(run) -> dict:
    d = run.run_dir
    rows, arrivals, checks = point_rows(run), arrival_rows(run), check_rows(run)
    files = {"csv": write_whole(d / "sweep.csv", rows.to_csv(index=False, float_format="%.9g")),
             "arrivals": write_whole(d / "arrivals.csv",
                                     arrivals.to_csv(index=False, float_format="%.6f"))}
    if run.checks:
        files["check"] = write_whole(d / "check.csv", checks.to_csv(index=False, float_format="%.9g"))
    files["heatmap"] = plot_heatmap(run, d / "dnl_heatmap.png")
    files["worst"] = plot_worst(rows, d / "worst_dnl.png")
    files["json"] = write_whole(d / "sweep.json",
                                json.dumps(sweep_json(run, rows, checks), indent=1) + "\n")
    files["md"] = write_whole(d / "sweep.md", sweep_md(run, rows, checks, files))
    return files
