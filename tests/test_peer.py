"""CharLib beside OBRIN (not built: unmet.toml row charlib_peer). The peer
characterises a fixed sample of the nine cells (three cells, one of them
multi-input, 3 x 3) at the corner library's corner; the comparison's figures
are recomputed here from both Liberty files with OBRIN's reader, not the
comparison's own path. Not a gate on CharLib: a gate on the comparison."""
import json
from pathlib import Path

import numpy as np
import pytest

REPO = Path(__file__).resolve().parents[1]
LINE4 = REPO / "tests" / "cases" / "line4"
PEER_CELLS = ("sg13g2_inv_1", "sg13g2_buf_2", "sg13g2_nand2_2")


@pytest.mark.unmet("charlib_peer")
def test_charlib_beside_obrin_on_a_sample(tmp_path, obrin_cli):
    from obrin.liberty.lookup import lookup
    from obrin.liberty.reader import read_liberty_tables
    run = tmp_path / "peer"
    rc, out, err = obrin_cli(["peer", "charlib", LINE4, "--cells", ",".join(PEER_CELLS),
                              "--grid", "3x3", "--run-dir", run])
    assert rc == 0, f"obrin peer charlib exited {rc}: {err.strip()[-400:]}"
    cmp_ = json.loads((run / "compare.json").read_text())
    peer = read_liberty_tables(run / "charlib.lib", list(PEER_CELLS))
    ours = read_liberty_tables(run / "obrin.lib", list(PEER_CELLS))
    assert set(cmp_["cells"]) == set(PEER_CELLS)
    for cell, tables in cmp_["cells"].items():
        for key, fig in tables.items():
            pin, ttype = key.split("/")
            tp = peer.cells[cell].arc(pin).tables[ttype]
            to = ours.cells[cell].arc(pin).tables[ttype]
            rel = np.array([[abs(lookup(to, s, c) / v - 1) for c, v in zip(tp.index_2, row)]
                            for s, row in zip(tp.index_1, tp.values)])
            assert fig["median_rel"] == pytest.approx(float(np.median(rel)), abs=1e-4), (cell, key)
            assert fig["worst_rel"] == pytest.approx(float(rel.max()), abs=1e-4), (cell, key)
