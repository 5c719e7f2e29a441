"""The full-line reference's window: run first in the answer's window
(obrin.line.spice_ref.answer_half), again in the fallback window when a node
ends an edge unsettled. The shorter run must give the reference the default
window gives: checked on line4 at the session's corner against a run of
its own at the default window."""
import re
from pathlib import Path

import pytest

from obrin.geometry.case import builtin_case, load_case
from obrin.line.spice_ref import (SETTLED, WINDOW_GRAIN_S, WINDOW_GROWTH, WINDOW_SETTLE_S, answer_half, default_half,
                                  line_stimulus, line_timing, run_line_waves, run_line_waves_sized,
                                  unsettled_nodes)
from obrin.spice.run import SpiceRunError

EDGES = ("rise", "fall")


def _tran_stop(deck: Path) -> float:
    m = re.search(r"^tran\s+\S+\s+(\S+)", deck.read_text(), re.M)
    assert m, f"{deck}: no tran line"
    return float(m.group(1))


def test_answer_half_follows_the_latest_end_of_edge():
    """The latest node's arrival plus its own slew sets the window, whichever
    node and edge it is: made-up answers where the latest arrival and the
    latest end of edge are different nodes, in both orders."""
    case = load_case(builtin_case("line4"))
    nodes = case.node_names
    st = line_stimulus(case)
    in50 = 0.5 * (st["t_rise1"] - st["t_rise0"])
    arrival = {e: {n: 100e-12 * i for i, n in enumerate(nodes)} for e in EDGES}
    slew = {e: {n: 20e-12 for n in nodes} for e in EDGES}
    last = nodes[-1]
    # the last node arrives latest, but a node two before has a slew that ends later
    slew["fall"][nodes[-3]] = 400e-12
    end = arrival["fall"][nodes[-3]] + 400e-12
    assert end > arrival["rise"][last] + 20e-12
    want = WINDOW_GROWTH * (in50 + end) + WINDOW_SETTLE_S
    got = answer_half(case, arrival, slew)
    assert want <= got < want + WINDOW_GRAIN_S
    assert got / WINDOW_GRAIN_S == pytest.approx(round(got / WINDOW_GRAIN_S), rel=0, abs=1e-6)
    # the same, the long slew on the rising edge and the first node
    arrival2 = {e: dict(reversed(list(arrival[e].items()))) for e in EDGES}
    slew2 = {e: {n: 20e-12 for n in nodes} for e in EDGES}
    slew2["rise"][nodes[0]] = 2e-9
    want2 = WINDOW_GROWTH * (in50 + 2e-9) + WINDOW_SETTLE_S
    assert want2 <= answer_half(case, arrival2, slew2) < want2 + WINDOW_GRAIN_S
    # a node the answer lacks (a jam): no window of its own
    del arrival["rise"][last]
    assert answer_half(case, arrival, slew) is None


def test_line4s_reference_ran_in_the_answers_window(line_run):
    run = line_run
    decks = list((run.run_dir / "spice").rglob("line.sp"))
    assert len(decks) == 1, decks
    pred = run.predictions[run.answer]
    half = answer_half(run.case, pred.arrival, pred.slew)
    assert half < default_half(run.case)
    st = line_stimulus(run.case, half)
    assert _tran_stop(decks[0]) == pytest.approx(st["tstop"], rel=1e-6, abs=0)


@pytest.fixture(scope="module")
def default_window_reference(line_run, tmp_path_factory):
    """line4's reference at obrin line's default window, in a folder of its own."""
    run = line_run
    d = tmp_path_factory.mktemp("ref_default")
    w = run_line_waves(run.kit, run.line, d)
    return line_timing(run.line, w)


def test_the_answers_window_gives_the_default_windows_reference(line_run, default_window_reference):
    """Every node's arrival and slew of both edges within 0.001 ps: the
    window cut nothing the measurement reads."""
    short, full = line_run.spice, default_window_reference
    worst = max(abs(short.arrival[e][n] - full.arrival[e][n]) for e in EDGES for n in full.arrival[e])
    worst_slew = max(abs(short.slew[e][n] - full.slew[e][n]) for e in EDGES for n in full.slew[e])
    assert worst <= 1e-15 and worst_slew <= 1e-15, (worst * 1e12, worst_slew * 1e12)
    assert short.waves["time"][-1] < full.waves["time"][-1]


def test_a_window_too_short_is_run_again_at_the_fallback(line_run, default_window_reference, tmp_path):
    """An answer four times too early (a window of a quarter of the line's
    delay) leaves nodes unsettled: the run is made again at the fallback and
    measures what the default window measures; with no fallback the
    measurement refuses the cut run, naming a node not settled."""
    run = line_run
    pred = run.predictions[run.answer]
    early = {e: {n: t / 4 for n, t in pred.arrival[e].items()} for e in EDGES}
    half = answer_half(run.case, early, {e: {n: 0.0 for n in pred.slew[e]} for e in EDGES})
    fallback = default_half(run.case)
    w, ran = run_line_waves_sized(run.kit, run.line, tmp_path / "retry", half=half, fallback=fallback)
    assert ran == fallback
    assert unsettled_nodes(run.line, w, ran) == {}
    got = line_timing(run.line, w, half=ran)
    full = default_window_reference
    assert max(abs(got.arrival[e][n] - full.arrival[e][n]) for e in EDGES for n in full.arrival[e]) <= 1e-15
    w_cut, ran_cut = run_line_waves_sized(run.kit, run.line, tmp_path / "cut", half=half)
    assert ran_cut == half
    left = unsettled_nodes(run.line, w_cut, half)
    assert left and run.case.node_names[-1] in left["rise"], left
    with pytest.raises(SpiceRunError, match=r"node \S+ .* not settled"):
        line_timing(run.line, w_cut, half=half)


def test_settled_means_within_two_percent_of_the_rail():
    """The one threshold both the retry and the measurement use."""
    assert SETTLED == 0.02
