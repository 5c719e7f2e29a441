"""Planted faults: each check that guards against a fault is shown to pass on
the real thing and to fail, on a value, when the fault is planted (with
monkeypatch, never by editing the code)."""
from pathlib import Path

import numpy as np
import pytest

import conftest
from obrin.spec import load_spec
from conftest import ApproxScaleError

TESTS = Path(__file__).resolve().parent


# --- the approx guard (conftest) --------------------------------------------------

CHARGE = {"rise": 2.0e-13, "fall": 2.4e-13}      # C, made up

def approx_without_abs(expected, **kw):
    """pytest.approx called with no abs=: the one call the guard's tests make
    on purpose, to show which values it refuses and which it lets through."""
    assert "abs" not in kw
    return pytest.approx(expected, **kw)


def test_approx_on_farads_without_abs_is_refused():
    with pytest.raises(ApproxScaleError, match=r"7e-15"):
        approx_without_abs(7e-15, rel=0.01)
    # the fault it stops: unguarded, 0 F passes for 7 fF
    assert 0.0 == pytest.approx.unguarded(7e-15, rel=0.01)


def test_approx_on_picoseconds_without_abs_is_refused():
    # rel 1 % of 200 ps is 2 ps, only 2 x the default 1e-12
    with pytest.raises(ApproxScaleError, match=r"2e-10"):
        approx_without_abs(200e-12, rel=0.01)
    with pytest.raises(ApproxScaleError):
        approx_without_abs(3e-6)          # default rel 1e-6: 3e-12, within 10 x of 1e-12


def test_approx_with_abs_works_on_small_values():
    assert 7.05e-15 == pytest.approx(7e-15, rel=0.01, abs=1e-18)
    assert 0.0 != pytest.approx(7e-15, rel=0.01, abs=1e-18)
    assert 201e-12 == pytest.approx(200e-12, rel=0.01, abs=0.01e-12)


def test_approx_on_order_one_values_is_unaffected():
    assert 1.0 + 1e-7 == approx_without_abs(1.0)
    assert 0.135 == approx_without_abs(0.135)
    assert 20.0 == approx_without_abs(20.0, rel=0.01)
    assert 0.0 == approx_without_abs(0.0)            # zero has no scale to get wrong
    assert [1e12] == approx_without_abs([1e12 * (1 + 1e-7)])


@pytest.mark.parametrize("expected, where", [
    ([1.0, 7e-15], r"expected\[1\] = 7e-15"),
    ((2.0, 3.0, 5e-13), r"expected\[2\] = 5e-13"),
    ({"a": 1.0, "c": 3e-15}, r"expected\['c'\] = 3e-15"),
    (np.array([[1.0, 2.0], [4e-15, 3.0]]), r"expected\[1, 0\] = 4e-15"),
    (np.float64(6e-15), r"expected = 6e-15"),
])
def test_approx_guard_looks_into_containers(expected, where):
    with pytest.raises(ApproxScaleError, match=where):
        approx_without_abs(expected, rel=0.01)
    pytest.approx(expected, rel=0.01, abs=1e-18)


def test_approx_guard_is_what_test_modules_see():
    """conftest patches pytest.approx at import; a module that binds it by
    `from pytest import approx` gets the guarded one too."""
    from pytest import approx
    assert approx.obrin_guarded and pytest.approx.obrin_guarded
    assert conftest._guard_approx(pytest.approx) is pytest.approx   # not wrapped twice


# --- unmet rows fail on their assertion only -------------------------------------

UNMET_CONFTEST = f"""
import importlib.util
import sys

spec = importlib.util.spec_from_file_location("obrin_tests_conftest", {str(TESTS / "conftest.py")!r})
real = importlib.util.module_from_spec(spec)
spec.loader.exec_module(real)

ROWS = {{"row_x": {{"figure": "a figure", "measured": "a value"}}}}

def pytest_collection_modifyitems(config, items):
    real.mark_unmet(items, ROWS)
"""

UNMET_TESTS = """
import pytest

class GateError(Exception):
    pass

@pytest.fixture
def crashing():
    raise RuntimeError("OpenSTA exited 1")

@pytest.mark.unmet("row_x")
def test_fails_its_assert():
    assert 4.86 <= 4.5

@pytest.mark.unmet("row_x")
def test_crashes():
    raise RuntimeError("OpenSTA exited 1")

@pytest.mark.unmet("row_x")
def test_fixture_crashes(crashing):
    assert 4.86 <= 4.5

@pytest.mark.unmet("row_x", raises=GateError)
def test_fails_its_gate():
    raise GateError("gate failed")

@pytest.mark.unmet("row_x")
def test_passes():
    assert True

@pytest.mark.unmet("row_gone")
def test_row_gone_is_ordinary():
    assert True
"""


def test_unmet_mark_expects_its_assertion_not_a_crash(pytester):
    pytester.makeini("[pytest]\nmarkers =\n    unmet(row): unmet row\n")
    pytester.makeconftest(UNMET_CONFTEST)
    pytester.makepyfile(test_rows=UNMET_TESTS)
    res = pytester.runpytest_inprocess("-p", "no:cacheprovider", "-rA")
    res.assert_outcomes(xfailed=2, failed=2, errors=1, passed=1)
    out = res.stdout.str()
    assert "XFAIL test_rows.py::test_fails_its_assert" in out
    assert "XFAIL test_rows.py::test_fails_its_gate" in out
    assert "FAILED test_rows.py::test_crashes" in out
    assert "ERROR test_rows.py::test_fixture_crashes" in out
    assert "FAILED test_rows.py::test_passes" in out          # strict: XPASS fails
    assert "PASSED test_rows.py::test_row_gone_is_ordinary" in out


def test_the_unmet_test_is_marked_for_its_assertion(pytestconfig):
    """The one unmet row's test is expected to fail on its assert (the
    collection hook adds raises=AssertionError)."""
    from obrin.unmet import load_unmet

    class Item:
        def __init__(self, marks):
            self.marks, self.added = marks, []

        def iter_markers(self, name):
            return [m for m in self.marks if m.name == name]

        def add_marker(self, m):
            self.added.append(m)

    rows = load_unmet()
    for row in rows:
        item = Item([pytest.mark.unmet(row).mark])
        conftest.mark_unmet([item], rows)
        (xf,) = item.added
        assert xf.mark.kwargs["raises"] is AssertionError and xf.mark.kwargs["strict"] is True


# --- helpers --------------------------------------------------------------------

EDGES = ("rise", "fall")


def plant(monkeypatch, module, name: str, old: str, new: str):
    """Replace `old` by `new` in the source of module.name (a function) and put
    the changed function in its place for this test: a fault planted in a
    copy of the code. Fails if the fault's site is not found once."""
    import inspect
    import textwrap
    src = textwrap.dedent(inspect.getsource(getattr(module, name)))
    assert src.count(old) == 1, f"fault site {old!r} not found once in {module.__name__}.{name}"
    ns = dict(vars(module))
    exec(compile(src.replace(old, new), f"<planted {module.__name__}.{name}>", "exec"), ns)
    monkeypatch.setattr(module, name, ns[name])


def rerun_sta(run, run_dir, sdf=None):
    """OpenSTA once more on the flow's files of a LineRun (the SDF round trip
    when sdf is the flow's SDF)."""
    from obrin.spec import load_spec
    from obrin.sta.opensta import time_line
    return time_line(run.line, load_spec(), run.lib_path, run.spef_path, run_dir, sdf=sdf)


# --- (a) OpenSTA's max and min arrivals exchanged in the read-out ------------------

def test_planted_minmax_swap_in_the_readout_is_caught(line_run, tmp_path, monkeypatch):
    from obrin.sta import opensta
    from test_sta_line import round_trip_mismatches, tap_expectations
    exp, ocv = tap_expectations(line_run), load_spec()["sdf_ocv"]
    read = opensta._read_arrivals

    def swapped(path, log):
        arrivals, slews = read(path, log)
        return ({p: {e: {"max": w["min"], "min": w["max"]} for e, w in v.items()} for p, v in arrivals.items()},
                slews)

    monkeypatch.setattr(opensta, "_read_arrivals", swapped)
    sta = rerun_sta(line_run, tmp_path / "sta", line_run.files["sdf"])
    bad = round_trip_mismatches(sta, exp, ocv)
    # every tap, edge and side is off by (late - early) x its arrival
    assert len(bad) == 2 * 2 * len(exp), bad
    assert min(abs(got - want) for *_, got, want in bad) > 1e-12


# --- the SDF writer's triple order (min:typ:max) swapped ---------------------------

def test_planted_triple_order_swap_in_the_sdf_is_caught(line_run, tmp_path, monkeypatch):
    from obrin.flow import sdf_arrivals, tap_buffer_delays
    from obrin.sdf import writer
    from obrin.spec import sdf_ocv
    from test_spec import sdf_vs_spec
    from test_sta_line import round_trip_mismatches, tap_expectations
    pred = line_run.predictions[line_run.answer]

    def write(path):
        return writer.write_sdf(line_run.line, sdf_arrivals(line_run, pred), path,
                                cell_delays=tap_buffer_delays(line_run, pred), ocv=sdf_ocv())
    # unplanted, the same call writes the flow's file
    assert write(tmp_path / "ok.sdf").read_text() == line_run.files["sdf"].read_text()
    plant(monkeypatch, writer, "_triple", "({v[0]}:{v[1]}:{v[2]})", "({v[2]}:{v[1]}:{v[0]})")
    sdf = write(tmp_path / "swapped.sdf")
    assert sdf_vs_spec(sdf.read_text())               # the spec test sees it in the file
    sta = rerun_sta(line_run, tmp_path / "sta", sdf)  # and the round trip in OpenSTA
    bad = round_trip_mismatches(sta, tap_expectations(line_run), load_spec()["sdf_ocv"])
    assert len(bad) == 2 * 2 * len(line_run.case.taps), bad


# --- (b) the line gate reading max where min is meant ------------------------------

def _sta_gate_run(rel, sdf_abs):
    """A LineRun-shaped object: the prediction equals ngspice. OpenSTA's own
    run: min arrival equals ngspice at every node, max is 1.5 x the gate's
    limit late. The SDF round trip: min is early x the answer, max is late x
    the answer plus 1.5 x its absolute limit. So both min gates pass and both
    max gates fail."""
    from types import SimpleNamespace

    from obrin.spec import sdf_ocv
    from obrin.sta.opensta import StaRun
    nodes = ["t1", "t1_1", "t2", "t2_1", "t3"]
    spice = {"rise": {n: 100e-12 + 50e-12 * i for i, n in enumerate(nodes)},
             "fall": {n: 90e-12 + 40e-12 * i for i, n in enumerate(nodes)}}
    pin = lambda n: f"tb_{n}:A"
    ocv = sdf_ocv()

    def sta_run(arr, **kw):
        return StaRun(run_dir=Path("."), script=Path("run.tcl"), log=Path("sta.log"),
                      arrivals_file=Path("arrivals.tsv"), arrivals=arr, **kw)
    own = {pin(n): {e: {"min": spice[e][n], "max": spice[e][n] * (1 + 1.5 * rel)} for e in EDGES}
           for n in nodes}
    sdf = {pin(n): {e: {"min": ocv["early"] * spice[e][n], "max": ocv["late"] * spice[e][n] + 1.5 * sdf_abs}
                    for e in EDGES} for n in nodes}
    return SimpleNamespace(case=SimpleNamespace(node_names=nodes, taps=["t1", "t2", "t3"]),
                           line=SimpleNamespace(measure_pin=pin), answer="full/csm",
                           # (the VDD charge each side the same: only timing is planted here)
                           predictions={"full/csm": SimpleNamespace(arrival=spice, supply_charge=CHARGE)},
                           spice=SimpleNamespace(arrival=spice, supply_charge=CHARGE), sta=sta_run(sdf),
                           sta_own=sta_run(own, delay_calculator="arnoldi", view="detailed"))


def check_sta_gates_read_min_and_max(run):
    from obrin.checks.gates import GateError
    from obrin.checks.line_gates import line_gates
    g = line_gates(run)
    n = 2 * len(run.case.node_names)
    for kind, sta in (("own", run.sta_own), ("sdf", run.sta)):
        g[f"sta_{kind}_min"].check()
        with pytest.raises(GateError, match=rf"gate max .* failed on {n} of {n}"):
            g[f"sta_{kind}_max"].check()
        for which in ("min", "max"):
            for r in g[f"sta_{kind}_{which}"].rows:
                node, edge = r.item.split()
                assert r.value == sta.arrival(run.line.measure_pin(node), edge, which), (kind, which, r)


def _limits():
    from obrin.spec import limits
    return limits()["sta_rel"], limits()["sta_sdf_abs_ps"] * 1e-12


def test_line_gate_reads_min_for_min_and_max_for_max():
    check_sta_gates_read_min_and_max(_sta_gate_run(*_limits()))


@pytest.mark.parametrize("gate", ["own", "sdf"])
def test_planted_max_for_min_in_the_line_gate_is_caught(monkeypatch, gate):
    """Each of the two OpenSTA gates with max read where min is meant: its min
    gate then fails on every row (a value outside tolerance)."""
    from obrin.checks import line_gates as lg
    from obrin.checks.gates import GateError
    site = {"own": "own.arrival(run.line.measure_pin(n), e, which)",
            "sdf": "run.sta.arrival(run.line.measure_pin(n), e, which)"}[gate]
    plant(monkeypatch, lg, "sta_gates", site, site.replace("e, which)", 'e, {"max": "min", "min": "max"}[which])'))
    n = 10
    with pytest.raises(GateError, match=rf"gate min .* failed on {n} of {n}"):
        check_sta_gates_read_min_and_max(_sta_gate_run(*_limits()))


# --- (c) the DNL gate's bin labels shifted by one -----------------------------------

def dnl_row_mismatches(gate, arrival: dict, nodes: list) -> list:
    """Each DNL row "a-b edge" against (t_b - t_a) / LSB - 1 computed here from
    the arrivals, the LSB the end-point mean gap."""
    rows = {r.item: r.value for r in gate.rows}
    out = []
    for e in EDGES:
        t = arrival[e]
        lsb = (t[nodes[-1]] - t[nodes[0]]) / (len(nodes) - 1)
        for a, b in zip(nodes, nodes[1:]):
            want = (t[b] - t[a]) / lsb - 1
            got = rows.get(f"{a}-{b} {e}")
            if got is None or abs(got - want) > 1e-9:
                out.append((f"{a}-{b} {e}", got, want))
    return out


def _dnl_case(edge, frac):
    """13 nodes 20 ps apart; n6 moved by frac LSB on one edge in the prediction:
    bins n5-n6 and n6-n7 move by +-frac, the others stay."""
    nodes = [f"n{i}" for i in range(13)]
    spice = {e: {n: 100e-12 + 20e-12 * i for i, n in enumerate(nodes)} for e in EDGES}
    pred = {e: dict(spice[e]) for e in EDGES}
    pred[edge]["n6"] += frac * 20e-12
    return nodes, pred, spice


def check_dnl_gate_labels(edge):
    from obrin.checks.line_gates import linearity_gates
    from obrin.spec import limits
    tol = limits()["dnl_inl_abs_lsb"]
    nodes, pred, spice = _dnl_case(edge, 1.01 * tol)
    dnl = {g.name: g for g in linearity_gates(pred, spice, nodes, tol)}["dnl"]
    assert dnl_row_mismatches(dnl, pred, nodes) == []
    assert {r.item for r in dnl.failures} == {f"n5-n6 {edge}", f"n6-n7 {edge}"}


@pytest.mark.parametrize("edge", EDGES)
def test_dnl_gate_labels_each_bin_by_its_nodes(edge):
    check_dnl_gate_labels(edge)


def test_line_dnl_gate_rows_are_their_bins(line_run):
    """On line4 every DNL row holds the DNL of the gap its label names, from
    the answer's own arrivals (a shift by one moves a value by about 0.1 LSB
    or more there)."""
    from obrin.checks.line_gates import line_gates
    pred = line_run.predictions[line_run.answer].arrival
    assert dnl_row_mismatches(line_gates(line_run)["dnl"], pred, line_run.case.node_names) == []


@pytest.mark.parametrize("edge", EDGES)
def test_planted_shifted_dnl_labels_are_caught(edge, monkeypatch):
    from obrin.checks import line_gates as lg
    labels = lg.bin_labels
    monkeypatch.setattr(lg, "bin_labels", lambda nodes: labels(nodes)[1:] + labels(nodes)[:1])
    with pytest.raises(AssertionError, match=r"n\d+-n\d+"):
        check_dnl_gate_labels(edge)


def test_planted_shifted_dnl_labels_are_caught_on_the_line(line_run, monkeypatch):
    from obrin.checks import line_gates as lg
    labels = lg.bin_labels
    monkeypatch.setattr(lg, "bin_labels", lambda nodes: [labels(nodes)[-1]] + labels(nodes)[:-1])
    pred = line_run.predictions[line_run.answer].arrival
    bad = dnl_row_mismatches(lg.line_gates(line_run)["dnl"], pred, line_run.case.node_names)
    assert len(bad) >= len(line_run.case.node_names), bad
    assert max(abs(got - want) for _, got, want in bad) > 0.1


# --- (d) the SDC's set_load doubled ---------------------------------------------------

def test_planted_doubled_set_load_is_caught(line_run, tmp_path, monkeypatch):
    from obrin.sta import sdc as sdc_mod
    from test_spec import output_ports, port_loads_vs_spec, sdc_vs_spec
    values = sdc_mod.sdc_values

    def doubled(line, spec):
        v = values(line, spec)
        return {**v, "loads": {p: 2 * c for p, c in v["loads"].items()}}

    monkeypatch.setattr(sdc_mod, "sdc_values", doubled)
    sta = rerun_sta(line_run, tmp_path / "sta", line_run.files["sdf"])
    written = (sta.run_dir / f"{line_run.case.name}.sdc").read_text()
    bad = sdc_vs_spec(written, line_run.lib_path, line_run.case)
    assert len(bad) == len(line_run.case.node_names), bad
    want = load_spec()["sdc"]["tap_buffer_load_ff"] * 1e-15
    assert all(got == pytest.approx(2 * want, rel=1e-6, abs=1e-21) for _, got, _w in bad)
    bad = port_loads_vs_spec(sta, output_ports(line_run))
    assert len(bad) == len(line_run.case.node_names), bad
    assert all(got == pytest.approx(2 * want, rel=1e-6, abs=1e-21) for _, got, _w in bad)


# --- the best-fit INL gate just past its limit -----------------------------------------

def _bestfit_move(nodes, lsb, node, size):
    """A move of the arrivals that shifts node's best-fit INL by `size` LSB and
    leaves the best-fit line where it was (orthogonal to 1 and k)."""
    k = np.arange(len(nodes), dtype=float)
    A = np.stack([np.ones_like(k), k], axis=1)
    v = np.zeros_like(k)
    v[nodes.index(node)] = 1.0
    v -= A @ np.linalg.lstsq(A, v, rcond=None)[0]
    return v * (size * lsb / v[nodes.index(node)])


@pytest.mark.parametrize("edge", EDGES)
@pytest.mark.parametrize("sign", [+1, -1])
@pytest.mark.parametrize("node", ["n6", "n0"])     # an interior node and an end
def test_inl_bestfit_gate_just_past_limit(edge, sign, node):
    from obrin.checks.gates import GateError
    from obrin.checks.line_gates import linearity_gates
    from obrin.line.metrics import linearity
    from obrin.spec import limits
    tol = limits()["dnl_inl_abs_lsb"]
    nodes = [f"n{i}" for i in range(13)]
    lsb = 20e-12
    spice = {e: {n: 100e-12 + lsb * i for i, n in enumerate(nodes)} for e in EDGES}

    def moved(frac):
        p = {e: dict(spice[e]) for e in EDGES}
        for n, d in zip(nodes, _bestfit_move(nodes, lsb, node, sign * frac * tol)):
            p[edge][n] += d
        return p

    def gate(p):
        return {g.name: g for g in linearity_gates(p, spice, nodes, tol)}["inl_bestfit"]
    ok, bad = moved(0.99), moved(1.01)
    err = linearity(bad[edge], nodes).inl_bestfit - linearity(spice[edge], nodes).inl_bestfit
    assert err[nodes.index(node)] == pytest.approx(sign * 1.01 * tol, rel=1e-9, abs=1e-12)
    assert np.abs(np.delete(err, nodes.index(node))).max() < tol       # only `node` is past
    gate(ok).check()
    with pytest.raises(GateError, match=rf"inl_bestfit failed on 1 of 26:\s+{node} {edge}:"):
        gate(bad).check()
