"""`obrin size` (issue 29): the search on a made-up score (no ngspice): it
finds a known best sizing, keeps its budget, never moves to a sizing that
jams or fails the switching margin, and repeats itself; the sizing written as
a case and read back; the mismatch figures on made-up samples; every bound
of the command refused from both sides. Then the CI search: line4 at two
points, a small budget, its choice checked by ngspice."""
from __future__ import annotations

import json
from pathlib import Path

import numpy as np
import pandas as pd
import pytest

from obrin.geometry.case import load_case
from obrin.size import search as search_mod
from obrin.size.evaluate import PointScore, Score
from obrin.size.space import SizeError, Sizing, case_with, length_of, snap, start, width_grid

REPO = Path(__file__).resolve().parents[1]
LINE4 = REPO / "tests" / "cases" / "line4"
EDGES = ("rise", "fall")


def test_the_grid_and_its_snap():
    g = width_grid()
    assert g[0] == 0.5 and g[-1] == 2.0 and len(g) == 16 and np.allclose(np.diff(g), 0.1)
    assert snap(0.54, g) == 0.5 and snap(0.56, g) == 0.6 and snap(0.55, g) == 0.5 and snap(9.0, g) == 2.0


def test_neighbours_in_order_inside_the_grid():
    g = width_grid()
    z = Sizing((0.5, 0.7, 2.0, 0.6), 2, "sg13g2_buf_8")
    got = search_mod.neighbours(z, g)
    assert got[0].widths == (0.6, 0.7, 2.0, 0.6)            # position 1 wider; narrower is off the grid
    assert got[1].widths == (0.5, 0.8, 2.0, 0.6) and got[2].widths == (0.5, 0.6, 2.0, 0.6)
    assert (0.5, 0.7, 1.9, 0.6) in [n.widths for n in got] and all(w <= 2.0 for n in got for w in n.widths)
    # the whole ladder: wider is off the grid (2.0), narrower off too (0.5): no scale move
    assert len(got) == 6 and all((n.dummies, n.first_cell) == (2, "sg13g2_buf_8") for n in got)
    z = Sizing((0.7, 0.7, 0.7, 0.7), 0, "sg13g2_buf_2")
    ws = [n.widths for n in search_mod.neighbours(z, g)]
    assert ws[-2:] == [(0.8,) * 4, (0.6,) * 4]


# ------------------------------------------------- the search, made-up score

BEST = (0.9, 1.3, 0.7, 0.5)


def _made_up(points=("p1", "p2")):
    """evaluate() on a made-up score: worst max |DNL| 0.2 + 0.3 x the squared
    distance (in grid steps) from BEST, +0.3 without 2 dummies, +0.1 with a
    buf_2 first; a ladder whose mean width is past 1.5 um jams, and one past
    1.2 um fails the switching margin (its R lowered)."""
    calls = []

    def evaluate(sizings, workers=None, scale=1.0):
        out = []
        for z in sizings:
            calls.append((z, scale))
            d = sum(((a - b) / 0.1) ** 2 for a, b in zip(z.widths, BEST))
            v = 0.2 + 0.3 * d / 16 + (0.0 if z.dummies == 2 else 0.3) + (0.1 if z.first_cell == "sg13g2_buf_2" else 0)
            jam = np.mean(z.widths) * (1.0 / scale) > 1.5 if scale == 1.0 else np.mean(z.widths) > 1.2
            out.append(Score(z, [PointScore(p, jam="jams" if jam else None,
                                            max_abs_dnl={} if jam else {e: v - 0.01 * k for k, e in enumerate(EDGES)},
                                            worst_bin={e: "t1-t1_1" for e in EDGES}) for p in points]))
        return out
    return evaluate, calls


@pytest.fixture
def made_up(monkeypatch):
    ev, calls = _made_up()
    monkeypatch.setattr(search_mod, "evaluate", ev)
    return calls


def test_the_search_finds_the_best_and_keeps_its_budget(made_up):
    case = load_case(LINE4)
    s = search_mod.run_search(case, 2, 4000, log=lambda m: None)
    best = s.best(1)[0]
    assert best == Sizing(BEST, 2, "sg13g2_buf_8")
    assert s.tried[best].worst == pytest.approx(0.2, abs=1e-12)
    assert s.answers <= 4000 and s.answers == 2 * len(made_up)
    # the same search again: the same trials in the same order
    first = list(s.tried)
    made_up.clear()
    again = search_mod.run_search(case, 2, 4000, log=lambda m: None)
    assert list(again.tried) == first


@pytest.mark.parametrize("budget", (2, 17, 40, 101))
def test_the_budget_is_never_passed(made_up, budget):
    s = search_mod.run_search(load_case(LINE4), 2, budget, log=lambda m: None)
    assert s.answers <= budget and s.answers == 2 * len(made_up)


def test_a_sizing_past_the_margin_is_never_moved_to(monkeypatch):
    """BEST moved where the margin fails (mean width 1.25 um, R lowered by the
    margin jams it): the search stops short of it, and best() never offers it."""
    global BEST
    old = BEST
    try:
        BEST = (1.2, 1.4, 1.3, 1.1)
        ev, calls = _made_up()
        monkeypatch.setattr(search_mod, "evaluate", ev)
        s = search_mod.run_search(load_case(LINE4), 2, 20000, log=lambda m: None)
        for z in s.best(10):
            assert np.mean(z.widths) <= 1.2 + 1e-9 and s.margin_checked[z][0]
        assert any(not ok for ok, _ in s.margin_checked.values())
        assert all(np.mean(z.widths) <= 1.2 + 1e-9 for _, _, z, _ in s.path)
    finally:
        BEST = old


@pytest.mark.parametrize("order", (1, -1))
def test_best_is_the_least_worst_in_either_order(order):
    s = search_mod.Search()
    zs = [Sizing((w,) * 4, 2, "sg13g2_buf_8") for w in (0.6, 0.7, 0.8)][::order]
    for z, v in zip(zs, (0.41, 0.37, 0.52)[::order]):
        s.tried[z] = Score(z, [PointScore("p", max_abs_dnl={"rise": v, "fall": v - 0.1})])
        s.margin_checked[z] = (True, [])
    assert s.best(1) == [Sizing((0.7,) * 4, 2, "sg13g2_buf_8")]
    assert [z.widths[0] for z in s.best(3)] == [0.7, 0.6, 0.8]


# ----------------------------------------------------- the case it writes

def test_the_sizing_is_a_case_read_back(tmp_path):
    from obrin.size.report import write_case
    case = load_case(LINE4)
    z = Sizing((0.6, 1.1, 0.8, 0.5), 3, "sg13g2_buf_8")
    p = write_case(case, z, length_of(case), tmp_path / "case.toml")
    got = load_case(p)
    assert got.name == "line4_sized" and got.rppd_sizes == [(w, 0.5) for w in z.widths]
    assert (got.dummies, got.first_cell, got.stages, got.stage_cell) == (3, "sg13g2_buf_8", 4, "sg13g2_buf_2")
    assert got.rppd_l_um == case.rppd_l_um and got.corner == case.corner and got.wires == case.wires
    # equal widths are one number; the case's own stage cell first is no first_cell
    got = load_case(write_case(case, Sizing((0.7,) * 4, 0, "sg13g2_buf_2"), 0.5, tmp_path / "c2.toml"))
    assert got.rppd_w_um == 0.7 and got.first_cell == "sg13g2_buf_2" and got.dummies == 0
    c = case_with(case, z)
    assert (c.rppd_w_um, c.dummies, c.first_cell) == ((0.6, 1.1, 0.8, 0.5), 3, "sg13g2_buf_8")
    assert start(case) == Sizing((0.5,) * 4, 0, "sg13g2_buf_2")


def test_several_lengths_are_refused(tmp_path):
    text = (LINE4 / "case.toml").read_text().replace("rppd_l_um = 0.5", "rppd_l_um = [0.5, 1.0, 0.5, 0.5]")
    (tmp_path / "case.toml").write_text(text)
    with pytest.raises(SizeError, match="rppd_l_um holds 2 lengths .0.5, 1 um.: obrin size keeps one length"):
        length_of(load_case(tmp_path / "case.toml"))


def test_the_mismatch_figures_count_a_jam_as_a_miss():
    from obrin.mc.figures import wilson
    from obrin.size.run import mc_figures
    samples = [{"rise": 0.3, "fall": 0.2}, {"rise": 0.55, "fall": 0.1}, None, {"rise": 0.1, "fall": 0.49}]
    f = mc_figures(samples, 0.5)
    assert f["yield"] == 0.5 and f["of"] == 4 and f["jams"] == 1 and f["ci95"] == list(wilson(2, 4))
    assert f["p95_max_abs_dnl"] == pytest.approx(np.percentile([0.3, 0.55, 0.49], 95), abs=1e-12)


@pytest.mark.parametrize("argv, said", [
    (["--budget", "9"], "--budget 9: from 10 to 200000 answers"),
    (["--budget", "200001"], "--budget 200001: from 10 to 200000 answers"),
    (["--samples", "1"], "--samples 1: from 2"),
    (["--samples", "1001"], "--samples 1001: from 2 (a yield's interval needs them) to 1000"),
    (["--budget", "10", "--pairs", "all"], "--budget 10: fewer answers than the 135 points"),
])
def test_bounds_are_refused_before_anything_runs(obrin_cli, tmp_path, argv, said):
    rc, out, err = obrin_cli(["size", str(LINE4), *argv, "--run-dir", str(tmp_path / "size"),
                              "--lib-dir", str(tmp_path / "lib")])
    assert rc == 1 and said in err and "Traceback" not in err, err
    assert not (tmp_path / "size").exists() and not (tmp_path / "lib").exists()


def test_the_bounds_are_the_specs():
    from obrin.spec import load_spec
    s = load_spec()["size"]
    assert (s["budget_min"], s["budget_max"], s["samples_max"]) == (10, 200000, 1000)
    assert s["budget_min"] <= s["budget"] <= s["budget_max"] and 2 <= s["samples"] <= s["samples_max"]
    assert 0 < s["switch_margin"] < 1 and s["width_min_um"] == 0.5


# ------------------------------------------------- the CI search, ngspice

POINTS = ("mos_tt/1.2/27", "mos_ss/1.08/125")


@pytest.fixture(scope="module")
def size4(mc_lib, tmp_path_factory):
    from obrin.cli import main
    run = tmp_path_factory.mktemp("size4") / "size"
    argv = ["size", str(LINE4), *sum((["--point", p] for p in POINTS), []), "--budget", "160",
            "--samples", "10", "--run-dir", str(run), "--lib-dir", str(mc_lib)]
    return main(argv), run


def test_the_ci_search_is_checked_by_ngspice(size4):
    rc, run = size4
    doc = json.loads((run / "size.json").read_text())
    assert doc["check_ok"] is True and rc == 0, doc.get("check")
    assert all(doc["check"]["sweep"].values()) and all(doc["check"]["mc"].values())
    c, o = doc["chosen"], doc["original"]
    assert c["worst_max_abs_dnl_lsb"] < o["worst_max_abs_dnl_lsb"]
    assert doc["answers"] <= 160
    sized = load_case(run / "case.toml")
    assert sized.rppd_l_um == load_case(LINE4).rppd_l_um
    assert [w for w, _ in sized.rppd_sizes] == c["widths_um"] and sized.dummies == c["dummies"]


def test_the_choice_is_recomputed_from_search_csv(size4):
    """The finalists are the best margin-checked sizings of search.csv by
    worst max |DNL| (ties in the order tried); the chosen one the finalist
    of the highest least yield, the lower worst breaking a tie."""
    _, run = size4
    doc = json.loads((run / "size.json").read_text())
    t = pd.read_csv(run / "search.csv")
    ok = t[t["switch_margin_ok"].astype(str) == "True"].sort_values("worst_max_abs_dnl_lsb", kind="stable")
    key = lambda w, d, c: (w, int(d), c)
    want = [key(r.widths_um, r.dummies, r.first_cell) for r in ok.head(len(doc["finalists"])).itertuples()]
    got = [key("/".join(f"{w:g}" for w in f["widths_um"]), f["dummies"], f["first_cell"]) for f in doc["finalists"]]
    assert sorted(got) == sorted(want) and len(got) >= 1
    best = sorted(doc["finalists"], key=lambda f: (-f["least_yield"], f["worst_max_abs_dnl_lsb"]))[0]
    assert (best["widths_um"], best["dummies"], best["first_cell"]) == (
        doc["chosen"]["widths_um"], doc["chosen"]["dummies"], doc["chosen"]["first_cell"])


def test_size_md_reads_back(size4):
    _, run = size4
    doc = json.loads((run / "size.json").read_text())
    md = (run / "size.md").read_text()
    c = doc["chosen"]
    head = "**Met at every point**" if doc["met"] else "**Not met**"
    assert md.split("\n")[2].startswith(head)
    assert f"{c['worst_max_abs_dnl_lsb']:.3f} LSB" in md.split("\n")[2]
    assert f"at {c['worst_point']} ({c['worst_edge']}, bin {c['worst_bin']})" in md
    assert f"the case's own ladder {doc['original']['worst_max_abs_dnl_lsb']:.3f} LSB" in md
    assert "**Checked by ngspice: pass**" in md
    t = pd.read_csv(run / "tradeoff.csv")
    assert list(t["sizing"])[0] == "the case's own ladder" and list(t["sizing"])[-1] == "chosen"
    for r in t.itertuples():
        assert f"| {r.sizing} | {r.widths_um} | {r.dummies} | {r.first_cell} | " \
               f"{r.worst_max_abs_dnl_rise_lsb:.3f} / {r.worst_max_abs_dnl_fall_lsb:.3f} |" in md
