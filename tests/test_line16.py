"""The user's 16-stage line (tests/cases/line16) through every gate of the
line flow against its own direct ngspice run, with the answer from the
reduced nets; and the answer's worst node error against ngspice held to the
spec's bound (0.5 ps) on both lines, with its just-past-limit cases."""
import pytest

from obrin.checks.gates import GateError
from obrin.checks.line_gates import answer_gate, line_gates
from obrin.spec import limits

EDGES = ("rise", "fall")


# OpenSTA's own timing (sta_own_max/min) is an unmet row: tests/test_sta_own.py
GATES = ["arrival", "gap", "answer", "dnl", "inl_endpoint", "inl_bestfit", "supply_charge", "sta_sdf_max",
         "sta_sdf_min"]


@pytest.mark.parametrize("gate", GATES)
def test_line16_gate(line16_run, gate):
    assert line16_run.case.stages == 16
    line_gates(line16_run)[gate].check()


def test_line16_answer_is_from_reduced_nets(line16_run):
    o = line16_run.csm.options
    assert o["solver"] == "banded" and o["reduce"] and o["window"]
    st = o["reduction"]
    assert st["nodes_out"] < 0.5 * st["nodes_in"]


def test_line4_answer_within_half_a_picosecond(line_run):
    line_gates(line_run)["answer"].check()


@pytest.mark.parametrize("edge", EDGES)
@pytest.mark.parametrize("sign", [+1, -1])
def test_answer_gate_just_past_limit(edge, sign):
    tol = limits()["answer_node_abs_ps"] * 1e-12
    ref = {e: {"a": 300e-12, "b": 420e-12} for e in EDGES}
    ok = {e: dict(ref[e]) for e in EDGES}
    bad = {e: dict(ref[e]) for e in EDGES}
    ok[edge]["b"] += sign * 0.99 * tol
    bad[edge]["b"] += sign * 1.01 * tol
    answer_gate(ok, ref, ["a", "b"], tol).check()
    with pytest.raises(GateError, match=f"b {edge}"):
        answer_gate(bad, ref, ["a", "b"], tol).check()


def test_the_builtin_case_is_the_users_line():
    """`obrin line` with no case runs line16 (tests/cases/line16) into runs/line/line16/."""
    import inspect

    from obrin.flow import default_run_dir, run_line
    from obrin.geometry.case import builtin_case, load_case
    from obrin.spec import REPO
    case = load_case(builtin_case())
    assert case.name == "line16" and case.stages == 16 and case.interpolation == 4
    assert builtin_case() == REPO / "tests" / "cases" / "line16" / "case.toml"
    assert default_run_dir(case) == REPO / "runs" / "line" / "line16"
    assert inspect.signature(run_line).parameters["case_path"].default is None


def test_line16_metrics_hold_the_method_table(line16_run):
    import json

    from obrin.line.methods import METHODS
    m = json.loads(line16_run.files["metrics"].read_text())
    assert set(m["method_errors"]) == set(METHODS)
    # a gate held by an unmet row says so; every other gate passes
    assert all(g["ok"] or g.get("unmet") for g in m["gates"].values()), m["gates"]
