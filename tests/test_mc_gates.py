"""The Monte Carlo's gates and worst figures on made-up samples (no ngspice):
each gate just past its limit on each side, each branch (rel and abs) and
edge, with one item failing among many and named; just inside passes; the
worst values on unequal inputs in both orders; garbled samples refused."""
from __future__ import annotations

import copy
import math

import numpy as np
import pandas as pd
import pytest

from obrin import ObrinError
from obrin.checks.gates import GateError
from obrin.mc import figures
from obrin.spec import limits

LIM = limits()
EDGES = ("rise", "fall")
NODES = ["t1", "t1_1", "t1_2", "t1_3", "t2", "t2_1", "t2_2", "t2_3", "t3"]
TAPS = ["t1", "t2", "t3"]


def made_up(n: int = 40, first: float = 100.0, gap: float = 12.0, sd: float = 0.5,
            last_gap: float | None = None, seed: int = 7) -> list:
    """n samples whose answer equals ngspice's: arrivals first + k gap (ps),
    each gap drawn with sigma sd; the fall edge 3 ps later than the rise."""
    rng = np.random.default_rng(seed)
    out = []
    for i in range(n):
        s = {"index": i, "seed": 1000 + i}
        for j, e in enumerate(EDGES):
            gaps = gap + sd * rng.standard_normal(len(NODES) - 1)
            if last_gap is not None:
                gaps[-1] += last_gap - gap
            t = first + 3.0 * j + np.concatenate([[0.0], np.cumsum(gaps)])
            arr = dict(zip(NODES, map(float, t)))
            s[e] = {"spice_ps": dict(arr), "pred_ps": dict(arr)}
        out.append(s)
    return out


def sigma(samples, edge, a, b, who="spice") -> float:
    return float(np.std([s[edge][f"{who}_ps"][b] - s[edge][f"{who}_ps"][a] for s in samples], ddof=1))


def last_tap_sigma_set_to(samples, edge, target: float) -> list:
    """The answer's t2-t3 spacing scaled about its mean so that its sigma is
    `target`: t3 alone moves, no other tap spacing changes."""
    out = copy.deepcopy(samples)
    sp = np.array([s[edge]["spice_ps"]["t3"] - s[edge]["spice_ps"]["t2"] for s in samples])
    f = target / sp.std(ddof=1)
    for s, x in zip(out, sp):
        s[edge]["pred_ps"]["t3"] = s[edge]["pred_ps"]["t2"] + sp.mean() + f * (x - sp.mean())
    return out


def sigma_gate(samples):
    return figures.sigma_gate(figures.spacing_table(samples, NODES, TAPS, LIM))


# --------------------------------------------------- the sigma gate, each branch

@pytest.mark.parametrize("edge", EDGES)
@pytest.mark.parametrize("side", (1, -1))
@pytest.mark.parametrize("branch", ("rel", "abs"))
def test_sigma_gate_just_past_one_tap_spacing(edge, side, branch):
    """t2-t3's sigma just past mc_sigma_rel x ngspice's (a spacing of 6-7 ps
    sigma) or mc_sigma_abs_ps (1 ps sigma), high and low: that spacing on
    that edge alone fails; just inside, all pass."""
    rel, ab = LIM["mc_sigma_rel"], LIM["mc_sigma_abs_ps"]
    samples = made_up(sd=4.0 if branch == "rel" else 0.6)
    ref = sigma(samples, edge, "t2", "t3")
    tol = rel * ref if branch == "rel" else ab
    assert (rel * ref > ab) == (branch == "rel"), (ref, tol)   # the branch the case is for
    assert sigma_gate(samples).ok
    past = sigma_gate(last_tap_sigma_set_to(samples, edge, ref + side * 1.01 * tol))
    assert [r.item for r in past.failures] == [f"t2-t3 {edge}"]
    assert sigma_gate(last_tap_sigma_set_to(samples, edge, ref + side * 0.99 * tol)).ok


# ------------------------------------------------- the sample gate, each branch

def shifted(samples, index, edge, nodes, d) -> list:
    out = copy.deepcopy(samples)
    for n in nodes:
        out[index][edge]["pred_ps"][n] += d
    return out


def arrival_failures(samples) -> list:
    return [r.item for r in figures.arrival_gate(samples, NODES, LIM).failures]


@pytest.mark.parametrize("edge", EDGES)
@pytest.mark.parametrize("side", (1, -1))
@pytest.mark.parametrize("branch", ("rel", "abs"))
def test_arrival_gate_just_past_one_node_of_one_sample(edge, side, branch):
    """Every node of sample 3 moved by the same d (its gaps unchanged): the
    earliest node, whose tolerance is the least, fails alone just past it:
    node_rel x 100 ps (rel) or node_abs_ps at 30 ps (abs)."""
    first = 100.0 if branch == "rel" else 30.0
    samples = made_up(first=first)
    t1 = samples[3][edge]["spice_ps"]["t1"]
    tol = max(LIM["node_rel"] * t1, LIM["node_abs_ps"])
    assert (LIM["node_rel"] * t1 > LIM["node_abs_ps"]) == (branch == "rel")
    assert arrival_failures(samples) == []
    past = shifted(samples, 3, edge, NODES, side * 1.01 * tol)
    assert arrival_failures(past) == [f"sample 3 (seed 1003) t1 {edge}"]
    assert arrival_failures(shifted(samples, 3, edge, NODES, side * 0.99 * tol)) == []


@pytest.mark.parametrize("edge", EDGES)
@pytest.mark.parametrize("side", (1, -1))
@pytest.mark.parametrize("branch", ("rel", "abs"))
def test_arrival_gate_just_past_one_gap_of_one_sample(edge, side, branch):
    """t3 alone of sample 5 moved: its gap t2_3-t3 (60 ps: rel branch, 12 ps:
    abs) fails alone just past its tolerance, t3's own arrival (about 200 ps,
    10 ps) holds."""
    samples = made_up(last_gap=60.0 if branch == "rel" else 12.0)
    sp = samples[5][edge]["spice_ps"]
    g = sp["t3"] - sp["t2_3"]
    tol = max(LIM["node_rel"] * g, LIM["node_abs_ps"])
    assert (LIM["node_rel"] * g > LIM["node_abs_ps"]) == (branch == "rel")
    assert tol < LIM["node_rel"] * sp["t3"]
    past = shifted(samples, 5, edge, ["t3"], side * 1.01 * tol)
    assert arrival_failures(past) == [f"sample 5 (seed 1005) gap t2_3-t3 {edge}"]
    assert arrival_failures(shifted(samples, 5, edge, ["t3"], side * 0.99 * tol)) == []


# ----------------------------------------------------------- worst values

def _table(errs: list, kind: str = "tap") -> pd.DataFrame:
    return pd.DataFrame([{"edge": "rise", "kind": kind, "interval": f"i{k}", "sigma_spice_ps": 2.0,
                          "sigma_pred_ps": 2.0 + e, "sigma_err_ps": e, "sigma_rel_err": e / 2.0,
                          "max_abs_sample_err_ps": abs(e) * 3} for k, e in enumerate(errs)])


@pytest.mark.parametrize("errs,worst", [([0.2, -0.5, 0.1], "i1"), ([-0.5, 0.2, 0.1], "i0"),
                                        ([0.1, 0.2, -0.05], "i1"), ([0.2, 0.1, -0.05], "i0")])
def test_worst_sigma_is_the_largest_miss_either_sign(errs, worst):
    """The worst interval is the largest |sigma error|, in either order and
    sign (never the least, never the most positive alone)."""
    w = figures._worst(_table(errs))
    assert w["interval"] == worst
    assert abs(w["sigma_err_ps"]) == max(abs(e) for e in errs)


@pytest.mark.parametrize("order", (1, -1))
def test_summary_worst_and_greatest_on_unequal_samples(order):
    """summary's worst max |DNL|, its gap_worst_sample_err_ps and the yield
    from samples whose DNL differ, in both orders of the samples."""
    samples = made_up(n=6, sd=0.3)[::order]
    # sample 2's answer: one gap 2 ps wide on the rise edge (DNL about 0.17 LSB more)
    bad = samples[2]["rise"]["pred_ps"]
    for n in NODES[5:]:
        bad[n] += 2.0
    per = figures.per_sample(samples, NODES, goal=0.5)
    table = figures.spacing_table(samples, NODES, TAPS, LIM)
    s = figures.summary(samples, per, table, 0.5)
    pred = per[(per["edge"] == "rise") & (per["who"] == "pred")]
    assert s["rise"]["pred"]["max_abs_dnl_lsb"]["worst"] == pytest.approx(pred["max_abs_dnl_lsb"].max(), abs=1e-9)
    assert s["rise"]["pred"]["max_abs_dnl_lsb"]["worst"] > pred["max_abs_dnl_lsb"].min() + 0.1
    assert s["rise"]["gap_worst_sample_err_ps"] == pytest.approx(2.0, abs=1e-9)
    assert s["fall"]["gap_worst_sample_err_ps"] == pytest.approx(0.0, abs=1e-9)


# ----------------------------------------------------------- garbled input

@pytest.mark.parametrize("garble", ["missing", "nan", "text", "no_edge"])
def test_a_garbled_sample_is_refused_naming_it(garble):
    samples = made_up(n=5)
    s = samples[4]
    if garble == "missing":
        del s["fall"]["pred_ps"]["t2_2"]
    elif garble == "nan":
        s["fall"]["pred_ps"]["t2_2"] = math.nan
    elif garble == "text":
        s["fall"]["pred_ps"]["t2_2"] = "12.0"
    else:
        del s["fall"]
    what = "spice_ps of t1" if garble == "no_edge" else "pred_ps of t2_2"
    with pytest.raises(ObrinError, match=rf"Monte Carlo sample 4 \(seed 1004\): fall {what} "):
        figures.check_samples(samples, NODES)
    figures.check_samples(made_up(n=5), NODES)


def test_too_few_samples_and_empty_gates_are_refused():
    with pytest.raises(ObrinError, match="1 samples"):
        figures.check_samples(made_up(n=1), NODES)
    empty = figures.spacing_table(made_up(n=4), NODES, TAPS, LIM).iloc[0:0]
    with pytest.raises(GateError, match="nothing to check"):
        figures.sigma_gate(empty)
    with pytest.raises(GateError, match="nothing to check"):
        figures.arrival_gate([], NODES, LIM)
