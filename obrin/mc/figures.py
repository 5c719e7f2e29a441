"""The Monte Carlo's figures, from the samples' arrivals alone: per sample and
edge the gaps, LSB, DNL and INL (ngspice's and the answer's); across samples
the sigma of every tap spacing and every gap, the per-sample error of each
gap, the distribution of max |DNL| and the user's yield; and the two gates
(every tap spacing's sigma within mc_sigma_rel or mc_sigma_abs_ps of
ngspice's; every sample's arrivals and gaps within node_rel or node_abs_ps)."""
from __future__ import annotations

import numpy as np
import pandas as pd

from .. import ObrinError
from ..checks.gates import Gate, GateError, GateRow, tolerance
from ..line.metrics import bin_labels, linearity

EDGES = ("rise", "fall")
WHO = ("spice", "pred")


def checked(sample: dict) -> bool:
    """Whether ngspice ran the sample (`obrin mc --check N` runs some)."""
    return bool(sample.get("checked", True))


def check_samples(samples: list, nodes: list) -> None:
    """Every sample has a finite arrival (ps) of every node, both edges, the
    answer's, and ngspice's where it was checked: a figure made from fewer
    would look like one made from all."""
    if len(samples) < 2:
        raise ObrinError(f"Monte Carlo figures: {len(samples)} samples; a sigma needs at least 2")
    for s in samples:
        for e in EDGES:
            for who in WHO if checked(s) else ("pred",):
                got = s.get(e, {}).get(f"{who}_ps", {})
                if not isinstance(got, dict):
                    raise ObrinError(f"Monte Carlo sample {s.get('index')} (seed {s.get('seed')}): "
                                     f"{e} {who}_ps is {got!r}, not arrivals")
                for n in nodes:
                    v = got.get(n)
                    if not isinstance(v, (int, float)) or not np.isfinite(v):
                        raise ObrinError(f"Monte Carlo sample {s.get('index')} (seed {s.get('seed')}): "
                                         f"{e} {who}_ps of {n} is {v!r}, not an arrival in ps")


def _filled(g: Gate) -> Gate:
    if not g.rows:
        raise GateError(f"gate {g.name}: nothing to check")
    return g


def per_sample(samples: list, nodes: list, goal: float) -> pd.DataFrame:
    """A row per sample, edge and side (spice, pred): LSB, max |DNL| and its
    bin, max |INL| end-point and best-fit, whether max |DNL| < goal."""
    rows = []
    for s in samples:
        for e in EDGES:
            for who in WHO if checked(s) else ("pred",):
                lin = linearity(s[e][f"{who}_ps"], nodes)
                k = int(np.argmax(np.abs(lin.dnl)))
                rows.append({"sample": s["index"], "seed": s["seed"], "edge": e, "who": who,
                             "lsb_ps": lin.lsb, "max_abs_dnl_lsb": float(abs(lin.dnl[k])),
                             "worst_bin": lin.bins[k],
                             "max_abs_inl_endpoint_lsb": float(np.max(np.abs(lin.inl_endpoint))),
                             "max_abs_inl_bestfit_lsb": float(np.max(np.abs(lin.inl_bestfit))),
                             "dnl_ok": bool(abs(lin.dnl[k]) < goal)})
    return pd.DataFrame(rows)


def _matrix(samples: list, edge: str, who: str, nodes: list) -> np.ndarray:
    return np.array([[s[edge][f"{who}_ps"][n] for n in nodes] for s in samples], float)


def spacing_table(samples: list, nodes: list, taps: list, lim: dict) -> pd.DataFrame:
    """A row per edge and interval, taps (tap spacings) then every gap
    between neighbouring nodes: mean and sigma over the checked samples of
    ngspice's and the answer's (sample for sample), the sigma's error and
    the gate's tolerance (tap spacings only), the largest per-sample error
    of the interval; and the answer's sigma over every sample."""
    rows = []
    chk = [x for x in samples if checked(x)]
    if len(chk) < 2:
        raise ObrinError(f"Monte Carlo figures: {len(chk)} samples checked against ngspice; a sigma "
                         f"needs at least 2")
    for e in EDGES:
        for kind, names in (("tap", taps), ("gap", nodes)):
            s = np.diff(_matrix(chk, e, "spice", names), axis=1)
            p = np.diff(_matrix(chk, e, "pred", names), axis=1)
            sd_all = np.diff(_matrix(samples, e, "pred", names), axis=1).std(axis=0, ddof=1)
            sd_s, sd_p = s.std(axis=0, ddof=1), p.std(axis=0, ddof=1)
            for k, label in enumerate(bin_labels(names)):
                tol = tolerance(sd_s[k], lim["mc_sigma_rel"], lim["mc_sigma_abs_ps"])
                rows.append({"edge": e, "kind": kind, "interval": label,
                             "mean_spice_ps": float(s[:, k].mean()), "mean_pred_ps": float(p[:, k].mean()),
                             "sigma_spice_ps": float(sd_s[k]), "sigma_pred_ps": float(sd_p[k]),
                             "sigma_err_ps": float(sd_p[k] - sd_s[k]),
                             "sigma_rel_err": float(sd_p[k] / sd_s[k] - 1.0) if sd_s[k] else float("nan"),
                             "tol_ps": float(tol) if kind == "tap" else float("nan"),
                             "max_abs_sample_err_ps": float(np.max(np.abs(p[:, k] - s[:, k]))),
                             "sigma_pred_all_ps": float(sd_all[k])})
    return pd.DataFrame(rows)


def sigma_gate(table: pd.DataFrame) -> Gate:
    """Every tap spacing's sigma within max(mc_sigma_rel x ngspice's, mc_sigma_abs_ps)."""
    g = Gate("Monte Carlo sigma of every tap spacing", "ps")
    for r in table[table["kind"] == "tap"].itertuples():
        g.rows.append(GateRow(f"{r.interval} {r.edge}", r.sigma_pred_ps, r.sigma_spice_ps, r.tol_ps))
    return _filled(g)


def arrival_gate(samples: list, nodes: list, lim: dict) -> Gate:
    """Every sample's every node and every gap between neighbouring nodes
    within max(node_rel x ngspice's, node_abs_ps), as a line is gated."""
    g = Gate("Monte Carlo arrival and gap of every node of every sample", "ps")
    for s in (x for x in samples if checked(x)):
        who = f"sample {s['index']} (seed {s['seed']})"
        for e in EDGES:
            sp, pr = s[e]["spice_ps"], s[e]["pred_ps"]
            for n in nodes:
                g.rows.append(GateRow(f"{who} {n} {e}", pr[n], sp[n],
                                      tolerance(sp[n], lim["node_rel"], lim["node_abs_ps"])))
            for a, b in zip(nodes, nodes[1:]):
                ref = sp[b] - sp[a]
                g.rows.append(GateRow(f"{who} gap {a}-{b} {e}", pr[b] - pr[a], ref,
                                      tolerance(ref, lim["node_rel"], lim["node_abs_ps"])))
    return _filled(g)


def wilson(k: int, n: int, z: float = 1.959964) -> tuple:
    """The Wilson score interval of a proportion k of n (95 % at z 1.96):
    inside [0, 1] at 0 and at n successes, unlike the normal approximation."""
    if n <= 0:
        raise ObrinError("a yield's interval needs at least one sample")
    p = k / n
    den = 1.0 + z * z / n
    mid = (p + z * z / (2 * n)) / den
    half = z * np.sqrt(p * (1 - p) / n + z * z / (4 * n * n)) / den
    return float(max(0.0, mid - half)), float(min(1.0, mid + half))


def summary(samples: list, per: pd.DataFrame, table: pd.DataFrame, goal: float) -> dict:
    """The figures mc.json keeps beside the samples: the answer's over every
    sample, ngspice's over those it checked; each yield with its 95 %
    Wilson interval."""
    out = {"samples": len(samples), "checked": sum(checked(s) for s in samples), "goal_max_abs_dnl_lsb": goal,
           "yield_interval": "Wilson score, 95 %"}
    for who in WHO:     # a sample counts when both its edges meet the goal
        ok = per[per["who"] == who].groupby("sample")["dnl_ok"].all()
        k = int(ok.sum())
        out[f"yield_both_edges_{who}"] = {"yield": k / len(ok), "of": int(len(ok)),
                                          "ci95": list(wilson(k, len(ok)))}
    for e in EDGES:
        d = {}
        for who in WHO:
            x = per[(per["edge"] == e) & (per["who"] == who)]
            dnl = x["max_abs_dnl_lsb"].to_numpy()
            k = int(x["dnl_ok"].sum())
            d[who] = {"yield": float(x["dnl_ok"].mean()), "of": int(len(x)),
                      "yield_ci95": list(wilson(k, len(x))),
                      "worst_sample": int(x["sample"].iloc[int(np.argmax(dnl))]),
                      "worst_bin": str(x["worst_bin"].iloc[int(np.argmax(dnl))]),
                      "max_abs_dnl_lsb": {"mean": float(dnl.mean()),
                                          "sigma": float(dnl.std(ddof=1)) if dnl.size > 1 else float("nan"),
                                          "median": float(np.median(dnl)),
                                          "p95": float(np.percentile(dnl, 95)),
                                          "worst": float(dnl.max())},
                      "lsb_ps": {"mean": float(x["lsb_ps"].mean()),
                                 "sigma": float(x["lsb_ps"].std(ddof=1))}}
        t = table[(table["edge"] == e) & (table["kind"] == "tap")]
        g = table[(table["edge"] == e) & (table["kind"] == "gap")]
        d["tap_sigma_worst"] = _worst(t)
        d["gap_sigma_worst"] = _worst(g)
        d["gap_worst_sample_err_ps"] = float(g["max_abs_sample_err_ps"].max())
        out[e] = d
    return out


def _worst(t: pd.DataFrame) -> dict:
    """The interval whose sigma the answer misses by the most (ps)."""
    k = int(np.argmax(np.abs(t["sigma_err_ps"].to_numpy())))
    r = t.iloc[k]
    return {"interval": r["interval"], "sigma_spice_ps": float(r["sigma_spice_ps"]),
            "sigma_pred_ps": float(r["sigma_pred_ps"]), "sigma_err_ps": float(r["sigma_err_ps"]),
            "sigma_rel_err": float(r["sigma_rel_err"])}


def check_picks(max_dnl: list, n: int, seed: int) -> list:
    """Which samples `obrin mc --check n` runs in ngspice, from the answers'
    max |DNL| of each sample (the larger of its two edges): the largest,
    then the smallest, then picks seeded by the run's seed among the rest,
    in sample order at the end."""
    m = len(max_dnl)
    if not 0 <= n <= m:
        raise ObrinError(f"--check {n}: between 0 and the {m} samples")
    if n == 0:
        return []
    v = np.asarray(max_dnl, float)
    order = [int(np.argmax(v))]
    if n > 1:
        low = int(np.argmin(v))
        order.append(low if low != order[0] else next(k for k in range(m) if k != order[0]))
    rest = [k for k in np.random.default_rng(int(seed)).permutation(m).tolist() if k not in order]
    order += rest[:n - len(order)]
    return sorted(order)


def max_abs_dnl(arrival: dict, nodes: list) -> float:
    """A sample's max |DNL| over both edges (arrival: edge -> {node: s})."""
    return max(float(np.max(np.abs(linearity(arrival[e], nodes).dnl))) for e in EDGES)
