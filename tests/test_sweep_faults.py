"""Planted faults in the sweep's verdicts, one point failing among the CI
sample's four: each check gate (node arrival, gap, DNL, INL end-point,
INL best-fit) just past and just inside its limit, on each side; the
user's verdict (max |DNL| < 0.5 LSB) just past and just inside, for a
positive and a negative DNL. Every fault is planted in the arrivals the
gates read, through the sweep's own gate_point and point_rows: a fault
fails on a value, never on a simulator error."""
import dataclasses

import numpy as np
import pytest

from obrin.spec import limits
from obrin.sweep.check import gate_point
from obrin.sweep.tables import point_rows

EPS = 0.02          # just past (1 + EPS) and just inside (1 - EPS) a limit


def _gates(sweep16, planted: dict) -> dict:
    """point name -> {gate: ok} with `planted` (point name -> arrivals) in
    place of those points' answers; the others as answered."""
    out = {}
    nodes = sweep16.case.node_names
    for c in sweep16.checks:
        a = sweep16_answer(sweep16, c.point)
        if c.point.name in planted:
            a = dataclasses.replace(a, arrival=planted[c.point.name])
        gates, jam = gate_point(a, c.arrival, c.unsettled, nodes)
        assert jam is None
        out[c.point.name] = {g.name.split(": ")[1]: g.ok for g in gates}
    return out


def sweep16_answer(sweep16, point):
    return next(a for a in sweep16.answers if a.point == point)


def _copy(arrival):
    return {e: dict(v) for e, v in arrival.items()}


def _lsb(arr, nodes):
    return (arr[nodes[-1]] - arr[nodes[0]]) / (len(nodes) - 1)


def _plant(kind: str, ref: dict, nodes: list, factor: float, sign: int, edge: str) -> dict:
    """ngspice's arrivals of one point with one fault of `kind`, `factor`
    times its limit, in direction `sign`, on `edge`: apart from the fault the
    point agrees with ngspice exactly."""
    lim = limits()
    out = _copy(ref)
    t = out[edge]
    if kind == "node arrival":
        # every node scaled: rel x arrival beats the 2 ps floor past the first taps
        for n in nodes:
            t[n] = ref[edge][n] * (1 + sign * factor * lim["node_rel"])
    elif kind == "gap":
        # one mid-line node moved by the absolute floor (gaps are ~2-6 x it, so the floor rules)
        n = nodes[len(nodes) // 2]
        t[n] = ref[edge][n] + sign * factor * lim["node_abs_ps"] * 1e-12
    else:
        # +h, -h, -h, +h on four consecutive nodes: neither the end points nor
        # the least-squares line move, so each error is exact
        m = len(nodes) // 2
        unit = {"dnl": _lsb(ref[edge], nodes) / 2, "inl_endpoint": _lsb(ref[edge], nodes),
                "inl_bestfit": np.polyfit(np.arange(len(nodes)),
                                          [ref[edge][n] for n in nodes], 1)[0]}[kind]
        h = sign * factor * lim["dnl_inl_abs_lsb"] * unit
        for n, s in zip(nodes[m:m + 4], (1, -1, -1, 1)):
            t[n] = ref[edge][n] + s * h
    return out


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("kind", ["node arrival", "gap", "dnl", "inl_endpoint", "inl_bestfit"])
def test_one_point_fails_one_gate_just_past_its_limit(sweep16, kind, sign, edge):
    nodes = sweep16.case.node_names
    # the gap fault lands where 2 ps is the tolerance (gaps under 40 ps): the
    # point of shortest LSB
    pick = min(sweep16.checks, key=lambda c: _lsb(c.arrival[edge], nodes)) if kind == "gap" \
        else sweep16.checks[len(sweep16.checks) - 1]
    for factor, fails in ((1 + EPS, True), (1 - EPS, False)):
        got = _gates(sweep16, {pick.point.name: _plant(kind, pick.arrival, nodes, factor, sign, edge)})
        for name, gates in got.items():
            if name != pick.point.name:
                assert all(gates.values()), (name, gates)       # the others pass throughout
        assert got[pick.point.name][kind] is (not fails), (kind, factor, got[pick.point.name])
    # the planted point's verdict follows: it fails its check just past
    got = _gates(sweep16, {pick.point.name: _plant(kind, pick.arrival, nodes, 1 + EPS, sign, edge)})
    assert not all(got[pick.point.name].values())


def _dnl_plant(arrival: dict, nodes: list, edge: str, dnl: float) -> dict:
    """The arrivals of one edge made a straight line of their own LSB, with
    one mid-line bin's DNL set to `dnl` (its two neighbours take -dnl / 2
    each, so the LSB stays): every other bin's DNL is smaller in size."""
    out = _copy(arrival)
    t0, lsb = arrival[edge][nodes[0]], _lsb(arrival[edge], nodes)
    m = len(nodes) // 2
    for k, n in enumerate(nodes):
        out[edge][n] = t0 + k * lsb + {m + 1: dnl, m + 2: dnl / 2}.get(k, 0.0) * lsb
    return out


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("sign", [1, -1])
def test_user_verdict_turns_just_past_half_an_lsb_at_one_point(sweep16, sign, edge):
    goal = 0.5
    nodes = sweep16.case.node_names
    pick = sweep16.answers[1].point
    for dnl, ok in ((sign * goal * (1 + EPS), False), (sign * goal * (1 - EPS), True)):
        answers = []
        for a in sweep16.answers:
            arr = a.arrival
            if a.point == pick:
                arr = _dnl_plant(arr, nodes, edge, dnl)
            else:
                # the other points made straight lines: they pass throughout
                arr = _dnl_plant(_dnl_plant(arr, nodes, "rise", 0.0), nodes, "fall", 0.0)
            answers.append(dataclasses.replace(a, arrival=arr))
        other = "fall" if edge == "rise" else "rise"
        answers = [dataclasses.replace(a, arrival=_dnl_plant(a.arrival, nodes, other, 0.0))
                   if a.point == pick else a for a in answers]
        rows = point_rows(dataclasses.replace(sweep16, answers=answers))
        for r in rows.itertuples():
            planted = r.point == pick.name and r.edge == edge
            assert r.dnl_ok is (ok if planted else True), (r.point, r.edge, r.max_abs_dnl_lsb)
            if planted:
                assert r.max_abs_dnl_lsb == pytest.approx(abs(dnl), abs=1e-9)
                assert r.worst_dnl_lsb == pytest.approx(dnl, abs=1e-9)
                assert r.worst_bin == f"{nodes[len(nodes) // 2]}-{nodes[len(nodes) // 2 + 1]}"
