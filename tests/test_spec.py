"""What OBRIN writes against the one spec file: SDC, derates and thresholds,
limits, corner-RC pairs."""
import re

import pytest

from obrin.kit import load_kit
from obrin.liberty import read_library_header
from obrin.spec import load_spec

SPEC = load_spec()


def test_limits_are_the_issue_values():
    lim = SPEC["limits"]
    assert lim["node_rel"] == 0.05 and lim["node_abs_ps"] == 2.0
    assert lim["driver_rel"] == 0.05 and lim["driver_abs_ps"] == 2.0
    assert lim["dnl_inl_abs_lsb"] == 0.1
    assert lim["answer_node_abs_ps"] == 0.5 and lim["solver_abs_ps"] == 0.05
    assert lim["sta_rel"] == 0.10
    assert lim["shipped_median_rel"] == 0.25
    assert (lim["temp_min_c"], lim["temp_max_c"]) == (-40.0, 125.0)


def test_speed_targets_are_the_issue_values():
    from obrin.bench import TARGETS
    sp = SPEC["speed"]
    assert sp == {"ratio_1ps_16": 100.0, "batch_ratio_1ps_16": 1000.0, "answer_scaling_64_over_16": 4.5}
    assert TARGETS == sp


def test_corner_rc_pairs():
    pairs = [tuple(p) for p in SPEC["corners"]["pairs"]]
    assert pairs == [("mos_tt", "res_typ"), ("mos_ss", "res_wcs"), ("mos_ff", "res_bcs"),
                     ("mos_sf", "res_typ"), ("mos_fs", "res_typ")]
    assert SPEC["corners"]["wire_rc"] == "typical"
    kit = load_kit("sg13g2")
    mos = (kit.models_dir / "cornerMOSlv.lib").read_text()
    res = (kit.models_dir / "cornerRES.lib").read_text()
    for m, r in pairs:
        assert re.search(rf"^\.lib\s+{m}\s*$", mos, re.M | re.I), m
        assert re.search(rf"^\.lib\s+{r}\s*$", res, re.M | re.I), r


def test_case_corner_is_a_spec_pair(line_run):
    c = line_run.case.corner
    assert [c.mos, c.res] in SPEC["corners"]["pairs"]


def test_derates_and_thresholds_from_the_shipped_header_match_spec():
    kit = load_kit("sg13g2")
    head = read_library_header(kit.shipped_liberty())
    d = SPEC["derate"]
    assert head.slew_derate_from_library == d["slew_derate_from_library"]
    for k, v in head.thresholds.items():
        assert v == d[k], k


def test_written_liberty_carries_the_spec_derates(line_run):
    head = read_library_header(line_run.lib_path)
    d = SPEC["derate"]
    assert head.slew_derate_from_library == d["slew_derate_from_library"]
    for k, v in head.thresholds.items():
        assert v == d[k], k


def test_written_sdc_matches_spec(line_run):
    sdc = (line_run.sta.run_dir / f"{line_run.case.name}.sdc").read_text()
    head = read_library_header(line_run.lib_path)
    t = float(re.search(r"set_input_transition\s+([0-9.eE+-]+)", sdc).group(1))
    assert t * head.time_scale == pytest.approx(SPEC["sdc"]["input_transition_ps"] * 1e-12, rel=1e-6, abs=1e-17)
    loads = [float(x) for x in re.findall(r"set_load\s+(?:-pin_load\s+)?([0-9.eE+-]+)", sdc)]
    assert len(loads) == len(line_run.case.node_names)
    for c in loads:
        assert c * head.cap_scale == pytest.approx(SPEC["sdc"]["tap_buffer_load_ff"] * 1e-15, rel=1e-6, abs=1e-21)
    assert line_run.case.input_slew_ps == SPEC["sdc"]["input_transition_ps"]
    assert line_run.case.tap_buffer_load_ff == SPEC["sdc"]["tap_buffer_load_ff"]


def test_opensta_saw_the_spec_loads(line_run):
    for port, c in line_run.sta.port_loads.items():
        assert c == pytest.approx(SPEC["sdc"]["tap_buffer_load_ff"] * 1e-15, rel=1e-6, abs=1e-21), port
