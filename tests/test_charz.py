"""Cell characterisation: tables from OBRIN's own runs, the shipped-table
gate, the independent check with real drivers, and planted faults: in the
Liberty (swaps, factor 2, timing_sense, slew thresholds in the header) and in
the check's own measurement (which shares no code with characterisation's:
a static test and a run-time guard say so, and ramp runs at grid points show
the two measurements agree).

One characterisation, one shipped comparison and one set of check runs per
module (module-scoped fixtures under tmp_path_factory).
"""
import ast
import copy
import csv
import dataclasses
import importlib
import time
from pathlib import Path

import numpy as np
import pytest

from obrin.charz.cells import CELLS, CharzError, eval_function, side_values
from obrin.charz.characterise import (SHIPPED_HEADER_LIB, characterise, measure_edge,
                                      ramp_0_100, run_point, timing_sense_from)
from obrin.charz.check import (CAP_POINTS, CHECK_POINTS, RampPoint, check_liberty,
                               simulate_checks, source_edge_time, swap_rise_fall,
                               swap_visibility)
from obrin.charz.gates import (CHECK_TOLERANCES, SHIPPED_MEDIAN_REL, SWAP_EXCESS, Tolerance,
                               compare_with_shipped, excess, median_rel_gate, within)
from obrin.charz.sample import sample_path
from obrin.kit.corner import Corner
from obrin.kit.pdk import load_kit
from obrin.liberty.model import TABLE_TYPES
from obrin.liberty.reader import read_library_header, read_liberty_tables
from obrin.liberty.verify import sta_read_liberty, yosys_read_liberty
from obrin.liberty.writer import write_liberty

# the modules themselves (obrin.charz's own `characterise` is the function)
charz_module = importlib.import_module("obrin.charz.characterise")
check_module = importlib.import_module("obrin.charz.check")
spice_measure = importlib.import_module("obrin.spice.measure")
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


# Characterisation's measurement, stimulus and crossing code: the check's
# runs are made with each of these replaced by a function that raises, so the
# check cannot reach them at run time (pool workers fork with the patch).
CHARZ_MEASUREMENT = ((charz_module, "measure_edge"), (charz_module, "ramp_0_100"),
                     (charz_module, "edge_windows"), (charz_module, "max_step"),
                     (spice_measure, "crossing"), (spice_measure, "edge_times"))
# Grid points (index_1, index_2) at which the check's ramp runs repeat a
# characterisation run: the sharpest and lightest, a middle one, the slowest.
RAMP_GRID = ((0, 0), (2, 3), (4, 1))


def _forbidden(name):
    def call(*a, **k):
        raise AssertionError(f"the independent check called characterisation's {name}")
    return call


def independent_checks(*args, **kw):
    """simulate_checks with characterisation's measurement code out of reach."""
    with pytest.MonkeyPatch.context() as mp:
        for mod, name in CHARZ_MEASUREMENT:
            mp.setattr(mod, name, _forbidden(name))
        return simulate_checks(*args, **kw)


@pytest.fixture(scope="module")
def sims(kit, charz, run_root):
    return independent_checks(kit, Corner(), charz.header, run_root / "check")


def grid_ramp_points(lib):
    pts = []
    for name, cell in lib.cells.items():
        for arc in cell.outputs[0].timing:
            t = arc.tables["cell_rise"]
            pts += [RampPoint(name, arc.related_pin, float(t.index_1[i]), float(t.index_2[j]))
                    for i, j in RAMP_GRID]
    return tuple(pts)


@pytest.fixture(scope="module")
def ramp_sims(kit, charz, run_root):
    return independent_checks(kit, Corner(), charz.header, run_root / "ramp", points=(),
                              cap_points=(), ramp_points=grid_ramp_points(charz))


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
    _seen("rise/fall swapped on nor2_1 A and B", f)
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
        _seen(f"rise/fall swapped on {cell}", f)
        assert {r.cell for r in f} == {cell}
        assert len({r.where for r in f}) == 2 * sum(1 for p in CHECK_POINTS if p.cell == cell)


def test_planted_wrong_timing_sense_on_inv1(lib_read, sims, tmp_path):
    def plant(lib):
        lib.cells["sg13g2_inv_1"].arc("A").timing_sense = "positive_unate"
    bad = faulty_copy(lib_read, tmp_path, plant)
    assert bad.cells["sg13g2_inv_1"].arc("A").timing_sense == "positive_unate"
    res = check_liberty(bad, sims)
    f = fails(res)
    _seen("positive_unate on inv_1", f)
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
            _seen(f"{kind} of buf_2 x{factor:g}", f)
            assert {(r.cell, r.entry) for r in f} == {("sg13g2_buf_2", kind)}, (kind, factor)
    for kind in ("rise_capacitance", "fall_capacitance", "capacitance"):
        def plant(lib):
            pin = lib.cells["sg13g2_nor2_1"].pins["B"]
            setattr(pin, kind, 2 * getattr(pin, kind))
        f = fails(check_liberty(faulty_copy(lib_read, tmp_path, plant), sims))
        assert {(r.cell, r.related_pin, r.entry) for r in f} == {("sg13g2_nor2_1", "B", kind)}


# --- the check's own measurement path -------------------------------------------

def _imports(path):
    """(module, names) of every import in a source file, relative ones resolved
    against obrin.charz."""
    out = []
    for node in ast.walk(ast.parse(Path(path).read_text())):
        if isinstance(node, ast.Import):
            out += [(a.name, ()) for a in node.names]
        elif isinstance(node, ast.ImportFrom):
            mod = node.module or ""
            if node.level == 1:
                mod = f"obrin.charz.{mod}" if mod else "obrin.charz"
            elif node.level == 2:
                mod = f"obrin.{mod}" if mod else "obrin"
            out.append((mod, tuple(a.name for a in node.names)))
    return out


def _defined_in(module):
    """Public functions and classes a module defines, and its upper-case constants."""
    return {n for n, v in vars(module).items() if not n.startswith("_") and
            (getattr(v, "__module__", None) == module.__name__
             or (n.isupper() and isinstance(v, (int, float, str))))}


def test_check_imports_no_measurement_of_the_characterisation():
    """check.py imports nothing from characterise.py nor from spice/measure.py
    (whose crossing() the characterisation uses), names nothing they define,
    and renders its own deck, not charz_arc.sp."""
    src = Path(check_module.__file__)
    imports = _imports(src)
    mods = {m for m, _ in imports}
    assert "obrin.charz.characterise" not in mods and "obrin.spice.measure" not in mods, imports
    theirs = _defined_in(charz_module) | _defined_in(spice_measure)
    assert theirs >= {"measure_edge", "ramp_0_100", "crossing", "edge_times", "T_FIRST",
                      "T_GUARD", "edge_windows", "max_step"}
    tree = ast.parse(src.read_text())
    used = {n.id for n in ast.walk(tree) if isinstance(n, ast.Name)}
    used |= {n.attr for n in ast.walk(tree) if isinstance(n, ast.Attribute)}
    used |= {n for _, ns in imports for n in ns}
    assert not used & theirs, used & theirs
    decks = {c.args[0].value for c in ast.walk(tree) if isinstance(c, ast.Call)
             and getattr(c.func, "id", None) == "template"}
    assert decks == {"charz_check.sp"}
    # and at run time: nothing in the check module comes from those two
    for v in vars(check_module).values():
        assert getattr(v, "__module__", None) not in (charz_module.__name__,
                                                      spice_measure.__name__), v
    deck = (src.parent.parent / "spice" / "decks" / "charz_check.sp").read_text()
    assert "${measures}" in deck and "wrdata" in deck


def test_planted_use_of_characterisation_is_seen(kit, charz, tmp_path):
    """The run-time guard bites: the check made to use measure_edge fails."""
    def borrowed(*a, **k):
        return charz_module.measure_edge(*a, **k)
    with pytest.MonkeyPatch.context() as mp:
        mp.setattr(check_module, "_timing_edges",
                   lambda *a, **k: borrowed(np.zeros(4), np.zeros(4), np.zeros(4), 1.2,
                                            charz.header, 0.0, 1.0))
        with pytest.raises(AssertionError, match="called characterisation's measure_edge"):
            independent_checks(kit, Corner(), charz.header, tmp_path, points=CHECK_POINTS[:1],
                               cap_points=(), workers=1)


def test_source_edge_follows_the_header(charz):
    """The PULSE's 0-100 % edge: threshold-to-threshold time over the derate
    is the Liberty slew, for the header's own thresholds."""
    h = charz.header
    lo, hi = h.slew_thresholds("rise")
    assert (lo, hi) == (0.2, 0.8) and h.slew_derate_from_library == 1.0
    assert source_edge_time(h, 60e-12, "rise") == pytest.approx(100e-12, rel=1e-9, abs=1e-20)
    other = dataclasses.replace(h, slew_derate_from_library=0.8, thresholds={
        **h.thresholds, "slew_lower_threshold_pct_fall": 10.0,
        "slew_upper_threshold_pct_fall": 90.0})
    assert source_edge_time(other, 60e-12, "fall") == pytest.approx(60e-12, rel=1e-9, abs=1e-20)
    assert source_edge_time(other, 60e-12, "rise") == pytest.approx(80e-12, rel=1e-9, abs=1e-20)
    bad = dataclasses.replace(h, thresholds={**h.thresholds, "slew_lower_threshold_pct_rise": 90.0})
    with pytest.raises(CharzError, match="slew thresholds 0.9/0.8 of rise"):
        source_edge_time(bad, 60e-12, "rise")


# The check's ramp runs and characterisation simulate the same circuit with
# the same linear edge; ngspice's meas (check) and Python's crossings
# (characterisation) agree to 0.003 ps on the same time grid (measured Dec
# 2026 with the check forced to characterisation's step; 0.003 ps is
# ngspice's echo of 6 digits). On their own grids they differ by
# characterisation's coarser step (edge or output time constant / 25, 4.2 ps
# at slew 75 ps, 18 fF, against the check's 0.5 ps), whose linear reading of
# a curved edge costs up to 0.25 % of an output slew (0.17 ps) there. So:
# 0.5 % or 0.1 ps. A threshold off by 10 % of VDD moves a delay by 1 ps at
# the sharpest point and by 5-30 % elsewhere.
AGREE_S = (5e-3, 0.1e-12)          # (rel, abs in s)
# Pin charge to the delay threshold over the swing to it: both integrate the
# pin current trapezoidally on their own time grids; 0.5 % or 0.005 fF (a
# tenth of the check's own absolute capacitance tolerance, 0.05 fF).
AGREE_F = (5e-3, 0.005e-15)        # (rel, abs in F)


def agrees(x, tol):
    rel, ab = tol
    return pytest.approx(x, rel=rel, abs=ab)


def _charz_rows(charz):
    rows = {}
    for name in CELL_NAMES:
        with open(charz.raw_csv[name]) as f:
            for r in csv.DictReader(f):
                key = (r["cell"], r["related_pin"], float(r["slew"]), float(r["load"]),
                       r["input_edge"])
                rows[key] = r
    return rows


def test_check_measures_like_characterisation_at_grid_points(charz, ramp_sims):
    rows = _charz_rows(charz)
    diffs = []      # (quantity, point, edge, check's value, characterisation's)
    for sim in ramp_sims:
        p = sim.point
        assert {e["input_edge"] for e in sim.edges} == {"rise", "fall"}
        for e in sim.edges:
            r = rows[(p.cell, p.pin, p.slew, p.load, e["input_edge"])]
            assert e["output_edge"] == r["output_edge"]
            for k, ours, theirs in (("delay", e["delay"], float(r["delay"])),
                                    ("output_slew", e["output_slew"], float(r["output_slew"])),
                                    ("input_slew", e["input_slew"], float(r["input_slew"])),
                                    ("c_in", e["c_in"], float(r["c_in"]))):
                diffs.append((k, p, e["input_edge"], ours, theirs))
    assert len(diffs) == 4 * 2 * 4 * len(RAMP_GRID)
    print()
    for k, p, edge, ours, theirs in diffs:
        unit = 1e15 if k == "c_in" else 1e12
        print(f"{k:12s} {p.cell:14s} {p.pin} slew {p.slew * 1e12:5g} ps load {p.load * 1e15:5g} fF "
              f"{edge:4s} check {ours * unit:9.4f} charz {theirs * unit:9.4f} "
              f"diff {(ours - theirs) * unit:+8.4f} {'fF' if k == 'c_in' else 'ps'}")
    for k, p, edge, ours, theirs in diffs:
        assert ours == agrees(theirs, AGREE_F if k == "c_in" else AGREE_S), \
            (k, p, edge)
    # the stimulus: the measured slew at the pin is the index slew
    for sim in ramp_sims:
        for e in sim.edges:
            assert e["input_slew"] == agrees(sim.point.slew, AGREE_S)


def test_agreement_tolerances_just_past_limit():
    for scale, tol in ((1e-12, AGREE_S), (1e-15, AGREE_F)):
        rel, ab = tol
        # absolute branch at a small value, relative branch at a large one
        small, large = 0.1 * ab / rel, 100 * ab / rel
        for sign in (1, -1):
            assert small + sign * 1.01 * ab != agrees(small, tol)
            assert small + sign * 0.99 * ab == agrees(small, tol)
            assert large * (1 + sign * 1.01 * rel) != agrees(large, tol)
            assert large * (1 + sign * 0.99 * rel) == agrees(large, tol)
        assert ab <= 0.1 * scale          # in the quantity's scale: 0.1 ps / 0.1 fF at most


# Planted faults in the check's own measurement: each must make the clean
# Liberty fail on a value, at every point it touches.

def _planted_sims(kit, charz, tmp_path, patch, **kw):
    with pytest.MonkeyPatch.context() as mp:
        patch(mp)
        return independent_checks(kit, Corner(), charz.header, tmp_path, **kw)


def _seen(plant, f):
    """One line per planted fault: how many values failed, by how much."""
    ex = [r.excess for r in f]
    print(f"\nplanted {plant}: {len(f)} values fail on {len({(r.cell, r.where) for r in f})} "
          f"edges, entries {sorted({r.entry for r in f})}, excess "
          f"{min(ex, default=0):.2f}-{max(ex, default=0):.2f}")


def _levels_patch(role, th=None, slew=None):
    real = check_module._levels

    def levels(header, r, edge):
        t, a, b = real(header, r, edge)
        if r == role and th is not None:
            t = th
        if r == role and slew is not None:
            a, b = slew if edge == "rise" else slew[::-1]
        return t, a, b
    return lambda mp: mp.setattr(check_module, "_levels", levels)


def test_planted_output_delay_at_40_percent(lib_read, sims, kit, charz, tmp_path):
    bad = _planted_sims(kit, charz, tmp_path, _levels_patch("out", th=0.4), cap_points=())
    res = check_liberty(lib_read, bad)
    f = fails(res)
    _seen("output delay at 40 %", f)
    assert {r.entry for r in f} == {"cell_rise", "cell_fall"}
    assert all(r.excess > 1 for r in f)
    # the measured delays moved: earlier on rising outputs, later on falling ones
    for s, b in zip(sims, bad):
        for e, eb in zip(s.edges, b.edges):
            moved = eb["delay"] - e["delay"]
            assert (moved < -1e-12) if e["output_edge"] == "rise" else (moved > 1e-12)


def test_planted_output_slew_at_10_90(lib_read, kit, charz, tmp_path):
    bad = _planted_sims(kit, charz, tmp_path, _levels_patch("out", slew=(0.1, 0.9)),
                        cap_points=())
    f = fails(check_liberty(lib_read, bad))
    _seen("output slew at 10/90 %", f)
    assert {r.entry for r in f} == {"rise_transition", "fall_transition"}
    assert all(r.excess > 1 for r in f)
    # every edge of every point
    assert len({(r.cell, r.where) for r in f}) == 2 * len(CHECK_POINTS)


def test_planted_output_edge_of_the_other_window(lib_read, kit, charz, tmp_path):
    """The output measured on the other input edge's window: wrong edge."""
    real = check_module._either_edge

    def either(p, node, role, t0, t1, *a, **k):
        if role == "out":
            half = t1 - t0
            t0, t1 = (t0 + half, t1 + half) if p.startswith("w0") else (t0 - half, t1 - half)
        return real(p, node, role, t0, t1, *a, **k)
    bad = _planted_sims(kit, charz, tmp_path,
                        lambda mp: mp.setattr(check_module, "_either_edge", either), cap_points=())
    res = check_liberty(lib_read, bad)
    f = fails(res)
    _seen("output of the other window", f)
    sense = [r for r in res if r.entry == "timing_sense"]
    assert len(sense) == 2 * len(CHECK_POINTS) and all(not r.passed for r in sense)
    assert all(abs(r.predicted - r.simulated) > 0.9 for r in sense)
    delays = [r for r in f if r.entry.startswith("cell_")]
    assert len({(r.cell, r.where) for r in delays}) == 2 * len(CHECK_POINTS)
    assert all(r.excess > 1 for r in f)


def test_planted_pin_capacitance_at_40_percent(lib_read, kit, charz, tmp_path):
    """Pin and source timed at 40 % while C is worked out for the header's
    50 %: about -26 % on rising and +32 % on falling edges; the two cancel in
    the mean (`capacitance`), so the per-edge values are what must catch it."""
    bad = _planted_sims(kit, charz, tmp_path, _levels_patch("in", th=0.4), points=())
    res = check_liberty(lib_read, bad)
    assert len(res) == 3 * len(CAP_POINTS)
    edges = [r for r in res if r.entry != "capacitance"]
    _seen("pin capacitance timed at 40 %", fails(res))
    assert all(not r.passed and r.excess > 1 for r in edges), [(r.cell, r.entry, r.excess)
                                                              for r in edges if r.passed]
    for r in edges:
        assert (r.simulated < r.predicted) == (r.entry == "rise_capacitance")


def test_planted_slew_thresholds_10_90_in_the_header(lib_read, sims, kit, tmp_path):
    """Tables measured at 20/80 under a header that says 10/90: the check reads
    the thresholds from the Liberty it checks, so it times the slews at 10/90
    and the transitions fail on their values."""
    def plant(lib):
        lib.header = dataclasses.replace(lib.header, thresholds={
            **lib.header.thresholds,
            **{f"slew_lower_threshold_pct_{e}": 10.0 for e in ("rise", "fall")},
            **{f"slew_upper_threshold_pct_{e}": 90.0 for e in ("rise", "fall")}})
    bad = faulty_copy(lib_read, tmp_path, plant)
    assert bad.header.slew_thresholds("fall") == (0.1, 0.9)
    with pytest.raises(CharzError, match="thresholds or slew derate differ"):
        check_liberty(bad, sims)        # runs measured with another header are refused
    ramp = RampPoint("sg13g2_inv_1", "A", 75e-12, 18e-15)
    bad_sims = independent_checks(kit, Corner(), bad.header, tmp_path / "check", cap_points=(),
                                  ramp_points=(ramp,))
    # the stimulus follows the header: a 10/90 slew of 75 ps at the pin
    for e in bad_sims[-1].edges:
        assert e["input_slew"] == agrees(75e-12, AGREE_S)
    f = fails(check_liberty(bad, bad_sims))
    _seen("10/90 slew thresholds in a 20/80 Liberty's header", f)
    assert {"rise_transition", "fall_transition"} <= {r.entry for r in f} <= set(TABLE_TYPES)
    assert all(r.excess > 1 for r in f)
    trans = [r for r in f if r.entry.endswith("_transition")]
    assert len({(r.cell, r.where) for r in trans}) == 2 * (len(CHECK_POINTS) + 1)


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
