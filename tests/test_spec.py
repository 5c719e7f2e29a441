"""What OBRIN writes and uses against the one spec file: SDC, SDF, derates and
thresholds, limits, corner-RC pairs."""
import re
from pathlib import Path

import pytest

from obrin.kit import load_kit
from obrin.kit.pdk import KitError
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
    assert lim["shipped_median_extracted_rel"] == 0.10 and lim["path_rel"] == 0.10
    assert lim["mc_sigma_rel"] == 0.10 and lim["mc_sigma_abs_ps"] == 0.3
    assert lim["jitter_rel"] == 0.10 and lim["extraction_rel"] == 0.10
    assert lim["supply_sens_rel"] == 0.05 and lim["supply_sens_abs_ps_per_v"] == 20.0
    assert (lim["temp_min_c"], lim["temp_max_c"]) == (-40.0, 125.0)


def test_speed_targets_are_the_issue_values():
    from obrin.bench import TARGETS
    sp = SPEC["speed"]
    assert sp == {"ratio_1ps_16": 100.0, "batch_ratio_1ps_16": 1000.0, "answer_scaling_64_over_16": 4.5,
                  "mc_ratio_16": 100.0}
    assert TARGETS == sp


def test_corner_rc_pairs():
    """The delay pairs and the crossed pairs, each exactly as the spec states
    them, every section one of the kit's; together every cornerMOSlv section
    with every cornerRES section, once."""
    pairs = [tuple(p) for p in SPEC["corners"]["pairs"]]
    assert pairs == [("mos_tt", "res_typ"), ("mos_ss", "res_wcs"), ("mos_ff", "res_bcs"),
                     ("mos_sf", "res_typ"), ("mos_fs", "res_typ")]
    cross = [tuple(p) for p in SPEC["corners"]["cross"]]
    assert cross == [("mos_tt", "res_bcs"), ("mos_tt", "res_wcs"), ("mos_ss", "res_typ"),
                     ("mos_ss", "res_bcs"), ("mos_ff", "res_typ"), ("mos_ff", "res_wcs"),
                     ("mos_sf", "res_bcs"), ("mos_sf", "res_wcs"), ("mos_fs", "res_bcs"),
                     ("mos_fs", "res_wcs")]
    assert not set(pairs) & set(cross) and len(set(pairs) | set(cross)) == len(MOS) * len(RES)
    assert SPEC["corners"]["wire_rc"] == "typical"
    kit = load_kit("sg13g2")
    mos = (kit.models_dir / "cornerMOSlv.lib").read_text()
    res = (kit.models_dir / "cornerRES.lib").read_text()
    for m, r in pairs + cross:
        assert re.search(rf"^\.lib\s+{m}\s*$", mos, re.M | re.I), m
        assert re.search(rf"^\.lib\s+{r}\s*$", res, re.M | re.I), r


def test_case_corner_is_a_spec_pair(line_run):
    c = line_run.case.corner
    assert [c.mos, c.res] in SPEC["corners"]["pairs"]


MOS = ("mos_tt", "mos_ss", "mos_ff", "mos_sf", "mos_fs")
RES = ("res_typ", "res_bcs", "res_wcs")


def _spec_without(monkeypatch, gone):
    """spec.toml as read, with the pair `gone` taken out of [corners] cross."""
    from obrin import spec as spec_mod
    planted = {**SPEC, "corners": {**SPEC["corners"],
                                   "cross": [p for p in SPEC["corners"]["cross"] if tuple(p) != gone]}}
    monkeypatch.setattr(spec_mod, "load_spec", lambda path=None: planted)


def test_kit_allows_exactly_the_spec_pairs_and_cross(monkeypatch):
    """Kit.check_corner, which the flow and the library run on every case,
    takes every pair of [corners] pairs and cross (all fifteen today), and
    refuses one the spec does not list, naming both sets."""
    kit = load_kit("sg13g2")
    for m in MOS:
        for r in RES:
            kit.check_corner(m, r, "case.toml")
    _spec_without(monkeypatch, ("mos_ss", "res_bcs"))
    kit.check_corner("mos_ss", "res_typ", "case.toml")
    with pytest.raises(KitError, match=r"^case.toml: corner mos = 'mos_ss' with res = 'res_bcs' "
                                       r"is not a pair of spec.toml \[corners\] pairs or cross "
                                       r"\(with mos_ss: res_wcs, res_typ\)"):
        kit.check_corner("mos_ss", "res_bcs", "case.toml")


def test_a_crossed_case_loads():
    """line4 at mos_ss with res_bcs (tests/cases/line4_ss_bcs) is read as it is written."""
    from obrin.geometry.case import load_case
    c = load_case(Path(__file__).parent / "cases" / "line4_ss_bcs").corner
    assert (c.mos, c.res, c.temp_c, c.vdd) == ("mos_ss", "res_bcs", 125.0, 1.08)


def test_a_case_off_the_spec_pairs_is_refused_naming_its_line(tmp_path, monkeypatch):
    """A case whose corner is two valid kit sections the spec lists in
    neither set (a spec with mos_tt / res_wcs taken out of cross): refused
    when the case is read, before any simulation, naming the case file and
    its res line."""
    from obrin.flow import run_line
    from obrin.geometry.case import builtin_case
    from obrin.tomlfile import InputError
    _spec_without(monkeypatch, ("mos_tt", "res_wcs"))
    text = builtin_case("line4").read_text()
    assert text.count('res = "res_typ"') == 1
    bad = tmp_path / "case.toml"
    bad.write_text(text.replace('res = "res_typ"', 'res = "res_wcs"'))
    no = text.splitlines().index('res = "res_typ"') + 1
    with pytest.raises(InputError, match=rf"^{re.escape(str(bad))}:{no}: corner.res = 'res_wcs': not "
                                         rf"paired with mos = 'mos_tt' in spec.toml \[corners\] pairs or "
                                         rf"cross \(with mos_tt: res_typ, res_bcs\)"):
        run_line(bad, run_dir=tmp_path / "run", lib_dir=tmp_path / "lib")
    assert not (tmp_path / "run").exists() and not (tmp_path / "lib").exists()


def test_planted_corner_pair_mismatch_is_caught(monkeypatch):
    """The pairs are read from the spec, not from a copy: dropping tt/typ
    from the spec refuses the built-in case; pairing tt with bcs moves the
    shipped-table comparison's corner."""
    from obrin import spec as spec_mod
    from obrin.charz.shipped import shipped_corner
    from obrin.geometry.case import builtin_case, load_case
    kit = load_kit("sg13g2")
    case = load_case(builtin_case("line4"))
    head = read_library_header(kit.shipped_liberty())
    kit.check_corner(case.corner.mos, case.corner.res, str(case.path))
    assert shipped_corner(head).res == dict(SPEC["corners"]["pairs"])["mos_tt"] == "res_typ"
    planted = {**SPEC, "corners": {**SPEC["corners"], "pairs": [["mos_tt", "res_bcs"], ["mos_ss", "res_wcs"]]}}
    monkeypatch.setattr(spec_mod, "load_spec", lambda path=None: planted)
    with pytest.raises(KitError, match=r"line4/case.toml:\d+: corner mos = 'mos_tt' with res = 'res_typ'"):
        kit.check_corner(case.corner.mos, case.corner.res, str(case.path))
    assert shipped_corner(head).res == "res_bcs"


def test_shipped_median_rel_is_read_from_the_spec(monkeypatch):
    """The shipped-table gate's limit is the spec's; a planted other value
    in the spec moves the gate."""
    from obrin import spec as spec_mod
    from obrin.charz.shipped import median_gate
    lim = SPEC["limits"]["shipped_median_rel"]
    assert median_gate([0.99 * lim])[1] and not median_gate([1.01 * lim])[1]
    planted = {**SPEC, "limits": {**SPEC["limits"], "shipped_median_rel": 0.5 * lim}}
    monkeypatch.setattr(spec_mod, "load_spec", lambda path=None: planted)
    assert not median_gate([0.99 * lim])[1]
    assert median_gate([0.49 * lim])[1]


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


def sdc_vs_spec(sdc: str, lib_path, case) -> list:
    """What the written SDC says against spec.toml [sdc], in SI units: a list of
    mismatches (empty when it holds)."""
    head = read_library_header(lib_path)
    out = []
    want_t = SPEC["sdc"]["input_transition_ps"] * 1e-12
    trans = [float(x) * head.time_scale for x in re.findall(r"set_input_transition\s+([0-9.eE+-]+)", sdc)]
    if len(trans) != 1 or abs(trans[0] - want_t) > 1e-6 * want_t:
        out.append(("set_input_transition", trans, want_t))
    want_c = SPEC["sdc"]["tap_buffer_load_ff"] * 1e-15
    loads = [float(x) * head.cap_scale for x in re.findall(r"set_load\s+(?:-pin_load\s+)?([0-9.eE+-]+)", sdc)]
    if len(loads) != len(case.node_names):
        out.append(("set_load count", len(loads), len(case.node_names)))
    out += [("set_load", c, want_c) for c in loads if abs(c - want_c) > 1e-6 * want_c]
    return out


def port_loads_vs_spec(sta_run, ports) -> list:
    """The load OpenSTA put on each output port against spec.toml [sdc]."""
    want = SPEC["sdc"]["tap_buffer_load_ff"] * 1e-15
    if set(sta_run.port_loads) != set(ports):
        return [("ports", sorted(sta_run.port_loads), sorted(ports))]
    return [(p, c, want) for p, c in sta_run.port_loads.items() if abs(c - want) > 1e-6 * want]


def output_ports(run) -> list:
    return [p for p, d in run.line.ports.items() if d == "output"]


def test_written_sdc_matches_spec(line_run):
    for sta_run in (line_run.sta, line_run.sta_own):
        sdc = (sta_run.run_dir / f"{line_run.case.name}.sdc").read_text()
        assert sdc_vs_spec(sdc, line_run.lib_path, line_run.case) == []
    assert line_run.case.input_slew_ps == SPEC["sdc"]["input_transition_ps"]
    assert line_run.case.tap_buffer_load_ff == SPEC["sdc"]["tap_buffer_load_ff"]


def test_opensta_saw_the_spec_loads(line_run):
    """Every output port (one per node), in both OpenSTA runs, carries the spec's load."""
    ports = output_ports(line_run)
    assert len(ports) == len(line_run.case.node_names)
    for sta_run in (line_run.sta, line_run.sta_own):
        assert port_loads_vs_spec(sta_run, ports) == []


TRIPLE = re.compile(r"\(([0-9.eE+-]+):([0-9.eE+-]+):([0-9.eE+-]+)\)")


def sdf_vs_spec(sdf: str) -> list:
    """Every (min:typ:max) of a written SDF against spec.toml [sdf_ocv]:
    min = early x typ and max = late x typ, to the file's 0.1 fs digits."""
    ocv = SPEC["sdf_ocv"]
    out, n = [], 0
    for m in TRIPLE.finditer(sdf):
        lo, typ, hi = (float(x) for x in m.groups())
        n += 1
        for what, got, f in (("min", lo, ocv["early"]), ("max", hi, ocv["late"])):
            if abs(got - f * typ) > 1.5e-4:      # ps: both fields rounded to 1e-4
                out.append((m.group(0), what, got, f * typ))
    return out if n else [("no triples", sdf[:200])]


def test_written_sdf_matches_spec(line_run):
    sdf = line_run.files["sdf"].read_text()
    assert len(TRIPLE.findall(sdf)) > 4 * len(line_run.case.node_names)
    assert sdf_vs_spec(sdf) == []


def test_sdf_ocv_is_read_and_checked():
    """The flow's SDF margin is the spec's; the writer refuses a margin that
    would put min above typ or max below it."""
    from obrin.sdf.writer import SdfError, check_ocv
    from obrin.spec import sdf_ocv
    ocv = SPEC["sdf_ocv"]
    assert sdf_ocv() == {"early": ocv["early"], "late": ocv["late"]}
    assert check_ocv(sdf_ocv()) == (ocv["early"], ocv["late"]) and check_ocv(None) == (1.0, 1.0)
    for bad in ({"early": 1.03, "late": 0.97}, {"early": 0.0, "late": 1.0}, {"early": 0.97}):
        with pytest.raises(SdfError, match="ocv"):
            check_ocv(bad)
