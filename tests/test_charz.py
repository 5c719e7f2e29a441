"""Cell characterisation: tables from OBRIN's own runs, the shipped-table
gate, the independent check with real drivers, and planted faults.

One characterisation, one shipped comparison and one set of check runs per
module (module-scoped fixtures under tmp_path_factory).
"""
import copy
import csv
import dataclasses
import time

import numpy as np
import pytest

from obrin.charz.cells import CELLS, CharzError, eval_function, side_values
from obrin.charz.characterise import (SHIPPED_HEADER_LIB, characterise, measure_edge,
                                      ramp_0_100, run_point, timing_sense_from)
from obrin.charz.check import (CHECK_POINTS, check_liberty, simulate_checks,
                               swap_rise_fall, swap_visibility)
from obrin.charz.gates import (CHECK_TOLERANCES, SHIPPED_MEDIAN_REL, SWAP_EXCESS, Tolerance,
                               compare_with_shipped, excess, median_rel_gate, within)
from obrin.charz.sample import sample_path
from obrin.kit.corner import Corner
from obrin.kit.pdk import load_kit
from obrin.liberty.model import TABLE_TYPES
from obrin.liberty.reader import read_library_header, read_liberty_tables
from obrin.liberty.verify import sta_read_liberty, yosys_read_liberty
from obrin.liberty.writer import write_liberty

CELL_NAMES = ("sg13g2_buf_2", "sg13g2_inv_1", "sg13g2_nor2_1")
TIMING_ENTRIES = TABLE_TYPES + ("timing_sense",)


@pytest.fixture(scope="module")
def kit():
    return load_kit()


@pytest.fixture(scope="module")
def run_root(tmp_path_factory):
    return tmp_path_factory.mktemp("charz")


@pytest.fixture(scope="module")
def charz(kit, run_root):
    t0 = time.perf_counter()
    lib = characterise(kit, Corner(), CELL_NAMES, run_root / "grid")
    print(f"\ncharacterisation of {len(CELL_NAMES)} cells: {time.perf_counter() - t0:.1f} s")
    return lib


@pytest.fixture(scope="module")
def lib_file(charz, run_root):
    return write_liberty(charz, run_root / "obrin.lib")


@pytest.fixture(scope="module")
def lib_read(lib_file):
    return read_liberty_tables(lib_file)


@pytest.fixture(scope="module")
def sims(kit, charz, run_root):
    return simulate_checks(kit, Corner(), charz.header, run_root / "check")


@pytest.fixture(scope="module")
def shipped(kit, run_root):
    return compare_with_shipped(kit, CELL_NAMES, run_root / "shipped")


def fails(results):
    return [r for r in results if not r.passed]


def faulty_copy(lib_read, tmp_path, plant):
    """Plant a fault in a copy, write it as a Liberty file and read it back."""
    bad = copy.deepcopy(lib_read)
    plant(bad)
    return read_liberty_tables(write_liberty(bad, tmp_path / "faulty.lib"))


# --- characterisation -------------------------------------------------------

def test_tables_and_pins(charz, kit):
    assert list(charz.cells) == list(CELL_NAMES)
    for name, cell in charz.cells.items():
        spec = CELLS[name]
        out = cell.pins[spec.output]
        assert out.direction == "output" and out.function == spec.function
        ins = [p.name for p in cell.inputs]
        assert ins == (["A", "B"] if name == "sg13g2_nor2_1" else ["A"])
        assert [a.related_pin for a in out.timing] == ins
        for p in cell.inputs:
            # an x1-x2 input: a few fF, rise and fall within 10 % of each other
            assert 1.5e-15 < p.rise_capacitance < 4e-15 and 1.5e-15 < p.fall_capacitance < 4e-15
            assert abs(p.rise_capacitance / p.fall_capacitance - 1) < 0.1
            assert p.capacitance == pytest.approx(0.5 * (p.rise_capacitance + p.fall_capacitance), rel=1e-6, abs=1e-21)
        for arc in out.timing:
            assert arc.timing_type == "combinational"
            for kind in TABLE_TYPES:
                t = arc.tables[kind]
                assert t.values.shape == (5, 5)
                np.testing.assert_allclose(t.index_2, spec.load_index())
                assert np.all(t.values > 0) and np.all(t.values < 1e-9)
                assert np.all(np.diff(t.values, axis=1) > 0)     # slower with load
            # delay grows with input slew (the transition need not at light load)
            assert np.all(np.diff(arc.tables["cell_rise"].values, axis=0) > 0)
            assert np.all(np.diff(arc.tables["cell_fall"].values, axis=0) > 0)


def test_timing_sense_is_simulated(charz):
    assert charz.cells["sg13g2_buf_2"].arc("A").timing_sense == "positive_unate"
    assert charz.cells["sg13g2_inv_1"].arc("A").timing_sense == "negative_unate"
    assert charz.cells["sg13g2_nor2_1"].arc("A").timing_sense == "negative_unate"
    assert charz.cells["sg13g2_nor2_1"].arc("B").timing_sense == "negative_unate"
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


def test_side_inputs_are_non_controlling():
    assert side_values(CELLS["sg13g2_nor2_1"], ["A", "B"], "A") == {"B": 0}
    assert side_values(CELLS["sg13g2_nor2_1"], ["A", "B"], "B") == {"A": 0}
    assert eval_function("!(A+B)", {"A": 0, "B": 0}) == 1
    assert eval_function("A B' | 0", {"A": 1, "B": 0}) == 1
    assert eval_function("(A^B)&!C", {"A": 1, "B": 0, "C": 0}) == 1


def test_raw_csv_and_waveforms(charz):
    for name in CELL_NAMES:
        with open(charz.raw_csv[name]) as f:
            rows = list(csv.DictReader(f))
        n_arcs = len(charz.cells[name].inputs)
        assert len(rows) == n_arcs * 2 * 25
        assert {r["input_edge"] for r in rows} == {"rise", "fall"}
    vdd = charz.corner.vdd
    buf = charz.cells["sg13g2_buf_2"].arc("A").tables["cell_rise"]
    for edge in ("rise", "fall"):
        w = charz.waveform("sg13g2_buf_2", "A", edge, buf.index_1[2], buf.index_2[3])
        assert w.path.is_file() and w.input_edge == edge and w.output_edge == edge
        t, v_in, v_out, i_in = w.read()
        lo, hi = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
        assert v_in[0] == pytest.approx(lo, abs=1e-3) and v_in[-1] == pytest.approx(hi, abs=1e-3)
        assert v_out[-1] == pytest.approx(hi, abs=0.02 * vdd)
    assert len(charz.waveforms) == 2 * 25 * 4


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


def test_thresholds_come_from_the_header(kit, run_root):
    """Other thresholds and derate in the header change the ramp and the
    measurement together: the measured slew is still the index slew."""
    h = read_library_header(kit.shipped_liberty(SHIPPED_HEADER_LIB))
    other = dataclasses.replace(h, slew_derate_from_library=0.8, thresholds={
        **h.thresholds, "slew_lower_threshold_pct_rise": 10.0, "slew_upper_threshold_pct_rise": 90.0,
        "slew_lower_threshold_pct_fall": 10.0, "slew_upper_threshold_pct_fall": 90.0})
    assert ramp_0_100(h, 60e-12, "rise") == pytest.approx(100e-12, rel=1e-6, abs=1e-17)
    assert ramp_0_100(other, 60e-12, "rise") == pytest.approx(60e-12, rel=1e-6, abs=1e-17)
    for header in (h, other):
        rows = run_point(kit, Corner(), header, "sg13g2_inv_1", "A", 60e-12, 6e-15,
                         str(kit.prepare_run_dir(run_root / "thresholds")), tag=f"d{header.slew_derate_from_library:g}_")
        for r in rows:
            assert r["input_slew"] == pytest.approx(60e-12, rel=1e-3, abs=1e-14)


def test_fresh_characterisation_matches_committed_sample(charz):
    """The committed sample is what the code writes (regenerate it with
    `python -m obrin.charz.sample` after a deliberate change)."""
    sample = read_liberty_tables(sample_path(Corner()))
    for name, cell in charz.cells.items():
        ref = sample.cells[name]
        for p in cell.inputs:
            assert p.rise_capacitance == pytest.approx(ref.pins[p.name].rise_capacitance, rel=0.01, abs=1e-17)
        for arc in cell.outputs[0].timing:
            assert arc.timing_sense == ref.arc(arc.related_pin).timing_sense
            for kind in TABLE_TYPES:
                np.testing.assert_allclose(arc.tables[kind].values,
                                           ref.arc(arc.related_pin).tables[kind].values, rtol=0.01)


def test_written_library_reads_cleanly_in_tools(lib_file, run_root):
    assert sta_read_liberty(lib_file, run_root / "tools").clean
    assert yosys_read_liberty(lib_file, run_root / "tools", lib_only=True).clean
    assert yosys_read_liberty(lib_file, run_root / "tools", lib_only=False).clean


# --- gate against the shipped tables (comparison only) ----------------------

def test_shipped_median_gate(shipped):
    for key, med in shipped.median.items():
        print(f"{key[0]:14s} {key[1]:17s} median |rel| {med * 100:5.1f} %")
    assert shipped.limit == SHIPPED_MEDIAN_REL
    kinds = set(TABLE_TYPES) | {"rise_capacitance", "fall_capacitance"}
    assert {k for _, k in shipped.median} == kinds
    assert {c for c, _ in shipped.median} == set(CELL_NAMES)
    assert shipped.all_passed, shipped.median
    # at the shipped index points: 4 slews x 4 loads per table and arc
    n = sum(1 for p in shipped.points if p["cell"] == "sg13g2_nor2_1" and p["table"] == "cell_rise")
    assert n == 2 * 16


def test_shipped_gate_limit_is_a_parameter(shipped):
    med = [p["rel"] for p in shipped.points
           if p["cell"] == "sg13g2_inv_1" and p["table"] == "cell_fall"]
    m, ok = median_rel_gate(med)
    assert ok
    assert not median_rel_gate(med, limit=0.5 * m)[1]


def test_shipped_gate_just_past_limit():
    assert not median_rel_gate([0.1, 0.251, 0.3], 0.25)[1]
    assert median_rel_gate([0.1, 0.249, 0.3], 0.25)[1]
    assert not median_rel_gate([-0.251] * 4, 0.25)[1]
    assert median_rel_gate([-0.249] * 4, 0.25)[1]
    assert not median_rel_gate([0.251], SHIPPED_MEDIAN_REL)[1]
    assert median_rel_gate([0.249], SHIPPED_MEDIAN_REL)[1]
    with pytest.raises(CharzError):
        median_rel_gate([], 0.25)


# --- independent check --------------------------------------------------------

def test_independent_check_passes(lib_read, sims):
    res = check_liberty(lib_read, sims)
    for r in res:
        if r.entry != "timing_sense":
            print(f"{r.cell:14s} {r.related_pin} {r.entry:17s} "
                  f"{(r.predicted / r.simulated - 1) * 100:+6.1f} %  {r.where}")
    assert not fails(res), [(r.cell, r.entry, r.where, r.excess) for r in fails(res)]
    entries = {r.entry for r in res}
    assert entries == set(CHECK_TOLERANCES)
    arcs = {(r.cell, r.related_pin, r.entry) for r in res}
    for cell in CELL_NAMES:
        for pin in [p.name for p in lib_read.cells[cell].inputs]:
            for e in CHECK_TOLERANCES:
                assert (cell, pin, e) in arcs
    # every check point's load is off the table grid
    for p in CHECK_POINTS:
        assert not np.any(np.isclose(CELLS[p.cell].load_index(), p.load, rtol=0.05, atol=0))


def test_check_slews_are_measured_at_the_pin(sims):
    for s in sims:
        if hasattr(s.point, "driver"):
            for e in s.edges:
                assert 10e-12 < e["input_slew"] < 150e-12


def test_swap_is_visible_at_every_check_point(lib_read, sims):
    vis = swap_visibility(lib_read, sims)
    assert len(vis) == 2 * len(CHECK_POINTS)
    low = {k: v for k, v in vis.items() if v < SWAP_EXCESS}
    assert not low, low


def test_planted_swap_on_nor2(lib_read, sims, tmp_path):
    def plant(lib):
        swap_rise_fall(lib, "sg13g2_nor2_1", "A")
        swap_rise_fall(lib, "sg13g2_nor2_1", "B")
    bad = faulty_copy(lib_read, tmp_path, plant)
    assert bad.cells["sg13g2_nor2_1"].arc("A").tables["cell_rise"].values[0, 0] == \
        pytest.approx(lib_read.cells["sg13g2_nor2_1"].arc("A").tables["cell_fall"].values[0, 0],
                      rel=1e-6, abs=1e-17)
    f = fails(check_liberty(bad, sims))
    assert f
    assert {(r.cell, r.related_pin) for r in f} == {("sg13g2_nor2_1", "A"), ("sg13g2_nor2_1", "B")}
    assert {r.entry for r in f} <= set(TABLE_TYPES)
    assert all(r.excess > 1 for r in f)
    # every edge of every nor2_1 point fails on some table
    edges = {r.where for r in f}
    assert len(edges) == 2 * sum(1 for p in CHECK_POINTS if p.cell == "sg13g2_nor2_1")


def test_planted_swap_on_buf2_and_inv1(lib_read, sims, tmp_path):
    for cell in ("sg13g2_buf_2", "sg13g2_inv_1"):
        bad = faulty_copy(lib_read, tmp_path, lambda lib: swap_rise_fall(lib, cell, "A"))
        f = fails(check_liberty(bad, sims))
        assert {r.cell for r in f} == {cell}
        assert len({r.where for r in f}) == 2 * sum(1 for p in CHECK_POINTS if p.cell == cell)


def test_planted_wrong_timing_sense_on_inv1(lib_read, sims, tmp_path):
    def plant(lib):
        lib.cells["sg13g2_inv_1"].arc("A").timing_sense = "positive_unate"
    bad = faulty_copy(lib_read, tmp_path, plant)
    assert bad.cells["sg13g2_inv_1"].arc("A").timing_sense == "positive_unate"
    res = check_liberty(bad, sims)
    f = fails(res)
    assert {r.cell for r in f} == {"sg13g2_inv_1"}
    sense = [r for r in res if r.cell == "sg13g2_inv_1" and r.entry == "timing_sense"]
    assert sense and all(not r.passed and r.excess > 5 for r in sense)
    assert all(abs(r.predicted - r.simulated) > 0.9 for r in sense)   # whole-swing miss


def test_planted_factor_two(lib_read, sims, tmp_path):
    for kind in TABLE_TYPES:
        for factor in (2.0, 0.5):
            def plant(lib):
                t = lib.cells["sg13g2_buf_2"].arc("A").tables[kind]
                t.values = t.values * factor
            f = fails(check_liberty(faulty_copy(lib_read, tmp_path, plant), sims))
            assert {(r.cell, r.entry) for r in f} == {("sg13g2_buf_2", kind)}, (kind, factor)
    for kind in ("rise_capacitance", "fall_capacitance", "capacitance"):
        def plant(lib):
            pin = lib.cells["sg13g2_nor2_1"].pins["B"]
            setattr(pin, kind, 2 * getattr(pin, kind))
        f = fails(check_liberty(faulty_copy(lib_read, tmp_path, plant), sims))
        assert {(r.cell, r.related_pin, r.entry) for r in f} == {("sg13g2_nor2_1", "B", kind)}


# --- tolerance gates just past their limits ------------------------------------

@pytest.mark.parametrize("entry", sorted(CHECK_TOLERANCES))
def test_check_tolerance_just_past_limit(entry):
    tol = CHECK_TOLERANCES[entry]
    # relative branch: a value large enough that rel x value exceeds abs
    if tol.rel > 0:
        sim = 100 * tol.abs / tol.rel
        for sign in (1, -1):
            assert not within(sim * (1 + sign * tol.rel * 1.004), sim, tol)
            assert within(sim * (1 + sign * tol.rel * 0.996), sim, tol)
            assert excess(sim * (1 + sign * tol.rel * 1.004), sim, tol) > 1
    # absolute branch: a value small enough that abs dominates
    sim = 0.1 * tol.abs / tol.rel if tol.rel > 0 else 0.0
    for sign in (1, -1):
        assert not within(sim + sign * tol.abs * 1.004, sim, tol)
        assert within(sim + sign * tol.abs * 0.996, sim, tol)


def test_rise_and_fall_tolerances_pair_up():
    for a, b in (("cell_rise", "cell_fall"), ("rise_transition", "fall_transition"),
                 ("rise_capacitance", "fall_capacitance")):
        assert CHECK_TOLERANCES[a] == CHECK_TOLERANCES[b]
    # tight enough for a factor of 2 on any value
    for entry, tol in CHECK_TOLERANCES.items():
        if entry != "timing_sense":
            assert tol.rel < 0.5


def test_check_tolerance_is_a_parameter(lib_read, sims):
    tight = {k: Tolerance(v.rel / 100, v.abs / 100) for k, v in CHECK_TOLERANCES.items()}
    assert fails(check_liberty(lib_read, sims, tight))
