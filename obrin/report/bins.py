"""Every bin of the line labelled, and where its DNL comes from.

A bin lies between two adjacent nodes of the line (taps and interpolated
nodes in signal order); LSB = (t_last - t_first) / bins, the end-point
mean gap; DNL = gap / LSB - 1; INL at a node, end-point (0 at both ends)
and best-fit (in LSB of the best-fit slope). bins.csv gives each bin per
edge: its nodes, its segment, the gap, DNL, and the INL at its end node,
from the answer and from ngspice.

A segment is the run of bins between two taps. The first and the last
segments are told apart from the interior ones: an interior tap is pulled
through the ladder by a switched neighbour on one side and held by an
unswitched one on the other; the first tap has no earlier tap on the ladder
and the last no later one (the ladder ends there), so their segments are
where the line's DNL is largest. What is measured of it: the tap edges'
slew_20_80 and the tap-to-tap spacing at the ends against the interior.
"""
from __future__ import annotations

import numpy as np
import pandas as pd

from ..line.metrics import bin_labels, linearity

EDGES = ("rise", "fall")
PS = 1e12
LSB_DEFINITION = "(t_last - t_first) / bins: the end-point mean gap over every node in signal order"


def segments(nodes: list, taps: list) -> list:
    """The segment of each bin: "first" (between the first two taps),
    "last" (between the last two), else "interior"; a bin before the first
    tap or after the last belongs to the nearest end."""
    second, before_last = nodes.index(taps[1]), nodes.index(taps[-2])
    out = []
    for k in range(len(nodes) - 1):
        if k < second:
            out.append("first")
        elif k >= before_last:
            out.append("last")
        else:
            out.append("interior")
    return out


def bin_table(nodes: list, taps: list, pred: dict, spice: dict | None) -> pd.DataFrame:
    """A row per edge and bin: from, to, segment, gap (ps), DNL (LSB), INL
    end-point and best-fit at its end node, for the answer and ngspice."""
    seg = segments(nodes, taps)
    rows = []
    for e in EDGES:
        src = {"answer": linearity(pred[e], nodes)}
        if spice is not None:
            src["spice"] = linearity(spice[e], nodes)
        for k, label in enumerate(bin_labels(nodes)):
            row = {"edge": e, "bin": label, "from": nodes[k], "to": nodes[k + 1], "segment": seg[k]}
            for who, lin in src.items():
                row[f"gap_{who}_ps"] = lin.gaps[k] * PS
                row[f"dnl_{who}_lsb"] = lin.dnl[k]
                row[f"inl_endpoint_{who}_lsb"] = lin.inl_endpoint[k + 1]
                row[f"inl_bestfit_{who}_lsb"] = lin.inl_bestfit[k + 1]
            rows.append(row)
    return pd.DataFrame(rows)


def dnl_regions(table: pd.DataFrame, who: str = "answer") -> dict:
    """Per edge: the end segments' and the interior's max |DNL| and where."""
    out = {}
    col = f"dnl_{who}_lsb"
    for e in EDGES:
        t = table[table.edge == e]
        out[e] = {}
        for name, part in (("ends", t[t.segment != "interior"]), ("interior", t[t.segment == "interior"])):
            if part.empty:
                out[e][name] = None
                continue
            w = part.loc[part[col].abs().idxmax()]
            out[e][name] = {"max_abs_dnl_lsb": round(float(abs(w[col])), 4), "bin": w["bin"],
                            "segment": w["segment"]}
    return out


def end_reason(taps: list, arrival: dict, slew: dict) -> dict:
    """Per edge, measured (ngspice): the first and last taps' slew_20_80 and
    the interior taps' median; the first and last tap-to-tap spacings and
    the interior's median (ps)."""
    out = {}
    for e in EDGES:
        s = np.array([slew[e][t] for t in taps]) * PS
        a = np.array([arrival[e][t] for t in taps]) * PS
        sp = np.diff(a)
        out[e] = {"first_tap_slew_ps": round(float(s[0]), 2), "last_tap_slew_ps": round(float(s[-1]), 2),
                  "interior_tap_slew_ps": round(float(np.median(s[1:-1])), 2) if s.size > 2 else None,
                  "first_spacing_ps": round(float(sp[0]), 2), "last_spacing_ps": round(float(sp[-1]), 2),
                  "interior_spacing_ps": round(float(np.median(sp[1:-1])), 2) if sp.size > 2 else None}
    return out


def bins_md(regions: dict, reason: dict | None) -> list:
    """report.md's section on where the DNL lies."""
    L = ["", "## Where the DNL lies", "",
         f"LSB = {LSB_DEFINITION}. Every bin per edge, labelled, with its gap, DNL and INL from the "
         f"answer and from ngspice, is in bins.csv. The first and last segments (the bins between "
         f"the first two taps and between the last two) apart from the interior ones:", "",
         "| edge | ends: max abs DNL (LSB) | at | interior: max abs DNL (LSB) | at |", "|---|---|---|---|---|"]
    for e in EDGES:
        r = regions[e]
        end, mid = r["ends"], r["interior"]
        L.append(f"| {e} | {end['max_abs_dnl_lsb']:.3f} | {end['bin']} ({end['segment']}) | "
                 + (f"{mid['max_abs_dnl_lsb']:.3f} | {mid['bin']} |" if mid else "none | (no interior segment) |"))
    if reason:
        L += ["", "Why the ends: an interior tap is pulled through the ladder by its switched "
                  "neighbour and held by its unswitched one; the first tap has no earlier tap on the "
                  "ladder and the last no later one. Measured in ngspice (slew_20_80 of the tap "
                  "edges, tap-to-tap spacing):", "",
              "| edge | first tap slew | interior taps (median) | last tap slew | first spacing | "
              "interior (median) | last spacing |", "|---|---|---|---|---|---|---|"]
        for e in EDGES:
            r = reason[e]
            mid_s = "n/a" if r["interior_tap_slew_ps"] is None else f"{r['interior_tap_slew_ps']:.1f} ps"
            mid_p = "n/a" if r["interior_spacing_ps"] is None else f"{r['interior_spacing_ps']:.1f} ps"
            L.append(f"| {e} | {r['first_tap_slew_ps']:.1f} ps | {mid_s} | {r['last_tap_slew_ps']:.1f} ps | "
                     f"{r['first_spacing_ps']:.1f} ps | {mid_p} | {r['last_spacing_ps']:.1f} ps |")
    return L
