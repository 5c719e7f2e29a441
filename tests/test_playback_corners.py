"""The driver models played back in ngspice away from tt (issue 48).

At mos_ss/res_wcs/125 C/1.08 V and mos_ff/res_bcs/-40 C/1.32 V the
current-source models' behavioural netlists never switched in a batch deck:
ngspice aborted the transient (time step too small at 13 fs, the 1 pF dv/dt
sensors' branch current) with exit 0, `linearize` stretched the first point
over the whole run, and the flat table was read as a pin that never crossed,
which ended the whole checked run. Here:

- line4 at the sweep's two extremes (spec.toml [sweep] extremes, each MOS
  section with its [corners] pair) through the checked flow from the
  sweep's libraries: every playback row measured, the CSM gate within its
  limits, report.md and metrics.json holding the figures; the gate just
  inside and just past on each side, relative and absolute branch, on the
  rows measured there;
- a case whose pin never makes its edge, and a deck whose run fails, are
  FAIL rows naming cell, net, edge and the voltages reached, and the checked
  run still writes its answer, report.md and metrics.json and exits 1;
- a run ngspice aborted (exit 0, a full-length flat table) is an error;
- a run waiting for a library's lock names the holder and since when.
"""
import json
import os
import re
import subprocess
import sys
import textwrap
from types import SimpleNamespace

import pandas as pd
import pytest

from obrin.checks.driver_models import (CSM_SLEWS, EDGES, LOADS, TAP_NETS, DriverModelCheck,
                                        _play_pair, _rows, load_net)
from obrin.dcalc.playback import PlayCase, not_measured, play, transistor_driver
from obrin.kit.corner import Corner
from obrin.kit.pdk import load_kit
from obrin.spec import limits, load_spec

INV = "sg13g2_inv_1"
REPO = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def _corner_case(tmp_path, mos: str, res: str, vdd: float, temp: float):
    """line4's case file at another corner (only [corner] and its name
    changed), written under tmp_path."""
    text = open(os.path.join(REPO, "tests", "cases", "line4", "case.toml")).read()
    name = f"line4_{mos}_{res}"
    for key, val in (("name", f'"{name}"'), ("mos", f'"{mos}"'), ("res", f'"{res}"'),
                     ("temp_c", f"{temp!r}"), ("vdd", f"{vdd!r}")):
        text, n = re.subn(rf"^{key} = .*$", f"{key} = {val}", text, count=1, flags=re.M)
        assert n == 1, key
    d = tmp_path / name
    d.mkdir()
    (d / "case.toml").write_text(text)
    return d


def _extremes():
    """The sweep's extremes as (mos, res, vdd, temp): spec.toml [sweep]
    extremes, each MOS section with its [corners] pair."""
    spec = load_spec()
    pair = dict(spec["corners"]["pairs"])
    return [(m, pair[m], float(v), float(t)) for m, v, t in spec["sweep"]["extremes"]]


@pytest.fixture(scope="module", params=range(2), ids=("slow_end", "fast_end"))
def extreme_run(request, tmp_path_factory, sweep16, sweep_lib_root):
    """line4 checked at one of the sweep's extremes, from the libraries the
    sweep's CI sample built there (sweep16 holds both points)."""
    from obrin.flow import run_line
    mos, res, vdd, temp = _extremes()[request.param]
    tmp = tmp_path_factory.mktemp(f"extreme_{mos}")
    case = _corner_case(tmp, mos, res, vdd, temp)
    run = run_line(case, run_dir=tmp / "run", lib_dir=sweep_lib_root, methods=())
    return run


def test_the_extremes_are_the_slow_and_fast_ends_and_not_tt():
    ex = _extremes()
    assert [e[:2] for e in ex] == [("mos_ss", "res_wcs"), ("mos_ff", "res_bcs")]
    assert ex[0][2] < 1.2 < ex[1][2] and ex[0][3] > 27.0 > ex[1][3]


def test_every_playback_row_is_measured_at_the_extreme(extreme_run):
    """Both current-source models the line uses (buf_2, inv_1) on 4 and 30
    fF and the tap nets t1, t2, three slews, both edges: every case measured
    and within 5 % or 2 ps of the transistor cell; the Thevenin arcs of the
    run's Liberty measured too (their gate is unmet.toml's)."""
    chk = extreme_run.driver_check
    assert chk.rows.why.eq("").all(), chk.rows[chk.rows.why != ""].why.tolist()[:3]
    assert set(chk.cells["csm"]) == {"sg13g2_buf_2", INV}
    for cell in chk.cells["csm"]:
        g = chk.gate("csm", cell)
        assert len(g.rows) == (len(LOADS) + TAP_NETS) * len(CSM_SLEWS) * 2 * 2
        assert g.ok, [g.describe(r) for r in g.failures]
        assert max(r.ratio for r in g.rows) < 0.2      # a factor of 2 or a swapped edge lands far out
    th = chk.rows[chk.rows.model == "thevenin"]
    assert len(th) > 0 and th.ratio.notna().all() and (th.ratio < float("inf")).all()


def test_metrics_and_report_hold_the_extreme_playback(extreme_run):
    """metrics.json and report.md read back against the run's own rows at
    the extreme: each CSM cell's worst error, verdict, no case unmeasured;
    the csm_playback gate passes and the run's exit (from metrics.json) is
    0 unless a gate outside unmet.toml fails."""
    from obrin.cli import line_exit
    m = json.loads((extreme_run.run_dir / "metrics.json").read_text())
    assert m["corner"]["mos"] == extreme_run.case.corner.mos
    d = m["driver_models"]
    s = extreme_run.driver_check.summary("csm").set_index("cell")
    md = (extreme_run.run_dir / "report.md").read_text()
    sec = md.split("## Driver models played back in ngspice")[1].split("\n## ")[0]
    for cell, row in d["csm"].items():
        assert row["ok"] is True and row["not_measured"] == 0 and row["why"] == ""
        assert row["worst_err_ps"] == pytest.approx(s.loc[cell, "worst_err_ps"], abs=1e-3)
        line = next(l for l in sec.splitlines() if l.startswith(f"| {cell} |"))
        cols = [c.strip() for c in line.strip("|").split("|")]
        assert float(cols[2]) == pytest.approx(row["worst_err_ps"], abs=1e-3) and cols[-1] == "pass"
    assert "not measured" not in sec
    assert m["gates"]["csm_playback"]["ok"] is True
    held = [k for k, g in m["gates"].items() if not g["ok"] and not g.get("unmet")]
    assert line_exit(m, open(os.devnull, "w")) == (1 if held else 0)
    # every miss there is a listed one (at the slow end the answer's 0.5 ps:
    # unmet.toml answer_node_error_every_corner)
    assert held == [], held


def _row_on(chk: DriverModelCheck, branch: str) -> int:
    """The index of a CSM row whose tolerance is on `branch` (rel: 5 % of
    the cell's value, past 2 ps; abs: 2 ps)."""
    r = chk.rows[chk.rows.model == "csm"]
    rel = 0.05 * r.cell_ps.abs() > 2.0
    pick = r[rel] if branch == "rel" else r[~rel]
    assert len(pick), f"no row on the {branch} branch"
    return pick.index[len(pick) // 2]


@pytest.mark.parametrize("branch", ("rel", "abs"))
@pytest.mark.parametrize("side", (1, -1))
def test_gate_just_inside_and_past_at_the_extreme(extreme_run, branch, side):
    """On the rows measured at the extreme, one row moved to just inside
    and just past its tolerance on each side, on the relative branch (a
    value past 40 ps) and the absolute (under 40 ps): inside passes, past
    fails on that row alone, through the gate the flow calls."""
    chk = extreme_run.driver_check
    lim = limits()
    i = _row_on(chk, branch)
    ref = chk.rows.loc[i, "cell_s"]
    tol = max(lim["node_rel"] * abs(ref), lim["node_abs_ps"] * 1e-12)
    assert bool(tol > lim["node_abs_ps"] * 1e-12) is (branch == "rel")
    for factor, ok in ((0.999, True), (1.001, False)):
        rows = chk.rows.copy()
        others = rows.index != i
        rows.loc[others, "model_s"] = rows.loc[others, "cell_s"]
        rows.loc[i, "model_s"] = ref + side * factor * tol
        moved = DriverModelCheck(rows, chk.cells)
        g = moved.gate("csm")
        assert g.ok is ok
        if not ok:
            r = rows.loc[i]
            assert [x.item for x in g.failures] == [
                f"{r.arc} {r.load} slew {r.slew_ps:.0f}ps {r.out_edge} {r.term}"]


# ------------------------------------------------- a case or a run that fails

@pytest.fixture(scope="module")
def kit():
    return load_kit()


SS = Corner("mos_ss", "res_wcs", 125.0, 1.08)


def _cases(driver: str):
    """inv_1's four cases on 4 fF at 35 and 170 ps, the model's driver
    replaced by `driver`."""
    net = load_net("Y", 4e-15)
    cell = [PlayCase(net, s, e, "fall" if e == "rise" else "rise", transistor_driver(INV, "A", "Y"))
            for s in (35e-12, 170e-12) for e in EDGES]
    return [(f"{INV} A->Y", c) for c in cell], [driver] * len(cell)


def test_a_pin_that_never_switches_is_a_failing_row_naming_net_edge_and_voltages(kit, tmp_path):
    """A made-up driver that holds its pin at ground through a resistor:
    the rising output cases are not measured, each named with its net, edge
    and the voltages reached; the falling ones (the pin starts at 0, so
    they never fall) too; the transistor cell's cases are measured; the
    gate fails on exactly those rows; the summary, metrics and report say
    not measured, never a number."""
    from obrin.report.driver_models import driver_metrics, driver_section
    cases, drivers = _cases("R_$k $out 0 1k")
    got, ref = _play_pair(kit, SS, INV, cases, drivers, None, kit.prepare_run_dir(tmp_path), 1.5e-9)
    assert all(r.measured for r in ref)
    assert not any(g.measured for g in got)
    for (_, c), g in zip(cases, got):
        assert f"of net {c.net.name}, output {c.out_edge}" in g.why, g.why
        assert re.search(r"\(v from \S+ to \S+ V\)", g.why), g.why
    lim = limits()
    rows = _rows("csm", cases, got, ref, lim["node_rel"], lim["node_abs_ps"] * 1e-12, INV)
    chk = DriverModelCheck(pd.DataFrame(rows), {"csm": [INV]})
    g = chk.gate("csm")
    assert not g.ok and len(g.failures) == len(g.rows) == 8
    assert "not measured" in g.describe(g.worst())
    m = driver_metrics(SimpleNamespace(driver_check=chk, case=SimpleNamespace(taps=["t1", "t2"])))
    row = m["csm"][INV]
    assert row["ok"] is False and row["worst_err_ps"] is None and row["not_measured"] == 4
    assert "no rising crossing" in row["why"] or "no falling crossing" in row["why"]
    assert m["gates"]["csm_playback"]["ok"] is False and "unmet" not in m["gates"]["csm_playback"]
    text = "\n".join(driver_section({"driver_models": {**m, "gates": {}}}))
    assert re.search(rf"^\| {INV} \| 4 \| not measured \| \| .* \| \| FAIL \|$", text, re.M), text
    assert f"FAIL, not measured: {INV}: 4 of 4 cases" in text


@pytest.mark.parametrize("which", ("model", "cell"))
def test_a_deck_that_fails_leaves_every_case_a_failing_row(kit, tmp_path, which):
    """A deck naming a subcircuit no file holds fails in ngspice: every case
    of that deck is not measured with the run's error, the other deck's are
    measured, and the check goes on."""
    cases, drivers = _cases("X_$k $out $in no_such_subckt")
    if which == "cell":
        cases = [(a, PlayCase(c.net, c.slew, c.in_edge, c.out_edge, "X_$k $out $in no_such_subckt"))
                 for a, c in cases]
        drivers = [transistor_driver(INV, "A", "Y")] * len(cases)
    got, ref = _play_pair(kit, SS, INV, cases, drivers, None, kit.prepare_run_dir(tmp_path), 1.5e-9)
    bad, good = (got, ref) if which == "model" else (ref, got)
    assert all(g.measured for g in good)
    assert all(not b.measured and "ngspice run" in b.why and "failed" in b.why for b in bad), bad[0].why


def test_the_checked_run_is_written_when_a_model_never_switches(tmp_path, monkeypatch, corner_lib,
                                                                corner_lib_dir):
    """line4 checked with every current-source model's playback driver
    replaced (in this test's process) by one that holds its pin, and a
    comparison method that raises: the run writes its answer, report.md and
    metrics.json; csm_playback fails with each model's case named, the
    method's row says why it made no prediction; `obrin line`'s exit from
    that metrics.json is 1."""
    import obrin.checks.driver_models as dm
    import obrin.flow as flow
    from obrin import ObrinError
    from obrin.cli import line_exit
    from obrin.flow import run_line
    from obrin.geometry.case import builtin_case
    monkeypatch.setattr(dm, "csm_driver", lambda sub: "R_$k $out 0 1k")
    real = flow.predict_method

    def predict(run, what, *a):
        if what == "pi/thevenin_ramp":     # a comparison method that cannot finish its edge
            raise ObrinError("rise: t4 did not complete the edge (made up by the test)")
        return real(run, what, *a)
    monkeypatch.setattr(flow, "predict_method", predict)
    run = run_line(builtin_case("line4"), run_dir=tmp_path / "run", lib_dir=corner_lib_dir,
                   methods=("pi/thevenin_ramp",))
    m = json.loads((run.run_dir / "metrics.json").read_text())
    md = (run.run_dir / "report.md").read_text()
    assert m["design"] and (run.run_dir / "nodes.csv").exists()
    g = m["gates"]["csm_playback"]
    assert g["ok"] is False and g["failures"] == g["checked"] and "not measured" in g["worst"]
    for cell in ("sg13g2_buf_2", INV):
        row = m["driver_models"]["csm"][cell]
        assert row["ok"] is False and row["worst_err_ps"] is None and "crossing" in row["why"]
        assert f"FAIL, not measured: {cell}:" in md
    assert m["gates"]["arrival"]["ok"] is True          # the answer's own gates still judged
    # the comparison method that failed is a row saying so, not a lost run
    assert m["method_errors"]["pi/thevenin_ramp"] == {
        "failed": "ObrinError: rise: t4 did not complete the edge (made up by the test)"}
    assert "| pi/thevenin_ramp | no prediction: ObrinError: rise: t4 did not complete" in md
    assert "pi/thevenin_ramp" not in run.predictions
    err = tmp_path / "stderr.txt"
    with open(err, "w") as f:
        assert line_exit(m, f) == 1
    assert "gate csm_playback: FAIL on" in err.read_text()


@pytest.mark.parametrize("unmet", (False, True))
def test_line_exit_from_made_up_metrics(unmet, tmp_path):
    """A failing gate fails the run unless unmet.toml holds it; passing
    gates alone exit 0."""
    from obrin.cli import line_exit
    ok = {"ok": True, "failures": 0, "checked": 3, "worst": "a"}
    bad = {"ok": False, "failures": 1, "checked": 3, "worst": "t1 rise: ..."}
    if unmet:
        bad["unmet"] = "some_row"
    out = tmp_path / "e.txt"
    with open(out, "w") as f:
        assert line_exit({"gates": {"arrival": ok, "x": bad}}, f) == (0 if unmet else 1)
        assert line_exit({"gates": {"arrival": ok}}, f) == 0
    text = out.read_text()
    assert ("listed miss (unmet.toml some_row)" in text) is unmet
    assert ("gate x: FAIL on 1 of 3" in text) is (not unmet)


# ------------------------------------------------------- an aborted ngspice run

STUB = """#!/bin/sh
# stands in for ngspice: the log of a transient that aborted, exit 0, and
# the full-length flat table linearize makes of it
log=""; while [ $# -gt 1 ]; do [ "$1" = "-o" ] && log="$2"; shift; done
cat > "$log" <<'EOF'
doAnalyses: TRAN:  Timestep too small; time = @AT@, timestep = 2.5e-24: trouble with node "v.xcsm_22.x1.v_dout#branch"
tran simulation(s) aborted
EOF
printf ' time            v(a)\\n' > flat.tbl
i=0; while [ $i -le 20 ]; do printf ' %se-10  1.08\\n' $i >> flat.tbl; i=$((i+1)); done
exit 0
"""


def _stub_run(tmp_path, monkeypatch, kit, at: str):
    from obrin.spice.run import run_deck
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    (bin_dir / "ngspice").write_text(STUB.replace("@AT@", at))
    (bin_dir / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_dir}{os.pathsep}{os.environ['PATH']}")
    deck = "* flat\n.control\ntran 1e-10 2e-09\nwrdata flat.tbl v(a)\n.endc\n.end\n"
    return run_deck(kit, kit.prepare_run_dir(tmp_path / "r"), "flat", deck, tables=["flat.tbl"])


@pytest.mark.parametrize("at", ("1.34632e-14", "1.99e-09"))
def test_an_aborted_transient_is_an_error(tmp_path, monkeypatch, kit, at):
    """ngspice exits 0 after `tran simulation(s) aborted` and its table
    still spans the run: run_deck refuses it, naming the abort, whether it
    stopped at the first steps (issue 48's playback) or half a percent
    before the stop time."""
    from obrin.spice.run import SpiceRunError
    with pytest.raises(SpiceRunError, match=r"(?s)failed \(exit 0\).*simulation\(s\) aborted"):
        _stub_run(tmp_path, monkeypatch, kit, at)


def test_an_abort_at_the_stop_time_itself_is_a_finished_run(tmp_path, monkeypatch, kit):
    """ngspice-45 now and then gives up on a last step cut to nothing at
    the stop time (a characterisation deck at mos_ss 27 C, a check deck):
    every point was made, the run stands and its table is read."""
    run = _stub_run(tmp_path, monkeypatch, kit, "2e-09")
    assert run.tables["flat.tbl"]["time"][-1] == pytest.approx(2e-9, abs=1e-15)


# ------------------------------------------------------------ a library's lock

HOLD = """
import sys, time
from pathlib import Path
from obrin.library.store import locked
with locked(Path(sys.argv[1])):
    print("held", flush=True)
    time.sleep(float(sys.argv[2]))
"""


def test_a_run_waiting_for_a_library_lock_names_its_holder(tmp_path, monkeypatch):
    """Another process holds the library's lock: the waiter says whose it
    is (pid, command) and since when, says so again while it waits, and
    says when it has it; not only on a terminal."""
    import io
    import obrin.library.store as store
    lib = tmp_path / "lib"
    lib.mkdir()
    holder = subprocess.Popen([sys.executable, "-c", HOLD, str(lib), "1.5"], stdout=subprocess.PIPE,
                              text=True, cwd=REPO)
    try:
        assert holder.stdout.readline().strip() == "held"
        monkeypatch.setattr(store, "LOCK_SAY_EVERY", 0.5)
        out = io.StringIO()           # not a terminal
        with store.locked(lib, out):
            pass
    finally:
        holder.wait(10)
    text = out.getvalue()
    first = text.splitlines()[0]
    assert f"waiting for its lock, held by pid {holder.pid} (-c {lib} 1.5)" in first, text
    assert re.search(r"holding it since \d{4}-\d\d-\d\d \d\d:\d\d:\d\d \(\d+ s ago\)", first), text
    assert "still waiting" in text and re.search(r"lock taken after \d+ s of waiting", text), text


def test_a_lock_file_without_a_holder_is_said_so(tmp_path):
    import fcntl
    from obrin.library.store import LOCK, lock_holder
    (tmp_path / LOCK).write_text("garbled{")
    fd = os.open(tmp_path / LOCK, os.O_RDONLY)
    try:
        assert lock_holder(fd) == "a process that wrote no name into the lock file"
    finally:
        os.close(fd)
    assert fcntl  # the lock itself is flock's, not the file's text
