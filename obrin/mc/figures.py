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


def check_samples(samples: list, nodes: list) -> None:
    """Every sample has a finite arrival (ps) of every node, both edges and
    sides: a figure made from fewer would look like one made from all."""
    if len(samples) < 2:
        raise ObrinError(f"Monte Carlo figures: {len(samples)} samples; a sigma needs at least 2")
    for s in samples:
        for e in EDGES:
            for who in WHO:
                got = s.get(e, {}).get(f"{who}_ps", {})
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
            for who in WHO:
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
    between neighbouring nodes: mean and sigma over the samples of
    ngspice's and the answer's, the sigma's error and the gate's tolerance
    (tap spacings only), the largest per-sample error of the interval."""
    rows = []
    for e in EDGES:
        for kind, names in (("tap", taps), ("gap", nodes)):
            s = np.diff(_matrix(samples, e, "spice", names), axis=1)
            p = np.diff(_matrix(samples, e, "pred", names), axis=1)
            sd_s, sd_p = s.std(axis=0, ddof=1), p.std(axis=0, ddof=1)
            for k, label in enumerate(bin_labels(names)):
                tol = tolerance(sd_s[k], lim["mc_sigma_rel"], lim["mc_sigma_abs_ps"])
                rows.append({"edge": e, "kind": kind, "interval": label,
                             "mean_spice_ps": float(s[:, k].mean()), "mean_pred_ps": float(p[:, k].mean()),
                             "sigma_spice_ps": float(sd_s[k]), "sigma_pred_ps": float(sd_p[k]),
                             "sigma_err_ps": float(sd_p[k] - sd_s[k]),
                             "sigma_rel_err": float(sd_p[k] / sd_s[k] - 1.0) if sd_s[k] else float("nan"),
                             "tol_ps": float(tol) if kind == "tap" else float("nan"),
                             "max_abs_sample_err_ps": float(np.max(np.abs(p[:, k] - s[:, k])))})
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
    for s in samples:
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


def summary(samples: list, per: pd.DataFrame, table: pd.DataFrame, goal: float) -> dict:
    """The figures mc.json keeps beside the samples."""
    out = {"samples": len(samples), "goal_max_abs_dnl_lsb": goal}
    for e in EDGES:
        d = {}
        for who in WHO:
            x = per[(per["edge"] == e) & (per["who"] == who)]
            dnl = x["max_abs_dnl_lsb"].to_numpy()
            d[who] = {"yield": float(x["dnl_ok"].mean()),
                      "max_abs_dnl_lsb": {"mean": float(dnl.mean()), "median": float(np.median(dnl)),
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
