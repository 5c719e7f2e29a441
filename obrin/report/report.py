"""The run's report: report.md (short, figures and plots), nodes.csv (a row
per node and edge) and metrics.json. Files are written whole or not at all."""
from __future__ import annotations

import json
import re
from pathlib import Path

import numpy as np

from ..checks.line_gates import line_gates
from ..kit.corner import TEMP_RANGE_C
from ..line.methods import METHODS, split_method
from ..line.metrics import linearity
from ..files import write_whole
from ..sta.views import UNMET_ROW, VIEW_TEXT, VIEWS, best_figure, view_table
from ..spec import limits as spec_limits, sdf_ocv
from ..unmet import load_unmet

EDGES = ("rise", "fall")
PS = 1e12


def _ps(d: dict) -> dict:
    return {k: round(v * PS, 4) for k, v in d.items()}


def _head(run) -> dict:
    c = run.case.corner
    out = {"case": run.case.name,
           "corner": {"name": c.name, "mos": c.mos, "res": c.res, "temp_c": c.temp_c, "vdd": c.vdd,
                      "extrapolated": c.extrapolated},
           "answer_method": run.answer}
    lib = getattr(run, "library", None)
    if lib is not None:
        out["library"] = {"path": str(lib.path), "manifest": str(lib.manifest_path),
                          "manifest_sha256": lib.manifest_sha256, "built_now": list(lib.built)}
    return out


def answer_metrics(run) -> dict:
    """metrics.json of `obrin line --no-check`: the answer alone, per edge
    every node's arrival and slew and the line's LSB, DNL and INL."""
    pred = run.predictions[run.answer]
    nodes = run.case.node_names
    out = _head(run)
    out["checked"] = False
    for e in EDGES:
        lp = linearity(pred.arrival[e], nodes)
        out[e] = {"nodes": nodes, "pred_ps": _ps(pred.arrival[e]), "pred_slew_ps": _ps(pred.slew[e]),
                  "lsb_ps": {"pred": lp.lsb * PS}, "dnl_lsb": {"pred": lp.dnl.tolist()},
                  "inl_endpoint_lsb": {"pred": lp.inl_endpoint.tolist()},
                  "inl_bestfit_lsb": {"pred": lp.inl_bestfit.tolist()}}
    out["seconds"] = {k: round(v, 3) for k, v in run.seconds.items()}
    return out


def solver_figures(sol) -> dict:
    """What the answer's solver did: reduction, band, window, steps, time."""
    o = sol.options
    out = {k: o.get(k) for k in ("solver", "method", "reduce", "window", "rows", "bandwidth",
                                 "row_steps", "newton_iterations", "kernel_s", "reduction")}
    out.update(steps=sol.steps, h_ps=sol.h * PS, runtime_s=sol.runtime_s)
    return out


def write_answer_metrics(run) -> dict:
    m = answer_metrics(run)
    if run.csm is not None:
        m["answer_solver"] = solver_figures(run.csm)
    return {"metrics": write_whole(run.run_dir / "metrics.json", json.dumps(m, indent=1) + "\n")}


def metrics(run) -> dict:
    case, pred = run.case, run.predictions[run.answer]
    nodes = case.node_names
    c = case.corner
    out = _head(run)
    for e in EDGES:
        ls, lp = linearity(run.spice.arrival[e], nodes), linearity(pred.arrival[e], nodes)
        out[e] = {
            "nodes": nodes,
            "spice_ps": _ps(run.spice.arrival[e]),
            "pred_ps": _ps(pred.arrival[e]),
            "sta_sdf_ps": ({n: round(run.sta.arrival(run.line.measure_pin(n), e) * PS, 4) for n in nodes}
                           if run.sta is not None else None),
            "lsb_ps": {"spice": ls.lsb * PS, "pred": lp.lsb * PS},
            "dnl_lsb": {"spice": ls.dnl.tolist(), "pred": lp.dnl.tolist()},
            "inl_endpoint_lsb": {"spice": ls.inl_endpoint.tolist(), "pred": lp.inl_endpoint.tolist()},
            "inl_bestfit_lsb": {"spice": ls.inl_bestfit.tolist(), "pred": lp.inl_bestfit.tolist()},
            "methods_ps": {m: _ps(p.arrival[e]) for m, p in run.predictions.items()},
        }
        if run.sta_own is not None:
            out[e]["sta_own_ps"] = {n: round(run.sta_own.arrival(run.line.measure_pin(n), e) * PS, 4)
                                    for n in nodes}
    out.update(sta_metrics(run))
    unmet = load_unmet()
    out["gates"] = {}
    for name, g in line_gates(run).items():
        out["gates"][name] = {"ok": g.ok, "failures": len(g.failures), "checked": len(g.rows),
                              "worst": g.describe(g.worst()), "gate": g.name}
        if name.startswith("sta_own_") and UNMET_ROW in unmet:
            out["gates"][name]["unmet"] = UNMET_ROW
    if run.csm is not None:
        out["answer_solver"] = solver_figures(run.csm)
    out["method_errors"] = method_errors(run)
    tp = run.predictions.get("two_pole/thevenin_ramp")
    out["two_pole_fits"] = {e: dict(tp.fits.get(e, {})) for e in EDGES} if tp is not None else {}
    if "full/thevenin_ramp" in run.predictions:
        out["thevenin_ramp_hold"] = thevenin_hold(run)
    return out


def sta_metrics(run) -> dict:
    """OpenSTA's own delay calculation (the gated pair, every view x
    calculator, the best figure) and the SDF round trip's worst difference
    from OBRIN's answer."""
    out = {}
    nodes = run.case.node_names
    if run.sta_own is not None:
        out["sta_own"] = {"view": run.sta_own.view, "calculator": run.sta_own.delay_calculator,
                          "view_text": VIEW_TEXT.get(run.sta_own.view, ""),
                          "rel_limit": spec_limits()["sta_rel"]}
    if run.sta_views:
        table = view_table(run.sta_views, run.line, run.spice.arrival, run.case.taps, nodes)
        out["sta_own_views"] = {k: _round_row(row) for k, row in table.items()}
        best = best_figure(table)
        out["sta_own_best"] = {"pair": best[0], "worst_rel": round(best[1], 4)} if best else None
        out["sta_own_spef"] = {v: str(vt.spef.name) for (v, _), vt in run.sta_views.items()}
    if run.sta is not None:
        worst = (0.0, None)
        pred = run.predictions[run.answer].arrival
        ocv = sdf_ocv()
        for e in EDGES:
            for n in nodes:
                for which, f in (("max", ocv["late"]), ("min", ocv["early"])):
                    d = run.sta.arrival(run.line.measure_pin(n), e, which) - f * pred[e][n]
                    if abs(d) >= abs(worst[0]):
                        worst = (d, f"{n} {e} {which}")
        out["sta_sdf"] = {"worst_diff_ps": round(worst[0] * PS, 4), "at": worst[1], "ocv": ocv,
                          "what": "OpenSTA given OBRIN's SDF against OBRIN's answer (a round trip): "
                                  "min against early x the answer, max against late x it; "
                                  "sta_sdf_ps holds the max arrivals"}
    return out


def _round_row(row: dict) -> dict:
    out = {}
    for k, v in row.items():
        if k in EDGES:
            out[k] = {kk: ([vv[0], round(vv[1], 4)] if vv and kk != "which" else vv)
                      for kk, vv in v.items()}
        else:
            out[k] = v
    return out


def method_errors(run) -> dict:
    """"<net model>/<driver model>" -> worst absolute and mean node arrival
    error against ngspice, per edge (ps)."""
    nodes = run.case.node_names
    out = {}
    for m in METHODS:
        if m not in run.predictions:
            continue
        row = {}
        for e in EDGES:
            err = np.array([run.predictions[m].arrival[e][n] - run.spice.arrival[e][n]
                            for n in nodes]) * PS
            row[f"{e}_max_abs_ps"] = round(float(np.abs(err).max()), 4)
            row[f"{e}_mean_ps"] = round(float(err.mean()), 4)
        out[m] = row
    return out


def thevenin_hold(run) -> dict:
    """Why the Thevenin ramp misses on the ladder, measured: the rd each
    stage was given on the line (full network, per edge) against the
    resistance with which the stage cell's output stage (its CSM) holds a
    rail while the ladder pulls it 10 % of VDD away (chord from the rail)."""
    case = run.case
    pred = run.predictions["full/thevenin_ramp"]
    stages = [f"s{k}" for k in range(1, case.stages + 1)]
    out = {}
    for e in EDGES:
        rd = np.array([pred.sources[e][s][2] for s in stages])
        out[f"{e}_rd_ohm"] = {"min": float(rd.min()), "median": float(np.median(rd)),
                              "max": float(rd.max())}
    model = run.library.csm[case.stage_cell]
    out_stage = model.stages[-1].current
    vdd = model.vdd
    pull = 0.1 * vdd
    # held low: the output stage's input high; held high: its input low (a buffer's last inverter)
    for held, vin, v_rail, v_pulled in (("low", vdd, 0.0, pull), ("high", 0.0, vdd, vdd - pull)):
        j = out_stage(np.array([vin, vin]), np.array([v_rail, v_pulled]))[0][:, 0]
        out[f"hold_{held}_ohm"] = float(abs(pull / (j[1] - j[0])))
    out["rppd_between_taps_ohm"] = float(case.interpolation * run.line.rppd.r_ohm)
    return out


def nodes_csv(run) -> str:
    methods = list(run.predictions)
    head = ["node", "edge", "spice_ps"] + [f"{m}_ps" for m in methods] + ["sta_sdf_ps", "sta_own_ps",
                                                                          "spice_slew_ps"]
    rows = [",".join(head)]
    for e in EDGES:
        for n in run.case.node_names:
            pin = run.line.measure_pin(n)
            vals = [n, e, f"{run.spice.arrival[e][n] * PS:.4f}"]
            vals += [f"{run.predictions[m].arrival[e][n] * PS:.4f}" for m in methods]
            for s in (run.sta, run.sta_own):
                vals.append(f"{s.arrival(pin, e) * PS:.4f}" if s is not None else "")
            vals.append(f"{run.spice.slew[e][n] * PS:.4f}")
            rows.append(",".join(vals))
    return "\n".join(rows) + "\n"


def _plots(run, out_dir: Path) -> dict:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    files = {}
    nodes = run.case.node_names
    # error histograms: a row per driver model, a column per net model
    ms = [m for m in METHODS if m in run.predictions]
    nets_ = list(dict.fromkeys(split_method(m)[0] for m in ms))
    drivers_ = list(dict.fromkeys(split_method(m)[1] for m in ms))
    fig, axes = plt.subplots(len(drivers_), len(nets_), figsize=(3.6 * len(nets_), 2.8 * len(drivers_)),
                             squeeze=False)
    for ax in axes.ravel():
        ax.set_visible(False)
    for m in ms:
        net_m, drv_m = split_method(m)
        ax = axes[drivers_.index(drv_m)][nets_.index(net_m)]
        ax.set_visible(True)
        for e, col in zip(EDGES, ("C0", "C3")):
            err = [(run.predictions[m].arrival[e][n] - run.spice.arrival[e][n]) * PS for n in nodes]
            ax.hist(err, bins=15, alpha=0.6, color=col, label=e)
        ax.axvline(0, color="k", lw=0.8)
        ax.set_title(f"{m}{' (answer)' if m == run.answer else ''}", fontsize=9)
        ax.set_xlabel("arrival error vs ngspice (ps)", fontsize=8)
        ax.set_ylabel("nodes", fontsize=8)
    axes[0][0].legend(fontsize=7)
    fig.tight_layout()
    files["hist"] = out_dir / "error_hist.png"
    fig.savefig(files["hist"], dpi=90)
    plt.close(fig)
    # DNL / INL per bin: ngspice against the answer
    pred = run.predictions[run.answer]
    fig, axes = plt.subplots(2, 2, figsize=(10, 5), sharex="col")
    for col, e in enumerate(EDGES):
        ls, lp = linearity(run.spice.arrival[e], nodes), linearity(pred.arrival[e], nodes)
        k = np.arange(len(ls.dnl))
        axes[0][col].bar(k - 0.2, ls.dnl, 0.4, label="ngspice")
        axes[0][col].bar(k + 0.2, lp.dnl, 0.4, label=run.answer)
        axes[0][col].set_title(f"DNL ({e})")
        axes[1][col].plot(ls.inl_endpoint, "o-", label="ngspice end-point")
        axes[1][col].plot(lp.inl_endpoint, "s--", label=f"{run.answer} end-point")
        axes[1][col].plot(ls.inl_bestfit, "o:", label="ngspice best-fit")
        axes[1][col].set_title(f"INL ({e})")
        axes[1][col].set_xlabel("bin / node")
    axes[0][0].set_ylabel("LSB")
    axes[1][0].set_ylabel("LSB")
    axes[0][0].legend(fontsize=7)
    axes[1][0].legend(fontsize=7)
    fig.tight_layout()
    files["linearity"] = out_dir / "dnl_inl.png"
    fig.savefig(files["linearity"], dpi=90)
    plt.close(fig)
    # where the predicted tap waveforms depart from ngspice's: the answer
    # (dashed) and the Thevenin ramp through the two-pole ladder (dotted)
    show = shown_waves(run.case)
    ramp = _thevenin_waves(run, show)
    w = run.spice.waves
    t = w["time"]
    from ..line.spice_ref import line_stimulus
    from ..spice.deck import spice_node
    st = line_stimulus(run.case)
    fig, axes = plt.subplots(1, 2, figsize=(12, 4))
    for ax, e in zip(axes, EDGES):
        t_in = (st["t_rise0"] + st["t_rise1"]) / 2 if e == "rise" else (st["t_fall0"] + st["t_fall1"]) / 2
        span = 1.3 * max(run.spice.arrival[e].values()) + 0.1e-9
        sel = (t >= t_in - 0.05e-9) & (t <= t_in + span)
        for i, n in enumerate(show):
            pin = run.line.measure_pin(n)
            ax.plot((t[sel] - t_in) * PS, w[f"v({spice_node(pin)})"][sel], f"C{i}", label=n)
            if run.csm is not None:
                tc = run.csm.time - run.csm.t_in
                k = tc <= span
                ax.plot(tc[k] * PS, run.csm.waves[e][n][k], f"C{i}--", lw=1)
            if ramp is not None:
                tr, pw = ramp
                ax.plot(tr * PS, pw[e][pin], f"C{i}:", lw=1)
        ax.set_title(f"{e}: ngspice (solid), {run.answer} (dashed), Thevenin ramp (dotted)", fontsize=9)
        ax.set_xlabel("time from input 50 % (ps)")
        ax.grid(alpha=0.3)
    axes[0].set_ylabel("V")
    axes[0].legend(fontsize=7)
    fig.tight_layout()
    files["waves"] = out_dir / "tap_waveforms.png"
    fig.savefig(files["waves"], dpi=90)
    plt.close(fig)
    return files


def shown_waves(case) -> list:
    """The nodes whose waves the tap plot shows (and the answer keeps): the
    taps and the interpolated node midway between the first two (none when
    the taps are one rppd apart)."""
    mid = case.interpolation // 2
    return case.taps + ([f"{case.taps[0]}_{mid}"] if mid else [])


def _thevenin_waves(run, show):
    from ..line.predict import node_waves
    if "two_pole/thevenin_ramp" not in run.predictions:
        return None
    pred = run.predictions["two_pole/thevenin_ramp"]
    nets = [run.nets[n] for n in ["in", "d0"] + run.case.taps]
    t = np.linspace(-0.05e-9, 1.3 * max(run.spice.arrival["rise"].values()) + 0.1e-9, 600)
    pins = [run.line.measure_pin(n) for n in show]
    return t, node_waves(pred.sources, nets, run.line.joins, run.pin_caps, run.drivers, "in",
                         run.case.input_slew_ps * 1e-12, run.case.corner.vdd, pins, t, method="two_pole")


NET_MODEL_TEXT = {
    "full": "every extracted node",
    "two_pole": "four moments (two-pole per transfer function behind a ramp; a port model, "
                "every pin kept, behind a cell)",
    "elmore": "two moments (one pole per transfer function; a port model keeping every Elmore "
              "delay)",
    "pi": "each net alone as its driving point's pi, Elmore to the pins: no ladder current",
}


def method_section(run, m: dict) -> list:
    """The net model x driver model table, with the measured reason the
    Thevenin ramp misses on the ladder."""
    L = ["", "## Net model x driver model against ngspice (node arrival error, ps)", "",
         "Every pair predicts the same line and is measured against the same ngspice run. Net "
         "models: " + "; ".join(f"`{k}` {v}" for k, v in NET_MODEL_TEXT.items()) + ". Driver "
         "models: `csm`, the corner library's current-source cell models (each load pin draws its "
         "own cell's charge, pi excepted: Liberty C there); `thevenin_ramp`, a saturated ramp "
         "behind rd fitted to the Liberty (Ceff on the pi). Down a column the driver is the same "
         "and the net model's own error shows; across a row, the driver's.", "",
         "| net model / driver model | rise max abs | fall max abs | rise mean | fall mean |",
         "|---|---|---|---|---|"]
    for key, row in m["method_errors"].items():
        L.append(f"| {key}{' (answer)' if key == run.answer else ''} | {row['rise_max_abs_ps']:.2f} | "
                 f"{row['fall_max_abs_ps']:.2f} | {row['rise_mean_ps']:+.2f} | "
                 f"{row['fall_mean_ps']:+.2f} |")
    hold = m.get("thevenin_ramp_hold")
    if hold:
        me = m["method_errors"]
        worst = max(me["full/thevenin_ramp"][f"{e}_max_abs_ps"] for e in EDGES)
        L += ["", f"Why the Thevenin ramp misses on the ladder (measured in this run): on the full "
              f"network it is off by up to {worst:.0f} ps, so no net model can rescue it. Each "
              f"stage was given rd {hold['rise_rd_ohm']['median']:.0f} ohm rising / "
              f"{hold['fall_rd_ohm']['median']:.0f} ohm falling (median; "
              f"{hold['rise_rd_ohm']['min']:.0f}-{hold['rise_rd_ohm']['max']:.0f} / "
              f"{hold['fall_rd_ohm']['min']:.0f}-{hold['fall_rd_ohm']['max']:.0f} over the stages), "
              f"fitted to capacitive loads, and keeps it the whole edge. The real output stage "
              f"holds a rail with {hold['hold_low_ohm']:.0f} ohm (low) / {hold['hold_high_ohm']:.0f} "
              f"ohm (high) against a pull of 10 % of VDD (chord of its CSM's current). Between "
              f"taps sit {hold['rppd_between_taps_ohm']:.0f} ohm of rppd, the same order as rd: "
              f"on a capacitive load rd only shapes the edge, on the ladder it sets how the "
              f"current between a switching tap and its held neighbours divides, so each tap's "
              f"edge and its neighbours' departures from their rails come out wrong, and the "
              f"errors add up along the line (means above). The ramp stays a "
              f"driver model for single-driver nets, held by its own gate (driver playback in "
              f"ngspice), and a comparison method here, like pi."]
    fits = m.get("two_pole_fits")
    if fits:
        L += ["", "Two-pole fits of `two_pole/thevenin_ramp` (fallbacks counted): " + "; ".join(
            f"{e}: " + ", ".join(f"{k} {v}" for k, v in sorted(fits[e].items())) for e in EDGES)]
    return L


def _short(reason: str) -> str:
    m = re.match(r"no wire delay at (\d+) loads", reason)
    return f"RC dropped at {m.group(1)} loads" if m else reason


def _pct(cell) -> str:
    return f"{cell[1]:+.1%} ({cell[0]})" if cell else "-"


def sta_section(run, m: dict) -> list:
    """OpenSTA's own delay calculation from OBRIN's SPEF: the gated pair,
    the table of views x calculators, why a single-driver view misses, the
    unmet figure; then the SDF round trip."""
    if run.sta_own is None:
        return []
    own, table = m["sta_own"], m.get("sta_own_views", {})
    L = ["", "## OpenSTA's own delay calculation from OBRIN's SPEF (what the ladder split costs "
         "OpenSTA)", "",
         f"OpenSTA reads OBRIN's Liberty, Verilog, SDC and SPEF, no SDF, and calculates every "
         f"delay itself. Gated (`sta_own_max`, `sta_own_min`): `{own['calculator']}` on the "
         f"`{own['view']}` view, every tap and interpolated node, both "
         f"edges, max and min, within {own['rel_limit']:.0%} of ngspice. Views: "
         + "; ".join(f"`{v}` {VIEW_TEXT[v]}" for v in VIEWS) + ". Every value in a view comes from "
         "OBRIN's extraction and reductions, none from a timing simulation.", "",
         "Worst arrival error against ngspice (relative, max and min; tap / interpolated node; "
         "`max only` where OpenSTA dropped the min arrivals' RC):", "",
         "| view | calculator | rise tap | rise node | fall tap | fall node |",
         "|---|---|---|---|---|---|"]
    for row in table.values():
        cells = []
        for e in EDGES:
            refused = {k.split()[1]: _short(v) for k, v in row["refused"].items() if k.startswith(e + " ")}
            why = "; ".join(f"{v} ({', '.join(w for w in refused if refused[w] == v)})"
                            for v in dict.fromkeys(refused.values()))
            if e in row:
                only = f", {row[e]['which'][0]} only" if refused else ""
                cells += [_pct(row[e]["tap"]) + only, _pct(row[e]["node"]) + only]
            else:
                cells += [f"refused: {why}", ""]
        L.append(f"| {row['view']} | {row['calculator']} | " + " | ".join(cells) + " |")
    L += ["", "What OpenSTA 3.1.0 did with `*R_NET` (no message printed, measured by planting "
          "values): its SPEF reader keeps the pi and the `*RC` Elmore delays for rising outputs "
          "in max analysis only, so falling outputs and min arrivals get neither wire C nor wire "
          "delay (refused here by OBRIN's wire-delay check: a load whose Elmore delay is 1 ps or "
          "more must arrive after its driver); on rising outputs dmp_ceff_elmore and ccs_ceff (without CCS tables the same "
          "calculator) use the pi and the `*RC`, dmp_ceff_two_pole uses the pi and drops every "
          "`*RC` (it wants poles and residues, which the reader does not keep); arnoldi and prima "
          "read no reduced net at all (every driver unannotated).", "",
          "Why a single-driver RC view cannot hold a tap: in the line each tap's buffer drives a "
          "ladder whose far end the next buffer still holds at the old rail, and the current "
          "between them first loads the tap and then feeds it, while any view per driver gives "
          "the buffer a passive load that only ever draws charge, so no choice of its R and C "
          "reproduces the tap's edge on both edges and at every position. `python -m obrin.sta.study` "
          "adds a view fitted to OBRIN's own answer (a far-end C per tap and edge, too many OpenSTA "
          "runs for every line run); its measured tables are in reports/opensta_own.md."]
    best = m.get("sta_own_best")
    unmet = load_unmet().get(UNMET_ROW)
    if best:
        L.append(f"\nBest figure of this run: worst {best['worst_rel']:.1%} over taps, nodes and "
                 f"edges, from `{best['pair']}`; the limit is {own['rel_limit']:.0%}.")
    if unmet:
        L.append(f"Unmet (unmet.toml `{UNMET_ROW}`): {unmet['figure']}; limit {unmet['limit']}; "
                 f"measured {unmet['measured']}.")
    L += ["", "Tap arrivals, ps:", "",
          f"| tap | edge | ngspice | OpenSTA own ({own['calculator']}, {own['view']}) | "
          f"OpenSTA with OBRIN SDF (max: late x{sdf_ocv()['late']:g}) |", "|---|---|---|---|---|"]
    for e in EDGES:
        for n in run.case.taps:
            L.append(f"| {n} | {e} | {m[e]['spice_ps'][n]:.1f} | {m[e]['sta_own_ps'][n]:.1f} | "
                     f"{m[e]['sta_sdf_ps'][n]:.1f} |")
    sdf = m.get("sta_sdf")
    if sdf:
        L += ["", f"OpenSTA given OBRIN's SDF is a round trip of OBRIN's answer, not OpenSTA timing "
              f"the line: its min arrivals are {sdf['ocv']['early']:g} x the answer and its max "
              f"{sdf['ocv']['late']:g} x (the SDF's (min:typ:max) margin, spec.toml [sdf_ocv]), "
              f"within {abs(sdf['worst_diff_ps']):.4f} ps at every node (worst at {sdf['at']}; "
              f"gates `sta_sdf_max`, `sta_sdf_min`)."]
    return L


def report_md(run, m: dict, files: dict) -> str:
    c = run.case.corner
    L = [f"# OBRIN line report: {run.case.name}", ""]
    L.append(f"Corner {c.mos} / {c.res}, {c.temp_c:g} C, {c.vdd:g} V; answer method `{run.answer}`.")
    lib = getattr(run, "library", None)
    if lib is not None:
        how = f"built now: {', '.join(lib.built)}" if lib.built else "reused"
        L.append(f"Cells and rppd from the corner library `{lib.path}` (manifest "
                 f"`{lib.manifest_path.name}`, sha256 {lib.manifest_sha256[:12]}; {how}).")
    if c.extrapolated:
        L.append(f"**Extrapolation:** {c.temp_c:g} C is outside the kit's {TEMP_RANGE_C[0]:g} to "
                 f"{TEMP_RANGE_C[1]:g} C range.")
    lay, rp = run.line.layers, run.line.rppd
    L += ["", "## Extraction and reduction", "",
          f"Wire R and C from `{lay.source.name}` (RPERSQ, CPERSQDIST, EDGECAPACITANCE, via "
          f"RESISTANCE): the kit's only source with both R and C per layer, and the one the "
          f"place-and-route flow reads (the ITF has no C; OpenROAD's setRC.tcl has a placeholder "
          f"Metal1 C and ten times the LEF's Metal1 R). rppd w={rp.w_um:g} um l={rp.l_um:g} um at "
          f"{c.res}: {rp.r_ohm:.1f} ohm, body C {rp.c_body * 1e15:.3f} fF (ngspice).", "",
          "| net | total R (ohm) | total C with pins (fF) | pi c1 / r / c2 (fF / ohm / fF) |",
          "|---|---|---|---|"]
    for n, red in run.reductions.items():
        net = run.nets[n]
        L.append(f"| {n} | {sum(r.ohms for r in net.res):.0f} | {net.total_cap() * 1e15:.2f} | "
                 f"{red.pi.c1 * 1e15:.2f} / {red.pi.r:.0f} / {red.pi.c2 * 1e15:.2f} |")
    L += ["", "| edge | LSB ngspice (ps) | LSB pred (ps) | max abs DNL ngspice / pred (LSB) | "
          "max abs INL end-point ngspice / pred (LSB) |", "|---|---|---|---|---|"]
    for e in EDGES:
        x = m[e]
        L.append(f"| {e} | {x['lsb_ps']['spice']:.2f} | {x['lsb_ps']['pred']:.2f} | "
                 f"{max(map(abs, x['dnl_lsb']['spice'])):.3f} / {max(map(abs, x['dnl_lsb']['pred'])):.3f} | "
                 f"{max(map(abs, x['inl_endpoint_lsb']['spice'])):.3f} / "
                 f"{max(map(abs, x['inl_endpoint_lsb']['pred'])):.3f} |")
    if "answer_solver" in m:
        a = m["answer_solver"]
        st = a["reduction"]
        L += ["", "## The answer's solver", "",
              f"The ladder nets are reduced after TICER: every non-pin node with at most two "
              f"neighbours and a time constant under {st['tau_node_s'] * 1e15:g} fs is eliminated "
              f"(a via stack, a wire, an rppd end and its link become one resistor of the same DC "
              f"value, its C shared by its neighbours); nothing is shorted, since the taps fight "
              f"through the ladder and every series ohm counts. {st['nodes_in']} nodes become "
              f"{st['nodes_out']} ({st['eliminated']} eliminated, {st['joined']} joins merged): "
              f"{a['rows']} rows in a band {a['bandwidth']} wide once each cell's private nodes "
              f"are folded in. {a['method'].upper()} at {a['h_ps']:g} ps, {a['steps']} steps; only the "
              f"nets the edge is passing through are solved ({a['row_steps']} row-steps for both "
              f"edges against {a['rows'] * a['steps'] * 2} for the whole line). "
              f"Solve {a['runtime_s'] * 1e3:.0f} ms. The tests hold it against the dense solve of "
              f"every extracted node within 0.05 ps."]
    L += method_section(run, m)
    L += ["", "## Gates (answer method)", "", "| gate | result | checked | worst |", "|---|---|---|---|"]
    for name, g in m["gates"].items():
        held = f"; unmet row {g['unmet']}" if g.get("unmet") else ""
        L.append(f"| {name} | {'pass' if g['ok'] else 'FAIL (' + str(g['failures']) + held + ')'} | "
                 f"{g['checked']} | {g['worst']} |")
    L += sta_section(run, m)
    L += ["", "## Plots", ""]
    for k, f in files.items():
        L.append(f"![{k}]({Path(f).name})")
    L += ["", f"Files: {run.spef_path.name}, {run.lib_path.name}, nodes.csv, metrics.json."]
    return "\n".join(L) + "\n"


def write_report(run) -> dict:
    out = run.run_dir
    m = metrics(run)
    files = _plots(run, out)
    paths = {"metrics": write_whole(out / "metrics.json", json.dumps(m, indent=1) + "\n"),
             "nodes": write_whole(out / "nodes.csv", nodes_csv(run)),
             "report": write_whole(out / "report.md", report_md(run, m, files))}
    paths.update(files)
    return paths
