"""Cells extracted from the kit's layout, characterised like the plain ones,
against the kit's shipped tables (obrin.charz.extracted): a sample of three
(one multi-input, and buf_2, whose edge drives every characterisation) at
the shipped typical conditions in CI, every extracted timing table within
spec.toml shipped_median_extracted_rel; the gate's limits just past each
side for each kind and netlist; a single table failing among the others
named; the worst of several arcs taken, in both orders."""
import pandas as pd
import pytest

from obrin.charz.extracted import SHIPPED, compare_at, gate, missing_cells, shipped_corner, verdicts
from obrin.kit.pdk import load_kit
from obrin.spec import limits

SAMPLE = ("sg13g2_inv_1", "sg13g2_nand2_2", "sg13g2_buf_2")


@pytest.fixture(scope="module")
def typ_sample(tmp_path_factory):
    return compare_at(load_kit(), "typ", tmp_path_factory.mktemp("extracted_lib"), SAMPLE,
                      netlists=("extracted",))


def test_extracted_sample_within_ten_percent_at_typ(typ_sample):
    lim = limits()
    lib, t, unmatched = typ_sample["extracted"]
    assert lib.name == "obrin_sg13g2_mos_tt_25C_1p2V_extracted.lib"
    assert len(unmatched) == 0 or not unmatched["fails"].any(), unmatched
    timing = t[t["kind"] == "timing"]
    assert set(timing["cell"]) == set(SAMPLE) and len(timing) >= 4 * len(SAMPLE)
    assert (timing["limit"] == lim["shipped_median_extracted_rel"]).all()
    bad = t[t["median"] > t["limit"]]
    assert bad.empty, bad[["cell", "related_pin", "when", "table", "median", "limit"]].to_string()
    assert missing_cells(verdicts({"typ": typ_sample})) == {}


def test_the_shipped_corners_are_the_shipped_libraries_conditions():
    kit = load_kit()
    got = {w: shipped_corner(kit, w) for w in SHIPPED}
    assert (got["typ"].mos, got["typ"].temp_c, got["typ"].vdd) == ("mos_tt", 25.0, 1.2)
    assert (got["slow"].mos, got["slow"].temp_c, got["slow"].vdd) == ("mos_ss", 125.0, 1.08)
    assert (got["fast"].mos, got["fast"].temp_c, got["fast"].vdd) == ("mos_ff", -40.0, 1.32)


def _tables(rows):
    return pd.DataFrame([dict(cell=c, related_pin=p, when="", table=tb, kind=k, median=m)
                         for c, p, tb, k, m in rows])


@pytest.mark.parametrize("netlist, kind, limit_key", [
    ("extracted", "timing", "shipped_median_extracted_rel"),
    ("plain", "timing", "shipped_median_rel"),
    ("extracted", "capacitance", "shipped_median_rel"),
    ("extracted", "leakage", "shipped_median_rel"),
])
@pytest.mark.parametrize("side", [-1, 1])
def test_gate_just_inside_and_just_past(netlist, kind, limit_key, side):
    lim = limits()[limit_key]
    med = lim * (1 + side * 1e-6)
    t = gate(_tables([("sg13g2_inv_1", "A", "cell_rise" if kind == "timing" else kind, kind, med)]), netlist)
    assert t["limit"].iloc[0] == lim and bool(t["passed"].iloc[0]) is (side < 0)


@pytest.mark.parametrize("order", [1, -1])
def test_one_table_failing_among_many_is_named_and_the_worst_arc_counts(order):
    """inv_1's cell_fall fails on one of its two arcs (the other passes):
    in either order of the arcs it is the one miss named, with the worse
    median; every other table passes."""
    lim = limits()["shipped_median_extracted_rel"]
    arcs = [("sg13g2_nand2_2", "A", "cell_fall", "timing", 0.2 * lim),
            ("sg13g2_nand2_2", "B", "cell_fall", "timing", 1.5 * lim)][::order]
    rows = [("sg13g2_inv_1", "A", tb, "timing", 0.5 * lim)
            for tb in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")] + arcs + \
        [("sg13g2_nand2_2", "A", "cell_rise", "timing", 0.9 * lim)]
    t = gate(_tables(rows), "extracted")
    v = verdicts({"typ": {"extracted": (None, t, pd.DataFrame())}})
    assert missing_cells(v) == {"sg13g2_nand2_2": [("typ", "cell_fall", pytest.approx(1.5 * lim, rel=1e-12, abs=1e-12))]}
    row = v[(v["cell"] == "sg13g2_nand2_2") & (v["table"] == "cell_fall")].iloc[0]
    assert row["median"] == pytest.approx(1.5 * lim, rel=1e-12, abs=1e-12) and not row["passed"]


def test_the_bench_names_the_extracted_build_and_its_extraction():
    from obrin.sweep.speed import format_library
    rows = [{"cells": "line", "cores": 2, "workers": 2, "build_s": 28.4, "entries": 6},
            {"cells": "extracted", "cores": 2, "workers": 2, "build_s": 190.0, "entries": 10,
             "extract_s": 2.3}]
    text = format_library(rows).splitlines()
    assert text[1] == "  the line cells  on 2 cores (2 workers): 28.4 s (6 entries)"
    assert text[2] == ("  nine extracted  on 2 cores (2 workers): 190.0 s (10 entries, extraction and "
                       "LVS 2.3 s of it)")


@pytest.mark.unmet("shipped_median_extracted_cells")
def test_every_extracted_cell_within_the_gate_at_the_three_corners():
    """The committed comparison of the nine extracted cells at typ, slow and
    fast (reports/shipped_extracted.md, python -m obrin.charz.extracted):
    every cell within the gate at every corner, else the cell left out of
    the extracted Liberty."""
    import re
    from pathlib import Path
    text = (Path(__file__).resolve().parents[1] / "reports" / "shipped_extracted.md").read_text()
    m = re.search(r"\): (\d+) of (\d+) cells", text)
    assert m and m.group(2) == "9", "the report's headline is missing"
    assert sorted(re.findall(r"^## (typ|slow|fast) ", text, re.M)) == ["fast", "slow", "typ"]
    assert m.group(1) == "9", text.split("\n\n")[2]
