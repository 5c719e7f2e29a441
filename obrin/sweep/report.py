"""sweep.md: the user's verdict first, then a line per point, the checks
against ngspice and the plots."""
from __future__ import annotations

import math
from pathlib import Path

import pandas as pd

from ..spec import REPO, goal_lsb


def _f(v, fmt=".3f") -> str:
    return "-" if v is None or (isinstance(v, float) and math.isnan(v)) else format(v, fmt)


def sweep_md(run, rows: pd.DataFrame, checks: pd.DataFrame, files: dict) -> str:
    goal = goal_lsb()
    case = run.case
    per_point = rows.groupby("point", sort=False)
    ok = per_point["dnl_ok"].all()
    worst = rows.loc[rows["max_abs_dnl_lsb"].idxmax()] if rows["max_abs_dnl_lsb"].notna().any() else None
    from ..environment import run_context
    out = [f"# {case.name}: max |DNL| < {goal:g} LSB over {len(run.points)} points", ""]
    verdict = "met at every point" if ok.all() else f"met at {int(ok.sum())} of {ok.size} points"
    out.append(f"**Verdict: the user's goal (max |DNL| < {goal:g} LSB, both edges) is {verdict}.**")
    if worst is not None:
        out.append(f"Worst: {worst['max_abs_dnl_lsb']:.3f} LSB at {worst['point']} ({worst['edge']}, "
                   f"bin {worst['worst_bin']}).")
    jammed = [a.point.name for a in run.answers if a.jam is not None]
    if jammed:
        out.append(f"The line does not switch at {', '.join(jammed)} (rows marked jammed).")
    held = [a for a in run.answers if a.withheld]
    if held:
        out.append(f"Not answered at {len(held)} points (rows marked withheld, counted as not met): "
                   + "; ".join(f"{a.point.name}: {a.withheld}" for a in held) + ".")
    extrap = [p.name for p in run.points if p.extrapolated]
    if extrap:
        out.append(f"Extrapolated (temperature outside the kit's -40..125 C): {', '.join(extrap)}.")
    out += ["", f"Case {_shown(case.path)}; every point answered from its own corner library (the line's "
                f"cells at the point's cornerMOSlv section, supply and temperature; wires typical, rppd "
                f"at its cornerRES section and temperature).", ""]
    out += per_pair_md(rows)
    out += ["| point | res | extrap. | LSB rise / fall (ps) | max abs DNL rise / fall (LSB) | worst bin "
            "| max abs INL end-point / best-fit (LSB) | VDD charge rise / fall (fC) | DNL ok | checked |",
            "|---|---|---|---|---|---|---|---|---|---|"]
    for name, g in per_point:
        r = {e: g[g["edge"] == e].iloc[0] for e in ("rise", "fall")}
        w = max(r.values(), key=lambda x: -1 if math.isnan(x["max_abs_dnl_lsb"]) else x["max_abs_dnl_lsb"])
        inl = max(_m(x["max_abs_inl_endpoint_lsb"]) for x in r.values())
        inlb = max(_m(x["max_abs_inl_bestfit_lsb"]) for x in r.values())
        chk = "-" if not r["rise"]["checked"] else ("pass" if r["rise"]["check_ok"] else "FAIL")
        status = {"answered": "", "withheld": " (withheld)"}.get(r["rise"]["status"], " (jammed)")
        out.append(f"| {name}{status} | {r['rise']['res']} | {'yes' if r['rise']['extrapolated'] else ''} "
                   f"| {_f(r['rise']['lsb_ps'], '.2f')} / {_f(r['fall']['lsb_ps'], '.2f')} "
                   f"| {_f(r['rise']['max_abs_dnl_lsb'])} / {_f(r['fall']['max_abs_dnl_lsb'])} "
                   f"| {w['worst_bin'] if isinstance(w['worst_bin'], str) else '-'} ({w['edge']}) "
                   f"| {_f(inl if inl >= 0 else None)} / {_f(inlb if inlb >= 0 else None)} "
                   f"| {_f(r['rise']['supply_charge_fc'], '.1f')} / {_f(r['fall']['supply_charge_fc'], '.1f')} "
                   f"| {'yes' if ok[name] else 'NO'} | {chk} |")
    ans = rows[rows["status"] == "answered"]
    if not ans.empty:
        out += ["", "## Where the DNL lies", "",
                "The end segments (the bins between the first two taps and between the last two) "
                "apart from the interior ones, per point and edge (sweep.csv, sweep.json; report.md "
                "of `obrin line` gives the measured reason at its corner):", "",
                "| point | edge | ends: max abs DNL (LSB) | at | interior: max abs DNL (LSB) | at |",
                "|---|---|---|---|---|---|"]
        for r in ans.itertuples():
            out.append(f"| {r.point} | {r.edge} | {_f(r.max_abs_dnl_ends_lsb)} | {r.worst_bin_ends} | "
                       f"{_f(r.max_abs_dnl_interior_lsb)} | "
                       f"{r.worst_bin_interior if isinstance(r.worst_bin_interior, str) else '-'} |")
    if run.check_n is not None:
        out += ["", f"## Against ngspice (--check {run.check_n}, seed {run.seed})", ""]
        if not run.checks:
            out.append("No point checked.")
        else:
            out.append(f"Checked: {', '.join(c.point.name for c in run.checks)}: every node and gap "
                       f"within the line's limits, DNL and INL within 0.1 LSB (spec.toml [limits]); "
                       f"{'all pass' if all(c.ok for c in run.checks) else 'FAILURES below'}. "
                       f"The answer's worst node error (any node, either edge): "
                       + ", ".join(f"{c.point.name} {_f(c.worst_node_ps, '.2f')} ps" for c in run.checks)
                       + ".")
            out += ["", "| point | gate | worst item | error | tolerance | pass |", "|---|---|---|---|---|---|"]
            for r in checks.itertuples():
                out.append(f"| {r.point} | {r.gate} | {r.worst} | {_f(r.error)} {r.unit} "
                           f"| {_f(r.tolerance)} {r.unit} | {'yes' if r.ok else 'NO'} |")
    out += ["", "![DNL per bin at every point](dnl_heatmap.png)", "",
            "![worst |DNL| against supply and temperature](worst_dnl.png)", "",
            f"Figures per point and edge: sweep.csv, sweep.json; every node's arrival: arrivals.csv. "
            f"Libraries: {_f(run.seconds.get('libraries'), '.1f')} s, answers "
            f"{_f(run.seconds.get('answers'), '.2f')} s for {len(run.points)} points, checks "
            f"{_f(run.seconds.get('check'), '.1f')} s.", "",
            # the user's verdict comes first; the run that made the report last
            run_context(getattr(run, "command", "") or f"obrin sweep {case.name}"), ""]
    return "\n".join(out)


def per_pair_md(rows: pd.DataFrame) -> list:
    """Per pair (cornerMOSlv / cornerRES): the worst |DNL| of both edges at
    each supply and temperature swept, "jam" where the line stops switching,
    "n/a" where the point's library leaves a line cell out."""
    combos = sorted(set(zip(rows["vdd"], rows["temp_c"])))
    pairs = list(dict.fromkeys(zip(rows["mos"], rows["res"])))
    out = ["## Per pair: worst |DNL| (LSB, either edge) against supply and temperature", "",
           "| pair | " + " | ".join(f"{v:g} V, {t:g} C" for v, t in combos) + " | worst |",
           "|---|" + "---|" * (len(combos) + 1)]
    for m, r in pairs:
        sub = rows[(rows["mos"] == m) & (rows["res"] == r)]
        cells, worst = [], None
        for v, t in combos:
            at = sub[(sub["vdd"] == v) & (sub["temp_c"] == t)]
            if at.empty:
                cells.append("")
            elif (at["status"] == "withheld").any():
                cells.append("n/a")
            elif (at["status"] != "answered").any():
                cells.append("jam")
            else:
                x = float(at["max_abs_dnl_lsb"].max())
                cells.append(_f(x))
                if worst is None or x > worst[0]:
                    worst = (x, v, t)
        w = "-" if worst is None else f"{worst[0]:.3f} at {worst[1]:g} V, {worst[2]:g} C"
        out.append(f"| {m} / {r} | " + " | ".join(cells) + f" | {w} |")
    return out + [""]


def _shown(path) -> str:
    """A path inside the checkout relative to it (the report reads the same
    in any clone), any other as it is."""
    try:
        return Path(path).resolve().relative_to(REPO).as_posix()
    except ValueError:
        return str(path)


def _m(v) -> float:
    return -1.0 if v is None or (isinstance(v, float) and math.isnan(v)) else float(v)
