"""`obrin sweep`: the grid and its subsets, the points --check runs, bad
input named, and the CI sample on the 16-stage line (the spec's two
extremes and a point of each skewed corner) against ngspice, every file
read back and every figure recomputed from the arrivals by this file's own
arithmetic (not obrin.line.metrics)."""
import csv
import json
import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from conftest import SWEEP_SAMPLE
from obrin.cli import main
from obrin.runfolder import read_run
from obrin.sweep.grid import SweepInputError, SweepPoint, check_picks, extremes, grid, parse_point

REPO = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
SPEC = tomllib.loads((REPO / "spec.toml").read_text())     # read here, not through obrin.spec


# ---------------------------------------------------------------- the grid

def test_full_grid_is_spec_pairs_by_supplies_by_temperatures():
    pts = grid()
    pairs = [tuple(p) for p in SPEC["corners"]["pairs"]]
    assert len(pts) == len(pairs) * 3 * 3 == 45
    assert {(p.mos, p.res) for p in pts} == set(pairs)
    assert sorted({p.vdd for p in pts}) == [1.08, 1.2, 1.32] == sorted(SPEC["sweep"]["vdd"])
    assert sorted({p.temp_c for p in pts}) == [-40.0, 27.0, 125.0] == sorted(SPEC["sweep"]["temp_c"])
    assert len({p.name for p in pts}) == 45
    assert SPEC["goal"]["max_abs_dnl_lsb"] == 0.5


def test_every_pair_is_the_pairs_and_the_cross():
    """--pairs all: every MOS section with every RES section spec.toml lets a
    case name (15 pairs x 3 supplies x 3 temperatures), each MOS section's
    paired RES first; a paired point keeps its short name, a crossed one
    names its res; --point takes MOS/RES/VDD/TEMP."""
    pts = grid(pairs="all")
    allowed = [tuple(p) for p in SPEC["corners"]["pairs"] + SPEC["corners"]["cross"]]
    assert len(pts) == 135 and len({p.name for p in pts}) == 135
    assert {(p.mos, p.res) for p in pts} == set(allowed) and len(set(allowed)) == 15
    assert [p.res for p in pts if p.mos == "mos_ss" and p.vdd == 1.2 and p.temp_c == 27.0] == [
        "res_wcs", "res_typ", "res_bcs"]
    assert grid(pairs="spec") == grid()
    assert [p.name for p in grid("mos_ss", "1.08", "125", pairs="all")] == [
        "mos_ss_1.08V_125C", "mos_ss_res_typ_1.08V_125C", "mos_ss_res_bcs_1.08V_125C"]
    assert parse_point("mos_ss/res_bcs/1.08/125") == SweepPoint("mos_ss", "res_bcs", 1.08, 125.0)
    assert parse_point("mos_ss/res_wcs/1.08/125") == parse_point("mos_ss/1.08/125")


def test_subsets_pick_what_they_name():
    pts = grid("mos_sf,mos_fs", "1.08", "-40,125")
    assert [(p.mos, p.res, p.vdd, p.temp_c) for p in pts] == [
        ("mos_sf", "res_typ", 1.08, -40.0), ("mos_sf", "res_typ", 1.08, 125.0),
        ("mos_fs", "res_typ", 1.08, -40.0), ("mos_fs", "res_typ", 1.08, 125.0)]
    assert len(grid(vdd="1.2")) == 15 and len(grid(temp="27")) == 15 and len(grid(mos="mos_ss")) == 9
    assert parse_point("mos_ss/1.08/125") == SweepPoint("mos_ss", "res_wcs", 1.08, 125.0)


@pytest.mark.parametrize("call, words", [
    (lambda: grid(mos="mos_xx"), ["'mos_xx'", "mos_tt, mos_ss"]),
    (lambda: grid(vdd="1.2,abc"), ["--vdd", "'abc'"]),
    (lambda: grid(temp="27,27"), ["--temp", "twice"]),
    (lambda: parse_point("mos_sf/1.08"), ["MOS/VDD/TEMP", "MOS/RES/VDD/TEMP"]),
    (lambda: parse_point("mos_sf/res_xx/1.08/27"), ["'mos_sf' with 'res_xx'", "pairs or cross"]),
    (lambda: grid(pairs="some"), ["--pairs 'some'", "spec, all"]),
    (lambda: parse_point("mos_sf/1.08/hot"), ["'hot'"]),
    (lambda: check_picks(grid(), -1, 1), ["--check -1"]),
    # a case's own bounds, just past each end
    (lambda: parse_point("mos_tt/1.2/175.5"), ["temperature 175.5 C is outside -55..175 C"]),
    (lambda: parse_point("mos_tt/1.2/-55.5"), ["temperature -55.5 C is outside -55..175 C"]),
    (lambda: grid(vdd="1.2,1.66"), ["--vdd 1.2,1.66: supply 1.66 V is outside 0.8-1.65 V"]),
    (lambda: grid(vdd="0.79"), ["supply 0.79 V is outside 0.8-1.65 V"]),
    (lambda: grid(temp="176"), ["--temp 176: temperature 176 C"]),
])
def test_bad_sweep_input_is_named(call, words):
    with pytest.raises(SweepInputError) as e:
        call()
    for w in words:
        assert w in str(e.value)


def test_extremes_are_spec_values_and_always_checked():
    assert [(p.mos, p.res, p.vdd, p.temp_c) for p in extremes()] == [
        ("mos_ss", "res_wcs", 1.08, 125.0), ("mos_ff", "res_bcs", 1.32, -40.0),
        *[tuple(x) for x in SPEC["sweep"]["cross_extremes"]]]
    assert [tuple(x) for x in SPEC["sweep"]["cross_extremes"]] == [
        ("mos_ss", "res_bcs", 1.08, 125.0), ("mos_ss", "res_bcs", 1.32, -40.0),
        ("mos_ff", "res_wcs", 1.08, 125.0), ("mos_ff", "res_wcs", 1.32, -40.0)]
    # over every pair the crossed extremes are checked too
    every = grid(pairs="all")
    for n in (0, 2):
        picks = check_picks(every, n, seed=7)
        assert len(picks) == 6 + n and all(x in picks for x in extremes())
    pts = grid()
    for n in (0, 1, 3):
        picks = check_picks(pts, n, seed=7)
        assert len(picks) == 2 + n and all(x in picks for x in extremes()[:2])
    # the seeded picks go round the corners, skewed ones first: one of each
    five = [p for p in check_picks(pts, 5, seed=3) if p not in extremes()]
    assert sorted(p.mos for p in five) == sorted(SPEC["sweep"]["check_order"])
    for seed in range(5):
        two = [p for p in check_picks(pts, 2, seed) if p not in extremes()]
        assert {p.mos for p in two} == set(SPEC["sweep"]["check_order"][:2]) == {"mos_sf", "mos_fs"}
    # fixed seed, fixed choice; another seed, another choice (of 45 points)
    assert check_picks(pts, 4, 11) == check_picks(pts, 4, 11)
    assert any(check_picks(pts, 4, s) != check_picks(pts, 4, 11) for s in range(12, 20))
    # a subset without the extremes checks only its picks; more than there are: all
    sub = grid("mos_tt", "1.2")
    assert check_picks(sub, 1, 1)[0] in sub and len(check_picks(sub, 1, 1)) == 1
    assert check_picks(sub, 10, 1) == sub


@pytest.mark.parametrize("temp, extrap", [(-40.0, False), (125.0, False), (-40.01, True), (125.01, True),
                                          (27.0, False)])
def test_extrapolation_is_flagged_just_past_either_end(temp, extrap):
    assert SweepPoint("mos_tt", "res_typ", 1.2, temp).extrapolated is extrap


@pytest.mark.parametrize("argv, code, words", [
    (["sweep", "--point", "mos_sf/1.2/27", "--mos", "mos_tt"], 2, ["not with --mos"]),
    (["sweep", "--check", "-2"], 2, ["--check must be a count"]),
    (["sweep", "--mos", "mos_zz"], 1, ["'mos_zz' is not a cornerMOSlv section"]),
    (["sweep", str(CASES / "nokit"), "--point", "mos_tt/1.2/27"], 1, ["unknown process kit 'nokit'"]),
])
def test_sweep_command_refuses_bad_input_before_writing(argv, code, words, tmp_path, capsys):
    argv = argv + ["--run-dir", str(tmp_path / "sw"), "--lib-root", str(tmp_path / "libs")]
    if code == 2:
        with pytest.raises(SystemExit) as e:
            main(argv)
        assert e.value.code == 2
    else:
        assert main(argv) == 1
    err = capsys.readouterr().err
    for w in words:
        assert w in err
    assert not (tmp_path / "sw").exists() and not (tmp_path / "libs").exists()


# ---------------------------------------------------------------- the CI sample

def _read_csv(path):
    with open(path, newline="") as f:
        return list(csv.DictReader(f))


def _linearity(t):
    """LSB (end points), DNL, INL end-point and best-fit (least squares by
    the normal equations), in this file's own words."""
    t = np.asarray(t, float)
    n = t.size - 1
    lsb = (t[-1] - t[0]) / n
    dnl = (t[1:] - t[:-1]) / lsb - 1
    k = np.arange(t.size, dtype=float)
    a = np.array([[t.size, k.sum()], [k.sum(), (k * k).sum()]])
    icpt, slope = np.linalg.solve(a, np.array([t.sum(), (k * t).sum()]))
    return lsb, slope, dnl, (t - t[0]) / lsb - k, (t - icpt - slope * k) / slope


def test_ci_sample_passes_every_gate_against_ngspice(sweep16):
    names = [c.point.name for c in sweep16.checks]
    assert len(names) == 4 == len(SWEEP_SAMPLE)
    assert {c.point.mos for c in sweep16.checks} == {"mos_ss", "mos_ff", "mos_sf", "mos_fs"}
    bad = [(g.name, g.describe(g.worst())) for c in sweep16.checks for g in c.gates if not g.ok]
    assert not bad
    for c in sweep16.checks:
        assert {g.name.split(": ")[1] for g in c.gates} == {
            "node arrival", "gap", "dnl", "inl_endpoint", "inl_bestfit", "supply charge"}
        assert c.ok and c.jam_agrees is None


def test_sweep_json_figures_recomputed_from_the_arrivals(sweep16):
    """Every figure of sweep.json from arrivals.csv by this file's own arithmetic."""
    doc = json.loads((sweep16.run_dir / "sweep.json").read_text())
    goal = SPEC["goal"]["max_abs_dnl_lsb"]
    arr = {}
    for r in _read_csv(sweep16.run_dir / "arrivals.csv"):
        arr.setdefault((r["point"], r["source"], r["edge"]), []).append((r["node"], float(r["arrival_ps"])))
    nodes = sweep16.case.node_names
    assert len(doc["rows"]) == 2 * len(SWEEP_SAMPLE)
    for row in doc["rows"]:
        got = dict(arr[(row["point"], "obrin", row["edge"])])
        assert list(got) == nodes
        lsb, slope, dnl, inl_e, inl_b = _linearity([got[n] for n in nodes])
        k = int(np.argmax(np.abs(dnl)))
        assert row["lsb_ps"] == pytest.approx(lsb, abs=1e-5)
        assert row["lsb_bestfit_ps"] == pytest.approx(slope, abs=1e-5)
        assert row["max_abs_dnl_lsb"] == pytest.approx(np.abs(dnl).max(), abs=1e-5)
        assert row["worst_bin"] == f"{nodes[k]}-{nodes[k + 1]}"
        assert row["worst_dnl_lsb"] == pytest.approx(dnl[k], abs=1e-5)
        assert row["max_abs_inl_endpoint_lsb"] == pytest.approx(np.abs(inl_e).max(), abs=1e-5)
        assert row["max_abs_inl_bestfit_lsb"] == pytest.approx(np.abs(inl_b).max(), abs=1e-5)
        assert row["dnl_ok"] is bool(np.abs(dnl).max() < goal)
        assert row["status"] == "answered" and row["checked"] and row["check_ok"]
        p = parse_point(f"{row['mos']}/{row['vdd']}/{row['temp_c']}")
        assert row["point"] == p.name and row["res"] == p.res and row["extrapolated"] is False
        assert [row["mos"], row["res"]] in SPEC["corners"]["pairs"]
    # the same figures from the ngspice arrivals at the checked points: LSB
    # per edge within the line's limits (a swapped edge or a factor of 2 fails)
    for row in doc["rows"]:
        ref = dict(arr[(row["point"], "ngspice", row["edge"])])
        lsb, *_ = _linearity([ref[n] for n in nodes])
        assert abs(row["lsb_ps"] - lsb) <= max(SPEC["limits"]["node_rel"] * lsb, 0.1)
    ok = {}
    for row in doc["rows"]:
        ok[row["point"]] = ok.get(row["point"], True) and row["dnl_ok"]
    assert doc["verdict"] == {"points": 4, "points_dnl_ok": sum(ok.values()),
                              "all_dnl_ok": all(ok.values()), "jammed": [], "not_answered": {}}


def test_check_csv_recomputed_from_the_arrivals(sweep16):
    """check.csv's worst item of each gate, from arrivals.csv (OBRIN against
    ngspice) with the spec's limits read here."""
    lim = SPEC["limits"]
    nodes = sweep16.case.node_names
    arr = {}
    for r in _read_csv(sweep16.run_dir / "arrivals.csv"):
        arr.setdefault((r["point"], r["source"], r["edge"]), {})[r["node"]] = float(r["arrival_ps"])
    rows = _read_csv(sweep16.run_dir / "check.csv")
    # the VDD charge per point and edge, the answer's and ngspice's, from sweep.csv
    q = {(r["point"], r["edge"]): (float(r["supply_charge_fc"]), float(r["spice_supply_charge_fc"]))
         for r in _read_csv(sweep16.run_dir / "sweep.csv")}
    assert {r["point"] for r in rows} == {c.point.name for c in sweep16.checks}
    assert "supply charge" in {r["gate"] for r in rows}
    for r in rows:
        pt = r["point"]
        items = []
        for e in ("rise", "fall"):
            o, s = arr[(pt, "obrin", e)], arr[(pt, "ngspice", e)]
            if r["gate"] == "supply charge":
                qa, qs = q[(pt, e)]
                items += [(e, qa - qs, lim["supply_charge_rel"] * abs(qs))]
            elif r["gate"] == "node arrival":
                items += [(f"{n} {e}", o[n] - s[n], max(lim["node_rel"] * abs(s[n]), lim["node_abs_ps"]))
                          for n in nodes]
            elif r["gate"] == "gap":
                items += [(f"{a}-{b} {e}", (o[b] - o[a]) - (s[b] - s[a]),
                           max(lim["node_rel"] * abs(s[b] - s[a]), lim["node_abs_ps"]))
                          for a, b in zip(nodes, nodes[1:])]
            else:
                lo, ls = _linearity([o[n] for n in nodes]), _linearity([s[n] for n in nodes])
                j = {"dnl": 2, "inl_endpoint": 3, "inl_bestfit": 4}[r["gate"]]
                labels = [f"{a}-{b}" for a, b in zip(nodes, nodes[1:])] if j == 2 else nodes
                items += [(f"{lab} {e}", x - y, lim["dnl_inl_abs_lsb"])
                          for lab, x, y in zip(labels, lo[j], ls[j])]
        item, err, tol = max(items, key=lambda i: abs(i[1]) / i[2])
        assert r["worst"] == item
        assert float(r["error"]) == pytest.approx(err, abs=2e-5)
        assert float(r["tolerance"]) == pytest.approx(tol, abs=2e-5)
        assert (r["ok"] == "True") is all(abs(x[1]) <= x[2] for x in items)


def test_sweep_csv_is_sweep_json(sweep16):
    doc = json.loads((sweep16.run_dir / "sweep.json").read_text())
    rows = _read_csv(sweep16.run_dir / "sweep.csv")
    assert len(rows) == len(doc["rows"])
    for c, j in zip(rows, doc["rows"]):
        assert list(c) == list(j)
        for k, v in j.items():
            if isinstance(v, bool):
                assert c[k] == str(v), k
            elif isinstance(v, float):
                assert float(c[k]) == pytest.approx(v, rel=1e-5, abs=1e-6), k
            else:
                assert c[k] == ("" if v is None else str(v)), k


def test_sweep_folder_is_one_complete_run_with_its_plots(sweep16):
    import matplotlib.image as mpimg
    m = read_run(sweep16.run_dir)
    assert m["command"] == "obrin sweep" and m["case"] == "line16" and m["points"] == 4
    assert {"sweep.csv", "sweep.json", "sweep.md", "arrivals.csv", "check.csv", "dnl_heatmap.png",
            "worst_dnl.png", "check"} <= set(m["outputs"])
    for png in ("dnl_heatmap.png", "worst_dnl.png"):
        img = mpimg.imread(sweep16.run_dir / png)
        assert img.shape[0] > 200 and img.shape[1] > 400
    md = (sweep16.run_dir / "sweep.md").read_text()
    assert md.splitlines()[2].startswith("**Verdict: the user's goal (max |DNL| < 0.5 LSB")
    for c in sweep16.checks:
        assert f"| {c.point.name} | " in md


def test_libraries_are_built_once_and_reused(sweep16, sweep_lib_root, tmp_path):
    """A second sweep of two of the points builds nothing and answers the same, bit for bit."""
    from obrin.sweep.run import run_sweep
    pts = [parse_point(p) for p in SWEEP_SAMPLE[:2]]
    again = run_sweep(sweep16.case.path, pts, run_dir=tmp_path / "again", lib_root=sweep_lib_root)
    assert all(b == [] for b in again.built.values())
    assert all(sweep16.built[p] for p in sweep16.points)     # the first sweep built each
    first = {a.point: a.arrival for a in sweep16.answers}
    for a in again.answers:
        assert a.arrival == first[a.point]
    assert again.checks == [] and json.loads((tmp_path / "again" / "sweep.json").read_text())["check"] is None


@pytest.mark.unmet("answer_node_error_every_corner")
def test_answer_within_half_a_ps_at_every_checked_point(sweep16):
    """The answer's worst node error at each checked point of the CI sample,
    against spec.toml's answer_node_abs_ps (what obrin line holds at its
    corner); from arrivals.csv."""
    arr = {}
    for r in _read_csv(sweep16.run_dir / "arrivals.csv"):
        arr.setdefault((r["point"], r["source"], r["edge"], r["node"]), float(r["arrival_ps"]))
    worst = {}
    for (pt, src, e, n), t in arr.items():
        if src == "obrin" and (pt, "ngspice", e, n) in arr:
            worst[pt] = max(worst.get(pt, 0.0), abs(t - arr[(pt, "ngspice", e, n)]))
    assert set(worst) == {c.point.name for c in sweep16.checks}
    for c in sweep16.checks:
        assert worst[c.point.name] == pytest.approx(c.worst_node_ps, abs=1e-5)
    over = {p: round(w, 3) for p, w in worst.items() if w > SPEC["limits"]["answer_node_abs_ps"]}
    assert not over
