"""The driver models played back in ngspice (obrin.checks.driver_models,
issue 36): the current-source model as a behavioural netlist and the
Thevenin fit of every arc, against the transistor cell.

Self-contained cases (no corner library): inv_1's CSM measured here in a
few seconds, played back on capacitive loads and a made-up RC net; the
gate on made-up rows; the batched deck against the one-case deck and the
CSM netlist against OBRIN's own integrator. The flow's tables (line4, the
nine cells) are read back at the end.
"""
import json
import re
from types import SimpleNamespace

import numpy as np
import pandas as pd
import pytest

from obrin.checks.driver_models import (CSM_SLEWS, EDGES, LOADS, DriverModelCheck, cell_arcs,
                                        csm_playback, driven_by, load_net)
from obrin.checks.gates import GateError
from obrin.dcalc.csm import measure_csm
from obrin.dcalc.csm_integrate import simulate_load
from obrin.dcalc.csm_netlist import netlist_files, table2d_text
from obrin.dcalc.playback import PlayCase, csm_driver, play, transistor_driver, transistor_on_net
from obrin.kit.corner import Corner
from obrin.kit.pdk import load_kit
from obrin.rcnet.network import RCNet, Resistor
from obrin.spec import limits

INV = "sg13g2_inv_1"


@pytest.fixture(scope="module")
def kit():
    return load_kit()


@pytest.fixture(scope="module")
def corner():
    return Corner("mos_tt", "res_typ", 27.0, 1.2)


@pytest.fixture(scope="module")
def inv(kit, corner, tmp_path_factory):
    """inv_1's CSM at tt, 27 C, 1.2 V, measured on the library's grid."""
    from obrin.library.needs import CSM_RECIPE
    return measure_csm(kit, corner, INV, tmp_path_factory.mktemp("inv_csm"), workers=2, **CSM_RECIPE)


def rc_net() -> RCNet:
    """A made-up wire with a far-end load: 300 ohm between 6 fF and 10 fF."""
    return RCNet("wire", "drv:Y", loads={"ld:A": 3e-15},
                 res=[Resistor("r1", "drv:Y", "wire:1", 150.0), Resistor("r2", "wire:1", "ld:A", 150.0)],
                 caps={"drv:Y": 2e-15, "wire:1": 4e-15, "ld:A": 7e-15})


@pytest.fixture(scope="module")
def played(kit, corner, inv, tmp_path_factory):
    lim = limits()
    caps = {e: {"ld:A": 3e-15} for e in EDGES}
    rows, _ = csm_playback(kit, corner, inv, [rc_net()], caps, {e: None for e in EDGES},
                           kit.prepare_run_dir(tmp_path_factory.mktemp("play")), lim["node_rel"],
                           lim["node_abs_ps"] * 1e-12)
    return DriverModelCheck(pd.DataFrame(rows), {"csm": [INV]})


def test_inv1_csm_played_back_within_the_gate(played):
    """The netlist of inv_1's CSM against the transistor cell: every load,
    slew, edge and term within 5 % or 2 ps (spec.toml node_rel, node_abs_ps)."""
    g = played.gate("csm")
    assert len(g.rows) == (len(LOADS) + 1) * len(CSM_SLEWS) * 2 * 2
    assert g.ok, [g.describe(r) for r in g.failures]


def test_inv1_csm_playback_catches_a_factor_of_two_or_a_swapped_edge(played):
    """Tightly enough: within a fifth of the limit, so a current off by 2
    or the pull-up's strength for the pull-down's lands far outside."""
    assert played.rows.ratio.max() < 0.2, played.rows.sort_values("ratio").tail(3)
    rows = played.rows
    rise = rows[(rows.out_edge == "rise") & (rows.term == "slew")].set_index(["load", "slew_ps"]).cell_ps
    fall = rows[(rows.out_edge == "fall") & (rows.term == "slew")].set_index(["load", "slew_ps"]).cell_ps
    assert (abs(rise - fall) / fall).max() > 0.2     # the two edges differ: exchanged, they would fail


def test_every_case_and_term_is_a_row(played):
    r = played.rows
    assert set(r.term) == {"t50", "slew"} and set(r.in_edge) == set(EDGES)
    assert set(r.load) == {load_net("Y", c).name for c in LOADS} | {"wire"}
    assert set(r.out_edge) == set(EDGES) and (r.in_edge != r.out_edge).all()   # inv_1 inverts
    assert np.isfinite(r[["cell_ps", "model_ps"]].to_numpy()).all()


def test_batched_deck_against_one_case_decks(kit, corner, tmp_path):
    """play() runs many cases in one deck; each case against the one-case
    deck of transistor_on_net (its own template and measurement): within
    0.1 ps, so a case that read another's wave, edge or input would show."""
    net = rc_net()
    caps = {"ld:A": 3e-15}
    cases = [PlayCase(net, s, e, "fall" if e == "rise" else "rise", transistor_driver(INV, "A", "Y"),
                      None, caps) for s in (35e-12, 170e-12) for e in EDGES]
    got = play(kit, corner, cases, kit.prepare_run_dir(tmp_path / "b"), "batch")
    for c, g in zip(cases, got):
        one = transistor_on_net(kit, corner, INV, "A", net, c.slew, c.in_edge, c.out_edge,
                                kit.prepare_run_dir(tmp_path / "o"), f"one_{c.in_edge}_{c.slew:.0e}", caps)
        assert g.t50 == pytest.approx(one.t50, abs=0.1e-12) and g.slew == pytest.approx(one.slew, abs=0.1e-12)


def test_csm_netlist_against_obrin_integrator(kit, corner, inv, tmp_path):
    """The behavioural netlist in ngspice against OBRIN's own integrator of
    the same model on capacitive loads (another solver): within 0.1 ps."""
    sub, files = netlist_files(inv)
    cases = [PlayCase(load_net("Y", c), s, e, "fall" if e == "rise" else "rise", csm_driver(sub))
             for c in (4e-15, 30e-15) for s in (35e-12, 170e-12) for e in EDGES]
    got = play(kit, corner, cases, kit.prepare_run_dir(tmp_path), "csm", files)
    for c, g in zip(cases, got):
        d, s = simulate_load(inv, c.slew, c.net.caps["drv:Y"], c.in_edge)
        assert g.t50 == pytest.approx(float(d), abs=0.1e-12), c
        assert g.slew == pytest.approx(float(s), abs=0.1e-12), c


def test_table2d_layout_rows_are_the_output_voltage():
    """table2d reads x (v_in) across and y (v_out) down: a table whose
    every value differs, read back by that layout."""
    from obrin.dcalc.csm import Grid2
    v = np.arange(12.0).reshape(3, 4) * 1.5 + 0.25
    text = table2d_text(Grid2(0.0, 0.5, -0.1, 0.2, v), v, "test")
    nums = [l for l in text.splitlines() if not l.startswith("*")]
    assert nums[0] == "3" and nums[1] == "4"
    assert [float(x) for x in nums[2].split()] == [0.0, 0.5, 1.0]
    assert [float(x) for x in nums[3].split()] == pytest.approx([-0.1, 0.1, 0.3, 0.5], abs=1e-9)
    body = np.array([[float(x) for x in l.split()] for l in nums[4:]])
    assert body.shape == (4, 3) and np.array_equal(body, v.T)


# ------------------------------------------------------------ the gate, made up

def _rows(n_cells=2, value=100.0):
    rows = []
    for cell in [f"c{k}" for k in range(n_cells)]:
        for load in ("t1", "t2"):
            for slew in (35.0, 170.0):
                for e in EDGES:
                    for term in ("t50", "slew"):
                        ref = value if term == "t50" else 30.0
                        rows.append({"model": "thevenin", "cell": cell, "arc": f"{cell} A->Y",
                                     "load": load, "slew_ps": slew, "in_edge": e, "out_edge": e,
                                     "term": term, "cell_s": ref * 1e-12, "model_s": ref * 1e-12,
                                     "cell_ps": ref, "model_ps": ref, "err_ps": 0.0, "tol_ps": 0.0,
                                     "ratio": 0.0, "rel_limit": 0.05, "abs_limit_ps": 2.0})
    return rows


def _set(rows, i, model_ps):
    r = rows[i]
    r["model_ps"], r["model_s"] = model_ps, model_ps * 1e-12
    r["err_ps"] = model_ps - r["cell_ps"]
    r["tol_ps"] = max(0.05 * abs(r["cell_ps"]), 2.0)
    r["ratio"] = abs(r["err_ps"]) / r["tol_ps"]


@pytest.mark.parametrize("term", ("t50", "slew"))
@pytest.mark.parametrize("edge", EDGES)
@pytest.mark.parametrize("side", (1, -1))
def test_gate_names_the_one_item_past_its_limit(term, edge, side):
    """One arc's one case just past its limit (t50 on the relative branch,
    100 ps; slew on the absolute, 30 ps), each edge and side, fails alone
    and named; just inside, the gate passes, and the summary's worst is it."""
    for factor, ok in ((1.01, False), (0.99, True)):
        rows = _rows()
        i = next(k for k, r in enumerate(rows) if r["cell"] == "c1" and r["load"] == "t2"
                 and r["slew_ps"] == 170.0 and r["out_edge"] == edge and r["term"] == term)
        ref = rows[i]["cell_ps"]
        _set(rows, i, ref + side * factor * max(0.05 * ref, 2.0))
        chk = DriverModelCheck(pd.DataFrame(rows))
        g = chk.gate("thevenin")
        assert g.ok is ok
        if not ok:
            assert [r.item for r in g.failures] == [f"c1 A->Y t2 slew 170ps {edge} {term}"]
        s = chk.summary("thevenin", "arc").set_index("arc")
        assert bool(s.loc["c1 A->Y", "ok"]) is ok and bool(s.loc["c0 A->Y", "ok"])
        assert s.loc["c1 A->Y", "at"] == f"t2 slew 170ps {edge} {term}"


@pytest.mark.parametrize("order", (1, -1))
def test_summary_worst_is_the_greatest_ratio_in_either_order(order):
    """Two misses of one arc, unequal (a larger error of a larger tolerance,
    a smaller of a smaller): the worst is the larger ratio, whichever row
    comes first."""
    rows = _rows(1)
    a = next(k for k, r in enumerate(rows) if r["term"] == "t50" and r["load"] == "t1")
    b = next(k for k, r in enumerate(rows) if r["term"] == "slew" and r["load"] == "t2")
    _set(rows, a, 100.0 + 4.0)     # 4 ps of 5 ps: 0.8
    _set(rows, b, 30.0 - 1.9)      # 1.9 ps of 2 ps: 0.95
    rows = rows[::order]
    s = DriverModelCheck(pd.DataFrame(rows)).summary("thevenin", "arc").iloc[0]
    assert s.ratio == pytest.approx(0.95, abs=1e-9) and s.worst_err_ps == pytest.approx(-1.9, abs=1e-9)
    assert s["at"].endswith("slew") and s.ok


def test_gate_refuses_no_rows():
    with pytest.raises(ValueError):
        DriverModelCheck(pd.DataFrame(_rows())).gate("csm")


# ------------------------------------------------------------ arcs and states

def test_arcs_hold_each_state_and_name_its_when(line_run):
    """a21oi_1: A1 and A2 one state each (the default arc), B1 three (its
    when arcs); mux2_1: two states per pin; the transistor deck holds the
    side inputs as the state says."""
    lib = line_run.lib
    a21 = cell_arcs(line_run.kit, lib, "sg13g2_a21oi_1")
    assert [(a.pin, a.when) for a in a21] == [("A1", None), ("A2", None), ("B1", "!A1&!A2"),
                                             ("B1", "!A1&A2"), ("B1", "A1&!A2")]
    assert a21[0].state == {"A2": 1, "B1": 0} and a21[3].state == {"A1": 0, "A2": 1}
    mux = cell_arcs(line_run.kit, lib, "sg13g2_mux2_1")
    assert len(mux) == 6 and {a.arc.timing_sense for a in mux if a.pin == "S"} == {"positive_unate",
                                                                                "negative_unate"}
    line = transistor_driver("sg13g2_a21oi_1", "B1", "Y", a21[3].state)
    assert line.split()[1:7] == ["$out", "0", "vdd", "$in", "vdd", "0"], line   # Y A1 A2 B1 VDD VSS


def test_driven_by_renames_the_driver_pin_only():
    n = driven_by(rc_net(), "drv:X")
    assert n.driver == "drv:X" and n.res[0].n1 == "drv:X" and "drv:X" in n.caps and "ld:A" in n.loads
    assert n.total_cap() == pytest.approx(rc_net().total_cap(), abs=1e-21)


# ------------------------------------------------------------ the flow's tables

def test_every_csm_the_line_uses_is_played_back_within_the_gate(line_run):
    """`obrin line` plays back the CSM of every cell the line uses (buf_2,
    inv_1) on capacitive loads and line4's tap nets t1, t2, both edges,
    three slews, within 5 % or 2 ps."""
    chk = line_run.driver_check
    used = {line_run.case.stage_cell, line_run.case.driver_cell, line_run.case.tap_buffer_cell}
    assert set(chk.cells["csm"]) == used & set(line_run.library.csm) == {"sg13g2_buf_2", INV}
    for cell in chk.cells["csm"]:
        g = chk.gate("csm", cell)
        assert len(g.rows) == (len(LOADS) + 2) * len(CSM_SLEWS) * 2 * 2
        assert g.ok, [g.describe(r) for r in g.failures]


def test_report_and_metrics_hold_both_tables(line_run):
    """metrics.json's driver_models and report.md's tables, read back
    against the run's own rows: every CSM cell and every Thevenin arc, its
    worst error and verdict; the two gates in the gates table."""
    m = json.loads((line_run.run_dir / "metrics.json").read_text())
    d = m["driver_models"]
    chk = line_run.driver_check
    md = (line_run.run_dir / "report.md").read_text()
    sec = md.split("## Driver models played back in ngspice")[1].split("\n## ")[0]
    for kind, by in (("csm", "cell"), ("thevenin", "arc")):
        s = chk.summary(kind, by).set_index(by)
        assert set(d[kind]) == set(s.index) and len(s) > 0
        for key, row in d[kind].items():
            assert row["worst_err_ps"] == pytest.approx(s.loc[key, "worst_err_ps"], abs=1e-3)
            assert row["ok"] is bool(s.loc[key, "ok"])
            line = next(l for l in sec.splitlines() if l.startswith(f"| {key} |"))
            cells = [c.strip() for c in line.strip("|").split("|")]
            assert float(cells[2]) == pytest.approx(row["worst_err_ps"], abs=1e-3)
            assert cells[-1] == ("pass" if row["ok"] else "FAIL")
    assert len(d["thevenin"]) + len(d["unfitted"]) == 20      # every pin and state of the nine
    assert set(d["cells"]["thevenin"]) == set(line_run.lib.cells)
    for gate in ("csm_playback", "thevenin_arcs"):
        assert gate in m["gates"] and re.search(rf"^\| {gate} \| (pass|FAIL)", md, re.M)
    assert m["gates"]["csm_playback"]["ok"] is True


@pytest.mark.unmet("thevenin_driver_nine_cells")
def test_thevenin_driver_gate_every_cell(line_run):
    """The Ceff + Thevenin ramp of every arc of the nine cells (each pin
    under each sensitising state), fitted from the corner library's NLDM,
    on line4's tap nets it never saw, two slews, both output edges, through
    the flow's gate: every arc fitted and within 5 % or 2 ps."""
    chk = line_run.driver_check
    assert not chk.left, chk.left
    assert not chk.unfitted, chk.unfitted
    g = chk.gate("thevenin")
    assert g.ok, [g.describe(r) for r in g.failures]


@pytest.mark.parametrize("which", (0, 1))
def test_the_answer_says_when_a_model_it_rests_on_misses(which):
    """Made-up metrics: one of two CSMs misses its playback; the line under
    the verdict names that one, with its error, and not the other; none
    missing, no line."""
    from obrin.report.driver_models import answer_caveat
    cells = ["sg13g2_buf_2", "sg13g2_inv_1"]
    row = lambda ok, err: {"cell": "", "cases": 16, "worst_err_ps": err, "worst_rel": err / 40.0,
                           "at": "t1 slew 35ps fall slew", "ratio": abs(err) / 2.0, "ok": ok}
    m = {"driver_models": {"csm": {c: row(k != which, 2.5 if k == which else 0.1)
                                   for k, c in enumerate(cells)}}}
    text = "\n".join(answer_caveat(m))
    assert f"{cells[which]} by +2.500 ps" in text and cells[1 - which] not in text
    m["driver_models"]["csm"][cells[which]] = row(True, 0.1)
    assert answer_caveat(m) == []


def _made_up_check(shift_ps=0.0, unfitted=None, garble=False):
    """A DriverModelCheck of made-up rows (one CSM cell, one Thevenin arc),
    one Thevenin row moved by shift_ps; garble: one value NaN."""
    rows = []
    for model, cell, arc in (("csm", "c0", "c0 A->Y"), ("thevenin", "c1", "c1 A->Y")):
        for r in _rows(1):
            rows.append({**r, "model": model, "cell": cell, "arc": arc})
    k = next(i for i, r in enumerate(rows) if r["model"] == "thevenin" and r["term"] == "t50"
             and r["out_edge"] == "rise" and r["load"] == "t2" and r["slew_ps"] == 170.0)
    _set(rows, k, rows[k]["cell_ps"] + shift_ps)
    if garble:
        rows[k]["model_s"] = float("nan")
    return DriverModelCheck(pd.DataFrame(rows), {"csm": ["c0"], "thevenin": ["c1"]}, {}, unfitted or {})


@pytest.mark.parametrize("factor, ok", ((0.99, True), (1.01, False)))
def test_metrics_gates_as_the_flow_writes_them(factor, ok):
    """driver_metrics (what `obrin line` writes into metrics.json): the
    Thevenin gate just inside and just past on one row (5 ps of 100 ps),
    the CSM gate untouched; an arc no ramp fits fails the gate by itself."""
    from types import SimpleNamespace
    from obrin.report.driver_models import driver_metrics
    run = SimpleNamespace(driver_check=_made_up_check(factor * 5.0), case=SimpleNamespace(taps=["t1", "t2"]))
    g = driver_metrics(run)["gates"]
    assert g["thevenin_arcs"]["ok"] is ok and g["csm_playback"]["ok"] is True
    assert g["thevenin_arcs"]["failures"] == (0 if ok else 1)
    run.driver_check = _made_up_check(0.0, unfitted={"c9 A->Y": "DriverFitError: did not converge"})
    m = driver_metrics(run)
    assert m["gates"]["thevenin_arcs"]["ok"] is False and m["gates"]["thevenin_arcs"]["failures"] == 1
    assert m["unfitted"] == {"c9 A->Y": "DriverFitError: did not converge"}


def test_a_garbled_row_fails_the_gate():
    """A model value lost (NaN) is never within: the gate fails on that row."""
    g = _made_up_check(garble=True).gate("thevenin")
    assert not g.ok and [r.item for r in g.failures] == ["c1 A->Y t2 slew 170ps rise t50"]


# ------------------------------------------------ the tolerance's reference, the fit's span

def test_each_rows_tolerance_is_taken_from_the_transistor_cells_value():
    """A model 20 % off the cell (t50 120 ps against 100 ps; slew 30 ps
    against 28 ps): the tolerance is 5 % of the cell's 100 ps (5 ps, not 6
    of the model's 120) on the relative branch and 2 ps on the absolute;
    'of the limit' (ratio) is the error over that tolerance."""
    from obrin.checks.driver_models import _rows
    from obrin.dcalc.playback import PinTiming
    case = PlayCase(load_net("Y", 4e-15), 35e-12, "rise", "fall", "X")
    rows = _rows("csm", [("c A->Y", case)], [PinTiming(120e-12, 30e-12)], [PinTiming(100e-12, 28e-12)],
                 0.05, 2e-12, "c")
    by = {r["term"]: r for r in rows}
    assert by["t50"]["tol_ps"] == pytest.approx(5.0, abs=1e-9)
    assert by["t50"]["ratio"] == pytest.approx(20.0 / 5.0, abs=1e-9)
    assert by["slew"]["tol_ps"] == pytest.approx(2.0, abs=1e-9)
    assert by["slew"]["ratio"] == pytest.approx(2.0 / 2.0, abs=1e-9)


@pytest.mark.parametrize("slew_max", (170e-12, 110e-12, 20e-12))
def test_the_thevenin_fit_spans_the_playbacks_largest_slew(monkeypatch, slew_max):
    """The ramp is fitted over the arc's slews up to the first index at or
    past the playback's largest input slew (never extrapolated there): at
    170 ps the fit's slews end at 240 ps; at exactly an index (110 ps) they
    end on it; at the grid's first index (20 ps) two slews are kept."""
    from types import SimpleNamespace
    import obrin.checks.driver_models as dm
    from obrin.charz.cells import SLEW_INDEX, X1_LOADS
    from obrin.liberty.model import Table
    seen = {}

    def fake_fit(cell, name, edge, slews, loads, d, s):
        seen.update(slews=np.asarray(slews), loads=np.asarray(loads), shape=np.shape(d))
        return "fitted"
    monkeypatch.setattr(dm, "fit_arc_driver", fake_fit)
    idx1, idx2 = np.array(SLEW_INDEX), np.array(X1_LOADS)
    vals = np.add.outer(idx1, idx2)
    tables = {f"{k}_{e}": Table(idx1, idx2, vals) for e in EDGES for k in ("cell",)}
    tables.update({f"{e}_transition": Table(idx1, idx2, vals) for e in EDGES})
    arc = SimpleNamespace(cell="c", pin="A", out_pin="Y", arc=SimpleNamespace(tables=tables))
    assert dm._fit(arc, "rise", slew_max, 30e-15) == "fitted"
    s = seen["slews"]
    assert s[-1] >= slew_max * (1 - 1e-12) and (s.size == 2 or s[-2] < slew_max)
    assert s.size >= 2 and seen["loads"][-1] >= 30e-15 and seen["loads"].size >= 3
    assert seen["shape"] == (s.size, seen["loads"].size)
