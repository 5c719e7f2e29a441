"""The Monte Carlo's sample gate, yield and mc.md on made-up samples (no
ngspice; issue 45, item 3): the first gap of a sample gated like every
other, at exactly its limit and just past it on each side; a sample whose
max |DNL| is exactly the goal kept out of the yield (the goal is strict),
just under it counted; and every figure of mc.md read back against this
file's own arithmetic on the samples' arrivals."""
from __future__ import annotations

import copy
import re
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from obrin.mc import figures
from obrin.mc.run import McRun, write_mc
from obrin.spec import load_spec, goal_lsb, limits

LIM = limits()
GOAL = goal_lsb()
EDGES = ("rise", "fall")
NODES = ["t1", "t1_1", "t1_2", "t1_3", "t2", "t2_1", "t2_2", "t2_3", "t3"]
TAPS = ["t1", "t2", "t3"]


def arrivals(first: float, gaps) -> dict:
    """Node -> arrival (ps): `first`, then each gap in turn."""
    t = first + np.concatenate([[0.0], np.cumsum(np.asarray(gaps, float))])
    return dict(zip(NODES, map(float, t)))


def sample(index: int, spice: dict, pred: dict) -> dict:
    """A sample as obrin mc keeps it: each edge's ngspice and answer arrivals (ps)."""
    return {"index": index, "seed": 1000 + index,
            **{e: {"spice_ps": dict(spice[e]), "pred_ps": dict(pred[e])} for e in EDGES}}


# ------------------------------------------ the sample gate: the first gap

def first_gap_line(branch: str) -> dict:
    """Arrivals whose first gap (t1-t1_1) is 80 ps (rel branch: node_rel x 80
    = 4 ps) or 12 ps (abs branch: node_abs_ps = 2 ps), every other gap 12 ps;
    whole picoseconds, so a shift of the tolerance is exact."""
    gaps = [80.0 if branch == "rel" else 12.0] + [12.0] * (len(NODES) - 2)
    return {e: arrivals(100.0 + 3.0 * k, gaps) for k, e in enumerate(EDGES)}


def first_gap_samples(branch: str, edge: str, d: float) -> list:
    """Three samples whose answers equal ngspice's but sample 1's on `edge`,
    where every node after t1 is d ps late: its first gap is d ps wide of
    ngspice's, every other gap exact, each arrival d ps late."""
    line = first_gap_line(branch)
    out = [sample(i, line, line) for i in range(3)]
    for n in NODES[1:]:
        out[1][edge]["pred_ps"][n] += d
    return out


def arrival_failures(samples) -> list:
    return [r.item for r in figures.arrival_gate(samples, NODES, LIM).failures]


@pytest.mark.parametrize("edge", EDGES)
@pytest.mark.parametrize("branch", ("rel", "abs"))
def test_the_first_gap_of_a_sample_is_gated_at_its_limit(edge, branch):
    """Sample 1's first gap t1-t1_1 d ps wide of ngspice's: at exactly its
    tolerance (node_rel x 80 ps, or node_abs_ps at 12 ps) it passes; 1 %
    past it, wide or narrow, it fails alone (the arrivals, late by d, hold:
    their tolerance is node_rel x 180 ps or x 112 ps and more); 1 % inside,
    all pass."""
    line = first_gap_line(branch)[edge]
    ref = line["t1_1"] - line["t1"]
    tol = max(LIM["node_rel"] * ref, LIM["node_abs_ps"])
    # the branch the case is for, and the arrivals' tolerance above the gap's
    assert (LIM["node_rel"] * ref > LIM["node_abs_ps"]) == (branch == "rel"), tol
    assert tol < LIM["node_rel"] * line["t1_1"]
    # the shifted arrivals are exact: the error is the tolerance itself
    at = first_gap_samples(branch, edge, tol)
    assert (at[1][edge]["pred_ps"]["t1_1"] - at[1][edge]["pred_ps"]["t1"]) - ref == tol
    assert arrival_failures(at) == []
    for side in (1, -1):
        past = first_gap_samples(branch, edge, side * 1.01 * tol)
        assert arrival_failures(past) == [f"sample 1 (seed 1001) gap t1-t1_1 {edge}"], f"1 % past, side {side}"
        assert arrival_failures(first_gap_samples(branch, edge, side * 0.99 * tol)) == [], f"1 % inside, side {side}"
    rows = {r.item: r for r in figures.arrival_gate(at, NODES, LIM).rows}
    assert rows[f"sample 1 (seed 1001) gap t1-t1_1 {edge}"].ref == ref


def test_every_gap_of_every_sample_is_a_row():
    """The gate holds a row for every node and every gap between neighbours,
    of every sample and edge: 9 nodes and 8 gaps, twice, per sample."""
    line = first_gap_line("abs")
    g = figures.arrival_gate([sample(i, line, line) for i in range(3)], NODES, LIM)
    items = [r.item for r in g.rows]
    assert len(items) == 3 * 2 * (len(NODES) + len(NODES) - 1)
    for i in range(3):
        for e in EDGES:
            for a, b in zip(NODES, NODES[1:]):
                assert f"sample {i} (seed {1000 + i}) gap {a}-{b} {e}" in items


# ---------------------------------------------- the yield at the goal

def dnl_line(first: float, x: float) -> dict:
    """Gaps 16 (1 + x), 16 (1 - x), then 16 ps: the end-point LSB is 16 ps and
    max |DNL| is x, both exact for x a binary fraction."""
    return arrivals(first, [16.0 * (1 + x), 16.0 * (1 - x)] + [16.0] * (len(NODES) - 3))


# max |DNL| of ngspice's and the answer's four samples: just under the goal,
# exactly at it, just past it
AT_GOAL_SPICE = (0.484375, 0.5, 0.515625, 0.25)
AT_GOAL_PRED = (0.484375, 0.484375, 0.5, 0.5)


def at_goal_samples() -> list:
    out = []
    for i, (xs, xp) in enumerate(zip(AT_GOAL_SPICE, AT_GOAL_PRED)):
        sp = {e: dnl_line(100.0 + 3.0 * k, xs) for k, e in enumerate(EDGES)}
        pr = {e: dnl_line(100.0 + 3.0 * k, xp) for k, e in enumerate(EDGES)}
        out.append(sample(i, sp, pr))
    return out


def test_a_sample_at_exactly_the_goal_is_not_in_the_yield():
    """max |DNL| of exactly 0.5 LSB (the goal, strict) is not a sample that
    meets it; 0.484375 does, 0.515625 does not: ngspice's yield 2 of 4, the
    answer's 2 of 4 (two at the goal), on both edges."""
    assert GOAL == 0.5
    samples = at_goal_samples()
    per = figures.per_sample(samples, NODES, GOAL)
    for e in EDGES:
        for who, xs in (("spice", AT_GOAL_SPICE), ("pred", AT_GOAL_PRED)):
            x = per[(per["edge"] == e) & (per["who"] == who)]
            assert list(x["max_abs_dnl_lsb"]) == list(xs)       # exact: binary fractions
            assert list(x["dnl_ok"]) == [v < 0.5 for v in xs], (e, who)
    s = figures.summary(samples, per, figures.spacing_table(samples, NODES, TAPS, LIM), GOAL)
    for e in EDGES:
        assert s[e]["spice"]["yield"] == 0.5 and s[e]["pred"]["yield"] == 0.5, e


# ------------------------------------------------ mc.md read back whole

def made_up_case():
    return SimpleNamespace(name="made_up_mc", path=Path("cases/made_up_mc/case.toml"),
                           node_names=list(NODES), taps=list(TAPS),
                           corner=SimpleNamespace(name="mos_tt_res_typ_27C_1.2V"))


SECONDS = {"library": 7.75, "answers": 1.5, "answer_per_sample": 0.125, "ngspice": 30.25,
           "tstep_ps": 5.0}


def write(samples: list, out: Path) -> tuple:
    """mc.md (its text) and the run, as obrin mc writes them from these samples."""
    from obrin.files import matplotlib_config
    matplotlib_config()
    run = McRun(made_up_case(), out, samples=samples, seconds=dict(SECONDS),
                library=SimpleNamespace(path=Path("libs/made_up.lib")), command="obrin mc made_up")
    files = write_mc(run, out, seed=11, tstep=5e-12)
    return Path(files["md"]).read_text(), run


def spread_samples(n: int = 12, fail: bool = True) -> list:
    """n samples, every gap drawn about 12 ps with 0.5 ps sigma but sample
    i's t2-t2_1, 12 (1 + 1.15 v) ps with v = 0.31 + 0.04 i for ngspice and
    0.06 more for the answer (max |DNL| from about 0.3 to 0.7: the yields
    differ); the answer's arrivals 0.2 ps sigma off; with `fail`, the
    answer's t3 of sample 4 on the rise 2.6 ps late: its gap t2_3-t3 alone
    outside node_abs_ps."""
    rng = np.random.default_rng(45)
    out = []
    for i in range(n):
        sp, pr = {}, {}
        for k, e in enumerate(EDGES):
            gaps = 12.0 + 0.5 * rng.standard_normal(len(NODES) - 1)
            wide = gaps.copy()
            wide[4] = 12.0 * (1 + 1.15 * (0.31 + 0.04 * i))
            pw = wide.copy()
            pw[4] = 12.0 * (1 + 1.15 * (0.37 + 0.04 * i))
            first = 100.0 + 3.0 * k
            sp[e] = arrivals(first, wide)
            noise = 0.2 * rng.standard_normal(len(NODES))
            pr[e] = {n_: v + d for (n_, v), d in zip(arrivals(first, pw).items(), noise)}
        out.append(sample(i, sp, pr))
    if fail:
        out[4]["rise"]["pred_ps"]["t3"] += 2.6
    return out


def _max_dnl(t: dict) -> float:
    x = np.array([t[n] for n in NODES])
    g = np.diff(x)
    lsb = (x[-1] - x[0]) / g.size
    return float(np.max(np.abs(g / lsb - 1)))


def _lsb(t: dict) -> float:
    return (t[NODES[-1]] - t[NODES[0]]) / (len(NODES) - 1)


def _spacings(samples, e, who, a, b) -> np.ndarray:
    return np.array([s[e][f"{who}_ps"][b] - s[e][f"{who}_ps"][a] for s in samples])


def mine(samples: list) -> dict:
    """This file's own figures of the samples: per edge the yields and the
    max |DNL| spread of both sides, ngspice's LSB, every tap spacing's and
    gap's sigmas; the gates' rows (item, value, ref, tolerance)."""
    out = {}
    for e in EDGES:
        d = {}
        for who in ("spice", "pred"):
            m = np.array([_max_dnl(s[e][f"{who}_ps"]) for s in samples])
            k = int(np.sum(m < GOAL))
            d[who] = {"yield": float(np.mean(m < GOAL)), "median": float(np.median(m)),
                      "p95": float(np.percentile(m, 95)), "worst": float(m.max()),
                      "mean": float(m.mean()), "sigma": float(m.std(ddof=1)), "of": len(m),
                      "ci": _wilson(k, len(m)), "worst_sample": samples[int(np.argmax(m))]["index"]}
        lsb = np.array([_lsb(s[e]["spice_ps"]) for s in samples])
        d["lsb"] = (float(lsb.mean()), float(lsb.std(ddof=1)))
        for kind, names in (("tap", TAPS), ("gap", NODES)):
            rows = []
            for a, b in zip(names, names[1:]):
                ss, pp = _spacings(samples, e, "spice", a, b), _spacings(samples, e, "pred", a, b)
                sd_s, sd_p = ss.std(ddof=1), pp.std(ddof=1)
                rows.append({"interval": f"{a}-{b}", "sd_s": sd_s, "sd_p": sd_p,
                             "tol": max(LIM["mc_sigma_rel"] * sd_s, LIM["mc_sigma_abs_ps"]),
                             "worst_err": float(np.max(np.abs(pp - ss)))})
            d[kind] = rows
        out[e] = d
    sig = [(f"{r['interval']} {e}", r["sd_p"], r["sd_s"], r["tol"]) for e in EDGES for r in out[e]["tap"]]
    arr = []
    for s in samples:
        who = f"sample {s['index']} (seed {s['seed']})"
        for e in EDGES:
            sp, pr = s[e]["spice_ps"], s[e]["pred_ps"]
            for n in NODES:
                arr.append((f"{who} {n} {e}", pr[n], sp[n],
                            max(LIM["node_rel"] * abs(sp[n]), LIM["node_abs_ps"])))
            for a, b in zip(NODES, NODES[1:]):
                ref = sp[b] - sp[a]
                arr.append((f"{who} gap {a}-{b} {e}", pr[b] - pr[a], ref,
                            max(LIM["node_rel"] * abs(ref), LIM["node_abs_ps"])))
    for who in ("spice", "pred"):
        both = [all(_max_dnl(s[e][f"{who}_ps"]) < GOAL for e in EDGES) for s in samples]
        out[f"both_{who}"] = (float(np.mean(both)), _wilson(int(sum(both)), len(both)), len(both))
    out["gates"] = {"Monte Carlo sigma of every tap spacing": sig,
                    "Monte Carlo arrival and gap of every node of every sample": arr}
    return out


def _wilson(k: int, n: int) -> tuple:
    """This file's own 95 % Wilson score interval of k successes in n:
    (p + z^2/2n -+ z sqrt(p(1-p)/n + z^2/4n^2)) / (1 + z^2/n)."""
    from math import sqrt
    z, p = 1.959964, k / n
    c = (p + z * z / (2 * n)) / (1 + z * z / n)
    h = z * sqrt(p * (1 - p) / n + z * z / (4 * n * n)) / (1 + z * z / n)
    return max(0.0, c - h), min(1.0, c + h)


def printed(text: str, value: float, what: str = "") -> None:
    """A figure as printed holds `value` to its last printed digit."""
    s = text.strip().rstrip("%")
    mant, _, exp = s.lower().partition("e")
    decimals = len(mant.split(".")[1]) if "." in mant else 0
    unit = 10.0 ** ((int(exp) if exp else 0) - decimals)
    assert abs(float(s) - value) <= 0.5 * unit * (1 + 1e-9) + 1e-12, f"{what}: printed {text}, is {value!r}"


def read_mc_md(md: str) -> dict:
    """Every figure of mc.md, by section; each line that holds a figure is
    read here or the test fails (a figure nobody reads is a figure nobody
    checks)."""
    got = {"yield": {}, "gates": {}, "taps": {}, "gaps": {}}
    unread = []
    for line in md.splitlines():
        if m := re.fullmatch(r"Corner (\S+); (\d+) samples, seed (\d+) \(each sample's own seed in mc\.json\); each "
                             r"sample's whole line in one ngspice deck at a (\S+) ps step "
                             r"with OBRIN's draws .* Library: (\S+)\.", line):
            got["head"] = m.groups()
        elif m := re.fullmatch(r"\| edge \| yield \(max abs DNL < (\S+) LSB\), answer \| ngspice \| "
                               r"max abs DNL median / p95 / worst, answer \| ngspice \| LSB mean \(sigma\), ps \|",
                               line):
            got["goal"] = m.group(1)
        elif m := re.fullmatch(r"\| (rise|fall) \| (\d+)% \| (\d+)% \| (\S+) / (\S+) / (\S+) \| "
                               r"(\S+) / (\S+) / (\S+) \| (\S+) \((\S+)\) \|", line):
            got["yield"][m.group(1)] = m.groups()[1:]
        elif m := re.fullmatch(r"Yield interval (rise|fall) \(Wilson score, 95 %\): answer (\S+)-(\S+) % of (\d+) "
                               r"samples, ngspice (\S+)-(\S+) % of (\d+); the answer's max abs DNL mean (\S+) LSB "
                               r"\(sigma (\S+)\), its worst sample (\d+) at (\S+)\.", line):
            got.setdefault("interval", {})[m.group(1)] = m.groups()[1:]
        elif m := re.fullmatch(r"Yield of both edges together: answer (\S+)% \((\S+)-(\S+) %\) of (\d+) samples, "
                               r"ngspice (\S+)% \((\S+)-(\S+) %\) of (\d+)\.", line):
            got["both"] = m.groups()
        elif m := re.fullmatch(r"- (.+?): (pass|FAIL \((\d+) of (\d+)\)); worst (.+): (\S+) ps vs (\S+) ps "
                               r"\(error (\S+) ps, tolerance (\S+) ps\)", line):
            got["gates"][m.group(1)] = m.groups()[1:]
        elif m := re.fullmatch(r"\| (rise|fall) \| (t\w+-t\w+) \| (\S+) \| (\S+) \| (\S+) \| (\S+) \| (\S+) \|",
                               line):
            got["taps"][(m.group(1), m.group(2))] = m.groups()[2:]
        elif m := re.fullmatch(r"Every gap, (rise|fall): the sigma missed most is (\S+)'s, (\S+) against "
                               r"(\S+) ps \((\S+)%\); the largest error of one gap in one sample (\S+) ps\.",
                               line):
            got["gaps"][m.group(1)] = m.groups()[1:]
        elif m := re.fullmatch(r"Answers (\S+) s \((\S+) ms a sample\); the ngspice samples (\S+) s in the "
                               r"pool; the library, the line and the draws (\S+) s \(.*\)\.", line):
            got["time"] = m.groups()
        elif m := re.fullmatch(r"- (\w+) gate not judged: (\d+) samples checked against ngspice; the sigma gate "
                               r"is judged on at least (\d+) when every sample is checked \(spec\.toml \[mc\] "
                               r"sigma_samples_min\)\.", line):
            got.setdefault("not_judged", {})[m.group(1)] = m.groups()[1:]
        elif m := re.fullmatch(r"\| (\S+\.png) \| .* \|", line):
            got.setdefault("png", []).append(m.group(1))
        elif line.startswith("Made ") or line.startswith("# OBRIN Monte Carlo: "):
            got.setdefault("other", []).append(line)
        elif re.search(r"\d", line) and not line.startswith("| mc.json |"):
            unread.append(line)
    assert unread == [], "mc.md lines with figures this test does not read:\n" + "\n".join(unread)
    return got


def check_mc_md(md: str, samples: list) -> None:
    """Every figure of mc.md against mine(samples)."""
    me = mine(samples)
    got = read_mc_md(md)
    assert got["other"][0] == "# OBRIN Monte Carlo: made_up_mc"
    assert got["head"] == ("mos_tt_res_typ_27C_1.2V", str(len(samples)), "11", "5", "libs/made_up.lib")
    printed(got["goal"], GOAL, "goal")
    assert set(got["yield"]) == set(EDGES)
    for e in EDGES:
        y_pred, y_spice, *rest = got["yield"][e]
        d = me[e]
        # the answer's yield first, then ngspice's
        printed(y_pred, 100 * d["pred"]["yield"], f"{e} answer yield")
        printed(y_spice, 100 * d["spice"]["yield"], f"{e} ngspice yield")
        for k, (who, key) in enumerate((w, k_) for w in ("pred", "spice") for k_ in ("median", "p95", "worst")):
            printed(rest[k], d[who][key], f"{e} {who} max abs DNL {key}")
        printed(rest[6], d["lsb"][0], f"{e} LSB mean")
        printed(rest[7], d["lsb"][1], f"{e} LSB sigma")
        # each yield's 95 % interval, the answer's spread and worst sample
        lo_p, hi_p, n_p, lo_s, hi_s, n_s, mean, sigma, worst_k, worst_bin = got["interval"][e]
        for text, v, what in ((lo_p, 100 * d["pred"]["ci"][0], "answer interval low"),
                              (hi_p, 100 * d["pred"]["ci"][1], "answer interval high"),
                              (lo_s, 100 * d["spice"]["ci"][0], "ngspice interval low"),
                              (hi_s, 100 * d["spice"]["ci"][1], "ngspice interval high"),
                              (mean, d["pred"]["mean"], "answer max DNL mean"),
                              (sigma, d["pred"]["sigma"], "answer max DNL sigma")):
            printed(text, v, f"{e} {what}")
        assert (int(n_p), int(n_s)) == (d["pred"]["of"], d["spice"]["of"]) == (len(samples), len(samples))
        assert int(worst_k) == d["pred"]["worst_sample"], e
        assert worst_bin.count("-") == 1, worst_bin
        # every tap spacing's row
        for r in d["tap"]:
            row = got["taps"][(e, r["interval"])]
            for text, v, what in zip(row, (r["sd_s"], r["sd_p"], r["sd_p"] - r["sd_s"], r["tol"], r["worst_err"]),
                                     ("sigma ngspice", "sigma answer", "error", "tolerance", "worst sample")):
                printed(text, v, f"{e} {r['interval']} {what}")
        # the gap whose sigma the answer misses most, and the largest one-sample gap error
        w = max(d["gap"], key=lambda r: abs(r["sd_p"] - r["sd_s"]))
        name, sd_p, sd_s, rel, worst = got["gaps"][e]
        assert name == w["interval"], e
        printed(sd_p, w["sd_p"], f"{e} gap sigma answer")
        printed(sd_s, w["sd_s"], f"{e} gap sigma ngspice")
        printed(rel, 100 * (w["sd_p"] / w["sd_s"] - 1), f"{e} gap sigma error %")
        printed(worst, max(r["worst_err"] for r in d["gap"]), f"{e} largest gap error")
    assert len(got["taps"]) == 2 * (len(TAPS) - 1)
    # both edges together: the answer's then ngspice's, each with its interval
    y_p, lo_p, hi_p, n_p, y_s, lo_s, hi_s, n_s = got["both"]
    for text, v in ((y_p, 100 * me["both_pred"][0]), (lo_p, 100 * me["both_pred"][1][0]),
                    (hi_p, 100 * me["both_pred"][1][1]), (y_s, 100 * me["both_spice"][0]),
                    (lo_s, 100 * me["both_spice"][1][0]), (hi_s, 100 * me["both_spice"][1][1])):
        printed(text, v, "both edges")
    assert int(n_p) == int(n_s) == len(samples)
    # each gate: its verdict from the rows' count outside their tolerance, its worst row;
    # the sigma gate judged from spec.toml [mc] sigma_samples_min samples on, else said so
    need = load_spec()["mc"]["sigma_samples_min"]
    judged = {k: v for k, v in me["gates"].items() if len(samples) >= need or "sigma" not in k}
    assert set(got["gates"]) == set(judged)
    if len(samples) < need:
        assert got["not_judged"] == {"sigma": (str(len(samples)), str(need))}
    else:
        assert "not_judged" not in got
    for name, rows in judged.items():
        verdict, bad, of, item, v, r, err, tol = got["gates"][name]
        outside = [x for x in rows if not abs(x[1] - x[2]) <= x[3]]
        assert verdict == ("pass" if not outside else f"FAIL ({len(outside)} of {len(rows)})"), name
        worst = max(rows, key=lambda x: abs(x[1] - x[2]) / x[3])
        assert item == worst[0], name
        for text, val, what in ((v, worst[1], "value"), (r, worst[2], "ref"), (err, worst[1] - worst[2], "error"),
                                (tol, worst[3], "tolerance")):
            printed(text, val, f"{name} worst {what}")
    a, per, ng, lib = got["time"]
    printed(a, SECONDS["answers"], "answers s")
    printed(per, SECONDS["answer_per_sample"] * 1e3, "ms a sample")
    printed(ng, SECONDS["ngspice"], "ngspice s")
    printed(lib, SECONDS["library"], "library s")
    assert got["png"] == ["sigma_per_gap.png", "max_dnl_hist.png"]


def test_mc_md_read_back_whole(tmp_path):
    """Every figure of mc.md (the yields, answer's then ngspice's; the max
    |DNL| spread; the LSB; each gate's verdict and worst; each tap spacing's
    sigmas, error, tolerance and worst sample; the gap missed most; the time)
    against this file's arithmetic on twelve made-up samples whose two
    yields differ and of which one gap of one sample is outside the sample
    gate: that gate says FAIL (1 of N), the sigma gate pass."""
    samples = spread_samples()
    me = mine(samples)
    # the case is what it is meant to be: yields apart on both edges, one
    # item of the sample gate outside, none of the sigma gate
    for e in EDGES:
        assert me[e]["pred"]["yield"] != me[e]["spice"]["yield"], e
    arr = me["gates"]["Monte Carlo arrival and gap of every node of every sample"]
    assert [x[0] for x in arr if not abs(x[1] - x[2]) <= x[3]] == ["sample 4 (seed 1004) gap t2_3-t3 rise"]
    sig = me["gates"]["Monte Carlo sigma of every tap spacing"]
    assert all(abs(x[1] - x[2]) <= x[3] for x in sig)
    md, run = write(samples, tmp_path / "one")
    check_mc_md(md, samples)
    assert "- Monte Carlo arrival and gap of every node of every sample: FAIL (1 of " in md
    assert not run.gates["arrival"].ok and run.gates["sigma"].ok
    # without the late t3 every item passes, and mc.md says so
    clean = spread_samples(fail=False)
    md, run = write(clean, tmp_path / "none")
    check_mc_md(md, clean)
    assert md.count(": pass; worst ") == 2 and run.ok
    # two items outside: FAIL (2 of N)
    two = copy.deepcopy(samples)
    two[7]["fall"]["pred_ps"]["t3"] += 2.6
    md, _ = write(two, tmp_path / "two")
    check_mc_md(md, two)
    assert "- Monte Carlo arrival and gap of every node of every sample: FAIL (2 of " in md


def test_mc_md_yield_at_the_goal(tmp_path):
    """mc.md's yield columns from samples at exactly the goal and just each
    side of it: ngspice 2 of 4 (0.484375 and 0.25 counted, 0.5 and 0.515625 not),
    the answer 2 of 4 (two at 0.5 not counted): 50% and 50%, with every other
    figure of mc.md read back too."""
    samples = at_goal_samples()
    md, _ = write(samples, tmp_path / "goal")
    check_mc_md(md, samples)
    got = read_mc_md(md)
    for e in EDGES:
        assert got["yield"][e][:2] == ("50", "50"), e


def test_mc_md_yield_columns_are_the_answers_then_ngspices(tmp_path):
    """Samples whose answer meets the goal in 3 of 4 and ngspice in 1 of 4:
    mc.md's yield reads 75% in the answer's column and 25% in ngspice's."""
    spice, pred = (0.25, 0.515625, 0.515625, 0.515625), (0.25, 0.484375, 0.484375, 0.515625)
    samples = []
    for i, (xs, xp) in enumerate(zip(spice, pred)):
        samples.append(sample(i, {e: dnl_line(100.0 + 3.0 * k, xs) for k, e in enumerate(EDGES)},
                              {e: dnl_line(100.0 + 3.0 * k, xp) for k, e in enumerate(EDGES)}))
    md, _ = write(samples, tmp_path / "cols")
    check_mc_md(md, samples)
    got = read_mc_md(md)
    for e in EDGES:
        assert got["yield"][e][:2] == ("75", "25"), e
