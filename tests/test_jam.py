"""A line that jams is named (issue 6, item 3): tests/cases/jam2 (line4 with
2 rppd between taps) does not switch on the rising edge. The answer says so,
names the edge, the stuck taps with their voltages and what to change in the
case; those voltages are held against the project's direct ngspice deck of
the same line; a line that is only slow is not called a jam; a line that
switches raises nothing; `obrin line` stops cleanly."""
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from obrin import ObrinError
from obrin.cli import main
from obrin.dcalc.csm import CsmError
from obrin.line.csm_line import line_load_models, solve_line_csm
from obrin.line.jam import JAM_DV, LineJamError, LineSlowError, stuck_verdict
from obrin.geometry.case import load_case
from obrin.kit.layers import read_tech_lef
from obrin.line.answer import answer_line, ladder_nets, line_drivers_csm
from obrin.line.spice_ref import line_stimulus, run_line_waves
from obrin.rcnet.build import build_line
from obrin.spice.deck import spice_node

CASES = Path(__file__).parent / "cases"
REPO = Path(__file__).resolve().parents[1]
EDGES = ("rise", "fall")
# V: the answer's stuck voltages against ngspice. A jam is a DC state, set
# by the cells' DC current tables (10 mV grid, bilinear) and the ladder's
# DC resistance; measured when written: 0.3 mV at worst
STUCK_ABS_V = 0.01
SHORT_T_STOP = 300e-12   # s: line4's t4 crosses mid-swing at about 550 ps


@pytest.fixture(scope="module")
def jam_case():
    return load_case(CASES / "jam2")


@pytest.fixture(scope="module")
def jam_line(jam_case, corner_lib):
    """jam2's line from the session's corner library (line4's corner and
    rppd: it needs nothing more)."""
    pins = {(c.name, p.name): p.capacitance for c in corner_lib.liberty.cells.values()
            for p in c.inputs}
    return build_line(jam_case, read_tech_lef(corner_lib.kit.tech_lef),
                      corner_lib.rppd(jam_case.rppd_w_um, jam_case.rppd_l_um), pins)


@pytest.fixture(scope="module")
def jam_error(jam_line, corner_lib):
    with pytest.raises(LineJamError) as e:
        answer_line(jam_line, corner_lib.csm, jam_line.case.corner.vdd)
    return e.value


def _dense(line, models, **kw):
    """The full-network dense solve (solve_line_csm), as test_banded runs it."""
    case = line.case
    nets = ladder_nets(line)
    nodes = {n: line.measure_pin(n) for n in case.node_names}
    loads = line_load_models(line, {case.tap_buffer_cell: models[case.tap_buffer_cell]},
                             list(nodes.values()))
    pins = {p for net in nets for p in net.loads}
    caps = {e: {p: 0.0 for p in pins} for e in EDGES}
    return solve_line_csm(nets, line.joins, caps, line_drivers_csm(line), "in",
                          case.input_slew_ps * 1e-12, case.corner.vdd, nodes, models,
                          driver_input="csm", load_models=loads, taps=case.taps, **kw)


@pytest.fixture(scope="module")
def spice_final(jam_line, corner_lib, tmp_path_factory):
    """Each node's voltage at the end of the rising edge's window of the
    direct ngspice deck (obrin.line.spice_ref; run_line_spice itself stops
    at 'not settled'), and its drift over the window's last 300 ps."""
    case = jam_line.case
    w = run_line_waves(corner_lib.kit, jam_line, tmp_path_factory.mktemp("jam2_spice"))
    t = w["time"]
    rise = t < line_stimulus(case)["t_fall0"]
    t_end = t[rise][-1]
    out = {}
    for n in case.node_names:
        v = w[f"v({spice_node(jam_line.measure_pin(n))})"]
        out[n] = (float(v[rise][-1]), float(abs(v[rise][-1] - np.interp(t_end - 300e-12, t, v))))
    return out


# ------------------------------------------------------------ (a) the jam named

def test_jam_error_names_edge_taps_voltages_and_fix(jam_error, jam_case):
    e = jam_error
    msg = str(e)
    print(f"\n{msg}")
    assert isinstance(e, CsmError) and isinstance(e, ObrinError)
    # the falling edge switches: from a quiet high start ngspice takes every
    # node of jam2 to 0 V too (checked when written, an ad hoc deck)
    assert e.edges == ["rise"]
    assert msg.startswith(f"case jam2 ({jam_case.path}): the line does not switch on the rise edge")
    assert set(e.stuck["rise"]) == set(jam_case.node_names)
    for tap in jam_case.taps:
        assert f"{tap} {e.stuck['rise'][tap]:.3f} V" in msg
    assert "[ladder] interpolation, now 2" in msg
    assert "longer rppd_l_um or narrower rppd_w_um, now 0.5 / 0.5 um" in msg
    assert "stronger stage cell ([line] stage_cell, now sg13g2_buf_2)" in msg
    assert "t_stop" not in msg
    assert max(e.moved["rise"].values()) < JAM_DV


def test_dense_solver_names_the_same_jam(jam_line, corner_lib, jam_error):
    """The full-network dense solve: the same verdict and the same stuck
    voltages as the answer's banded solve (the same equations)."""
    with pytest.raises(LineJamError) as ei:
        _dense(jam_line, corner_lib.csm)
    e = ei.value
    assert e.edges == ["rise"] and "raise t_stop" not in str(e)
    assert "the line does not switch on the rise edge" in str(e)
    for n, v in jam_error.stuck["rise"].items():
        assert e.stuck["rise"][n] == pytest.approx(v, abs=1e-3)   # V


# ------------------------------------------------- (b) the stuck voltages held

def test_stuck_voltages_match_ngspice(jam_error, spice_final, jam_case):
    """Every stuck node (the taps and the nodes between them) against the
    direct ngspice run of the same line, within STUCK_ABS_V."""
    vdd = jam_case.corner.vdd
    got = jam_error.stuck["rise"]
    print("\nnode   answer V   ngspice V   diff mV")
    for n in jam_case.node_names:
        ref, drift = spice_final[n]
        print(f"{n:6s} {got[n]:9.4f} {ref:11.4f} {(got[n] - ref) * 1e3:9.2f}")
    # ngspice agrees it is a jam: settled, t1 below the mid-point
    assert spice_final["t1"][0] < 0.5 * vdd
    assert max(d for _, d in spice_final.values()) < JAM_DV
    for n in jam_case.node_names:
        assert got[n] == pytest.approx(spice_final[n][0], abs=STUCK_ABS_V), n   # V


# ------------------------------------------------- (c) slow is not a jam

def test_slow_line_is_not_called_a_jam(line_run):
    """line4 asked with too short a t_stop: the nodes are moving, the error
    names them and how fast, and it is not a jam."""
    line, models = line_run.line, line_run.csm_models
    with pytest.raises(LineSlowError) as ei:
        answer_line(line, models, line.case.corner.vdd, t_stop=SHORT_T_STOP)
    e = ei.value
    msg = str(e)
    print(f"\n{msg}")
    assert not isinstance(e, LineJamError)
    assert msg.startswith("case line4 (") and "slow, not jammed" in msg
    assert set(e.edges) == set(EDGES)
    for edge in EDGES:
        assert "t1" in e.moving[edge]
        for n, (v, rate, v_late) in list(e.moving[edge].items())[:8]:
            assert f"{n} {v:.3f} V moving {rate * 1e-9:+.3g} V/ns" in msg
        v, rate, v_late = e.moving[edge]["t1"]
        assert (rate > 0) == (edge == "rise") and abs(v_late - v) > JAM_DV
    assert "raise t_stop" not in msg


def test_slow_line_is_solved_again_with_twice_the_time(line_run):
    """The answer's own remedy (a mos_ss line at 1.08 V, -40 C outlasts the
    solver's first span): line4 asked with the short span and two retries
    ends at 2 or 4 x that span with the arrivals of the default span; with
    none it stays slow (above)."""
    from obrin.line.answer import SLOW_RETRIES
    line, models = line_run.line, line_run.csm_models
    vdd = line.case.corner.vdd
    (a,) = answer_line(line, models, vdd, t_stop=SHORT_T_STOP, slow_retries=SLOW_RETRIES)
    assert a.solution.options["t_stop"] in (2 * SHORT_T_STOP, 4 * SHORT_T_STOP)
    (ref,) = answer_line(line, models, vdd)
    for edge in EDGES:
        for n, t in ref.arrival[edge].items():
            assert a.arrival[edge][n] == pytest.approx(t, abs=0.01e-12), (edge, n)   # s
    with pytest.raises(LineSlowError):
        answer_line(line, models, vdd, t_stop=SHORT_T_STOP / 8, slow_retries=1)


def test_dense_solver_slow_line_is_not_a_jam(line_run):
    with pytest.raises(LineSlowError) as ei:
        _dense(line_run.line, line_run.csm_models, t_stop=SHORT_T_STOP)
    assert "t1" in ei.value.moving["rise"] and "raise t_stop" not in str(ei.value)


@pytest.mark.parametrize("factor,jam", [(0.99, True), (1.01, False)])
def test_jam_limit_just_inside_and_just_past(factor, jam):
    """A stuck node that moves just under JAM_DV over the extra time holds
    still; just over, the line is slow."""
    t = np.linspace(0.0, 2e-9, 2001)
    creep = np.clip((t - 1e-9) / 1e-9, 0.0, 1.0) * factor * JAM_DV
    waves = {"rise": {"t1": 0.49 + creep, "t2": 0.17 + 0.5 * creep}}
    err = stuck_verdict(t, waves, 1e-9, 1e-9, taps=["t1", "t2"])
    assert isinstance(err, LineJamError) == jam and isinstance(err, LineSlowError) != jam
    if jam:
        assert err.stuck["rise"]["t1"] == pytest.approx(0.49 + factor * JAM_DV, abs=1e-9)  # V
    else:
        assert list(err.moving["rise"]) == ["t1"]     # t2 moved under the limit


# ------------------------------------------------- (d) a line that switches

def test_line_that_switches_raises_nothing(line_run):
    line = line_run.line
    a, = answer_line(line, line_run.csm_models, line.case.corner.vdd)
    for e in EDGES:
        assert all(np.isfinite(v) for v in a.arrival[e].values())


# ------------------------------------------------- obrin line on the jam

def test_obrin_line_stops_on_the_jam_and_writes_nothing(tmp_path, corner_lib_dir, corner_lib,
                                                        capsys):
    run = tmp_path / "run"
    rc = main(["line", str(CASES / "jam2"), "--run-dir", str(run), "--lib-dir",
               str(corner_lib_dir)])
    err = capsys.readouterr().err
    assert rc == 1 and err.startswith("obrin: error: case jam2 (")
    assert "the line does not switch on the rise edge" in err and "Traceback" not in err
    assert not run.exists()


def test_obrin_line_on_the_jam_keeps_an_earlier_result(tmp_path, corner_lib_dir, corner_lib):
    """The command as a user runs it, into a folder an earlier run of the
    same case file filled (the case then had 4 rppd between taps, and
    switched; a result of another case file is refused before any run):
    exit 1, one error line, nothing of this run left, the earlier result and
    the user's own file kept."""
    from obrin.runfolder import read_run
    run = tmp_path / "run"
    case = tmp_path / "jam2" / "case.toml"
    case.parent.mkdir()
    text = (CASES / "jam2" / "case.toml").read_text()
    case.write_text(text.replace("interpolation = 2 ", "interpolation = 4 ", 1))
    argv = ["--run-dir", str(run), "--lib-dir", str(corner_lib_dir), "--no-check"]
    assert main(["line", str(case.parent), *argv]) == 0
    before = read_run(run)
    earlier = {n: (run / n).read_bytes() for n in before["outputs"]}
    (run / "notes.txt").write_text("mine\n")
    case.write_text(text)
    p = subprocess.run([sys.executable, "-m", "obrin.cli", "line", str(case.parent), *argv],
                       cwd=REPO, capture_output=True, text=True)
    assert p.returncode == 1, p.stderr
    lines = p.stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("obrin: error: case jam2 ("), p.stderr
    assert "does not switch" in lines[0] and "Traceback" not in p.stderr
    assert sorted(x.name for x in run.iterdir()) == sorted(["notes.txt", "run.json", *before["outputs"]])
    assert read_run(run) == before and {n: (run / n).read_bytes() for n in before["outputs"]} == earlier


CROSS = Path(__file__).parent / "cases" / "line4_ss_bcs"


@pytest.fixture(scope="module")
def cross_lib(sweep_lib_root):
    """line4_ss_bcs's corner library (mos_ss / res_bcs / 125 C / 1.08 V: the
    line's cells and its rppd) in the sweeps' library folder: its cells'
    part is the one the sweep's point mos_ss/1.08/125 (res_wcs) answers
    from, built by whichever comes first."""
    from obrin.library import ensure_library, line_needs
    case = load_case(CROSS)
    return ensure_library(case, lib_dir=sweep_lib_root, needs=line_needs(case))


@pytest.fixture(scope="module")
def cross_line(cross_lib):
    case = load_case(CROSS)
    pins = {(c.name, p.name): p.capacitance for c in cross_lib.liberty.cells.values() for p in c.inputs}
    return build_line(case, read_tech_lef(cross_lib.kit.tech_lef),
                      cross_lib.rppd(case.rppd_w_um, case.rppd_l_um), pins)


def test_crossed_corner_loads_and_its_jam_is_named(cross_lib, tmp_path, obrin_cli):
    """A crossed pair (spec.toml [corners] cross): line4 at mos_ss with
    res_bcs (125 C, 1.08 V) is read, and `obrin line` names the jam."""
    c = load_case(CROSS).corner
    assert (c.mos, c.res) == ("mos_ss", "res_bcs")
    rc, out, err = obrin_cli(["line", CROSS, "--no-check", "--run-dir", tmp_path / "run",
                              "--lib-dir", cross_lib.path])
    assert rc == 1 and "the line does not switch" in err, (rc, err[-400:])
    assert f"case line4_ss_bcs ({CROSS / 'case.toml'})" in err


def test_crossed_corner_jam_held_against_ngspice(cross_line, cross_lib, tmp_path):
    """The stuck voltages of the crossed corner's jam against the project's
    direct ngspice deck of the same line, within STUCK_ABS_V like jam2's:
    ngspice jams too (t1 held below mid-supply, every node still), and each
    node the answer names stuck sits where ngspice leaves it."""
    case = cross_line.case
    with pytest.raises(LineJamError) as ei:
        answer_line(cross_line, cross_lib.csm, case.corner.vdd)
    e = ei.value
    w = run_line_waves(cross_lib.kit, cross_line, tmp_path / "spice")
    t = w["time"]
    st = line_stimulus(case)
    print("\nedge node   answer V   ngspice V   diff mV")
    for edge in e.edges:
        sel = (t < st["t_fall0"]) if edge == "rise" else (t >= st["t_fall0"])
        t_end = t[sel][-1]
        for n, v in e.stuck[edge].items():
            wv = w[f"v({spice_node(cross_line.measure_pin(n))})"]
            ref, drift = float(wv[sel][-1]), float(abs(wv[sel][-1] - np.interp(t_end - 300e-12, t, wv)))
            print(f"{edge:4s} {n:6s} {v:9.4f} {ref:11.4f} {(v - ref) * 1e3:9.2f}")
            assert drift < JAM_DV, (edge, n, drift)
            assert v == pytest.approx(ref, abs=STUCK_ABS_V), (edge, n)   # V
    assert "rise" in e.edges and e.stuck["rise"]["t1"] < 0.5 * case.corner.vdd


def test_a_jam_and_a_slow_line_cross_a_process_pool_whole():
    """A verdict raised in a pool worker reaches the parent as itself (its
    edges, nodes and message), not as a pool that broke: an exception pickles
    by its message alone unless it says how to be made again."""
    import pickle
    from obrin.line.jam import LineJamError, LineSlowError
    slow = LineSlowError(["rise"], {"rise": {"t1": (0.5, 1e6, 0.6)}}, 1e-9, 2e-9, 5e-11)
    jam = LineJamError(["fall"], {"fall": {"t1": 0.1, "t1_1": 0.2}}, {"fall": {"t1": 1e-7, "t1_1": 2e-7}},
                       1e-9, 2e-9, 5e-11, ["t1"])
    for e in (slow, jam):
        back = pickle.loads(pickle.dumps(e))
        assert type(back) is type(e) and str(back) == str(e) and back.edges == e.edges
