"""The line through layout and sign-off (not built: unmet.toml row
layout_signoff): line4 placed and routed with the rppd ladder as a macro,
DRC and LVS clean with the kit's decks, and OBRIN's extraction of the routed
ladder nets held against OpenRCX's."""
import json
from pathlib import Path

import pytest

from obrin.spec import limits

REPO = Path(__file__).resolve().parents[1]
LINE4 = REPO / "tests" / "cases" / "line4"


@pytest.mark.unmet("layout_signoff")
def test_line4_layout_is_clean_and_its_extraction_agrees(tmp_path, obrin_cli):
    run = tmp_path / "layout"
    rc, out, err = obrin_cli(["layout", LINE4, "--run-dir", run])
    assert rc == 0, f"obrin layout exited {rc}: {err.strip()[-400:]}"
    s = json.loads((run / "signoff.json").read_text())
    assert s["drc"]["violations"] == 0, s["drc"]
    assert s["lvs"]["clean"] is True, s["lvs"]
    rel = limits()["extraction_rel"]
    for net, row in s["extraction"].items():
        assert abs(row["obrin_total_c_f"] / row["openrcx_total_c_f"] - 1) <= rel, (net, row)
        for pin, d in row["elmore_s"].items():
            assert abs(d["obrin"] / d["openrcx"] - 1) <= rel, (net, pin, d)
