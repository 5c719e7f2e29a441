"""A corner's temperature and supply rounded to spec.toml's resolution when
a case or a point is read (issue 18, item 3): 27.0000001 C and 1.2000001 V
were the 27C / 1.2V library's folder, which then refused them as another
corner; -0.0 C got a -0C library of its own. Now they are that corner, and
`obrin check` says so; a step of the resolution is another corner."""
from pathlib import Path

import pytest

from obrin.geometry.case import load_case
from obrin.kit.pdk import load_kit
from obrin.library.store import library_name
from obrin.spec import load_spec, quantized
from obrin.sweep.grid import SweepPoint, grid, parse_point

REPO = Path(__file__).resolve().parents[1]
BASE = (REPO / "tests" / "cases" / "line4" / "case.toml").read_text()


def _case(tmp_path, temp: str, vdd: str) -> Path:
    p = tmp_path / f"c_{len(list(tmp_path.iterdir()))}.toml"
    p.write_text(BASE.replace("temp_c = 27.0", f"temp_c = {temp}").replace("vdd = 1.2", f"vdd = {vdd}"))
    return p


def test_the_resolution_is_the_specs():
    c = load_spec()["corners"]
    assert (c["temp_resolution_c"], c["vdd_resolution_v"]) == (0.01, 0.0001)


@pytest.mark.parametrize("temp, vdd, name", [
    ("27.0000001", "1.2", "mos_tt_res_typ_27C_1.2V"),
    ("26.9999999", "1.2000001", "mos_tt_res_typ_27C_1.2V"),
    ("27.004", "1.20004", "mos_tt_res_typ_27C_1.2V"),         # under half a step, each way
    ("27.01", "1.2", "mos_tt_res_typ_27.01C_1.2V"),           # a step: another corner
    ("27.0", "1.2001", "mos_tt_res_typ_27C_1.2001V"),
    ("-0.0", "1.2", "mos_tt_res_typ_0C_1.2V"),
    ("-0.004", "1.2", "mos_tt_res_typ_0C_1.2V"),
])
def test_a_case_is_read_at_the_resolution(tmp_path, temp, vdd, name):
    c = load_case(_case(tmp_path, temp, vdd))
    assert c.corner.name == name
    assert library_name(load_kit(), c.corner) == f"sg13g2_{name}"


def test_obrin_check_says_a_value_was_rounded(tmp_path, obrin_cli):
    p = _case(tmp_path, "27.0000001", "1.20000004")
    rc, out, err = obrin_cli(["check", str(p)])
    assert rc == 0
    assert f"{p}:13: note: corner.temp_c = 27.0000001 is taken as 27 C (spec.toml [corners] " \
           f"temp_resolution_c = 0.01 C)" in out + err
    assert "corner.vdd = 1.20000004 is taken as 1.2 V" in out + err
    rc, out, err = obrin_cli(["check", str(_case(tmp_path, "27.0", "1.2"))])
    assert "note: corner." not in out + err


def test_points_are_read_at_the_resolution():
    assert parse_point("mos_tt/1.2000001/27.0000001") == SweepPoint("mos_tt", "res_typ", 1.2, 27.0)
    assert parse_point("mos_tt/1.2/-0.0").temp_c == 0.0 and str(parse_point("mos_tt/1.2/-0.0").temp_c) == "0.0"
    assert grid(mos="mos_tt", vdd="1.20000001", temp="27.0000001") == [SweepPoint("mos_tt", "res_typ", 1.2, 27.0)]
    assert quantized(125.004, 1.07995) == (125.0, 1.08) and quantized(125.006, 1.0801) == (125.01, 1.0801)
