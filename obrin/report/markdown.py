"""report.md's sections on how the answer was checked: the net model x
driver model table and OpenSTA's own delay calculation from OBRIN's SPEF."""
from __future__ import annotations

import re

from ..sta.views import UNMET_ROW, VIEW_TEXT, VIEWS
from ..spec import sdf_ocv
from ..unmet import load_unmet

EDGES = ("rise", "fall")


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
        if "failed" in row:     # a comparison method that made no prediction of this line
            L.append(f"| {key} | no prediction: {row['failed']} | | | |")
            continue
        L.append(f"| {key}{' (answer)' if key == run.answer else ''} | {row['rise_max_abs_ps']:.2f} | "
                 f"{row['fall_max_abs_ps']:.2f} | {row['rise_mean_ps']:+.2f} | "
                 f"{row['fall_mean_ps']:+.2f} |")
    hold = m.get("thevenin_ramp_hold")
    if hold and "failed" not in m["method_errors"].get("full/thevenin_ramp", {}):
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
        # the row by name: its text holds the figures of the run that filed it, not this run's
        L.append(f"This figure stands on the unmet list (unmet.toml row `{UNMET_ROW}`, limit "
                 f"{unmet['limit']}).")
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
