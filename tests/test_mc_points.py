"""`obrin mc` over the sweep's points (issue 44, items 2, 3 and 5).

Made-up samples through the code `obrin mc --point/--pairs` uses (no
ngspice): the per-point yield with one sample failing on one edge only, a
jammed sample counted as a miss, the interval at 0 and at n successes, the
worst point and the worst sample on unequal inputs in both orders, a
garbled or missing sample refused naming point and sample, the --check
picks recomputed from the answers; mc.md, points.csv and each point's CSV
read back against this file's own arithmetic.

Then the CI sample through the command: line4 at the case's corner and one
crossed extreme of spec.toml, 30 samples answered at each, 5 checked in
ngspice at each by the rule; the same draws at both points."""
from __future__ import annotations

import copy
import json
import re
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pandas as pd
import pytest

from obrin import ObrinError
from obrin.mc import point_figures as pf
from obrin.mc.figures import check_picks, wilson
from obrin.sweep.grid import SweepPoint

from test_survivors_mc import EDGES, GOAL, NODES, TAPS, dnl_line  # noqa: E402

REPO = Path(__file__).resolve().parents[1]
LINE4 = REPO / "tests" / "cases" / "line4"


def made_sample(index: int, x_rise: float, x_fall: float, checked: bool = False, jam: bool = False,
                spice_shift: float = 0.0) -> dict:
    """A sample whose answer's max |DNL| is x_rise and x_fall (dnl_line:
    exact binary fractions); ngspice's the same arrivals where checked, every
    node after the first spice_shift ps later (its first gap that much
    wider); a jam has no answer arrivals."""
    s = {"index": index, "seed": 500 + index, "checked": checked, "jam": "the line jams" if jam else None}
    for k, (e, x) in enumerate(zip(EDGES, (x_rise, x_fall))):
        line = dnl_line(100.0 + 3.0 * k, x)
        s[e] = {"pred_ps": None if jam else dict(line),
                "spice_ps": {n: v + (spice_shift if n != NODES[0] else 0.0) for n, v in line.items()}
                 if checked else None}
    if jam:
        s["jam_edges"] = ["rise"]
    if checked:
        s["spice_switched"] = True
    return s


# ------------------------------------------------------- one point's yield

def test_a_sample_failing_one_edge_only_fails_both_edges_together():
    """Four samples: 0 meets both edges, 1 misses the rise only, 2 the fall
    only, 3 both: rise 2 of 4, fall 2 of 4, both edges 1 of 4; each with its
    Wilson interval."""
    xs = [(0.25, 0.25), (0.75, 0.25), (0.25, 0.625), (0.75, 0.625)]
    samples = [made_sample(i, r, f) for i, (r, f) in enumerate(xs)]
    s = pf.point_summary(pf.sample_rows("p", samples, NODES, GOAL), samples)["pred"]
    assert s["rise"]["yield"] == 0.5 and s["fall"]["yield"] == 0.5 and s["both"]["yield"] == 0.25
    assert s["both"]["ci95"] == list(wilson(1, 4)) and s["rise"]["ci95"] == list(wilson(2, 4))
    assert s["rise"]["worst"] == 0.75 and s["rise"]["worst_sample"] == 1       # the first of two equal
    assert s["fall"]["worst"] == 0.625 and s["fall"]["worst_sample"] == 2
    assert s["rise"]["mean"] == pytest.approx(0.5, abs=1e-12)
    assert s["rise"]["sigma"] == pytest.approx(np.std([0.25, 0.75, 0.25, 0.75], ddof=1), abs=1e-12)


@pytest.mark.parametrize("n", (1, 6))
def test_the_interval_at_none_and_at_every_success(n):
    for x, want in ((0.25, n), (0.75, 0)):
        samples = [made_sample(i, x, x) for i in range(n)]
        s = pf.point_summary(pf.sample_rows("p", samples, NODES, GOAL), samples)["pred"]["both"]
        assert s["yield"] == want / n and s["ci95"] == list(wilson(want, n))
        assert (s["ci95"][0] == 0.0) == (want == 0) and (s["ci95"][1] == 1.0) == (want == n)


def test_a_jammed_sample_is_a_miss_in_every_yield_and_named():
    """A sample whose line does not switch counts against every yield of
    its point and is left out of the max |DNL| figures, never out of the
    count."""
    samples = [made_sample(0, 0.25, 0.25), made_sample(1, 0.25, 0.25, jam=True), made_sample(2, 0.375, 0.25)]
    s = pf.point_summary(pf.sample_rows("p", samples, NODES, GOAL), samples)
    assert s["jammed"] == [1]
    for e in (*EDGES, "both"):
        assert s["pred"][e]["yield"] == pytest.approx(2 / 3, abs=1e-12) and s["pred"][e]["of"] == 3
    assert s["pred"]["rise"]["mean"] == pytest.approx((0.25 + 0.375) / 2, abs=1e-12)
    everything_jams = [made_sample(i, 0.25, 0.25, jam=True) for i in range(3)]
    t = pf.point_summary(pf.sample_rows("q", everything_jams, NODES, GOAL), everything_jams)
    assert t["pred"]["both"]["yield"] == 0.0 and t["pred"]["rise"]["mean"] is None
    # a point whose every sample jams is worse than one at the same yield that switches
    assert pf.worst_first({"moves": pf.point_summary(pf.sample_rows(
        "moves", [made_sample(0, 0.75, 0.75)], NODES, GOAL), [made_sample(0, 0.75, 0.75)]),
        "jams": pf.point_summary(pf.sample_rows("jams", everything_jams[:1], NODES, GOAL),
                                 everything_jams[:1])})[0] == "jams"


# ------------------------------------------------ garbled or missing samples

def _garbled():
    base = [made_sample(0, 0.25, 0.25, checked=True), made_sample(1, 0.375, 0.25)]
    cases = []
    s = copy.deepcopy(base); del s[1]["rise"]["pred_ps"]["t2_1"]
    cases.append((s, "sample 1 (seed 501): rise pred_ps of t2_1 is None"))
    s = copy.deepcopy(base); s[1]["fall"]["pred_ps"]["t3"] = "12.5"
    cases.append((s, "sample 1 (seed 501): fall pred_ps of t3 is '12.5'"))
    s = copy.deepcopy(base); s[0]["rise"]["spice_ps"]["t1"] = float("nan")
    cases.append((s, "sample 0 (seed 500): rise spice_ps of t1 is nan"))
    s = copy.deepcopy(base); s[0]["fall"]["spice_ps"] = None
    cases.append((s, "sample 0 (seed 500): fall spice_ps is None"))
    s = copy.deepcopy(base); s[1]["jam"] = "jams"
    cases.append((s, "sample 1 (seed 501): a jam must carry the solver's verdict and no arrivals"))
    s = copy.deepcopy(base); s[1]["index"] = 0
    cases.append((s, "Monte Carlo sample 0 twice"))
    s = copy.deepcopy(base); del s[1]["index"]
    cases.append((s, "a Monte Carlo sample without an index"))
    cases.append(([], "no Monte Carlo samples"))
    return cases


@pytest.mark.parametrize("k", range(8))
def test_a_garbled_or_missing_sample_is_refused_naming_point_and_sample(k):
    samples, said = _garbled()[k]
    with pytest.raises(ObrinError) as e:
        pf.sample_rows("mos_ss_res_bcs_1.32V_-40C", samples, NODES, GOAL)
    assert str(e.value).startswith("point mos_ss_res_bcs_1.32V_-40C: ") and said in str(e.value), str(e.value)


def test_whole_samples_pass_the_same_check():
    pf.check_point_samples("p", [made_sample(0, 0.25, 0.25, checked=True), made_sample(1, 0.375, 0.25),
                                 made_sample(2, 0.25, 0.25, jam=True)], NODES)


# ------------------------------------------------------- worst point, sample

def _summaries(values: dict) -> dict:
    """{point: summary} of points whose samples have these (rise, fall) max |DNL|."""
    out = {}
    for name, xs in values.items():
        samples = [made_sample(i, r, f) for i, (r, f) in enumerate(xs)]
        out[name] = pf.point_summary(pf.sample_rows(name, samples, NODES, GOAL), samples)
    return out


@pytest.mark.parametrize("order", (1, -1))
def test_the_worst_point_is_the_least_yield_then_the_largest_mean(order):
    """Unequal points in either order: the lowest yield of both edges first;
    at an equal yield the larger mean max |DNL| of the worse edge first;
    the best last. Min for max (or the edges' mean swapped for the least
    of them) puts another point first."""
    values = {"a_good": [(0.25, 0.25), (0.25, 0.25)],          # yield 1
              "b_half": [(0.25, 0.25), (0.75, 0.25)],          # yield 0.5
              "c_none_mild": [(0.625, 0.25), (0.625, 0.25)],   # yield 0, worse edge mean 0.625
              "d_none_bad": [(0.25, 0.875), (0.25, 0.875)]}    # yield 0, worse edge mean 0.875 (fall)
    names = list(values)[::order]
    got = pf.worst_first(_summaries({n: values[n] for n in names}))
    assert got == ["d_none_bad", "c_none_mild", "b_half", "a_good"]


@pytest.mark.parametrize("order", (1, -1))
def test_the_worst_sample_over_the_grid(order):
    values = {"p1": [(0.25, 0.375), (0.5, 0.25)], "p2": [(0.25, 0.25), (0.25, 0.625)],
              "p3": [(0.125, 0.25), (0.375, 0.25)]}
    names = list(values)[::order]
    w = pf.worst_sample(_summaries({n: values[n] for n in names}))
    assert (w["point"], w["edge"], w["sample"], w["max_abs_dnl_lsb"]) == ("p2", "fall", 1, 0.625)
    assert w["bin"] == "t1-t1_1"


# ------------------------------------------------------------ --check picks

@pytest.mark.parametrize("order", (1, -1))
def test_the_picks_are_recomputed_from_the_answers_with_a_jam_added(order):
    """The samples that switch give the rule's picks (largest and smallest
    max |DNL| of either edge, then seeded); the first jammed sample is added,
    so ngspice must agree that it does not switch."""
    xs = [(0.25, 0.5), (0.875, 0.25), (0.125, 0.125), (0.375, 0.25), None, (0.5, 0.625), None][::order]
    answers = []
    for x in xs:
        if x is None:
            answers.append({"jam": "jams"})
        else:
            answers.append({"jam": None, "arrival": {e: {n: v * 1e-12 for n, v in dnl_line(100.0, xe).items()}
                                                     for e, xe in zip(EDGES, x)}})
    moving = [k for k, x in enumerate(xs) if x is not None]
    first_jam = min(k for k, x in enumerate(xs) if x is None)
    worst = [max(x) for x in xs if x is not None]
    for n in (2, 3, 5):
        got = pf.pick_samples("p", answers, NODES, n, 7)
        want = sorted([moving[k] for k in check_picks(worst, n, 7)] + [first_jam])
        assert got == want
        assert moving[int(np.argmax(worst))] in got and moving[int(np.argmin(worst))] in got
    # more checks than samples that switch: every one that switches, and the jam
    assert pf.pick_samples("p", answers, NODES, 9, 7) == sorted(moving + [first_jam])


# ------------------------------------------- the writer: files read back

def _run(tmp_path: Path):
    """A made-up McPointsRun of three points (the first jams in one sample,
    the third fails its check on one sample) through write_mc_points."""
    from obrin.files import matplotlib_config
    from obrin.mc.points import McPointsRun, PointMc
    from obrin.mc.points_report import write_mc_points
    matplotlib_config()
    case = SimpleNamespace(name="made_up", path=Path("cases/made_up/case.toml"), node_names=list(NODES),
                           taps=list(TAPS))
    pts = [SweepPoint("mos_tt", "res_typ", 1.2, 27.0), SweepPoint("mos_ss", "res_bcs", 1.08, 125.0),
           SweepPoint("mos_ff", "res_wcs", 1.32, -40.0)]
    xs = {0: [(0.25, 0.25), (0.375, 0.25), (0.25, 0.125), (0.125, 0.25)],
          1: [(0.75, 0.25), None, (0.625, 0.25), (0.25, 0.25)],
          2: [(0.25, 0.25), (0.25, 0.25), (0.25, 0.375), (0.25, 0.25)]}
    run = McPointsRun(case, tmp_path, pts, samples=4, seed=9, check=2, command="obrin mc made_up --pairs all",
                      seconds={"libraries": 3.0, "answers": 1.25, "answer_per_sample": 0.125, "ngspice": 8.0,
                               "ngspice_runs": 6, "tstep_ps": 5.0, "ngspice_per_sample": 4 / 3})
    for k, p in enumerate(pts):
        r = PointMc(p, {"cells": f"lib/{p.name}_cells", "rppd": f"lib/{p.name}_rppd"})
        for i, x in enumerate(xs[k]):
            checked = i in (0, 1)
            r.samples.append(made_sample(i, 0.25, 0.25, checked=checked, jam=True) if x is None
                             else made_sample(i, *x, checked=checked,
                                              spice_shift=2.5 if (k == 2 and i == 1) else 0.0))
            if x is None:
                r.samples[-1]["spice_switched"] = False
                r.samples[-1]["spice_unsettled"] = {"rise": ["t3"]}
                for e in EDGES:
                    r.samples[-1][e]["spice_ps"] = None
        run.results.append(r)
    files = write_mc_points(run, tmp_path)
    return run, files


def test_the_files_read_back(tmp_path):
    run, files = _run(tmp_path)
    doc = json.loads(Path(files["json"]).read_text())
    assert [p["point"] for p in doc["points"]] == [r.point.name for r in run.results]
    # the worst first: mos_ss (a jam and two misses: yield 1/4) before mos_tt
    # (yield 1) and mos_ff (yield 1, a larger mean), the ties ordered by mean
    assert doc["worst_first"] == ["mos_ss_res_bcs_1.08V_125C", "mos_ff_res_wcs_1.32V_-40C", "mos_tt_1.2V_27C"]
    assert doc["worst_sample"]["point"] == "mos_ss_res_bcs_1.08V_125C" and doc["worst_sample"]["sample"] == 0
    assert doc["sample_seeds"] == [500, 501, 502, 503]
    by = {p["point"]: p for p in doc["points"]}
    # the check: at ngspice mos_ff's sample 1 has every node after the first
    # 2.5 ps later, its first gap past node_abs_ps (2 ps): that point alone fails
    assert [p["point"] for p in doc["points"] if not p["ok"]] == ["mos_ff_res_wcs_1.32V_-40C"]
    assert by["mos_ss_res_bcs_1.08V_125C"]["ok"] and by["mos_ss_res_bcs_1.08V_125C"]["disagree"] == []
    assert by["mos_ss_res_bcs_1.08V_125C"]["jams"] == {"1": "the line jams"}
    # points.csv against this file's arithmetic
    t = pd.read_csv(files["points"])
    assert len(t) == 3 * 2 * 3
    for name, xs, jam in (("mos_ss_res_bcs_1.08V_125C", [(0.75, 0.25), (0.625, 0.25), (0.25, 0.25)], 1),
                          ("mos_tt_1.2V_27C", [(0.25, 0.25), (0.375, 0.25), (0.25, 0.125), (0.125, 0.25)], 0)):
        n = len(xs) + jam
        row = lambda e: t[(t["point"] == name) & (t["who"] == "pred") & (t["edge"] == e)].iloc[0]
        for j, e in enumerate(EDGES):
            v = [x[j] for x in xs]
            k = sum(x < GOAL for x in v)
            assert row(e)["yield"] == pytest.approx(k / n, abs=1e-6)
            assert row(e)["ci95_low"] == pytest.approx(wilson(k, n)[0], abs=1e-6)
            assert row(e)["ci95_high"] == pytest.approx(wilson(k, n)[1], abs=1e-6)
            assert row(e)["mean_max_abs_dnl_lsb"] == pytest.approx(np.mean(v), abs=1e-6)
            assert row(e)["worst_max_abs_dnl_lsb"] == pytest.approx(max(v), abs=1e-6)
            assert row(e)["jammed"] == jam
        k = sum(all(x < GOAL for x in s) for s in xs)
        assert row("both")["yield"] == pytest.approx(k / n, abs=1e-6)
    assert list(t[t["rank"] == 1]["point"].unique()) == ["mos_ss_res_bcs_1.08V_125C"]
    # each point's CSV: a row per sample and edge of the answer, the checked
    # ones at ngspice too (a jam's ngspice run switched nothing: none)
    ss = pd.read_csv(Path(files["samples"]) / "mos_ss_res_bcs_1.08V_125C.csv")
    assert len(ss[ss["who"] == "pred"]) == 8 and len(ss[ss["who"] == "spice"]) == 2
    assert list(ss[(ss["who"] == "pred") & (ss["jam"])]["sample"].unique()) == [1]
    # the heat map's data
    from obrin.mc.points_report import heatmap_data
    pairs, cols, y, m = heatmap_data(t)
    assert pairs == [("mos_tt", "res_typ"), ("mos_ss", "res_bcs"), ("mos_ff", "res_wcs")]
    assert cols == [(1.08, 125.0), (1.2, 27.0), (1.32, -40.0)]
    assert y[1, 0] == pytest.approx(0.25, abs=1e-6) and y[0, 1] == 1.0 and np.isnan(y[0, 0])
    assert m[2, 2] == pytest.approx(0.28125, abs=1e-6)    # the fall's mean (0.25 x 3 + 0.375) / 4
    assert Path(files["heatmap"]).stat().st_size > 0
    check_md(Path(files["md"]).read_text(), doc, t)


def check_md(md: str, doc: dict, t: pd.DataFrame) -> None:
    """mc.md against mc.json and points.csv: the verdict's count, the worst
    point, its yield and interval, the worst sample, the table's rows in the
    worst-first order with their yields, and the failed point named."""
    met = sum(1 for p in doc["points"] if p["summary"]["pred"]["both"]["yield"] == 1.0)
    assert f"holds in every sample at {met} of {len(doc['points'])} points" in md
    w = doc["worst_first"][0]
    both = next(p for p in doc["points"] if p["point"] == w)["summary"]["pred"]["both"]
    assert (f"Worst point: {w}, yield of both edges {100 * both['yield']:.0f} % "
            f"[{100 * both['ci95'][0]:.1f}, {100 * both['ci95'][1]:.1f}]") in md
    ws = doc["worst_sample"]
    assert f"Worst sample: {ws['sample']} at {ws['point']} ({ws['edge']}, bin {ws['bin']}), " \
           f"{ws['max_abs_dnl_lsb']:.3f} LSB." in md
    rows = [l for l in md.splitlines() if re.match(r"\| mos_", l)]
    assert [r.split("|")[1].strip() for r in rows] == doc["worst_first"]
    for r in rows:
        name = r.split("|")[1].strip()
        y = t[(t["point"] == name) & (t["who"] == "pred") & (t["edge"] == "both")].iloc[0]
        assert r.split("|")[2].strip() == f"{100 * y['yield']:.0f} % [{100 * y['ci95_low']:.1f}, " \
                                          f"{100 * y['ci95_high']:.1f}]"
        ok = next(p for p in doc["points"] if p["point"] == name)["ok"]
        assert r.rstrip(" |").endswith("pass" if ok else "FAIL")
    bad = [p["point"] for p in doc["points"] if not p["ok"]]
    if bad:
        assert f"FAILED at {len(bad)} of {len(doc['points'])} points: {', '.join(bad)}." in md
    else:
        assert "Every checked sample at every point within its gate" in md


def test_a_point_failing_its_check_fails_the_run_and_only_that_point(tmp_path):
    run, _ = _run(tmp_path)
    assert not run.ok
    assert [r.point.name for r in run.results if not r.ok] == ["mos_ff_res_wcs_1.32V_-40C"]
    g = run.results[2].gates["arrival"]
    assert {x.item.split()[1] for x in g.failures} == {"1"}          # sample 1 alone


def test_a_jam_on_one_side_only_is_a_disagreement(tmp_path):
    from obrin.mc.point_gates import judge_point
    from obrin.mc.points import PointMc
    r = PointMc(SweepPoint("mos_ss", "res_bcs", 1.08, 125.0))
    a = made_sample(0, 0.25, 0.25, checked=True, jam=True)       # the answer jams, ngspice switches
    a["rise"]["spice_ps"] = dict(dnl_line(100.0, 0.25))
    a["fall"]["spice_ps"] = dict(dnl_line(103.0, 0.25))
    b = made_sample(1, 0.25, 0.25, checked=True)                  # ngspice jams, the answer switches
    b["spice_switched"], b["spice_unsettled"] = False, {"fall": ["t2", "t3"]}
    r.samples = [a, b, made_sample(2, 0.25, 0.25, checked=True)]
    judge_point(r, NODES, TAPS, 100, 10)
    assert not r.ok and len(r.disagree) == 2
    assert r.disagree[0].startswith("sample 0: the answer does not switch (rise)")
    assert r.disagree[1] == ("sample 1: ngspice leaves nodes unsettled (fall: t2, t3), the answer switches them")
    assert r.gates["arrival"].ok                                  # sample 2 judged alone


# ------------------------------------------------- the command, with ngspice

# the case's corner and a crossed extreme of spec.toml [sweep] cross_extremes
CROSSED = "mos_ss/res_bcs/1.32/-40"


def test_the_crossed_point_is_the_specs():
    from obrin.spec import load_spec
    assert ["mos_ss", "res_bcs", 1.32, -40.0] in load_spec()["sweep"]["cross_extremes"]


@pytest.fixture(scope="module")
def mc4_points(corner_lib, tmp_path_factory):
    """`obrin mc line4 --point mos_ss/res_bcs/1.32/-40 --samples 30 --check 5`
    (the CI sample): (exit code, stderr, folder)."""
    import contextlib
    import io
    from obrin.cli import main
    import shutil
    run = tmp_path_factory.mktemp("mc4_points") / "mc"
    # a copy of the session library of its own: what the plan says it builds
    # does not depend on what other Monte Carlo tests built before it
    lib = shutil.copytree(corner_lib.path, run.parent / "lib", ignore=shutil.ignore_patterns(".lock"))
    err = io.StringIO()
    with contextlib.redirect_stderr(err), pytest.MonkeyPatch.context() as mp:
        mp.setenv("OBRIN_SPICE_LOG", str(run.parent / "spice_runs.log"))
        rc = main(["mc", str(LINE4), "--point", CROSSED, "--samples", "30", "--seed", "4", "--check", "5",
                   "--run-dir", str(run), "--lib-dir", str(lib)])
    return rc, err.getvalue(), run


def test_the_plan_counts_the_runs_the_build_takes(mc4_points):
    """The plan said before building counts the ngspice runs of every entry
    it builds, the mismatch entries' too (a deck per transistor of a cell,
    one nominal and two per kit draw of an rppd): the run log's library
    runs (all but the checked samples', named mc<k>) are that count."""
    from obrin.spice.run import read_run_log
    _, err, run = mc4_points
    m = re.search(r"library parts to build: (\d+) of 4(?: \(.*?\), (\d+) ngspice runs)?", err)
    assert m, err
    planned = int(m.group(2) or 0)
    runs = read_run_log(run.parent / "spice_runs.log")
    checks = [r for r in runs if re.fullmatch(r"mc\d+", r.name)]
    assert len(checks) >= 10
    assert planned == len(runs) - len(checks) and int(m.group(1)) >= 2, (planned, len(runs))


def test_a_mismatch_entrys_runs_are_counted_from_the_kit():
    """mm/<cell>: one deck per transistor of the kit's netlist of the cell
    (counted here from the netlist's device lines); rppd_mm: the nominal run
    and two per kit draw of the rppd (nsmm_rsh, nsmm_w, nsmm_l)."""
    from obrin.kit.corner import Corner
    from obrin.kit.pdk import load_kit
    from obrin.library.needs import planned_runs
    from obrin.spice.deck import kit_subckt
    kit = load_kit()
    mos = lambda c: sum(1 for l in kit_subckt(kit, c).splitlines()[1:]
                        if l.split() and l.split()[0][0] in "XM" and "sg13_lv_" in l)
    assert (mos("sg13g2_buf_2"), mos("sg13g2_inv_1")) == (4, 2)
    assert planned_runs(kit, ["mm/sg13g2_buf_2"], Corner()) == 4
    assert planned_runs(kit, ["mm/sg13g2_inv_1", "mm/sg13g2_buf_2"], Corner()) == 6
    assert planned_runs(kit, ["rppd_mm/w0.5_l0.5"], Corner()) == 7


def test_the_ci_sample_runs_and_every_check_passes(mc4_points):
    rc, err, run = mc4_points
    assert rc == 0, err
    doc = json.loads((run / "mc.json").read_text())
    assert [p["point"] for p in doc["points"]] == ["mos_tt_1.2V_27C", "mos_ss_res_bcs_1.32V_-40C"]
    for p in doc["points"]:
        assert p["ok"] and p["gates"]["arrival"]["ok"] and p["gates"]["arrival"]["rows"] > 0, p["point"]
        assert len(p["summary"]["checked"]) == 5 and p["summary"]["samples"] == 30
        assert "sigma" in p["not_judged"]
    # the plan was said before any build, naming both points
    assert "2 points (mos_tt_1.2V_27C, mos_ss_res_bcs_1.32V_-40C); library parts to build" in err


def test_every_point_answers_the_same_draws(mc4_points):
    """Common random numbers: each sample's seed is the same at both points,
    and the draws made from the crossed point's own line equal those made
    from the case's (the kit's mismatch does not depend on its corner)."""
    from obrin.geometry.case import load_case
    from obrin.kit.layers import read_tech_lef
    from obrin.kit.pdk import load_kit
    from obrin.library import library_for, mc_needs
    from obrin.mc.draws import draw_sample, sample_seeds
    from obrin.sweep.answer import line_at
    from obrin.sweep.grid import parse_point
    _, _, run = mc4_points
    mc_lib = run.parent / "lib"          # the run's own library
    doc = json.loads((run / "mc.json").read_text())
    assert doc["sample_seeds"] == sample_seeds(4, 30)
    for name in ("mos_tt_1.2V_27C", "mos_ss_res_bcs_1.32V_-40C"):
        got = pd.read_csv(run / "samples" / f"{name}.csv")
        assert sorted(got["seed"].unique()) == sorted(sample_seeds(4, 30)), name
    case, kit = load_case(LINE4), load_kit()
    layers = read_tech_lef(kit.tech_lef)
    p = parse_point(CROSSED)
    lib = library_for(kit, p.corner, mc_needs(case), mc_lib)
    assert lib.built == []
    d_case = draw_sample(kit, line_at(case, SweepPoint("mos_tt", "res_typ", 1.2, 27.0),
                                      library_for(kit, case.corner, mc_needs(case), mc_lib), layers), 3, 77)
    d_point = draw_sample(kit, line_at(case, p, lib, layers), 3, 77)
    assert d_case.cells == d_point.cells and d_case.rppd == d_point.rppd


def test_the_checked_samples_are_the_rules_from_the_csv(mc4_points):
    """The 5 checked at each point recomputed from that point's CSV: the
    largest and smallest max |DNL| of either edge, then the seeded picks."""
    _, _, run = mc4_points
    doc = json.loads((run / "mc.json").read_text())
    for p in doc["points"]:
        t = pd.read_csv(run / "samples" / f"{p['point']}.csv")
        pred = t[t["who"] == "pred"]
        worst = pred.groupby("sample")["max_abs_dnl_lsb"].max().sort_index().to_numpy()
        assert p["summary"]["checked"] == check_picks(list(worst), 5, 4), p["point"]
        spice = t[t["who"] == "spice"]
        assert sorted(spice["sample"].unique()) == p["summary"]["checked"]


def test_the_ci_samples_files_read_back(mc4_points):
    _, _, run = mc4_points
    doc = json.loads((run / "mc.json").read_text())
    t = pd.read_csv(run / "points.csv")
    check_md((run / "mc.md").read_text(), doc, t)
    for p in doc["points"]:
        s = pd.read_csv(run / "samples" / f"{p['point']}.csv")
        pred = s[s["who"] == "pred"]
        for e in EDGES:
            x = pred[pred["edge"] == e]
            k = int((x["max_abs_dnl_lsb"] < GOAL).sum())
            row = t[(t["point"] == p["point"]) & (t["who"] == "pred") & (t["edge"] == e)].iloc[0]
            assert row["yield"] == pytest.approx(k / 30, abs=1e-6)
            assert row["mean_max_abs_dnl_lsb"] == pytest.approx(x["max_abs_dnl_lsb"].mean(), rel=1e-5, abs=1e-6)
    assert (run / "yield_heatmap.png").stat().st_size > 0


def test_point_options_with_point_are_refused(obrin_cli, tmp_path):
    rc, out, err = obrin_cli(["mc", str(LINE4), "--point", CROSSED, "--pairs", "all",
                              "--run-dir", str(tmp_path / "mc")])
    assert rc == 2 and "--point names points one by one" in err
    assert not (tmp_path / "mc").exists()


@pytest.mark.parametrize("argv, said", [
    (["--point", "mos_xx/1.2/27"], "'mos_xx' is not a cornerMOSlv section"),
    (["--point", "mos_tt/1,2/27"], "a decimal comma"),
    (["--point", "mos_ss/res_bcs/1.32/-40", "--point", "mos_ss/res_bcs/1.32/-40"], "a point twice"),
    (["--vdd", "1.2", "--check", "1"], "--check 1: between 2"),
])
def test_bad_points_are_refused_before_anything_runs(obrin_cli, tmp_path, argv, said):
    rc, out, err = obrin_cli(["mc", str(LINE4), *argv, "--samples", "4", "--run-dir", str(tmp_path / "mc"),
                              "--lib-dir", str(tmp_path / "lib")])
    assert rc == 1 and said in err and "Traceback" not in err, err
    assert not (tmp_path / "mc").exists() and not (tmp_path / "lib").exists()


def test_the_default_check_a_point_is_the_specs(monkeypatch):
    """Without --check a run over points checks spec.toml [mc] points_check
    samples a point."""
    from obrin.mc import points
    from obrin.spec import load_spec
    seen = {}

    def stop(samples, seed, check, tstep):
        seen["check"] = check
        raise ObrinError("stopped here")
    monkeypatch.setattr(points, "check_counts", stop)
    with pytest.raises(ObrinError, match="stopped here"):
        points.run_mc_points(LINE4, [SweepPoint("mos_ss", "res_bcs", 1.32, -40.0)])
    assert seen["check"] == load_spec()["mc"]["points_check"] == 5


def test_a_point_whose_library_leaves_a_line_cell_out_is_named_not_answered(tmp_path):
    """A point whose corner library leaves one of the line's cells out of its
    Liberty (a judge's verdict) is not answered: mc.md names it and why,
    points.csv marks it withheld, mc.json lists it, the heat map leaves it
    grey, and the other points' figures and order are as without it."""
    from obrin.mc.points import PointMc
    from obrin.mc.points_report import heatmap_data, write_mc_points
    run, files = _run(tmp_path / "a")
    why = "library L at mos_ss leaves out sg13g2_inv_1 (past its class bound): a model that misses is not used"
    p = SweepPoint("mos_ss", "res_wcs", 1.08, 125.0)
    run.results.insert(1, PointMc(p, {}, withheld=why))
    out = tmp_path / "b"
    out.mkdir()
    files = write_mc_points(run, out)
    doc = json.loads(Path(files["json"]).read_text())
    assert doc["not_answered"] == {p.name: why}
    assert doc["worst_first"] == ["mos_ss_res_bcs_1.08V_125C", "mos_ff_res_wcs_1.32V_-40C", "mos_tt_1.2V_27C"]
    md = Path(files["md"]).read_text()
    assert f"- {p.name}: {why}" in md and "of 3 points answered; 1 not answered" in md
    t = pd.read_csv(files["points"])
    assert set(t[t["point"] == p.name]["status"]) == {"withheld"}
    pairs, cols, y, _ = heatmap_data(t)
    assert np.isnan(y[pairs.index(("mos_ss", "res_wcs")), cols.index((1.08, 125.0))])
    assert not (out / "samples" / f"{p.name}.csv").exists()


def test_the_sweep_refuses_a_point_whose_library_leaves_a_line_cell_out():
    """obrin sweep answers a point from its library's models: one the library
    leaves out (a judge's verdict) is refused, naming the point, the cell and
    why, before any line is built."""
    from obrin.geometry.case import load_case
    from obrin.library.store import CornerLibrary, LibraryError
    from obrin.kit.corner import Corner
    from obrin.sweep.answer import line_at
    case = load_case(LINE4)
    lib = CornerLibrary(Path("lib"), Corner("mos_ss", "res_wcs", 125.0, 1.08), None)
    lib.withheld = {"sg13g2_inv_1": "past its class bound in the independent check", "sg13g2_nor2_1": "x"}
    p = SweepPoint("mos_ss", "res_wcs", 1.08, 125.0)
    with pytest.raises(LibraryError) as e:
        line_at(case, p, lib, None)
    msg = str(e.value)
    assert msg.startswith(f"point {p.name}: library lib at mos_ss_res_wcs_125C_1.08V leaves out sg13g2_inv_1 "
                          f"(past its class bound in the independent check)") and "nor2_1" not in msg
    lib.withheld = {"sg13g2_nor2_1": "x"}                  # not one of the line's cells
    assert lib.left_out(case.line_cells) is None


def test_the_sweep_names_a_withheld_point_and_answers_the_rest(tmp_path, monkeypatch):
    """obrin sweep over two points, one whose library leaves the tap buffer
    out: that point is a row marked withheld (not met), named with why in
    sweep.md and sweep.json, left out of the check, the other answered."""
    from obrin.sweep import run as sweep_run
    from obrin.sweep.answer import PointAnswer
    from obrin.sweep.tables import point_rows
    pts = [SweepPoint("mos_tt", "res_typ", 1.2, 27.0), SweepPoint("mos_ss", "res_wcs", 1.08, 125.0)]
    case = load_case_line4()
    arr = {e: {n: (100.0 + 10.0 * k) * 1e-12 for k, n in enumerate(case.node_names)} for e in ("rise", "fall")}
    run = sweep_run.SweepRun(case, tmp_path, pts, checks=[], check_n=None)
    run.answers = [PointAnswer(pts[0], "lib", arrival=arr, slew=arr),
                   PointAnswer(pts[1], "lib", withheld="library lib leaves out sg13g2_inv_1 (why)")]
    run.libraries = {p: {} for p in pts}
    run.built = {p: [] for p in pts}
    from obrin.files import matplotlib_config
    from obrin.sweep.tables import write_sweep
    matplotlib_config()
    rows = point_rows(run)
    held = rows[rows["point"] == pts[1].name]
    assert list(held["status"]) == ["withheld", "withheld"] and not held["dnl_ok"].any()
    assert list(rows[rows["point"] == pts[0].name]["status"]) == ["answered", "answered"]
    files = write_sweep(run)
    md = Path(files["md"]).read_text()
    doc = json.loads(Path(files["json"]).read_text())
    assert doc["verdict"]["not_answered"] == {pts[1].name: "library lib leaves out sg13g2_inv_1 (why)"}
    assert doc["verdict"]["points_dnl_ok"] == 1 and doc["verdict"]["points"] == 2   # the answered one meets it
    csv_rows = pd.read_csv(files["csv"])
    assert list(csv_rows[csv_rows["point"] == pts[1].name]["status"]) == ["withheld", "withheld"]
    assert "Not answered at 1 points (rows marked withheld, counted as not met): mos_ss_1.08V_125C: " \
           "library lib leaves out sg13g2_inv_1 (why)." in md
    assert f"| {pts[1].name} (withheld) |" in md and "| n/a |" in md


def load_case_line4():
    from obrin.geometry.case import load_case
    return load_case(LINE4)


@pytest.mark.unmet("mc_near_a_jam")
def test_near_a_jam_every_checked_sample_agrees(mc_lib, tmp_path, obrin_cli):
    """line4 at mos_ss / res_bcs, 1.08 V, 27 C, where the first tap barely
    switches and some samples do not: every sample checked in ngspice passes
    its gate (a sample whose answer is still moving after its retries counts
    as not switching, and the run goes on: it used to break the pool)."""
    run = tmp_path / "mc"
    rc, out, err = obrin_cli(["mc", LINE4, "--point", "mos_ss/res_bcs/1.08/27", "--samples", "30",
                              "--check", "5", "--run-dir", run, "--lib-dir", mc_lib])
    assert rc in (0, 1), err[-600:]
    doc = json.loads((run / "mc.json").read_text())
    assert [p["point"] for p in doc["points"]] == ["mos_tt_1.2V_27C", "mos_ss_res_bcs_1.08V_27C"]
    bad = {p["point"]: p["gates"]["arrival"].get("worst") for p in doc["points"] if not p["ok"]}
    assert bad == {}, bad
