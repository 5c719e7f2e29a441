"""The mission's four planted faults, on the user's 16-stage line (line16)
at tap 7, each caught by a value outside its tolerance on the net, arc or
node it was planted in, never by a simulator error:

1. the ladder's resistors written in kOhm under *R_UNIT 1 OHM (net t7);
2. rise and fall swapped on sg13g2_nor2_1 in the line's Liberty;
3. the pi's near and far capacitances exchanged on the most resistive net;
4. one channel length doubled in the buf_2 that drives tap 7 (s7).

Two more Liberty faults on the sample library (a swap on each cell, a wrong
timing sense on sg13g2_inv_1) are in tests/test_charz.py."""
import copy
import dataclasses
import re

import pytest

from charz_common import swap_rise_fall
from obrin import ObrinError
from obrin.charz.check_judge import check_liberty
from obrin.checks.line_gates import gap_gate
from obrin.kit.corner import Corner
from obrin.liberty.reader import read_liberty_tables
from obrin.liberty.writer import write_liberty
from obrin.line.spice_ref import run_line_spice
from obrin.parasitics.checks import NetCheckError, check_spef
from obrin.parasitics.spef import read_spef, spef_text, write_whole
from obrin.rcnet.network import Resistor
from obrin.reduction.pi import PiModel, check_pi
from obrin.spec import limits
from obrin.spice.deck import kit_subckt


def scaled_length_subckt(kit, cell: str, device: str, factor: float, new_name: str) -> str:
    """A planted fault in a netlist's data (made here, never by OBRIN): a copy
    of a kit cell with one transistor's channel length scaled."""
    text = kit_subckt(kit, cell)
    lines = text.splitlines()
    for i, line in enumerate(lines):
        if line.split()[0] == device:
            def scale(m):
                return f"l={float(m.group(1)) * factor:g}{m.group(2)}"
            lines[i] = re.sub(r"\bl=([0-9.]+)([a-z]*)", scale, line, count=1)
            break
    else:
        raise AssertionError(f"{cell}: no device {device}")
    lines[0] = re.sub(rf"\b{cell}\b", new_name, lines[0])
    return "\n".join(lines)


EDGES = ("rise", "fall")
TAP = 7


def test_line16_is_the_faults_line(line16_run):
    assert line16_run.case.stages == 16 and f"t{TAP}" in line16_run.case.taps


def test_ladder_in_kohm_read_as_ohm_at_tap_7(line16_run, tmp_path):
    """Only net t7's rppd written as kOhm numbers: the check names that net,
    its resistor and both values."""
    run = line16_run
    rppd = {(net, r) for net, r, _, _ in run.line.rppd_devices if net == f"t{TAP}"}
    nets = []
    for net in run.line.nets.values():
        n = copy.deepcopy(net)
        n.res = [Resistor(r.name, r.n1, r.n2, r.ohms / 1e3 if (net.name, r.name) in rppd else r.ohms,
                          r.kind) for r in net.res]
        nets.append(n)
    path = write_whole(tmp_path / "kohm.spef", spef_text(run.case.name, nets, run.line.ports))
    with pytest.raises(NetCheckError, match=rf"net t{TAP}: resistor R\d+ .* = 0\.39\d+ ohm, "
                                            r"extraction 39\d\.\d+ ohm \(ratio 0\.001\)"):
        check_spef(read_spef(path), run.line, rel=limits()["spef_rel"])


@pytest.fixture(scope="module")
def liberty_sims(line16_run, check_sims, charz_read):
    """The independent check decks at the line's corner (obrin.charz.check):
    the session's own (conftest check_sims), run at the same corner with the
    same header as the line's Liberty, so they are not run twice."""
    c = line16_run.case.corner
    assert Corner(c.mos, c.res, c.temp_c, c.vdd) == Corner()
    # the same header but for the library's name and the file it was read from
    assert dataclasses.replace(line16_run.lib.header, name="", source="") == \
        dataclasses.replace(charz_read.header, name="", source="")
    return check_sims


def test_nor2_swap_in_the_lines_liberty(line16_run, liberty_sims, tmp_path):
    lib = read_liberty_tables(line16_run.lib_path)
    clean = [r for r in check_liberty(lib, liberty_sims) if not r.passed]
    assert clean == [], clean[:3]
    bad = copy.deepcopy(lib)
    for pin in ("A", "B"):
        swap_rise_fall(bad, "sg13g2_nor2_1", pin)
    bad = read_liberty_tables(write_liberty(bad, tmp_path / "swapped.lib"))
    f = [r for r in check_liberty(bad, liberty_sims) if not r.passed]
    assert {(r.cell, r.related_pin) for r in f} == {("sg13g2_nor2_1", "A"), ("sg13g2_nor2_1", "B")}
    assert all(r.excess > 1 for r in f)


def test_pi_near_and_far_exchanged_on_the_most_resistive_net(line16_run):
    run = line16_run
    red = run.reductions
    worst = max(red, key=lambda n: sum(r.ohms for r in run.nets[n].res))
    assert worst.startswith("t")
    pi = red[worst].pi
    check_pi(worst, pi, red[worst].y)                     # the pi as reduced passes
    swapped = PiModel(pi.c2, pi.r, pi.c1)
    with pytest.raises(ObrinError, match=rf"net {worst}.*y2"):
        check_pi(worst, swapped, red[worst].y)


@pytest.fixture(scope="module")
def long_channel_reference(line16_run, tmp_path_factory):
    """line16's reference deck with the buf_2 that drives tap 7 (s7) given a
    doubled channel length on its output PMOS (XP1)."""
    run = line16_run
    sub = scaled_length_subckt(run.kit, run.case.stage_cell, "XP1", 2.0, "obrin_buf_2_long")
    # in the clean line's answer window: the fault moves t7 by about 30 ps, well
    # inside the window's margin; a node left unsettled is run again in the default one
    return run_line_spice(run.kit, run.line, tmp_path_factory.mktemp("fault_l2x"),
                          cell_subckt={f"s{TAP}": "obrin_buf_2_long"}, extra_subckts=sub,
                          answer=run.predictions[run.answer])


def _gaps(arrival, edge, nodes):
    return {f"{a}-{b}": arrival[edge][b] - arrival[edge][a] for a, b in zip(nodes, nodes[1:])}


def _before(item, tap):
    """A gap item ("a-b edge") whose first node lies before tap `tap`'s stage input."""
    first = item.split("-")[0]
    return int(first[1:].split("_")[0]) < tap - 1


def test_long_channel_is_a_real_fault(line16_run, long_channel_reference):
    """It widens the gap into tap 7 on the rising edge by more than the gap
    tolerance (5 % or 2 ps) and leaves every gap before tap 6 within it. On
    arrival alone it hides: t7 moves 30 ps against a 5 % tolerance of 47 ps
    (measured Dec 2026), which is why the gap and DNL gates exist."""
    lim = limits()
    tol = lambda g: max(lim["node_rel"] * abs(g), lim["node_abs_ps"] * 1e-12)
    nodes = line16_run.case.node_names
    clean = _gaps(line16_run.spice.arrival, "rise", nodes)
    bad = _gaps(long_channel_reference.arrival, "rise", nodes)
    into = f"t{TAP - 1}_3-t{TAP}"
    assert bad[into] - clean[into] > tol(clean[into])
    for g in clean:
        if _before(g + " rise", TAP):
            assert abs(bad[g] - clean[g]) < tol(clean[g]), g


def test_long_channel_caught_at_tap_7(line16_run, long_channel_reference):
    lim = limits()
    rel, ab = lim["node_rel"], lim["node_abs_ps"] * 1e-12
    pred = line16_run.predictions[line16_run.answer].arrival
    nodes = line16_run.case.node_names
    clean = gap_gate(pred, line16_run.spice.arrival, nodes, rel, ab)
    assert clean.ok, "the clean reference must pass everywhere"
    fault = gap_gate(pred, long_channel_reference.arrival, nodes, rel, ab)
    failed = {r.item for r in fault.failures}
    assert f"t{TAP - 1}_3-t{TAP} rise" in failed
    # nothing before the faulty stage's input tap is out of tolerance
    assert not any(_before(item, TAP) for item in failed), failed
