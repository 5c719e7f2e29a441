"""The answer's solver (obrin.line.csm_banded) held against the full
network: the reduction, the travelling window and the step, each checked on
its own against the dense full-network solve (obrin.line.csm_line.solve_line_csm),
which solves the same cell equations on every extracted node; and the fault
feared most, a reduction that drops series resistance, planted and caught.
"""
import dataclasses

import numpy as np
import pytest

from obrin.checks.gates import GateError, rel_abs_gate
from obrin.line.csm_line import line_load_models, solve_line_csm
from obrin.line.answer import answer_line, ladder_nets, line_drivers_csm
from obrin.rcnet.build import build_line
from obrin.reduction.ticer import ReductionError, reduce_rc
from obrin.spec import limits

EDGES = ("rise", "fall")
# the solver's own error budget (spec.toml), far inside the answer's 0.5 ps
# against ngspice, of which the cell models take about 0.33 ps
SOLVER_ABS_PS = limits()["solver_abs_ps"]


def _gate(name, got, ref, abs_ps):
    vals = {f"{n} {e}": got[e][n] for e in EDGES for n in ref[e]}
    refs = {f"{n} {e}": ref[e][n] for e in EDGES for n in ref[e]}
    return rel_abs_gate(name, vals, refs, 0.0, abs_ps * 1e-12, "ps", 1e12)


def _worst_ps(a, b):
    return max(abs(a[e][n] - b[e][n]) for e in EDGES for n in b[e]) * 1e12


@pytest.fixture(scope="module")
def models(line_run):
    return line_run.csm_models


@pytest.fixture(scope="module")
def line4(line_run):
    return line_run.line


@pytest.fixture(scope="module")
def line16(line_run):
    """The 16-stage line at line4's corner and geometry (same cell models)."""
    r = line_run
    case = dataclasses.replace(r.case, stages=16, name="line16_solver")
    return build_line(case, r.line.layers, r.line.rppd, {k: v for k, v in _pin_caps(r).items()})


def _pin_caps(run):
    from obrin.liberty.model import pin_cap_table
    return pin_cap_table(run.lib)


@pytest.fixture(scope="module")
def full_network(line4, models):
    """The dense solve on every extracted node (BDF2, 0.5 ps, Newton to 0.1 uV)."""
    case = line4.case
    nets = ladder_nets(line4)
    nodes = {n: line4.measure_pin(n) for n in case.node_names}
    loads = line_load_models(line4, {case.tap_buffer_cell: models[case.tap_buffer_cell]},
                             list(nodes.values()))
    pins = {p for net in nets for p in net.loads}
    caps = {e: {p: 0.0 for p in pins} for e in EDGES}
    return solve_line_csm(nets, line4.joins, caps, line_drivers_csm(line4), "in",
                          case.input_slew_ps * 1e-12, case.corner.vdd, nodes, models,
                          driver_input="csm", load_models=loads)


def _answer(line, models, **kw):
    return answer_line(line, models, line.case.corner.vdd, **kw)[0]


def test_same_equations_as_the_full_network_solve(line4, models, full_network):
    """No reduction, no window, the same step and method: the banded kernel
    and the dense solve agree to a few femtoseconds."""
    a = _answer(line4, models, reduce=False, window=False, h=0.5e-12, method="bdf2", tol_v=1e-7)
    assert _worst_ps(a.arrival, full_network.arrival) < 0.005
    assert _worst_ps(a.slew, full_network.slew) < 0.005


def test_answer_within_solver_budget_of_the_full_network(line4, models, full_network):
    a = _answer(line4, models)
    assert a.solution.options["reduce"] and a.solution.options["window"]
    _gate("answer vs full network", a.arrival, full_network.arrival, SOLVER_ABS_PS).check()
    _gate("answer slew vs full network", a.slew, full_network.slew, SOLVER_ABS_PS).check()


@pytest.mark.parametrize("edge", EDGES)
@pytest.mark.parametrize("sign", [+1, -1])
def test_solver_gate_just_past_limit(edge, sign):
    tol_s = SOLVER_ABS_PS * 1e-12
    ref = {e: {"t1": 100e-12, "t1_2": 130e-12} for e in EDGES}
    ok = {e: dict(ref[e]) for e in EDGES}
    bad = {e: dict(ref[e]) for e in EDGES}
    ok[edge]["t1_2"] += sign * 0.99 * tol_s
    bad[edge]["t1_2"] += sign * 1.01 * tol_s
    _gate("answer vs full network", ok, ref, SOLVER_ABS_PS).check()
    with pytest.raises(GateError, match=f"t1_2 {edge}"):
        _gate("answer vs full network", bad, ref, SOLVER_ABS_PS).check()


def test_reduction_shrinks_the_network(line4, models):
    a = _answer(line4, models)
    st = a.solution.options["reduction"]
    assert st["nodes_out"] < 0.5 * st["nodes_in"], st
    assert st["eliminated"] > 0 and a.solution.options["bandwidth"] <= 12   # 10 on line4


def test_window_matches_the_whole_line(line16, models):
    """On 16 stages the window leaves most of the line asleep at any time;
    freezing the rest moves no node by more than 0.01 ps."""
    w = _answer(line16, models)
    f = _answer(line16, models, window=False)
    assert _worst_ps(w.arrival, f.arrival) < 0.01
    assert _worst_ps(w.slew, f.slew) < 0.01
    opts_w, opts_f = w.solution.options, f.solution.options
    assert opts_w["row_steps"] < 0.8 * opts_f["row_steps"]


@pytest.mark.unmet("answer_scaling_64_over_16")
def test_answer_work_at_most_linear_in_stages(line_run, models):
    """The answer's work (rows solved x steps, the unit the kernel's time
    follows: obrin bench measures 116-144 ns per row-step at 16, 32 and 64
    stages) on 64 stages against 16, within the time target of spec.toml."""
    from obrin.spec import load_spec
    r = line_run
    work = {}
    for n in (16, 64):
        case = dataclasses.replace(r.case, stages=n, name=f"line{n}_work")
        line = build_line(case, r.line.layers, r.line.rppd, _pin_caps(r))
        work[n] = _answer(line, models).solution.options["row_steps"]
    assert work[64] / work[16] <= load_spec()["speed"]["answer_scaling_64_over_16"], work


def test_step_is_converged(line4, models):
    a = _answer(line4, models)
    fine = _answer(line4, models, h=0.25e-12)
    assert _worst_ps(a.arrival, fine.arrival) < 0.01
    assert _worst_ps(a.slew, fine.slew) < 0.02


BATCH_ABS_PS = 0.01     # a batch question against the same question asked alone


def test_batch_equals_single_questions(line4, models):
    """A batch shares the set-up, and each question after the first takes
    the first's crossings once it reaches a tap in the same state: every
    answer within 0.01 ps of the same question asked alone."""
    slews = [20e-12, 50e-12, 300e-12]
    vdd = line4.case.corner.vdd
    batch = answer_line(line4, models, vdd, slews, record=False)
    for s, b in zip(slews, batch):
        one = answer_line(line4, models, vdd, [s], record=False)[0]
        assert b.input_slew == s
        _gate("batch vs single", b.arrival, one.arrival, BATCH_ABS_PS).check()
        _gate("batch vs single slew", b.slew, one.slew, BATCH_ABS_PS).check()
    assert batch[0].solution.options["merged_at_tap"] == [-1, -1]
    assert all(t >= 2 for b in batch[1:] for t in b.solution.options["merged_at_tap"])
    # a slower input edge arrives later at the first tap: the batch is not one answer thrice
    t1 = [b.arrival["rise"]["t1"] for b in batch]
    assert t1[0] < t1[1] < t1[2]


def test_planted_merge_before_the_line_forgets_is_caught(line4, models, monkeypatch):
    """Plant: follow the first question from the first tap on, whatever the
    state. The input edge still shows there, and the batch gate sees it."""
    import obrin.line.csm_banded as cb
    slews = [20e-12, 300e-12]
    vdd = line4.case.corner.vdd
    one = answer_line(line4, models, vdd, [slews[1]], record=False)[0]
    monkeypatch.setattr(cb, "MERGE_TAP", 0)
    monkeypatch.setattr(cb, "MERGE_TOL", float("inf"))
    bad = answer_line(line4, models, vdd, slews, record=False)[1]
    assert bad.solution.options["merged_at_tap"] == [0, 0]
    with pytest.raises(GateError, match="batch vs single"):
        _gate("batch vs single", bad.arrival, one.arrival, BATCH_ABS_PS).check()


def test_planted_short_of_the_ladder_links_is_caught(line4, models, full_network):
    """The fault feared: a reduction that shorts 'small' series R. The
    0.675 ohm links between rppd are 0.1 % of the ladder, yet the taps fight
    through it at DC: shorted, the answer leaves the solver's budget."""
    bad = dataclasses.replace(line4, nets=dict(line4.nets))
    for name in line4.case.taps:
        net = line4.nets[name]
        res = [dataclasses.replace(r, ohms=0.0) if r.kind == "wire" and r.ohms < 1.0
               and r.n1.startswith(f"{name}:") and r.n2.startswith(f"{name}:") else r
               for r in net.res]
        bad.nets[name] = dataclasses.replace(net, res=res)
    shorted = sum(1 for n in line4.case.taps for r in bad.nets[n].res if r.ohms == 0.0)
    assert shorted >= 3 * (line4.case.stages - 1)
    a = _answer(bad, models)
    with pytest.raises(GateError, match="answer vs full network"):
        _gate("answer vs full network", a.arrival, full_network.arrival, SOLVER_ABS_PS).check()


def test_reduction_is_exact_at_dc_and_keeps_every_pin(line4):
    """Series elimination keeps the resistance between any two pins and the
    total C; every cell pin and timed node stays a node."""
    nets = ladder_nets(line4)
    res = [(r.n1, r.n2, r.ohms) for net in nets for r in net.res] + \
        [(a, b, 0.0) for a, b in line4.joins]
    caps = {}
    for net in nets:
        for k, v in net.caps.items():
            caps[k] = caps.get(k, 0.0) + v
    pins = ["in"] + [p for d in line_drivers_csm(line4) for p in d[2:]] + \
        [line4.measure_pin(n) for n in line4.case.node_names]
    red = reduce_rc(res, caps, pins)
    assert set(pins) <= set(red.nodes)
    assert sum(red.caps.values()) == pytest.approx(sum(caps.values()), rel=1e-12, abs=1e-21)

    def r_between(edges, nodes, a, b):
        """Effective resistance from the Laplacian's pseudo-inverse (the
        line's nets form several components: the cells sit between them)."""
        ix = {n: i for i, n in enumerate(nodes)}
        G = np.zeros((len(nodes), len(nodes)))
        for (p, q), g in edges:
            i, j = ix[p], ix[q]
            G[i, i] += g
            G[j, j] += g
            G[i, j] -= g
            G[j, i] -= g
        e = np.zeros(len(nodes))
        e[ix[a]], e[ix[b]] = 1.0, -1.0
        return float(e @ np.linalg.pinv(G, rcond=1e-12, hermitian=True) @ e)

    full_nodes = sorted({n for r in res for n in r[:2]})
    merged = {}
    for a, b, ohms in res:           # 0-ohm joins merge, as in the reduction
        if ohms == 0.0:
            merged[b] = a
    canon = lambda n: merged.get(n, n)
    full_edges = [((canon(a), canon(b)), 1.0 / o) for a, b, o in res if o > 0]
    full_nodes = sorted({canon(n) for n in full_nodes})
    red_edges = list(red.g.items())
    for a, b in [("s1:X", "tb_t4:A"), ("s2:A", "tb_t2_2:A"), ("s4:X", "tb_t1_3:A"),
                 ("in", "drv:A"), ("drv:X", "s1:A")]:
        r_full = r_between(full_edges, full_nodes, canon(a), canon(b))
        r_red = r_between(red_edges, red.nodes, red.of[a], red.of[b])
        assert r_red == pytest.approx(r_full, rel=1e-9, abs=1e-9), (a, b)


def test_reduction_refuses_pins_joined_by_zero_ohm():
    with pytest.raises(ReductionError, match="joined by 0 ohm"):
        reduce_rc([("a", "b", 0.0), ("b", "c", 10.0)], {"c": 1e-15}, ["a", "b"])
