"""The brief's next release, not built (unmet.toml rows ladder_sizing_flat_dnl,
cycle_jitter_thermal_noise, supply_sensitivity_per_tap). Each test is the
figure the user will judge it by, asked through the command a user would
type; every reference is an ngspice run of the project's own."""
import json
from pathlib import Path

import pytest

from obrin.spec import goal_lsb, limits

REPO = Path(__file__).resolve().parents[1]
LINE4 = REPO / "tests" / "cases" / "line4"
LINE16 = REPO / "tests" / "cases" / "line16"
EDGES = ("rise", "fall")


@pytest.mark.unmet("ladder_sizing_flat_dnl")
def test_sized_ladder_meets_the_dnl_goal(tmp_path, obrin_cli):
    """`obrin size` sizes the ladder's rppd widths at equal length so the
    every-fourth-bin drop flattens; the sized line, checked against its own
    ngspice run, has max |DNL| under the goal on both edges."""
    from obrin.geometry.case import load_case
    rc, out, err = obrin_cli(["size", LINE16, "--run-dir", tmp_path / "size"])
    assert rc == 0, f"obrin size exited {rc}: {err.strip()[-400:]}"
    sized = tmp_path / "size" / "case.toml"
    assert load_case(sized).rppd_l_um == load_case(LINE16).rppd_l_um
    rc, out, err = obrin_cli(["line", sized, "--run-dir", tmp_path / "line"])
    assert rc == 0, err
    m = json.loads((tmp_path / "line" / "metrics.json").read_text())
    for e in EDGES:
        worst = max(abs(x) for x in m[e]["dnl_lsb"]["spice"])
        assert worst < goal_lsb(), (e, worst)


@pytest.mark.unmet("cycle_jitter_thermal_noise")
def test_cycle_jitter_against_ngspice_noise(tmp_path, obrin_cli):
    """Every tap's jitter from thermal noise (the noise voltage at the
    crossing over the edge's slew rate) against ngspice `.noise` of the same
    line."""
    rc, out, err = obrin_cli(["jitter", LINE4, "--run-dir", tmp_path / "jitter"])
    assert rc == 0, f"obrin jitter exited {rc}: {err.strip()[-400:]}"
    j = json.loads((tmp_path / "jitter" / "jitter.json").read_text())
    rel = limits()["jitter_rel"]
    for e in EDGES:
        for node, row in j[e].items():
            assert row["spice_fs"] > 0, (e, node)
            assert abs(row["pred_fs"] - row["spice_fs"]) <= rel * row["spice_fs"], (e, node, row)


@pytest.mark.unmet("supply_sensitivity_per_tap")
def test_supply_sensitivity_per_tap(tmp_path, obrin_cli):
    """Every tap's d(arrival)/d(VDD) against ngspice runs of the whole line
    at VDD +- 1 %."""
    rc, out, err = obrin_cli(["supply", LINE4, "--run-dir", tmp_path / "supply"])
    assert rc == 0, f"obrin supply exited {rc}: {err.strip()[-400:]}"
    s = json.loads((tmp_path / "supply" / "supply.json").read_text())
    lim = limits()
    for e in EDGES:
        for node, row in s[e].items():
            tol = max(lim["supply_sens_rel"] * abs(row["spice_ps_per_v"]), lim["supply_sens_abs_ps_per_v"])
            assert abs(row["pred_ps_per_v"] - row["spice_ps_per_v"]) <= tol, (e, node, row)
