"""Step 8: planted faults, each caught by a value outside its tolerance on
the arc, net or node it was planted in, never by a simulator error.

The two Liberty faults (rise and fall swapped on sg13g2_nor2_1, a wrong
timing sense on sg13g2_inv_1) are planted in tests/test_charz.py
(test_planted_swap_on_nor2, test_planted_wrong_timing_sense_on_inv1)."""
import copy

import pytest

from obrin import ObrinError
from obrin.checks.line_gates import arrival_gate
from obrin.line.spice_ref import run_line_spice
from obrin.parasitics.checks import NetCheckError, check_spef
from obrin.parasitics.spef import read_spef, spef_text, write_whole
from obrin.rcnet.network import Resistor
from obrin.reduction.pi import PiModel, check_pi
from obrin.spec import limits
from obrin.spice.deck import scaled_length_subckt

EDGES = ("rise", "fall")


def test_ladder_in_kohm_read_as_ohm(line_run, tmp_path):
    """The ladder's values written as kOhm numbers under *R_UNIT 1 OHM."""
    run = line_run
    rppd = {(net, r) for net, r, _, _ in run.line.rppd_devices}
    nets = []
    for net in run.line.nets.values():
        n = copy.deepcopy(net)
        n.res = [Resistor(r.name, r.n1, r.n2, r.ohms / 1e3 if (net.name, r.name) in rppd else r.ohms,
                          r.kind) for r in net.res]
        nets.append(n)
    path = write_whole(tmp_path / "kohm.spef", spef_text(run.case.name, nets, run.line.ports))
    with pytest.raises(NetCheckError, match=r"net t1: resistor R\d+ .* = 0\.39\d+ ohm, extraction "
                                            r"39\d\.\d+ ohm \(ratio 0\.001\)"):
        check_spef(read_spef(path), run.line, rel=limits()["spef_rel"])


def test_pi_near_and_far_exchanged_on_the_most_resistive_net(line_run):
    red = line_run.reductions
    worst = max(red, key=lambda n: sum(r.ohms for r in line_run.nets[n].res))
    assert worst.startswith("t")
    pi = red[worst].pi
    check_pi(worst, pi, red[worst].y)                     # the pi as reduced passes
    swapped = PiModel(pi.c2, pi.r, pi.c1)
    with pytest.raises(ObrinError, match=rf"net {worst}.*y2"):
        check_pi(worst, swapped, red[worst].y)


@pytest.fixture(scope="module")
def long_channel_reference(line_run, tmp_path_factory):
    """The reference deck with the buf_2 that drives tap 2 (s2) given a
    doubled channel length on its output PMOS (XP1)."""
    run = line_run
    sub = scaled_length_subckt(run.kit, run.case.stage_cell, "XP1", 2.0, "obrin_buf_2_long")
    return run_line_spice(run.kit, run.line, tmp_path_factory.mktemp("fault_l2x"),
                          cell_subckt={"s2": "obrin_buf_2_long"}, extra_subckts=sub)


def test_long_channel_is_a_real_fault(line_run, long_channel_reference):
    """It slows tap 2's rising edge by more than the node tolerance and
    leaves tap 1 within it: a value fault, not a run failure."""
    lim = limits()
    clean, bad = line_run.spice.arrival, long_channel_reference.arrival
    tol = lambda t: max(lim["node_rel"] * t, lim["node_abs_ps"] * 1e-12)
    assert bad["rise"]["t2"] - clean["rise"]["t2"] > tol(clean["rise"]["t2"])
    assert abs(bad["rise"]["t1"] - clean["rise"]["t1"]) < tol(clean["rise"]["t1"])


def test_long_channel_caught_at_tap_2(line_run, long_channel_reference):
    lim = limits()
    rel, ab = lim["node_rel"], lim["node_abs_ps"] * 1e-12
    pred = line_run.predictions[line_run.answer].arrival
    nodes = line_run.case.node_names
    clean = arrival_gate(pred, line_run.spice.arrival, nodes, rel, ab)
    assert all(r.ok for r in clean.rows if r.item.startswith("t2 ")), "clean reference must pass at t2"
    fault = arrival_gate(pred, long_channel_reference.arrival, nodes, rel, ab)
    assert any(r.item == "t2 rise" for r in fault.failures)
