"""What `obrin size` writes: the chosen sizing as a case file the user can
run, size.md (the verdict first: met or not at every point, the worst
point and bin, the mismatch yield, the ngspice check), size.json,
search.csv (every sizing tried, its worst max |DNL| and where) and
tradeoff.csv (the case's own ladder, the chosen one and two between:
max |DNL|, LSB and the ladder's R from tap to tap)."""
from __future__ import annotations

import json
import re
from pathlib import Path

import pandas as pd

from ..files import shown_path, write_whole
from ..spec import goal_lsb

EDGES = ("rise", "fall")


def _set(text: str, table: str, key: str, value: str) -> str:
    """`key = value` in [table] of a case file's text: replaced where the key
    stands (its comment kept), else added as the table's last key."""
    lines = text.splitlines()
    start = next(i for i, l in enumerate(lines) if l.strip() == f"[{table}]")
    end = next((i for i in range(start + 1, len(lines)) if lines[i].lstrip().startswith("[")), len(lines))
    for i in range(start + 1, end):
        m = re.match(rf"\s*{key}\s*=", lines[i])
        if m:
            comment = lines[i][lines[i].index("#"):] if "#" in lines[i] else ""
            lines[i] = f"{key} = {value}" + (f"   {comment}" if comment else "")
            return "\n".join(lines) + "\n"
    last = max(i for i in range(start, end) if lines[i].strip())
    lines.insert(last + 1, f"{key} = {value}")
    return "\n".join(lines) + "\n"


def case_text(case, sizing, length: float) -> str:
    """The case's own file with the sizing in place and its name
    <case>_sized; a header line says where it came from."""
    text = Path(case.path).read_text()
    text = _set(text, "case", "name", f'"{case.name}_sized"')
    w = sizing.widths
    text = _set(text, "ladder", "rppd_w_um", f"{w[0]:g}" if len(set(w)) == 1 else
                "[" + ", ".join(f"{x:g}" for x in w) + "]")
    text = _set(text, "ladder", "rppd_l_um", f"{length:g}")
    text = _set(text, "line", "dummies", str(sizing.dummies))
    text = _set(text, "line", "first_cell", f'"{sizing.first_cell}"')
    return (f"# {case.name} with its ladder sized by `obrin size` ({sizing.name}); the rest is "
            f"{shown_path(case.path)} as it was.\n" + text)


def write_case(case, sizing, length: float, path: Path) -> Path:
    from ..geometry.case import load_case
    p = write_whole(path, case_text(case, sizing, length))
    load_case(p)            # what it wrote, read back as a case
    return p


def search_table(run) -> pd.DataFrame:
    rows = []
    for k, (z, s) in enumerate(run.search.tried.items()):
        pt, e, b, v = s.worst_at()
        ok, jammed = run.search.margin_checked.get(z, (None, []))
        rows.append({"trial": k, "widths_um": "/".join(f"{w:g}" for w in z.widths), "dummies": z.dummies,
                     "first_cell": z.first_cell, "worst_max_abs_dnl_lsb": s.worst, "worst_point": pt,
                     "worst_edge": e, "worst_bin": b, "jammed_at": ";".join(s.jammed),
                     "switch_margin_ok": ok, "margin_jammed_at": ";".join(jammed)})
    return pd.DataFrame(rows)


def _at(score, name: str):
    return next((p for p in score.points if p.point == name), score.points[0])


def tradeoff_table(run) -> pd.DataFrame:
    """The case's ladder, two sizings between, the chosen one: worst max
    |DNL| per edge over the points, and at the case's own corner (or the
    first point) the LSB, the VDD charge per edge and the ladder's R from
    tap to tap."""
    from ..mc.points import case_point
    here = case_point(run.case).name
    rows = []
    for what, s in [("the case's own ladder", run.original)] + \
            [(f"between ({k + 1} of {len(run.front)})", s) for k, s in enumerate(run.front)] + \
            [("chosen", run.score(run.chosen))]:
        p = _at(s, here)
        row = {"sizing": what, "widths_um": "/".join(f"{w:g}" for w in s.sizing.widths),
               "dummies": s.sizing.dummies, "first_cell": s.sizing.first_cell, "at": p.point,
               "ladder_ohm_tap_to_tap": p.ladder_ohms, "jammed_at": ";".join(s.jammed)}
        for e in EDGES:
            row[f"worst_max_abs_dnl_{e}_lsb"] = (max(q.max_abs_dnl[e] for q in s.points) if not s.jammed
                                                 else float("inf"))
            row[f"lsb_{e}_ps"] = p.lsb_ps.get(e)
            row[f"supply_charge_{e}_fc"] = p.supply_charge_fc.get(e)
        rows.append(row)
    return pd.DataFrame(rows)


def write_size(run, out: Path) -> dict:
    files = {"search": write_whole(out / "search.csv", search_table(run).to_csv(index=False, float_format="%.6g"))}
    doc = {"case": run.case.name, "case_path": str(run.case.path), "points": [p.name for p in run.points],
           "budget": run.budget, "samples": run.samples, "seed": run.seed, "goal_max_abs_dnl_lsb": goal_lsb(),
           "answers": run.search.answers, "tried": len(run.search.tried), "seconds": run.seconds,
           "met": run.met, "check_ok": run.check_ok if run.chosen is not None else None,
           "original": _score_doc(run.original)}
    if run.chosen is not None:
        files["tradeoff"] = write_whole(out / "tradeoff.csv",
                                        tradeoff_table(run).to_csv(index=False, float_format="%.6g"))
        doc["chosen"] = {**_score_doc(run.score(run.chosen)),
                         "mc": next(f["mc"] for f in run.finalists if f["sizing"] == run.chosen)}
        doc["finalists"] = [{**_score_doc(f["score"]), "mc": f["mc"], "least_yield": f["least_yield"]}
                            for f in run.finalists]
        doc["check"] = {"sweep": {c.point.name: c.ok for c in run.check.checks},
                        "mc": {r.point.name: r.ok for r in run.mc.results} if run.mc else None}
    files["json"] = write_whole(out / "size.json", json.dumps(doc, indent=1, default=str) + "\n")
    files["md"] = write_whole(out / "size.md", markdown(run, doc))
    return files


def _score_doc(s) -> dict:
    pt, e, b, v = s.worst_at()
    return {"widths_um": list(s.sizing.widths), "dummies": s.sizing.dummies, "first_cell": s.sizing.first_cell,
            "worst_max_abs_dnl_lsb": s.worst, "worst_point": pt, "worst_edge": e, "worst_bin": b,
            "jammed_at": s.jammed,
            "points": {p.point: {"jam": p.jam, "max_abs_dnl_lsb": p.max_abs_dnl, "worst_bin": p.worst_bin,
                                 "lsb_ps": p.lsb_ps, "supply_charge_fc": p.supply_charge_fc,
                                 "ladder_ohm_tap_to_tap": p.ladder_ohms} for p in s.points}}


def markdown(run, doc: dict) -> str:
    from ..environment import run_context
    goal = goal_lsb()
    L = [f"# OBRIN size: {run.case.name}", ""]
    o = doc["original"]
    if run.chosen is None:
        L += [f"**No sizing tried switches at every point with the margin: nothing chosen.** The case's own "
              f"ladder: worst {o['worst_max_abs_dnl_lsb']:.3f} LSB.", ""]
    else:
        c = doc["chosen"]
        verdict = (f"**Met at every point**: worst max |DNL| {c['worst_max_abs_dnl_lsb']:.3f} LSB < {goal:g} LSB"
                   if run.met else
                   f"**Not met**: the best sizing found reaches {c['worst_max_abs_dnl_lsb']:.3f} LSB, not under "
                   f"{goal:g} LSB")
        L += [verdict + f" over {len(run.points)} points (the answer), at {c['worst_point']} ({c['worst_edge']}, "
              f"bin {c['worst_bin']}); the case's own ladder {o['worst_max_abs_dnl_lsb']:.3f} LSB.", "",
              f"Chosen: {run.chosen.name}; written as `case.toml` (run it with `obrin line` or `obrin sweep`).", ""]
        mc = c["mc"]
        L += ["Mismatch, the answer over " + f"{run.samples} samples at its worst points: " + "; ".join(
            f"{pt} yield {100 * f['yield']:.0f} % [{100 * f['ci95'][0]:.1f}, {100 * f['ci95'][1]:.1f}] "
            f"(Wilson 95 %), 95th percentile of max |DNL| "
            + (f"{f['p95_max_abs_dnl']:.3f} LSB" if f["p95_max_abs_dnl"] is not None else "-")
            for pt, f in mc.items()) + ".", ""]
        ok = run.check_ok
        bad = [n for n, v in doc["check"]["sweep"].items() if not v] + \
            [f"{n} (Monte Carlo)" for n, v in (doc["check"]["mc"] or {}).items() if not v]
        L += [("**Checked by ngspice: pass**" if ok else "**Checked by ngspice: FAILED, a failed search**")
              + f" at {', '.join(doc['check']['sweep'])} (`check/`, every line gate: node and gap 5 % or 2 ps, "
              f"DNL and INL within 0.1 LSB), and the Monte Carlo at {', '.join(doc['check']['mc'] or [])} "
              f"(`mc/`, its samples checked by the rule)" + (f"; failed at {', '.join(bad)}" if bad else "") + ".",
              ""]
        L += ["## Trade-off", "",
              "| sizing | widths (um) | dummies | first cell | worst max abs DNL rise / fall (LSB) | LSB rise / "
              "fall (ps) | ladder tap to tap (ohm) | VDD charge rise / fall (fC) |", "|---|---|---|---|---|---|---|---|"]
        for r in tradeoff_table(run).itertuples():
            L.append(f"| {r.sizing} | {r.widths_um} | {r.dummies} | {r.first_cell} | "
                     f"{r.worst_max_abs_dnl_rise_lsb:.3f} / {r.worst_max_abs_dnl_fall_lsb:.3f} | "
                     f"{r.lsb_rise_ps:.2f} / {r.lsb_fall_ps:.2f} | {r.ladder_ohm_tap_to_tap:.0f} | "
                     f"{r.supply_charge_rise_fc:.1f} / {r.supply_charge_fall_fc:.1f} |")
        L += ["", f"LSB, VDD charge and R at {tradeoff_table(run)['at'].iloc[0]} (the answer's; the charge: every "
              f"cell of the line from the input's edge until it settles, as `obrin line` reports it).", ""]
        L += ["## Finalists (the mismatch margin)", "",
              "| sizing | worst max abs DNL (LSB) | least yield at its worst points |", "|---|---|---|"]
        for f in run.finalists:
            L.append(f"| {f['sizing'].name} | {f['score'].worst:.3f} | {100 * f['least_yield']:.0f} % |")
    sec = doc["seconds"]
    L += ["", "## The search", "",
          f"{doc['tried']} sizings tried, {doc['answers']} answers ({sec.get('answers_per_s', 0):.1f} answers a "
          f"second in the pool) in {sec.get('search', 0):.0f} s; libraries {sec.get('libraries', 0):.0f} s, "
          f"the Monte Carlo margin {sec.get('mc', 0):.0f} s, the ngspice check {sec.get('check', 0):.0f} s."
          + _replaced(run, doc), "",
          "Every trial is in `search.csv`; the figures of every point in `size.json`.", "",
          run_context(run.command)]
    return "\n".join(L) + "\n"


def _replaced(run, doc) -> str:
    """What ngspice would take for the search's answers, scaled from the
    check's own runs (seconds in the pool a run)."""
    if run.check is None or not run.check.checks:
        return ""
    per = run.check.seconds.get("check", 0.0) / len(run.check.checks)
    return (f" ngspice for the same {doc['answers']} answers would take about {doc['answers'] * per / 3600:.1f} h "
            f"in the same pool, scaled from the check's {len(run.check.checks)} runs ({per:.1f} s a run).")
