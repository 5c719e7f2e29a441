"""The verdict on the user's goal (spec.toml [goal] max_abs_dnl_lsb): per
edge the line's LSB, its max |DNL| and the bin where it lies, max |INL|
end-point and best-fit, and whether max |DNL| is under the goal.

The answer's arrivals decide: they are what OBRIN gives without ngspice.
When the run checked them, ngspice's figures stand beside each one, so a
verdict that hangs on the answer's error shows it. metrics.json `design`,
report.md's first section and the terminal summary of `obrin line` all
come from design() here."""
from __future__ import annotations

import numpy as np

from ..kit.corner import TEMP_RANGE_C
from ..line.metrics import linearity
from ..spec import goal_lsb

EDGES = ("rise", "fall")
EDGE_WORDS = {"rise": "rising", "fall": "falling"}
PS = 1e12


def edge_verdict(arrival: dict, nodes: list, goal: float) -> dict:
    """One edge's figures from its node arrivals (s); the goal is met when
    max |DNL| is below it (as the sweep counts it)."""
    lin = linearity(arrival, nodes)
    k = int(np.argmax(np.abs(lin.dnl)))
    worst = float(abs(lin.dnl[k]))
    return {"lsb_ps": float(lin.lsb * PS), "max_abs_dnl_lsb": worst, "worst_bin": lin.bins[k],
            "worst_dnl_lsb": float(lin.dnl[k]), "dnl_ok": bool(worst < goal),
            "max_abs_inl_endpoint_lsb": float(np.max(np.abs(lin.inl_endpoint))),
            "max_abs_inl_bestfit_lsb": float(np.max(np.abs(lin.inl_bestfit)))}


def design(pred: dict, nodes: list, spice: dict | None = None, goal: float | None = None,
           answer: str = "") -> dict:
    """metrics.json `design`: pred and spice are edge -> {node: arrival (s)};
    spice None when the run did not check the answer."""
    goal = goal_lsb() if goal is None else float(goal)
    out = {"dnl_goal_lsb": goal, "goal": "max |DNL| < dnl_goal_lsb (spec.toml [goal])",
           "decided_by": answer, "checked": spice is not None}
    for e in EDGES:
        out[e] = edge_verdict(pred[e], nodes, goal)
        if spice is not None:
            out[e]["spice"] = edge_verdict(spice[e], nodes, goal)
    out["dnl_ok"] = all(out[e]["dnl_ok"] for e in EDGES)
    return out


def _pf(ok: bool) -> str:
    return "pass" if ok else "FAIL"


def _with(x: dict, key: str, fmt: str) -> str:
    """The answer's value, ngspice's in brackets beside it when checked."""
    v = format(x[key], fmt) if fmt else str(x[key])
    if "spice" in x:
        s = x["spice"][key]
        v += f" [{format(s, fmt) if fmt else s}]"
    return v


def temperature_note(corner: dict) -> str | None:
    """The sentence for a case outside the kit's temperature range, else None."""
    if not corner.get("extrapolated"):
        return None
    return (f"{corner['temp_c']:g} C is outside the kit's qualified {TEMP_RANGE_C[0]:g} to "
            f"{TEMP_RANGE_C[1]:g} C: the cell and resistor models are extrapolated there, and so "
            f"is this verdict")


def verdict_md(d: dict, corner: dict) -> list:
    """report.md's first section."""
    goal = d["dnl_goal_lsb"]
    fails = [e for e in EDGES if not d[e]["dnl_ok"]]
    if fails:
        head = ("**The line misses the goal**: " + "; ".join(
            f"max |DNL| {d[e]['max_abs_dnl_lsb']:.3f} LSB {EDGE_WORDS[e]} at {d[e]['worst_bin']}"
            for e in fails)
            + f", against < {goal:g} LSB.")
    else:
        head = (f"**The line meets the goal**: max |DNL| "
                + " and ".join(f"{d[e]['max_abs_dnl_lsb']:.3f} LSB {EDGE_WORDS[e]}" for e in EDGES)
                + f", under {goal:g} LSB.")
    L = ["", f"## Verdict: max |DNL| < {goal:g} LSB (spec.toml [goal])", "", head, "",
         "From the answer's arrivals" + (f" (`{d['decided_by']}`)" if d["decided_by"] else "")
         + ("; ngspice's figures in [brackets]." if d["checked"] else "; not checked against ngspice."),
         "", "| edge | LSB (ps) | max abs DNL (LSB) | worst bin | max abs INL end-point (LSB) | "
             "max abs INL best-fit (LSB) | goal (LSB) | verdict |",
         "|---|---|---|---|---|---|---|---|"]
    for e in EDGES:
        x = d[e]
        verdict = _pf(x["dnl_ok"]) + (f" [{_pf(x['spice']['dnl_ok'])}]" if "spice" in x else "")
        L.append(f"| {e} | {_with(x, 'lsb_ps', '.2f')} | {_with(x, 'max_abs_dnl_lsb', '.3f')} | "
                 f"{_with(x, 'worst_bin', '')} | {_with(x, 'max_abs_inl_endpoint_lsb', '.3f')} | "
                 f"{_with(x, 'max_abs_inl_bestfit_lsb', '.3f')} | < {goal:g} | {verdict} |")
    note = temperature_note(corner)
    if note:
        L += ["", f"**Extrapolation:** {note}."]
    return L


def verdict_lines(d: dict, corner: dict) -> list:
    """The terminal summary's first lines: the verdict per edge."""
    L = [f"verdict, max |DNL| < {d['dnl_goal_lsb']:g} LSB (spec.toml [goal]): {_pf(d['dnl_ok'])}"]
    for e in EDGES:
        x = d[e]
        line = (f"  {e}: {_pf(x['dnl_ok'])}, max |DNL| {x['max_abs_dnl_lsb']:.3f} LSB at "
                f"{x['worst_bin']}; LSB {x['lsb_ps']:.2f} ps; max |INL| "
                f"{x['max_abs_inl_endpoint_lsb']:.3f} end-point, {x['max_abs_inl_bestfit_lsb']:.3f} "
                f"best-fit")
        if "spice" in x:
            s = x["spice"]
            line += (f" (ngspice: {_pf(s['dnl_ok'])}, {s['max_abs_dnl_lsb']:.3f} LSB at "
                     f"{s['worst_bin']}, LSB {s['lsb_ps']:.2f} ps)")
        L.append(line)
    note = temperature_note(corner)
    if note:
        L.append(f"  note: {note}")
    return L
