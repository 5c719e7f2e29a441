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
CHOSEN = REPO / "tests" / "cases" / "line16_chosen" / "case.toml"
EDGES = ("rise", "fall")


@pytest.mark.unmet("ladder_sizing_flat_dnl")
def test_the_chosen_sizing_meets_the_goal_under_mismatch(tmp_path_factory, obrin_cli, mc_lib):
    """The sizing `obrin size tests/cases/line16` chose (tests/cases/
    line16_chosen, from reports/size_line16) keeps max |DNL| under the goal
    on both edges in every Monte Carlo sample at its worst point
    (mos_fs, 1.32 V, -40 C), the answer's 30 samples with two of them checked
    in ngspice. The search itself and its ngspice check: tests/test_size.py
    on line4 in CI, reports/size_line16 on line16."""
    run = tmp_path_factory.mktemp("chosen") / "mc"
    rc, out, err = obrin_cli(["mc", CHOSEN, "--point", "mos_fs/1.32/-40", "--samples", "30", "--check", "2",
                              "--run-dir", run, "--lib-dir", mc_lib])
    doc = json.loads((run / "mc.json").read_text())
    worst = next(p for p in doc["points"] if p["point"] == "mos_fs_1.32V_-40C")
    assert worst["ok"], (worst["point"], worst.get("gates"))          # the checked samples agree
    assert rc in (0, 1), err[-400:]
    assert worst["summary"]["pred"]["both"]["yield"] == 1.0, worst["summary"]["pred"]["both"]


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
