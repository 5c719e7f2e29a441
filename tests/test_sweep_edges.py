"""The sweep at its edges: a temperature beyond the kit's range flagged in
every row and plot that carries it; a line that jams is a row, not a crash
(and ngspice agrees it jams); the libraries built on a Dask cluster
(a LocalCluster of 2 workers) are the local pool's bit for bit; the bench's
sweep figures are what they say."""
import json
from pathlib import Path

import pytest

from conftest import SWEEP_EDGE
from obrin.geometry.case import builtin_case
from obrin.sweep.grid import parse_point
from obrin.sweep.run import run_sweep

HOT = parse_point(SWEEP_EDGE[1])     # 150 C: beyond the kit's 125 C


def test_extrapolated_point_is_flagged_in_every_row(sweep_edge):
    doc = json.loads((sweep_edge.run_dir / "sweep.json").read_text())
    flags = {(r["point"], r["edge"]): r["extrapolated"] for r in doc["rows"]}
    assert flags == {(p, e): p == HOT.name for p in (parse_point(x).name for x in SWEEP_EDGE)
                     for e in ("rise", "fall")}
    csv = (sweep_edge.run_dir / "sweep.csv").read_text().splitlines()
    col = csv[0].split(",").index("extrapolated")
    assert {l.split(",")[0]: l.split(",")[col] for l in csv[1:]} == {
        parse_point(SWEEP_EDGE[0]).name: "False", HOT.name: "True"}
    md = (sweep_edge.run_dir / "sweep.md").read_text()
    assert f"Extrapolated (temperature outside the kit's -40..125 C): {HOT.name}." in md
    assert f"| {HOT.name} | res_typ | yes |" in md
    # answered all the same, from a library at 150 C
    assert all(r["status"] == "answered" for r in doc["rows"])
    assert doc["libraries"][HOT.name]["parts"]["cells"].endswith("sg13g2_mos_tt_150C_1.2V")
    assert doc["libraries"][HOT.name]["parts"]["rppd"].endswith("sg13g2_res_typ_150C")


def test_extrapolated_point_is_flagged_in_both_plots(sweep_edge):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from obrin.sweep.plots import heatmap_figure, worst_figure
    from obrin.sweep.tables import point_rows
    fig = heatmap_figure(sweep_edge)
    for ax in fig.axes[:2]:
        labels = [t.get_text() for t in ax.get_yticklabels()]
        assert labels == [parse_point(SWEEP_EDGE[0]).name, f"{HOT.name} (extrap.)"]
    plt.close(fig)
    fig = worst_figure(point_rows(sweep_edge))
    legend = [t.get_text() for ax in fig.axes if ax.get_legend() for t in ax.get_legend().get_texts()]
    assert "27 C" in legend and "150 C (extrap.)" in legend
    plt.close(fig)


@pytest.fixture(scope="module")
def jam_sweep(sweep_edge, sweep_lib_root, tmp_path_factory):
    """jam2 (2 rppd between taps) at both of SWEEP_EDGE's points, one checked."""
    from obrin.geometry.case import CASES_DIR
    return run_sweep(CASES_DIR / "jam2", [parse_point(p) for p in SWEEP_EDGE],
                     run_dir=tmp_path_factory.mktemp("jam") / "sweep", lib_root=sweep_lib_root,
                     check=1, seed=1)


def test_a_jammed_line_is_a_row_not_a_crash(jam_sweep):
    doc = json.loads((jam_sweep.run_dir / "sweep.json").read_text())
    assert doc["verdict"]["jammed"] == sorted(parse_point(p).name for p in SWEEP_EDGE)
    assert doc["verdict"]["points_dnl_ok"] == 0
    for r in doc["rows"]:
        assert r["status"].startswith("jammed") and r["dnl_ok"] is False
        assert r["lsb_ps"] is None and r["max_abs_dnl_lsb"] is None
    assert "does not switch" in jam_sweep.answers[0].jam
    md = (jam_sweep.run_dir / "sweep.md").read_text()
    assert "(jammed)" in md and "The line does not switch at" in md
    for png in ("dnl_heatmap.png", "worst_dnl.png"):
        assert (jam_sweep.run_dir / png).stat().st_size > 1000


def test_ngspice_agrees_the_checked_point_jams(jam_sweep):
    (c,) = jam_sweep.checks
    assert c.jam_agrees is True and c.ok and c.unsettled
    assert c.gates == []
    rows = (jam_sweep.run_dir / "check.csv").read_text().splitlines()
    assert len(rows) == 2 and rows[1].startswith(f"{c.point.name},jam (ngspice leaves a node unsettled")


def test_jam_check_fails_when_ngspice_switches(jam_sweep):
    """Planted: ngspice settling every node where OBRIN says jammed fails the check."""
    from obrin.sweep.check import gate_point
    (c,) = jam_sweep.checks
    a = next(a for a in jam_sweep.answers if a.point == c.point)
    gates, agrees = gate_point(a, {}, {}, jam_sweep.case.node_names)
    assert gates == [] and agrees is False


def test_dask_cluster_builds_the_local_pools_library_bit_for_bit(sweep_edge, tmp_path):
    """The hot point's library again on a LocalCluster of 2 workers (one
    thread each), through the sweep's own path: every entry's sha256 is the
    local pool's, and so is every answer."""
    from distributed import LocalCluster
    local = json.loads((sweep_edge.run_dir / "sweep.json").read_text())["libraries"][HOT.name]
    assert local["built_now"], "sweep_edge should have built the hot library in the local pool"
    with LocalCluster(n_workers=2, threads_per_worker=1, processes=True, dashboard_address=None) as cl:
        run = run_sweep(builtin_case("line4"), [HOT], run_dir=tmp_path / "sweep",
                        lib_root=tmp_path / "libs", scheduler=cl.scheduler_address)
    assert run.built[HOT] == local["built_now"]
    from pathlib import Path
    assert sorted(run.libraries[HOT]) == sorted(local["parts"]) == ["cells", "rppd"]
    for part in ("cells", "rppd"):
        m_dask = json.loads((Path(run.libraries[HOT][part]) / "manifest.json").read_text())["entries"]
        m_local = json.loads((Path(local["parts"][part]) / "manifest.json").read_text())["entries"]
        assert set(m_dask) == set(m_local) and m_local
        for k in m_local:
            assert m_dask[k]["sha256"] == m_local[k]["sha256"], k
    hot = next(a for a in sweep_edge.answers if a.point == HOT)
    assert run.answers[0].arrival == hot.arrival


def test_dask_scheduler_nobody_answers_is_named(tmp_path):
    from obrin import ObrinError
    with pytest.raises(ObrinError) as e:
        run_sweep(builtin_case("line4"), [parse_point("mos_tt/1.2/100")], run_dir=tmp_path / "sweep",
                  lib_root=tmp_path / "libs", scheduler="tcp://127.0.0.1:9")
    assert "--scheduler tcp://127.0.0.1:9: no Dask scheduler answers there" in str(e.value)
    assert not (tmp_path / "sweep").exists()


def test_bench_sweep_scales_ngspice_by_count(sweep_edge, sweep_lib_root, tmp_path):
    from obrin.geometry.case import load_case
    from obrin.sweep.speed import bench_sweep, format_sweep
    pts = [parse_point(p) for p in SWEEP_EDGE]
    r = bench_sweep(load_case(builtin_case("line4")), pts, sweep_lib_root, tmp_path, ngspice_points=1,
                    log=lambda m: None)
    assert r["libraries_built_first"] == [] and r["points"] == 2
    assert r["ngspice_points_run"] == [pts[0].name] and len(r["ngspice_each_s"]) == 1
    assert r["ngspice_scaled_s"] == r["ngspice_each_s"][0] * 2
    assert r["ratio"] == r["ngspice_scaled_s"] / r["sweep_s"]
    assert "ngspice run on 1 of 2 points" in format_sweep(r)


@pytest.mark.parametrize("planted", [False, True])
def test_sweep_command_checks_and_exits_on_a_miss(sweep_lib_root, tmp_path, capsys, monkeypatch, planted):
    """`obrin sweep line4 --point mos_tt/1.2/27 --check 1`: exit 0 and the
    files named; with every arrival of the answer planted 10 % late (past
    the 5 % gate), exit 1 naming the point."""
    from obrin.cli import main
    import obrin.sweep.run as sweep_run
    if planted:
        real = sweep_run.answer_point

        def late(*a, **k):
            out = real(*a, **k)
            out.arrival = {e: {n: 1.10 * t for n, t in v.items()} for e, v in out.arrival.items()}
            return out
        monkeypatch.setattr(sweep_run, "answer_point", late)
    point = parse_point(SWEEP_EDGE[0])
    rc = main(["sweep", str(builtin_case("line4")), "--point", SWEEP_EDGE[0], "--check", "1",
               "--lib-root", str(sweep_lib_root), "--run-dir", str(tmp_path / "sw")])
    out = capsys.readouterr().out
    assert out.startswith("obrin: line4 swept over 1 points in ")
    if planted:
        assert rc == 1 and f"against ngspice at 1 points: FAILED at {point.name}" in out
    else:
        assert rc == 0 and "against ngspice at 1 points: every gate passed" in out
    for k in ("md", "json", "csv", "heatmap", "worst"):
        assert f"  {k}: {tmp_path / 'sw'}" in out
    doc = json.loads((tmp_path / "sw" / "sweep.json").read_text())
    assert doc["check"]["all_ok"] is (not planted)


def test_the_sweep_says_its_points_and_what_it_builds_first(sweep_lib_root, tmp_path, capsys):
    """Before any library is built or point answered: the points, and how many
    of their libraries a build makes with the runs it takes (here none: the
    session's library serves tt 27 C 1.2 V); the CLI's last line names the
    worst point."""
    from obrin.cli import main
    rc = main(["sweep", str(builtin_case("line4")), "--point", "mos_tt/1.2/27", "--run-dir",
               str(tmp_path / "sw"), "--lib-root", str(sweep_lib_root)])
    out = capsys.readouterr()
    assert rc == 0, out.err
    first = next(l for l in out.err.splitlines() if "library parts to build" in l)
    name = parse_point("mos_tt/1.2/27").name
    assert first == f"obrin: line4: 1 points ({name}); library parts to build: 0 of 2"
    doc = json.loads((tmp_path / "sw" / "sweep.json").read_text())
    w = max(doc["rows"], key=lambda r: r["max_abs_dnl_lsb"])
    assert (f"; worst {w['max_abs_dnl_lsb']:.3f} LSB at {name} ({w['edge']}, bin {w['worst_bin']})"
            in out.out.splitlines()[0])
    md = (tmp_path / "sw" / "sweep.md").read_text()
    assert f"by `obrin sweep {builtin_case('line4')} --point mos_tt/1.2/27 --run-dir" in md


def test_sweep_over_every_pair_shares_the_cell_and_rppd_parts(tmp_path, obrin_cli, monkeypatch):
    """`obrin sweep --pairs all` (issue 21): every cornerMOSlv section with
    every cornerRES section, here at one supply and temperature (15 points of
    line4), answered from a library split where the physics splits: the
    cells' part built once per MOS section (5), the rppd's once per RES
    section (3), not once per pair; each part's manifest says what it
    serves, and sweep.md and the plot show every pair."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import pandas as pd
    from obrin.spice.run import read_run_log
    from obrin.sweep.plots import worst_figure
    from obrin.sweep.tables import point_rows
    log = tmp_path / "spice.log"
    monkeypatch.setenv("OBRIN_SPICE_LOG", str(log))
    libs = tmp_path / "libs"
    rc, out, err = obrin_cli(["sweep", "tests/cases/line4", "--pairs", "all", "--vdd", "1.2", "--temp", "27",
                              "--run-dir", tmp_path / "sweep", "--lib-root", libs])
    assert rc == 0, err[-400:]
    doc = json.loads((tmp_path / "sweep" / "sweep.json").read_text())
    rows = doc["rows"]
    points = list(dict.fromkeys(r["point"] for r in rows))
    assert len(points) == 15
    pairs = {(r["mos"], r["res"]) for r in rows}
    assert len(pairs) == 15 and {m for m, _ in pairs} == {"mos_tt", "mos_ss", "mos_ff", "mos_sf", "mos_fs"}
    assert {r for _, r in pairs} == {"res_typ", "res_bcs", "res_wcs"}
    # a paired point keeps its short name, a crossed one names its res
    assert "mos_ss_1.2V_27C" in points and "mos_ss_res_bcs_1.2V_27C" in points
    # every point names its two parts: one cells' part per MOS section, one rppd's per RES section
    used = doc["libraries"]
    by_mos = {r["mos"]: used[r["point"]]["parts"]["cells"] for r in rows}
    by_res = {r["res"]: used[r["point"]]["parts"]["rppd"] for r in rows}
    for r in rows:
        assert used[r["point"]]["parts"] == {"cells": by_mos[r["mos"]], "rppd": by_res[r["res"]]}
    assert len(set(by_mos.values())) == 5 and len(set(by_res.values())) == 3
    assert sorted(p.name for p in libs.iterdir()) == sorted(
        [f"sg13g2_{m}_27C_1.2V" for m in by_mos] + [f"sg13g2_{r}_27C" for r in by_res])
    # each part built once, by the first point that needed it
    built = {p: used[p]["built_now"] for p in points}
    assert sum("nldm/sg13g2_buf_2" in b for b in built.values()) == 5
    assert sum("rppd/w0.5_l0.5" in b for b in built.values()) == 3
    runs = read_run_log(log)
    kinds = [r.name.split("_")[0] for r in runs]
    assert kinds.count("driverwave") == 5 * 7 and kinds.count("rppd") == 3
    for m, d in by_mos.items():
        man = json.loads((Path(d) / "manifest.json").read_text())
        assert man["part"] == "cells" and man["corner"]["mos"] == m and man["corner"]["res"] is None
        assert "whatever its resistor section" in man["serves"] and not any(
            k.startswith("rppd") for k in man["entries"])
    for r_, d in by_res.items():
        man = json.loads((Path(d) / "manifest.json").read_text())
        assert man["part"] == "rppd" and man["corner"]["res"] == r_ and man["corner"]["mos"] is None
        assert "whatever its MOS section and supply" in man["serves"] and sorted(man["entries"]) == [
            "rppd/w0.5_l0.5"]
    # sweep.md: a row per pair; the plot: a panel per pair and edge
    md = (tmp_path / "sweep" / "sweep.md").read_text()
    table = md.split("## Per pair")[1].split("\n\n")[1].splitlines()
    assert sorted(l.split(" | ")[0].lstrip("| ") for l in table[2:]) == sorted(f"{m} / {r}" for m, r in pairs)
    fig = worst_figure(pd.read_csv(tmp_path / "sweep" / "sweep.csv"))
    try:
        titles = {ax.get_title() for ax in fig.axes if ax.get_visible()}
        assert titles == {f"{m} / {r}, {e}" for m, r in pairs for e in ("rise", "fall")}
    finally:
        plt.close(fig)


def test_a_rebuilt_sweep_makes_each_shared_part_again_once(tmp_path, monkeypatch):
    """--rebuild over points that share parts: the first point that uses a
    part makes it again, the others reuse it (recorded in place of the
    builds: no ngspice run)."""
    from types import SimpleNamespace
    import obrin.library.points
    import obrin.sweep.run as sweep_run
    from obrin.sweep.grid import grid
    asked = []

    def recorded(kit, corner, needs, lib_dir, workers=None, rebuild=False, keep_runs=None):
        asked.append((corner.res, sorted(rebuild)))
        return SimpleNamespace(parts={}, built=[])

    class Stop(Exception):
        pass

    def stop(*a, **k):
        raise Stop
    # (where the sweep's point_libraries looks it up)
    monkeypatch.setattr(obrin.library.points, "library_for", recorded)
    monkeypatch.setattr(sweep_run, "answer_point", stop)
    pts = grid("mos_tt,mos_ss", "1.2", "27", pairs="all")
    with pytest.raises(Stop):
        run_sweep(builtin_case("line4"), pts, run_dir=tmp_path / "sweep", lib_root=tmp_path / "libs",
                  rebuild=True)
    # mos_tt with typ, bcs, wcs, then mos_ss with wcs, typ, bcs
    assert asked == [("res_typ", ["cells", "rppd"]), ("res_bcs", ["rppd"]), ("res_wcs", ["rppd"]),
                     ("res_wcs", ["cells"]), ("res_typ", []), ("res_bcs", [])]


def test_the_plots_key_holds_every_temperature():
    """worst_dnl.png's legend listed one panel's temperatures only (issue
    46, item 7): on a made-up sweep whose panel carrying the key holds one
    temperature of three, the key lists all three, in order."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import pandas as pd
    from obrin.sweep.plots import worst_figure
    rows = []
    for m, temps in (("mos_ss", (-40.0, 27.0, 125.0)), ("mos_tt", (27.0,))):     # the key sits on the last
        for t in temps:
            for v in (1.08, 1.2):
                for e in ("rise", "fall"):
                    rows.append({"mos": m, "res": "res_typ", "temp_c": t, "vdd": v, "edge": e,
                                 "max_abs_dnl_lsb": 0.3 + 0.1 * v, "extrapolated": False, "status": "answered"})
    fig = worst_figure(pd.DataFrame(rows))
    try:
        legend = [t.get_text() for ax in fig.axes if ax.get_legend() for t in ax.get_legend().get_texts()]
        assert legend == ["-40 C", "27 C", "125 C"]
    finally:
        plt.close(fig)
