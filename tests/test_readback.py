"""What OBRIN writes or judges from a table, read back and held against this
file's own arithmetic, on the committed sample or made-up tables (no
ngspice): the Liberty writer's sdf_cond and templates, the NLDM lookup off
the grid, the whole-path table's min arrivals, the independent check's
default arc, the shipped comparison's headline. The planted faults of
tests/faults/ that touch these are caught here (tests/test_planted_code.py)."""
import re
from types import SimpleNamespace

import numpy as np
import pytest

from obrin.liberty import samples_path
from obrin.liberty.lookup import bilinear, lookup
from obrin.liberty.model import Table
from obrin.liberty.parse import parse_file
from obrin.liberty.reader import read_liberty_tables
from obrin.liberty.writer import write_liberty


@pytest.fixture(scope="module")
def sample():
    return read_liberty_tables(samples_path())


@pytest.fixture(scope="module")
def written(sample, tmp_path_factory):
    path = write_liberty(sample, tmp_path_factory.mktemp("readback") / "again.lib")
    return path, read_liberty_tables(path)


def _arcs(lib):
    for c in lib.cells.values():
        for p in c.pins.values():
            for a in p.timing:
                yield c.name, p.name, a


def test_sdf_cond_is_written_in_sdfs_own_words(sample, written):
    """Every arc with a state keeps its sdf_cond (SDF's syntax: ==, 1'b0,
    &&), never its Liberty `when` (!, &); read back, it is the one written."""
    _, again = written
    arcs = {(c, p, a.related_pin, a.when): a for c, p, a in _arcs(again)}
    n = 0
    for c, p, a in _arcs(sample):
        if a.when is None:
            continue
        b = arcs[(c, p, a.related_pin, a.when)]
        assert b.sdf_cond == a.sdf_cond, (c, p, a.when)
        assert "==" in b.sdf_cond and "1'b" in b.sdf_cond and "!" not in b.sdf_cond, b.sdf_cond
        assert b.sdf_cond != b.when
        n += 1
    assert n >= 6


def _numbers(text: str) -> np.ndarray:
    return np.array([float(x) for x in re.split(r"[,\s]+", text.strip()) if x])


def test_every_table_follows_the_template_it_names(written):
    """In the file: each table's own index_1 and index_2 are its template's
    (the template declares input_net_transition then load, as the tables do)."""
    path, _ = written
    lib = parse_file(path)
    templates = {}
    for g in lib.sub("lu_table_template"):
        templates[g.name] = {k: _numbers(g.complex[k][0][0]) for k in ("index_1", "index_2")}
        assert g.attrs["variable_1"] == "input_net_transition"
    n = 0
    for cell in lib.sub("cell"):
        for pin in cell.sub("pin"):
            for t in pin.sub("timing"):
                for table in t.groups:
                    if table.name not in templates or table.kind not in (
                            "cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                        continue
                    tpl = templates[table.name]
                    for k in ("index_1", "index_2"):
                        assert np.array_equal(_numbers(table.complex[k][0][0]), tpl[k]), \
                            (cell.name, pin.name, table.kind, k)
                    n += 1
    assert n >= 40


# --------------------------------------------------------------- the lookup

TABLE = Table(np.array([10e-12, 50e-12, 200e-12]), np.array([1e-15, 5e-15, 20e-15, 60e-15]),
              np.array([[11.0, 13.0, 19.0, 31.0],
                        [17.0, 20.0, 27.5, 42.0],
                        [41.0, 47.0, 58.0, 77.0]]) * 1e-12)     # every corner and cell its own


def _plane(i: int, j: int, x1: float, x2: float) -> float:
    """The bilinear form of table cell (i, j), extended as it is: this
    file's own arithmetic."""
    a1, b1 = TABLE.index_1[i], TABLE.index_1[i + 1]
    a2, b2 = TABLE.index_2[j], TABLE.index_2[j + 1]
    u, w = (x1 - a1) / (b1 - a1), (x2 - a2) / (b2 - a2)
    v = TABLE.values
    return ((1 - u) * (1 - w) * v[i, j] + (1 - u) * w * v[i, j + 1] + u * (1 - w) * v[i + 1, j]
            + u * w * v[i + 1, j + 1])


@pytest.mark.parametrize("x1, x2, cell", [
    (5e-12, 3e-15, (0, 0)),          # below the first slew, inside the loads
    (30e-12, 0.2e-15, (0, 0)),       # below the first load
    (2e-12, 0.1e-15, (0, 0)),        # below both
    (120e-12, 40e-15, (1, 2)),       # the last interval of both, inside
    (400e-12, 40e-15, (1, 2)),       # past the last slew
    (120e-12, 90e-15, (1, 2)),       # past the last load
    (30e-12, 10e-15, (0, 1)),        # an inner cell, off the grid in both axes
])
def test_lookup_off_the_grid_extends_the_edge_cell(x1, x2, cell):
    got = lookup(TABLE, x1, x2)
    assert got == pytest.approx(_plane(*cell, x1, x2), rel=1e-12, abs=1e-18)
    # and it is a new value, not a corner held flat
    assert all(abs(got - v) > 1e-15 for v in TABLE.values.ravel())


def test_lookup_on_the_grid_is_the_table():
    for i, a in enumerate(TABLE.index_1):
        for j, b in enumerate(TABLE.index_2):
            assert bilinear(TABLE.index_1, TABLE.index_2, TABLE.values, a, b) == \
                pytest.approx(TABLE.values[i, j], rel=1e-12, abs=1e-18)


# --------------------------------------------------------------- whole timed paths

def test_path_min_arrivals_are_measured_from_the_starts_min(sample, monkeypatch):
    """OpenSTA's min and max at the path's start differ (made up here): each
    net's min arrival is its min less the start's min, its max its max less
    the start's max."""
    from obrin.checks import paths
    chain = paths.Chain()
    nets = chain.nets()
    rng = np.random.default_rng(4)
    fake = {}
    for k, n in enumerate(nets):
        base = 100e-12 * (k + 1)
        fake[n] = {"max_rise": base + 7e-12, "max_fall": base + 11e-12,
                   "min_rise": base - 3e-12 - rng.uniform(0, 1e-12),
                   "min_fall": base - 5e-12 - rng.uniform(0, 1e-12)}
    monkeypatch.setattr(paths, "sta_arrivals", lambda *a, **k: fake)
    spice = {n: {"rise": 0.0, "fall": 0.0} for n in nets}
    df = paths.path_table(sample, samples_path(), None, None, chain, "unused", spice=spice)
    n0 = nets[0]
    s0 = chain.stages[0]
    inverts = sample.cells[s0.cell].arc(s0.pin).timing_sense == "negative_unate"
    assert len(df) == 2 * (len(nets) - 1)
    for r in df.itertuples():
        e0 = {"rise": "fall", "fall": "rise"}[r.input_edge] if inverts else r.input_edge
        for m in ("max", "min"):
            want = (fake[r.net][f"{m}_{r.edge}"] - fake[n0][f"{m}_{e0}"]) * 1e12
            assert getattr(r, f"sta_{m}_ps") == pytest.approx(want, abs=1e-9), (r.net, m)


# --------------------------------------------------------------- the check's default arc

def test_the_default_arc_is_judged_at_its_states_worst_slew():
    """Two states of a pin reach the cell with different slews: the default
    arc (the largest of its states) is predicted at each state's own slew and
    the largest taken, which on a table rising with slew is the slower one's."""
    from obrin.charz import check_judge
    arc = SimpleNamespace(timing_sense="positive_unate",
                          tables={k: TABLE for k in ("cell_rise", "cell_fall", "rise_transition",
                                                     "fall_transition")})
    cell = SimpleNamespace(arc=lambda pin: arc)
    load = 5e-15

    def sim(when, slew, delay):
        p = SimpleNamespace(cell="sg13g2_mux2_1", pin="S", when=when, driver="sg13g2_buf_2",
                            pre=False, c_net=2e-15, load=load, kind="mid")
        return SimpleNamespace(point=p, edges=[{"input_slew": slew, "delay": delay,
                                                "output_slew": delay, "output_edge": "rise"}])
    group = [sim("A0&!A1", 30e-12, 20e-12), sim("!A0&A1", 150e-12, 35e-12)]
    got = {r.entry: r for r in check_judge._default_results(cell, group, None)}
    want = max(lookup(TABLE, 30e-12, load), lookup(TABLE, 150e-12, load))
    assert want == pytest.approx(lookup(TABLE, 150e-12, load), rel=1e-12, abs=1e-18)
    for k in ("cell_rise", "rise_transition"):
        assert got[k].predicted == pytest.approx(want, rel=1e-12, abs=1e-18)
        assert got[k].simulated == pytest.approx(35e-12, rel=1e-12, abs=1e-18)


# --------------------------------------------------------------- the shipped comparison

def test_the_shipped_headline_names_the_worst_median(sample):
    """reports/shipped_tt.md's headline: the worst median of every table and
    of the NLDM tables, each with its cell and table, recomputed here."""
    import os
    from pathlib import Path
    from obrin.charz.shipped import compare_shipped, format_report
    from obrin.charz.cells import CELLS
    shipped = read_liberty_tables(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/"
                                  "sg13g2_stdcell_typ_1p20V_25C.lib", list(CELLS))
    res = compare_shipped(sample, shipped, list(CELLS))
    head = format_report(res).splitlines()[2]
    t = res.tables
    worst = t.loc[t["median"].idxmax()]
    timing = t[t["kind"] == "timing"]
    worst_t = timing.loc[timing["median"].idxmax()]
    m = re.search(r"worst median ([\d.]+) % \((\S+) .*?(\S+)\), of an NLDM table ([\d.]+) % \((\S+) .*?(\S+)\);",
                  head)
    assert m, head
    assert float(m.group(1)) == pytest.approx(100 * worst["median"], abs=0.051)
    assert (m.group(2), m.group(3)) == (worst["cell"], worst["table"])
    assert float(m.group(4)) == pytest.approx(100 * worst_t["median"], abs=0.051)
    assert (m.group(5), m.group(6)) == (worst_t["cell"], worst_t["table"])
    assert worst["median"] > 2 * t["median"].min()


# --------------------------------------------------------------- the answer's tables

def test_the_answers_table_lookup_extends_its_edge_cells():
    """The current-source model's bilinear tables (Grid2, the stacked lookup
    of the dense solver and the banded kernel's compiled one) off the grid in
    both axes and in the last interval, on a table whose every corner differs."""
    from obrin.line.banded_kernel import _lookup
    from obrin.dcalc.csm import Grid2, StageTables
    from obrin.dcalc.csm_integrate import _Stacked
    rng = np.random.default_rng(9)
    vals = rng.uniform(-1e-3, 1e-3, (4, 5, 5))          # J and four C channels, all distinct
    g = Grid2(-0.2, 0.4, -0.2, 0.35, vals)
    xs, ys = g.axes()

    def plane(i, j, x, y):
        u, w = (x - xs[i]) / g.dx, (y - ys[j]) / g.dy
        v = vals
        return ((1 - u) * (1 - w) * v[i, j] + (1 - u) * w * v[i, j + 1] + u * (1 - w) * v[i + 1, j]
                + u * w * v[i + 1, j + 1])
    pts = [(-0.5, 0.1, 0, 0), (0.3, -0.45, 1, 0), (-0.4, -0.3, 0, 0), (1.05, 0.85, 2, 2),
           (1.6, 0.6, 2, 2), (0.9, 1.5, 2, 3), (0.45, 0.4, 1, 1)]
    st = StageTables(Grid2(-0.2, 0.4, -0.2, 0.35, vals[..., :1]), Grid2(-0.2, 0.4, -0.2, 0.35, vals[..., 1:]))
    stack = _Stacked([st])
    coef = stack.coef
    out = np.zeros(7)
    for x, y, i, j in pts:
        want = plane(i, j, x, y)
        f, _, _ = g(np.array([x]), np.array([y]))
        assert f[0] == pytest.approx(want, rel=1e-9, abs=1e-15), (x, y)
        sf, _, _ = stack(np.array([0]), np.array([x]), np.array([y]))
        assert sf[0, :5] == pytest.approx(want, rel=1e-9, abs=1e-15), (x, y)
        _lookup(coef, stack.stride, 0, stack.x0, stack.rx, stack.y0, stack.ry, stack.nx, stack.ny,
                x, y, out, np.zeros(0))
        assert out[:5] == pytest.approx(want, rel=1e-9, abs=1e-15), (x, y)


# --------------------------------------------------------------- the tap buffers' SDF

def test_tap_buffer_iopaths_take_each_output_edge_from_its_input_edge(sample_line4, sample):
    """The IOPATH OBRIN writes for each distributional buffer (an inverter):
    its falling output looked up at the node's rising slew in cell_fall, its
    rising output at the falling slew in cell_rise, at its output net's load."""
    from obrin.flow import tap_buffer_delays
    line = sample_line4
    case = line.case
    nodes = case.node_names
    slew = {"rise": {n: (20 + 3 * k) * 1e-12 for k, n in enumerate(nodes)},
            "fall": {n: (200 + 5 * k) * 1e-12 for k, n in enumerate(nodes)}}
    run = SimpleNamespace(case=case, line=line, lib=sample)
    got = tap_buffer_delays(run, SimpleNamespace(slew=slew))
    arc = sample.cells[case.tap_buffer_cell].arc("A")
    assert arc.timing_sense == "negative_unate"
    for n in nodes:
        onet = line.nets[f"o_{n}"]
        load = onet.wire_cap() + line.port_loads[f"o_{n}"]
        d = got[f"tb_{n}"]
        assert d["fall"] == pytest.approx(lookup(arc.tables["cell_fall"], slew["rise"][n], load),
                                          rel=1e-12, abs=1e-18)
        assert d["rise"] == pytest.approx(lookup(arc.tables["cell_rise"], slew["fall"][n], load),
                                          rel=1e-12, abs=1e-18)
        assert abs(d["fall"] - lookup(arc.tables["cell_fall"], slew["fall"][n], load)) > 1e-13


# --------------------------------------------------------------- OpenSTA's own figure

def test_a_views_worst_error_reads_max_and_min_each_as_itself():
    """worst_errors on made-up arrivals whose min is far off at one node and
    whose max is off elsewhere: over both, the min's node is the worst; with
    the max skipped it still is; with the min skipped the max's node is."""
    from obrin.sta.views import worst_errors
    nodes = ["t1", "t1_1", "t1_2", "t2"]
    taps = ["t1", "t2"]
    spice = {e: {n: 100e-12 * (k + 1) for k, n in enumerate(nodes)} for e in ("rise", "fall")}
    arr = {}
    for k, n in enumerate(nodes):
        for e in ("rise", "fall"):
            t = spice[e][n]
            arr[(f"{n}:A", e, "max")] = t * (1.10 if n == "t1_1" else 1.01)
            arr[(f"{n}:A", e, "min")] = t * (0.70 if n == "t1_2" else 0.99)
    run = SimpleNamespace(arrival=lambda pin, e, which: arr[(pin, e, which)])
    line = SimpleNamespace(measure_pin=lambda n: f"{n}:A")
    both = worst_errors(run, line, spice, taps, nodes)
    for e in ("rise", "fall"):
        assert both[e]["node"][0] == "t1_2" and both[e]["node"][1] == pytest.approx(-0.30, abs=1e-9)
        assert both[e]["tap"][1] == pytest.approx(0.01, abs=1e-9)
    no_max = worst_errors(run, line, spice, taps, nodes, skip=("rise max", "fall max"))
    assert no_max["rise"]["node"] == ["t1_2", pytest.approx(-0.30, abs=1e-9)]
    no_min = worst_errors(run, line, spice, taps, nodes, skip=("rise min", "fall min"))
    assert no_min["fall"]["node"] == ["t1_1", pytest.approx(0.10, abs=1e-9)]
    assert no_min["fall"]["tap"][1] == pytest.approx(0.01, abs=1e-9)
