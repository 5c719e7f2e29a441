"""The report answers the user's question first (issue 17, parts 3 and 4):
the verdict on spec.toml's [goal] in metrics.json, report.md and the
terminal summary, recomputed here from the arrivals the run wrote with this
file's own code; the goal and the answer's errors on the DNL plot; the
answer's waves drawn only as far as they were solved; the solver's compile
time apart from its solve; every file of the run in the report's list."""
from __future__ import annotations

import json
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from obrin.cli import main
from obrin.report import design as design_mod
from obrin.report.design import design, verdict_lines, verdict_md
from obrin.report.plots import GOAL_GID, linearity_figure, waves_figure
from obrin.spec import SPEC_PATH

EDGES = ("rise", "fall")
CASES = Path(__file__).parent / "cases"
LINE4 = CASES / "line4"
RUNS = ("line_run", "line16_run")


def spec_goal() -> float:
    with open(SPEC_PATH, "rb") as f:
        return float(tomllib.load(f)["goal"]["max_abs_dnl_lsb"])


def figures(arrival_ps: dict, nodes: list) -> dict:
    """This test's own LSB, DNL, INL: from arrivals in ps, node order."""
    t = np.array([arrival_ps[n] for n in nodes], float)
    k = np.arange(t.size)
    lsb = (t[-1] - t[0]) / (t.size - 1)
    dnl = np.diff(t) / lsb - 1
    worst = int(np.argmax(np.abs(dnl)))
    a, b = np.polyfit(k, t, 1)
    return {"lsb_ps": lsb, "max_abs_dnl_lsb": abs(dnl[worst]),
            "worst_bin": f"{nodes[worst]}-{nodes[worst + 1]}",
            "max_abs_inl_endpoint_lsb": np.abs((t - t[0]) / lsb - k).max(),
            "max_abs_inl_bestfit_lsb": np.abs((t - (b + a * k)) / a).max()}


def assert_edge(got: dict, want: dict, goal: float) -> None:
    # metrics.json rounds arrivals to 1e-4 ps: a few 1e-5 LSB on these lines
    assert got["lsb_ps"] == pytest.approx(want["lsb_ps"], abs=1e-3)
    for key in ("max_abs_dnl_lsb", "max_abs_inl_endpoint_lsb", "max_abs_inl_bestfit_lsb"):
        assert got[key] == pytest.approx(want[key], abs=1e-3), key
    assert got["worst_bin"] == want["worst_bin"]
    assert got["dnl_ok"] is bool(want["max_abs_dnl_lsb"] < goal)


def read_metrics(run) -> dict:
    return json.loads(run.files["metrics"].read_text())


@pytest.mark.parametrize("which", RUNS)
def test_design_section_is_the_arrivals_recomputed(which, request):
    run = request.getfixturevalue(which)
    m = read_metrics(run)
    d, goal = m["design"], spec_goal()
    assert d["dnl_goal_lsb"] == goal and d["checked"] is True
    nodes = m["rise"]["nodes"]
    for e in EDGES:
        assert_edge(d[e], figures(m[e]["pred_ps"], nodes), goal)
        assert_edge(d[e]["spice"], figures(m[e]["spice_ps"], nodes), goal)
    assert d["dnl_ok"] is (d["rise"]["dnl_ok"] and d["fall"]["dnl_ok"])


def verdict_rows(text: str) -> dict:
    """report.md's verdict table: edge -> its cells."""
    sec = text.split("\n## ")[1]
    assert sec.startswith("Verdict"), "the first section is not the verdict"
    rows = {}
    for line in sec.splitlines():
        cells = [c.strip() for c in line.strip("|").split("|")]
        if cells[0] in EDGES:
            rows[cells[0]] = cells
    return rows


@pytest.mark.parametrize("which", RUNS)
def test_report_opens_with_the_verdict(which, request):
    run = request.getfixturevalue(which)
    d = read_metrics(run)["design"]
    text = run.files["report"].read_text()
    head = text.splitlines()
    assert head[0].startswith("# OBRIN line report") and head[2].startswith("Corner ")
    assert head[4].startswith("## Verdict: max |DNL| < 0.5 LSB")
    rows = verdict_rows(text)
    assert set(rows) == set(EDGES)
    for e in EDGES:
        x, cells = d[e], rows[e]
        word = lambda ok: "pass" if ok else "FAIL"
        assert cells[-1] == f"{word(x['dnl_ok'])} [{word(x['spice']['dnl_ok'])}]"
        assert cells[2] == f"{x['max_abs_dnl_lsb']:.3f} [{x['spice']['max_abs_dnl_lsb']:.3f}]"
        assert cells[3] == f"{x['worst_bin']} [{x['spice']['worst_bin']}]"
        assert cells[4].startswith(f"{x['max_abs_inl_endpoint_lsb']:.3f} ")
        assert cells[5].startswith(f"{x['max_abs_inl_bestfit_lsb']:.3f} ")


def test_line16_misses_the_goal_where_the_issue_saw_it(line16_run):
    """Issue 17 read 1.94 LSB rising at t1-t1_1 on line16 at tt."""
    d = read_metrics(line16_run)["design"]
    assert d["rise"]["worst_bin"] == "t1-t1_1" and not d["rise"]["dnl_ok"]
    assert d["rise"]["max_abs_dnl_lsb"] == pytest.approx(1.94, abs=0.05)
    assert "**The line misses the goal**" in line16_run.files["report"].read_text()


# --- planted lines: the verdict just past the goal each side ------------------

NODES = [f"n{i}" for i in range(5)]


def planted(dnl: list, lsb: float = 10e-12) -> dict:
    """Arrivals (s) of NODES whose DNL per bin is `dnl` (summing to 0)."""
    assert abs(sum(dnl)) < 1e-12
    t = np.concatenate([[0.0], np.cumsum(lsb * (1 + np.array(dnl)))]) + 50e-12
    return dict(zip(NODES, t))


def spread(first: float) -> list:
    return [first] + [-first / 3] * 3


@pytest.mark.parametrize("dnl,ok", [(spread(0.5001), False), (spread(0.4999), True),
                                    (spread(-0.5001), False), ([0.1, -0.6, 0.25, 0.25], False),
                                    ([0.1, -0.4999, 0.2, 0.1999], True)])
def test_verdict_just_past_the_goal_each_side(dnl, ok):
    d = design({"rise": planted(dnl), "fall": planted([0.0] * 4)}, NODES, goal=0.5)
    r = d["rise"]
    k = int(np.argmax(np.abs(dnl)))
    assert r["max_abs_dnl_lsb"] == pytest.approx(abs(dnl[k]), abs=1e-9)
    assert r["worst_bin"] == f"n{k}-n{k + 1}"
    assert r["dnl_ok"] is ok and d["fall"]["dnl_ok"] is True and d["dnl_ok"] is ok


def test_one_bin_failing_is_named_and_the_edges_kept_apart():
    # rise fails in its second bin only; fall passes everywhere
    d = design({"rise": planted([0.1, -0.6, 0.25, 0.25]), "fall": planted([0.3, -0.3, 0.2, -0.2])},
               NODES, spice={"rise": planted([0.1, 0.2, -0.15, -0.15]), "fall": planted([0.0] * 4)},
               goal=0.5)
    assert d["rise"]["worst_bin"] == "n1-n2" and d["rise"]["dnl_ok"] is False
    assert d["rise"]["worst_dnl_lsb"] == pytest.approx(-0.6, abs=1e-9)
    assert d["fall"]["dnl_ok"] is True and d["fall"]["worst_bin"] == "n0-n1"
    assert d["rise"]["spice"]["dnl_ok"] is True and d["rise"]["spice"]["worst_bin"] == "n1-n2"
    assert d["dnl_ok"] is False
    rows = verdict_rows("# t\n\nCorner\n" + "\n".join(verdict_md(d, {"extrapolated": False})))
    assert rows["rise"][-1] == "FAIL [pass]" and rows["fall"][-1] == "pass [pass]"
    assert rows["rise"][3] == "n1-n2 [n1-n2]"
    lines = verdict_lines(d, {"extrapolated": False})
    assert lines[0].endswith(": FAIL")
    assert lines[1].startswith("  rise: FAIL, max |DNL| 0.600 LSB at n1-n2")
    assert lines[2].startswith("  fall: pass, max |DNL| 0.300 LSB at n0-n1")


def with_goal(monkeypatch, goal: float) -> None:
    """spec.toml as read with [goal] max_abs_dnl_lsb = goal."""
    import obrin.spec as spec
    real = spec.load_spec()
    doc = dict(real, goal=dict(real["goal"], max_abs_dnl_lsb=goal))
    monkeypatch.setattr(spec, "load_spec", lambda path=None: doc)


def test_the_goal_is_read_from_the_spec(monkeypatch):
    arr = {"rise": planted(spread(0.35)), "fall": planted(spread(0.25))}
    assert design(arr, NODES)["dnl_ok"] is True
    with_goal(monkeypatch, 0.3)
    d = design(arr, NODES)
    assert d["dnl_goal_lsb"] == 0.3
    assert d["rise"]["dnl_ok"] is False and d["fall"]["dnl_ok"] is True


def test_temperature_outside_the_range_is_in_the_verdict():
    d = design({e: planted([0.0] * 4) for e in EDGES}, NODES, goal=0.5)
    hot = {"extrapolated": True, "temp_c": 150.0}
    assert any("150 C is outside the kit's qualified -40 to 125 C" in ln for ln in verdict_lines(d, hot))
    assert any("**Extrapolation:** 150 C" in ln for ln in verdict_md(d, hot))
    cool = {"extrapolated": False, "temp_c": 125.0}
    assert not any("outside" in ln for ln in verdict_lines(d, cool) + verdict_md(d, cool))


def test_no_check_answer_has_the_design_and_prints_it_first(line_run, corner_lib_dir, tmp_path, capsys):
    rc = main(["line", str(LINE4), "--lib-dir", str(corner_lib_dir), "--run-dir", str(tmp_path / "r"),
               "--no-check"])
    out = capsys.readouterr().out.splitlines()
    assert rc == 0
    m = json.loads((tmp_path / "r" / "metrics.json").read_text())
    d = m["design"]
    assert d["checked"] is False and all("spice" not in d[e] for e in EDGES)
    for e in EDGES:
        assert_edge(d[e], figures(m[e]["pred_ps"], m[e]["nodes"]), spec_goal())
    # the answer alone gives the checked run's verdict
    checked = read_metrics(line_run)["design"]
    for e in EDGES:
        assert d[e]["worst_bin"] == checked[e]["worst_bin"]
        assert d[e]["max_abs_dnl_lsb"] == pytest.approx(checked[e]["max_abs_dnl_lsb"], abs=1e-9)
    assert out[0] == f"obrin: line4 {verdict_lines(d, m['corner'])[0]}"
    assert out[1:3] == verdict_lines(d, m["corner"])[1:3]
    assert out[1].startswith("  rise: ") and out[2].startswith("  fall: ") and "done in" in out[3]


def test_terminal_names_a_temperature_outside_the_range(line_run, tmp_path, capsys, monkeypatch):
    """`obrin line` prints the verdict first, and in it the note on a case
    beyond the kit's temperature range, from the metrics.json the run wrote
    (here line4's, its corner moved to 150 C: a library at 150 C is the
    sweep's to build, and completing it here would change it under the sweep
    tests; tests/test_line.py holds metrics' `extrapolated` to the corner)."""
    import types
    import obrin.flow
    m = read_metrics(line_run)
    m["corner"].update(temp_c=150.0, extrapolated=True)
    path = tmp_path / "metrics.json"
    path.write_text(json.dumps(m))
    run = types.SimpleNamespace(case=line_run.case, run_dir=tmp_path, seconds={"total": 1.0},
                                library=line_run.library, files={"metrics": path})
    monkeypatch.setattr(obrin.flow, "run_line", lambda *a, **k: run)
    assert main(["line", str(LINE4), "--run-dir", str(tmp_path)]) == 0
    out = capsys.readouterr().out.splitlines()
    done = next(i for i, ln in enumerate(out) if "done in" in ln)
    assert out[:done] == [f"obrin: line4 {verdict_lines(m['design'], m['corner'])[0]}"] + \
        verdict_lines(m["design"], m["corner"])[1:]
    assert out[done - 1] == ("  note: 150 C is outside the kit's qualified -40 to 125 C: the cell and "
                             "resistor models are extrapolated there, and so is this verdict")


# --- the DNL plot ---------------------------------------------------------------

def panel(fig, title: str):
    axes = [ax for ax in fig.axes if ax.get_title().startswith(title)]
    assert len(axes) == 1, [ax.get_title() for ax in fig.axes]
    return axes[0]


def line_labelled(ax, label: str):
    found = [ln for ln in ax.get_lines() if ln.get_label() == label]
    assert len(found) == 1, [ln.get_label() for ln in ax.get_lines()]
    return found[0]


@pytest.mark.parametrize("goal", [None, 0.3])
def test_dnl_plot_draws_the_goal_from_the_spec(line_run, goal, monkeypatch):
    if goal is not None:
        with_goal(monkeypatch, goal)
    want = goal if goal is not None else spec_goal()
    fig = linearity_figure(line_run)
    for e in EDGES:
        ax = panel(fig, f"DNL per bin ({e})")
        ys = sorted(float(ln.get_ydata()[0]) for ln in ax.get_lines() if ln.get_gid() == GOAL_GID)
        assert ys == [-want, want]


def test_dnl_plot_draws_the_answers_error_and_best_fit(line_run):
    from obrin.line.metrics import linearity
    run = line_run
    nodes = run.case.node_names
    fig = linearity_figure(run)
    for e in EDGES:
        ls = linearity(run.spice.arrival[e], nodes)
        lp = linearity(run.predictions[run.answer].arrival[e], nodes)
        inl = panel(fig, f"INL per node ({e})")
        assert line_labelled(inl, f"{run.answer} best-fit").get_ydata() == pytest.approx(
            lp.inl_bestfit, abs=1e-12)
        assert line_labelled(inl, "ngspice best-fit").get_ydata() == pytest.approx(ls.inl_bestfit, abs=1e-12)
        err = panel(fig, f"{run.answer} - ngspice ({e})")
        bars = [c for c in err.containers if c.get_label() == "DNL error per bin"]
        assert len(bars) == 1
        assert [b.get_height() for b in bars[0]] == pytest.approx(lp.dnl - ls.dnl, abs=1e-12)
        # bin k between nodes k and k + 1
        assert [b.get_x() + b.get_width() / 2 for b in bars[0]] == pytest.approx(
            np.arange(len(lp.dnl)) + 0.5, abs=1e-12)
        assert line_labelled(err, "INL end-point error").get_ydata() == pytest.approx(
            lp.inl_endpoint - ls.inl_endpoint, abs=1e-12)
        assert line_labelled(err, "INL best-fit error").get_ydata() == pytest.approx(
            lp.inl_bestfit - ls.inl_bestfit, abs=1e-12)


# --- the tap waves -------------------------------------------------------------------

@pytest.mark.parametrize("which", RUNS)
def test_answer_waves_end_where_their_solve_ended(which, request):
    run = request.getfixturevalue(which)
    sol = run.csm
    fig = waves_figure(run)
    cut = 0
    for ax, e in zip(fig.axes, EDGES):
        assert ax.get_title().startswith(e)
        for n, (first, last) in sol.solved[e].items():
            ln = [x for x in ax.get_lines() if x.get_gid() == f"answer:{n}"]
            assert len(ln) == 1, n
            x = np.asarray(ln[0].get_xdata()) / 1e12 + sol.t_in       # back to the solver's time
            assert x.size > 10 and x.min() >= first - 1e-15 and x.max() <= last + 1e-15, n
            # past its span the recorded wave is held, not solved: flat to the bit
            held = sol.waves[e][n][sol.time > last]
            assert held.size == 0 or np.all(held == held[0]), n
            # the solver stopped short of the plotted window on this node
            span = (1.3 * max(run.spice.arrival[e].values()) + 0.1e-9) + sol.t_in
            cut += last < span - 10e-12
            end = [x for x in ax.get_lines() if x.get_gid() == f"answer_end:{n}"]
            assert len(end) == 1 and end[0].get_xdata()[0] == ln[0].get_xdata()[-1]
    assert cut > 0, "no wave was cut: the test would pass a plot that holds them"


def test_tap_waves_keep_their_colours_apart(line16_run):
    fig = waves_figure(line16_run)
    ax = fig.axes[0]
    colours = {ln.get_gid(): ln.get_color() for ln in ax.get_lines()
               if (ln.get_gid() or "").startswith("ngspice:")}
    assert len(colours) == 17
    assert len(set(map(tuple, colours.values()))) == 17
    names = {t.get_text().strip() for t in ax.texts}
    assert {g.split(":")[1] for g in colours} <= names
    # the taps in colour, thick; an interpolated node grey and thin; the 50 % line drawn
    from matplotlib.colors import to_rgba
    from obrin.report.plots import HALF_GID, INTERPOLATED_COLOUR
    taps = set(line16_run.case.taps)
    for ln in ax.get_lines():
        gid = ln.get_gid() or ""
        if gid.startswith("ngspice:"):
            n = gid.split(":")[1]
            grey = to_rgba(ln.get_color())[:3] == to_rgba(INTERPOLATED_COLOUR)[:3]
            assert grey is (n not in taps) and (ln.get_linewidth() > 2) is (n in taps), n
    half = [ln for ln in ax.get_lines() if ln.get_gid() == HALF_GID]
    assert len(half) == 1 and half[0].get_ydata()[0] == pytest.approx(0.5 * line16_run.case.corner.vdd, abs=1e-9)


# --- the solver's time: compiling apart from solving ---------------------------------

@pytest.mark.parametrize("which", RUNS)
def test_compile_time_is_reported_apart(which, request):
    run = request.getfixturevalue(which)
    a = read_metrics(run)["answer_solver"]
    assert a["compile_s"] >= 0 and a["solve_s"] > 0
    assert a["compile_s"] + a["solve_s"] == pytest.approx(a["runtime_s"], abs=1e-9)
    text = run.files["report"].read_text()
    assert (f"Solve {a['solve_s'] * 1e3:.0f} ms, and before it {a['compile_s'] * 1e3:.0f} ms of "
            f"numba") in text


def test_a_warm_solver_compiles_nothing_and_a_cold_one_says_so(line_run, tmp_path):
    """In a fresh process with an empty numba cache the first answer compiles
    its loop (seconds) and reports it as compile_s; a second answer in the
    same process compiles nothing."""
    script = f"""
import json, pickle
from obrin.line.answer import answer_line
from obrin.library import open_library
from obrin.kit.pdk import load_kit
from obrin.geometry.case import load_case
case = load_case({str(LINE4)!r})
from obrin.kit.layers import read_tech_lef
from obrin.rcnet.build import build_line
from obrin.liberty.model import pin_cap_table
lib = open_library({str(line_run.library.path)!r}, load_kit(), case.corner)
line = build_line(case, read_tech_lef(lib.kit.tech_lef), lib.rppd(case.rppd_w_um, case.rppd_l_um),
                  pin_cap_table(lib.liberty))
out = []
for _ in range(2):
    s = answer_line(line, lib.csm, case.corner.vdd)[0].solution
    out.append(dict(compile_s=s.options["compile_s"], runtime_s=s.runtime_s, kernel_s=s.options["kernel_s"]))
print(json.dumps(out))
"""
    env = dict(os.environ, NUMBA_CACHE_DIR=str(tmp_path / "numba"))
    p = subprocess.run([sys.executable, "-c", script], env=env, capture_output=True, text=True,
                       timeout=600)
    assert p.returncode == 0, p.stderr
    cold, warm = json.loads(p.stdout.strip().splitlines()[-1])
    assert cold["compile_s"] > 1.0 and cold["compile_s"] > 0.5 * cold["runtime_s"], cold
    assert cold["kernel_s"] < cold["compile_s"], cold      # the loop's own time, compile apart
    assert warm["compile_s"] == 0.0, warm


# --- the files the run wrote ---------------------------------------------------------

@pytest.mark.parametrize("which", RUNS)
def test_report_lists_every_file_the_run_wrote(which, request):
    run = request.getfixturevalue(which)
    text = run.files["report"].read_text()
    sec = text.split("\n## Files of this run\n")[1]
    listed = [ln.split("|")[1].strip() for ln in sec.splitlines() if ln.startswith("| ")][1:]
    assert f"{run.case.name}.sdf" in listed and f"{run.case.name}.spef" in listed
    on_disk = {p.name + ("/" if p.is_dir() else "") for p in run.run_dir.iterdir()
               if not p.name.startswith(".")}
    assert set(listed) == on_disk


def test_a_report_names_the_library_relative_to_where_the_command_ran(line_run, monkeypatch, tmp_path):
    """report.md wrote the library's absolute path, this machine's (issue 46,
    item 13): under the folder the command ran in it is named relative to
    it; elsewhere as it is."""
    import json
    from obrin.files import shown_path
    from obrin.report.report import report_md
    lib = line_run.library.path
    m = json.loads((line_run.run_dir / "metrics.json").read_text())
    monkeypatch.chdir(lib.parent)
    assert shown_path(lib) == lib.name
    assert f"Cells and rppd from the library `{lib.name}`:" in report_md(line_run, m, {})
    monkeypatch.chdir(tmp_path)
    assert shown_path(lib) == str(lib)
    assert f"Cells and rppd from the library `{lib}`:" in report_md(line_run, m, {})
