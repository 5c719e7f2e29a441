"""The line's gates as the flow applies them (obrin.checks.line_gates.line_gates,
what `obrin line` and its report call), on made-up arrivals: one node or one
bin planted just past each limit, and just inside it, for every gate and
every branch; the gate fails naming that one item, and passes inside.
No ngspice: the reference is made up as exactly as the prediction."""
from types import SimpleNamespace

import numpy as np
import pytest

from obrin.checks.line_gates import line_gates
from obrin.geometry.case import builtin_case, load_case
from obrin.spec import limits

EDGES = ("rise", "fall")
NODES = load_case(builtin_case("line4")).node_names      # 13 nodes, 12 bins
LSB = 2.0 ** -35                                          # about 29 ps, exact in binary
T0 = 2.0 ** -35                                           # t1 at about 29 ps


def reference() -> dict:
    t = {n: T0 + LSB * k for k, n in enumerate(NODES)}
    return {e: dict(t) for e in EDGES}


CHARGE = {"rise": 2.0e-13, "fall": 2.4e-13}             # C: the VDD charge per edge, made up


def run_with(pred: dict, spice: dict, q_pred: dict | None = CHARGE, q_spice: dict | None = CHARGE):
    p = SimpleNamespace(arrival=pred, supply_charge=q_pred)
    return SimpleNamespace(answer="full/csm", predictions={"full/csm": p},
                           spice=SimpleNamespace(arrival=spice, supply_charge=q_spice),
                           case=SimpleNamespace(node_names=NODES), sta=None, sta_own=None)


def shifted(node: str, edge: str, by: float, after: bool = False) -> dict:
    """The reference with one node moved by `by` (s); after=True: that node
    and every one after it (one bin's gap moves, the rest only by the LSB)."""
    out = reference()
    k = NODES.index(node)
    for j, n in enumerate(NODES):
        if n == node or (after and j > k):
            out[edge][n] += by
    return out


def failing(gates: dict, name: str) -> list:
    return [r.item for r in gates[name].failures]


@pytest.mark.parametrize("edge", EDGES)
@pytest.mark.parametrize("side", (1, -1))
def test_the_answer_gate_is_its_own_half_picosecond(edge, side):
    lim = limits()
    tol = lim["answer_node_abs_ps"] * 1e-12
    assert tol < lim["node_abs_ps"] * 1e-12               # tighter than the arrival gate's floor
    node = "t2_1"
    past = line_gates(run_with(shifted(node, edge, side * 1.01 * tol), reference()))
    assert failing(past, "answer") == [f"{node} {edge}"]
    assert past["arrival"].ok                              # 0.5 ps is inside 2 ps
    inside = line_gates(run_with(shifted(node, edge, side * 0.99 * tol), reference()))
    assert inside["answer"].ok


@pytest.mark.parametrize("edge", EDGES)
@pytest.mark.parametrize("side", (1, -1))
def test_the_arrival_and_gap_gates_absolute_branch(edge, side):
    """t1 arrives at about 29 ps, where 5 % (1.5 ps) is under the floor: the
    absolute branch (node_abs_ps) decides there, and for the one-LSB gaps."""
    lim = limits()
    rel, ab = lim["node_rel"], lim["node_abs_ps"] * 1e-12
    node = NODES[0]
    assert rel * T0 < ab
    tol = ab
    past = line_gates(run_with(shifted(node, edge, side * 1.01 * tol), reference()))
    assert failing(past, "arrival") == [f"{node} {edge}"]
    inside = line_gates(run_with(shifted(node, edge, side * 0.99 * tol), reference()))
    assert inside["arrival"].ok
    # the gap from t1 to the next node is one LSB (29 ps): its floor is the absolute 2 ps
    gap_tol = max(rel * LSB, ab)
    assert gap_tol == ab
    nxt = NODES[1]
    past = line_gates(run_with(shifted(nxt, edge, side * 1.01 * ab), reference()))
    assert set(failing(past, "gap")) == {f"{NODES[0]}-{nxt} {edge}", f"{nxt}-{NODES[2]} {edge}"}
    inside = line_gates(run_with(shifted(nxt, edge, side * 0.99 * ab), reference()))
    assert inside["gap"].ok


@pytest.mark.parametrize("edge", EDGES)
def test_the_arrival_gates_relative_branch(edge):
    """The last node arrives at about 400 ps: 5 % (20 ps) is past the 2 ps
    floor, so the relative branch decides there."""
    lim = limits()
    rel, ab = lim["node_rel"], lim["node_abs_ps"] * 1e-12
    last = NODES[-1]
    t = reference()[edge][last]
    tol = rel * t
    assert tol > 5 * ab
    for side in (1, -1):
        past = line_gates(run_with(shifted(last, edge, side * 1.01 * tol), reference()))
        assert failing(past, "arrival") == [f"{last} {edge}"]
        inside = line_gates(run_with(shifted(last, edge, side * 0.99 * tol), reference()))
        assert inside["arrival"].ok


def _bin_shift(dnl: float, side: int) -> float:
    """The shift (s) of every node after one bin that gives that bin a DNL of
    side x dnl: with n bins the LSB grows by a n-th of the shift, so
    (1 + s d) / (1 + s d / n) - 1 = s dnl, d = dnl / ((n - 1) / n - s dnl / n)."""
    n = len(NODES) - 1
    return side * dnl / ((n - 1) / n - side * dnl / n) * LSB


@pytest.mark.parametrize("edge", EDGES)
@pytest.mark.parametrize("side", (1, -1))
def test_the_dnl_gate_names_one_bin(edge, side):
    """Every node from t2_2 on moved: the bin t2_1-t2_2 alone moves past the
    DNL limit (the others by its twelfth); the gate fails on that one bin,
    and passes just inside."""
    tol = limits()["dnl_inl_abs_lsb"]
    node = "t2_2"
    k = NODES.index(node)
    past = line_gates(run_with(shifted(node, edge, _bin_shift(1.01 * tol, side), after=True),
                               reference()))
    assert failing(past, "dnl") == [f"{NODES[k - 1]}-{node} {edge}"]
    inside = line_gates(run_with(shifted(node, edge, _bin_shift(0.99 * tol, side), after=True),
                                 reference()))
    assert inside["dnl"].ok


def _inl_per_shift(kind: str, node: str) -> float:
    """The INL change at `node` per LSB it moves, by this file's own arithmetic."""
    k = NODES.index(node)
    t = np.arange(len(NODES), dtype=float)
    t2 = t.copy()
    t2[k] += 1e-3
    def inl(x):
        i = np.arange(x.size)
        if kind == "inl_endpoint":
            return (x - x[0]) / ((x[-1] - x[0]) / (x.size - 1)) - i
        slope, icpt = np.polyfit(i, x, 1)
        return (x - (icpt + slope * i)) / slope
    return (inl(t2) - inl(t))[k] / 1e-3


@pytest.mark.parametrize("kind", ("inl_endpoint", "inl_bestfit"))
@pytest.mark.parametrize("edge", EDGES)
@pytest.mark.parametrize("side", (1, -1))
def test_the_inl_gates_fail_past_and_pass_inside(kind, edge, side):
    """One interior node moved: its INL moves by the shift (end-point) or by
    the shift less the best-fit line's own move; just past the limit the gate
    fails on that node, just inside it passes."""
    tol = limits()["dnl_inl_abs_lsb"]
    node = "t2_2"
    per = _inl_per_shift(kind, node)
    assert 0.8 < per < 1.0 + 1e-9
    for factor, ok in ((1.01, False), (0.99, True)):
        g = line_gates(run_with(shifted(node, edge, side * factor * tol / per * LSB), reference()))[kind]
        assert g.ok is ok, (kind, factor)
        if not ok:
            assert failing({kind: g}, kind) == [f"{node} {edge}"]


def test_exactly_at_each_limit_passes():
    """A gate's limit is inclusive: an error exactly at it passes and one a
    bit past it fails, on each branch (numbers exact in binary)."""
    from obrin.checks.gates import abs_gate, rel_abs_gate
    hair = 2.0 ** -40
    for side in (1, -1):
        assert rel_abs_gate("rel", {"a": 1.0 + side * 0.5}, {"a": 1.0}, 0.5, 0.25).ok        # rel branch
        assert not rel_abs_gate("rel", {"a": 1.0 + side * (0.5 + hair)}, {"a": 1.0}, 0.5, 0.25).ok
        assert rel_abs_gate("abs", {"a": 1.0 + side * 0.75}, {"a": 1.0}, 0.5, 0.75).ok       # floor
        assert not rel_abs_gate("abs", {"a": 1.0 + side * (0.75 + hair)}, {"a": 1.0}, 0.5, 0.75).ok
        assert abs_gate("abs", {"a": 1.0 + side * 0.25}, {"a": 1.0}, 0.25).ok
        assert not abs_gate("abs", {"a": 1.0 + side * (0.25 + hair)}, {"a": 1.0}, 0.25).ok


def test_the_characterisation_check_and_the_shipped_median_pass_at_their_limits():
    """The independent check's value gate and the shipped comparison's median
    gate: exactly at the limit passes, a bit past fails (both sides)."""
    from obrin.charz.gates import Tolerance, within
    from obrin.charz.shipped import median_gate
    hair = 2.0 ** -40
    tol = Tolerance(0.0625, 0.0)                       # 6.25 %: exact in binary
    for side in (1, -1):
        assert within(1.0 + side * 0.0625, 1.0, tol)
        assert not within(1.0 + side * (0.0625 + hair), 1.0, tol)
    assert median_gate([0.25, -0.25, 0.5], limit=0.25) == (0.25, True)
    assert median_gate([0.25 + hair, -(0.25 + hair), 0.5], limit=0.25)[1] is False


@pytest.mark.parametrize("edge", EDGES)
@pytest.mark.parametrize("side", (1, -1))
def test_compare_line_names_one_gap_bin_and_node(edge, side):
    """line_compare.compare_line (the dense solver's own gates): one gap just past
    its floor fails alone (two gaps share a moved node: the node after t1
    moves, so t1-t1_1 and t1_1-t1_2 both fail, named); one DNL bin alone
    (every node after it moved); one node's end-point INL alone. Both sides,
    both edges; just inside passes."""
    from obrin.checks.line_compare import compare_line
    lim = limits()
    ref = reference()
    slew = {e: {n: 1e-11 for n in NODES} for e in EDGES}

    def gates(pred):
        g = compare_line(pred, slew, ref, slew, NODES)[edge].gates
        return {x.name.split(" ", 1)[1]: x for x in g}
    ab = lim["node_abs_ps"] * 1e-12
    nxt = NODES[1]
    past = gates(shifted(nxt, edge, side * 1.01 * ab))
    assert sorted(r.item for r in past["gap"].failures) == sorted([f"{NODES[0]}-{nxt}", f"{nxt}-{NODES[2]}"])
    assert gates(shifted(nxt, edge, side * 0.99 * ab))["gap"].ok
    tol = lim["dnl_inl_abs_lsb"]
    k = NODES.index("t2_2")
    past = gates(shifted("t2_2", edge, _bin_shift(1.01 * tol, side), after=True))
    assert [r.item for r in past["DNL"].failures] == [f"bin {NODES[k - 1]}-t2_2"]
    assert gates(shifted("t2_2", edge, _bin_shift(0.99 * tol, side), after=True))["DNL"].ok
    per = _inl_per_shift("inl_endpoint", "t2_2")
    past = gates(shifted("t2_2", edge, side * 1.01 * tol / per * LSB))
    assert [r.item for r in past["INL"].failures] == ["t2_2"]
    assert gates(shifted("t2_2", edge, side * 0.99 * tol / per * LSB))["INL"].ok


@pytest.mark.parametrize("edge", EDGES)
@pytest.mark.parametrize("side", (1, -1))
def test_the_supply_charge_gate_through_the_flow(edge, side):
    """The answer's VDD charge of one edge just past spec supply_charge_rel
    of ngspice's (above or below): the flow's gate fails on that edge alone;
    just inside it passes; the timing gates are untouched."""
    rel = limits()["supply_charge_rel"]
    for k, ok in ((1.01, False), (0.99, True)):
        q = dict(CHARGE)
        q[edge] = CHARGE[edge] * (1 + side * k * rel)
        g = line_gates(run_with(reference(), reference(), q_pred=q))
        assert g["supply_charge"].ok is ok
        assert failing(g, "supply_charge") == ([] if ok else [edge])
        assert g["arrival"].ok and g["answer"].ok


@pytest.mark.parametrize("which", ("pred", "spice"))
def test_a_missing_supply_charge_fails_the_flows_gates(which):
    from obrin.checks.gates import GateError
    kw = {"q_pred": None} if which == "pred" else {"q_spice": {"rise": CHARGE["rise"]}}
    with pytest.raises(GateError, match="supply charge"):
        line_gates(run_with(reference(), reference(), **kw))
