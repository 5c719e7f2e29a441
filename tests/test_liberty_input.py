"""Liberty input: every fault of the corpus tests/cases/bad/liberty (written
from OBRIN's own sample, one fault a file) is a LibertyError naming file,
line, cell, pin, arc and value, never a traceback, and is refused before
OpenSTA starts (which crashes on some of them and takes the others silently).
"""
from __future__ import annotations

import os
import re
from pathlib import Path

import numpy as np
import pytest

from obrin.charz.cells import CELLS
from obrin.liberty import samples_path
from obrin.liberty.parse import LibertyError, parse_text
from obrin.liberty.reader import check_liberty_file, read_library_header, read_liberty_tables

from corpus import corpus, expected_line

CASES = Path(__file__).parent / "cases"
BAD = CASES / "bad" / "liberty"
SAMPLE = samples_path()
SHIPPED = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"


CORPUS = corpus(BAD)
IDS = [p.name for p, _ in CORPUS]


def test_corpus_holds_the_issues_faults():
    names = {p.stem for p, _ in CORPUS}
    for n in ("missing_cell_fall", "uneven_row", "value_negative", "value_nan", "value_inf",
              "pin_cap_negative", "duplicate_cell", "related_pin_missing", "related_pin_output",
              "pin_no_direction", "function_missing_pin", "index_not_monotonic",
              "index_size_mismatch", "no_time_unit", "no_threshold", "no_delay_model", "binary",
              "gzip", "latin1",
              # issue 18, items 4 and 6
              "unit_ns_under_ps", "unit_pf_under_ff", "pin_cap_over_range", "delay_under_range",
              "transition_over_range", "index_slew_over_range", "template_index_not_increasing",
              "string_unclosed"):
        assert n in names, n
    assert len(CORPUS) >= 45


@pytest.mark.parametrize("path,rx", CORPUS, ids=IDS)
def test_bad_liberty_is_an_error_naming_file_and_line(path, rx):
    line = expected_line(path, rx)
    for read in (read_liberty_tables, check_liberty_file):
        with pytest.raises(LibertyError) as err:
            read(path)
        msg = str(err.value)
        assert msg.startswith(f"{path}:{line}: "), msg
        assert re.search(rx, msg), f"/{rx}/ not in: {msg}"


@pytest.mark.parametrize("path,rx", CORPUS, ids=IDS)
def test_bad_liberty_never_reaches_opensta(path, rx, tmp_path, monkeypatch):
    """run_opensta checks the Liberty before it starts OpenSTA."""
    import obrin.sta.opensta as opensta

    started = []
    monkeypatch.setattr(opensta.subprocess, "run", lambda *a, **k: started.append(a) or 1 / 0)
    files = {}
    for k in ("verilog", "sdc", "spef"):
        files[k] = tmp_path / f"line.{k}"
        files[k].write_text("")
    with pytest.raises(LibertyError) as err:
        opensta.run_opensta(tmp_path / "sta", liberty=path, top="line4", pins=["tb_t1:A"], **files)
    assert str(err.value).startswith(f"{path}:{expected_line(path, rx)}: ")
    assert not started


# ------------------------------------------------------ good files stay good

def test_sample_and_its_copy_read(tmp_path):
    lib = check_liberty_file(SAMPLE)
    assert set(lib.cells) == set(CELLS)
    nor = lib.cells["sg13g2_nor2_1"]
    assert [a.related_pin for a in nor.outputs[0].timing] == ["A", "B"]
    # the corpus header lines shift nothing but the line numbers
    copy = tmp_path / "copy.lib"
    copy.write_text("/* a comment */\n" + SAMPLE.read_text())
    again = check_liberty_file(copy)
    np.testing.assert_array_equal(again.cells["sg13g2_buf_2"].arc("A").tables["cell_fall"].values,
                                  lib.cells["sg13g2_buf_2"].arc("A").tables["cell_fall"].values)


@pytest.mark.parametrize("name", sorted(p.name for p in SHIPPED.glob("*.lib")) or ["none"])
def test_every_shipped_library_passes_the_checks(name):
    """The checks take no well-formed library for a bad one: every cell of
    each shipped sg13g2 Liberty reads (flops, latches, constraint arcs)."""
    lib = check_liberty_file(SHIPPED / name)
    assert len(lib.cells) > 50


def test_opensta_gets_a_good_liberty_past_the_check(tmp_path, monkeypatch):
    """The check passes the sample and lets run_opensta go on to OpenSTA."""
    import obrin.sta.opensta as opensta

    class Started(Exception):
        pass

    def fake_run(*a, **k):
        raise Started()
    monkeypatch.setattr(opensta.subprocess, "run", fake_run)
    files = {}
    for k in ("verilog", "sdc", "spef"):
        files[k] = tmp_path / f"line.{k}"
        files[k].write_text("")
    with pytest.raises(Started):
        opensta.run_opensta(tmp_path / "sta", liberty=SAMPLE, top="line4", pins=["tb_t1:A"], **files)


# ------------------------------------------------------------- the parser

def test_parser_keeps_each_row_and_attribute_line():
    text = ('library (x) {\n  a : 1;\n  t (n) {\n    values ( \\\n      "1, 2", \\\n'
            '      "3, 4" \\\n    );\n    a : 2;\n    a : 3;\n  }\n}\n')
    lib = parse_text(text, "x.lib")
    t = lib.groups[0]
    assert lib.line_of("a") == 2 and t.line == 3
    assert t.complex_lines["values"] == [[5, 6]]
    assert t.twice == [("a", 8, 9)] and t.attrs["a"] == "3"
    assert lib.line_of("nothing") == 1


@pytest.mark.parametrize("text,line", [
    ("library (x) {\n cell (c) {\n", 2),            # ends inside a group: the last line
    ("library (x) {\n a (1, 2", 2),                  # ends inside arguments
    ("\n\ncell (c) { }\n", 3),                       # no library group
    ("", 1),
])
def test_parse_errors_always_name_a_line(text, line):
    with pytest.raises(LibertyError, match=rf"^x\.lib:{line}: "):
        parse_text(text, "x.lib")


def test_missing_file_and_header_name_a_line(tmp_path):
    with pytest.raises(LibertyError, match=rf"^{re.escape(str(tmp_path / 'none.lib'))}:1: "):
        read_library_header(tmp_path / "none.lib")
    text = SAMPLE.read_text().replace("  nom_voltage : 1.2;\n", "")
    (tmp_path / "x.lib").write_text(text)
    # the library group's line (after the file's comment)
    at = next(no for no, line in enumerate(text.splitlines(), 1) if line.startswith("library ("))
    with pytest.raises(LibertyError, match=rf"x\.lib:{at}: library attribute 'nom_voltage' is missing"):
        read_library_header(tmp_path / "x.lib")


@pytest.mark.parametrize("attr,good,bad", [
    ("slew_derate_from_library", "1", "1.01"),
    ("slew_derate_from_library", "0.01", "0"),
    ("input_threshold_pct_rise", "99.9", "100"),
    ("input_threshold_pct_rise", "0.1", "0"),
])
def test_header_bounds_just_past_each_end(tmp_path, attr, good, bad):
    text = SAMPLE.read_text()
    m = re.search(rf"^  {attr} : [^;]+;$", text, re.M)
    assert m
    for value, ok in ((good, True), (bad, False)):
        path = tmp_path / f"{value}.lib"
        path.write_text(text.replace(m.group(), f"  {attr} : {value};"))
        if ok:
            h = read_library_header(path)
            assert (h.slew_derate_from_library if "derate" in attr else h.thresholds[attr]) == float(value)
        else:
            line = text[:m.start()].count("\n") + 1
            with pytest.raises(LibertyError, match=rf"^{re.escape(str(path))}:{line}: library {attr} = "):
                read_library_header(path)


@pytest.mark.parametrize("value, refused", [("-0.074", False), ("-0.076", True)])
def test_negative_delay_is_read_within_its_rows_slew(value, refused, tmp_path):
    """A slow edge into a skewed cell (inv_1 at mos_sf, 2.5 ns) crosses the
    output's threshold before the input's: a negative delay, read as long
    as it is shorter than its row's input slew (row 3 of value_negative's
    table: 0.075 ns), refused just past it; a transition is never negative
    (transition_negative.lib)."""
    text = (BAD / "value_negative.lib").read_text().replace("-0.0487872", "0.0487872")
    text = text.replace('"0.0730314, 0.0791408', f'"{value}, 0.0791408', 1)
    path = tmp_path / "neg.lib"
    path.write_text(text)
    line = next(i for i, l in enumerate(text.splitlines(), 1) if f'"{value},' in l)
    if refused:
        with pytest.raises(LibertyError) as e:
            read_liberty_tables(path)
        assert str(e.value).startswith(f"{path}:{line}: cell sg13g2_buf_2 pin X arc A->X cell_rise: "
                                       f"values row 3: {value} is negative beyond the row's input "
                                       f"slew 0.075")
    else:
        lib = read_liberty_tables(path)
        t = lib.cells["sg13g2_buf_2"].arc("A").tables["cell_rise"]
        assert t.values[2, 0] == pytest.approx(float(value) * 1e-9, abs=1e-15)


# ------------------------- values in the wrong unit (issue 18, item 4)
#
# spec.toml [liberty_ranges]: pin capacitance, delay, transition and the
# tables' slew and load index points of sg13g2 core cells. Every shipped
# sg13g2_stdcell Liberty reads within them, and each read 1000 times off
# (its header's unit changed, its numbers left) leaves one of them.

STDCELL_CORNERS = ("fast_1p32V_m40C", "fast_1p65V_m40C", "slow_1p08V_125C", "slow_1p35V_125C",
                   "typ_1p20V_25C", "typ_1p50V_25C")


def shipped(corner: str) -> Path:
    """A shipped stdcell Liberty; missing, the test fails (never skips)."""
    path = SHIPPED / f"sg13g2_stdcell_{corner}.lib"
    assert path.is_file(), f"{path}: the kit's shipped Liberty is missing (is PDK_ROOT set?)"
    return path


def test_the_kit_ships_the_six_stdcell_corners():
    assert sorted(p.name for p in SHIPPED.glob("sg13g2_stdcell_*.lib")) == \
        sorted(f"sg13g2_stdcell_{c}.lib" for c in STDCELL_CORNERS)


@pytest.mark.parametrize("corner", STDCELL_CORNERS)
def test_every_shipped_stdcell_corner_reads_within_the_ranges(corner):
    lib = check_liberty_file(shipped(corner))
    assert len(lib.cells) > 50


# header text -> the header of a file whose numbers are 1000 times off it
UNIT_ERRORS = {
    "ns numbers under 1ps": (r'time_unit\s*:\s*"1ns"', 'time_unit : "1ps"', 'time_unit "1ps"',
                             "ns numbers under a ps unit?"),
    "ns numbers under 1us": (r'time_unit\s*:\s*"1ns"', 'time_unit : "1us"', 'time_unit "1us"',
                             "ns numbers under a us unit?"),
    "pF numbers under 1ff": (r"capacitive_load_unit\s*\(\s*1\s*,\s*pf\s*\)", "capacitive_load_unit (1, ff)",
                             "capacitive_load_unit (1, ff)", "pF numbers under an fF unit?"),
    "pF numbers under 1nf": (r"capacitive_load_unit\s*\(\s*1\s*,\s*pf\s*\)", "capacitive_load_unit (1, nf)",
                             "capacitive_load_unit (1, nf)", "pF numbers under an nF unit?"),
}


@pytest.mark.parametrize("error", sorted(UNIT_ERRORS))
@pytest.mark.parametrize("source", ["sample", *STDCELL_CORNERS])
def test_a_unit_1000_times_off_is_refused_at_a_value(source, error, tmp_path):
    """The error names file and line, the value as the file writes it, the
    unit it was read in and the range; the line holds that value."""
    pattern, header, unit, hint = UNIT_ERRORS[error]
    text = (SAMPLE if source == "sample" else shipped(source)).read_text()
    text, n = re.subn(pattern, header, text)
    assert n == 1, (source, pattern)
    path = tmp_path / f"{source}.lib"
    path.write_text(text)
    with pytest.raises(LibertyError) as err:
        check_liberty_file(path)
    msg = str(err.value)
    m = re.match(rf"{re.escape(str(path))}:(\d+): .*?(?:value|=|row \d+:) (\S+) is \S+ \S+ under "
                 rf"{re.escape(unit)}, outside \S+ \S+ to \S+ \S+, the range of .*: {re.escape(hint)}$", msg)
    assert m, msg
    line = text.splitlines()[int(m.group(1)) - 1]
    assert re.search(rf"(?<![\d.]){re.escape(m.group(2))}(?![\d.])", line), (msg, line)


def sample_edit(tmp_path, anchor: str, old: str, new: str) -> tuple:
    """The sample with `old` replaced by `new` on the first line holding old
    after the line holding `anchor`: (path, that line's number)."""
    lines = SAMPLE.read_text().splitlines(keepends=True)
    start = next(i for i, ln in enumerate(lines) if anchor in ln)
    at = next(i for i in range(start, len(lines)) if old in lines[i])
    lines[at] = lines[at].replace(old, new, 1)
    path = tmp_path / "edited.lib"
    path.write_text("".join(lines))
    return path, at + 1


INV = "cell (sg13g2_inv_1)"
# (what, anchor, old text, new text, refused, the message after 'FILE:LINE: ')
RANGE_EDGES = [
    # pin capacitance, 0.1 fF to 100 fF (the sample's unit: pF)
    ("pin C", "pin (A)", "capacitance : 0.00276584", "capacitance : 0.0000999", True,
     "cell sg13g2_inv_1 pin A capacitance = 9.99e-05 is 0.0999 fF under capacitive_load_unit (1, pf), "
     "outside 0.1 fF to 100 fF"),
    ("pin C", "pin (A)", "capacitance : 0.00276584", "capacitance : 0.000101", False, None),
    ("pin C", "pin (A)", "capacitance : 0.00276584", "capacitance : 0.1001", True,
     "cell sg13g2_inv_1 pin A capacitance = 0.1001 is 100.1 fF under capacitive_load_unit (1, pf), "
     "outside 0.1 fF to 100 fF"),
    ("pin C", "pin (A)", "capacitance : 0.00276584", "capacitance : 0.0999", False, None),
    # a delay, 1 ps (at the table's fastest input slew) to 100 ns (the sample's unit: ns)
    ("delay", INV, '"0.0207247,', '"0.00099,', True,
     "cell sg13g2_inv_1 pin Y arc A->Y cell_rise: values row 1: 0.00099 is 990 fs under "
     'time_unit "1ns", outside 1 ps to 100 ns, the range of an sg13g2 core cell\'s delay at a '
     "table's fastest input slew"),
    ("delay", INV, '"0.0207247,', '"0.00101,', False, None),
    ("delay", INV, '2.04204"', '100.1"', True,
     "cell sg13g2_inv_1 pin Y arc A->Y cell_rise: values row 7: 100.1 is 100.1 ns under "
     'time_unit "1ns", outside 1 ps to 100 ns'),
    ("delay", INV, '2.04204"', '99.9"', False, None),
    # a transition, 1 ps to 100 ns
    ("transition", INV, '"0.0125708,', '"0.00099,', True,
     "cell sg13g2_inv_1 pin Y arc A->Y rise_transition: values row 1: 0.00099 is 990 fs under "
     'time_unit "1ns", outside 1 ps to 100 ns'),
    ("transition", INV, '"0.0125708,', '"0.00101,', False, None),
    ("transition", INV, '1.65838"', '100.1"', True,
     "cell sg13g2_inv_1 pin Y arc A->Y rise_transition: values row 7: 100.1 is 100.1 ns under "
     'time_unit "1ns", outside 1 ps to 100 ns'),
    ("transition", INV, '1.65838"', '99.9"', False, None),
    # a slew index point, 1 ps to 100 ns
    ("slew index", INV, 'index_1 ("0.02,', 'index_1 ("0.00099,', True,
     "cell sg13g2_inv_1 pin Y arc A->Y cell_rise: index_1 value 0.00099 is 990 fs under "
     'time_unit "1ns", outside 1 ps to 100 ns'),
    ("slew index", INV, 'index_1 ("0.02,', 'index_1 ("0.00101,', False, None),
    ("slew index", INV, '1.15, 2.5")', '1.15, 100.1")', True,
     "cell sg13g2_inv_1 pin Y arc A->Y cell_rise: index_1 value 100.1 is 100.1 ns under "
     'time_unit "1ns", outside 1 ps to 100 ns'),
    ("slew index", INV, '1.15, 2.5")', '1.15, 99.9")', False, None),
    # a load index point, 0.1 fF to 50 pF (the sample's unit: pF)
    ("load index", INV, 'index_2 ("0.001,', 'index_2 ("0.0000999,', True,
     "cell sg13g2_inv_1 pin Y arc A->Y cell_rise: index_2 value 9.99e-05 is 0.0999 fF under "
     "capacitive_load_unit (1, pf), outside 0.1 fF to 50 pF"),
    ("load index", INV, 'index_2 ("0.001,', 'index_2 ("0.000101,', False, None),
    ("load index", INV, '0.12, 0.3")', '0.12, 50.01")', True,
     "cell sg13g2_inv_1 pin Y arc A->Y cell_rise: index_2 value 50.01 is 50.01 pF under "
     "capacitive_load_unit (1, pf), outside 0.1 fF to 50 pF"),
    ("load index", INV, '0.12, 0.3")', '0.12, 49.99")', False, None),
    # a delay near 0 or below it past row 1 (a slow edge into a skewed cell) reads; in row 1 not
    ("delay", INV, '"0.10379,', '"0.0005,', False, None),
    ("delay", INV, '"0.10379,', '"-0.0005,', False, None),
    ("delay", INV, '"0.0207247,', '"-0.0005,', True,
     "cell sg13g2_inv_1 pin Y arc A->Y cell_rise: values row 1: -0.0005 is -500 fs under "
     'time_unit "1ns", outside 1 ps to 100 ns'),
]


@pytest.mark.parametrize("what,anchor,old,new,refused,message", RANGE_EDGES,
                         ids=[f"{e[0]} {e[3]}" for e in RANGE_EDGES])
def test_each_range_just_past_and_just_inside_each_end(what, anchor, old, new, refused, message,
                                                       tmp_path):
    path, line = sample_edit(tmp_path, anchor, old, new)
    if refused:
        with pytest.raises(LibertyError) as err:
            check_liberty_file(path)
        assert str(err.value).startswith(f"{path}:{line}: {message}"), str(err.value)
        assert "spec.toml [liberty_ranges] " in str(err.value)
    else:
        # read, and in SI where the edit put it
        inv = check_liberty_file(path).cells["sg13g2_inv_1"]
        number = float(re.findall(r"-?\d[\d.]*(?:e-?\d+)?", new)[-1])
        tables = inv.arc("A").tables
        got, scale = {"pin C": (inv.pins["A"].capacitance, 1e-12),
                      "delay": (tables["cell_rise"].values, 1e-9),
                      "transition": (tables["rise_transition"].values, 1e-9),
                      "slew index": (tables["cell_rise"].index_1, 1e-9),
                      "load index": (tables["cell_rise"].index_2, 1e-12)}[what]
        assert np.isclose(got, number * scale, rtol=1e-9, atol=0).any(), (what, new, got)


def test_a_pad_cells_board_load_is_read_a_core_cells_refused(tmp_path):
    """A pad cell (pad_cell : true) faces the board: a 100 pF point in its
    load index reads; the same point in a core cell's is refused."""
    src = CASES / "liberty" / "pad_no_capacitance.lib"
    lines = src.read_text().splitlines(keepends=True)

    def with_board_load(cell: str) -> tuple:
        start = next(i for i, ln in enumerate(lines) if f"cell ({cell})" in ln)
        at = next(i for i in range(start, len(lines)) if "index_2 (" in lines[i])
        edited = list(lines)
        edited[at] = re.sub(r'[\d.]+"\)', '100")', edited[at])
        path = tmp_path / f"{cell}.lib"
        path.write_text("".join(edited))
        return path, at + 1

    path, _ = with_board_load("pad_in")
    assert check_liberty_file(path).cells["pad_in"].pins["X"].timing[0].tables["cell_rise"] \
        .index_2[-1] == pytest.approx(100e-12, rel=1e-9, abs=1e-21)
    path, line = with_board_load("sg13g2_buf_2")
    with pytest.raises(LibertyError, match=rf"^{re.escape(str(path))}:{line}: cell sg13g2_buf_2 pin X "
                                           rf"arc A->X cell_rise: index_2 value 100 is 100 pF under"):
        check_liberty_file(path)


# ---------- a template's index and an open string (issue 18, item 6)

@pytest.mark.parametrize("key,old,new,values", [
    ("index_1", '"0.02, 0.05, 0.11,', '"0.02, 0.11, 0.05,', "0.11 then 0.05 (entries 2 and 3)"),
    ("index_2", '"0.001, 0.003, 0.008,', '"0.001, 0.003, 0.003,', "0.003 then 0.003 (entries 2 and 3)"),
])
def test_a_template_index_that_does_not_increase_is_refused(key, old, new, values, tmp_path):
    """The template obrin_delay_7x7_1: its tables give their own index, so
    only the template's own check sees it (issue 18: OpenSTA's Warning 1178)."""
    path, line = sample_edit(tmp_path, "lu_table_template (obrin_delay_7x7_1)", f"{key} ({old}",
                             f"{key} ({new}")
    with pytest.raises(LibertyError) as err:
        check_liberty_file(path)
    assert str(err.value) == (f"{path}:{line}: lu_table_template obrin_delay_7x7_1: {key} is not "
                              f"increasing: {values}")


OPEN = "a string opened here does not close on its line: "


def test_an_open_string_is_named_at_its_line_in_one_line(tmp_path):
    """inv_1 Y's function loses its closing quote: the error names that line
    (not the line hundreds below where the quotes run out) in one line."""
    path, line = sample_edit(tmp_path, INV, 'function : "!A";', 'function : "!A;')
    with pytest.raises(LibertyError) as err:
        check_liberty_file(path)
    msg = str(err.value)
    assert msg.startswith(f"{path}:{line}: {OPEN}'\"!A;'"), msg
    assert "\n" not in msg


def test_two_open_strings_that_pair_up_are_named_at_the_first(tmp_path):
    """Two quotes left open pair with each other across the lines between:
    the file parses, and the string is named at the first."""
    text = SAMPLE.read_text()
    lines = text.splitlines(keepends=True)
    start = next(i for i, ln in enumerate(lines) if INV in ln)
    fn = next(i for i in range(start, len(lines)) if 'function : "!A";' in lines[i])
    rp = next(i for i in range(fn, len(lines)) if 'related_pin : "A";' in lines[i])
    lines[fn] = lines[fn].replace('"!A";', '"!A;')
    lines[rp] = lines[rp].replace('"A";', 'A";')
    path = tmp_path / "paired.lib"
    path.write_text("".join(lines))
    with pytest.raises(LibertyError) as err:
        check_liberty_file(path)
    assert str(err.value).startswith(f"{path}:{fn + 1}: {OPEN}'\"!A;'"), str(err.value)


def test_a_string_continued_by_a_backslash_reads(tmp_path):
    path, _ = sample_edit(tmp_path, INV, 'cell_footprint : "inv";', 'cell_footprint : "in\\\n  v";')
    assert check_liberty_file(path).cells["sg13g2_inv_1"].footprint == "in\\\n  v"
