"""Whole timed paths: a chain of the nine cells (a buf_2 driving inv_1,
inv_4, buf_8, nand2_2, nor2_1, a21oi_1, mux2_1, dlygate4sd3_1, inv_1) timed
by OpenSTA from the corner library's Liberty, against an ngspice run of the
same chain with its own deck and ngspice's own `meas`; every net's arrival
from the driver's output and every cell's own delay, max and min, both
input edges, within spec.toml [limits] path_rel. Planted faults in one cell
of the Liberty (a factor of 2, a rise/fall swap, a wrong timing sense) fail
it on a value."""
import copy

import pytest

from obrin.checks.gates import GateError
from obrin.checks.paths import (Chain, NINE_CHAIN, path_gate, path_table, spice_arrivals,
                                verilog)
from obrin.liberty.writer import write_liberty
from obrin.spec import limits

REL = limits()["path_rel"]


@pytest.fixture(scope="module")
def chain_spice(line_run, tmp_path_factory):
    return spice_arrivals(line_run.kit, line_run.case.corner, Chain(),
                          tmp_path_factory.mktemp("path_spice"))


@pytest.fixture(scope="module")
def chain_table(line_run, chain_spice, tmp_path_factory):
    run = line_run
    return path_table(run.lib, run.lib_path, run.kit, run.case.corner, Chain(),
                      tmp_path_factory.mktemp("path"), spice=chain_spice)


def test_the_chain_holds_the_nine_cells():
    cells = [s.cell for s in NINE_CHAIN]
    from obrin.charz.cells import CELLS
    assert set(cells) == set(CELLS)
    v = verilog(Chain())
    assert v.count("(.") == len(NINE_CHAIN) and ".S(lo)" in v and ".B(hi)" in v


def test_whole_path_within_gate(chain_table):
    g = path_gate(chain_table, REL).check()
    # the path is long enough to matter: over a nanosecond at its end
    assert chain_table["spice_ps"].max() > 1000.0
    assert len(g.rows) == 2 * 2 * 2 * 9          # arrival and stage, max and min, 2 edges, 9 nets


def test_min_and_max_are_not_exchanged(chain_table):
    """The pins' capacitance ranges make OpenSTA's min arrivals earlier than
    its max ones along the path: min read for max would turn this round."""
    d = chain_table
    assert (d["sta_min_ps"] <= d["sta_max_ps"] + 1e-9).all()
    assert ((d["sta_max_ps"] - d["sta_min_ps"]) > 1.0).any()


def _planted(run, spice, tmp_path, fault):
    lib = copy.deepcopy(run.lib)
    cell, pin = fault["cell"], fault["pin"]
    for arc in lib.cells[cell].arcs(pin):
        t = arc.tables
        if fault["kind"] == "x2":
            t["cell_rise"].values = 2 * t["cell_rise"].values
        elif fault["kind"] == "swap":
            t["cell_rise"], t["cell_fall"] = t["cell_fall"], t["cell_rise"]
            t["rise_transition"], t["fall_transition"] = t["fall_transition"], t["rise_transition"]
        elif fault["kind"] == "sense":
            arc.timing_sense = "positive_unate"
    path = write_liberty(lib, tmp_path / "planted.lib")
    return path_table(run.lib, path, run.kit, run.case.corner, Chain(), tmp_path / "run", spice=spice)


@pytest.mark.parametrize("fault", [
    {"kind": "x2", "cell": "sg13g2_mux2_1", "pin": "A0"},
    {"kind": "swap", "cell": "sg13g2_nor2_1", "pin": "A"},
    {"kind": "swap", "cell": "sg13g2_a21oi_1", "pin": "A1"},
    {"kind": "sense", "cell": "sg13g2_nor2_1", "pin": "A"},
], ids=lambda f: f"{f['kind']}-{f['cell']}")
def test_planted_fault_in_one_cell_fails_the_path(line_run, chain_spice, tmp_path, fault):
    """A swap is planted where the cell's rise and fall differ by more than
    the gate (nor2_1 2x, a21oi_1): inv_4's differ by 8 %, inside the 10 %,
    which the Liberty check (5 %) holds instead."""
    d = _planted(line_run, chain_spice, tmp_path, fault)
    g = path_gate(d, REL)
    with pytest.raises(GateError):
        g.check()
    # the path is right up to the planted cell's output, and wrong there
    k = [s.cell for s in NINE_CHAIN].index(fault["cell"])
    nets = Chain().nets()
    failed = {r.item.split()[1] for r in g.failures}
    assert nets[k] in failed and not failed & set(nets[:k]), sorted(failed)


def _row(sta_max, sta_min, spice):
    import pandas as pd
    return pd.DataFrame([{"net": "n1", "input_edge": "rise", "edge": "fall", "spice_ps": spice,
                          "sta_max_ps": sta_max, "sta_min_ps": sta_min, "stage_max_ps": sta_max,
                          "stage_min_ps": sta_min, "stage_spice_ps": spice}])


@pytest.mark.parametrize("ref", [80.0, 1200.0])
def test_path_gate_just_past_its_limit(ref):
    tol = REL * ref
    path_gate(_row(ref + 0.99 * tol, ref - 0.99 * tol, ref), REL).check()
    path_gate(_row(ref - 0.99 * tol, ref + 0.99 * tol, ref), REL).check()
    # a min far below ngspice is a bound, not an error
    path_gate(_row(ref, 0.5 * ref, ref), REL).check()
    for sta_max, sta_min in ((ref + 1.01 * tol, ref), (ref - 1.01 * tol, ref - 1.01 * tol),
                             (ref, ref + 1.01 * tol)):
        with pytest.raises(GateError):
            path_gate(_row(sta_max, sta_min, ref), REL).check()


@pytest.mark.parametrize("col, ref, side, term", [
    ("sta_max_ps", "spice_ps", 1, "arrival"), ("sta_max_ps", "spice_ps", -1, "arrival"),
    ("sta_min_ps", "spice_ps", 1, "arrival"),
    ("stage_max_ps", "stage_spice_ps", 1, "stage"), ("stage_max_ps", "stage_spice_ps", -1, "stage"),
    ("stage_min_ps", "stage_spice_ps", 1, "stage")])
def test_one_net_past_the_gate_among_many_is_named(chain_table, col, ref, side, term):
    """One value just past its limit at n5 (falling input), each side of
    each term; the rest of the path as measured. Just inside, it passes."""
    m = "max" if "max" in col else "min"
    d = chain_table.copy()
    k = d.index[(d["net"] == "n5") & (d["input_edge"] == "fall")][0]
    d.loc[k, col] = d.loc[k, ref] * (1 + side * 0.99 * REL)
    path_gate(d, REL).check()
    d.loc[k, col] = d.loc[k, ref] * (1 + side * 1.01 * REL)
    g = path_gate(d, REL)
    assert [r.item for r in g.failures] == [f"{term} n5 fall (input fall) {m}"]
