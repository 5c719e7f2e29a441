"""The line's VDD charge per edge (issue 28, item 4): the supply tables beside
each current-source model, the answer's integral of them, ngspice's of its
supply source, and the gate between the two (spec.toml [limits]
supply_charge_rel)."""
import json
import re
import shutil

import numpy as np
import pytest

from obrin.checks.gates import GateError
from obrin.checks.line_gates import supply_charge_gate
from obrin.line.spice_ref import supply_charge
from obrin.spec import limits

REL = limits()["supply_charge_rel"]
Q = {"rise": 200e-15, "fall": 240e-15}


# ------------------------------------------------------------------ the gate

@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("side", [+1, -1])
def test_the_charge_gate_fails_just_past_its_limit_on_one_edge(edge, side):
    """One edge just past the relative limit (above or below), the other
    exact: the gate fails, on that edge alone; just inside, it passes."""
    for k, ok in ((1.001, False), (0.999, True)):
        pred = dict(Q)
        pred[edge] = Q[edge] * (1 + side * REL * k)
        g = supply_charge_gate(pred, Q, REL)
        assert g.ok is ok, (edge, side, k, g.describe(g.worst()))
        bad = [r.item for r in g.rows if not r.ok]
        assert bad == ([] if ok else [edge])


def test_the_charge_gate_has_no_absolute_floor():
    """A relative limit only: a charge near zero gets no tolerance of its own."""
    g = supply_charge_gate({"rise": 1e-18, "fall": Q["fall"]}, {"rise": 0.0, "fall": Q["fall"]}, REL)
    assert not g.ok and [r.item for r in g.rows if not r.ok] == ["rise"]


@pytest.mark.parametrize("pred, ref", [
    (None, Q), (Q, None), ({"rise": Q["rise"]}, Q), (Q, {"fall": Q["fall"]}),
    ({"rise": None, "fall": Q["fall"]}, Q), ({}, Q)])
def test_a_charge_missing_on_either_side_fails_the_gate(pred, ref):
    with pytest.raises(GateError, match="supply charge"):
        supply_charge_gate(pred, ref, REL)


# ------------------------------------------------------- ngspice's integral

def _waves(rise_a, fall_a, t_fall0=1e-9, dt=1e-12, width=100e-12):
    """A supply current of rise_a over 100 ps after 0.1 ns and fall_a over
    100 ps after t_fall0 (ngspice's sign: into the source's + terminal)."""
    t = np.arange(0, 2 * t_fall0 + dt / 2, dt)
    i = np.zeros_like(t)
    i[(t >= 0.1e-9) & (t < 0.1e-9 + width)] = -rise_a
    i[(t >= t_fall0 + 0.1e-9) & (t < t_fall0 + 0.1e-9 + width)] = -fall_a
    return {"time": t, "i(vdd)": i}


@pytest.mark.parametrize("a, b", [(2e-3, 0.6e-3), (0.6e-3, 2e-3)])
def test_ngspices_charge_is_each_edges_own_window(a, b):
    """Unequal pulses in the two windows, in both orders: each edge takes
    its own, positive when the supply delivers."""
    q = supply_charge(_waves(a, b), 1e-9)
    assert q["rise"] * 1e15 == pytest.approx(a * 100e-12 * 1e15, rel=2e-2, abs=1e-3)
    assert q["fall"] * 1e15 == pytest.approx(b * 100e-12 * 1e15, rel=2e-2, abs=1e-3)


def test_no_supply_current_in_the_waves_is_no_charge():
    assert supply_charge({"time": np.arange(3.0), "v(in)": np.zeros(3)}, 1.0) is None


# ------------------------------------------------ the tables against KCL

@pytest.fixture(scope="module")
def inv_tables(tmp_path_factory):
    """inv_1's CSM and supply DC tables at tt, measured here (a few s)."""
    from obrin.dcalc.csm import measure_csm, split_cell
    from obrin.dcalc.csm_supply import _dc_run
    from obrin.kit.corner import Corner
    from obrin.kit.pdk import load_kit
    kit, corner = load_kit(), Corner()
    d = tmp_path_factory.mktemp("supply")
    model = measure_csm(kit, corner, "sg13g2_inv_1", d / "csm", workers=2)
    v = model.stages[0].current.axes()[0]
    sup = _dc_run(kit, corner, split_cell(kit, "sg13g2_inv_1"), kit.prepare_run_dir(d / "dc"), 1, v)
    return model, v, sup


def test_the_supply_current_is_kcls_where_one_device_is_off(inv_tables):
    """NMOS off (input 0.2 V below ground): what VDD gives leaves by the
    output, Jsup = -J; PMOS off (input 0.2 V above VDD): VDD gives nothing.
    With both on (input and output at mid-rail) VDD gives more than the
    output takes (the crowbar)."""
    model, v, sup = inv_tables
    J = model.stages[0].current.values[..., 0]
    inside = (v >= 0) & (v <= 1.2 + 1e-9)
    scale = np.abs(J[0][inside]).max()
    assert np.abs(sup[0][inside] + J[0][inside]).max() < 1e-3 * scale
    assert np.abs(sup[-1][inside]).max() < 1e-3 * scale
    assert scale > 1e-4                                   # the PMOS's current, not nothing
    mid = int(np.argmin(np.abs(v - 0.6)))
    assert sup[mid, mid] > abs(J[mid, mid]) > 0


@pytest.mark.parametrize("row, kind", [(0, "nmos off"), (-1, "pmos off")])
def test_a_supply_table_off_kcl_is_refused_naming_stage_and_row(inv_tables, row, kind):
    """Each row of the build's check, planted alone just past its limit
    (1 % of the row's largest output current) on the supply table."""
    from obrin.dcalc.csm import CsmError, Grid2
    from obrin.dcalc.csm_supply import KCL_REL, SupplyTables, check_supply
    model, v, sup = inv_tables
    g = model.stages[0].current
    n = int(round((v[-1] - v[0]) / 0.05)) + 1
    caps = Grid2(g.x0, 0.05, g.y0, 0.05, np.zeros((n, n, 2)))
    base = sup.copy()
    inside = (v >= 0) & (v <= 1.2 + 1e-9)
    J = model.stages[0].current.values[..., 0]
    ok = check_supply(model, [SupplyTables(Grid2(g.x0, g.dx, g.y0, g.dy, base), caps)], 1.2)
    assert set(ok) == {"stage1_nmos_off", "stage1_pmos_off"}
    bad = base.copy()
    j = int(np.nonzero(inside)[0][10])
    bad[row, j] += 1.02 * KCL_REL * np.abs(J[row][inside]).max()
    with pytest.raises(CsmError, match=rf"sg13g2_inv_1 stage 1: .*\({kind}\)"):
        check_supply(model, [SupplyTables(Grid2(g.x0, g.dx, g.y0, g.dy, bad), caps)], 1.2)


# ------------------------------------------- the line: answer and ngspice

def _own_deck_charge(kit, deck: str, tmp_path) -> dict:
    """ngspice's own .meas INTEG of the supply current over each edge's
    window, on a line deck as OBRIN wrote it (the circuit), with its own
    analysis and measurement in place of OBRIN's control block."""
    from obrin.spice.run import run_deck
    pwl = re.search(r"^VIN in 0 PWL\(([^)]*)\)", deck, re.M).group(1).split()
    t_fall0 = float(pwl[6])
    tran = re.search(r"^tran (\S+) (\S+)", deck, re.M)
    tstop = float(tran.group(2))
    body = deck[:deck.index(".control")]
    # (a control block: OBRIN's runs write a raw file, which batch .meas refuses)
    own = body + (".control\nset num_threads=1\n"
                  f"tran {tran.group(1)} {tstop:g}\n"
                  f"meas tran q_rise integ i(vdd) from=0 to={t_fall0:g}\n"
                  f"meas tran q_fall integ i(vdd) from={t_fall0:g} to={tstop:g}\n"
                  "quit\n.endc\n.end\n")
    r = run_deck(kit, tmp_path, "own_charge", own)
    log = "".join((r.deck.parent / f"own_charge.{x}").read_text() for x in ("log", "out"))
    out = {}
    for e in ("rise", "fall"):
        m = re.search(rf"^q_{e}\s*=\s*(\S+)", log, re.M)
        assert m, f"no q_{e} in {r.deck.parent / 'own_charge.log'}"
        out[e] = -float(m.group(1))
    return out


@pytest.fixture(scope="module")
def line4_models(tmp_path_factory):
    """line4's cells (CSM and supply tables) and rppd measured here at tt,
    its network built from geometry: the answer's charge without a corner
    library (a minute of ngspice on two workers)."""
    from obrin.dcalc.csm import measure_csm
    from obrin.dcalc.csm_supply import measure_supply
    from obrin.geometry.case import builtin_case, load_case
    from obrin.kit.layers import read_tech_lef
    from obrin.kit.pdk import load_kit
    from obrin.rcnet.build import build_line
    from obrin.rcnet.rppd import measure_rppd
    case = load_case(builtin_case("line4"))
    kit = load_kit()
    d = tmp_path_factory.mktemp("line4_supply")
    models = {c: measure_csm(kit, case.corner, c, d / c, workers=2) for c in case.line_cells}
    supply = {c: measure_supply(kit, case.corner, m, d / f"{c}_supply", workers=2) for c, m in models.items()}
    rppd = measure_rppd(kit, case.corner, case.rppd_w_um, case.rppd_l_um, d / "rppd")
    # the answer models every pin by its cell; the SPEF's *L values are not read here
    pins = {(c, p): 1e-15 for c in ("sg13g2_buf_2", "sg13g2_inv_1") for p in ("A",)}
    line = build_line(case, read_tech_lef(kit.tech_lef), rppd, pins)
    return kit, case, line, models, supply


def test_the_answers_charge_against_ngspices_own_measure(line4_models, tmp_path):
    """line4 at tt, both edges: the answer's VDD charge within the spec's
    limit of ngspice's own .meas INTEG of its supply source, and OBRIN's
    reading of the same run (the trapezoid over the edge's window) within
    0.2 % of it. Rise and fall differ by more than twice the limit, so a
    swap of the edges fails."""
    from obrin.line.answer import answer_line
    from obrin.line.spice_ref import run_line_spice
    kit, case, line, models, supply = line4_models
    a, = answer_line(line, models, case.corner.vdd, supply=supply)
    q = a.solution.options["supply_charge"]
    ref = run_line_spice(kit, line, tmp_path / "ref", answer=a)
    own = _own_deck_charge(kit, next((tmp_path / "ref").rglob("line.sp")).read_text(), tmp_path / "own")
    assert abs(own["rise"] - own["fall"]) > 2 * REL * max(own.values()), own
    for e in ("rise", "fall"):
        assert abs(ref.supply_charge[e] - own[e]) <= 2e-3 * own[e], (e, ref.supply_charge, own)
        assert abs(q[e] - own[e]) <= REL * own[e], (e, q, own)
        g = supply_charge_gate(q, ref.supply_charge, REL)
        assert g.ok, g.describe(g.worst())


def test_the_answers_charge_needs_every_cells_tables(line4_models):
    from obrin.dcalc.csm import CsmError
    from obrin.line.answer import answer_line
    kit, case, line, models, supply = line4_models
    with pytest.raises(CsmError, match="no supply tables for sg13g2_inv_1"):
        answer_line(line, models, case.corner.vdd, supply={"sg13g2_buf_2": supply["sg13g2_buf_2"]})


def test_the_lines_charge_against_its_own_deck(line_run, tmp_path):
    """line4 at tt: the answer's VDD charge per edge within the spec's
    limit of ngspice's, and ngspice's as OBRIN measured it equal to
    ngspice's own .meas of the same circuit; metrics.json and report.md say
    the same numbers."""
    m = json.loads((line_run.run_dir / "metrics.json").read_text())
    deck = next((line_run.run_dir / "spice").rglob("line.sp")).read_text()
    own = _own_deck_charge(line_run.kit, deck, tmp_path)
    md = (line_run.run_dir / "report.md").read_text()
    for e in ("rise", "fall"):
        q = m[e]["supply_charge_fc"]
        assert q["spice"] == pytest.approx(own[e] * 1e15, rel=2e-3, abs=1e-3), (e, q, own)
        assert abs(q["pred"] - own[e] * 1e15) <= REL * own[e] * 1e15, (e, q, own)
        assert 50 < q["pred"] < 1000            # fC: a line of 4 stages, not a unit slip
        assert re.search(rf"^\| {e} \| {q['pred']:.2f} \| {q['spice']:.2f} \| ", md, re.M), md
    assert m["cost"]["ladder_ohm_tap_to_tap"] == pytest.approx(line_run.line.ladder_ohms_between_taps())
    assert m["gates"]["supply_charge"]["ok"], m["gates"]["supply_charge"]
    # rise and fall differ here: a swap of the edges is caught by the values above
    assert abs(own["rise"] - own["fall"]) > 2 * REL * max(own.values())
