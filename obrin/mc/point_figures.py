"""The Monte Carlo's figures at one point of a grid and across the grid: per
point and edge the user's yield (max |DNL| < goal) with its 95 % Wilson
interval, of both edges together too, the mean and sigma of max |DNL|, the
worst sample and its bin; a sample whose line does not switch (a jam) is a
sample that misses the goal, counted in every yield and named, never left
out of the count; and which point is the worst.

A sample here is a dict: index, seed, checked (ngspice ran it), jam (None,
or the solver's verdict), and per edge pred_ps (the answer's arrivals, ps;
absent for a jam) and spice_ps (ngspice's, or None)."""
from __future__ import annotations

import numpy as np
import pandas as pd

from .. import ObrinError
from ..line.metrics import linearity
from .figures import wilson

EDGES = ("rise", "fall")
WHO = ("pred", "spice")


def _arrivals(point: str, s: dict, edge: str, who: str, nodes: list) -> dict:
    where = f"point {point}: Monte Carlo sample {s.get('index')} (seed {s.get('seed')})"
    got = s.get(edge, {}).get(f"{who}_ps") if isinstance(s.get(edge), dict) else None
    if not isinstance(got, dict):
        raise ObrinError(f"{where}: {edge} {who}_ps is {got!r}, not arrivals")
    for n in nodes:
        v = got.get(n)
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not np.isfinite(v):
            raise ObrinError(f"{where}: {edge} {who}_ps of {n} is {v!r}, not an arrival in ps")
    return got


def check_point_samples(point: str, samples: list, nodes: list) -> None:
    """Every sample of the point is whole: an index and seed, the answer's
    arrivals of every node and edge unless the answer jams (then a verdict
    and no arrivals), ngspice's where it ran and switched. A figure made
    from fewer would look like one made from all: refused, naming the point
    and the sample."""
    if not samples:
        raise ObrinError(f"point {point}: no Monte Carlo samples")
    seen = set()
    for s in samples:
        if not isinstance(s, dict) or not isinstance(s.get("index"), int):
            raise ObrinError(f"point {point}: a Monte Carlo sample without an index: {s!r:.80}")
        if s["index"] in seen:
            raise ObrinError(f"point {point}: Monte Carlo sample {s['index']} twice")
        seen.add(s["index"])
        if s.get("jam") is not None:
            if not isinstance(s["jam"], str) or any(s.get(e, {}).get("pred_ps") for e in EDGES):
                raise ObrinError(f"point {point}: Monte Carlo sample {s['index']} (seed {s.get('seed')}): "
                                 f"a jam must carry the solver's verdict and no arrivals")
        else:
            for e in EDGES:
                _arrivals(point, s, e, "pred", nodes)
        if s.get("checked") and s.get("spice_switched", True):
            for e in EDGES:
                _arrivals(point, s, e, "spice", nodes)


def sample_rows(point: str, samples: list, nodes: list, goal: float) -> pd.DataFrame:
    """A row per sample, edge and side (pred; spice where ngspice ran and
    switched): LSB, max |DNL| and its bin, max |INL| end-point and best-fit,
    dnl_ok; a jammed answer a row with no figures and dnl_ok False."""
    check_point_samples(point, samples, nodes)
    rows = []
    for s in samples:
        for who in WHO:
            if who == "spice" and not (s.get("checked") and s.get("spice_switched", True)):
                continue
            for e in EDGES:
                base = {"point": point, "sample": s["index"], "seed": s.get("seed"), "edge": e, "who": who,
                        "checked": bool(s.get("checked"))}
                if who == "pred" and s.get("jam") is not None:
                    rows.append({**base, "jam": True, "lsb_ps": np.nan, "max_abs_dnl_lsb": np.nan,
                                 "worst_bin": "", "max_abs_inl_endpoint_lsb": np.nan,
                                 "max_abs_inl_bestfit_lsb": np.nan, "dnl_ok": False})
                    continue
                lin = linearity(s[e][f"{who}_ps"], nodes)
                k = int(np.argmax(np.abs(lin.dnl)))
                rows.append({**base, "jam": False, "lsb_ps": lin.lsb, "max_abs_dnl_lsb": float(abs(lin.dnl[k])),
                             "worst_bin": lin.bins[k],
                             "max_abs_inl_endpoint_lsb": float(np.max(np.abs(lin.inl_endpoint))),
                             "max_abs_inl_bestfit_lsb": float(np.max(np.abs(lin.inl_bestfit))),
                             "dnl_ok": bool(abs(lin.dnl[k]) < goal)})
    return pd.DataFrame(rows)


def _yield(ok) -> dict:
    ok = np.asarray(ok, bool)
    k, n = int(ok.sum()), int(ok.size)
    if n == 0:
        return {"yield": None, "of": 0, "ci95": None}
    return {"yield": k / n, "of": n, "ci95": list(wilson(k, n))}


def point_summary(rows: pd.DataFrame, samples: list) -> dict:
    """Per side (pred over every sample, spice over those ngspice ran) and
    edge: the yield with its Wilson interval, mean and sigma of max |DNL|
    over the samples that switch, the worst sample and its bin; the yield of
    both edges together; the jammed samples and the checked ones."""
    out = {"samples": len(samples), "checked": sorted(s["index"] for s in samples if s.get("checked")),
           "jammed": sorted(s["index"] for s in samples if s.get("jam") is not None),
           "yield_interval": "Wilson score, 95 %"}
    for who in WHO:
        x = rows[rows["who"] == who]
        d = {"both": _yield(x.groupby("sample")["dnl_ok"].all().to_numpy()) if len(x) else _yield([])}
        for e in EDGES:
            xe = x[x["edge"] == e]
            sw = xe[~xe["jam"]]
            dnl = sw["max_abs_dnl_lsb"].to_numpy(float)
            de = _yield(xe["dnl_ok"].to_numpy())
            if dnl.size:
                k = int(np.argmax(dnl))
                de.update({"mean": float(dnl.mean()),
                           "sigma": float(dnl.std(ddof=1)) if dnl.size > 1 else None,
                           "worst": float(dnl[k]), "worst_sample": int(sw["sample"].iloc[k]),
                           "worst_bin": str(sw["worst_bin"].iloc[k]),
                           "lsb_mean_ps": float(sw["lsb_ps"].mean())})
            else:
                de.update({"mean": None, "sigma": None, "worst": None, "worst_sample": None,
                           "worst_bin": None, "lsb_mean_ps": None})
            d[e] = de
        out[who] = d
    return out


def severity(summary: dict) -> tuple:
    """A point's place among the worst: the answer's yield of both edges (the
    lower, the worse), then the larger of its two edges' mean max |DNL| (the
    larger, the worse; a point whose every sample jams is worse than any
    that switches)."""
    p = summary["pred"]
    means = [p[e]["mean"] for e in EDGES if p[e]["mean"] is not None]
    return (p["both"]["yield"], -(max(means) if means else np.inf))


def worst_first(summaries: dict) -> list:
    """The points' names, the worst first (severity), ties in the grid's order."""
    names = list(summaries)
    return sorted(names, key=lambda n: (severity(summaries[n]), names.index(n)))


def worst_sample(summaries: dict, who: str = "pred") -> dict | None:
    """The sample with the largest max |DNL| over every point and edge:
    {point, edge, sample, bin, max_abs_dnl_lsb}; None if no sample switched."""
    best = None
    for name, s in summaries.items():
        for e in EDGES:
            d = s[who][e]
            if d.get("worst") is not None and (best is None or d["worst"] > best["max_abs_dnl_lsb"]):
                best = {"point": name, "edge": e, "sample": d["worst_sample"], "bin": d["worst_bin"],
                        "max_abs_dnl_lsb": d["worst"]}
    return best


def pick_samples(point: str, answers: list, nodes: list, n: int, seed: int) -> list:
    """The samples of one point ngspice runs (`--check n`): the rule of
    obrin.mc.figures.check_picks over the samples that switch, and the first
    jammed sample if any jams (ngspice must leave a node unsettled in it)."""
    from .figures import check_picks, max_abs_dnl
    moving = [k for k, a in enumerate(answers) if a.get("jam") is None]
    jammed = [k for k, a in enumerate(answers) if a.get("jam") is not None]
    m = min(n, len(moving))
    picks = [moving[k] for k in check_picks([max_abs_dnl(answers[k]["arrival"], nodes) for k in moving], m, seed)]
    return sorted(picks + jammed[:1])
