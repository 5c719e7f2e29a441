"""The independent check of the nine-cell Liberty: real drivers at off-grid
points across the whole grid, state-aware and default arcs, capacitance and
its ranges, leakage; planted faults in the Liberty (factor 2, rise/fall
swaps of delays alone and of transitions alone, a wrong sense, a range's min
written as its max, leakage) and in the check's own measurement, each caught
on a value; and the check's independence from the characterisation (a static
test, run-time traps, and grid points where the two paths agree).
"""
import ast
import collections
import copy
import csv
import dataclasses
from pathlib import Path

import numpy as np
import pytest

from charz_common import (CHARZ_MEASUREMENT, charz_module, check_module, fails, faulty_copy,
                          independent_checks, leakage_module, seen, spice_measure, swap_rise_fall,
                          swap_visibility, waveform_module)
from obrin.charz import check_judge
from obrin.charz.cells import CELLS, CharzError, cell_spec, side_states, when_of
from obrin.charz.check import (DRIVERS, POINT_KINDS, TIMED_KINDS, CheckPoint, LeakPoint, RampPoint,
                               check_points, max_cap_points, source_edge_time)
from obrin.charz.check_judge import check_liberty
from obrin.charz.gates import (ARC_CLASSES, CHECK_TOLERANCES, CLASS_TIMING_REL, SWAP_EXCESS,
                               TIMING_ENTRIES, Tolerance, arc_class, excess, tolerance_for, within)
from obrin.kit.corner import Corner
from obrin.kit.pdk import load_kit
from obrin.liberty.model import TABLE_TYPES

CELL_NAMES = tuple(CELLS)
# the cells whose points the planted measurement faults rerun: a one-stage
# gate with one input, one with two, and a buffer
SUBSET = ("sg13g2_inv_1", "sg13g2_nor2_1", "sg13g2_buf_2")
ENTRIES = {*TIMING_ENTRIES, "timing_sense", "rise_capacitance", "fall_capacitance", "capacitance",
           "rise_capacitance_range", "fall_capacitance_range", "leakage_power", "cell_leakage_power",
           "max_capacitance"}
PIN_ENTRIES = ENTRIES - {"leakage_power", "cell_leakage_power", "max_capacitance"}


@pytest.fixture(scope="module")
def kit():
    return load_kit()


@pytest.fixture(scope="module")
def lib_read(charz_read):
    return charz_read


@pytest.fixture(scope="module")
def sims(check_sims):
    return check_sims


def timing_sims(sims):
    return [s for s in sims if isinstance(s.point, CheckPoint)]


# --- the check passes, and covers what it must ---------------------------------

def test_independent_check_passes(lib_read, sims):
    res = check_liberty(lib_read, sims)
    worst = {}
    for r in res:
        k = (arc_class(r.cell), r.entry)
        if k not in worst or r.excess > worst[k].excess:
            worst[k] = r
    print()
    for (cls, entry), r in sorted(worst.items()):
        rel = (r.predicted / r.simulated - 1) * 100 if r.simulated else 0.0
        print(f"{cls:16s} {entry:24s} x{r.excess:5.2f} {rel:+6.1f} %  {r.cell} {r.related_pin} {r.where}")
    assert not fails(res), [(r.cell, r.entry, r.where, r.excess) for r in fails(res)]
    assert {r.entry for r in res} == ENTRIES
    got = collections.defaultdict(set)
    for r in res:
        got[(r.cell, r.related_pin)].add(r.entry)
    for cell in CELL_NAMES:
        for pin in [p.name for p in lib_read.cells[cell].inputs]:
            assert PIN_ENTRIES <= got[(cell, pin)], (cell, pin)
        assert {"leakage_power", "cell_leakage_power"} <= got[(cell, "")]
        assert got[(cell, CELLS[cell].output)] == {"max_capacitance"}
        n = sum(1 for r in res if r.cell == cell and r.entry == "leakage_power")
        assert n == 2 ** len(lib_read.cells[cell].inputs)
    # the default arcs are judged where a pin has several states
    defaults = {(r.cell, r.related_pin) for r in res if r.where.startswith("default")}
    assert defaults == {("sg13g2_a21oi_1", "B1"), ("sg13g2_mux2_1", "A0"), ("sg13g2_mux2_1", "A1"),
                        ("sg13g2_mux2_1", "S")}


def test_check_points_cover_the_grid(kit, lib_read, sims):
    """Per arc and state: real drivers of at least three kinds, light loads of
    2 fF per drive unit, input slews from under 60 ps to over 1.5 ns at the
    judged points, and the pin's charge beyond both ends of index_1; no load
    on the table grid."""
    by_arc = collections.defaultdict(list)
    for s in timing_sims(sims):
        by_arc[(s.point.cell, s.point.pin, s.point.when)].append(s)
    assert len(by_arc) == 20 and len(timing_sims(sims)) == 20 * len(POINT_KINDS)
    for (cell, pin, when), group in by_arc.items():
        spec = cell_spec(cell)
        t = lib_read.cells[cell].arc(pin, when=when).tables["cell_rise"]
        timed = [e["input_slew"] for s in group if s.point.kind in TIMED_KINDS for e in s.edges]
        assert min(timed) < 60e-12 and max(timed) > 1.5e-9, (cell, pin, when)
        allslew = [e["input_slew"] for s in group for e in s.edges]
        assert min(allslew) < t.index_1[0] and max(allslew) > t.index_1[-1], (cell, pin, when)
        assert {s.point.driver for s in group} >= {d for d, _ in DRIVERS[:3]} or \
            len({s.point.driver for s in group}) >= 3
        loads = {s.point.load for s in group}
        assert min(loads) == pytest.approx(2e-15 * spec.drive, rel=1e-9, abs=1e-24)
        for load in loads:
            assert not np.any(np.isclose(spec.load_index(), load, rtol=0.05, atol=0)), (cell, load)
    # every kind of driver meets every cell
    for cell in CELL_NAMES:
        assert {s.point.driver for s in timing_sims(sims) if s.point.cell == cell} == \
            {d for d, _ in DRIVERS}


def test_check_points_are_made_per_state(kit):
    pts = check_points(kit, ("sg13g2_mux2_1",))
    assert {p.when for p in pts if p.pin == "S"} == {"!A0&A1", "A0&!A1"}
    # a pin's states share each point: the default arc is judged there
    for kind in (k[0] for k in POINT_KINDS):
        same = {(p.driver, p.c_net, p.load) for p in pts if p.pin == "S" and p.kind == kind}
        assert len(same) == 1
    assert all(p.when is None for p in check_points(kit, ("sg13g2_inv_1",)))


# --- planted faults in the Liberty ---------------------------------------------------

def test_swap_is_visible_at_some_point_of_every_arc(lib_read, sims):
    """A rise/fall swap of the delays alone, and of the transitions alone,
    moves some checked value of every arc and state beyond SWAP_EXCESS x
    its allowed error."""
    for what in (("cell",), ("transition",)):
        vis = swap_visibility(lib_read, sims, what)
        best = collections.defaultdict(float)
        for (cell, pin, when, _), x in vis.items():
            best[(cell, pin, when)] = max(best[(cell, pin, when)], x)
        assert len(best) == 20
        low = {k: v for k, v in best.items() if v < SWAP_EXCESS}
        assert not low, (what, low)


@pytest.mark.parametrize("what", [("cell",), ("transition",), ("cell", "transition")])
def test_planted_swap_on_buf2(lib_read, sims, tmp_path, what):
    """Delay-only, transition-only and both: each fails buf_2 on the swapped
    tables alone (a delay-only swap on buf_2 passed the 3-cell check)."""
    bad = faulty_copy(lib_read, tmp_path, lambda lib: swap_rise_fall(lib, "sg13g2_buf_2", "A", what))
    f = fails(check_liberty(bad, sims))
    seen(f"rise/fall {'+'.join(what)} swapped on buf_2", f)
    assert f and {r.cell for r in f} == {"sg13g2_buf_2"}
    kinds = {"cell": {"cell_rise", "cell_fall"}, "transition": {"rise_transition", "fall_transition"}}
    allowed = set().union(*(kinds[w] for w in what))
    assert {r.entry for r in f} <= allowed and {r.entry for r in f} & kinds[what[0]]
    assert all(r.excess > 1 for r in f)


def test_planted_swap_on_nor2_both_pins(lib_read, sims, tmp_path):
    def plant(lib):
        swap_rise_fall(lib, "sg13g2_nor2_1", "A")
        swap_rise_fall(lib, "sg13g2_nor2_1", "B")
    bad = faulty_copy(lib_read, tmp_path, plant)
    f = fails(check_liberty(bad, sims))
    seen("rise/fall swapped on nor2_1 A and B", f)
    assert {(r.cell, r.related_pin) for r in f} == {("sg13g2_nor2_1", "A"), ("sg13g2_nor2_1", "B")}
    assert {r.entry for r in f} <= set(TABLE_TYPES)


def test_planted_wrong_timing_sense(lib_read, sims, tmp_path):
    def plant(lib):
        lib.cells["sg13g2_inv_1"].arc("A").timing_sense = "positive_unate"
    res = check_liberty(faulty_copy(lib_read, tmp_path, plant), sims)
    f = fails(res)
    seen("positive_unate on inv_1", f)
    assert {r.cell for r in f} == {"sg13g2_inv_1"}
    sense = [r for r in res if r.cell == "sg13g2_inv_1" and r.entry == "timing_sense"]
    assert sense and all(not r.passed and r.excess > 5 for r in sense)
    assert all(abs(r.predicted - r.simulated) > 0.9 for r in sense)   # whole-swing miss


def test_planted_senses_of_two_states_exchanged(lib_read, sims, tmp_path):
    """mux2_1's S arcs: positive_unate under !A0&A1, negative under A0&!A1;
    exchanged, every S point of both states fails on its sense."""
    def plant(lib):
        a, b = (lib.cells["sg13g2_mux2_1"].arc("S", when=w) for w in ("!A0&A1", "A0&!A1"))
        a.timing_sense, b.timing_sense = b.timing_sense, a.timing_sense
    res = check_liberty(faulty_copy(lib_read, tmp_path, plant), sims)
    sense = [r for r in res if r.cell == "sg13g2_mux2_1" and r.related_pin == "S"
             and r.entry == "timing_sense"]
    assert sense and all(not r.passed for r in sense)
    assert {r.cell for r in fails(res)} == {"sg13g2_mux2_1"}


@pytest.mark.parametrize("kind", TABLE_TYPES)
def test_planted_factor_two(lib_read, sims, tmp_path, kind):
    for factor in (2.0, 0.5):
        def plant(lib):
            t = lib.cells["sg13g2_buf_2"].arc("A").tables[kind]
            t.values = t.values * factor
        f = fails(check_liberty(faulty_copy(lib_read, tmp_path, plant), sims))
        seen(f"{kind} of buf_2 x{factor:g}", f)
        assert {(r.cell, r.entry) for r in f} == {("sg13g2_buf_2", kind)}, (kind, factor)


def test_planted_default_arc_faults(lib_read, sims, tmp_path):
    """a21oi_1 B1's default arc: x2 on cell_fall, and the smallest state's
    tables where the largest belong (min for max), each fail there alone."""
    def double(lib):
        t = lib.cells["sg13g2_a21oi_1"].arc("B1").tables["cell_fall"]
        t.values = 2 * t.values
    f = fails(check_liberty(faulty_copy(lib_read, tmp_path, double), sims))
    seen("a21oi_1 B1 default cell_fall x2", f)
    assert f and all(r.where.startswith("default") and r.entry == "cell_fall" for r in f)

    def smallest(lib):
        cell = lib.cells["sg13g2_a21oi_1"]
        states = [a for a in cell.arcs("B1") if a.when]
        for k in TABLE_TYPES:
            cell.arc("B1").tables[k].values = np.min([a.tables[k].values for a in states], axis=0)
    f = fails(check_liberty(faulty_copy(lib_read, tmp_path, smallest), sims))
    seen("a21oi_1 B1 default arc: min of the states for max", f)
    assert f and all(r.where.startswith("default") for r in f)


@pytest.mark.parametrize("kind", ["rise_capacitance", "fall_capacitance", "capacitance"])
def test_planted_capacitance_factor_two(lib_read, sims, kind):
    bad = copy.deepcopy(lib_read)      # in memory: a file would be refused by its range
    pin = bad.cells["sg13g2_nor2_1"].pins["B"]
    setattr(pin, kind, 2 * getattr(pin, kind))
    f = fails(check_liberty(bad, sims))
    assert {(r.cell, r.related_pin, r.entry) for r in f} == {("sg13g2_nor2_1", "B", kind)}


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_planted_range_min_for_max(lib_read, sims, edge):
    """The range's min written as its max (and its max as its min): the
    check's largest (least) charge on that edge fails the written end."""
    key = f"{edge}_capacitance_range"
    for cell, pin in (("sg13g2_inv_1", "A"), ("sg13g2_a21oi_1", "B1")):
        for end, plant in (("max", lambda r: (r[0], r[0])), ("min", lambda r: (r[1], r[1]))):
            bad = copy.deepcopy(lib_read)
            p = bad.cells[cell].pins[pin]
            setattr(p, key, plant(getattr(p, key)))
            f = fails(check_liberty(bad, sims))
            seen(f"{cell} {pin} {key} {end} written from the other end", f)
            assert {(r.cell, r.related_pin, r.entry) for r in f} == {(cell, pin, key)}
            assert all(r.where.startswith(end) and r.excess > 1 for r in f)


def test_max_capacitance_is_checked_where_its_rule_bites(lib_read, sims):
    """nor2_1 and a21oi_1 stop short of the table's last load: there the
    simulated worst transition meets max_transition two-sided; the others
    end at the table (one-sided)."""
    res = [r for r in check_liberty(lib_read, sims) if r.entry == "max_capacitance"]
    assert len(res) == len(CELL_NAMES) and all(r.passed for r in res)
    two_sided = {r.cell for r in res if "the table ends there" not in r.where}
    assert two_sided == {"sg13g2_nor2_1", "sg13g2_a21oi_1"}


@pytest.mark.parametrize("cell,factor", [("sg13g2_nor2_1", 2.0), ("sg13g2_nor2_1", 0.5),
                                         ("sg13g2_inv_1", 0.5), ("sg13g2_buf_8", 2.0)])
def test_planted_max_capacitance(kit, lib_read, sims, tmp_path, cell, factor):
    """max_capacitance x2 or x0.5, the check run at the written load: the
    transition there misses max_transition (two-sided where the rule set the
    load short of the table), or the written load lies past the table's last
    (x2 where the table ends at it); either way a value fails. Runs made
    for another max_capacitance are refused."""
    bad = copy.deepcopy(lib_read)
    bad.cells[cell].outputs[0].max_capacitance *= factor
    with pytest.raises(CharzError, match="the run was made at max_capacitance"):
        check_liberty(bad, sims)
    runs = independent_checks(kit, Corner(), bad.header, tmp_path, points=(),
                              ramp_points=max_cap_points(bad, [cell]), leak_points_=())
    f = [r for r in check_liberty(bad, runs) if r.entry == "max_capacitance"]
    seen(f"{cell} max_capacitance x{factor:g}", f)
    assert len(f) == 1 and not f[0].passed and f[0].excess > 1


def test_planted_leakage_faults(lib_read, sims):
    bad = copy.deepcopy(lib_read)
    bad.cells["sg13g2_a21oi_1"].leakage[3].value *= 2
    f = fails(check_liberty(bad, sims))
    assert [(r.cell, r.entry, r.where) for r in f] == \
        [("sg13g2_a21oi_1", "leakage_power", f"state {bad.cells['sg13g2_a21oi_1'].leakage[3].when}")]
    bad = copy.deepcopy(lib_read)
    bad.cells["sg13g2_mux2_1"].cell_leakage_power *= 2
    assert [(r.cell, r.entry) for r in fails(check_liberty(bad, sims))] == \
        [("sg13g2_mux2_1", "cell_leakage_power")]
    bad = copy.deepcopy(lib_read)
    bad.cells["sg13g2_inv_4"].leakage.pop()
    f = fails(check_liberty(bad, sims))
    assert [(r.cell, r.entry) for r in f] == [("sg13g2_inv_4", "leakage_power")]
    assert "none written" in f[0].where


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
    """The check (check.py, its simulation; check_judge.py, its judging)
    imports nothing from characterise.py, waveform.py, leakage.py nor
    spice/measure.py, names nothing they define, and renders its own decks
    only."""
    theirs_mods = {charz_module.__name__, waveform_module.__name__, leakage_module.__name__,
                   spice_measure.__name__}
    theirs = set().union(*(_defined_in(m) for m in (charz_module, waveform_module, leakage_module,
                                                    spice_measure)))
    assert theirs >= {"measure_edge", "ramp_0_100", "crossing", "edge_times", "T_FIRST",
                      "T_GUARD", "edge_windows", "max_step", "run_slew", "pwl_points",
                      "run_leakage", "measure_leakage"}
    decks = set()
    for module in (check_module, check_judge):
        src = Path(module.__file__)
        imports = _imports(src)
        mods = {m for m, _ in imports}
        assert not mods & theirs_mods, imports
        tree = ast.parse(src.read_text())
        used = {n.id for n in ast.walk(tree) if isinstance(n, ast.Name)}
        used |= {n.attr for n in ast.walk(tree) if isinstance(n, ast.Attribute)}
        used |= {n for _, ns in imports for n in ns}
        assert not used & theirs, used & theirs
        decks |= {c.args[0].value for c in ast.walk(tree) if isinstance(c, ast.Call)
                  and getattr(c.func, "id", None) == "template"}
        for v in vars(module).values():
            assert getattr(v, "__module__", None) not in theirs_mods, v
    assert decks == {"charz_check.sp", "check_leakage.sp"}
    for deck in decks:
        text = (src.parent.parent / "spice" / "decks" / deck).read_text()
        assert "${measures}" in text and "meas" in text


def test_planted_use_of_characterisation_is_seen(kit, charz, tmp_path):
    """The run-time guard bites: the check made to use measure_edge fails."""
    def borrowed(*a, **k):
        return charz_module.measure_edge(*a, **k)
    with pytest.MonkeyPatch.context() as mp:
        mp.setattr(check_module, "_timing_edges",
                   lambda *a, **k: borrowed(np.zeros(4), np.zeros(4), np.zeros(4), 1.2,
                                            charz.header, 0.0, 1.0))
        with pytest.raises(AssertionError, match="called characterisation's measure_edge"):
            independent_checks(kit, Corner(), charz.header, tmp_path,
                               points=check_points(kit, ("sg13g2_inv_1",))[:1], leak_points_=(),
                               workers=1)
    assert len(CHARZ_MEASUREMENT) >= 10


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


# The check's wave runs repeat characterisation runs: the same circuit driven
# by the Liberty's declared edge (given to the check point as points, a PWL of
# its own), measured by ngspice's meas instead of Python's crossings. The
# characterisation steps at 1/25 of its fastest output edge (up to 10 ps on
# heavy loads) against the check's 0.5 ps; measured Dec 2026 the two agree
# within 0.3 % or 0.08 ps on delay and slew and 0.3 % on pin charge. So: 0.5 %
# or 0.1 ps; 0.5 % or 0.005 fF (a tenth of the check's own 0.05 fF). A
# threshold off by 10 % of VDD moves a delay by 1 ps at the sharpest point
# and by 5-30 % elsewhere.
AGREE_S = (5e-3, 0.1e-12)          # (rel, abs in s)
AGREE_F = (5e-3, 0.005e-15)        # (rel, abs in F)
# Grid points (index_1, index_2) at which the check's wave runs repeat a
# characterisation run: the sharpest and lightest, a middle one, a slow one.
WAVE_GRID = ((0, 0), (3, 4), (5, 1))
WAVE_ARCS = (("sg13g2_inv_1", "A", None), ("sg13g2_nor2_1", "B", None),
             ("sg13g2_mux2_1", "S", "A0&!A1"), ("sg13g2_buf_8", "A", None))


def agrees(x, tol):
    rel, ab = tol
    return pytest.approx(x, rel=rel, abs=ab)


def wave_points(lib):
    pts = []
    for cell, pin, when in WAVE_ARCS:
        t = lib.cells[cell].arc(pin, when=when).tables["cell_rise"]
        for i, j in WAVE_GRID:
            s = float(t.index_1[i])
            rise, fall = (lib.input_waveform(cell, e) for e in ("rise", "fall"))
            wave = (tuple(rise.index_2), tuple(rise.times(s)), tuple(fall.times(s)))
            assert tuple(fall.index_2) == wave[0]
            pts.append(RampPoint(cell, pin, s, float(t.index_2[j]), when, wave))
    return tuple(pts)


@pytest.fixture(scope="module")
def wave_sims(kit, charz_read, charz_root):
    return independent_checks(kit, Corner(), charz_read.header, charz_root / "wave", points=(),
                              ramp_points=wave_points(charz_read), leak_points_=())


def test_check_measures_like_characterisation_at_grid_points(charz, wave_sims):
    def key(cell, pin, when, slew, load, edge):     # index values to 6 digits
        return cell, pin, when or None, f"{slew:.6g}", f"{load:.6g}", edge
    rows = {}
    for cell, _, _ in WAVE_ARCS:
        with open(charz.raw_csv[cell]) as f:
            for r in csv.DictReader(f):
                rows[key(r["cell"], r["related_pin"], r["when"], float(r["slew"]),
                         float(r["load"]), r["input_edge"])] = r
    diffs = []
    for sim in wave_sims:
        p = sim.point
        assert {e["input_edge"] for e in sim.edges} == {"rise", "fall"}
        for e in sim.edges:
            # a pin's only state is named in the raw results, not in the Liberty
            state = p.when or when_of(side_states(cell_spec(p.cell), [q.name for q in
                                      charz.cells[p.cell].inputs], p.pin)[0])
            r = rows[key(p.cell, p.pin, state, p.slew, p.load, e["input_edge"])]
            assert e["output_edge"] == r["output_edge"]
            for k, ours in (("delay", e["delay"]), ("output_slew", e["output_slew"]),
                            ("input_slew", e["input_slew"]), ("c_in", e["c_in"])):
                diffs.append((k, p, e["input_edge"], ours, float(r[k])))
    assert len(diffs) == 4 * 2 * len(WAVE_ARCS) * len(WAVE_GRID)
    print()
    for k, p, edge, ours, theirs in diffs:
        unit = 1e15 if k == "c_in" else 1e12
        print(f"{k:12s} {p.cell:20s} {p.pin} slew {p.slew * 1e12:6g} ps load {p.load * 1e15:5g} fF "
              f"{edge:4s} check {ours * unit:9.4f} charz {theirs * unit:9.4f} "
              f"diff {(ours - theirs) * unit:+8.4f} {'fF' if k == 'c_in' else 'ps'}")
    for k, p, edge, ours, theirs in diffs:
        assert ours == agrees(theirs, AGREE_F if k == "c_in" else AGREE_S), (k, p, edge)


def test_agreement_tolerances_just_past_limit():
    for scale, tol in ((1e-12, AGREE_S), (1e-15, AGREE_F)):
        rel, ab = tol
        small, large = 0.1 * ab / rel, 100 * ab / rel
        for sign in (1, -1):
            assert small + sign * 1.01 * ab != agrees(small, tol)
            assert small + sign * 0.99 * ab == agrees(small, tol)
            assert large * (1 + sign * 1.01 * rel) != agrees(large, tol)
            assert large * (1 + sign * 0.99 * rel) == agrees(large, tol)
        assert ab <= 0.1 * scale


# Planted faults in the check's own measurement: each must make the clean
# Liberty fail on a value, at every point it touches (the points of SUBSET).

@pytest.fixture(scope="module")
def subset_points(kit):
    return check_points(kit, SUBSET)


def _planted_sims(kit, charz, tmp_path, patch, points, **kw):
    with pytest.MonkeyPatch.context() as mp:
        patch(mp)
        return independent_checks(kit, Corner(), charz.header, tmp_path, points=points,
                                  leak_points_=(), **kw)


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


def _timed(sims):
    return [s for s in sims if s.point.kind in TIMED_KINDS]


def test_planted_output_delay_at_40_percent(lib_read, sims, kit, charz, tmp_path, subset_points):
    bad = _planted_sims(kit, charz, tmp_path, _levels_patch("out", th=0.4), subset_points)
    f = fails(check_liberty(lib_read, bad))
    seen("output delay at 40 %", f)
    assert {r.entry for r in f} == {"cell_rise", "cell_fall"}
    assert all(r.excess > 1 for r in f)
    good = {s.point: s for s in sims}
    for b in _timed(bad):
        for e, eb in zip(good[b.point].edges, b.edges):
            moved = eb["delay"] - e["delay"]
            assert (moved < -1e-12) if e["output_edge"] == "rise" else (moved > 1e-12)


def test_planted_output_slew_at_10_90(lib_read, kit, charz, tmp_path, subset_points):
    bad = _planted_sims(kit, charz, tmp_path, _levels_patch("out", slew=(0.1, 0.9)), subset_points)
    f = fails(check_liberty(lib_read, bad))
    seen("output slew at 10/90 %", f)
    assert {r.entry for r in f} == {"rise_transition", "fall_transition"}
    assert all(r.excess > 1 for r in f)
    assert len({(r.cell, r.where) for r in f}) == 2 * len(_timed(bad))


def test_planted_output_edge_of_the_other_window(lib_read, kit, charz, tmp_path, subset_points):
    """The output measured on the other input edge's window: wrong edge."""
    real = check_module._either_edge

    def either(p, node, role, t0, t1, *a, **k):
        if role == "out":
            half = t1 - t0
            t0, t1 = (t0 + half, t1 + half) if p.startswith("w0") else (t0 - half, t1 - half)
        return real(p, node, role, t0, t1, *a, **k)
    bad = _planted_sims(kit, charz, tmp_path,
                        lambda mp: mp.setattr(check_module, "_either_edge", either), subset_points)
    res = check_liberty(lib_read, bad)
    sense = [r for r in res if r.entry == "timing_sense"]
    assert len(sense) == 2 * len(_timed(bad)) and all(not r.passed for r in sense)
    assert all(abs(r.predicted - r.simulated) > 0.9 for r in sense)


def test_planted_pin_charge_to_40_percent(lib_read, kit, charz, tmp_path, subset_points):
    """The pin timed at 40 % while its charge is taken over the swing to the
    header's 50 %: rising edges read less charge, falling ones more; the mean
    (`capacitance`) may hide it, so the per-edge values are what must catch
    it, at every pin."""
    bad = _planted_sims(kit, charz, tmp_path, _levels_patch("in", th=0.4), subset_points)
    res = check_liberty(lib_read, bad)
    caps = [r for r in res if r.entry in ("rise_capacitance", "fall_capacitance")]
    assert len(caps) == 2 * sum(len(lib_read.cells[c].inputs) for c in SUBSET)
    seen("pin charge to 40 %", fails(caps))
    assert all(not r.passed and r.excess > 1 for r in caps), [(r.cell, r.entry, r.excess)
                                                             for r in caps if r.passed]
    for r in caps:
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
    # 10/90 reads a slow edge's slew past index_1's end: the sharp and mid points
    points = tuple(p for p in check_points(kit, ("sg13g2_inv_1",)) if p.kind in ("sharp_light", "mid"))
    ramp = RampPoint("sg13g2_inv_1", "A", 75e-12, 18e-15)
    bad_sims = independent_checks(kit, Corner(), bad.header, tmp_path / "check", points=points,
                                  ramp_points=(ramp,), leak_points_=())
    for e in bad_sims[-1].edges:
        assert e["input_slew"] == agrees(75e-12, AGREE_S)
    f = fails(check_liberty(bad, bad_sims))
    seen("10/90 slew thresholds in a 20/80 Liberty's header", f)
    trans = [r for r in f if r.entry.endswith("_transition")]
    assert trans and all(r.excess > 1 for r in f)
    assert len({(r.cell, r.where) for r in trans}) == 2 * len(points) + 2


# --- tolerance gates just past their limits ------------------------------------

def _just_past(tol):
    if tol.rel > 0:
        sim = 100 * tol.abs / tol.rel
        for sign in (1, -1):
            assert not within(sim * (1 + sign * tol.rel * 1.004), sim, tol)
            assert within(sim * (1 + sign * tol.rel * 0.996), sim, tol)
            assert excess(sim * (1 + sign * tol.rel * 1.004), sim, tol) > 1
    sim = 0.1 * tol.abs / tol.rel if tol.rel > 0 else 0.0
    for sign in (1, -1):
        assert not within(sim + sign * tol.abs * 1.004, sim, tol)
        assert within(sim + sign * tol.abs * 0.996, sim, tol)


@pytest.mark.parametrize("entry", sorted(CHECK_TOLERANCES))
def test_check_tolerance_just_past_limit(entry):
    _just_past(CHECK_TOLERANCES[entry])


@pytest.mark.parametrize("cls", sorted(ARC_CLASSES))
def test_class_bounds_just_past_limit(cls):
    """Each class's timing bound, for each of its cells, both branches and
    signs; never above 10 %; the buffers keep the brief's 5 %."""
    assert CLASS_TIMING_REL[cls] <= 0.10
    for cell in ARC_CLASSES[cls]:
        for entry in TIMING_ENTRIES:
            tol = tolerance_for(cell, entry)
            assert tol == Tolerance(CLASS_TIMING_REL[cls], CHECK_TOLERANCES[entry].abs)
            _just_past(tol)
        assert tolerance_for(cell, "rise_capacitance") == CHECK_TOLERANCES["rise_capacitance"]
    assert CLASS_TIMING_REL["buffers"] == CHECK_TOLERANCES["cell_rise"].rel == 0.05


def test_every_cell_has_one_class():
    owners = collections.Counter(c for cells in ARC_CLASSES.values() for c in cells)
    assert set(owners) == set(CELLS) and set(owners.values()) == {1}
    with pytest.raises(CharzError, match="no class"):
        arc_class("sg13g2_xor2_1")


def test_a_class_bound_is_where_its_cells_are_judged(lib_read, sims):
    """The check judges each cell's timing by its class's bound: at the
    buffers' 5 % the one-stage gates' worst points fail (so the wider bound
    is the one in force there), while every buffer passes."""
    five = {k: Tolerance(0.05, v.abs) if k in TIMING_ENTRIES else v for k, v in CHECK_TOLERANCES.items()}
    f = fails(check_liberty(lib_read, sims, five))
    assert f and {arc_class(r.cell) for r in f} <= {"one-stage gates", "mux2_1"}
    assert all(r.entry in TIMING_ENTRIES for r in f)


def test_rise_and_fall_tolerances_pair_up():
    for a, b in (("cell_rise", "cell_fall"), ("rise_transition", "fall_transition"),
                 ("rise_capacitance", "fall_capacitance")):
        assert CHECK_TOLERANCES[a] == CHECK_TOLERANCES[b]
    for entry, tol in CHECK_TOLERANCES.items():
        if entry != "timing_sense":
            assert tol.rel < 0.5


def test_check_tolerance_is_a_parameter(lib_read, sims):
    tight = {k: Tolerance(v.rel / 100, v.abs / 100) for k, v in CHECK_TOLERANCES.items()}
    assert fails(check_liberty(lib_read, sims, tight))


def test_leak_points_cover_every_cell(sims):
    assert {s.point.cell for s in sims if isinstance(s.point, LeakPoint)} == set(CELLS)


@pytest.mark.unmet("liberty_timing_5pct_every_arc")
def test_every_arc_within_five_percent(lib_read, sims):
    """The brief's bound for every class: 5 % or 2 ps on every delay and
    transition the check judges."""
    five = {k: Tolerance(0.05, v.abs) if k in TIMING_ENTRIES else v for k, v in CHECK_TOLERANCES.items()}
    f = fails(check_liberty(lib_read, sims, five))
    assert not f, sorted({(r.cell, r.entry, round(r.excess, 2)) for r in f})
