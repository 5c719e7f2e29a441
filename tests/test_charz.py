"""Cell characterisation of the nine cells: tables from OBRIN's own runs with
the driver-shaped input edge, every arc and sensitising state (when, default
arc), limits by the rules the file states, capacitance ranges, leakage, and
what the tools make of the file. The independent check is test_charz_check.py.

One characterisation per session (the `charz` fixture in conftest.py).
"""
import csv
import dataclasses
from pathlib import Path

import numpy as np
import pytest

from obrin.charz.cells import (CELLS, SLEW_INDEX, X1_LOADS, CharzError, sdf_cond_of, side_states,
                               side_values, state_of, when_of)
from obrin.charz.characterise import (SHIPPED_HEADER_LIB, default_arc, load_groups,
                                      max_capacitance_rule, measure_edge, ramp_0_100, run_point,
                                      timing_sense_from)
from obrin.charz.leakage import cell_leakage, input_states
from obrin.liberty.logic import eval_function
from obrin.charz.sample import sample_path
from obrin.charz.waveform import CLIP, levels, measure_driver_waveforms
from obrin.kit.corner import Corner
from obrin.kit.pdk import load_kit
from obrin.liberty.model import TABLE_TYPES, Table, TimingArc
from obrin.liberty.parse import LibertyError
from obrin.liberty.reader import read_library_header, read_liberty_tables
from obrin.liberty.verify import sta_read_liberty, yosys_read_liberty
from obrin.liberty.writer import liberty_text, write_liberty

CELL_NAMES = tuple(CELLS)
INPUTS = {"sg13g2_inv_1": ["A"], "sg13g2_inv_4": ["A"], "sg13g2_buf_2": ["A"], "sg13g2_buf_8": ["A"],
          "sg13g2_nand2_2": ["A", "B"], "sg13g2_nor2_1": ["A", "B"],
          "sg13g2_a21oi_1": ["A1", "A2", "B1"], "sg13g2_mux2_1": ["A0", "A1", "S"],
          "sg13g2_dlygate4sd3_1": ["A"]}
# (cell, pin) -> its sensitising states, written as `when`
STATES = {("sg13g2_nand2_2", "A"): ["B"], ("sg13g2_nand2_2", "B"): ["A"],
          ("sg13g2_nor2_1", "A"): ["!B"], ("sg13g2_nor2_1", "B"): ["!A"],
          ("sg13g2_a21oi_1", "A1"): ["A2&!B1"], ("sg13g2_a21oi_1", "A2"): ["A1&!B1"],
          ("sg13g2_a21oi_1", "B1"): ["!A1&!A2", "!A1&A2", "A1&!A2"],
          ("sg13g2_mux2_1", "A0"): ["!A1&!S", "A1&!S"], ("sg13g2_mux2_1", "A1"): ["!A0&S", "A0&S"],
          ("sg13g2_mux2_1", "S"): ["!A0&A1", "A0&!A1"]}


@pytest.fixture(scope="module")
def kit():
    return load_kit()


# --- characterisation -------------------------------------------------------

def test_tables_and_pins(charz):
    assert list(charz.cells) == list(CELL_NAMES)
    for name, cell in charz.cells.items():
        spec = CELLS[name]
        out = cell.pins[spec.output]
        assert out.direction == "output" and out.function == spec.function
        assert [p.name for p in cell.inputs] == INPUTS[name]
        assert cell.footprint == spec.footprint and cell.area > 0
        for p in cell.inputs:
            # a few fF per drive unit; the range holds the mean and spans a few %
            lo, hi = p.rise_capacitance_range
            assert lo < p.rise_capacitance < hi and 1.02 < hi / lo < 1.5
            lo, hi = p.fall_capacitance_range
            assert lo < p.fall_capacitance < hi and 1.02 < hi / lo < 1.5
            assert 1.0e-15 < p.capacitance < 12e-15
            assert p.capacitance == pytest.approx(0.5 * (p.rise_capacitance + p.fall_capacitance),
                                                  rel=1e-6, abs=1e-21)
        for arc in out.timing:
            assert arc.timing_type == "combinational"
            for kind in TABLE_TYPES:
                t = arc.tables[kind]
                assert t.values.shape == (7, 7)
                np.testing.assert_allclose(t.index_1, SLEW_INDEX)
                np.testing.assert_allclose(t.index_2, spec.load_index())
                assert np.all(t.values > 0) and np.all(t.values < 5e-9)
                assert np.all(np.diff(t.values, axis=1) > 0)     # slower with load
            # delay grows with input slew (the transition need not at light load)
            assert np.all(np.diff(arc.tables["cell_rise"].values, axis=0) > 0)
            assert np.all(np.diff(arc.tables["cell_fall"].values, axis=0) > 0)


def test_grid_spans_the_shipped_range(charz, kit):
    """7 x 7 of OBRIN's own points: slews from 20 ps to 2.5 ns, loads up to
    0.3 pF per drive unit, scaled with drive (buf_8: 2.4 pF), as wide as
    the shipped tables (0.0186-2.5074 ns; 0.3-2.4 pF)."""
    ship = read_liberty_tables(kit.shipped_liberty(SHIPPED_HEADER_LIB), CELL_NAMES)
    for name in CELL_NAMES:
        ours = charz.cells[name].arc(INPUTS[name][0]).tables["cell_rise"]
        theirs = ship.cells[name].arc(INPUTS[name][0]).tables["cell_rise"]
        assert ours.index_1[0] <= 1.1 * theirs.index_1[0] and ours.index_1[-1] >= 0.99 * theirs.index_1[-1]
        assert ours.index_2[-1] == pytest.approx(theirs.index_2[-1], rel=1e-6, abs=1e-18)
        # OBRIN's own points, not the shipped ones
        assert not np.any(np.isclose(ours.index_1[1:-1, None], theirs.index_1[None, :], rtol=1e-3, atol=0))
    assert CELLS["sg13g2_buf_8"].loads[-1] == pytest.approx(8 * X1_LOADS[-1], rel=1e-9, abs=1e-21)


def test_arcs_per_state_and_default_arcs(charz):
    """A pin with several sensitising states has an arc per state (when and
    sdf_cond naming it) and a default arc whose every entry is the largest of
    theirs; a pin with one state has one arc, no when."""
    for name, cell in charz.cells.items():
        for pin in INPUTS[name]:
            whens = STATES.get((name, pin), [""])
            arcs = cell.arcs(pin)
            if len(whens) == 1:
                assert len(arcs) == 1 and arcs[0].when is None and arcs[0].sdf_cond is None
                continue
            assert [a.when for a in arcs] == [*whens, None]
            for a, w in zip(arcs, whens):
                assert a.sdf_cond == sdf_cond_of(state_of(w, INPUTS[name]))
            default = cell.arc(pin)
            for kind in TABLE_TYPES:
                stack = np.array([a.tables[kind].values for a in arcs[:-1]])
                np.testing.assert_array_equal(default.tables[kind].values, stack.max(axis=0))
    s = charz.cells["sg13g2_mux2_1"]
    assert s.arc("S", when="!A0&A1").timing_sense == "positive_unate"
    assert s.arc("S", when="A0&!A1").timing_sense == "negative_unate"
    assert s.arc("S").timing_sense == "non_unate"
    assert charz.cells["sg13g2_a21oi_1"].arc("B1").timing_sense == "negative_unate"
    assert sdf_cond_of({"A1": 0, "A2": 1}) == "A1 == 1'b0 && A2 == 1'b1"


def test_default_arc_rule():
    t = lambda v: Table([1e-12, 2e-12], [1e-15, 2e-15], np.full((2, 2), v))
    a = TimingArc("S", "positive_unate", {k: t(1e-12) for k in TABLE_TYPES}, when="x")
    b = TimingArc("S", "negative_unate", {k: t(3e-12) for k in TABLE_TYPES}, when="y")
    d = default_arc("S", [a, b])
    assert d.when is None and d.timing_sense == "non_unate"
    assert np.all(d.tables["cell_rise"].values == 3e-12)
    assert default_arc("S", [a, a]).timing_sense == "positive_unate"


def test_timing_sense_is_simulated(charz):
    senses = {"sg13g2_buf_2": "positive_unate", "sg13g2_buf_8": "positive_unate",
              "sg13g2_dlygate4sd3_1": "positive_unate", "sg13g2_inv_1": "negative_unate",
              "sg13g2_inv_4": "negative_unate", "sg13g2_nand2_2": "negative_unate",
              "sg13g2_nor2_1": "negative_unate", "sg13g2_a21oi_1": "negative_unate"}
    for name, sense in senses.items():
        for pin in INPUTS[name]:
            assert charz.cells[name].arc(pin).timing_sense == sense, (name, pin)
    for pin in ("A0", "A1"):
        assert charz.cells["sg13g2_mux2_1"].arc(pin).timing_sense == "positive_unate"
    # and it follows the simulated edges, whatever they are
    rows = [{"input_edge": "rise", "output_edge": "rise"}, {"input_edge": "fall", "output_edge": "fall"}]
    assert timing_sense_from(rows, "t") == "positive_unate"
    rows[0]["output_edge"] = "fall"
    rows[1]["output_edge"] = "rise"
    assert timing_sense_from(rows, "t") == "negative_unate"
    rows.append({"input_edge": "rise", "output_edge": "rise"})
    assert timing_sense_from(rows, "t") == "non_unate"
    with pytest.raises(CharzError):
        timing_sense_from([{"input_edge": "rise", "output_edge": "none"}], "t")


def test_side_states_are_the_sensitising_ones():
    for (cell, pin), whens in STATES.items():
        got = [when_of(s) for s in side_states(CELLS[cell], INPUTS[cell], pin)]
        assert got == whens
    assert side_values(CELLS["sg13g2_nor2_1"], ["A", "B"], "A") == {"B": 0}
    assert state_of("!A1&A2", ["A1", "A2", "B1"]) == {"A1": 0, "A2": 1}
    with pytest.raises(CharzError, match="'C' is no input"):
        state_of("C", ["A", "B"])
    assert eval_function("!(A+B)", {"A": 0, "B": 0}) == 1
    assert eval_function("A B' | 0", {"A": 1, "B": 0}) == 1
    assert eval_function("(A0&!S)|(A1&S)", {"A0": 0, "A1": 1, "S": 1}) == 1


def test_raw_csv_and_waveforms(charz):
    for name in CELL_NAMES:
        with open(charz.raw_csv[name]) as f:
            rows = list(csv.DictReader(f))
        n_states = sum(len(STATES.get((name, p), [""])) for p in INPUTS[name])
        assert len(rows) == n_states * 2 * 49
        assert {r["input_edge"] for r in rows} == {"rise", "fall"}
        # the pin saw the index slew: the driver waveform is scaled to it
        for r in rows:
            assert float(r["input_slew"]) == pytest.approx(float(r["slew"]), rel=2e-3, abs=1e-15)
    vdd = charz.corner.vdd
    buf = charz.cells["sg13g2_buf_2"].arc("A").tables["cell_rise"]
    for edge in ("rise", "fall"):
        w = charz.waveform("sg13g2_buf_2", "A", edge, buf.index_1[2], buf.index_2[3])
        assert w.path.is_file() and w.input_edge == edge and w.output_edge == edge
        t, v_in, v_out, i_in = w.read()
        lo, hi = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
        assert v_in[0] == pytest.approx(lo, abs=1e-3) and v_in[-1] == pytest.approx(hi, abs=1e-3)
        assert v_out[-1] == pytest.approx(hi, abs=0.02 * vdd)
    m = charz.waveform("sg13g2_mux2_1", "S", "rise", buf.index_1[2], CELLS["sg13g2_mux2_1"].loads[3],
                       when="A0&!A1")
    assert m.output_edge == "fall"
    assert len(charz.waveforms) == 2 * 49 * sum(len(STATES.get((c, p), [""]))
                                                for c in CELL_NAMES for p in INPUTS[c])


def test_loads_share_runs_by_time_constant():
    assert load_groups(X1_LOADS) == [list(X1_LOADS[:4]), list(X1_LOADS[4:])]
    assert load_groups([1e-15]) == [[1e-15]]


def test_capacitance_is_charge_to_threshold(kit):
    """A linear C driven by the ramp must come out as itself."""
    h = read_library_header(kit.shipped_liberty(SHIPPED_HEADER_LIB))
    c, vdd, tr = 3e-15, 1.2, 50e-12
    t = np.linspace(0, 400e-12, 4001)
    v_in = np.clip((t - 100e-12) / tr, 0, 1) * vdd
    i_in = c * np.gradient(v_in, t)
    v_out = vdd - v_in
    m = measure_edge(t, v_in, v_out, vdd, h, 50e-12, 400e-12, i_in=i_in)
    assert m["c_in"] == pytest.approx(c, rel=1e-3, abs=1e-18)
    assert m["input_slew"] == pytest.approx(0.6 * tr, rel=1e-6, abs=1e-17)
    assert m["output_edge"] == "fall" and m["delay"] == pytest.approx(0.0, abs=1e-15)


# --- the driver waveform ---------------------------------------------------------

def test_driver_waveform_declared_and_read_back(charz, charz_read, charz_file):
    text = charz_file.read_text()
    assert "normalized_driver_waveform (" in text and "variable_2 : normalized_voltage;" in text
    assert set(charz_read.driver_waveforms) == set(charz.driver_waveforms) == \
        {"obrin_buf_2_rise", "obrin_buf_2_fall"}
    h = charz.header
    for name, wf in charz.driver_waveforms.items():
        back = charz_read.driver_waveforms[name]
        np.testing.assert_allclose(back.values, wf.values, rtol=1e-5, atol=1e-18)
        np.testing.assert_allclose(wf.index_1, SLEW_INDEX)
        assert wf.index_2[0] == 0.0 and wf.index_2[-1] == 1.0
        np.testing.assert_array_equal(wf.index_2, levels(h))
        edge = "rise" if name.endswith("rise") else "fall"
        lo, hi = h.slew_thresholds(edge)
        for i, s in enumerate(wf.index_1):
            row = wf.values[i]
            assert row[0] == 0.0 and np.all(np.diff(row) > 0)
            t_lo, t_hi = np.interp([lo, hi], wf.index_2, row)
            assert t_hi - t_lo == pytest.approx(s * h.slew_derate_from_library, rel=1e-6, abs=1e-18)
            # not a linear ramp: steep through the middle, a slow tail
            t50 = np.interp(0.5, wf.index_2, row)
            assert (row[-1] - t50) > 1.5 * (t50 - row[0])
    for cell in charz_read.cells.values():
        assert cell.driver_waveform_rise == "obrin_buf_2_rise"
        assert cell.driver_waveform_fall == "obrin_buf_2_fall"
    assert charz_read.input_waveform("sg13g2_inv_1", "fall").name == "obrin_buf_2_fall"


def test_a_driver_waveform_reference_must_exist(charz_read, tmp_path):
    text = liberty_text(charz_read).replace('driver_waveform_rise : "obrin_buf_2_rise"',
                                            'driver_waveform_rise : "obrin_nowhere"', 1)
    bad = tmp_path / "bad.lib"
    bad.write_text(text)
    with pytest.raises(LibertyError, match=r"bad.lib:\d+: cell sg13g2_\w+ driver_waveform_rise "
                                           r"'obrin_nowhere': no normalized_driver_waveform"):
        read_liberty_tables(bad)
    text = liberty_text(charz_read)
    i = text.index("normalized_driver_waveform (")
    j = text.index('values ( \\', i)
    k = text.index('"', j) + 1
    bad.write_text(text[:k] + "0.5, " + text[k + len("0, "):])     # times no longer increasing
    with pytest.raises(LibertyError, match="times do not increase"):
        read_liberty_tables(bad)


def test_thresholds_come_from_the_header(kit, charz_root):
    """Other thresholds and derate in the header change the driver waveform
    and the measurement together: the measured slew is still the index slew."""
    h = read_library_header(kit.shipped_liberty(SHIPPED_HEADER_LIB))
    other = dataclasses.replace(h, slew_derate_from_library=0.8, thresholds={
        **h.thresholds, "slew_lower_threshold_pct_rise": 10.0, "slew_upper_threshold_pct_rise": 90.0,
        "slew_lower_threshold_pct_fall": 10.0, "slew_upper_threshold_pct_fall": 90.0})
    assert ramp_0_100(h, 60e-12, "rise") == pytest.approx(100e-12, rel=1e-6, abs=1e-17)
    assert ramp_0_100(other, 60e-12, "rise") == pytest.approx(60e-12, rel=1e-6, abs=1e-17)
    assert {0.1, 0.9} <= set(levels(other)) and {0.2, 0.8} <= set(levels(h))
    for header in (h, other):
        d = kit.prepare_run_dir(charz_root / f"thresholds_{header.slew_derate_from_library:g}")
        waves = measure_driver_waveforms(kit, Corner(), header, d / "wave", workers=1,
                                         slews=(60e-12,))
        rows = run_point(kit, Corner(), header, "sg13g2_inv_1", "A", {}, 60e-12, [6e-15], waves,
                         str(d))
        for r in rows:
            assert r["input_slew"] == pytest.approx(60e-12, rel=2e-3, abs=1e-14)


# --- limits, ranges and leakage, by the rules the file states -----------------

def _rule_max_capacitance(arcs, max_tr):
    """The stated rule, worked out here from the tables read back: the load
    where the worst transition over slews and edges reaches max_transition."""
    loads = arcs[0].tables["rise_transition"].index_2
    worst = np.max([a.tables[k].values.max(axis=0) for a in arcs
                    for k in ("rise_transition", "fall_transition")], axis=0)
    return float(np.interp(max_tr, worst, loads)) if worst[-1] > max_tr else float(loads[-1])


def test_limits_follow_the_stated_rules(charz, charz_read, charz_file):
    text = charz_file.read_text()
    head = text[:text.index("library (")]
    for rule in ("max_transition (every pin): the largest index_1 slew",
                 "max_capacitance (outputs): the largest load",
                 "min_capacitance (outputs): index_2's first load",
                 "rise/fall_capacitance_range: the least and largest",
                 "cell_leakage_power: their mean"):
        assert rule in " ".join(head.split()), rule
    for name, cell in charz_read.cells.items():
        out = cell.outputs[0]
        t = out.timing[0].tables["cell_rise"]
        for pin in cell.pins.values():
            assert pin.max_transition == pytest.approx(t.index_1[-1], rel=1e-6, abs=1e-18)
        assert out.min_capacitance == pytest.approx(t.index_2[0], rel=1e-6, abs=1e-21)
        assert out.max_capacitance == pytest.approx(_rule_max_capacitance(out.timing, t.index_1[-1]),
                                                    rel=1e-5, abs=1e-19)
        assert t.index_2[0] < out.max_capacitance <= t.index_2[-1]
        # ranges are the least and largest of the raw charge-to-threshold values
        with open(charz.raw_csv[name]) as f:
            rows = list(csv.DictReader(f))
        for pin in cell.inputs:
            for edge in ("rise", "fall"):
                c = [float(r["c_in"]) for r in rows if r["related_pin"] == pin.name
                     and r["input_edge"] == edge]
                lo, hi = getattr(pin, f"{edge}_capacitance_range")
                assert lo == pytest.approx(min(c), rel=1e-5, abs=1e-21)
                assert hi == pytest.approx(max(c), rel=1e-5, abs=1e-21)
                assert getattr(pin, f"{edge}_capacitance") == pytest.approx(np.mean(c), rel=1e-5,
                                                                            abs=1e-21)
        # leakage: one state per input combination, the cell's the mean
        assert [lk.when for lk in cell.leakage] == [when_of(s) for s in input_states(load_kit(), name)]
        assert cell.cell_leakage_power == pytest.approx(np.mean([lk.value for lk in cell.leakage]),
                                                        rel=1e-5, abs=1e-16)
        assert all(5e-12 < lk.value < 2e-9 for lk in cell.leakage)
    # x1 cells whose rise runs through two series pmos stop short of the 0.3 pF index
    assert charz_read.cells["sg13g2_nor2_1"].outputs[0].max_capacitance < 0.3e-12
    assert charz_read.cells["sg13g2_inv_1"].outputs[0].max_capacitance == \
        pytest.approx(0.3e-12, rel=1e-6, abs=1e-19)


def test_max_capacitance_rule_just_past_its_limit():
    loads = np.array([1e-15, 10e-15, 100e-15])
    tab = lambda last: Table([1e-12, 2e-12], loads, [[1e-12, 2e-12, last], [1e-12, 2e-12, last]])
    arc = lambda last: TimingArc("A", "negative_unate", {"rise_transition": tab(last),
                                                         "fall_transition": tab(1e-12)})
    # the worst transition just at, just past and just short of max_transition at the last load
    assert max_capacitance_rule([arc(1e-9)], 1e-9) == pytest.approx(100e-15, rel=1e-9, abs=1e-24)
    assert max_capacitance_rule([arc(1.0001e-9)], 1e-9) < 100e-15
    assert max_capacitance_rule([arc(0.9999e-9)], 1e-9) == pytest.approx(100e-15, rel=1e-9, abs=1e-24)
    # linear between index points: half-way in transition, half-way in load
    assert max_capacitance_rule([arc(2e-12 + 2 * (5e-12 - 2e-12))], 5e-12) == \
        pytest.approx(55e-15, rel=1e-6, abs=1e-22)
    with pytest.raises(CharzError, match="already exceeds max_transition"):
        max_capacitance_rule([arc(1e-9)], 0.5e-12)


def test_leakage_mean_and_states():
    from obrin.liberty.model import Leakage
    mean = cell_leakage([Leakage("A", 1e-12), Leakage("!A", 3e-12)])
    assert mean == pytest.approx(2e-12, rel=1e-9, abs=1e-21)
    with pytest.raises(CharzError):
        cell_leakage([])
    assert input_states(load_kit(), "sg13g2_a21oi_1")[5] == {"A1": 1, "A2": 0, "B1": 1}


def test_a_range_that_does_not_hold_its_capacitance_is_refused(charz_read, tmp_path):
    """min written as max: the range (min, min) no longer holds the pin's
    mean; the reader names file and line (the check catches it on a value:
    test_charz_check)."""
    import copy
    bad = copy.deepcopy(charz_read)
    pin = bad.cells["sg13g2_inv_1"].pins["A"]
    pin.rise_capacitance_range = (pin.rise_capacitance_range[0],) * 2
    path = write_liberty(bad, tmp_path / "range.lib")
    with pytest.raises(LibertyError, match=r"range.lib:\d+: cell sg13g2_inv_1 pin A "
                                           r"rise_capacitance_range .* does not hold rise_capacitance"):
        read_liberty_tables(path)


# --- the committed sample and the tools --------------------------------------------

def test_fresh_characterisation_matches_committed_sample(charz):
    """The committed sample is what the code writes (regenerate it with
    `python -m obrin.charz.sample` after a deliberate change)."""
    sample = read_liberty_tables(sample_path(Corner()))
    assert set(sample.driver_waveforms) == set(charz.driver_waveforms)
    for name, wf in charz.driver_waveforms.items():
        np.testing.assert_allclose(wf.values, sample.driver_waveforms[name].values, rtol=0.01,
                                   atol=0.01e-12)
    for name, cell in charz.cells.items():
        ref = sample.cells[name]
        for p in cell.inputs:
            assert p.rise_capacitance == pytest.approx(ref.pins[p.name].rise_capacitance, rel=0.01, abs=1e-17)
        assert cell.cell_leakage_power == pytest.approx(ref.cell_leakage_power, rel=0.01, abs=1e-14)
        for arc in cell.outputs[0].timing:
            theirs = ref.arc(arc.related_pin, when=arc.when)
            assert arc.timing_sense == theirs.timing_sense
            for kind in TABLE_TYPES:
                np.testing.assert_allclose(arc.tables[kind].values, theirs.tables[kind].values,
                                           rtol=0.01)


def test_written_library_reads_cleanly_in_tools(charz_file, charz_root):
    assert sta_read_liberty(charz_file, charz_root / "tools").clean
    assert yosys_read_liberty(charz_file, charz_root / "tools", lib_only=True).clean
    assert yosys_read_liberty(charz_file, charz_root / "tools", lib_only=False).clean


def test_waveform_clip_is_small():
    """The declared edge's 0 and 1 stand for its CLIP and 1 - CLIP crossings."""
    assert 0 < CLIP <= 0.01
    assert Path(sample_path()).stat().st_size < 256 * 1024     # a small sample
