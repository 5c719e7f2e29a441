"""Cells extracted from the kit's layout, characterised like the plain ones,
against the kit's shipped tables (obrin.checks.extracted): a sample of three
(one multi-input, and buf_2, whose edge drives every characterisation) at
the shipped typical conditions in CI, every extracted timing table within
spec.toml shipped_median_extracted_rel; the gate's limits just past each
side for each kind and netlist; a single table failing among the others
named; the worst of several arcs taken, in both orders."""
import pandas as pd
import pytest

from obrin.checks.extracted import SHIPPED, compare_at, gate, missing_cells, shipped_corner, verdicts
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
    fast (reports/shipped_extracted.md, python -m obrin.checks.extracted):
    every cell within the gate at every corner, else the cell left out of
    the extracted Liberty."""
    import re
    from pathlib import Path
    text = (Path(__file__).resolve().parents[1] / "reports" / "shipped_extracted.md").read_text()
    m = re.search(r"\): (\d+) of (\d+) cells", text)
    assert m and m.group(2) == "9", "the report's headline is missing"
    assert sorted(re.findall(r"^## (typ|slow|fast) ", text, re.M)) == ["fast", "slow", "typ"]
    assert m.group(1) == "9", text.split("\n\n")[2]


# ------------------------------------------------ a cell that misses is left out

def _cells_in(path) -> list:
    import re
    from pathlib import Path
    return sorted(re.findall(r"^\s*cell\s*\(\s*\"?(\w+)\"?\s*\)", Path(path).read_text(), re.M))


@pytest.fixture()
def two_corners(typ_sample, tmp_path):
    """Two copies of the sample's extracted part, one standing for the typ
    part and one for a second corner's (the module's own part untouched):
    (their Liberty paths, the gated tables, the unmatched rows)."""
    import shutil
    from pathlib import Path
    lib, t, unmatched = typ_sample["extracted"]
    part = Path(lib).parent
    paths = []
    for w in ("typ", "slow"):
        shutil.copytree(part, tmp_path / w / part.name, ignore=shutil.ignore_patterns(".lock"))
        paths.append(tmp_path / w / part.name / Path(lib).name)
    return paths[0], paths[1], t, unmatched


@pytest.mark.parametrize("at", ["typ", "slow"])
def test_a_cell_that_misses_at_one_corner_is_left_out_of_every_corner(two_corners, at):
    """nand2_2's cell_fall past the gate at one corner (either), every other
    table within: nand2_2 alone leaves both corners' extracted Liberty, named
    in the manifest with its figure; the library opened there says why, and
    a judgement with no miss writes it back."""
    import json
    from pathlib import Path
    from obrin.checks.extracted import leave_out
    from obrin.library import open_library
    from obrin.library.build import withhold
    lib_typ, lib_slow, t, unmatched = two_corners
    lim = limits()["shipped_median_extracted_rel"]
    bad = t.copy()
    k = bad[(bad["cell"] == "sg13g2_nand2_2") & (bad["table"] == "cell_fall")].index[0]
    bad.loc[k, "median"] = lim * (1 + 1e-6)
    bad = gate(bad, "extracted")
    results = {w: {"extracted": (p, bad if w == at else t, unmatched)}
               for w, p in (("typ", lib_typ), ("slow", lib_slow))}
    written = leave_out(results, SAMPLE)
    assert written == {"typ": ["sg13g2_buf_2", "sg13g2_inv_1"], "slow": ["sg13g2_buf_2", "sg13g2_inv_1"]}
    for path in (lib_typ, lib_slow):
        assert _cells_in(path) == ["sg13g2_buf_2", "sg13g2_inv_1"]
        m = json.loads((Path(path).parent / "manifest.json").read_text())
        why = m["withheld"]["the shipped comparison"]["sg13g2_nand2_2"]["why"]
        assert f"cell_fall {100 * lim * (1 + 1e-6):.2f} % at {at}" in why
        opened = open_library(Path(path).parent)
        assert set(opened.withheld) == {"sg13g2_nand2_2"} and "sg13g2_nand2_2" not in opened.liberty.cells
    # just inside: nothing left out, every cell written again
    ok = t.copy()
    ok.loc[k, "median"] = lim * (1 - 1e-6)
    results = {w: {"extracted": (p, gate(ok, "extracted"), unmatched)} for w, p in (("typ", lib_typ), ("slow", lib_slow))}
    assert leave_out(results, SAMPLE) == {w: sorted(SAMPLE) for w in ("typ", "slow")}
    assert _cells_in(lib_typ) == sorted(SAMPLE)
    assert withhold(Path(lib_typ).parent, {}) == sorted(SAMPLE)


def test_a_left_out_cell_is_refused_by_a_line_naming_why(two_corners):
    from pathlib import Path
    from obrin.flow import left_out
    from obrin.library import open_library
    from obrin.library.build import withhold
    from obrin.library.store import LibraryError
    _, lib_slow, _, _ = two_corners
    withhold(Path(lib_slow).parent, {"sg13g2_inv_1": "made up by the test: 1.5 x the limit"})
    lib = open_library(Path(lib_slow).parent)
    with pytest.raises(LibraryError, match=r"leaves out sg13g2_inv_1 \(judge: made up by the test: 1.5 x the limit\)"):
        left_out(lib, ("sg13g2_buf_2", "sg13g2_inv_1"))
    left_out(lib, ("sg13g2_buf_2",))        # a cell written is used
    with pytest.raises(LibraryError, match="no such cell"):
        withhold(Path(lib_slow).parent, {"sg13g2_xor2_1": "not there"})


def test_a_cell_remade_is_judged_again(two_corners):
    """A verdict holds only while the cell's tables are the ones judged: an
    nldm entry changed since (another sha256) is written again."""
    import json
    from pathlib import Path
    from obrin.library.build import withhold
    from obrin.library.store import withheld_cells
    _, lib_slow, _, _ = two_corners
    part = Path(lib_slow).parent
    withhold(part, {"sg13g2_buf_2": "made up"})
    m = json.loads((part / "manifest.json").read_text())
    assert withheld_cells(m) == {"sg13g2_buf_2": "judge: made up"}
    m["withheld"]["judge"]["sg13g2_buf_2"]["nldm_sha256"] = "0" * 64
    assert withheld_cells(m) == {}


def test_one_judges_verdict_leaves_anothers_standing(two_corners):
    """The shipped comparison leaves out nand2_2; the independent check then
    judges every cell and leaves out buf_2, and later none: nand2_2 stays
    out through both, named with its judge; buf_2 comes back."""
    from pathlib import Path
    from obrin.library import open_library
    from obrin.library.build import withhold
    _, lib_slow, _, _ = two_corners
    part = Path(lib_slow).parent
    withhold(part, {"sg13g2_nand2_2": "cell_fall 11 %"}, judged=SAMPLE, judge="the shipped comparison")
    assert withhold(part, {"sg13g2_buf_2": "rise_transition -10 %"}, judged=SAMPLE,
                    judge="the independent check") == ["sg13g2_inv_1"]
    assert open_library(part).withheld == {"sg13g2_buf_2": "the independent check: rise_transition -10 %",
                                           "sg13g2_nand2_2": "the shipped comparison: cell_fall 11 %"}
    assert withhold(part, {}, judged=SAMPLE, judge="the independent check") == ["sg13g2_buf_2", "sg13g2_inv_1"]
    assert _cells_in(lib_slow) == ["sg13g2_buf_2", "sg13g2_inv_1"]


def test_char_extracted_says_so_and_takes_cells(obrin_cli, tmp_path):
    """`obrin char --netlist extracted` extracted with no word and always
    characterised all nine (issue 46, item 11): it says it is extracting,
    and --cells characterises those alone (the netlist is still the nine's:
    its sha256 names the part); a cell OBRIN does not characterise refused."""
    from obrin.liberty.reader import read_liberty_tables
    lib = tmp_path / "lib"
    rc, out, err = obrin_cli(["char", "tests/cases/line4", "--netlist", "extracted", "--cells", "sg13g2_inv_1",
                              "--lib-dir", str(lib), "--workers", "2"])
    assert rc == 0, err
    assert "obrin: extracting the nine cells from the kit's GDS (Magic) and matching each to its CDL" in err
    path = next(l.split(": ", 1)[1] for l in out.splitlines() if l.strip().startswith("liberty: "))
    assert sorted(read_liberty_tables(path).cells) == ["sg13g2_inv_1"]
    rc, out, err = obrin_cli(["char", "tests/cases/line4", "--cells", "sg13g2_inv_1,sg13g2_xor2_1",
                              "--lib-dir", str(lib)])
    assert rc == 2 and "--cells sg13g2_inv_1,sg13g2_xor2_1: sg13g2_xor2_1 not among the cells" in err
