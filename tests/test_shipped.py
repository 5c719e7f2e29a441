"""The shipped comparison (obrin.charz.shipped): OBRIN's committed sample
Liberty against the kit's shipped typ tables at every shipped index point.
No ngspice: both files are read, nothing is simulated.

Coverage (every table type of every arc of the nine cells, every input's
capacitances, every leakage state), the gate on the sample, the median
gate's just-past-limit cases on each side, extrapolated points marked, and
planted faults that must each fail on a value: one table x2, rise/fall
swapped (delay only, transition only), an arc under the wrong `when` state,
one leakage state x2; and what is on one side only is listed.
"""
import copy

import numpy as np
import pandas as pd
import pytest

from obrin.charz.cells import CELLS
from obrin.charz.shipped import (CAP_ITEMS, SHIPPED_TYP, compare_files, compare_shipped,
                                 format_report, main, median_gate, summarise)
from obrin.kit.pdk import load_kit
from obrin.liberty import samples_path
from obrin.liberty.model import TABLE_TYPES
from obrin.liberty.reader import read_liberty_tables
from obrin.spec import shipped_median_rel

NINE = list(CELLS)
LIMIT = shipped_median_rel()


@pytest.fixture(scope="module")
def ours():
    return read_liberty_tables(samples_path(), NINE)


@pytest.fixture(scope="module")
def shipped():
    return read_liberty_tables(load_kit().shipped_liberty(SHIPPED_TYP), NINE)


@pytest.fixture(scope="module")
def res(ours, shipped):
    return compare_shipped(ours, shipped, NINE)


def planted(lib):
    """A copy of a library to plant a fault in."""
    return copy.deepcopy(lib)


def arc_of(lib, cell, pin, when=None):
    return lib.cells[cell].arc(pin, when=when)


def failed_keys(r) -> set:
    return {tuple(x) for x in r.failed_tables[["cell", "related_pin", "when", "table"]].values}


# --- coverage -------------------------------------------------------------------

def test_every_table_of_every_arc_appears(res, ours, shipped):
    p = res.points
    obrin_only = res.unmatched[res.unmatched["side"] == "OBRIN only"]
    listed = {(r.cell, r.related_pin, r.when) for r in obrin_only.itertuples()}
    for cell in NINE:
        for a in [a for o in ours.cells[cell].outputs for a in o.timing]:
            key = (cell, a.related_pin, a.when or "")
            if key in listed:
                continue
            for kind in TABLE_TYPES:
                sel = p[(p["cell"] == cell) & (p["related_pin"] == a.related_pin)
                        & (p["when"] == (a.when or "")) & (p["table"] == kind)]
                assert len(sel) == 49, f"{key} {kind}: {len(sel)} points, want the shipped 7 x 7"
                assert sel["rel"].notna().all()
        # every shipped arc is compared, every shipped table at every index point
        n_ship = sum(a.tables[k].values.size for o in shipped.cells[cell].outputs
                     for a in o.timing for k in TABLE_TYPES)
        assert len(p[(p["cell"] == cell) & (p["kind"] == "timing")]) == n_ship
        for pin in shipped.cells[cell].inputs:
            got = set(p[(p["cell"] == cell) & (p["related_pin"] == pin.name)
                        & (p["kind"] == "capacitance")]["table"])
            assert got == set(CAP_ITEMS), f"{cell} {pin.name}: {got}"
        leak = p[(p["cell"] == cell) & (p["table"] == "leakage_power")]
        assert len(leak) == len(shipped.cells[cell].leakage) == len(ours.cells[cell].leakage)
        assert len(p[(p["cell"] == cell) & (p["table"] == "cell_leakage_power")]) == 1
    # OBRIN's state arcs of mux2_1's data inputs: listed, not compared, not failing
    assert sorted(listed) == [("sg13g2_mux2_1", "A0", "!A1&!S"), ("sg13g2_mux2_1", "A0", "A1&!S"),
                              ("sg13g2_mux2_1", "A1", "!A0&S"), ("sg13g2_mux2_1", "A1", "A0&S")]
    assert res.failing_unmatched.empty, res.failing_unmatched.to_string()


def test_arcs_and_leakage_match_by_logical_state(res):
    p = res.points
    # shipped "(!A1 * !A2)" is OBRIN's "!A1&!A2"; shipped default is OBRIN's default
    b1 = p[(p["cell"] == "sg13g2_a21oi_1") & (p["related_pin"] == "B1")]
    pairs = set(zip(b1["when"], b1["shipped_when"]))
    assert pairs == {("!A1&!A2", "(!A1 * !A2)"), ("!A1&A2", "(!A1 * A2)"),
                     ("A1&!A2", "(A1 * !A2)"), ("", "")}
    # the shipped leakage state names the output too: implied by the inputs
    lk = p[(p["cell"] == "sg13g2_a21oi_1") & (p["table"] == "leakage_power")]
    assert dict(zip(lk["when"], lk["shipped_when"]))["A1&A2&!B1"] == "A1&A2&!B1&!Y"
    inv = p[(p["cell"] == "sg13g2_inv_1") & (p["table"] == "leakage_power")]
    assert dict(zip(inv["when"], inv["shipped_when"])) == {"A": "A&!Y", "!A": "!A&Y"}


def test_shipped_output_literal_against_the_inputs_is_unmatched(ours, shipped):
    sh = planted(shipped)
    lk = sh.cells["sg13g2_inv_1"].leakage
    lk[0].when = lk[0].when.replace("!Y", "Y") if "!Y" in lk[0].when else lk[0].when.replace("Y", "!Y")
    r = compare_shipped(ours, sh, ["sg13g2_inv_1"])
    f = r.failing_unmatched
    assert len(f) == 1 and f.iloc[0]["what"] == "leakage_power" and not r.all_passed
    # OBRIN's state it would have matched is listed too
    assert ((r.unmatched["side"] == "OBRIN only") & (r.unmatched["what"] == "leakage_power")).sum() == 1


# --- the gate on the sample --------------------------------------------------------

def test_gate_passes_on_the_sample(res):
    assert res.limit == pytest.approx(LIMIT, abs=1e-12)
    assert res.all_passed, res.failed_tables.to_string()
    t = res.tables
    assert (t["median"] <= LIMIT).all()
    # the maxima are listed, with where they lie
    timing = t[t["kind"] == "timing"]
    assert len(timing) == 80
    assert timing[["max_slew", "max_load"]].notna().all().all()
    assert (timing["max"] >= timing["median"]).all()


def test_extrapolated_points_are_marked(res, ours):
    p = res.points[res.points["kind"] == "timing"]
    for r in p.itertuples():
        t = ours.cells[r.cell].arc(r.related_pin, when=r.when or None).tables[r.table]
        out = not (t.index_1[0] * (1 - 1e-9) <= r.slew <= t.index_1[-1] * (1 + 1e-9)
                   and t.index_2[0] * (1 - 1e-9) <= r.load <= t.index_2[-1] * (1 + 1e-9))
        assert r.extrapolated == out, (r.cell, r.related_pin, r.when, r.table, r.slew, r.load)
        assert (r.beyond > 0) == out
    # the shipped 18.6 ps row lies below OBRIN's 20 ps, its 1 fF column below
    # inv_4's 4 fF; both are marked and counted in the maxima
    assert p[p["slew"] < 20e-12]["extrapolated"].all()
    inv4 = p[(p["cell"] == "sg13g2_inv_4") & (p["load"] < 4e-15)]
    assert len(inv4) == 28 and inv4["extrapolated"].all()
    assert inv4["beyond"].min() == pytest.approx(3.0, abs=1e-6)
    t = res.tables
    assert t["max_extrapolated"].any()
    top = res.worst_points(1).iloc[0]
    row = t[(t["cell"] == top["cell"]) & (t["related_pin"] == top["related_pin"])
            & (t["when"] == top["when"]) & (t["table"] == top["table"])].iloc[0]
    assert row["max"] == pytest.approx(abs(top["rel"]), abs=1e-12)
    assert row["max_extrapolated"] == top["extrapolated"]


# --- the median gate: at the limit passes, limit x 1.0001 fails, both signs ---------

@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_median_gate_just_past_limit(sign):
    at = [sign * 0.01, sign * LIMIT, sign * 3 * LIMIT]
    past = [sign * 0.01, sign * LIMIT * 1.0001, sign * 3 * LIMIT]
    assert median_gate(at, LIMIT) == (pytest.approx(LIMIT, abs=1e-12), True)
    assert median_gate(past, LIMIT)[1] is False
    # the same through summarise, the report's table of gates
    pts = pd.DataFrame(dict(cell="c", related_pin="A", when="", table="cell_rise",
                            slew=[1e-11, 2e-11, 3e-11], load=1e-15, obrin=1.0, shipped=1.0,
                            rel=at, extrapolated=False, beyond=0.0, shipped_when="",
                            kind="timing"))
    assert summarise(pts, LIMIT)["passed"].tolist() == [True]
    assert summarise(pts.assign(rel=past), LIMIT)["passed"].tolist() == [False]


def test_median_gate_just_past_limit_on_the_sample(ours, shipped, res):
    """The sample's worst median as the limit passes; a limit 1.0001 below it
    fails that one table (or value) and nothing else."""
    t = res.tables
    k = t["median"].idxmax()
    worst = tuple(t.loc[k, ["cell", "related_pin", "when", "table"]])
    m = float(t.loc[k, "median"])
    at = compare_shipped(ours, shipped, NINE, limit=m)
    assert at.all_passed
    past = compare_shipped(ours, shipped, NINE, limit=m / 1.0001)
    assert not past.all_passed and failed_keys(past) == {worst}
    # and the worst NLDM table's median likewise, through the same gate
    tt = t[t["kind"] == "timing"]
    kt = tt["median"].idxmax()
    mt = float(tt.loc[kt, "median"])
    past_t = compare_shipped(ours, shipped, NINE, limit=mt / 1.0001)
    f = past_t.failed_tables
    assert tuple(tt.loc[kt, ["cell", "related_pin", "when", "table"]]) in failed_keys(past_t)
    assert (f[f["kind"] == "timing"]["median"] > mt / 1.0001).all()
    assert len(f[f["kind"] == "timing"]) == 1


# --- planted faults, each failing on a value ---------------------------------------

def test_one_table_x2_fails_that_table_only(ours, shipped):
    lib = planted(ours)
    t = arc_of(lib, "sg13g2_inv_4", "A").tables["cell_fall"]
    t.values = t.values * 2
    r = compare_shipped(lib, shipped, NINE)
    assert not r.all_passed
    assert failed_keys(r) == {("sg13g2_inv_4", "A", "", "cell_fall")}
    row = r.failed_tables.iloc[0]
    assert row["median"] > 0.8          # about 2 x (1 + a few %) - 1


def _rise_fall_differ(ours, cell, pin, when, a, b) -> float:
    arc = arc_of(ours, cell, pin, when)
    return float(np.median(np.abs(arc.tables[a].values / arc.tables[b].values - 1)))


@pytest.mark.parametrize("pair", [("cell_rise", "cell_fall"), ("rise_transition", "fall_transition")],
                         ids=["delay", "transition"])
@pytest.mark.parametrize("cell,pin", [("sg13g2_nor2_1", "B"), ("sg13g2_a21oi_1", "B1")])
def test_rise_fall_swap_fails(ours, shipped, cell, pin, pair):
    a, b = pair
    # an arc whose rise and fall differ by more than the limit
    assert _rise_fall_differ(ours, cell, pin, None, a, b) > 1.2 * LIMIT
    lib = planted(ours)
    arc = arc_of(lib, cell, pin)
    arc.tables[a], arc.tables[b] = arc.tables[b], arc.tables[a]
    r = compare_shipped(lib, shipped, NINE)
    assert not r.all_passed
    fk = failed_keys(r)
    assert fk and fk <= {(cell, pin, "", a), (cell, pin, "", b)}, fk


def test_arc_under_the_wrong_when_fails(ours, shipped):
    """a21oi_1's B1 arcs when !A1&!A2 (both pull-up pmos on) and when A1&!A2
    (one on) written under each other's when: rising output 25-33 % apart."""
    lib = planted(ours)
    x = arc_of(lib, "sg13g2_a21oi_1", "B1", "!A1&!A2")
    y = arc_of(lib, "sg13g2_a21oi_1", "B1", "A1&!A2")
    x.when, y.when = y.when, x.when
    r = compare_shipped(lib, shipped, NINE)
    assert not r.all_passed
    fk = failed_keys(r)
    assert ("sg13g2_a21oi_1", "B1", "!A1&!A2", "cell_rise") in fk
    assert ("sg13g2_a21oi_1", "B1", "!A1&!A2", "rise_transition") in fk
    assert all(k[:2] == ("sg13g2_a21oi_1", "B1") for k in fk), fk
    assert r.failing_unmatched.empty      # matched, but to the wrong tables: caught on values


def test_wrong_when_with_another_sense_fails_on_the_sense(ours, shipped):
    """mux2_1's S arcs are 7-8 % apart in delay, inside the median gate;
    written under each other's when, their timing_sense differs from the
    shipped one, which fails."""
    lib = planted(ours)
    x = arc_of(lib, "sg13g2_mux2_1", "S", "!A0&A1")
    y = arc_of(lib, "sg13g2_mux2_1", "S", "A0&!A1")
    x.when, y.when = y.when, x.when
    r = compare_shipped(lib, shipped, NINE)
    assert not r.all_passed
    f = r.failing_unmatched
    assert set(f["what"]) == {"timing_sense ->X"} and len(f) == 2


def test_leakage_state_x2_fails(ours, shipped):
    lib = planted(ours)
    lk = next(x for x in lib.cells["sg13g2_a21oi_1"].leakage if x.when == "A1&A2&!B1")
    lk.value *= 2
    r = compare_shipped(lib, shipped, NINE)
    assert not r.all_passed
    assert failed_keys(r) == {("sg13g2_a21oi_1", "", "A1&A2&!B1", "leakage_power")}


def test_a_shipped_arc_obrin_lacks_is_listed_and_fails(ours, shipped):
    lib = planted(ours)
    y = lib.cells["sg13g2_a21oi_1"].pins["Y"]
    y.timing = [a for a in y.timing if not (a.related_pin == "B1" and a.when == "!A1&A2")]
    r = compare_shipped(lib, shipped, NINE)
    assert not r.all_passed and r.tables["passed"].all()
    f = r.failing_unmatched
    assert len(f) == 1
    assert tuple(f.iloc[0][["cell", "related_pin", "when", "side"]]) == \
        ("sg13g2_a21oi_1", "B1", "(!A1 * A2)", "shipped only")


# --- the report ---------------------------------------------------------------------

def test_report(res, tmp_path):
    text = format_report(res)
    assert text.splitlines()[2].startswith("**PASS**")
    for cell in NINE:
        assert f"## {cell}" in text
    assert "The 10 worst points" in text and "outside)" in text      # extrapolated marked
    assert "25 C" in text and "27 C" in text and "only a reference" in text.lower()
    assert "OBRIN only" in text
    out = tmp_path / "shipped_tt.md"
    assert main(["--out", str(out)]) == 0
    assert out.read_text() == text


def test_report_of_a_failing_comparison(ours, shipped, tmp_path):
    lib = planted(ours)
    t = arc_of(lib, "sg13g2_buf_2", "A").tables["rise_transition"]
    t.values = t.values * 2
    r = compare_shipped(lib, shipped, NINE)
    text = format_report(r)
    assert text.splitlines()[2].startswith("**FAIL**") and text.count("**FAIL**") == 2
