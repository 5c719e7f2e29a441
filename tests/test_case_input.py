"""Case input (TOML) and the kit's technology LEF: every bad input is an error
that names the file, the line and the value; every range check has its
just-past-limit case on both sides."""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from obrin.geometry.case import CASES_DIR, builtin_case, load_case
from obrin.tomlfile import InputError
from obrin.kit import KitError, load_kit
from obrin.kit.corner import Corner
from obrin.kit.layers import LefError, read_tech_lef
from obrin.spec import limits

from corpus import corpus, expected_line

LINE4 = builtin_case("line4")
BASE = LINE4.read_text()


# --------------------------------------------------------------------- helpers

def variant(tmp_path: Path, old: str, new: str, name: str = "case.toml") -> Path:
    """The built-in case with one exact fragment replaced (it must occur once)."""
    assert BASE.count(old) == 1, f"fragment {old!r} occurs {BASE.count(old)} times in {LINE4}"
    path = tmp_path / name
    path.write_text(BASE.replace(old, new))
    return path


def line_of(path: Path, fragment: str) -> int:
    """1-based number of the only line of `path` holding `fragment`."""
    hits = [no for no, text in enumerate(path.read_text().splitlines(), 1) if fragment in text]
    assert len(hits) == 1, f"{fragment!r} on lines {hits} of {path}"
    return hits[0]


def lef_line(path: Path, layer: str) -> int:
    """Line of the `LAYER name` statement that opens a layer (not a via's LAYER ... ;)."""
    hits = [no for no, text in enumerate(path.read_text().splitlines(), 1)
            if text.strip() == f"LAYER {layer}"]
    assert len(hits) == 1, hits
    return hits[0]


def expect_error(path: Path, line_fragment: str, *in_message: str) -> str:
    """load_case fails with an InputError naming path:line and every `in_message`."""
    with pytest.raises(InputError) as err:
        load_case(path)
    msg = str(err.value)
    where = f"{path}:{line_of(path, line_fragment)}:"
    assert where in msg, f"'{where}' not in: {msg}"
    for text in in_message:
        assert text in msg, f"{text!r} not in: {msg}"
    return msg


# ------------------------------------------------------------ the built-in case

def test_builtin_case_loads():
    c = load_case(builtin_case("line4"))
    assert c.name == "line4" and c.kit == "sg13g2" and c.path == LINE4
    assert c.corner == Corner("mos_tt", "res_typ", 27.0, 1.2)
    assert (c.stages, c.interpolation) == (4, 4)
    assert (c.rppd_w_um, c.rppd_l_um) == (0.5, 0.5)
    assert (c.stage_cell, c.driver_cell, c.tap_buffer_cell) == ("sg13g2_buf_2", "sg13g2_buf_2",
                                                                 "sg13g2_inv_1")
    assert c.wires["stage_to_ladder"].layer == "Metal1"
    assert c.wires["stage_to_ladder"].length_um == 1.5
    assert c.wires["node_to_tap_buffer"].layer == "Metal2"
    assert c.node_names[:5] == ["t1", "t1_1", "t1_2", "t1_3", "t2"]
    assert len(c.node_names) == 13 and c.taps == ["t1", "t2", "t3", "t4"]
    # a folder is as good as its case.toml
    assert load_case(LINE4.parent).name == "line4"


def test_missing_builtin_case_names_it():
    with pytest.raises(InputError, match="no_such_case"):
        builtin_case("no_such_case")


def test_unreadable_file_names_it(tmp_path):
    path = tmp_path / "absent.toml"
    with pytest.raises(InputError, match=re.escape(str(path))):
        load_case(path)


# ------------------------------------------------------------------ bad input

@pytest.mark.parametrize("old,new,fragment,value", [
    ("temp_c = 27.0", "temp_c = 27.0.0", "temp_c = 27.0.0", "27.0.0"),     # bad number
    ("[corner]", "[corner", "[corner", "[corner"),                          # unclosed table
    ('name = "line4"', 'name = "line4', 'name = "line4', '"line4'),         # unclosed string
    ("vdd = 1.2", "vdd = 1.2\nvdd = 1.3", "vdd = 1.3", "vdd = 1.3"),        # key given twice
])
def test_toml_syntax_error(tmp_path, old, new, fragment, value):
    path = variant(tmp_path, old, new)
    expect_error(path, fragment, "TOML syntax error", value)


@pytest.mark.parametrize("old,new,fragment,value", [
    ("temp_c = 27.0", 'temp_c = "hot"', "temp_c", "'hot'"),
    ("stages = 4", "stages = 4.0", "stages = 4.0", "4.0"),                  # float for an int
    ("rppd_w_um = 0.5", "rppd_w_um = true", "rppd_w_um", "True"),          # bool is not a number
    ('stage_cell = "sg13g2_buf_2"', "stage_cell = 2", "stage_cell", "= 2"),
    ('mos = "mos_tt"', 'mos = ["mos_tt"]', "mos = ", "['mos_tt']"),
    ("length_um = 0.8", 'length_um = "0.8"', "ladder_link", "'0.8'"),      # inside an inline table
    ("ladder_link = { layer = \"Metal1\", length_um = 0.8 }", "ladder_link = 3",
     "ladder_link = 3", "= 3"),                                            # a wire that is no table
])
def test_wrong_type(tmp_path, old, new, fragment, value):
    path = variant(tmp_path, old, new)
    expect_error(path, fragment, value, "expected")


@pytest.mark.parametrize("old,new,fragment,value,why", [
    ("rppd_w_um = 0.5", "rppd_w_um = 0.4", "rppd_w_um", "0.4", "0.5-10 um wide: 0.5 um is the kit's minimum"),
    ("rppd_l_um = 0.5", "rppd_l_um = 0.1", "rppd_l_um", "0.1", "0.5-20 um long: 0.5 um is the kit's minimum"),
    ('mos = "mos_tt"', 'mos = "mos_xx"', "mos = ", "'mos_xx'", "cornerMOSlv.lib"),
    ('res = "res_typ"', 'res = "res_xyz"', "res = ", "'res_xyz'", "cornerRES.lib"),
    ('stage_wire_layer = "Metal2"', 'stage_wire_layer = "Metal6"', "stage_wire_layer", "'Metal6'",
     "not a routing layer"),
    ('stage_to_ladder = { layer = "Metal1"', 'stage_to_ladder = { layer = "Metal9"', "stage_to_ladder",
     "'Metal9'", "not a routing layer"),
    ('cell = "sg13g2_inv_1"', 'cell = "inv_1"', 'cell = "inv_1"', "'inv_1'",
     "cannot model it as the tap buffer"),
    ('wire_rc_source = "tech_lef"', 'wire_rc_source = "itf"', "wire_rc_source", "'itf'", "tech_lef"),
    ("rppd_l_um = 0.5", "rppd_l_um = inf", "rppd_l_um", "inf", "finite"),
    ("length_um = 3.0", "length_um = nan", "node_to_tap_buffer", "nan", "finite"),
])
def test_bad_value(tmp_path, old, new, fragment, value, why):
    path = variant(tmp_path, old, new)
    expect_error(path, fragment, value, why)


def test_unknown_wire_connection(tmp_path):
    path = variant(tmp_path, "[wires]\n",
                   '[wires]\nstage_to_moon = { layer = "Metal1", length_um = 1.0 }\n')
    expect_error(path, "stage_to_moon", "wires.stage_to_moon = {", "unknown connection")


def test_unknown_key_of_a_wire(tmp_path):
    path = variant(tmp_path, 'ladder_link = { layer = "Metal1", length_um = 0.8 }',
                   'ladder_link = { layer = "Metal1", length_um = 0.8, width_um = 0.3 }')
    expect_error(path, "ladder_link", "wires.ladder_link.width_um = 0.3", "unknown key")


def test_unknown_key_and_table(tmp_path):
    path = variant(tmp_path, "rppd_l_um = 0.5\n", "rppd_l_um = 0.5\nrppd_m = 2\n")
    expect_error(path, "rppd_m", "ladder.rppd_m = 2", "unknown key in [ladder]")
    path = variant(tmp_path, "[tap_buffer]", "[tap_bufer]", "t2.toml")
    expect_error(path, "[tap_bufer]", "tap_bufer = {", "unknown table")


@pytest.mark.parametrize("old,new,fragment,key", [
    ("vdd = 1.2\n", "", "[corner]", "corner.vdd"),
    ("stages = 4\n", "", "[line]", "line.stages"),
    ('ladder_link = { layer = "Metal1", length_um = 0.8 }', "", "[wires]", "wires.ladder_link.layer"),
    (", length_um = 1.5 }", " }", "stage_to_ladder", "wires.stage_to_ladder.length_um"),
])
def test_missing_key(tmp_path, old, new, fragment, key):
    path = variant(tmp_path, old, new)
    expect_error(path, fragment, "missing key", key)


def test_dotted_keys_are_located(tmp_path):
    """Keys written as a [wires.x] table or as dotted keys are found on their own line."""
    path = variant(tmp_path, 'stage_to_ladder = { layer = "Metal1", length_um = 1.5 }',
                   'stage_to_ladder.layer = "Metal7"\nstage_to_ladder.length_um = 1.5')
    expect_error(path, "Metal7", "'Metal7'")
    text = BASE.replace('stage_to_ladder = { layer = "Metal1", length_um = 1.5 }', "")
    text += '\n[wires.stage_to_ladder]\nlength_um = 1.5\nlayer = "Metal8"\n'
    path = tmp_path / "table.toml"
    path.write_text(text)
    expect_error(path, "Metal8", "'Metal8'")


# --------------------------------------------------- range checks, both sides

RANGES = [
    # (old text, template, passing value, failing value, Case attribute)
    ("rppd_w_um = 0.5", "rppd_w_um = {}", "0.5", "0.49", "rppd_w_um"),
    ("rppd_w_um = 0.5", "rppd_w_um = {}", "10.0", "10.01", "rppd_w_um"),
    ("rppd_l_um = 0.5", "rppd_l_um = {}", "0.5", "0.49", "rppd_l_um"),
    ("rppd_l_um = 0.5", "rppd_l_um = {}", "20.0", "20.01", "rppd_l_um"),
    ("stages = 4", "stages = {}", "2", "1", "stages"),
    ("stages = 4", "stages = {}", "64", "65", "stages"),
    ("interpolation = 4", "interpolation = {}", "1", "0", "interpolation"),
    ("interpolation = 4", "interpolation = {}", "16", "17", "interpolation"),
    ("temp_c = 27.0", "temp_c = {}", "-55.0", "-55.01", "corner.temp_c"),
    ("temp_c = 27.0", "temp_c = {}", "175.0", "175.01", "corner.temp_c"),
    ("vdd = 1.2", "vdd = {}", "0.8", "0.79", "corner.vdd"),
    ("vdd = 1.2", "vdd = {}", "1.65", "1.66", "corner.vdd"),
    ("input_slew_ps = 50.0", "input_slew_ps = {}", "1.0", "0.99", "input_slew_ps"),
    ("input_slew_ps = 50.0", "input_slew_ps = {}", "2500.0", "2500.01", "input_slew_ps"),
    ("load_ff = 5.0", "load_ff = {}", "0.0", "-1e-06", "tap_buffer_load_ff"),
    # bounded from below too: a load typed in farads is refused, not taken as 0 fF
    ("load_ff = 5.0", "load_ff = {}", "0.1", "0.099", "tap_buffer_load_ff"),
    ("load_ff = 5.0", "load_ff = {}", "0.1", "5e-15", "tap_buffer_load_ff"),
    ("load_ff = 5.0", "load_ff = {}", "300.0", "300.01", "tap_buffer_load_ff"),
    ("cell_pitch_um = 9.6", "cell_pitch_um = {}", "0.48", "0.479", "cell_pitch_um"),
    ("cell_pitch_um = 9.6", "cell_pitch_um = {}", "0.48", "9.6e-06", "cell_pitch_um"),
    ("cell_pitch_um = 9.6", "cell_pitch_um = {}", "100.0", "100.01", "cell_pitch_um"),
    ("length_um = 0.8", "length_um = {}", "0.1", "0.099", "wires.ladder_link"),
    ("length_um = 0.8", "length_um = {}", "0.1", "8e-07", "wires.ladder_link"),
    ("length_um = 0.8", "length_um = {}", "0.1", "0.0", "wires.ladder_link"),
    ("length_um = 0.8", "length_um = {}", "0.1", "-0.8", "wires.ladder_link"),
    ("length_um = 0.8", "length_um = {}", "100.0", "100.01", "wires.ladder_link"),
]


def _attr(case, attr):
    if attr.startswith("corner."):
        return getattr(case.corner, attr.split(".")[1])
    if attr.startswith("wires."):
        return case.wires[attr.split(".")[1]].length_um
    return getattr(case, attr)


@pytest.mark.parametrize("old,tmpl,good,bad,attr", RANGES,
                         ids=[f"{r[4]}:{r[2]}/{r[3]}" for r in RANGES])
def test_range_just_past_limit(tmp_path, old, tmpl, good, bad, attr):
    ok = load_case(variant(tmp_path, old, tmpl.format(good), "good.toml"))
    assert _attr(ok, attr) == pytest.approx(float(good), rel=0, abs=0)
    path = variant(tmp_path, old, tmpl.format(bad), "bad.toml")
    expect_error(path, tmpl.format(bad), bad)


def test_temperature_outside_spec_range_loads_but_is_extrapolation(tmp_path):
    """The kit's qualified range (spec.toml temp_min_c/temp_max_c) is not an input
    error, but a case outside it is flagged, just past each end."""
    lo, hi = limits()["temp_min_c"], limits()["temp_max_c"]
    for t, extrapolated in ((lo, False), (lo - 0.01, True), (hi, False), (hi + 0.01, True)):
        c = load_case(variant(tmp_path, "temp_c = 27.0", f"temp_c = {t!r}", f"t{t}.toml"))
        assert c.corner.temp_c == t
        assert c.corner.extrapolated is extrapolated, t


# ------------------------------------------------------------------------ kit

def test_nokit_is_refused_at_load_time_with_file_and_line(tmp_path):
    path = variant(tmp_path, 'kit = "sg13g2"', 'kit = "nokit"')
    msg = expect_error(path, 'kit = "nokit"', "case.kit = 'nokit'", "unknown process kit 'nokit'")
    assert "sg13g2" in msg.split("nokit")[-1]      # says what is supported
    expect_error(CASES_DIR / "nokit" / "case.toml", 'kit = "nokit"', "unknown process kit 'nokit'")
    with pytest.raises(KitError, match="'nokit'"):
        load_kit("nokit")
    with pytest.raises(KitError, match=r"^case\.toml:8: unknown process kit 'nokit'"):
        load_kit("nokit", where="case.toml:8")


def test_kit_needs_pdk_root(monkeypatch, tmp_path):
    assert load_kit().tech_lef.is_file()
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(KitError, match="PDK_ROOT"):
        load_kit()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match=re.escape(str(tmp_path / "ihp-sg13g2"))):
        load_kit()


def test_kit_corner_check_names_the_corner():
    kit = load_kit()
    kit.check_corner("mos_ss", "res_wcs")
    with pytest.raises(KitError, match="'mos_xx'"):
        kit.check_corner("mos_xx", "res_typ", "case.toml:9")
    with pytest.raises(KitError, match="'res_xx'"):
        kit.check_corner("mos_tt", "res_xx")


# -------------------------------------------------------------- technology LEF

@pytest.fixture(scope="module")
def tech_lef() -> Path:
    return load_kit().tech_lef


def test_tech_lef_values(tech_lef):
    lay = read_tech_lef(tech_lef)
    assert lay.source == tech_lef and lay.source.name == "sg13g2_tech.lef"
    assert lay.order == ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
    m1, m2 = lay.routing["Metal1"], lay.routing["Metal2"]
    assert m1.rpersq == pytest.approx(0.135) and m2.rpersq == pytest.approx(0.103)
    assert (m1.width_um, m2.width_um) == (0.16, 0.2)
    assert lay.via_ohms["Via1"] == pytest.approx(20.0)
    assert m1.r_per_um() == pytest.approx(0.135 / 0.16)
    # C per um at minimum width: CPERSQDIST * w + 2 * EDGECAPACITANCE (facts: ~0.069 / ~0.093 fF/um)
    assert m1.c_per_um() * 1e15 == pytest.approx(0.069, abs=0.001)
    assert m2.c_per_um() * 1e15 == pytest.approx(0.093, abs=0.001)
    assert lay.vias_between("Metal1", "Metal3") == ["Via1", "Via2"]
    assert lay.vias_between("Metal1", "Metal1") == []


def _lef_copy(tech_lef: Path, tmp_path: Path, edit) -> Path:
    path = tmp_path / "edited_tech.lef"
    path.write_text(edit(tech_lef.read_text()))
    return path


def _block(text: str, layer: str) -> tuple:
    """(start, end) offsets of LAYER `layer` .. END `layer`."""
    m = re.search(rf"^LAYER {layer}\n.*?^END {layer}$", text, re.S | re.M)
    assert m, layer
    return m.start(), m.end()


def _edit_layer(text: str, layer: str, old: str, new: str) -> str:
    a, b = _block(text, layer)
    body = text[a:b]
    assert old in body, (layer, old)
    return text[:a] + body.replace(old, new, 1) + text[b:]


def test_tech_lef_is_read_at_run_time(tech_lef, tmp_path):
    path = _lef_copy(tech_lef, tmp_path,
                     lambda t: _edit_layer(t, "Metal2", "RPERSQ 0.103", "RPERSQ 0.2"))
    lay = read_tech_lef(path)
    assert lay.routing["Metal2"].rpersq == 0.2 and lay.routing["Metal3"].rpersq == 0.103
    assert lay.source == path


def test_tech_lef_missing_rpersq_names_file_and_line(tech_lef, tmp_path):
    path = _lef_copy(tech_lef, tmp_path,
                     lambda t: _edit_layer(t, "Metal2", "RESISTANCE RPERSQ 0.103 ;", ""))
    with pytest.raises(LefError) as err:
        read_tech_lef(path)
    msg = str(err.value)
    assert f"{path}:{lef_line(path, 'Metal2')}:" in msg and "RPERSQ" in msg and "Metal2" in msg


def test_tech_lef_commented_rpersq_is_missing(tech_lef, tmp_path):
    path = _lef_copy(tech_lef, tmp_path,
                     lambda t: _edit_layer(t, "Metal1", "RESISTANCE RPERSQ 0.135 ;",
                                           "#RESISTANCE RPERSQ 0.135 ;"))
    with pytest.raises(LefError, match=rf"{re.escape(str(path))}:{lef_line(path, 'Metal1')}:"):
        read_tech_lef(path)


def test_tech_lef_zero_value_names_its_line(tech_lef, tmp_path):
    path = _lef_copy(tech_lef, tmp_path,
                     lambda t: _edit_layer(t, "Metal1", "EDGECAPACITANCE  3.16E-05", "EDGECAPACITANCE  0.0"))
    with pytest.raises(LefError) as err:
        read_tech_lef(path)
    msg = str(err.value)
    assert f"{path}:{line_of(path, 'EDGECAPACITANCE  0.0')}:" in msg and "0.0" in msg


def test_tech_lef_via_without_resistance(tech_lef, tmp_path):
    path = _lef_copy(tech_lef, tmp_path, lambda t: _edit_layer(t, "Via1", "RESISTANCE 20 ;", ""))
    with pytest.raises(LefError) as err:
        read_tech_lef(path)
    assert f"{path}:{lef_line(path, 'Via1')}:" in str(err.value)


def test_tech_lef_unreadable(tmp_path):
    with pytest.raises(LefError, match=re.escape(str(tmp_path / "none.lef"))):
        read_tech_lef(tmp_path / "none.lef")


# ------------------------------------------- the bad-case corpus (tests/cases/bad/case)

BAD_CASES = CASES_DIR / "bad" / "case"


CASE_CORPUS = corpus(BAD_CASES)


def test_case_corpus_is_there():
    names = {p.name for p, _ in CASE_CORPUS}
    # the faults, each in a file of its own
    for n in ("binary.toml", "gzip.toml", "latin1.toml", "cell_unknown.toml", "slew_huge.toml",
              "temp_absolute_zero.toml", "wire_1m.toml", "name_escapes.toml", "kit_unknown.toml",
              "mos_corner_unknown.toml", "vdd_high.toml"):
        assert n in names, n
    assert len(CASE_CORPUS) >= 50


@pytest.mark.parametrize("path,rx", CASE_CORPUS, ids=[p.name for p, _ in CASE_CORPUS])
def test_bad_case_is_refused_at_load(path, rx):
    """load_case: an InputError starting FILE:LINE: at the line the corpus names."""
    line = expected_line(path, rx)
    with pytest.raises(InputError) as err:
        load_case(path)
    msg = str(err.value)
    assert msg.startswith(f"{path}:{line}: "), msg
    assert re.search(rx, msg), f"/{rx}/ not in: {msg}"


@pytest.mark.parametrize("path,rx", CASE_CORPUS, ids=[p.name for p, _ in CASE_CORPUS])
def test_bad_case_stops_obrin_line_before_ngspice(path, rx, tmp_path, monkeypatch, capsys):
    """`obrin line BAD`: exit 1, FILE:LINE: and the regex, no traceback, no
    ngspice run started (run log and the runner both), nothing written."""
    from obrin.cli import main
    import obrin.spice.run as spice_run

    log = tmp_path / "spice.log"
    monkeypatch.setenv("OBRIN_SPICE_LOG", str(log))
    started = []
    monkeypatch.setattr(spice_run, "run_deck", lambda *a, **k: started.append(a) or 1 / 0)
    rc = main(["line", str(path), "--run-dir", str(tmp_path / "run"), "--lib-dir", str(tmp_path / "lib")])
    err = capsys.readouterr().err
    assert rc == 1, err
    assert f"{path}:{expected_line(path, rx)}: " in err and re.search(rx, err), err
    assert "Traceback" not in err
    assert not started and not log.exists()
    assert not (tmp_path / "run").exists() and not (tmp_path / "lib").exists()


# ---------------------------------------------------------- bytes that are not text

def test_bad_bytes_name_their_line(tmp_path):
    path = tmp_path / "case.toml"
    text = BASE.replace("vdd = 1.2", "vdd = 1.2 # \xb5V").encode("latin-1")
    path.write_bytes(text)
    no = BASE.splitlines().index("vdd = 1.2") + 1
    with pytest.raises(InputError, match=rf"^{re.escape(str(path))}:{no}: byte 0xb5 at column 13 "):
        load_case(path)
    path.write_bytes(BASE.encode() + b"\x00")
    nul = BASE.count("\n") + 1           # the line the NUL byte stands on
    with pytest.raises(InputError, match=rf"^{re.escape(str(path))}:{nul}: binary data \(a NUL byte"):
        load_case(path)
    # UTF-8 with a byte-order mark is still text
    path.write_bytes(b"\xef\xbb\xbf" + BASE.encode())
    assert load_case(path).name == "line4"


def test_a_file_too_large_to_be_a_case(tmp_path):
    from obrin.tomlfile import MAX_BYTES
    path = tmp_path / "case.toml"
    pad = "#" * 99 + "\n"
    path.write_text(BASE + pad * ((MAX_BYTES - len(BASE)) // len(pad)))
    assert path.stat().st_size <= MAX_BYTES
    assert load_case(path).name == "line4"
    path.write_text(BASE + pad * ((MAX_BYTES - len(BASE)) // len(pad) + 1))
    with pytest.raises(InputError, match=rf"^{re.escape(str(path))}:1: \d+ bytes: not a case file"):
        load_case(path)


# ------------------------------------------------------------ names and cells

@pytest.mark.parametrize("name,ok", [
    ("a" * 64, True), ("a" * 65, False), ("_x9", True), ("9x", False), ("line-4", False),
    ("bench", True), ("lib", True), ("wire", False), ("a.b", False), ("ä", False),
    ("sg13g2_buf_2", False), ("sg13g2", True),
])
def test_case_names(tmp_path, name, ok):
    path = variant(tmp_path, 'name = "line4"', f'name = "{name}"')
    if ok:
        assert load_case(path).name == name
    else:
        expect_error(path, "name = ", f"case.name = {name!r}", "not a plain name")


def test_role_cells_come_from_the_characterised_cells(monkeypatch):
    """A cell is refused in a role it cannot fill; add one to CELLS and it is taken."""
    from obrin.charz.cells import CELLS, CellSpec
    from obrin.geometry.case import role_cells
    assert role_cells("stage") == ["sg13g2_buf_2", "sg13g2_buf_8"] == role_cells("driver")
    assert role_cells("tap buffer") == ["sg13g2_inv_1", "sg13g2_inv_4"]
    monkeypatch.setitem(CELLS, "sg13g2_buf_4", CellSpec("sg13g2_buf_4", "X", "A", 4, 1e3))
    assert "sg13g2_buf_4" in role_cells("stage")


def test_role_cells_are_the_ones_a_current_source_model_takes():
    """Every one-input cell of CELLS fills a role but those in NO_CSM, and
    NO_CSM is right about the kit's netlist: split_cell takes every role
    cell and refuses every NO_CSM cell."""
    from obrin.charz.cells import CELLS
    from obrin.dcalc.csm import CsmError, split_cell
    from obrin.geometry.case import NO_CSM, ROLE_PINS, role_cells
    from obrin.kit.pdk import load_kit
    kit = load_kit()
    roles = {c for r in ROLE_PINS for c in role_cells(r)}
    assert set(NO_CSM) <= set(CELLS) and not roles & set(NO_CSM)
    for c in roles:
        inp, out = next(ROLE_PINS[r] for r in ROLE_PINS if c in role_cells(r))
        assert len(split_cell(kit, c, inp, out).stages) in (1, 2), c
    for c in NO_CSM:
        with pytest.raises(CsmError, match="not a two-stage buffer"):
            split_cell(kit, c, "A", CELLS[c].output)


def test_a_cell_without_a_current_source_model_is_refused(tmp_path):
    path = variant(tmp_path, 'stage_cell = "sg13g2_buf_2"', 'stage_cell = "sg13g2_dlygate4sd3_1"')
    expect_error(path, "stage_cell = ", "line.stage_cell = 'sg13g2_dlygate4sd3_1'",
                 "a one-stage inverter or a two-stage buffer (sg13g2_buf_2, sg13g2_buf_8)")


# --------------------------------------------- the spec's SDC, before any ngspice run

@pytest.mark.parametrize("old,new,fragment", [
    ("input_slew_ps = 50.0", "input_slew_ps = 50.001", "input_slew_ps"),
    ("input_slew_ps = 50.0", "input_slew_ps = 49.999", "input_slew_ps"),
    ("load_ff = 5.0", "load_ff = 5.001", "load_ff"),
])
def test_case_that_the_sdc_check_cannot_constrain(tmp_path, monkeypatch, capsys, old, new, fragment):
    """A case whose input slew or tap load differs from spec.toml [sdc] loads
    (--no-check answers it) but `obrin line` refuses it before any ngspice run."""
    from obrin.cli import main
    from obrin.geometry.case import check_spec_sdc
    from obrin.spec import load_spec

    sdc = load_spec()["sdc"]
    check_spec_sdc(load_case(LINE4), sdc)
    path = variant(tmp_path, old, new)
    case = load_case(path)
    with pytest.raises(InputError) as err:
        check_spec_sdc(case, sdc)
    where = f"{path}:{line_of(path, fragment)}: "
    assert str(err.value).startswith(where) and "spec.toml [sdc]" in str(err.value)
    log = tmp_path / "spice.log"
    monkeypatch.setenv("OBRIN_SPICE_LOG", str(log))
    rc = main(["line", str(path), "--run-dir", str(tmp_path / "run"), "--lib-dir", str(tmp_path / "lib")])
    err = capsys.readouterr().err
    assert rc == 1 and where in err and "Traceback" not in err
    assert not log.exists() and not (tmp_path / "lib").exists()


@pytest.mark.parametrize("old, new, fragment, key, want", [
    ("input_slew_ps = 50.0", "input_slew_ps = 60.0", "input_slew_ps", "line.input_slew_ps", "50"),
    ("load_ff = 5.0", "load_ff = 4.0", "load_ff", "tap_buffer.load_ff", "5"),
])
def test_obrin_check_and_obrin_line_agree_on_the_sdc(tmp_path, capsys, old, new, fragment, key, want):
    """`obrin check` refuses the case `obrin line` refuses, at the same line,
    and the message names the value to set here and the spec's to change."""
    from obrin.cli import main
    path = variant(tmp_path, old, new)
    where = f"{path}:{line_of(path, fragment)}: "
    rc = main(["check", str(path)])
    out = capsys.readouterr().out
    assert rc == 1 and where in out, out
    assert f"set {key} = {want} here, or [sdc]" in out and "obrin line --no-check" in out
    rc = main(["line", str(path), "--run-dir", str(tmp_path / "run"), "--lib-dir", str(tmp_path / "lib")])
    err = capsys.readouterr().err
    assert rc == 1 and where in err and f"set {key} = {want} here" in err


@pytest.mark.parametrize("kind", ("fifo", "device"))
def test_a_case_that_is_not_a_regular_file_is_refused_at_once(tmp_path, kind):
    """A FIFO as case.toml hung `obrin check` and `obrin line`; /dev/zero
    ended in MemoryError (issue 46, item 10): each is one sentence naming
    the file, without reading it."""
    import os
    import threading
    from obrin.geometry.case import load_case
    from obrin.tomlfile import InputError
    if kind == "fifo":
        path = tmp_path / "case.toml"
        os.mkfifo(path)
        want = "a FIFO, not a regular file"
    else:
        path = "/dev/zero"
        want = "a device, not a regular file"
    got = {}
    th = threading.Thread(target=lambda: got.update(e=_error(load_case, path, InputError)), daemon=True)
    th.start()
    th.join(10)
    assert not th.is_alive(), "load_case hung"
    assert got["e"] is not None and f"{path}:1: {want}: not a case file" in str(got["e"])


def _error(f, arg, kind):
    try:
        f(arg)
    except kind as e:
        return e
    return None
