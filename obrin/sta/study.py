"""The study of OpenSTA's own delay calculation on a checked run's line:
every view x calculator (what the flow tables too) and the view fitted to
OBRIN's answer (fitted_view.py, tens of OpenSTA runs, so not in the flow).

    python -m obrin.sta.study [CASE ...] [--runs DIR] [--out FILE]

CASE is a built-in case name (tests/cases; default: line4 line16) whose
run folder DIR/CASE
(default runs/line/) holds a checked `obrin line` run: its metrics.json gives
ngspice's and the answer's arrivals, its SPEF and Liberty what OpenSTA
reads. The line is rebuilt from the case and its corner library and must
write the run's SPEF again byte for byte. Prints (or writes) markdown.
"""
from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

from .. import ObrinError
from ..files import write_whole
from ..spec import REPO, runs_root
from . import fitted_view, views

EDGES = ("rise", "fall")


def rebuild(case_name: str, run_dir: Path, lib_dir=None):
    """(line, liberty path, metrics) of a checked run."""
    from ..geometry.case import load_case
    from ..kit.layers import read_tech_lef
    from ..kit.pdk import load_kit
    from ..liberty.model import pin_cap_table
    from ..library import ensure_library, line_needs
    from ..parasitics.spef import write_spef
    from ..rcnet.build import build_line
    metrics_path = run_dir / "metrics.json"
    if not metrics_path.is_file():
        raise ObrinError(f"{metrics_path}:1: not found (run `obrin line` on {case_name} first)")
    m = json.loads(metrics_path.read_text())
    if m.get("checked") is False or "spice_ps" not in m.get("rise", {}):
        raise ObrinError(f"{metrics_path}:1: an answer-only run; the study needs a checked one")
    case = load_case(REPO / "tests" / "cases" / case_name / "case.toml")
    kit = load_kit(case.kit)
    lib = ensure_library(case, lib_dir=lib_dir, kit=kit, needs=line_needs(case))
    line = build_line(case, read_tech_lef(kit.tech_lef), lib.rppd_of(case),
                      pin_cap_table(lib.liberty))
    out = run_dir / "sta_study"
    spef = write_spef(line, out / f"{case.name}.spef")
    if spef.read_text() != (run_dir / f"{case.name}.spef").read_text():
        raise ObrinError(f"{run_dir / (case.name + '.spef')}:1: the line rebuilt from the case and "
                         f"its library writes another SPEF; rerun `obrin line`")
    libs = sorted(run_dir.glob("obrin_*.lib"))
    if len(libs) != 1:
        raise ObrinError(f"{run_dir}:1: expected one obrin_*.lib, found {len(libs)}")
    return line, libs[0], m


def study(case_name: str, runs: Path, lib_dir=None, run_dir=None) -> dict:
    """The tables of one checked run (run_dir, default runs/line/case_name)."""
    from ..spec import load_spec
    run_dir = Path(run_dir or Path(runs) / case_name)
    line, liberty, m = rebuild(case_name, run_dir, lib_dir)
    out = run_dir / "sta_study"
    nodes = line.case.node_names
    spice = {e: {n: m[e]["spice_ps"][n] * 1e-12 for n in nodes} for e in EDGES}
    answer = {e: {n: m[e]["pred_ps"][n] * 1e-12 for n in nodes} for e in EDGES}
    from ..liberty.reader import read_liberty_tables
    spefs = views.write_views(line, out, out / f"{line.case.name}.spef", read_liberty_tables(liberty))
    timings = views.time_views(line, load_spec(), liberty, spefs, out)
    table = views.view_table(timings, line, spice, line.case.taps, nodes)
    calc = views.GATED[1]
    run, far, jumps = fitted_view.time_fitted(line, load_spec(), liberty,
                                       {e: {t: answer[e][t] for t in line.case.taps} for e in EDGES},
                                       out, calculator=calc)
    fit_row = {"view": fitted_view.VIEW, "calculator": calc, "refused": {}}
    fit_row.update(views.worst_errors(run, line, spice, line.case.taps, nodes))
    vs_answer = max(abs(run.arrival(line.measure_pin(t), e) - answer[e][t])
                    for e in EDGES for t in line.case.taps)
    return {"case": case_name, "nodes": len(nodes), "table": table, "best": views.best_figure(table),
            "fitted": fit_row, "fitted_far_c_ff": {e: {n: round(c * 1e15, 2) for n, c in far[e].items()}
                                                  for e in EDGES},
            "fitted_tap_vs_answer_ps": vs_answer * 1e12,
            "fitted_jumps": {e: {t: {"c_ff": [round(j["c_early"] * 1e15, 3), round(j["c_late"] * 1e15, 3)],
                                     "ps": [round(j["early_s"] * 1e12, 3), round(j["late_s"] * 1e12, 3)]}
                                 for t, j in jumps[e].items()} for e in EDGES},
            "sdf": m.get("sta_sdf")}


def _cell(row, e):
    if e in row and row[e]:
        only = f", {row[e]['which'][0]} only" if len(row[e]["which"]) == 1 else ""
        f = (lambda x: f"{x[1] * 100:+.1f} % ({x[0]})" if x else "-")
        return [f(row[e]["tap"]) + only, f(row[e]["node"]) + only]
    why = next(v for k, v in row["refused"].items() if k.startswith(e + " "))
    return [f"refused ({'unannotated drivers' if 'unannotated' in why else 'RC dropped'})", "refused"]


def markdown(results: list) -> str:
    L = []
    for r in results:
        L += [f"### {r['case']} ({r['nodes']} nodes)", "",
              "| view | calculator | rise tap | rise node | fall tap | fall node |", "|---|---|---|---|---|---|"]
        for row in [*r["table"].values(), r["fitted"]]:
            L.append(f"| {row['view']} | {row['calculator']} | "
                     + " | ".join(_cell(row, "rise") + _cell(row, "fall")) + " |")
        best = r["best"]
        L += ["", f"Best pair (fitted view excluded): `{best[0]}`, worst {best[1] * 100:.1f} % over taps, "
              f"nodes, edges, max and min." if best else "No pair timed both edges.",
              "Fitted far-end C (fF), rise: " + ", ".join(f"{k} {v:g}" for k, v in r["fitted_far_c_ff"]["rise"].items())
              + "; fall: " + ", ".join(f"{k} {v:g}" for k, v in r["fitted_far_c_ff"]["fall"].items())
              + f". Fitted taps against OBRIN's answer: worst {r['fitted_tap_vs_answer_ps']:.1f} ps."
              + "".join(f" No far C fits {e} {t}: its arrival jumps from {j['ps'][0]:+.2f} ps to "
                        f"{j['ps'][1]:+.2f} ps of the answer between {j['c_ff'][0]:g} and "
                        f"{j['c_ff'][1]:g} fF." for e, js in r.get("fitted_jumps", {}).items()
                        for t, j in js.items()), ""]
    return "\n".join(L)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m obrin.sta.study",
                                 description="OpenSTA's own delay calculation: views x calculators")
    ap.add_argument("cases", nargs="*", default=["line4", "line16"])
    ap.add_argument("--runs", type=Path, default=runs_root() / "line")
    ap.add_argument("--lib-dir", type=Path, help="corner library (default runs/lib/<kit>_<corner>)")
    ap.add_argument("--out", type=Path)
    a = ap.parse_args(argv)
    try:
        text = markdown([study(c, a.runs, a.lib_dir) for c in a.cases])
    except ObrinError as e:
        print(f"obrin: error: {e}", file=sys.stderr)
        return 1
    if a.out:
        write_whole(a.out, text)
    else:
        print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
