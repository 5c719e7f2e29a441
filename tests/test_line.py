"""Step 5 and 9: the line prediction against one direct ngspice run of the
whole line, and the report of it."""
import json

import numpy as np
import pytest

from obrin.checks.gates import GateError
from obrin.checks.line_gates import arrival_gate, gap_gate, line_gates, linearity_gates
from obrin.kit.corner import Corner
from obrin.line.metrics import linearity
from obrin.report.report import metrics, report_md
from obrin.spec import limits

EDGES = ("rise", "fall")


def test_every_method_predicts_every_node(line_run):
    for m, p in line_run.predictions.items():
        for e in EDGES:
            assert set(p.arrival[e]) == set(line_run.case.node_names), m
            assert all(np.isfinite(v) and v > 0 for v in p.arrival[e].values()), m


def test_coupled_solves_converged(line_run):
    """The Thevenin sources settled by Gauss-Seidel sweeps (limited by count);
    the current-source solve's Newton steps stayed well inside their limit."""
    p = line_run.predictions["two_pole/thevenin_ramp"]
    for e in EDGES:
        assert 2 <= p.iterations[e] < 40 and set(p.sources[e]) == {d.inst for d in line_run.drivers}
    assert line_run.csm.newton_max <= 6 and line_run.csm.steps > 300


def test_two_pole_fallbacks_are_counted(line_run):
    fits = line_run.predictions["two_pole/thevenin_ramp"].fits
    for e in EDGES:
        assert fits[e]["pade12"] > 0 and sum(fits[e].values()) > 0


def test_node_arrivals_within_gate(line_run):
    line_gates(line_run)["arrival"].check()


def test_gaps_within_gate(line_run):
    line_gates(line_run)["gap"].check()


def test_dnl_within_gate(line_run):
    line_gates(line_run)["dnl"].check()


def test_inl_within_gate(line_run):
    g = line_gates(line_run)
    g["inl_endpoint"].check()
    g["inl_bestfit"].check()


def test_answer_is_the_current_source_model(line_run):
    """The answer's cell models have no fitted parameter: every current and
    charge comes from ngspice runs of the cells, the tables only check them."""
    assert line_run.answer == "full/csm"
    for cell, m in line_run.csm_models.items():
        assert m.table_check["ratio"] <= 1.0, cell


def test_lsb_not_off_by_a_factor_of_two(line_run):
    p = line_run.predictions[line_run.answer]
    for e in EDGES:
        a = linearity(p.arrival[e], line_run.case.node_names).lsb
        b = linearity(line_run.spice.arrival[e], line_run.case.node_names).lsb
        assert 0.6 < a / b < 1.6, (e, a, b)


def test_the_reference_itself(line_run):
    """The ngspice reference: taps arrive in order, every node settles, and the
    ladder slows an interior stage well past an unloaded buf_2 (about 60 ps)."""
    s = line_run.spice
    for e in EDGES:
        t = [s.arrival[e][n] for n in line_run.case.taps]
        assert all(b > a for a, b in zip(t, t[1:]))
        assert (t[2] - t[1]) > 80e-12


# gates just past their limits, each side and branch, rise and fall
def _pair(n0, n1, e, t0, t1):
    other = "fall" if e == "rise" else "rise"
    return {e: {"a": t0, "b": t1}, other: {"a": t0, "b": t1}}


@pytest.mark.parametrize("edge", EDGES)
@pytest.mark.parametrize("ref", [100e-12, 10e-12])     # relative / absolute branch
@pytest.mark.parametrize("sign", [+1, -1])
def test_arrival_gate_just_past_limit(edge, ref, sign):
    lim = limits()
    rel, ab = lim["node_rel"], lim["node_abs_ps"] * 1e-12
    tol = max(rel * ref, ab)
    spice = {"rise": {"a": ref}, "fall": {"a": ref}}
    ok = {e: {"a": ref} for e in EDGES}
    bad = {e: {"a": ref} for e in EDGES}
    ok[edge]["a"] = ref + sign * 0.99 * tol
    bad[edge]["a"] = ref + sign * 1.01 * tol
    arrival_gate(ok, spice, ["a"], rel, ab).check()
    with pytest.raises(GateError, match=f"a {edge}"):
        arrival_gate(bad, spice, ["a"], rel, ab).check()


@pytest.mark.parametrize("edge", EDGES)
@pytest.mark.parametrize("gap", [100e-12, 10e-12])
@pytest.mark.parametrize("sign", [+1, -1])
def test_gap_gate_just_past_limit(edge, gap, sign):
    lim = limits()
    rel, ab = lim["node_rel"], lim["node_abs_ps"] * 1e-12
    tol = max(rel * gap, ab)
    spice = {e: {"a": 50e-12, "b": 50e-12 + gap} for e in EDGES}
    ok = {e: dict(spice[e]) for e in EDGES}
    bad = {e: dict(spice[e]) for e in EDGES}
    ok[edge]["b"] += sign * 0.99 * tol
    bad[edge]["b"] += sign * 1.01 * tol
    gap_gate(ok, spice, ["a", "b"], rel, ab).check()
    with pytest.raises(GateError, match=f"a-b {edge}"):
        gap_gate(bad, spice, ["a", "b"], rel, ab).check()


@pytest.mark.parametrize("edge", EDGES)
@pytest.mark.parametrize("sign", [+1, -1])
def test_linearity_gates_just_past_limit(edge, sign):
    """Move one interior node so its DNL/INL error sits just inside / outside
    0.1 LSB; the LSB itself is unchanged (end-points fixed)."""
    tol = limits()["dnl_inl_abs_lsb"]
    nodes = [f"n{i}" for i in range(13)]
    base = {n: 100e-12 + 20e-12 * i for i, n in enumerate(nodes)}
    spice = {e: dict(base) for e in EDGES}
    lsb = 20e-12

    def moved(frac):
        p = {e: dict(base) for e in EDGES}
        p[edge]["n6"] += sign * frac * lsb
        return p
    # INL end-point of n6 moves by frac, DNL of the two bins around it by frac
    for g in linearity_gates(moved(0.99 * tol), spice, nodes, tol):
        if g.name != "inl_bestfit":
            g.check()
    for g in linearity_gates(moved(1.01 * tol), spice, nodes, tol):
        if g.name in ("dnl", "inl_endpoint"):
            with pytest.raises(GateError, match=edge):
                g.check()


def test_linearity_of_a_known_line():
    nodes = [f"n{i}" for i in range(5)]
    t = {n: 10e-12 * i for i, n in enumerate(nodes)}
    t["n2"] += 2e-12
    lin = linearity(t, nodes)
    assert lin.lsb == pytest.approx(10e-12, rel=1e-9, abs=1e-21)
    assert lin.dnl == pytest.approx([0, 0.2, -0.2, 0], abs=1e-12)
    assert lin.inl_endpoint == pytest.approx([0, 0, 0.2, 0, 0], abs=1e-12)
    assert lin.inl_bestfit.sum() == pytest.approx(0, abs=1e-12)
    assert lin.inl_bestfit[2] == pytest.approx(0.2 - 0.04, abs=1e-9)


def test_report_files(line_run):
    f = line_run.files
    for k in ("report", "metrics", "nodes", "hist", "linearity", "waves"):
        assert f[k].exists() and f[k].stat().st_size > 0, k
    m = json.loads(f["metrics"].read_text())
    assert m["case"] == "line4" and m["corner"]["mos"] == "mos_tt"
    for e in EDGES:
        x = m[e]
        assert x["nodes"] == line_run.case.node_names
        for key in ("spice_ps", "pred_ps", "sta_sdf_ps", "sta_own_ps", "lsb_ps", "dnl_lsb",
                    "inl_endpoint_lsb", "inl_bestfit_lsb"):
            assert key in x, key
        assert set(x["sta_sdf_ps"]) == set(x["sta_own_ps"]) == set(line_run.case.node_names)
        for key in ("lsb_ps", "dnl_lsb", "inl_endpoint_lsb", "inl_bestfit_lsb"):
            assert set(x[key]) == {"spice", "pred"}
        # the report's figures are the run's own: spice_ps is the reference
        for n in x["nodes"]:
            assert x["spice_ps"][n] == pytest.approx(line_run.spice.arrival[e][n] * 1e12, abs=1e-3)
    rows = f["nodes"].read_text().strip().splitlines()
    assert len(rows) == 1 + 2 * len(line_run.case.node_names)
    text = f["report"].read_text()
    assert "error_hist.png" in text and "split costs" in text


@pytest.mark.parametrize("temp,flag", [(125.0, False), (125.1, True), (-40.0, False), (-40.1, True),
                                       (27.0, False)])
def test_temperature_outside_range_is_flagged(line_run, temp, flag):
    import copy
    run = copy.copy(line_run)
    run.case = copy.copy(line_run.case)
    c = line_run.case.corner
    run.case.corner = Corner(c.mos, c.res, temp, c.vdd)
    m = metrics(run)
    assert m["corner"]["extrapolated"] is flag
    assert ("Extrapolation" in report_md(run, m, {})) is flag
