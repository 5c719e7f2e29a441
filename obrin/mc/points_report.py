"""What an `obrin mc` over points writes: mc.json (every point's figures,
gates and checked samples), points.csv (a row per point, side and edge,
the worst point first by obrin.mc.point_figures.severity), samples/<point>.csv
(a row per sample, edge and side), yield_heatmap.png (the answer's yield of
both edges over the grid: pairs down, supply and temperature across) and
mc.md, the worst point first."""
from __future__ import annotations

import json
from pathlib import Path

import numpy as np
import pandas as pd

from ..files import save_figure, write_whole
from ..spec import goal_lsb
from .point_figures import EDGES, point_summary, sample_rows, worst_first, worst_sample
from .point_gates import judge_point

CSV_FLOAT = "%.6g"


def _pct(d: dict) -> str:
    if d.get("yield") is None:
        return "-"
    lo, hi = d["ci95"]
    return f"{100 * d['yield']:.0f} % [{100 * lo:.1f}, {100 * hi:.1f}]"


def _num(v, fmt=".3f") -> str:
    return "-" if v is None else format(v, fmt)


def points_table(run, summaries: dict, order: list) -> pd.DataFrame:
    """A row per point, side (pred, spice) and edge (rise, fall, both): the
    yield with its interval, mean, sigma and worst of max |DNL|, the worst
    sample and bin, jammed and checked counts, the point's rank (1 the
    worst) and its check's verdict."""
    rank = {n: k for k, n in enumerate(order, 1)}
    rows = []
    for r in run.results:
        if r.withheld:
            p = r.point
            rows += [{"point": p.name, "mos": p.mos, "res": p.res, "vdd": p.vdd, "temp_c": p.temp_c,
                      "extrapolated": p.extrapolated, "rank": None, "who": who, "edge": e, "status": "withheld",
                      "yield": None, "of": 0, "check_ok": None}
                     for who in ("pred", "spice") for e in (*EDGES, "both")]
            continue
        p, s = r.point, summaries[r.point.name]
        for who in ("pred", "spice"):
            for e in (*EDGES, "both"):
                d = s[who][e]
                rows.append({"point": p.name, "mos": p.mos, "res": p.res, "vdd": p.vdd, "temp_c": p.temp_c,
                             "extrapolated": p.extrapolated, "rank": rank[p.name], "who": who, "edge": e,
                             "status": "answered", "yield": d["yield"], "of": d["of"],
                             "ci95_low": d["ci95"][0] if d["ci95"] else None,
                             "ci95_high": d["ci95"][1] if d["ci95"] else None,
                             "mean_max_abs_dnl_lsb": d.get("mean"), "sigma_max_abs_dnl_lsb": d.get("sigma"),
                             "worst_max_abs_dnl_lsb": d.get("worst"), "worst_sample": d.get("worst_sample"),
                             "worst_bin": d.get("worst_bin"), "lsb_mean_ps": d.get("lsb_mean_ps"),
                             "jammed": len(s["jammed"]), "checked": len(s["checked"]), "check_ok": r.ok})
    return pd.DataFrame(rows)


def heatmap_data(table: pd.DataFrame) -> tuple:
    """(pairs, columns, yield, mean): the answer's yield of both edges and
    the larger edge's mean max |DNL| on a grid of pairs (rows, in the run's
    order) by (supply, temperature) (columns, sorted); NaN where the run
    has no point."""
    t = table[table["who"] == "pred"]
    pairs = list(dict.fromkeys(zip(t["mos"], t["res"])))
    cols = sorted(set(zip(t["vdd"], t["temp_c"])))
    y = np.full((len(pairs), len(cols)), np.nan)
    m = np.full_like(y, np.nan)
    for pt, g in t[t["status"] == "answered"].groupby("point", sort=False):
        first = g.iloc[0]
        i, j = pairs.index((first["mos"], first["res"])), cols.index((first["vdd"], first["temp_c"]))
        y[i, j] = float(g[g["edge"] == "both"]["yield"].iloc[0])
        means = g[g["edge"].isin(EDGES)]["mean_max_abs_dnl_lsb"].astype(float)
        m[i, j] = float(means.max()) if means.notna().any() else np.inf
    return pairs, cols, y, m


def plot_heatmap(run, table: pd.DataFrame, path: Path) -> Path:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    pairs, cols, y, m = heatmap_data(table)
    fig, ax = plt.subplots(figsize=(max(6.0, 1.1 * len(cols) + 3), max(3.0, 0.45 * len(pairs) + 1.8)),
                           constrained_layout=True)
    cmap = plt.get_cmap("RdYlGn").with_extremes(bad="0.85")
    im = ax.imshow(np.ma.masked_invalid(100 * y), aspect="auto", cmap=cmap, vmin=0, vmax=100,
                   interpolation="nearest")
    for i in range(len(pairs)):
        for j in range(len(cols)):
            if np.isnan(y[i, j]):
                continue
            mean = "jam" if np.isinf(m[i, j]) else f"{m[i, j]:.2f}"
            ax.text(j, i, f"{100 * y[i, j]:.0f}%\n{mean}", ha="center", va="center", fontsize=6)
    ax.set_yticks(range(len(pairs)), [f"{a} / {b}" for a, b in pairs], fontsize=7)
    ax.set_xticks(range(len(cols)), [f"{v:g} V\n{t:g} C" for v, t in cols], fontsize=7)
    fig.colorbar(im, ax=ax, label="yield, both edges (%)", shrink=0.8)
    ax.set_title(f"{run.case.name}: yield of max |DNL| < {goal_lsb():g} LSB, both edges, over {run.samples} "
                 f"samples (the answer)\nunder each: the worse edge's mean max |DNL| (LSB); grey: no point "
                 f"or not answered (its library leaves a line cell out)",
                 fontsize=8)
    try:
        return save_figure(fig, path)
    finally:
        plt.close(fig)


def write_mc_points(run, out: Path) -> dict:
    """Judge every point, then write mc.json, points.csv, samples/, the heat
    map and mc.md into `out`."""
    from ..environment import run_context
    from .run import mc_spec
    case = run.case
    nodes, taps = case.node_names, case.taps
    goal = goal_lsb()
    spec = mc_spec()
    summaries, per_point = {}, {}
    for r in run.results:
        if r.withheld:
            continue
        rows = sample_rows(r.point.name, r.samples, nodes, goal)
        per_point[r.point.name] = rows
        judge_point(r, nodes, taps, int(spec["samples"]), int(spec["sigma_samples_min"]))
        r.summary = summaries[r.point.name] = point_summary(rows, r.samples)
    order = worst_first(summaries)
    table = points_table(run, summaries, order)
    doc = {"made": run_context(run.command), "case": case.name, "case_path": str(case.path),
           "seed": run.seed, "samples": run.samples, "check_per_point": run.check,
           "tstep_ps": run.seconds.get("tstep_ps"), "goal_max_abs_dnl_lsb": goal,
           "sample_seeds": [s["seed"] for s in run.results[0].samples],
           "not_answered": {r.point.name: r.withheld for r in run.results if r.withheld},
           "worst_first": order, "worst_sample": worst_sample(summaries),
           "ok": run.ok, "seconds": {k: round(v, 4) for k, v in run.seconds.items()},
           "points": []}
    for r in run.results:
        p = r.point
        if r.withheld:
            doc["points"].append({"point": p.name, "mos": p.mos, "res": p.res, "vdd": p.vdd, "temp_c": p.temp_c,
                                  "extrapolated": p.extrapolated, "library": r.library, "withheld": r.withheld,
                                  "ok": True, "summary": None})
            continue
        doc["points"].append({
            "point": p.name, "mos": p.mos, "res": p.res, "vdd": p.vdd, "temp_c": p.temp_c,
            "extrapolated": p.extrapolated, "library": r.library, "built": run.built.get(p.name, []),
            "summary": r.summary, "ok": r.ok, "disagree": r.disagree, "not_judged": r.not_judged,
            "gates": {k: {"ok": g.ok, "rows": len(g.rows), "failures": [g.describe(x) for x in g.failures],
                          "worst": g.describe(g.worst())} for k, g in r.gates.items()},
            "jams": {str(s["index"]): s["jam"] for s in r.samples if s.get("jam")},
            "checked_samples": [s for s in r.samples if s.get("checked")]})
    files = {"json": write_whole(out / "mc.json", json.dumps(doc, indent=1) + "\n"),
             "points": write_whole(out / "points.csv", table.to_csv(index=False, float_format=CSV_FLOAT))}
    (out / "samples").mkdir(exist_ok=True)
    for name, rows in per_point.items():
        write_whole(out / "samples" / f"{name}.csv", rows.to_csv(index=False, float_format=CSV_FLOAT))
    files["samples"] = out / "samples"
    files["heatmap"] = plot_heatmap(run, table, out / "yield_heatmap.png")
    files["md"] = write_whole(out / "mc.md", markdown(run, doc, order, summaries))
    return files


def markdown(run, doc: dict, order: list, summaries: dict) -> str:
    case = run.case
    goal = doc["goal_max_abs_dnl_lsb"]
    by = {r.point.name: r for r in run.results}
    w = order[0]
    ws, wd = summaries[w], doc["worst_sample"]
    met = sum(1 for n in order if summaries[n]["pred"]["both"]["yield"] == 1.0)
    skipped = [r for r in run.results if r.withheld]
    L = [f"# OBRIN Monte Carlo over {len(run.results)} points: {case.name}", "",
         f"**The user's goal (max |DNL| < {goal:g} LSB, both edges) holds in every sample at {met} of "
         f"{len(order)} points answered" + (f"; {len(skipped)} not answered" if skipped else "")
         + f" (the answer, {run.samples} samples a point).**",
         f"Worst point: {w}, yield of both edges {_pct(ws['pred']['both'])} (in brackets, here and below, "
         f"the 95 % Wilson score interval); "
         f"mean max |DNL| rise {_num(ws['pred']['rise']['mean'])}, fall {_num(ws['pred']['fall']['mean'])} LSB"
         + (f"; {len(ws['jammed'])} of its samples do not switch" if ws["jammed"] else "") + ".",
         (f"Worst sample: {wd['sample']} at {wd['point']} ({wd['edge']}, bin {wd['bin']}), "
          f"{wd['max_abs_dnl_lsb']:.3f} LSB." if wd else "No sample switches at any point."), "",
         f"Case {shown(case.path)}; the case's corner first, then the points asked for. Every point answers "
         f"the same {run.samples} samples (seed {run.seed}; each sample's own seed in mc.json): OBRIN's "
         f"draws of the kit's mismatch (every transistor's w, l, delvto, factuo; every rppd's nsmm_rsh, "
         f"nsmm_w, nsmm_l) made once and fed to every point's answer from its own corner library. "
         f"ngspice ran {run.check} samples a point (the answers' largest and smallest max |DNL|, then "
         f"picks seeded by the run's seed; a jammed point's first jammed sample too) at a "
         f"{doc['tstep_ps']:g} ps step with the same draws written in.", "",
         "## Per point, the worst first", "",
         "| point | yield both edges, answer | rise | fall | max abs DNL mean (sigma) rise / fall, LSB | "
         "worst sample (edge, bin, LSB) | jammed | ngspice: yield both / checked | check |",
         "|---|---|---|---|---|---|---|---|---|"]
    for n in order:
        s, r = summaries[n], by[n]
        p = s["pred"]
        worst = max((e for e in EDGES if p[e]["worst"] is not None), key=lambda e: p[e]["worst"], default=None)
        wtxt = "-" if worst is None else (f"{p[worst]['worst_sample']} ({worst}, {p[worst]['worst_bin']}, "
                                          f"{p[worst]['worst']:.3f})")
        verdict = "pass" if r.ok else "FAIL"
        if r.ok and not r.gates:
            verdict = "not judged"
        mean = lambda e: f"{_num(p[e]['mean'])} ({_num(p[e]['sigma'])})"
        L.append(f"| {n} | {_pct(p['both'])} | {_pct(p['rise'])} | {_pct(p['fall'])} | "
                 f"{mean('rise')} / {mean('fall')} | {wtxt} | {len(s['jammed'])} | "
                 f"{_pct(s['spice']['both'])} / {len(s['checked'])} | {verdict} |")
    if skipped:
        L += ["", f"Not answered at {len(skipped)} points, each library leaving one of the line's cells out of its "
                  f"Liberty (a judge's verdict on its model there: unmet.toml liberty_cells_left_out_at_corners):"]
        L += [f"- {r.point.name}: {r.withheld}" for r in skipped]
    bad = [n for n in order if not by[n].ok]
    L += ["", "## Against ngspice, sample for sample", "",
          (f"Every checked sample at every point within its gate: {sum(len(summaries[n]['checked']) for n in order)} "
           f"samples at {len(order)} points." if not bad else
           f"FAILED at {len(bad)} of {len(order)} points: {', '.join(bad)}.")]
    for n in order:
        r = by[n]
        for k, g in r.gates.items():
            if not g.ok:
                L.append(f"- {n}, {g.name}: FAIL ({len(g.failures)} of {len(g.rows)}); worst "
                         f"{g.describe(g.worst())}")
        for d in r.disagree:
            L.append(f"- {n}: {d}")
    arr = [by[n].gates["arrival"] for n in order if "arrival" in by[n].gates]
    if arr:
        ratio = max((g.worst() for g in arr), key=lambda x: x.ratio)
        which = next(n for n in order if "arrival" in by[n].gates and ratio in by[n].gates["arrival"].rows)
        L.append(f"- The sample-for-sample gate's closest call over every point: {which}, "
                 f"{by[which].gates['arrival'].describe(ratio)}.")
    sig = [n for n in order if "sigma" in by[n].not_judged]
    if sig:
        L.append(f"- The sigma gate of every tap spacing is not judged at {len(sig)} of {len(order)} points: "
                 f"{by[sig[0]].not_judged['sigma']}.")
    sec = doc["seconds"]
    L += ["", "## Time", "",
          f"Libraries {sec['libraries']:.1f} s; answers {sec['answers']:.1f} s in the pool "
          f"({sec['answer_per_sample'] * 1e3:.1f} ms a sample a point, wall time over the pool); ngspice "
          f"{sec['ngspice']:.1f} s for {sec['ngspice_runs']} samples in the pool "
          f"(`obrin bench --mc` times both on one core each)."
          + (f" ngspice for every sample at every point ({run.samples * len(order)} runs) would take about "
             f"{sec['ngspice_per_sample'] * run.samples * len(order):.0f} s in the same pool, scaled from "
             f"the checked samples' {sec['ngspice_per_sample']:.2f} s a run; the answers took "
             f"{sec['answers']:.0f} s." if sec.get("ngspice_runs") else ""), "",
          "## Files", "",
          "| file | what |", "|---|---|",
          "| mc.json | per point: the figures, the gates, the jams, the checked samples' arrivals (both sides); "
          "every sample's seed |",
          "| points.csv | per point, side (pred: the answer, spice: ngspice's checked samples) and edge "
          "(rise, fall, both): yield, its 95 % interval, max abs DNL mean, sigma, worst; rank 1 is the worst |",
          "| samples/POINT.csv | per sample, edge and side: LSB, max abs DNL and its bin, INL, dnl_ok, jam |",
          "| yield_heatmap.png | the answer's yield of both edges over the grid, with the worse edge's mean |",
          "| spice/ | each checked sample's deck and log (its waves are not kept) |"]
    if doc.get("made"):
        L += ["", doc["made"]]
    return "\n".join(L) + "\n"


def shown(path) -> str:
    from ..files import shown_path
    return shown_path(path)
