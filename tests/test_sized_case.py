"""A sized ladder as a case (issue 28): rppd widths and lengths per position
within a tap gap, dummy stages at each end (the ladder and the tap loads,
neither taps nor in LSB, DNL or INL), the first and the last physical
stage's cells. Every new field bounded on both sides, each with its reason;
the network built from it read back resistor by resistor; then line4_sized
through `obrin line` against ngspice, every gate."""
from __future__ import annotations

import json
import re
from pathlib import Path

import pytest

from obrin.geometry.case import load_case
from obrin.tomlfile import InputError

REPO = Path(__file__).resolve().parents[1]
SIZED4 = REPO / "tests" / "cases" / "line4_sized"
SIZED16 = REPO / "tests" / "cases" / "line16_sized"
BASE = (SIZED4 / "case.toml").read_text()


def variant(tmp_path: Path, old: str, new: str) -> Path:
    assert old in BASE, old
    p = tmp_path / "case.toml"
    p.write_text(BASE.replace(old, new, 1))
    return p


def refused(path: Path, *fragments) -> str:
    with pytest.raises(InputError) as e:
        load_case(path)
    msg = str(e.value)
    assert msg.startswith(f"{path}:"), msg
    for f in fragments:
        assert f in msg, (f, msg)
    return msg


WIDTHS = "rppd_w_um = [0.6, 0.9, 0.7, 0.5]"


@pytest.mark.parametrize("ok, bad, field", [
    ("dummies = 0", "dummies = -1", "dummies"),
    ("dummies = 8", "dummies = 9", "dummies"),
    ("rppd_w_um = [0.5, 0.9, 0.7, 0.5]", "rppd_w_um = [0.49, 0.9, 0.7, 0.5]", "rppd_w_um"),
    ("rppd_w_um = [0.6, 0.9, 0.7, 10.0]", "rppd_w_um = [0.6, 0.9, 0.7, 10.01]", "rppd_w_um"),
])
def test_each_bound_from_both_sides(tmp_path, ok, bad, field):
    """The value at the bound loads; just past it is refused, naming file,
    line, key and value, with the bound's reason."""
    old = "dummies = 2" if field == "dummies" else WIDTHS
    load_case(variant(tmp_path, old, ok))
    path = variant(tmp_path, old, bad)
    why = "extra stages at each end" if field == "dummies" else "0.5-10 um wide: 0.5 um is the kit's minimum"
    msg = refused(path, f"line.{field} = " if field == "dummies" else "ladder.rppd_w_um = ", why)
    line = next(k for k, l in enumerate(path.read_text().splitlines(), 1) if l.startswith(field))
    assert msg.startswith(f"{path}:{line}: ")


@pytest.mark.parametrize("text, said", [
    ("rppd_w_um = [0.6, 0.9, 0.7]", "a list of 3 sizes for interpolation = 4"),
    ("rppd_w_um = [0.6, 0.9, 0.7, 0.5, 0.5]", "a list of 5 sizes for interpolation = 4"),
    ("rppd_w_um = [0.6, \"0.9\", 0.7, 0.5]", "position 2: '0.9' is not a finite number"),
    ("rppd_w_um = [0.6, 0.9, true, 0.5]", "position 3: True is not a finite number"),
    ("rppd_w_um = [0.6, 0.9, 0.7, nan]", "position 4: nan is not a finite number"),
    ("rppd_w_um = []", "a list of 0 sizes"),
])
def test_a_list_of_sizes_is_one_a_position(tmp_path, text, said):
    refused(variant(tmp_path, WIDTHS, text), "ladder.rppd_w_um = ", said)


def test_lengths_are_a_list_too_and_bounded(tmp_path):
    c = load_case(variant(tmp_path, "rppd_l_um = 0.5 ", "rppd_l_um = [0.5, 1.0, 0.5, 20.0]"))
    assert c.rppd_sizes == [(0.6, 0.5), (0.9, 1.0), (0.7, 0.5), (0.5, 20.0)]
    refused(variant(tmp_path, "rppd_l_um = 0.5 ", "rppd_l_um = [0.5, 1.0, 0.5, 20.01]"),
            "position 4: 20.01", "0.5-20 um long")


@pytest.mark.parametrize("key", ("first_cell", "last_cell"))
def test_an_end_cell_is_a_stage_cell(tmp_path, key):
    old = 'first_cell = "sg13g2_buf_8"'
    for cell in ("sg13g2_buf_2", "sg13g2_buf_8"):
        c = load_case(variant(tmp_path, old, f'{key} = "{cell}"'))
        assert getattr(c, key) == cell
    for cell, why in (("sg13g2_inv_1", "cannot model it as the stage"),
                      ("sg13g2_dlygate4sd3_1", "cannot model it as the stage"), ("buf_8", "cannot model")):
        refused(variant(tmp_path, old, f'{key} = "{cell}"'), f"line.{key} = '{cell}'", why)


def test_a_list_of_one_size_is_that_size(tmp_path):
    c = load_case(variant(tmp_path, WIDTHS, "rppd_w_um = [0.7, 0.7, 0.7, 0.7]"))
    assert c.rppd_w_um == 0.7 and c.rppd_size_set == ((0.7, 0.5),)


def test_the_user_line_is_unchanged_and_the_sized_one_differs():
    c16, s16 = load_case(REPO / "tests" / "cases" / "line16"), load_case(SIZED16)
    assert not c16.sized and c16.dummies == 0 and c16.first_cell is None
    assert c16.ladder_nodes == c16.node_names and c16.stage_cells == ("sg13g2_buf_2",)
    assert s16.sized and s16.dummies == 2 and s16.first_cell == "sg13g2_buf_8"
    assert s16.node_names == c16.node_names and s16.taps == c16.taps       # the timed nodes
    assert s16.ladder_nodes[:5] == ["h1", "h1_1", "h1_2", "h1_3", "h2"]
    assert s16.ladder_nodes[-5:] == ["z1", "z1_1", "z1_2", "z1_3", "z2"]
    assert len(s16.ladder_nodes) == (16 + 4) * 4 - 3
    assert [i for i, _ in s16.stage_points][:3] == ["sh1", "sh2", "s1"]
    assert s16.stage_cell_of("sh1") == "sg13g2_buf_8" and s16.stage_cell_of("sz2") == "sg13g2_buf_2"
    assert s16.line_cells == ("sg13g2_buf_2", "sg13g2_buf_8", "sg13g2_inv_1")


# ----------------------------------------------- the network, read back

def _line(case):
    from obrin.kit import load_kit
    from obrin.kit.layers import read_tech_lef
    from obrin.rcnet.build import build_line
    from obrin.rcnet.rppd import RppdValues
    # made-up values, one a size (R 1000 / w ohm, C 0.3 w fF): each resistor's own size shows
    vals = {s: RppdValues(*s, 1000.0 / s[0], 0.3e-15 * s[0]) for s in case.rppd_size_set}
    pins = {(c, "A"): (1.0 + k) * 1e-15 for k, c in enumerate(("sg13g2_buf_2", "sg13g2_buf_8", "sg13g2_inv_1"))}
    return build_line(case, read_tech_lef(load_kit().tech_lef), vals, pins), vals


def test_every_resistor_is_its_positions_size():
    case = load_case(SIZED4)
    line, vals = _line(case)
    gaps = len(case.stage_points) - 1
    assert len(line.rppd_devices) == gaps * 4
    for net, rname, a, b in line.rppd_devices:
        k = [d for d in line.rppd_devices if d[0] == net].index((net, rname, a, b))
        size = case.rppd_sizes[k]
        r = next(x for x in line.nets[net].res if x.name == rname)
        assert r.ohms == vals[size].r_ohm and line.rppd_at[(net, rname)] is vals[size], (net, rname)
    assert line.ladder_ohms_between_taps() == pytest.approx(sum(1000.0 / w for w, _ in case.rppd_sizes), abs=1e-9)


def test_the_dummies_carry_the_ladder_and_the_tap_loads():
    case = load_case(SIZED4)
    line, _ = _line(case)
    for node in case.ladder_nodes:
        assert f"tb_{node}" in line.cells and f"o_{node}" in line.ports, node
    assert line.cells["sh1"].cell == "sg13g2_buf_8" and line.cells["s1"].cell == "sg13g2_buf_2"
    assert line.nets["d0"].loads == {"sh1:A": 2e-15}                      # buf_8's A pin C
    assert line.nets["h2"].loads["s1:A"] == 1e-15
    # every physical stage's net but the last holds a whole gap of ladder
    assert sum(1 for n, *_ in line.rppd_devices if n == "z2") == 0
    assert sum(1 for n, *_ in line.rppd_devices if n == "h1") == 4


def test_the_spice_deck_writes_each_rppd_at_its_size():
    from obrin.spice.deck import line_body
    case = load_case(SIZED4)
    line, _ = _line(case)
    got = re.findall(r"^XR_(\w+?)_(R\d+) \S+ \S+ 0 rppd w=(\S+)u l=(\S+)u$", line_body(line), re.M)
    assert len(got) == len(line.rppd_devices)
    for net, r, w, l in got:
        rp = line.rppd_at[(net, r)]
        assert (float(w), float(l)) == (rp.w_um, rp.l_um)


# ------------------------------------------------ through obrin line

@pytest.fixture(scope="module")
def sized4(corner_lib_dir, tmp_path_factory):
    """`obrin line line4_sized` from the session's library (its rppd sizes
    added, buf_8's current-source model too): (exit code, folder)."""
    from obrin.cli import main
    run = tmp_path_factory.mktemp("sized4") / "line"
    rc = main(["line", str(SIZED4), "--run-dir", str(run), "--lib-dir", str(corner_lib_dir)])
    return rc, run


def test_every_line_gate_holds_on_the_sized_line(sized4):
    """Every gate of `obrin line` against ngspice (node and gap, DNL and INL,
    the answer's own limit) holds on line4_sized at tt; the only misses are
    unmet.toml's listed ones."""
    from obrin.unmet import load_unmet
    rc, run = sized4
    m = json.loads((run / "metrics.json").read_text())
    held = set(load_unmet())
    failed = {k: g for k, g in m["gates"].items() if not g["ok"]}
    assert all(g.get("unmet") in held for g in failed.values()), failed
    for k in ("arrival", "gap", "answer", "dnl", "inl_endpoint", "inl_bestfit", "csm_playback", "supply_charge"):
        assert m["gates"][k]["ok"] and m["gates"][k]["checked"] > 0, (k, m["gates"][k])
    assert rc == 0


def test_the_dummies_are_not_in_the_figures(sized4):
    _, run = sized4
    m = json.loads((run / "metrics.json").read_text())
    case = load_case(SIZED4)
    for e in ("rise", "fall"):
        assert len(m[e]["dnl_lsb"]["spice"]) == len(case.node_names) - 1
    nodes = (run / "nodes.csv").read_text()
    assert not re.search(r"^(h|z)\d", nodes, re.M) and re.search(r"^t4,", nodes, re.M)
    spef = next(run.glob("*.spef")).read_text()
    for w in ("0.6", "0.9", "0.7", "0.5"):
        assert f"// rppd w={w}u l=0.5u:" in spef
    assert "*D_NET h1 " in spef and "*D_NET z2 " in spef


# --------------------------------------- obrin sweep takes a sized case

@pytest.fixture(scope="module")
def sized_sweep(sweep_lib_root, tmp_path_factory):
    """`obrin sweep line4_sized` at the spec's two extremes (both checked in
    ngspice): the sweep's parts there gain buf_8 and the case's rppd sizes."""
    from obrin.sweep.grid import extremes
    from obrin.sweep.run import run_sweep
    from obrin.spec import load_spec
    pts = [p for p in extremes() if p.res == dict(map(tuple, load_spec()["corners"]["pairs"]))[p.mos]]
    return run_sweep(SIZED4, pts, run_dir=tmp_path_factory.mktemp("sized_sweep") / "sweep",
                     lib_root=sweep_lib_root, check=0, seed=1)


def test_a_sized_line_sweeps_and_every_check_passes(sized_sweep):
    assert [p.name for p in sized_sweep.points] == ["mos_ss_1.08V_125C", "mos_ff_1.32V_-40C"]
    assert [c.point.name for c in sized_sweep.checks] == ["mos_ss_1.08V_125C", "mos_ff_1.32V_-40C"]
    for c in sized_sweep.checks:
        assert c.ok and {g.name.split(": ")[1] for g in c.gates} == {
            "node arrival", "gap", "dnl", "inl_endpoint", "inl_bestfit", "supply charge"}, c.point.name
    rows = json.loads((sized_sweep.run_dir / "sweep.json").read_text())["rows"]
    assert {r["point"] for r in rows} == {p.name for p in sized_sweep.points}
    assert all(r["status"] == "answered" for r in rows)


def test_the_supply_charge_against_ngspice(sized4):
    """Per edge the VDD charge over the line's edge: the answer's within
    spec.toml supply_charge_rel of ngspice's."""
    from obrin.spec import limits
    _, run = sized4
    m = json.loads((run / "metrics.json").read_text())
    for e in ("rise", "fall"):
        assert "supply_charge_fc" in m[e], f"metrics.json {e}: no supply_charge_fc"
        q = m[e]["supply_charge_fc"]
        assert q["spice"] > 0 and abs(q["pred"] - q["spice"]) <= limits()["supply_charge_rel"] * q["spice"], (e, q)


@pytest.mark.parametrize("corner, ok, listed", [
    (dict(), False, False),                                         # tt: a gate like any other
    (dict(), True, False),
    (dict(temp_c=27.5), False, True),                               # just off tt, each way
    (dict(vdd=1.19), False, True),
    (dict(mos="mos_ss", res="res_wcs", temp_c=125.0, vdd=1.08), False, True),
    (dict(mos="mos_ss", res="res_wcs", temp_c=125.0, vdd=1.08), True, False),
])
def test_the_answers_miss_is_listed_only_away_from_tt(corner, ok, listed):
    """line16_sized missed the answer's 0.5 ps at tt by 0.015 ps and the
    report called it a listed miss: at tt the answer gate fails the run."""
    from obrin.kit.corner import Corner
    from obrin.report.report import ANSWER_CORNERS_ROW, answer_miss_listed
    assert answer_miss_listed(Corner(**corner), ok, {ANSWER_CORNERS_ROW: {}}) is listed
    assert answer_miss_listed(Corner(**corner), ok, {}) is False


def test_the_answer_times_every_ladder_node():
    """The answer times every node of the ladder, a dummy's too (the SDF
    needs each tap buffer's input); on the user's equal ladder those are
    the timed nodes."""
    from obrin.line.answer import answer_nodes
    for path in (SIZED4, REPO / "tests" / "cases" / "line4"):
        case = load_case(path)
        line, _ = _line(case)
        got = answer_nodes(line)
        assert list(got) == case.ladder_nodes and got["t1"] == "tb_t1:A"
    assert "h1" in answer_nodes(_line(load_case(SIZED4))[0])
