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
              "gzip", "latin1"):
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
