"""Yosys reads OBRIN's Liberty and the line's netlist with warnings as errors,
maps a 4-bit adder onto buf_2, inv_1 and nor2_1 alone, and proves the result
equivalent to its source. Each Yosys run takes well under a second."""
import re
from pathlib import Path

import pytest

from obrin.geometry.case import builtin_case, load_case
from obrin.kit import load_kit
from obrin.kit.layers import read_tech_lef
from obrin.rcnet.build import build_line
from obrin.rcnet.rppd import RppdValues
from obrin.sta.verilog import write_verilog
from obrin.synth.yosys import (ALLOWED, SynthError, check_cell_functions, check_equivalent, check_netlist,
                               liberty_cells, map_and_check, map_design, only_allowed,
                               read_liberty_check)


@pytest.fixture(scope="module")
def mapped(liberty_path, tmp_path_factory):
    return map_and_check(liberty_path, tmp_path_factory.mktemp("map"))


def test_read_liberty_with_and_without_lib(liberty_path, tmp_path):
    cells = set(liberty_cells(liberty_path))
    assert set(ALLOWED) <= cells
    assert set(read_liberty_check(liberty_path, tmp_path, lib_only=True)) == cells
    # without -lib every output needs a function and every pin a direction
    assert set(read_liberty_check(liberty_path, tmp_path, lib_only=False)) == cells


def test_adder_maps_onto_the_three_cells_and_is_equivalent(mapped):
    assert mapped["equivalent"] is True
    assert mapped["cell_functions"] == {c: True for c in ALLOWED}
    assert set(mapped["cells"]) <= set(ALLOWED)
    assert {"sg13g2_inv_1", "sg13g2_nor2_1"} <= set(mapped["cells"])
    assert mapped["cell_count"] == sum(mapped["cells"].values()) > 10
    # the netlist file itself, not only Yosys's stat, holds no other cell
    assert only_allowed(mapped["mapped"]) == mapped["cells"]
    text = Path(mapped["mapped"]).read_text()
    assert "assign" not in text and "$" not in re.sub(r"/\*.*?\*/", "", text, flags=re.S)


def test_a_flipped_gate_is_not_equivalent(liberty_path, mapped, tmp_path):
    text = Path(mapped["mapped"]).read_text()
    # one inverter becomes a buffer: same nets, opposite function
    flipped, n = re.subn(r"sg13g2_inv_1 (\S+) \(\s*\.A\(([^)]*)\),\s*\.Y\(", r"sg13g2_buf_2 \1 (.A(\2), .X(",
                         text, count=1)
    assert n == 1
    bad = tmp_path / "flipped.v"
    bad.write_text(flipped)
    assert set(only_allowed(bad)) <= set(ALLOWED)       # still only allowed cells
    with pytest.raises(SynthError, match=r"not proven equivalent[\s\S]*proof did fail"):
        check_equivalent(liberty_path, tmp_path / "eq", bad)


def test_a_foreign_cell_in_the_netlist_is_refused(mapped, tmp_path):
    text = Path(mapped["mapped"]).read_text()
    bad = tmp_path / "foreign.v"
    bad.write_text(re.sub(r"sg13g2_nor2_1 ", "sg13g2_nand2_1 ", text, count=1))
    with pytest.raises(SynthError, match="sg13g2_nand2_1 are not among"):
        only_allowed(bad)


def test_a_wrong_liberty_function_is_caught(liberty_path, tmp_path):
    text = liberty_path.read_text()
    start = re.search(r"cell\s*\(\s*\"?sg13g2_nor2_1\"?\s*\)", text).end()
    m = re.compile(r"function\s*:\s*\"[^\"]*\"").search(text, start)
    wrong = text[:m.start()] + 'function : "(A|B)"' + text[m.end():]
    lib = tmp_path / "wrong_nor2.lib"
    lib.write_text(wrong)
    check_cell_functions(liberty_path, tmp_path / "good")
    with pytest.raises(SynthError, match="proof did fail"):
        check_cell_functions(lib, tmp_path / "bad")


def test_a_yosys_warning_fails_the_run(liberty_path, tmp_path):
    src = tmp_path / "implicit.v"
    src.write_text("module adder4 (input [3:0] a, input [3:0] b, input cin, output [3:0] sum, output cout);\n"
                   "  assign w = a[0];\n  assign {cout, sum} = a + b + cin;\nendmodule\n")
    with pytest.raises(SynthError, match=r"map\.log: .*implicitly declared"):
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
