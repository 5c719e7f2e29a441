"""The net model x driver model table (metrics.json `method_errors`) and the
calculators behind its rows, each against a simulation of its own:

- full/thevenin_ramp: its converged ramps played back in ngspice on the
  line's linear network (obrin.dcalc.playback.thevenin_line_playback);
- pi/csm: the cell model on a pi against the transistor cell on the same
  pi in ngspice;
- two_pole/csm, elmore/csm: the port models against the full network with
  the same cell models (their moments: tests/test_ports.py);
- the report's reason for the Thevenin ramp: the output stage's holding
  resistance against an ngspice DC run of the whole cell.
"""
import csv
import json

import numpy as np
import pytest

from obrin.checks.gates import rel_abs_gate
from obrin.dcalc.csm_check import TABLE_ABS, TABLE_REL
from obrin.line.csm_pi import simulate_pi
from obrin.dcalc.playback import thevenin_line_playback, transistor_on_net
from obrin.line.methods import ANSWER, METHODS, split_method
from obrin.rcnet.network import RCNet, Resistor
from obrin.spec import limits

EDGES = ("rise", "fall")
FIELDS = ("rise_max_abs_ps", "fall_max_abs_ps", "rise_mean_ps", "fall_mean_ps")


def _table_from_csv(path):
    """method -> the four figures, recomputed from nodes.csv."""
    rows = list(csv.DictReader(path.open()))
    out = {}
    for m in METHODS:
        fig = {}
        for e in EDGES:
            err = np.array([float(r[f"{m}_ps"]) - float(r["spice_ps"]) for r in rows if r["edge"] == e])
            fig[f"{e}_max_abs_ps"] = float(np.abs(err).max())
            fig[f"{e}_mean_ps"] = float(err.mean())
        out[m] = fig
    return out


def _check_table(table, ref):
    for m in METHODS:
        for f in FIELDS:
            # nodes.csv keeps 4 decimals in ps
            assert table[m][f] == pytest.approx(ref[m][f], abs=2e-3), (m, f)


def test_method_errors_in_metrics(line_run):
    m = json.loads(line_run.files["metrics"].read_text())
    table = m["method_errors"]
    assert set(table) == set(METHODS) and ANSWER in table
    for key, row in table.items():
        split_method(key)
        assert set(row) == set(FIELDS), key
    _check_table(table, _table_from_csv(line_run.files["nodes"]))


@pytest.mark.parametrize("fault", ["edges swapped", "max for mean", "rows swapped"])
def test_method_errors_planted_fault_is_caught(line_run, fault):
    m = json.loads(line_run.files["metrics"].read_text())
    table = {k: dict(v) for k, v in m["method_errors"].items()}
    if fault == "edges swapped":
        for row in table.values():
            row["rise_max_abs_ps"], row["fall_max_abs_ps"] = row["fall_max_abs_ps"], row["rise_max_abs_ps"]
    elif fault == "max for mean":
        for row in table.values():
            row["rise_mean_ps"] = row["rise_max_abs_ps"]
    else:
        table["pi/csm"], table["full/csm"] = table["full/csm"], table["pi/csm"]
    with pytest.raises(AssertionError):
        _check_table(table, _table_from_csv(line_run.files["nodes"]))


def test_report_shows_the_table_and_the_thevenin_reason(line_run):
    text = line_run.files["report"].read_text()
    m = json.loads(line_run.files["metrics"].read_text())
    for key, row in m["method_errors"].items():
        assert f"| {key}" in text and f"{row['rise_max_abs_ps']:.2f}" in text, key
    hold = m["thevenin_ramp_hold"]
    assert "Why the Thevenin ramp misses on the ladder" in text
    assert f"{hold['hold_low_ohm']:.0f} ohm (low)" in text
    assert f"rd {hold['rise_rd_ohm']['median']:.0f} ohm rising" in text


def test_the_driver_is_what_misses_not_the_net(line_run):
    """Same net model, the driver swapped: the Thevenin ramp's error is many
    times the cell model's on every net model that keeps the ladder."""
    t = json.loads(line_run.files["metrics"].read_text())["method_errors"]
    for net in ("full", "two_pole", "elmore"):
        for e in EDGES:
            assert t[f"{net}/thevenin_ramp"][f"{e}_max_abs_ps"] > 20 * t[f"{net}/csm"][f"{e}_max_abs_ps"]


def test_port_models_within_solver_budget_of_the_full_network(line_run):
    """With the same cell models, the nets' port models move no node by more
    than the answer's own solver budget: the reduced nets' own error."""
    tol = limits()["solver_abs_ps"] * 1e-12
    full = line_run.predictions[ANSWER].arrival
    for m in ("two_pole/csm", "elmore/csm"):
        for e in EDGES:
            worst = max(abs(line_run.predictions[m].arrival[e][n] - full[e][n])
                        for n in line_run.case.node_names)
            assert worst < tol, (m, e, worst)


@pytest.fixture(scope="module")
def playback(line_run, tmp_path_factory):
    run = line_run
    case = run.case
    nets = [run.nets[n] for n in ["in", "d0"] + case.taps]
    nodes = {n: run.line.measure_pin(n) for n in case.node_names}
    pred = run.predictions["full/thevenin_ramp"]
    d = tmp_path_factory.mktemp("thevenin_playback")
    return {e: thevenin_line_playback(run.kit, case.corner, nets, run.line.joins, run.pin_caps[e],
                                      pred.sources[e], run.drivers, case.input_slew_ps * 1e-12, nodes,
                                      e, d, f"playback_{e}")
            for e in EDGES}


# BDF2 at 0.25 ps against ngspice at 0.1 ps on the same linear network
PLAYBACK_ABS_PS = 0.1


@pytest.mark.parametrize("edge", EDGES)
def test_full_thevenin_matches_its_ngspice_playback(line_run, playback, edge):
    pred = line_run.predictions["full/thevenin_ramp"].arrival[edge]
    err = {n: (pred[n] - playback[edge][n]) * 1e12 for n in line_run.case.node_names}
    worst = max(err, key=lambda n: abs(err[n]))
    assert abs(err[worst]) < PLAYBACK_ABS_PS, (worst, err[worst])


def test_playback_catches_a_swapped_edge(line_run, playback):
    """The playback is not blind: the other edge's ramps are far off."""
    pred = line_run.predictions["full/thevenin_ramp"].arrival
    worst = max(abs(pred["fall"][n] - playback["rise"][n]) for n in line_run.case.node_names)
    assert worst * 1e12 > 10 * PLAYBACK_ABS_PS


def _pi_net(pi, name="pi"):
    net = RCNet(name=name, driver="drv:X")
    net.res.append(Resistor("R1", "drv:X", f"{name}:far", pi.r, "wire"))
    net.add_cap("drv:X", pi.c1)
    net.add_cap(f"{name}:far", pi.c2)
    return net


@pytest.mark.parametrize("edge", EDGES)
def test_csm_on_a_pi_matches_the_transistor_cell(line_run, tmp_path, edge):
    """The pi of the most resistive net, the stage cell driving it from an
    interior stage's input slew: the cell model against the kit's cell."""
    run = line_run
    worst = max(run.reductions, key=lambda n: sum(r.ohms for r in run.nets[n].res))
    pi = run.reductions[worst].pi
    assert not pi.lumped
    cell = run.case.stage_cell
    slew = run.spice.slew[edge][run.case.taps[1]]
    d_model, s_model = simulate_pi(run.library.csm[cell], slew, pi, edge)
    ref = transistor_on_net(run.kit, run.case.corner, cell, "A", _pi_net(pi), slew, edge, edge,
                            tmp_path, f"pi_{edge}")
    for what, got, want in (("delay", d_model, ref.t50), ("slew", s_model, ref.slew)):
        tol = max(TABLE_REL * want, TABLE_ABS)
        assert abs(got - want) < tol, (what, got, want)


HOLD_DECK = __import__("pathlib").Path(__file__).parent / "cases" / "decks" / "hold_dc.sp"


@pytest.mark.parametrize("held", ["low", "high"])
def test_holding_resistance_matches_the_transistor_cell(line_run, tmp_path, held):
    """The report's reason: the resistance with which the stage cell holds a
    rail, from its CSM, against the whole cell in an ngspice DC sweep."""
    from string import Template

    from obrin.spice.deck import cell_line
    from obrin.spice.run import header, run_deck
    run = line_run
    c = run.case.corner
    vdd = c.vdd
    hold = json.loads(run.files["metrics"].read_text())["thevenin_ramp_hold"]
    v_a, v_rail, v_pulled = (0.0, 0.0, 0.1 * vdd) if held == "low" else (vdd, vdd, 0.9 * vdd)
    cell = run.case.stage_cell
    deck = Template(HOLD_DECK.read_text()).substitute(
        header=header(f"{cell} holding {held}", c), title=cell, vdd=f"{vdd:g}", v_a=f"{v_a:g}",
        v_rail=f"{v_rail:g}", v_pulled=f"{v_pulled:g}", v_step=f"{(v_pulled - v_rail):g}",
        cell=cell_line("x1", cell, {"A": "a", "X": "out"}), table="hold.tbl")
    w = run_deck(run.kit, tmp_path, f"hold_{held}", deck, tables=["hold.tbl"]).tables["hold.tbl"]
    i = w["i(vout)"]
    r_ref = abs((v_pulled - v_rail) / (i[-1] - i[0]))
    assert hold[f"hold_{held}_ohm"] == pytest.approx(r_ref, rel=TABLE_REL, abs=1.0), (held, r_ref)


@pytest.mark.unmet("reduced_net_with_answer_driver")
@pytest.mark.parametrize("which", ["line_run", "line16_run"])
def test_every_reduced_net_with_the_answers_driver_within_gate(request, which):
    """Each net model (full, two-pole, Elmore, pi) with the answer's driver
    model (the current-source models) against ngspice at every node and
    edge, within the line gate (5 % or 2 ps)."""
    run = request.getfixturevalue(which)
    lim = limits()
    vals, refs = {}, {}
    for m in METHODS:
        if split_method(m)[1] != split_method(ANSWER)[1]:
            continue
        for e in EDGES:
            for n in run.case.node_names:
                vals[(m, e, n)] = run.predictions[m].arrival[e][n]
                refs[(m, e, n)] = run.spice.arrival[e][n]
    g = rel_abs_gate(f"reduced nets with {split_method(ANSWER)[1]} ({run.case.name})", vals, refs,
                     lim["node_rel"], lim["node_abs_ps"] * 1e-12, "ps", 1e12)
    worst = {}
    for r in g.failures:
        m = r.item.split("'")[1]
        worst[m] = max(worst.get(m, 0.0), abs(r.err) * 1e12)
    assert g.ok, f"{len(g.failures)} of {len(g.rows)} node-edges past the gate; worst ps by model: {worst}"
