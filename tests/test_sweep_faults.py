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


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("sign", [1, -1])
def test_one_points_supply_charge_just_past_its_limit(sweep16, sign, edge):
    """The answer's VDD charge of one checked point moved just past (and just
    inside) spec supply_charge_rel of ngspice's on one edge: that point's
    charge gate alone fails, on that edge; the other points pass."""
    from obrin.spec import limits
    rel = limits()["supply_charge_rel"]
    nodes = sweep16.case.node_names
    pick = sweep16.checks[0]
    for factor, fails in ((1 + EPS, True), (1 - EPS, False)):
        for c in sweep16.checks:
            a = sweep16_answer(sweep16, c.point)
            assert set(c.supply_charge) == {"rise", "fall"} and set(a.supply_charge) == {"rise", "fall"}
            if c is pick:
                q = dict(c.supply_charge)
                q[edge] = c.supply_charge[edge] * (1 + sign * rel * factor)
                a = dataclasses.replace(a, supply_charge=q)
            gates, jam = gate_point(a, c.arrival, c.unsettled, nodes, c.supply_charge)
            g = next(g for g in gates if g.name.endswith("supply charge"))
            if c is pick:
                assert g.ok is (not fails), (factor, g.describe(g.worst()))
                assert [r.item for r in g.rows if not r.ok] == ([edge] if fails else [])
            else:
                assert g.ok, (c.point.name, g.describe(g.worst()))


def test_the_supply_charge_is_read_back_from_sweep_csv_and_sweep_md(sweep16):
    """sweep.csv's and sweep.md's VDD charge per point and edge are the
    answer's, each edge its own."""
    import pandas as pd
    df = pd.read_csv(sweep16.run_dir / "sweep.csv")
    md = (sweep16.run_dir / "sweep.md").read_text()
    header = next(l for l in md.splitlines() if l.startswith("| point | res |"))
    col = [c.strip() for c in header.strip("|").split("|")].index("VDD charge rise / fall (fC)")
    for a in sweep16.answers:
        for e in ("rise", "fall"):
            got = df[(df["point"] == a.point.name) & (df["edge"] == e)]["supply_charge_fc"].iloc[0]
            assert got == pytest.approx(a.supply_charge[e] * 1e15, abs=1e-3), (a.point.name, e)
        row = next(l for l in md.splitlines() if l.startswith(f"| {a.point.name}"))
        cell = [c.strip() for c in row.strip("|").split("|")][col]
        assert cell == f"{a.supply_charge['rise'] * 1e15:.1f} / {a.supply_charge['fall'] * 1e15:.1f}", row
