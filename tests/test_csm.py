"""Two-stage current-source driver model (obrin.dcalc.csm): its split of the
kit's cells, its tables against characterisation, its limit checks just
inside and just past, and the coupled line against one ngspice run.

Module-scoped fixtures: one characterisation (buf_2, inv_1), one CSM of each,
one ngspice run of the line, one line solve per pin model.
"""
import time

import numpy as np
import pytest

from obrin.charz.characterise import characterise
from obrin.dcalc.csm import CsmError, CsmModel, split_cell
from obrin.dcalc.csm_check import TABLE_ABS, TABLE_REL, fit_csm, library_input_waves, table_errors
from obrin.dcalc.csm_integrate import simulate_load
from obrin.checks.line_compare import compare_line
from obrin.line.csm_line import line_load_models, solve_line_csm
from obrin.geometry.case import builtin_case, load_case
from obrin.kit.corner import Corner
from obrin.kit.layers import read_tech_lef
from obrin.kit.pdk import load_kit
from obrin.liberty.model import Table
from obrin.line.spice_ref import run_line_spice
from obrin.rcnet.build import build_line
from obrin.rcnet.rppd import measure_rppd
from obrin.spec import limits

BUF, INV = "sg13g2_buf_2", "sg13g2_inv_1"


# the session's line4 run holds the characterisation, both cells' CSMs (fitted
# with check=True, so a table point off the limit would have raised), the
# line and its ngspice reference
@pytest.fixture(scope="module")
def kit(line_run):
    return line_run.kit


@pytest.fixture(scope="module")
def root(tmp_path_factory):
    return tmp_path_factory.mktemp("csm")


@pytest.fixture(scope="module")
def lib(line_run):
    return line_run.lib


@pytest.fixture(scope="module")
def buf(line_run):
    return line_run.csm_models[BUF]


@pytest.fixture(scope="module")
def inv(line_run):
    return line_run.csm_models[INV]


# ---------------------------------------------------------------- the split

def test_split_buf2_exposes_internal_node(kit):
    s = split_cell(kit, BUF)
    assert s.internal == "net1" and len(s.stages) == 2
    assert {l.split()[0] for l in s.stages[0]} == {"XN0", "XP0"}
    assert {l.split()[0] for l in s.stages[1]} == {"XN1", "XP1"}
    text = s.subckt_text()
    assert f".subckt {s.exposed_name} X A VDD VSS net1" in text
    assert f".subckt {s.stage_name(1)} net1 A VDD VSS" in text
    assert f".subckt {s.stage_name(2)} X net1 VDD VSS" in text


def test_split_inverter_is_one_stage_and_nand_is_refused(kit):
    s = split_cell(kit, INV)
    assert s.internal is None and len(s.stages) == 1 and s.output == "Y"
    with pytest.raises(CsmError, match="not"):
        split_cell(kit, "sg13g2_nand2_2")


# ---------------------------------------------------------------- the tables

@pytest.mark.parametrize("which", ["buf", "inv"])
def test_every_table_point_within_limit(request, lib, which):
    """Driven by the input edge the Liberty declares for the cell (its
    driver_waveform_rise/fall), as its tables were made."""
    model = request.getfixturevalue(which)
    err = table_errors(model, lib)
    assert model.params == {}                       # nothing fitted
    n = 0
    for name, e in err.items():
        if name == "worst":
            continue
        tol = np.maximum(TABLE_REL * np.abs(e["ref"]), TABLE_ABS)
        bad = np.abs(e["err"]) > tol
        assert not bad.any(), (name, e["err"][bad], tol[bad])
        in_edge = name.split("_")[-1] if name.startswith("cell_") else name.split("_")[0]
        if model.inverting:
            in_edge = "fall" if in_edge == "rise" else "rise"
        assert e["input"] == lib.input_waveform(model.cell, in_edge).name, name
        n += e["ref"].size
    assert n == 196                                 # 7 x 7 x 4 tables
    # the measured quality, well inside the limit (when written: worst 0.056 of
    # it on buf_2, 0.12 ps at 240 ps / 40 fF; 0.033 on inv_1)
    assert err["worst"]["ratio"] < 0.25
    # and the stored check is this one
    # (the check ran on the measured tables, this on their 7 stored digits)
    assert model.table_check["ratio"] == pytest.approx(err["worst"]["ratio"], rel=1e-4, abs=0)


def test_check_drives_the_declared_input_edge(lib, buf):
    """At one table point (buf_2, 50 ps, 2 fF) the model driven by the
    declared driver waveform meets the table; driven by an ideal ramp of the
    same 20-80 % slew it misses it (when written: -6.1 ps, 2.9 x the limit):
    the check must use the edge the tables were made with."""
    arc = lib.cells[BUF].arc("A")
    t = arc.tables["cell_rise"]
    i, j = int(np.argmin(abs(t.index_1 - 50e-12))), int(np.argmin(abs(t.index_2 - 2e-15)))
    one = {k: Table([v.index_1[i]], [v.index_2[j]], [[v.values[i, j]]]) for k, v in arc.tables.items()}
    waves = library_input_waves(lib, BUF)
    assert all(w is not None for w in waves.values())
    good = table_errors(buf, one, input_waves=waves)
    ramp = table_errors(buf, one, input_waves={"rise": None, "fall": None})
    assert good["worst"]["ratio"] < 0.25 and ramp["worst"]["ratio"] > 1.0
    assert ramp["cell_rise"]["input"] == "ramp" and good["cell_rise"]["input"] == waves["rise"].name


def _one_point_tables(model, slew, load, scale):
    """1 x 1 tables at one point: the delays are the model's own divided by
    `scale` (so the model is off by scale - 1), the transitions its own."""
    out = {}
    for in_edge in ("rise", "fall"):
        d, s = simulate_load(model, slew, load, in_edge)
        idx = dict(index_1=[slew], index_2=[load])
        out[f"cell_{in_edge}"] = Table(values=[[float(d) / scale]], **idx)
        out[f"{in_edge}_transition"] = Table(values=[[float(s)]], **idx)
    return out


def test_table_check_just_inside_and_just_past(buf):
    slew, load = 25e-12, 4e-15         # delay ~57 ps: 3 % (1.7 ps) is the larger limit
    inside = table_errors(buf, _one_point_tables(buf, slew, load, 1.0 + 0.98 * TABLE_REL))
    past = table_errors(buf, _one_point_tables(buf, slew, load, 1.0 + 1.02 * TABLE_REL))
    assert inside["worst"]["ratio"] < 1.0 < past["worst"]["ratio"]
    assert past["worst"]["table"].startswith("cell_")


def test_model_json_round_trip(buf, tmp_path):
    back = CsmModel.from_json(buf.to_json(tmp_path / "buf.json"))
    a = simulate_load(buf, [25e-12, 200e-12], [4e-15, 35e-15], "fall")
    b = simulate_load(back, [25e-12, 200e-12], [4e-15, 35e-15], "fall")
    np.testing.assert_allclose(b, a, rtol=0, atol=1e-15)   # 7 digits stored


# ---------------------------------------------------------------- the line

@pytest.fixture(scope="module")
def line(line_run):
    return line_run.line


@pytest.fixture(scope="module")
def reference(line_run):
    return line_run.spice


def _solve(line, lib, buf, pin_c=None, **kw):
    """pin_c: cell -> one C for both edges (else the Liberty rise/fall C)."""
    case = line.case
    order = ["in", "d0"] + [f"t{k}" for k in range(1, case.stages + 1)]
    nets = [line.nets[n] for n in order]
    pin_c = pin_c or {}
    pins = {e: {p: pin_c.get(net.pin_cells[p])
                or getattr(lib.cells[net.pin_cells[p]].pins["A"], f"{e}_capacitance")
                for net in nets for p in net.loads} for e in ("rise", "fall")}
    drivers = [(i, c.cell, c.pins["A"], c.pins["X"]) for i, c in line.cells.items()
               if c.cell == BUF]
    nodes = {n: line.measure_pin(n) for n in case.node_names}
    return solve_line_csm(nets, line.joins, pins, drivers, "in", case.input_slew_ps * 1e-12,
                          case.corner.vdd, nodes, {BUF: buf}, **kw)


def _worst(cmp):
    return (max(abs(v) for c in cmp.values() for v in c.arrival_err.values()),
            max(abs(v) for c in cmp.values() for v in c.slew_err.values()),
            max(max(np.abs(c.dnl_err).max(), np.abs(c.inl_err).max()) for c in cmp.values()))


def test_line_with_pin_csm_meets_every_gate(line, lib, buf, inv, reference):
    """Drivers' input pins as their stage-1 charge and the tap buffers as
    their own CSM: every node, gap, DNL and INL gate against ngspice."""
    nodes = line.case.node_names
    loads = line_load_models(line, {INV: inv}, [line.measure_pin(n) for n in nodes])
    sol = _solve(line, lib, buf, driver_input="csm", load_models=loads)
    cmp = compare_line(sol.arrival, sol.slew, reference.arrival, reference.slew, nodes)
    for c in cmp.values():
        for g in c.gates:
            g.check()
    arr, slew, lsb = _worst(cmp)
    print(f"\nline, pins as CSM: {arr * 1e12:.3f} ps, slew {slew * 1e12:.3f} ps, "
          f"DNL/INL {lsb:.4f} LSB, solve {sol.runtime_s:.2f} s")
    # measured when written: 0.16 ps, slew 0.23 ps, 0.003 LSB: far inside the gates
    assert arr < 1e-12 and slew < 2e-12 and lsb < 0.02


CAP_LOAD = 2.7e-15


@pytest.fixture(scope="module")
def reference_linear_taps(kit, line, root):
    """The line with every tap buffer replaced by a linear C on its input."""
    sub = f".subckt obrin_test_capload Y A VDD VSS\nC1 A VSS {CAP_LOAD:g}\nR1 Y VSS 1k\n.ends\n"
    taps = {i: "obrin_test_capload" for i, c in line.cells.items() if c.cell == INV}
    return run_line_spice(kit, line, root / "line_caps", cell_subckt=taps, extra_subckts=sub)


def test_linear_pins_exact_where_the_pins_are_linear(line, lib, buf, reference_linear_taps):
    """Where a pin truly is a linear C (the tap buffers replaced by one in
    ngspice too) the linear-pin path matches: what it misses on the real
    line is the pins' own charge, not the drivers or the network."""
    nodes = line.case.node_names
    ref = reference_linear_taps
    sol = _solve(line, lib, buf, pin_c={INV: CAP_LOAD}, driver_input="csm")
    cmp = compare_line(sol.arrival, sol.slew, ref.arrival, ref.slew, nodes)
    arr, slew, lsb = _worst(cmp)
    print(f"\nline, taps as linear C in both: {arr * 1e12:.3f} ps, slew {slew * 1e12:.3f} ps, "
          f"DNL/INL {lsb:.4f} LSB")
    assert arr < 1e-12 and slew < 2e-12 and lsb < 0.02


def test_line_gate_just_inside_and_just_past(reference, line):
    """compare_line's gates at their edge: one node moved to 0.98 and to 1.02
    of its tolerance (the larger of 5 % and 2 ps)."""
    lim = limits()
    nodes = line.case.node_names
    ref, sl = reference.arrival, reference.slew
    n = nodes[len(nodes) // 2]
    tol = max(lim["node_rel"] * ref["rise"][n], lim["node_abs_ps"] * 1e-12)
    for factor, ok in ((0.98, True), (1.02, False)):
        arr = {e: dict(ref[e]) for e in ref}
        arr["rise"][n] += factor * tol
        g = compare_line(arr, sl, ref, sl, nodes)["rise"].gates[0]
        assert g.ok is ok, (factor, g.worst())
    # a gap error of 0.98 / 1.02 x 0.1 LSB in DNL: move the last node (end-point LSB moves too)
    lsb = (ref["fall"][nodes[-1]] - ref["fall"][nodes[0]]) / (len(nodes) - 1)
    for factor, ok in ((0.98, True), (1.02, False)):
        arr = {e: dict(ref[e]) for e in ref}
        arr["fall"][nodes[1]] += factor * lim["dnl_inl_abs_lsb"] * lsb
        dnl = compare_line(arr, sl, ref, sl, nodes)["fall"].gates[2]
        assert dnl.ok is ok, (factor, dnl.worst())


# ---------------------------------------------------------------- the nine cells

@pytest.mark.unmet("csm_nine_cells")
def test_every_cell_and_arc_has_a_checked_csm(line_run, tmp_path):
    """Each of the nine cells, every input pin (its side inputs held by the
    cut), cut into channel-connected stages; then each fitted and checked
    against the corner library's NLDM like buf_2 and inv_1 are."""
    from obrin.charz.cells import CELLS, cell_inputs
    kit = line_run.kit
    cut = {}
    for cell, spec in CELLS.items():
        for pin in cell_inputs(kit, spec):
            try:
                cut[(cell, pin)] = split_cell(kit, cell, input_pin=pin)
            except CsmError as e:
                cut[(cell, pin)] = e
    bad = {k: str(v) for k, v in cut.items() if isinstance(v, CsmError)}
    assert not bad, "cells and pins with no cut: " + "; ".join(f"{c}/{p}: {e}" for (c, p), e in bad.items())
    tables = line_run.library.liberty
    for cell, pin in cut:
        try:
            fit_csm(kit, line_run.case.corner, cell, tmp_path / f"{cell}_{pin}", tables, input_pin=pin)
        except CsmError as e:
            raise AssertionError(f"{cell}/{pin}: {e}") from None


@pytest.mark.unmet("csm_playback_ngspice")
def test_every_csm_played_back_in_ngspice(line_run, tmp_path):
    """The current-source models, which neither OpenSTA nor Yosys reads, as
    behavioural netlists in ngspice against the transistor cell: on a
    capacitive load and on an RC net of the case's geometry, both edges,
    output t50 and slew_20_80 within 5 % or 2 ps."""
    from obrin.charz.cells import CELLS
    from obrin.checks.gates import rel_abs_gate
    from obrin.dcalc import playback
    run = line_run
    csm_on_net = getattr(playback, "csm_on_net", None)
    played = [c for c in CELLS if csm_on_net is not None and c in run.library.csm]
    assert played == list(CELLS), (f"current-source models played back in ngspice: "
                                   f"{', '.join(played) or 'none'} of the nine")
    lim = limits()
    vals, refs = {}, {}
    for cell in CELLS:
        model = run.library.csm_model(cell)
        for n in run.case.taps[:1]:
            net = run.nets[n]
            for e in ("rise", "fall"):
                a = playback.transistor_on_net(run.kit, run.case.corner, cell, "A", net, 120e-12, e,
                                               e if not model.inverting else {"rise": "fall",
                                                                              "fall": "rise"}[e],
                                               tmp_path, f"{cell}_{n}_{e}_cell", run.pin_caps[e])
                b = csm_on_net(run.kit, run.case.corner, model, net, 120e-12, e, tmp_path,
                               f"{cell}_{n}_{e}_csm", run.pin_caps[e])
                for q in ("t50", "slew"):
                    vals[(cell, n, e, q)], refs[(cell, n, e, q)] = getattr(b, q), getattr(a, q)
    g = rel_abs_gate("csm playback", vals, refs, lim["node_rel"], lim["node_abs_ps"] * 1e-12, "ps", 1e12)
    assert g.ok, [g.describe(r) for r in g.failures]


@pytest.mark.parametrize("side", (1, -1))
def test_table_check_names_the_one_point_among_many(buf, side):
    """3 x 3 tables that are the model's own values but one delay, off by
    just past the limit (above or below): the check names that table, slew
    and load; just inside, it passes."""
    slews, loads = np.array([25e-12, 100e-12, 400e-12]), np.array([2e-15, 8e-15, 30e-15])
    S, L = np.meshgrid(slews, loads, indexing="ij")
    base = {}
    for in_edge in ("rise", "fall"):
        d, s = simulate_load(buf, S, L, in_edge)
        base[f"cell_{in_edge}"], base[f"{in_edge}_transition"] = d, s
    i, j = 1, 2
    for factor, bad in ((1.02, True), (0.98, False)):
        tabs = {}
        for k, v in base.items():
            vals = v.copy()
            if k == "cell_fall":
                ref = vals[i, j]
                vals[i, j] = ref / (1 + side * factor * TABLE_REL)
            tabs[k] = Table(slews, loads, vals)
        err = table_errors(buf, tabs)
        w = err["worst"]
        if bad:
            assert w["ratio"] > 1.0 and (w["table"], w["slew_s"], w["load_f"]) == ("cell_fall", slews[i], loads[j])
            over = {k: int((v["ratio"] > 1.0).sum()) for k, v in err.items() if k != "worst"}
            assert over == {"cell_rise": 0, "cell_fall": 1, "rise_transition": 0, "fall_transition": 0}, over
        else:
            assert w["ratio"] < 1.0


# ---------------------------------------------------------------- the small-signal loop's table

def _fake_ac(kit, monkeypatch, tmp_path, rows):
    """_ac_run with ngspice replaced by a writer of `rows` (the deck's own
    columns: frequency, v_in, v_out, Im i(VIi), Im i(VOi), Im i(VIo), Im i(VOo))."""
    from obrin.dcalc import csm
    decks = []

    def fake_run_deck(kit_, run_dir, name, deck, **kw):
        decks.append(deck)
        np.savetxt(run_dir / "csm_ac1.tbl", rows)
    monkeypatch.setattr(csm, "run_deck", fake_run_deck)
    split = split_cell(kit, INV)
    return csm._ac_run(kit, Corner(), split, tmp_path, 1, np.array([0.0, 0.5, 1.0]),
                       np.array([0.2, 0.4])), decks


def _rows(vin, v, cols):
    w = 2 * np.pi * 1e6
    return np.array([[1e6, a, b, *(-w * c for c in cols(i, j))]
                     for i, a in enumerate(vin) for j, b in enumerate(v)])


def test_ac_loop_reads_each_channel_at_its_bias_point(monkeypatch, tmp_path):
    """Every bias point its own values, each source column its own channel:
    Cii and Coi from the input-excited pair, Cio and Coo from the output-excited."""
    vin, v = [0.2, 0.4], [0.0, 0.5, 1.0]
    cols = lambda i, j: tuple((k + i + 10 * j) * 1e-15 for k in (1, 2, 3, 4))     # F
    C, decks = _fake_ac(load_kit(), monkeypatch, tmp_path, _rows(vin, v, cols))
    assert C.shape == (2, 3, 4)
    for i in range(2):
        for j in range(3):
            cii, coi, cio, coo = cols(i, j)
            assert C[i, j] == pytest.approx([cii, cio, coi, coo], rel=1e-9, abs=1e-24)
    deck = decks[0]
    assert "foreach vin 0.2 0.4" in deck and "foreach vout 0 0.5 1" in deck
    assert "alter VIi dc = $vin" in deck and "ac lin 1 1e+06 1e+06" in deck


@pytest.mark.parametrize("garble, words", [
    (lambda r: r[:-1], "5 rows of 7 values, not 6 bias points of 7"),
    (lambda r: r[:, :6], "6 rows of 6 values"),
    (lambda r: r[[1, 0, 2, 3, 4, 5]], "its bias points are not the grid's"),
])
def test_ac_loop_table_cut_or_out_of_order_is_refused(monkeypatch, tmp_path, garble, words):
    rows = _rows([0.2, 0.4], [0.0, 0.5, 1.0], lambda i, j: (1e-15, 2e-15, 3e-15, 4e-15))
    with pytest.raises(CsmError) as e:
        _fake_ac(load_kit(), monkeypatch, tmp_path, garble(rows))
    assert words in str(e.value) and "csm_ac1.tbl" in str(e.value)
