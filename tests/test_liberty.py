"""Liberty reading, writing, lookup, and the tools' view of OBRIN's library.

Uses the committed sample (written by obrin.charz.sample) and the shipped
library's header; no simulation here (test_charz.py characterises).
"""
import copy
import re

import numpy as np
import pytest

from obrin.charz.cells import CELLS
from obrin.charz.sample import sample_path
from obrin.kit.pdk import load_kit
from obrin.liberty.lookup import bilinear, inside, lookup
from obrin.liberty.model import TABLE_TYPES, THRESHOLD_NAMES, Table, unit_scale
from obrin.liberty.parse import LibertyError, parse_text
from obrin.liberty.reader import read_library_header, read_liberty_tables
from obrin.liberty.verify import sta_pin_timing, sta_read_liberty, yosys_read_liberty
from obrin.liberty.writer import liberty_text, write_liberty

SAMPLE = sample_path()


@pytest.fixture(scope="module")
def kit():
    return load_kit()


@pytest.fixture(scope="module")
def sample():
    return read_liberty_tables(SAMPLE)


# --- parse and header --------------------------------------------------------

def test_shipped_header_read_as_written(kit):
    h = read_library_header(kit.shipped_liberty("sg13g2_stdcell_typ_1p20V_25C"))
    text = kit.shipped_liberty("sg13g2_stdcell_typ_1p20V_25C").read_text()
    assert h.delay_model == "table_lookup"
    assert f'time_unit : "{h.time_unit}"' in text
    assert h.time_scale == pytest.approx(1e-9, rel=1e-9, abs=1e-20) and h.cap_scale == pytest.approx(1e-12, rel=1e-9, abs=1e-23)
    assert h.voltage_scale == pytest.approx(1.0)
    for n in THRESHOLD_NAMES:
        assert f"{n} : {h.thresholds[n]:g};" in text
    assert f"slew_derate_from_library : {h.slew_derate_from_library:g};" in text
    assert h.slew_thresholds("rise") == (0.2, 0.8) and h.input_threshold("fall") == 0.5
    assert h.table_slew(60e-12) == pytest.approx(60e-12 / h.slew_derate_from_library, rel=1e-9, abs=1e-21)


def test_unit_scale():
    assert unit_scale(1, "ns", "s") == pytest.approx(1e-9, rel=1e-9, abs=1e-20)
    assert unit_scale(1, "pf", "f") == pytest.approx(1e-12, rel=1e-9, abs=1e-23)
    assert unit_scale(1, "ff", "f") == pytest.approx(1e-15, rel=1e-9, abs=1e-26)
    with pytest.raises(LibertyError):
        unit_scale(1, "xs", "s")
    with pytest.raises(LibertyError):
        unit_scale(1, "ns", "f")


def test_parse_errors_name_file_and_line():
    with pytest.raises(LibertyError, match=r"bad\.lib:3"):
        parse_text("library (x) {\n  a : 1;\n  cell (c) { b : }\n}\n", "bad.lib")
    with pytest.raises(LibertyError, match="ends inside"):
        parse_text("library (x) {\n cell (c) {\n", "cut.lib")


def test_missing_header_attribute_is_an_error(tmp_path):
    text = SAMPLE.read_text().replace("  slew_derate_from_library : 1;\n", "")
    (tmp_path / "x.lib").write_text(text)
    with pytest.raises(LibertyError, match="slew_derate_from_library"):
        read_library_header(tmp_path / "x.lib")


def test_shipped_tables_read(kit):
    ref = read_liberty_tables(kit.shipped_liberty(), ["sg13g2_inv_1", "sg13g2_nor2_1"])
    inv = ref.cells["sg13g2_inv_1"]
    t = inv.arc("A").tables["cell_rise"]
    assert t.values.shape == (7, 7)
    assert t.index_1[0] == pytest.approx(0.0186e-9, rel=1e-9, abs=1e-21)
    assert t.index_2[-1] == pytest.approx(0.3e-12, rel=1e-9, abs=1e-24)
    assert t.values[0, 0] == pytest.approx(0.0205647e-9, rel=1e-9, abs=1e-21)
    assert inv.pins["A"].rise_capacitance == pytest.approx(0.0029192e-12, rel=1e-9, abs=1e-24)
    assert [a.related_pin for a in ref.cells["sg13g2_nor2_1"].outputs[0].timing] == ["A", "B"]


# --- lookup ------------------------------------------------------------------

def test_bilinear_grid_points_lines_and_extrapolation():
    i1, i2 = np.array([1.0, 2.0, 4.0]), np.array([10.0, 20.0])
    v = np.array([[1.0, 3.0], [2.0, 5.0], [6.0, 7.0]])
    for a in range(3):
        for b in range(2):
            assert bilinear(i1, i2, v, i1[a], i2[b]) == pytest.approx(v[a, b])
    assert bilinear(i1, i2, v, 1.5, 10.0) == pytest.approx(1.5)
    assert bilinear(i1, i2, v, 3.0, 15.0) == pytest.approx(0.25 * (2 + 5 + 6 + 7))
    # beyond the last index the edge interval is extended linearly
    assert bilinear(i1, i2, v, 5.0, 20.0) == pytest.approx(7.0 + (7.0 - 5.0) / 2.0)
    t = Table(i1, i2, v)
    assert inside(t, 3.0, 15.0) and not inside(t, 5.0, 15.0)
    assert lookup(t, 2.0, 20.0) == pytest.approx(5.0)
    with pytest.raises(LibertyError):
        bilinear(i1[::-1], i2, v, 1.0, 10.0)


# --- writer round trip ---------------------------------------------------------

def test_round_trip(sample, tmp_path):
    path = write_liberty(sample, tmp_path / "rt.lib")
    back = read_liberty_tables(path)
    assert list(back.cells) == list(sample.cells)
    for name, cell in sample.cells.items():
        other = back.cells[name]
        assert other.area == pytest.approx(cell.area)
        for pin in cell.pins.values():
            o = other.pins[pin.name]
            assert (o.direction, o.function) == (pin.direction, pin.function)
            for k in ("capacitance", "rise_capacitance", "fall_capacitance", "max_capacitance"):
                if getattr(pin, k) is not None:
                    assert getattr(o, k) == pytest.approx(getattr(pin, k), rel=1e-5, abs=1e-21)
            for arc, oarc in zip(pin.timing, o.timing):
                assert (oarc.related_pin, oarc.timing_sense) == (arc.related_pin, arc.timing_sense)
                for kind in TABLE_TYPES:
                    a, b = arc.tables[kind], oarc.tables[kind]
                    np.testing.assert_allclose(b.index_1, a.index_1, rtol=1e-5)
                    np.testing.assert_allclose(b.index_2, a.index_2, rtol=1e-5)
                    np.testing.assert_allclose(b.values, a.values, rtol=1e-5)


def test_sample_content(sample, kit):
    """The sample carries what STA and synthesis need, in Liberty's names and
    the shipped units, with index sizes of 4 x 4 or more, not the shipped ones,
    for every characterised cell (obrin/charz/cells.py CELLS)."""
    text = SAMPLE.read_text()
    for needed in ("delay_model : table_lookup;", 'time_unit : "1ns";',
                   "capacitive_load_unit (1, pf);", "operating_conditions (",
                   "default_operating_conditions", "lu_table_template (", "nom_voltage : 1.2;",
                   "timing_type : combinational;"):
        assert needed in text
    shipped = read_liberty_tables(kit.shipped_liberty(), list(sample.cells))
    assert set(sample.cells) == set(CELLS) and len(CELLS) == 9
    for name, cell in sample.cells.items():
        assert cell.area == pytest.approx(shipped.cells[name].area, rel=1e-6, abs=1e-9)
        assert cell.outputs[0].function is not None
        assert all(p.direction in ("input", "output") for p in cell.pins.values())
        for arc in cell.outputs[0].timing:
            for kind in TABLE_TYPES:
                t = arc.tables[kind]
                assert t.values.shape[0] >= 4 and t.values.shape[1] >= 4
                ref = shipped.cells[name].arcs(arc.related_pin)[0].tables[kind]
                assert not np.array_equal(t.index_2, ref.index_2)
                assert np.all(t.values > 0)
                # delay and transition grow with load at every slew
                assert np.all(np.diff(t.values, axis=1) > 0)
            np.testing.assert_allclose(arc.tables["cell_rise"].index_2,
                                       CELLS[name].load_index(), rtol=1e-5)


def test_writer_refuses_missing_table(sample):
    broken = copy.deepcopy(sample)
    del broken.cells["sg13g2_inv_1"].arc("A").tables["cell_fall"]
    with pytest.raises(LibertyError, match="cell_fall"):
        liberty_text(broken)


# --- the tools ---------------------------------------------------------------

def test_opensta_reads_sample_cleanly(tmp_path):
    r = sta_read_liberty(SAMPLE, tmp_path)
    assert r.clean, r.output


def test_opensta_check_catches_a_warning(tmp_path):
    bad = tmp_path / "bad.lib"
    bad.write_text(SAMPLE.read_text().replace("timing_sense : positive_unate;",
                                              "timing_sense : sideways;", 1))
    r = sta_read_liberty(bad, tmp_path)
    assert not r.clean and any("timing_sense" in p for p in r.problems)


@pytest.mark.parametrize("lib_only", [True, False])
def test_yosys_reads_sample_cleanly(tmp_path, lib_only):
    r = yosys_read_liberty(SAMPLE, tmp_path, lib_only=lib_only)
    assert r.clean, r.output
    assert f"Imported {len(CELLS)} cell types" in r.output


@pytest.mark.parametrize("lib_only", [True, False])
def test_yosys_check_catches_missing_direction(tmp_path, lib_only):
    bad = tmp_path / "nodir.lib"
    bad.write_text(SAMPLE.read_text().replace("direction : input;", ""))
    assert not yosys_read_liberty(bad, tmp_path, lib_only=lib_only).clean


def test_yosys_abc_maps_onto_sample(tmp_path):
    """abc needs a buffer, three cell classes and tables beyond 2x2. The run
    goes through obrin.synth's runner: a short TMPDIR of its own, so a cached
    copy of an older sample at this path is never read."""
    from obrin.files import tool_word
    from obrin.synth.yosys import run_yosys
    (tmp_path / "beh.v").write_text(
        "module top(input a, b, c, output y);\n  assign y = ~(a | b) & c;\nendmodule\n")
    lib = tool_word(SAMPLE, tmp_path)      # the checkout's name may hold a space
    log = run_yosys(f"read_verilog beh.v\nsynth -top top\nabc -liberty {lib}\n"
                    f"stat -liberty {lib}\n", tmp_path, "abc_sample")
    assert re.search(r"^\s+\d+\s+[\d.]+\s+sg13g2_nor2_1$", log.read_text(), re.M)   # in the stat


def test_opensta_timing_equals_table_lookup(sample, tmp_path):
    """OpenSTA on a lumped-C netlist must give the table values our lookup
    gives: same units, index order, rise/fall pin caps and interpolation; its
    max arrivals load a net with the top of each pin's capacitance range."""
    verilog = ("module top (a, b, y, z);\n  input a, b; output y, z;\n  wire n1;\n"
               "  sg13g2_buf_2 u1 (.A(a), .X(n1));\n  sg13g2_inv_1 u2 (.A(n1), .Y(y));\n"
               "  sg13g2_nor2_1 u3 (.A(n1), .B(b), .Y(z));\nendmodule\n")
    s_in, c_y, c_z = 40e-12, 20e-15, 10e-15
    sta = sta_pin_timing(SAMPLE, tmp_path, verilog, "top", s_in, {"y": c_y, "z": c_z},
                         ["u1/X", "u2/Y", "u3/Y"])
    buf, inv, nor = (sample.cells[c] for c in ("sg13g2_buf_2", "sg13g2_inv_1", "sg13g2_nor2_1"))
    n1 = {e: getattr(inv.pins["A"], f"{e}_capacitance_range")[1]
          + getattr(nor.pins["A"], f"{e}_capacitance_range")[1] for e in ("rise", "fall")}
    mean = {e: getattr(inv.pins["A"], f"{e}_capacitance") + getattr(nor.pins["A"], f"{e}_capacitance")
            for e in ("rise", "fall")}
    for e in ("rise", "fall"):
        t = buf.arc("A").tables
        d = lookup(t[f"cell_{e}"], s_in, n1[e])
        s = lookup(t[f"{e}_transition"], s_in, n1[e])
        assert sta["u1/X"][f"arrival_{e}"] == pytest.approx(d, rel=2e-3, abs=1e-15)
        # the range matters here: the mean C would be more than the 2e-3 away
        assert sta["u1/X"][f"arrival_{e}"] != pytest.approx(lookup(t[f"cell_{e}"], s_in, mean[e]),
                                                            rel=2e-3, abs=1e-15)
        assert sta["u1/X"][f"slew_{e}"] == pytest.approx(s, rel=2e-3, abs=1e-15)
        o = "fall" if e == "rise" else "rise"     # both loads invert
        for pin, cell, c in (("u2/Y", inv, c_y), ("u3/Y", nor, c_z)):
            t2 = cell.arc("A").tables
            d2 = lookup(t2[f"cell_{o}"], sta["u1/X"][f"slew_{e}"], c)
            assert sta[pin][f"arrival_{o}"] == pytest.approx(sta["u1/X"][f"arrival_{e}"] + d2,
                                                             rel=2e-3, abs=1e-15)


# --- CCS ----------------------------------------------------------------------------

@pytest.mark.unmet("ccs_liberty_nine_cells")
def test_ccs_output_current_in_every_timing_group(line_run):
    """The current-source models in Liberty's own words: every timing group
    of the nine cells in the corner library's Liberty carries
    output_current_rise and output_current_fall, under a library that maps
    VDD (voltage_map), which OpenSTA's ccs_ceff and prima need."""
    from obrin.liberty.parse import parse_file
    lib = parse_file(line_run.lib_path)
    assert "voltage_map" in lib.complex, "no voltage_map (VDD, ...) in the library group"
    missing = []
    for cell in CELLS:
        g = lib.one("cell", cell)
        assert g is not None, cell
        for pin in g.sub("pin"):
            for t in pin.sub("timing"):
                for kind in ("output_current_rise", "output_current_fall"):
                    if t.one(kind) is None:
                        missing.append(f"{cell}/{pin.name} from {t.attrs.get('related_pin')} "
                                       f"{t.attrs.get('when', '')} {kind}")
    assert not missing, f"{len(missing)} CCS groups missing, e.g. {missing[:4]}"


def test_liberty_names_read_as_the_kits_do():
    """-40 C is m40C (as sg13g2_stdcell_fast_1p32V_m40C.lib), not _40C, which
    reads as +40 C; +40 C stays 40C; a decimal point is p."""
    from obrin.kit.corner import Corner
    from obrin.liberty.writer import liberty_name
    from obrin.library.store import liberty_file_name
    from obrin.kit.pdk import load_kit
    kit = load_kit()
    cold, warm = Corner("mos_ff", "res_bcs", -40.0, 1.32), Corner("mos_ff", "res_bcs", 40.0, 1.32)
    assert liberty_file_name(kit, cold) == "obrin_sg13g2_mos_ff_res_bcs_m40C_1p32V.lib"
    assert liberty_file_name(kit, warm) == "obrin_sg13g2_mos_ff_res_bcs_40C_1p32V.lib"
    assert liberty_name("a-b.c") == "a_bpc"
