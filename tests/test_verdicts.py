"""What the sweep and the line's verdict write, read back and held against
this file's own arithmetic, on made-up arrivals where every verdict turns on
one value (no ngspice, no solver): the sweep's verdict, rows, arrivals.csv,
sweep.md, its heat map; --check's choice and window; the line's design
verdict and its terminal lines. The planted faults of tests/faults/ that
touch these are caught here (tests/test_planted_code.py)."""
import json
import math
import re

import numpy as np
import pandas as pd
import pytest

from obrin.checks.gates import Gate, GateRow
from obrin.geometry.case import builtin_case, load_case
from obrin.spec import goal_lsb
from obrin.sweep.answer import PointAnswer
from obrin.sweep.check import PointCheck, window_for
from obrin.sweep.grid import check_picks, grid, parse_point
from obrin.sweep.run import SweepRun

EDGES = ("rise", "fall")
PS = 1e-12


def arrivals(nodes: list, gaps: dict, lsb_ps: float = 30.0, t0_ps: float = 100.0) -> dict:
    """node -> arrival (s): every gap one LSB but those named {bin index: gap
    in LSB}. The LSB and the start are powers of two near lsb_ps and t0_ps,
    so gaps of 1.5 and 0.5 LSB are exact and a DNL of 0.5 is 0.5, not a hair
    either side of it."""
    g = [gaps.get(k, 1.0) for k in range(len(nodes) - 1)]
    lsb, t0 = 2.0 ** round(np.log2(lsb_ps * PS)), 2.0 ** round(np.log2(t0_ps * PS))
    t = t0 + lsb * np.concatenate([[0.0], np.cumsum(g)])
    return {n: float(x) for n, x in zip(nodes, t)}


def dnl_of(arr: dict, nodes: list) -> np.ndarray:
    t = np.array([arr[n] for n in nodes])
    g = np.diff(t)
    return g / ((t[-1] - t[0]) / g.size) - 1.0


@pytest.fixture(scope="module")
def made_up(tmp_path_factory):
    """Four points of line4 whose verdicts turn on single values:
    A: rise max |DNL| exactly at the goal (bins 3 and 7 at +-goal), fall within;
    B: both edges within, checked against ngspice (every gate passed);
    C: jammed on the fall edge only;
    D: beyond the kit's temperature range, rise 1.2 LSB at bin 0 (the sweep's
       worst), fall 0.6 LSB at bin 5."""
    from obrin.sweep.tables import write_sweep
    case = load_case(builtin_case("line4"))
    nodes = case.node_names
    goal = goal_lsb()
    pts = [parse_point(p) for p in ("mos_tt/1.2/27", "mos_ss/1.08/125", "mos_ff/1.32/-40",
                                    "mos_tt/1.2/150")]
    n = len(nodes) - 1
    # a gap of 1 + x LSB at k and 1 - x at j keeps the LSB: DNL exactly +-x there
    spec = {pts[0]: ({3: 1 + goal, 7: 1 - goal}, {2: 1.2, 9: 0.8}),
            pts[1]: ({1: 1.3, 4: 0.7}, {5: 1.25, 6: 0.75}),
            pts[3]: ({0: 2.2, 11: -0.2 + 1.0}, {5: 1.6, 10: 0.4})}
    answers = []
    for k, p in enumerate(pts):
        if p == pts[2]:
            answers.append(PointAnswer(p, "lib", jam="the line does not switch", jam_edges=["fall"]))
            continue
        rise, fall = spec[p]
        arr = {"rise": arrivals(nodes, rise), "fall": arrivals(nodes, fall, lsb_ps=23.0)}
        slew = {"rise": {m: (10.0 + i + 100 * k) * PS for i, m in enumerate(nodes)},
                "fall": {m: (500.0 + i + 100 * k) * PS for i, m in enumerate(nodes)}}
        answers.append(PointAnswer(p, "lib", arr, slew))
    chk = PointCheck(pts[1], "check/B", arrival=answers[1].arrival)
    chk.gates = [Gate(f"{pts[1].name}: node arrival", "ps", 1e12,
                      [GateRow("t1 rise", 1e-10, 1e-10, 2e-12)])]
    run = SweepRun(case, tmp_path_factory.mktemp("made_up"), pts, answers,
                   {p: "lib" for p in pts}, {p: [] for p in pts}, [chk], check_n=0, seed=1,
                   seconds={"libraries": 1.0, "answers": 0.1, "check": 2.0})
    run.files = write_sweep(run)
    assert n == 12
    return run


def _csv(run, name):
    return pd.read_csv(run.run_dir / name, keep_default_na=False, na_values=[""])


def test_the_point_verdict_needs_both_edges(made_up):
    """A meets on fall only (rise at the goal), B on both, D on neither: one point."""
    doc = json.loads((made_up.run_dir / "sweep.json").read_text())
    assert doc["verdict"]["points"] == 4 and doc["verdict"]["points_dnl_ok"] == 1
    assert doc["verdict"]["all_dnl_ok"] is False
    md = (made_up.run_dir / "sweep.md").read_text()
    assert "is met at 1 of 4 points" in md


def test_the_goal_is_strict(made_up):
    """max |DNL| exactly at the goal misses it, in sweep.csv and sweep.json alike."""
    rows = _csv(made_up, "sweep.csv")
    a = rows[(rows["point"] == made_up.points[0].name)].set_index("edge")
    assert a.loc["rise", "max_abs_dnl_lsb"] == goal_lsb()          # exactly
    assert bool(a.loc["rise", "dnl_ok"]) is False and bool(a.loc["fall", "dnl_ok"]) is True
    doc = json.loads((made_up.run_dir / "sweep.json").read_text())
    r = next(x for x in doc["rows"] if x["point"] == made_up.points[0].name and x["edge"] == "rise")
    assert r["dnl_ok"] is False


def test_only_a_checked_point_has_a_check_verdict(made_up):
    rows = _csv(made_up, "sweep.csv")
    for p in made_up.points:
        r = rows[rows["point"] == p.name]
        if p == made_up.points[1]:
            assert r["checked"].all() and (r["check_ok"] == True).all()  # noqa: E712
        else:
            assert not r["checked"].any() and r["check_ok"].isna().all(), (p.name, list(r["check_ok"]))
    doc = json.loads((made_up.run_dir / "sweep.json").read_text())
    for x in doc["rows"]:
        assert (x["check_ok"] is None) == (x["point"] != made_up.points[1].name), x


def test_a_jammed_point_names_its_own_edge(made_up):
    rows = _csv(made_up, "sweep.csv")
    c = rows[rows["point"] == made_up.points[2].name].set_index("edge")
    assert c.loc["fall", "status"] == "jammed" and c.loc["rise", "status"] == "jammed (other edge)"
    assert not c["dnl_ok"].any()


def test_arrivals_csv_is_each_edges_own(made_up):
    df = _csv(made_up, "arrivals.csv")
    seen = 0
    for a in made_up.answers:
        if a.jam is not None:
            continue
        for e in EDGES:
            sub = df[(df["point"] == a.point.name) & (df["source"] == "obrin") & (df["edge"] == e)]
            assert len(sub) == len(a.arrival[e])
            for r in sub.itertuples():
                assert r.arrival_ps == pytest.approx(a.arrival[e][r.node] / PS, abs=1e-6)
                assert r.slew_ps == pytest.approx(a.slew[e][r.node] / PS, abs=1e-6)
                seen += 1
    assert seen == 3 * 2 * 13


def _md_row(md: str, point: str) -> list:
    line = next(l for l in md.splitlines() if l.startswith(f"| {point}"))
    return [c.strip() for c in line.strip("|").split("|")]


def test_sweep_md_names_the_worse_edges_bin_and_the_worst_point(made_up):
    """Each row's worst bin is the worse edge's; the Worst line is the point
    and edge of the largest max |DNL| (D rising, bin t1-t1_1)."""
    md = (made_up.run_dir / "sweep.md").read_text()
    nodes = made_up.case.node_names
    bins = [f"{a}-{b}" for a, b in zip(nodes, nodes[1:])]
    for a in made_up.answers:
        if a.jam is not None:
            continue
        d = {e: dnl_of(a.arrival[e], nodes) for e in EDGES}
        worse = max(EDGES, key=lambda e: np.max(np.abs(d[e])))
        want = f"{bins[int(np.argmax(np.abs(d[worse])))]} ({worse})"
        assert _md_row(md, a.point.name)[5] == want, (a.point.name, want)
    d = made_up.answers[3]
    m = re.search(r"^Worst: ([\d.]+) LSB at (\S+) \((\w+), bin (\S+)\)\.$", md, flags=re.M)
    assert m, md[:500]
    top = np.max(np.abs(dnl_of(d.arrival["rise"], nodes)))
    assert (float(m.group(1)), m.group(2), m.group(3), m.group(4)) == (
        pytest.approx(top, abs=5e-4), d.point.name, "rise", bins[0])


def test_the_heat_map_shows_each_edge_and_boxes_the_misses(made_up):
    """The figure's data: each panel's image is its edge's DNL per point and
    bin; the boxes sit on exactly the cells at or past the goal."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from obrin.sweep.plots import heatmap_figure
    fig = heatmap_figure(made_up)
    try:
        nodes = made_up.case.node_names
        goal = goal_lsb()
        for ax, e in zip(fig.axes[:2], EDGES):
            want = np.array([dnl_of(a.arrival[e], nodes) if a.jam is None else np.full(len(nodes) - 1, np.nan)
                             for a in made_up.answers])
            got = np.ma.filled(ax.images[0].get_array().astype(float), np.nan)
            assert np.allclose(got, want, equal_nan=True, atol=1e-12), e
            boxes = {(int(x), int(y)) for x, y in ax.collections[0].get_offsets()}
            ys, xs = np.nonzero(np.abs(np.nan_to_num(want)) >= goal - 1e-12)
            assert boxes == set(zip(xs.tolist(), ys.tolist())), e
            assert len(boxes) > 0
            # the cells past the colour scale carry their value, and only they
            lim = ax.images[0].norm.vmax
            written = {(round(t.get_position()[0]), round(t.get_position()[1])): t.get_text()
                       for t in ax.texts if t.get_gid() == "past_scale"}
            ys, xs = np.nonzero(np.abs(np.nan_to_num(want)) > lim)
            assert set(written) == set(zip(xs.tolist(), ys.tolist())), e
            for (x, y), text in written.items():
                assert float(text) == pytest.approx(want[y, x], abs=0.051)
    finally:
        plt.close(fig)


def test_checks_pick_every_point_of_every_corner():
    """Over seeds, --check's one-per-corner choice reaches each corner's every
    point, the 1.32 V / 125 C one included; and asked for all, it takes all."""
    pts = grid()
    seen = set()
    for seed in range(1, 200):
        seen |= set(check_picks(pts, 5, seed))
    assert seen == set(pts)
    assert check_picks(pts, len(pts), 1) == pts


def test_the_reference_window_follows_the_latest_node():
    """window_for: twice the latest node's arrival plus its slew (and 0.2 ns),
    never less than obrin line's window; read from the latest node, not the
    earliest, on made-up arrivals where the two differ."""
    from obrin.line.spice_ref import line_stimulus
    case = load_case(builtin_case("line4"))
    nodes = case.node_names
    st = line_stimulus(case)
    default = st["t_fall0"] - st["t_rise0"]
    late = {n: (50e-12 + 100e-12 * i) for i, n in enumerate(nodes)}     # last at 1.25 ns
    a = PointAnswer(parse_point("mos_ss/1.08/125"), "lib", {"rise": late, "fall": late},
                    {e: {n: 80e-12 for n in nodes} for e in EDGES})
    want = 2.0 * (late[nodes[-1]] + 80e-12) + 0.2e-9
    assert want > default > 2.0 * (late[nodes[0]] + 80e-12) + 0.2e-9
    assert window_for(a, case) == pytest.approx(want, rel=0, abs=1e-15)
    quick = {n: 1e-12 * (1 + i) for i, n in enumerate(nodes)}
    b = PointAnswer(a.point, "lib", {"rise": quick, "fall": quick}, {e: {n: 1e-12 for n in nodes} for e in EDGES})
    assert window_for(b, case) == pytest.approx(default, rel=0, abs=1e-15)


# ------------------------------------------------------------------ the line's verdict

def test_the_lines_verdict_is_strict_at_the_goal():
    from obrin.report.design import design
    case = load_case(builtin_case("line4"))
    nodes = case.node_names
    goal = goal_lsb()
    at = arrivals(nodes, {3: 1 + goal, 7: 1 - goal})
    under = arrivals(nodes, {3: 1 + 0.99 * goal, 7: 1 - 0.99 * goal})
    d = design({"rise": at, "fall": under}, nodes, goal=goal)
    assert d["rise"]["max_abs_dnl_lsb"] == goal                      # exactly
    assert d["rise"]["dnl_ok"] is False and d["fall"]["dnl_ok"] is True and d["dnl_ok"] is False


def test_the_terminal_lines_name_each_inl_by_its_own_name():
    """End-point and best-fit INL differ on made-up arrivals; the terminal
    line prints each under its own name."""
    from obrin.report.design import design, verdict_lines
    case = load_case(builtin_case("line4"))
    nodes = case.node_names
    arr = arrivals(nodes, {0: 1.4, 1: 1.3, 2: 1.2})         # a bow: end-point INL far from best-fit
    d = design({"rise": arr, "fall": arr}, nodes)
    e, b = d["rise"]["max_abs_inl_endpoint_lsb"], d["rise"]["max_abs_inl_bestfit_lsb"]
    assert abs(e - b) > 0.1
    line = next(l for l in verdict_lines(d, {"name": "c", "extrapolated": False}) if l.strip().startswith("rise"))
    m = re.search(r"max \|INL\| ([\d.]+) end-point, ([\d.]+) best-fit", line)
    assert m, line
    assert float(m.group(1)) == pytest.approx(e, abs=1e-3) and float(m.group(2)) == pytest.approx(b, abs=1e-3)


def test_check_csv_is_each_checked_points_gates(made_up):
    df = _csv(made_up, "check.csv")
    assert list(df["point"]) == [made_up.points[1].name]
    r = df.iloc[0]
    assert (r["gate"], r["worst"], r["unit"], bool(r["ok"])) == ("node arrival", "t1 rise", "ps", True)
    assert r["error"] == pytest.approx(0.0, abs=1e-9) and r["tolerance"] == pytest.approx(2.0, abs=1e-9)


def test_the_worst_dnl_plot_draws_each_points_figure(made_up):
    """worst_dnl.png's data: per corner and edge, each temperature's line is
    that corner's max |DNL| against supply, read from sweep.csv."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from obrin.sweep.plots import worst_figure
    rows = _csv(made_up, "sweep.csv")
    fig = worst_figure(rows)
    try:
        corners = list(dict.fromkeys(rows["mos"]))
        axes = np.array(fig.axes[:2 * len(corners)]).reshape(2, len(corners))
        for i, e in enumerate(EDGES):
            for j, m in enumerate(corners):
                sub = rows[(rows["edge"] == e) & (rows["mos"] == m) & (rows["status"] == "answered")]
                drawn = {(float(x), float(y)) for ln in axes[i][j].get_lines()[1:]
                         for x, y in zip(ln.get_xdata(), ln.get_ydata())
                         if np.isfinite(y) and ln.get_marker() == "o"}
                want = {(float(v), float(d)) for v, d in zip(sub["vdd"], sub["max_abs_dnl_lsb"])}
                assert drawn == want, (e, m)
    finally:
        plt.close(fig)


# ------------------------------------------------------------------ metrics.json and nodes.csv

@pytest.fixture(scope="module")
def made_up_line():
    """A checked line4 run made up: the answer's and ngspice's arrivals and
    slews differ by edge and node (and the answer from ngspice), no tools."""
    from types import SimpleNamespace
    case = load_case(builtin_case("line4"))
    nodes = case.node_names
    rng = np.random.default_rng(12)
    spice = {e: arrivals(nodes, {k: 1.0 + rng.uniform(-0.3, 0.3) for k in range(12)},
                         lsb_ps=30.0 if e == "rise" else 22.0) for e in EDGES}
    pred = {e: {n: t * (1 + rng.uniform(-0.01, 0.01)) for n, t in spice[e].items()} for e in EDGES}
    slew = {e: {n: (40.0 + k + (100 if e == "fall" else 0)) * PS for k, n in enumerate(nodes)} for e in EDGES}
    line = SimpleNamespace(measure_pin=lambda n: f"tb_{n}:A", ladder_ohms_between_taps=lambda: 1234.5)
    # VDD charge per edge, each side and edge its own
    q_pred, q_spice = {"rise": 201e-15, "fall": 247e-15}, {"rise": 205e-15, "fall": 239e-15}
    return SimpleNamespace(case=case, answer="full/csm", line=line, csm=None, sta=None, sta_own=None,
                           sta_views={}, library=None, seconds={},
                           predictions={"full/csm": SimpleNamespace(arrival=pred, slew=slew,
                                                                    supply_charge=q_pred)},
                           spice=SimpleNamespace(arrival=spice, slew=slew, supply_charge=q_spice))


def _lin(arr: dict, nodes: list) -> tuple:
    t = np.array([arr[n] for n in nodes])
    lsb = (t[-1] - t[0]) / (t.size - 1)
    k = np.arange(t.size)
    slope, icpt = np.polyfit(k, t, 1)
    return lsb, np.diff(t) / lsb - 1, (t - t[0]) / lsb - k, (t - (icpt + slope * k)) / slope


def test_metrics_json_is_the_runs_arrivals_and_their_figures(made_up_line):
    """metrics.json per edge: pred_ps and spice_ps are that edge's arrivals;
    LSB, DNL, both INLs of each side recomputed here."""
    from obrin.report.report import metrics
    m = json.loads(json.dumps(metrics(made_up_line)))
    nodes = made_up_line.case.node_names
    for e in EDGES:
        for key, side in (("pred", made_up_line.predictions["full/csm"]), ("spice", made_up_line.spice)):
            arr = side.arrival[e]
            assert m[e][f"{key}_ps"] == {n: pytest.approx(arr[n] / PS, abs=1e-4) for n in nodes}, (e, key)
            lsb, dnl, inl_e, inl_b = _lin(arr, nodes)
            assert m[e]["lsb_ps"][key] == pytest.approx(lsb / PS, rel=1e-9, abs=1e-9)
            assert m[e]["dnl_lsb"][key] == pytest.approx(dnl.tolist(), abs=1e-9)
            assert m[e]["inl_endpoint_lsb"][key] == pytest.approx(inl_e.tolist(), abs=1e-9)
            assert m[e]["inl_bestfit_lsb"][key] == pytest.approx(inl_b.tolist(), abs=1e-9)
        assert np.max(np.abs(np.array(m[e]["inl_endpoint_lsb"]["pred"])
                             - np.array(m[e]["inl_bestfit_lsb"]["pred"]))) > 1e-3
        assert m[e]["supply_charge_fc"] == {
            "pred": pytest.approx(made_up_line.predictions["full/csm"].supply_charge[e] * 1e15, abs=1e-4),
            "spice": pytest.approx(made_up_line.spice.supply_charge[e] * 1e15, abs=1e-4)}, e
    assert m["cost"]["ladder_ohm_tap_to_tap"] == pytest.approx(1234.5, abs=1e-9)


def test_nodes_csv_rows_are_their_own_nodes(made_up_line):
    from io import StringIO
    from obrin.report.report import nodes_csv
    df = pd.read_csv(StringIO(nodes_csv(made_up_line)))
    for r in df.itertuples():
        assert r.spice_ps == pytest.approx(made_up_line.spice.arrival[r.edge][r.node] / PS, abs=1e-4)
        pred = made_up_line.predictions["full/csm"].arrival[r.edge][r.node] / PS
        assert df.loc[r.Index, "full/csm_ps"] == pytest.approx(pred, abs=1e-4)
        assert r.spice_slew_ps == pytest.approx(made_up_line.spice.slew[r.edge][r.node] / PS, abs=1e-4)
    assert len(df) == 2 * 13


def test_the_heat_map_writes_what_its_colours_cannot_show(made_up, monkeypatch):
    """With the colour scale's ends at +-1 LSB (CLIP_GOALS 2), the made-up
    1.2 LSB rising bin lies past it: its value is written in its cell, and
    no other cell's is."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from obrin.sweep import plots
    monkeypatch.setattr(plots, "CLIP_GOALS", 2.0)
    fig = plots.heatmap_figure(made_up)
    try:
        nodes = made_up.case.node_names
        rise = np.array([dnl_of(a.arrival["rise"], nodes) if a.jam is None else np.full(len(nodes) - 1, np.nan)
                         for a in made_up.answers])
        ax = fig.axes[0]
        assert ax.images[0].norm.vmax == pytest.approx(2.0 * goal_lsb(), abs=1e-12)
        written = [(round(t.get_position()[0]), round(t.get_position()[1]), t.get_text())
                   for t in ax.texts if t.get_gid() == "past_scale"]
        ys, xs = np.nonzero(np.abs(np.nan_to_num(rise)) > 2.0 * goal_lsb())
        assert len(written) == len(xs) > 0
        assert {(x, y) for x, y, _ in written} == set(zip(xs.tolist(), ys.tolist()))
    finally:
        plt.close(fig)


def test_sweep_rows_tell_the_ends_from_the_interior(made_up):
    """Per point and edge, the end segments' and the interior's max |DNL|
    and their bins, recomputed here from the arrivals and the taps; sweep.md
    tables them."""
    from obrin.sweep.tables import point_rows
    rows = point_rows(made_up)
    nodes, taps = made_up.case.node_names, made_up.case.taps
    first, last = nodes.index(taps[1]), nodes.index(taps[-2])
    for a in made_up.answers:
        if a.jam is not None:
            continue
        for e in EDGES:
            d = dnl_of(a.arrival[e], nodes)
            ends = [k for k in range(len(d)) if k < first or k >= last]
            mid = [k for k in range(len(d)) if first <= k < last]
            r = rows[(rows.point == a.point.name) & (rows.edge == e)].iloc[0]
            ke, km = max(ends, key=lambda k: abs(d[k])), max(mid, key=lambda k: abs(d[k]))
            assert r.max_abs_dnl_ends_lsb == pytest.approx(abs(d[ke]), abs=1e-9)
            assert r.worst_bin_ends == f"{nodes[ke]}-{nodes[ke + 1]}"
            assert r.max_abs_dnl_interior_lsb == pytest.approx(abs(d[km]), abs=1e-9)
            assert r.worst_bin_interior == f"{nodes[km]}-{nodes[km + 1]}"


@pytest.mark.parametrize("order", (1, -1))
def test_the_sweeps_worst_row_in_either_order(order):
    """sweep.json rows of unequal max |DNL| and a jammed one (none): the
    greatest is taken whichever comes first; all jammed, none."""
    from obrin.sweep.tables import worst_row
    rows = [{"point": "a", "max_abs_dnl_lsb": 1.2}, {"point": "b", "max_abs_dnl_lsb": 2.4},
            {"point": "c", "max_abs_dnl_lsb": None}, {"point": "d", "max_abs_dnl_lsb": float("nan")}]
    assert worst_row(rows[::order])["point"] == "b"
    assert worst_row([{"point": "c", "max_abs_dnl_lsb": None}]) is None
