"""The run's report: report.md (the verdict on the user's goal first, then
figures and plots), nodes.csv (a row per node and edge) and metrics.json.
Files are written whole or not at all. The verdict is obrin.report.design,
the plots obrin.report.plots, the sections on methods and OpenSTA
obrin.report.markdown."""
from __future__ import annotations

import json
from pathlib import Path

import numpy as np
import pandas as pd

from ..checks.line_gates import line_gates
from ..line.methods import METHODS
from ..line.metrics import bin_labels, linearity
from ..environment import run_context
from ..files import write_whole, shown_path
from .bins import LSB_DEFINITION, bin_table, bins_md, dnl_regions, end_reason
from .driver_models import answer_caveat, driver_metrics, driver_section
from ..sta.views import UNMET_ROW, VIEW_TEXT, best_figure, view_table

ANSWER_CORNERS_ROW = "answer_node_error_every_corner"
from ..spec import limits as spec_limits, sdf_ocv
from ..unmet import load_unmet
from .design import design, verdict_md
from .markdown import method_section, sta_section
from .plots import write_plots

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
        out["library"] = {"path": str(lib.path), "parts": {p: x.reference() for p, x in lib.parts.items()},
                          "built_now": list(lib.built)}
    return out


def answer_metrics(run) -> dict:
    """metrics.json of `obrin line --no-check`: the verdict on the goal, and
    the answer alone, per edge every node's arrival and slew and the line's
    LSB, DNL and INL."""
    pred = run.predictions[run.answer]
    nodes = run.case.node_names
    out = _head(run)
    out["checked"] = False
    out["design"] = design(pred.arrival, nodes, answer=run.answer)
    for e in EDGES:
        lp = linearity(pred.arrival[e], nodes)
        out[e] = {"nodes": nodes, "pred_ps": _ps(pred.arrival[e]), "pred_slew_ps": _ps(pred.slew[e]),
                  "lsb_ps": {"pred": lp.lsb * PS}, "bins": bin_labels(nodes),
                  "dnl_lsb": {"pred": lp.dnl.tolist()},
                  "inl_endpoint_lsb": {"pred": lp.inl_endpoint.tolist()},
                  "inl_bestfit_lsb": {"pred": lp.inl_bestfit.tolist()},
                  "supply_charge_fc": {"pred": _fc(pred.supply_charge, e)}}
    out["cost"] = cost_head(run)
    out["seconds"] = {k: round(v, 3) for k, v in run.seconds.items()}
    return out


def _fc(charge: dict | None, edge: str):
    return None if not charge or charge.get(edge) is None else round(charge[edge] * 1e15, 4)


# what the VDD charge per edge covers, in metrics.json and report.md
CHARGE_TEXT = ("the charge the VDD supply delivers over the line's edge, from the input's edge until "
               "every node sits at its rail: every cell of the line (driver, stages, dummies, tap "
               "buffers and their loads), the input ramp's source not included")


def cost_head(run) -> dict:
    """What the ladder costs beside its linearity (the delay-line thesis,
    section 4.2: a lower-ohm ladder draws more current): its R from tap to
    tap and what the VDD charge per edge covers."""
    return {"ladder_ohm_tap_to_tap": round(run.line.ladder_ohms_between_taps(), 3),
            "supply_charge": CHARGE_TEXT}


def cost_section(m: dict) -> list:
    """report.md: the VDD charge per edge, answer and ngspice, with the LSB
    and the ladder's R (issue 28, item 4)."""
    L = ["", "## What the line costs", "",
         f"VDD charge per edge: {m['cost']['supply_charge']}. The answer integrates each stage's "
         f"supply current from its supply tables (obrin.dcalc.csm_supply); ngspice integrates its "
         f"supply source's current. Ladder from tap to tap: {m['cost']['ladder_ohm_tap_to_tap']:.1f} ohm.",
         "", "| edge | VDD charge, answer (fC) | ngspice (fC) | error | LSB, answer (ps) |",
         "|---|---|---|---|---|"]
    for e in EDGES:
        q = m[e]["supply_charge_fc"]
        err = (f"{100 * (q['pred'] - q['spice']) / q['spice']:+.2f} %"
               if q.get("spice") and q.get("pred") is not None else "n/a")
        spice = f"{q['spice']:.2f}" if q.get("spice") is not None else "not run"
        L.append(f"| {e} | {q['pred']:.2f} | {spice} | {err} | {m[e]['lsb_ps']['pred']:.3f} |")
    return L


def solver_figures(sol) -> dict:
    """What the answer's solver did: reduction, band, window, steps, time.
    runtime_s is the call's wall time; compile_s of it numba took to make the
    compiled loop ready (compiling it on a first run, else loading it from
    its disk cache), solve_s the rest."""
    o = sol.options
    out = {k: o.get(k) for k in ("solver", "method", "reduce", "window", "rows", "bandwidth",
                                 "row_steps", "newton_iterations", "kernel_s", "reduction")}
    compile_s = float(o.get("compile_s", 0.0))
    out.update(steps=sol.steps, h_ps=sol.h * PS, runtime_s=sol.runtime_s, compile_s=compile_s,
               solve_s=sol.runtime_s - compile_s)
    return out


def write_answer_metrics(run) -> dict:
    m = answer_metrics(run)
    if run.csm is not None:
        m["answer_solver"] = solver_figures(run.csm)
    return {"metrics": write_whole(run.run_dir / "metrics.json", json.dumps(m, indent=1) + "\n")}


def run_bins(run):
    """bins.csv's table of a checked run (obrin.report.bins.bin_table)."""
    return bin_table(run.case.node_names, run.case.taps, run.predictions[run.answer].arrival,
                     run.spice.arrival)


def answer_miss_listed(corner, ok: bool, unmet: dict) -> bool:
    """The answer's half picosecond missed away from tt (at slow corners and
    low supply: the sweep's points) is a listed miss while unmet.toml holds
    ANSWER_CORNERS_ROW; at tt (the kit's typical sections, 27 C, 1.2 V) it
    is a gate like any other."""
    from ..kit.corner import Corner
    return not ok and corner != Corner(netlist=corner.netlist) and ANSWER_CORNERS_ROW in unmet


def metrics(run, bins=None) -> dict:
    """metrics.json of a checked run; bins: its run_bins table, if made already."""
    case, pred = run.case, run.predictions[run.answer]
    nodes = case.node_names
    out = _head(run)
    out["checked"] = True
    out["made"] = run_context(getattr(run, "command", "") or f"obrin line {run.case.name}")
    out["design"] = design(pred.arrival, nodes, run.spice.arrival, answer=run.answer)
    for e in EDGES:
        ls, lp = linearity(run.spice.arrival[e], nodes), linearity(pred.arrival[e], nodes)
        out[e] = {
            "nodes": nodes,
            "spice_ps": _ps(run.spice.arrival[e]),
            "pred_ps": _ps(pred.arrival[e]),
            "sta_sdf_ps": ({n: round(run.sta.arrival(run.line.measure_pin(n), e) * PS, 4) for n in nodes}
                           if run.sta is not None else None),
            "lsb_ps": {"spice": ls.lsb * PS, "pred": lp.lsb * PS},
            "bins": bin_labels(nodes),
            "dnl_lsb": {"spice": ls.dnl.tolist(), "pred": lp.dnl.tolist()},
            "inl_endpoint_lsb": {"spice": ls.inl_endpoint.tolist(), "pred": lp.inl_endpoint.tolist()},
            "inl_bestfit_lsb": {"spice": ls.inl_bestfit.tolist(), "pred": lp.inl_bestfit.tolist()},
            "methods_ps": {m: _ps(p.arrival[e]) for m, p in run.predictions.items()},
            "supply_charge_fc": {"spice": _fc(run.spice.supply_charge, e), "pred": _fc(pred.supply_charge, e)},
        }
        if run.sta_own is not None:
            out[e]["sta_own_ps"] = {n: round(run.sta_own.arrival(run.line.measure_pin(n), e) * PS, 4)
                                    for n in nodes}
    out["cost"] = cost_head(run)
    out.update(sta_metrics(run))
    bt = run_bins(run) if bins is None else bins
    out["bins"] = {"lsb": LSB_DEFINITION, "file": "bins.csv",
                   "dnl_regions": {"answer": dnl_regions(bt, "answer"), "spice": dnl_regions(bt, "spice")},
                   "end_reason_spice": end_reason(case.taps, run.spice.arrival, run.spice.slew)}
    unmet = load_unmet()
    out["gates"] = {}
    for name, g in line_gates(run).items():
        out["gates"][name] = {"ok": g.ok, "failures": len(g.failures), "checked": len(g.rows),
                              "worst": g.describe(g.worst()), "gate": g.name}
        if name.startswith("sta_own_") and UNMET_ROW in unmet:
            out["gates"][name]["unmet"] = UNMET_ROW
        if name == "answer" and answer_miss_listed(case.corner, g.ok, unmet):
            out["gates"][name]["unmet"] = ANSWER_CORNERS_ROW
    if getattr(run, "driver_check", None) is not None:
        out["driver_models"] = driver_metrics(run)
        out["gates"].update(out["driver_models"].pop("gates"))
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
    for m in METHODS:
        if m in getattr(run, "method_failed", {}):
            out[m] = {"failed": run.method_failed[m]}
    return out


def thevenin_hold(run) -> dict:
    """Why the Thevenin ramp misses on the ladder, measured: the rd each
    stage was given on the line (full network, per edge) against the
    resistance with which the stage cell's output stage (its CSM) holds a
    rail while the ladder pulls it 10 % of VDD away (chord from the rail)."""
    case = run.case
    pred = run.predictions["full/thevenin_ramp"]
    stages = [i for i, _ in case.stage_points]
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
    out["rppd_between_taps_ohm"] = run.line.ladder_ohms_between_taps()
    return out


def node_table(run) -> pd.DataFrame:
    """A row per node and edge: ngspice's arrival, every method's, OpenSTA's
    (SDF round trip and its own delay calculation, when run) and ngspice's
    slew, in ps."""
    rows = []
    for e in EDGES:
        for n in run.case.node_names:
            pin = run.line.measure_pin(n)
            row = {"node": n, "edge": e, "spice_ps": run.spice.arrival[e][n] * PS}
            row.update({f"{m}_ps": p.arrival[e][n] * PS for m, p in run.predictions.items()})
            for col, s in (("sta_sdf_ps", run.sta), ("sta_own_ps", run.sta_own)):
                row[col] = s.arrival(pin, e) * PS if s is not None else np.nan
            row["spice_slew_ps"] = run.spice.slew[e][n] * PS
            rows.append(row)
    return pd.DataFrame(rows)


def nodes_csv(run) -> str:
    """nodes.csv: node_table to 4 decimals in ps; a tool not run is empty."""
    return node_table(run).to_csv(index=False, float_format="%.4f", lineterminator="\n")


def report_md(run, m: dict, files: dict) -> str:
    c = run.case.corner
    L = [f"# OBRIN line report: {run.case.name}", ""]
    L.append(f"Corner {c.mos} / {c.res}, {c.temp_c:g} C, {c.vdd:g} V; answer method `{run.answer}`.")
    # the user's question first: does the line meet the goal
    L += verdict_md(m["design"], m["corner"])
    L += answer_caveat(m)
    lib = getattr(run, "library", None)
    if lib is not None:
        how = f"built now: {', '.join(lib.built)}" if lib.built else "reused"
        L += ["", f"Cells and rppd from the library `{shown_path(lib.path)}`: "
              + "; ".join(f"the {p} part `{x.path.name}` (manifest sha256 {x.manifest_sha256[:12]})"
                          for p, x in lib.parts.items()) + f" ({how})."]
    lay = run.line.layers
    sizes = "; ".join(f"w={w:g} um l={l:g} um: {v.r_ohm:.1f} ohm, body C {v.c_body * 1e15:.3f} fF"
                      for (w, l), v in sorted(run.line.rppd_values.items()))
    if run.case.sized:
        sizes += (f" (positions in a tap gap: {', '.join(f'{w:g}/{l:g}' for w, l in run.case.rppd_sizes)} "
                  f"um; {run.line.ladder_ohms_between_taps():.1f} ohm from tap to tap)")
    L += ["", "## Extraction and reduction", "",
          f"Wire R and C from `{lay.source.name}` (RPERSQ, CPERSQDIST, EDGECAPACITANCE, via "
          f"RESISTANCE): the kit's only source with both R and C per layer, and the one the "
          f"place-and-route flow reads (the ITF has no C; OpenROAD's setRC.tcl has a placeholder "
          f"Metal1 C and ten times the LEF's Metal1 R). rppd at "
          f"{c.res} (ngspice): {sizes}.", "",
          "| net | total R (ohm) | total C with pins (fF) | pi c1 / r / c2 (fF / ohm / fF) |",
          "|---|---|---|---|"]
    for n, red in run.reductions.items():
        net = run.nets[n]
        L.append(f"| {n} | {sum(r.ohms for r in net.res):.0f} | {net.total_cap() * 1e15:.2f} | "
                 f"{red.pi.c1 * 1e15:.2f} / {red.pi.r:.0f} / {red.pi.c2 * 1e15:.2f} |")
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
              f"Solve {a['solve_s'] * 1e3:.0f} ms, and before it {a['compile_s'] * 1e3:.0f} ms of "
              f"numba making the compiled step loop ready (compiling it on the first run after "
              f"its source changed, else loading it from numba's disk cache): set-up, not "
              f"solving. The tests hold it against the dense solve of every extracted node "
              f"within 0.05 ps."]
    L += cost_section(m)
    L += method_section(run, m)
    L += bins_md(m["bins"]["dnl_regions"]["answer"], m["bins"]["end_reason_spice"])
    L += driver_section(m)
    L += ["", "## Gates", "",
          "Each gate checks every item it lists (nodes, bins, cases) against its limit; a FAIL "
          "says how many of them are outside, and the unmet row that holds the figure where one "
          "does.", "", "| gate | result | checked | worst |", "|---|---|---|---|"]
    for name, g in m["gates"].items():
        held = f"; unmet row `{g['unmet']}`" if g.get("unmet") else ""
        result = "pass" if g["ok"] else f"FAIL ({g['failures']} of {g['checked']} outside{held})"
        L.append(f"| {name} | {result} | {g['checked']} | {g['worst']} |")
    L += sta_section(run, m)
    L += ["", "## Plots", ""]
    for k, f in files.items():
        L.append(f"![{k}]({Path(f).name})")
    L += ["", "## Files of this run", "", "| file | what it holds |", "|---|---|"]
    L += [f"| {name} | {what} |" for name, what in run_files(run, files)]
    # the user's question comes first; the run that made the report last
    if m.get("made"):
        L += ["", m["made"]]
    return "\n".join(L) + "\n"


# the written report: the first three, then the plots; cleared with the run
# (obrin.flow RUN_OUTPUTS)
REPORT_FILES = {"report.md": "this report", "metrics.json": "its figures, the design verdict first",
                "nodes.csv": "every node's arrival per edge: ngspice, each method, OpenSTA",
                "bins.csv": "every bin per edge: its nodes, segment, gap, DNL and INL, answer and ngspice"}


def run_files(run, files: dict) -> list:
    """(name, what it holds) of every file or folder the run writes that a
    reader looks for: the report's own, then what stands in the folder."""
    case, d = run.case, run.run_dir
    out = list(REPORT_FILES.items())
    out += [(Path(f).name, f"plot: {PLOT_TEXT.get(k, k)}") for k, f in files.items()]
    held = [(f"{case.name}.spef", "the line's extraction (SPEF) the answer and OpenSTA read"),
            (f"{case.name}.sdf", "the answer's delays as SDF, which OpenSTA's round trip reads"),
            (run.lib_path.name if run.lib_path else "", "the Liberty the cells were timed with, "
                                                        "copied from the corner library"),
            ("library.json", "the corner library and manifest this run used"),
            ("run.json", "the run's manifest: command, case, every output, complete or not"),
            ("spice", "the full-line ngspice deck, its log and waves (the check; its step spec.toml "
                      "[reference] tstep_ps)"),
            ("sta", "OpenSTA given OBRIN's SDF: Verilog, SDC, script, log"),
            ("sta_own", "OpenSTA's own delay calculation: a SPEF per view, script, log"),
            ("drivers", "the driver models' playback: a deck per cell or arc and model, logs")]
    out += [(n, w) for n, w in held if n and (d / n).exists()]
    return [(n + ("/" if (d / n).is_dir() else ""), w) for n, w in out]


PLOT_TEXT = {"hist": "arrival error against ngspice, every net model x driver model",
             "linearity": "DNL and INL per bin, the goal, the answer's error against ngspice",
             "waves": "the tap waves: ngspice, the answer (as far as solved), the Thevenin ramp"}


def write_report(run) -> dict:
    out = run.run_dir
    bt = run_bins(run)
    m = metrics(run, bt)
    files = write_plots(run, out)
    paths = {"metrics": write_whole(out / "metrics.json", json.dumps(m, indent=1) + "\n"),
             "nodes": write_whole(out / "nodes.csv", nodes_csv(run)),
             "bins": write_whole(out / "bins.csv", bt.to_csv(index=False, float_format="%.6g",
                                                             lineterminator="\n")),
             "report": write_whole(out / "report.md", report_md(run, m, files))}
    paths.update(files)
    return paths
