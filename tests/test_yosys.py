"""Yosys reads OBRIN's nine-cell Liberty (with and without -lib) and the
line's netlist with warnings as errors, proves each cell's Liberty function,
maps a 4-bit adder and a 4:1 mux tree onto the nine cells, at least four
cell kinds used (the adder alone uses four), and proves both equivalent to
their sources.
Each Yosys run takes well under a second."""
import os
import re
from pathlib import Path

import pytest

from obrin.geometry.case import builtin_case, load_case
from obrin.kit import load_kit
from obrin.kit.layers import read_tech_lef
from obrin.rcnet.build import build_line
from obrin.rcnet.rppd import RppdValues
from obrin.sta.verilog import write_verilog
from obrin.synth.yosys import (ALLOWED, DESIGNS, MIN_KINDS, SynthError, check_cell_functions,
                               check_equivalent, check_netlist, liberty_cells, map_and_check, map_design,
                               only_allowed, read_liberty_check)

NINE = ("sg13g2_inv_1", "sg13g2_inv_4", "sg13g2_buf_2", "sg13g2_buf_8", "sg13g2_nand2_2",
        "sg13g2_nor2_1", "sg13g2_a21oi_1", "sg13g2_mux2_1", "sg13g2_dlygate4sd3_1")
SOURCES = {d.top: d.source for d in DESIGNS}


@pytest.fixture(scope="module")
def mapped(liberty_path, tmp_path_factory):
    return map_and_check(liberty_path, tmp_path_factory.mktemp("map"))


def _with_function(text: str, cell: str, function: str) -> str:
    """The Liberty text with the first `function` inside `cell` replaced."""
    start = re.search(rf"cell\s*\(\s*\"?{cell}\"?\s*\)", text).end()
    m = re.compile(r"function\s*:\s*\"[^\"]*\"").search(text, start)
    return text[:m.start()] + f'function : "{function}"' + text[m.end():]


def _without_cell(text: str, cell: str) -> str:
    """The Liberty text with the whole `cell (...) { ... }` group removed."""
    m = re.search(rf"^\s*cell\s*\(\s*\"?{cell}\"?\s*\)\s*\{{", text, flags=re.M)
    depth, i = 1, m.end()
    while depth:
        depth += {"{": 1, "}": -1}.get(text[i], 0)
        i += 1
    return text[:m.start()] + text[i:]


def test_the_nine_cells():
    assert ALLOWED == NINE and MIN_KINDS == 4
    assert [d.top for d in DESIGNS] == ["adder4", "mux4"]


def test_read_liberty_with_and_without_lib(liberty_path, tmp_path, mapped):
    cells = set(liberty_cells(liberty_path))
    assert set(ALLOWED) <= cells
    assert set(read_liberty_check(liberty_path, tmp_path, lib_only=True)) == cells
    # without -lib every output needs a function and every pin a direction
    assert set(read_liberty_check(liberty_path, tmp_path, lib_only=False)) == cells
    assert set(mapped["read_liberty"]) == set(mapped["read_liberty_nolib"]) == cells


def test_each_cell_function_is_proven(mapped):
    assert mapped["cell_functions"] == {c: True for c in ALLOWED}


@pytest.mark.parametrize("top", ["adder4", "mux4"])
def test_design_maps_onto_the_nine_cells_and_is_equivalent(mapped, top):
    r = mapped["designs"][top]
    assert r["equivalent"] is True
    assert set(r["cells"]) <= set(ALLOWED)
    assert r["kinds"] == len(r["cells"]) >= 1
    assert r["cell_count"] == sum(r["cells"].values())
    # the netlist file itself, not only Yosys's stat, holds no other cell
    assert only_allowed(r["mapped"]) == r["cells"]
    text = Path(r["mapped"]).read_text()
    assert "assign" not in text and "$" not in re.sub(r"/\*.*?\*/", "", text, flags=re.S)


def test_adder_and_mux_use_their_own_cells(mapped):
    adder, mux = mapped["designs"]["adder4"]["cells"], mapped["designs"]["mux4"]["cells"]
    assert sum(adder.values()) > 10
    assert mux == {"sg13g2_mux2_1": 3}     # the tree's three 2:1 choices are the library's mux2_1
    assert len(adder) >= MIN_KINDS         # the adder alone uses four kinds
    assert len(mapped["kinds_used"]) >= MIN_KINDS + 1


def test_too_few_kinds_together_are_refused(liberty_path, tmp_path):
    """The mux tree alone maps onto one kind: as the only design, refused;
    one design held to more kinds than it uses, refused too."""
    mux = [d for d in DESIGNS if d.top == "mux4"]
    with pytest.raises(SynthError, match=r"mux4 map onto 1 cell kind\(s\) together \(sg13g2_mux2_1\), "
                                         r"fewer than 4"):
        map_and_check(liberty_path, tmp_path / "alone", designs=mux)
    with pytest.raises(SynthError, match=r"mux4 maps onto 1 cell kind\(s\) \(sg13g2_mux2_1 x3\), fewer than 2"):
        map_design(liberty_path, tmp_path / "two", source=SOURCES["mux4"], top="mux4", min_kinds=2)


def test_a_flipped_gate_is_not_equivalent(liberty_path, mapped, tmp_path):
    text = Path(mapped["designs"]["adder4"]["mapped"]).read_text()
    # one inverter becomes a buffer: same nets, opposite function
    flipped, n = re.subn(r"sg13g2_inv_1 (\S+) \(\s*\.A\(([^)]*)\),\s*\.Y\(", r"sg13g2_buf_2 \1 (.A(\2), .X(",
                         text, count=1)
    assert n == 1
    bad = tmp_path / "flipped.v"
    bad.write_text(flipped)
    assert set(only_allowed(bad)) <= set(ALLOWED)       # still only allowed cells
    with pytest.raises(SynthError, match=r"not proven equivalent[\s\S]*proof did fail"):
        check_equivalent(liberty_path, tmp_path / "eq", bad)


def test_a_flipped_mux_is_not_equivalent(liberty_path, mapped, tmp_path):
    text = Path(mapped["designs"]["mux4"]["mapped"]).read_text()
    # one mux2_1 gets its data inputs swapped: same cells, the choice inverted
    flipped, n = re.subn(r"(sg13g2_mux2_1 \S+ \(\s*\.A0\()([^)]*)(\),\s*\.A1\()([^)]*)\)", r"\1\4\3\2)",
                         text, count=1)
    assert n == 1 and flipped != text
    bad = tmp_path / "flipped_mux.v"
    bad.write_text(flipped)
    assert only_allowed(bad) == mapped["designs"]["mux4"]["cells"]
    with pytest.raises(SynthError, match=r"not proven equivalent[\s\S]*proof did fail"):
        check_equivalent(liberty_path, tmp_path / "eq", bad, SOURCES["mux4"], "mux4")


def test_a_foreign_cell_in_the_netlist_is_refused(mapped, tmp_path):
    text = Path(mapped["designs"]["adder4"]["mapped"]).read_text()
    bad = tmp_path / "foreign.v"
    bad.write_text(re.sub(r"sg13g2_nor2_1 ", "sg13g2_nand2_1 ", text, count=1))
    with pytest.raises(SynthError, match="sg13g2_nand2_1 are not among"):
        only_allowed(bad)


@pytest.mark.parametrize("cell, function", [("sg13g2_nor2_1", "(A|B)"),
                                            ("sg13g2_mux2_1", "(A0&S)|(A1&!S)")])
def test_a_wrong_liberty_function_is_caught(liberty_path, tmp_path, cell, function):
    lib = tmp_path / "wrong.lib"
    lib.write_text(_with_function(liberty_path.read_text(), cell, function))
    check_cell_functions(liberty_path, tmp_path / "good")
    with pytest.raises(SynthError, match=rf"{cell}[\s\S]*proof did fail"):
        check_cell_functions(lib, tmp_path / "bad")


def test_a_liberty_missing_a_cell_is_refused(liberty_path, tmp_path):
    lib = tmp_path / "eight.lib"
    lib.write_text(_without_cell(liberty_path.read_text(), "sg13g2_mux2_1"))
    assert set(liberty_cells(lib)) == set(liberty_cells(liberty_path)) - {"sg13g2_mux2_1"}
    # Yosys itself reads the eight cells without complaint: OBRIN must refuse
    assert "sg13g2_mux2_1" not in read_liberty_check(lib, tmp_path / "y", cells=())
    want = r"eight\.lib: the library lacks sg13g2_mux2_1; OBRIN maps onto 9 cells"
    for call in (lambda: map_and_check(lib, tmp_path / "all"),
                 lambda: read_liberty_check(lib, tmp_path / "r"),
                 lambda: check_cell_functions(lib, tmp_path / "f"),
                 lambda: map_design(lib, tmp_path / "m", SOURCES["mux4"], "mux4")):
        with pytest.raises(SynthError, match=want):
            call()


def test_a_liberty_rewritten_in_place_is_mapped_afresh(liberty_path, tmp_path):
    # Yosys hands ABC a cached SCL of the Liberty, keyed by its path and
    # checked by mtime in whole seconds: a rewrite within the second (or with
    # an older mtime) would be mapped from the stale cache. Each run's own
    # TMPDIR keeps it fresh: the mapping follows the new mux2_1 function.
    lib = tmp_path / "inplace.lib"
    text = liberty_path.read_text()
    lib.write_text(text)
    first = map_design(lib, tmp_path / "a", SOURCES["mux4"], "mux4")
    assert check_equivalent(lib, tmp_path / "a", first["mapped"], SOURCES["mux4"], "mux4")
    stamp = lib.stat()
    lib.write_text(_with_function(text, "sg13g2_mux2_1", "(A0&S)|(A1&!S)"))   # S picks A0
    os.utime(lib, ns=(stamp.st_atime_ns, stamp.st_mtime_ns - 10**10))
    again = map_design(lib, tmp_path / "b", SOURCES["mux4"], "mux4")
    assert check_equivalent(lib, tmp_path / "b", again["mapped"], SOURCES["mux4"], "mux4")


def test_a_yosys_warning_fails_the_run(liberty_path, tmp_path):
    src = tmp_path / "implicit.v"
    src.write_text("module adder4 (input [3:0] a, input [3:0] b, input cin, output [3:0] sum, output cout);\n"
                   "  assign w = a[0];\n  assign {cout, sum} = a + b + cin;\nendmodule\n")
    with pytest.raises(SynthError, match=r"map_adder4\.log: .*implicitly declared"):
        map_design(liberty_path, tmp_path, source=src)


@pytest.mark.parametrize("frontend", ["read_verilog", "read_slang"])
def test_yosys_reads_the_line_netlist(liberty_path, tmp_path, frontend):
    kit = load_kit()
    pin_caps = {(c, "A"): 2.6e-15 for c in ("sg13g2_buf_2", "sg13g2_inv_1")}
    line = build_line(load_case(builtin_case("line4")), read_tech_lef(kit.tech_lef),
                      RppdValues(0.5, 0.5, 394.1, 1.542e-16), pin_caps)
    v = write_verilog(line, tmp_path / "line4.v")
    assert check_netlist(liberty_path, v, "line4", tmp_path, frontend) == {"sg13g2_buf_2": 5, "sg13g2_inv_1": 13}
    bad = tmp_path / "bad.v"
    bad.write_text(v.read_text().replace(".X(t2)", ".Z(t2)"))
    with pytest.raises(SynthError, match="ERROR"):
        check_netlist(liberty_path, bad, "line4", tmp_path / "bad", frontend)


def test_files_in_a_folder_named_with_a_space_are_read(liberty_path, tmp_path):
    """A Liberty and a design whose folder names hold a space (a checkout
    cloned into 'tdc line'): the script gets copies in its run folder, named
    without one, and maps as from anywhere else."""
    import shutil
    from obrin.liberty.verify import yosys_read_liberty
    from obrin.synth.yosys import map_design, read_liberty_check
    odd = tmp_path / "tdc line" / "lib dir"
    odd.mkdir(parents=True)
    lib = Path(shutil.copy(liberty_path, odd / "my lib.lib"))
    src = Path(shutil.copy(DESIGNS[1].source, odd / "mux4.v"))
    assert set(read_liberty_check(lib, tmp_path / "read")) >= set(ALLOWED)
    assert yosys_read_liberty(lib, tmp_path / "verify").clean
    got = map_design(lib, tmp_path / "map", source=src, top=DESIGNS[1].top)
    assert sum(got["cells"].values()) > 0
