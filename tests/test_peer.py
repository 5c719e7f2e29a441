"""CharLib beside OBRIN (obrin peer charlib, issue 20). The peer
characterises a fixed sample of the nine cells (three cells, one of them
multi-input, 3 x 3) at the corner library's corner; the comparison's figures
are recomputed here from both Liberty files: CharLib's by this file's own
reading of its text, OBRIN's by OBRIN's reader, each table point by this
file's own bilinear interpolation, none of it the comparison's path. Not a
gate on CharLib: a gate on the comparison. The smaller pieces (CharLib's
configuration, its dialect of Liberty, the figures on made-up tables, the
referee's edges, the environment) are tested without CharLib."""
import json
import re
from pathlib import Path

import numpy as np
import pandas as pd
import pytest

REPO = Path(__file__).resolve().parents[1]
LINE4 = REPO / "tests" / "cases" / "line4"
PEER_CELLS = ("sg13g2_inv_1", "sg13g2_buf_2", "sg13g2_nand2_2")


@pytest.fixture(scope="session")
def charlib_venv():
    """CharLib's environment where `obrin peer charlib` keeps it
    (runs/venv/charlib-1.0.0): .ci/run makes it before the tests, as a user's
    first `obrin peer charlib` does; here it is reused, or made if missing
    (pip from the index), never made inside a test's own folder."""
    from obrin.peer.charlib import default_venv, peer_python
    venv = default_venv()
    peer_python(venv, log=lambda m: None)
    return venv


@pytest.fixture(scope="module")
def peer_run(tmp_path_factory, corner_lib_dir, corner_lib, charlib_venv):
    from obrin.cli import main
    run = tmp_path_factory.mktemp("peer") / "peer"
    rc = main(["peer", "charlib", str(LINE4), "--cells", ",".join(PEER_CELLS), "--grid", "3x3",
               "--run-dir", str(run), "--lib-dir", str(corner_lib_dir), "--venv", str(charlib_venv)])
    assert rc == 0
    return run


# ------------------------------------------------------------ reading CharLib's text here

def _numbers(text: str) -> np.ndarray:
    return np.array([float(x) for x in re.findall(r"[-+]?\d*\.?\d+(?:[eE][-+]?\d+)?", text)])


def charlib_tables(path: Path) -> dict:
    """{(kit cell name, pin, table): (slews s (20-80 %), loads F, values s)} from
    CharLib's Liberty text; its units must be ns and pF, its index_1 the
    0-100 % ramp (x 0.6 for the 20-80 % slew)."""
    text = path.read_text()
    assert 'time_unit : "1ns"' in text and 'capacitive_load_unit : "1pF"' in text
    out = {}
    for cm in re.finditer(r"cell \((\w+)\) \{(.*?)\n  \}\n", text, re.S):
        cell, body = cm.group(1).lower(), cm.group(2)
        for tm in re.finditer(r'related_pin : "(\w+)";(.*?)\n      \}', body, re.S):
            pin = tm.group(1)
            for g in re.finditer(r"(cell_rise|cell_fall|rise_transition|fall_transition) \(\w+\) \{"
                                 r'\s*index_1 \("([^"]*)"\);\s*index_2 \("([^"]*)"\);\s*values \((.*?)\);',
                                 tm.group(2), re.S):
                s, c = _numbers(g.group(2)) * 1e-9 * 0.6, _numbers(g.group(3)) * 1e-12
                v = _numbers(g.group(4)).reshape(s.size, c.size) * 1e-9
                out[(cell, pin, g.group(1))] = (s, c, v)
    return out


def bilinear(x, y, z, a, b) -> float:
    """z over (x rows, y columns) at (a, b), linear beyond the ends."""
    i = int(np.clip(np.searchsorted(x, a) - 1, 0, x.size - 2))
    j = int(np.clip(np.searchsorted(y, b) - 1, 0, y.size - 2))
    u, w = (a - x[i]) / (x[i + 1] - x[i]), (b - y[j]) / (y[j + 1] - y[j])
    return ((1 - u) * (1 - w) * z[i, j] + u * (1 - w) * z[i + 1, j]
            + (1 - u) * w * z[i, j + 1] + u * w * z[i + 1, j + 1])


def test_charlib_beside_obrin_on_a_sample(peer_run):
    """compare.json's median and worst per cell and table, recomputed from
    charlib.lib and obrin.lib at every point of CharLib's grid."""
    from obrin.liberty.reader import read_liberty_tables
    cmp_ = json.loads((peer_run / "compare.json").read_text())
    peer = charlib_tables(peer_run / "charlib.lib")
    ours = read_liberty_tables(peer_run / "obrin.lib", list(PEER_CELLS))
    assert set(cmp_["cells"]) == set(PEER_CELLS)
    seen = set()
    for (cell, pin, ttype), (s, c, v) in peer.items():
        fig = cmp_["cells"][cell][f"{pin}/{ttype}"]
        to = ours.cells[cell].arc(pin).tables[ttype]
        rel = np.array([[bilinear(to.index_1, to.index_2, to.values, a, b) / v[i, j] - 1
                         for j, b in enumerate(c)] for i, a in enumerate(s)])
        assert fig["points"] == rel.size
        assert fig["median_rel"] == pytest.approx(float(np.median(np.abs(rel))), abs=1e-4), (cell, pin, ttype)
        assert fig["worst_rel"] == pytest.approx(float(np.abs(rel).max()), abs=1e-4), (cell, pin, ttype)
        k = np.unravel_index(np.argmax(np.abs(rel)), rel.shape)
        assert fig["worst_signed"] == pytest.approx(float(rel[k]), abs=1e-4)
        assert fig["past_5pct"] == int((np.abs(rel) > 0.05).sum())
        seen.add((cell, f"{pin}/{ttype}"))
    # every table both write: 4 per arc; nand2_2 has two pins
    assert seen == {(c, k) for c, t in cmp_["cells"].items() for k in t} and len(seen) == 16
    # points.csv, point by point: CharLib's value and OBRIN's bilinear one there
    pts = pd.read_csv(peer_run / "points.csv")
    assert len(pts) == sum(v.size for _, _, v in peer.values())
    for r in pts.itertuples():
        s, c, v = peer[(r.cell, r.pin, r.table)]
        i = int(np.argmin(np.abs(s - r.slew_ps * 1e-12)))
        j = int(np.argmin(np.abs(c - r.load_ff * 1e-15)))
        to = ours.cells[r.cell].arc(r.pin).tables[r.table]
        assert r.charlib_ps == pytest.approx(v[i, j] * 1e12, rel=1e-5, abs=1e-4)
        assert r.obrin_ps == pytest.approx(bilinear(to.index_1, to.index_2, to.values, s[i], c[j]) * 1e12,
                                           rel=1e-5, abs=1e-4)


def test_the_sample_is_on_obrins_grid_at_three_by_three(peer_run):
    """CharLib ran at OBRIN's first, middle and last slews and loads of each cell."""
    from obrin.charz.cells import SLEW_INDEX, cell_spec
    peer = charlib_tables(peer_run / "charlib.lib")
    for (cell, _, _), (s, c, _) in peer.items():
        assert s * 1e12 == pytest.approx(np.array(SLEW_INDEX)[[0, 3, 6]] * 1e12, rel=1e-5, abs=1e-3)
        assert c * 1e15 == pytest.approx(cell_spec(cell).load_index()[[0, 3, 6]] * 1e15, rel=1e-5, abs=1e-4)


def test_capacitances_recomputed(peer_run):
    from obrin.liberty.reader import read_liberty_tables
    cmp_ = json.loads((peer_run / "compare.json").read_text())
    text = (peer_run / "charlib.lib").read_text()
    ours = read_liberty_tables(peer_run / "obrin.lib", list(PEER_CELLS))
    for r in cmp_["capacitance"]:
        block = re.search(rf"cell \({r['cell'].upper()}\) \{{(.*?)\n  \}}\n", text, re.S).group(1)
        pf = float(re.search(rf"pin \({r['pin']}\) \{{[^}}]*?capacitance : ([0-9.eE+-]+);", block).group(1))
        assert r["charlib_ff"] == pytest.approx(pf * 1e3, rel=1e-6, abs=1e-6)
        assert r["obrin_ff"] == pytest.approx(ours.cells[r["cell"]].pins[r["pin"]].capacitance * 1e15, rel=1e-6, abs=1e-6)


def test_referee_rows_say_what_the_real_driver_did(peer_run):
    """Every point past 5 % went to the referee; a judged one had the pin's
    slew within 3 % of the point's, and 'closer' names the table whose
    error against the real driver is the smaller."""
    from obrin.peer.referee import SLEW_TOL
    pts = pd.read_csv(peer_run / "points.csv")
    ref = pd.read_csv(peer_run / "referee.csv")
    assert len(ref) == int((pts.rel.abs() > 0.05).sum()) > 0
    judged = ref[ref.closer.isin(["OBRIN", "CharLib"])]
    assert len(judged) > 0
    for r in judged.itertuples():
        assert abs(r.pin_slew_ps / r.slew_ps - 1) <= SLEW_TOL
        assert (r.closer == "OBRIN") == (abs(r.obrin_err) < abs(r.charlib_err))
        assert r.obrin_err == pytest.approx(r.obrin_at_pin_ps / r.real_ps - 1, abs=2e-5)   # csv: 6 digits
    cmp_ = json.loads((peer_run / "compare.json").read_text())
    assert cmp_["referee"]["obrin_closer"] == int((judged.closer == "OBRIN").sum())
    assert cmp_["referee"]["charlib_closer"] == int((judged.closer == "CharLib").sum())
    md = (peer_run / "compare.md").read_text()
    assert f"agreed better with OBRIN at {cmp_['referee']['obrin_closer']} and with CharLib at " \
           f"{cmp_['referee']['charlib_closer']}" in md


def test_bench_times_both_on_the_same_grid(tmp_path, charlib_venv):
    """obrin bench's peer timing on one cell at 2 x 2: both tools ran the
    same slews and loads, and the ratio is OBRIN's time over CharLib's."""
    from obrin.peer.speed import bench_peer
    from obrin.peer.run import grid_of
    res = bench_peer(tmp_path, ["sg13g2_inv_1"], (2, 2), workers=2, venv=charlib_venv, log=lambda m: None)
    assert res["charlib_s"] > 0 and res["obrin_s"] > 0
    assert res["ratio"] == pytest.approx(res["obrin_s"] / res["charlib_s"], abs=1e-9)
    s, c, _ = charlib_tables(tmp_path / "charlib" / "results" / "charlib_peer.lib")[("sg13g2_inv_1", "A", "cell_rise")]
    gs, gc = grid_of("sg13g2_inv_1", (2, 2))
    assert s * 1e12 == pytest.approx(gs * 1e12, rel=1e-5, abs=1e-3) and c * 1e15 == pytest.approx(gc * 1e15, rel=1e-5, abs=1e-4)
    # OBRIN's raw rows at the same points: its characterisation CSV lists slew and load per row
    rows = pd.read_csv(tmp_path / "obrin" / "sg13g2_inv_1.csv")
    assert np.sort(rows.slew.unique()) * 1e12 == pytest.approx(np.sort(gs) * 1e12, rel=1e-6, abs=1e-4)
    assert np.sort(rows.load.unique()) * 1e15 == pytest.approx(np.sort(gc) * 1e15, rel=1e-6, abs=1e-5)


# ------------------------------------------------------------ without CharLib

def test_function_strings_as_charlib_reads_them():
    from obrin.peer.charlib import charlib_function
    assert charlib_function("(A0&!S)|(A1&S)", "X") == "X=(A0&(!S))|(A1&S)"
    assert charlib_function("!((A1&A2)|B1)", "Y") == "Y=!((A1&A2)|B1)"
    assert charlib_function("!A", "Y") == "Y=(!A)"
    assert charlib_function("A", "X") == "X=A"


def test_config_gives_charlib_its_ramp_and_units():
    """Slews as CharLib's 0-100 % ramp in ns (the Liberty slew / 0.6), loads
    in pF, the corner's section, supply and temperature."""
    from obrin.kit.corner import Corner
    from obrin.kit.pdk import load_kit
    from obrin.peer.charlib import config_text
    corner = Corner("mos_ss", "res_wcs", 125.0, 1.08)
    text = config_text(load_kit(), corner, {"sg13g2_nand2_2": (["A", "B"], "Y", "!(A&B)", 7.26,
                                                                  [20e-12, 2.5e-9], [2e-15, 600e-15])},
                       Path("/x/results"))
    assert "slews: [0.03333333333, 4.166666667]" in text and "loads: [0.002, 0.6]" in text
    assert f"cornerMOSlv.lib {corner.mos}" in text and f"voltage: {corner.vdd:g}" in text
    assert f"temperature: {corner.temp_c:g}" in text and '"Y=!(A&B)"' in text


DIALECT = """library (charlib_peer) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit : "1pF";
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_lower_threshold_pct_fall : 20;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  cell (SG13G2_INV_1) {
    area : 5.44;
    pin (A) {
      direction : input;
      capacitance : 0.002757;
    }
    pin (Y) {
      direction : output;
      capacitance : 0.000000;
      function : "(!A)";
      timing () {
        related_pin : "A";
%s
      }
    }
  }
}
"""


def _dialect(tmp_path, drop=None):
    t = []
    for k, kind in enumerate(("cell_rise", "cell_fall", "rise_transition", "fall_transition")):
        if kind == drop:
            continue
        t.append(f'        {kind} (t) {{\n          index_1 ("0.05, 0.5");\n          index_2 ("0.001, 0.01");\n'
                 f'          values ("0.0{k + 1}, 0.0{k + 2}", "0.1{k + 1}, 0.2{k + 2}");\n        }}')
    p = tmp_path / "charlib_peer.lib"
    p.write_text(DIALECT % "\n".join(t))
    return p


def test_charlib_dialect_read_as_liberty(tmp_path):
    """Kit names, SI units, index_1 as 20-80 % slews (x 0.6), the sense
    from the function, the input's capacitance; the output's 0 not kept."""
    from obrin.peer.charlib_liberty import read_charlib_liberty
    lib = read_charlib_liberty(_dialect(tmp_path), {"sg13g2_inv_1": ("Y", "!A")})
    arc = lib.cells["sg13g2_inv_1"].arc("A")
    t = arc.tables["cell_fall"]
    assert t.index_1 * 1e12 == pytest.approx([30, 300], abs=1e-9) and t.index_2 * 1e15 == pytest.approx([1, 10], abs=1e-9)
    assert (t.values * 1e12).ravel() == pytest.approx([20, 30, 120, 230], abs=1e-9)
    assert arc.timing_sense == "negative_unate"
    assert lib.cells["sg13g2_inv_1"].pins["A"].capacitance * 1e15 == pytest.approx(2.757, abs=1e-9)
    assert lib.cells["sg13g2_inv_1"].pins["Y"].capacitance is None


@pytest.mark.parametrize("fault", ("no_table", "no_cell", "unit"))
def test_charlib_dialect_refused_when_garbled(tmp_path, fault):
    from obrin.liberty.parse import LibertyError
    from obrin.peer.charlib_liberty import read_charlib_liberty
    p = _dialect(tmp_path, drop="rise_transition" if fault == "no_table" else None)
    if fault == "unit":
        p.write_text(p.read_text().replace('"1pF"', '"1pV"'))
    cells = {"sg13g2_inv_1": ("Y", "!A")}
    if fault == "no_cell":
        cells["sg13g2_buf_2"] = ("X", "A")
    with pytest.raises(LibertyError):
        read_charlib_liberty(p, cells)


def _lib(values: dict, index_1=(20e-12, 200e-12), index_2=(1e-15, 10e-15)):
    from obrin.liberty.model import Cell, LibraryData, Pin, Table, TimingArc
    tables = {k: Table(np.array(index_1), np.array(index_2), np.array(v, float))
              for k, v in values.items()}
    pins = {"A": Pin("A", "input", capacitance=2e-15),
            "Y": Pin("Y", "output", timing=[TimingArc("A", "negative_unate", tables)])}
    return LibraryData("t", None, {"c": Cell("c", 1.0, pins)}, None)


@pytest.mark.parametrize("order", (1, -1))
def test_worst_and_median_on_unequal_tables_in_both_orders(order):
    """OBRIN's table off CharLib's by +10 % at one point and -20 % at
    another (the rest equal), the two placed either way round: worst is the
    -20 % point whichever comes first, median of magnitudes as numpy's."""
    from obrin.peer.compare import point_table, table_summary
    base = np.array([[10e-12, 20e-12], [30e-12, 40e-12]])
    ours = base.copy()
    a, b = ((0, 1), (1, 0))[::order]
    ours[a] *= 1.10
    ours[b] *= 0.80
    kinds = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
    pts = point_table(_lib({k: ours for k in kinds}), _lib({k: base for k in kinds}), ["c"])
    s = table_summary(pts).set_index("table").loc["cell_rise"]
    assert s.worst_signed == pytest.approx(-0.20, abs=1e-9) and s.worst_rel == pytest.approx(0.20, abs=1e-9)
    assert s.median_rel == pytest.approx(np.median([0, 0, 0.1, 0.2]), abs=1e-9)
    sl = 200e-12 if b[0] == 1 else 20e-12
    ld = 10e-15 if b[1] == 1 else 1e-15
    assert s.worst_at == f"{sl * 1e12:.4g} ps, {ld * 1e15:.4g} fF" and s.past_5pct == 2


def test_points_off_obrins_grid_are_marked_interpolated():
    """CharLib's index at 20 and 110 ps against OBRIN's 20 and 200 ps:
    the 110 ps row is OBRIN's bilinear value there, marked; the 20 ps row is not."""
    from obrin.peer.compare import point_table
    v = np.array([[10e-12, 20e-12], [30e-12, 40e-12]])
    kinds = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
    peer = _lib({k: v for k in kinds}, index_1=(20e-12, 110e-12))
    pts = point_table(_lib({k: v for k in kinds}), peer, ["c"])
    r = pts[pts.table == "cell_rise"].set_index(["slew_ps", "load_ff"])
    assert not r.loc[(20.0, 1.0), "interpolated"] and r.loc[(110.0, 1.0), "interpolated"]
    assert r.loc[(110.0, 1.0), "obrin_ps"] == pytest.approx(10 + 20 * 0.5, abs=1e-9)
    assert r.loc[(110.0, 10.0), "obrin_ps"] == pytest.approx(20 + 20 * 0.5, abs=1e-9)


def test_referee_edges_follow_the_sense():
    from obrin.peer.referee import _edges_for
    assert _edges_for("cell_rise", "negative_unate") == ("fall", "rise")
    assert _edges_for("fall_transition", "negative_unate") == ("rise", "fall")
    assert _edges_for("cell_fall", "positive_unate") == ("fall", "fall")
    assert _edges_for("rise_transition", "non_unate") == (None, "rise")


def test_grid_argument():
    from obrin import ObrinError
    from obrin.peer.run import grid_of, parse_grid
    assert parse_grid("3x3") == (3, 3) and parse_grid("7X2") == (7, 2)
    for bad in ("3", "1x3", "3x8", "axb"):
        with pytest.raises(ObrinError):
            parse_grid(bad)
    s, c = grid_of("sg13g2_buf_8", (3, 2))
    assert s * 1e12 == pytest.approx([20, 240, 2500], abs=1e-6) and c * 1e15 == pytest.approx([8, 2400], abs=1e-6)


def test_a_folder_obrin_did_not_make_is_not_replaced(tmp_path):
    from obrin.peer.charlib import PeerError, peer_python
    venv = tmp_path / "mine"
    venv.mkdir()
    (venv / "notes.txt").write_text("mine")
    with pytest.raises(PeerError, match="did not make"):
        peer_python(venv, log=lambda m: None)
    assert (venv / "notes.txt").read_text() == "mine"


def test_a_failed_referee_run_leaves_the_point_unjudged(monkeypatch, tmp_path):
    """An ngspice run of a referee point that fails: the point comes back
    as not judged with the failure's first line, never with a value."""
    from obrin.kit.corner import Corner
    from obrin.kit.pdk import load_kit
    from obrin.peer import referee
    from obrin.spice.run import SpiceRunError

    def fails(*a, **k):
        raise SpiceRunError("ngspice run 'check1' (deck x.sp) failed (exit 0); see x.log:\ntran aborted")
    monkeypatch.setattr(referee, "run_timing_point", fails)
    got = referee._point_job(load_kit(), Corner(), None, "sg13g2_inv_1", "A", None, "rise", 100e-12,
                             10e-15, tmp_path, 1)
    assert got == (None, "ngspice run check1 failed (its deck and log are under referee/sg13g2_inv_1/)", 0)


def test_charlib_on_obrins_points_is_not_marked_interpolated(peer_run):
    """At 3 x 3 CharLib runs at OBRIN's own index points: its slews, given
    as ramps of s / 0.6 to ten digits and read back x 0.6, land on them."""
    pts = pd.read_csv(peer_run / "points.csv")
    assert not pts.interpolated.any(), pts[pts.interpolated].head()


@pytest.mark.parametrize("order", (1, -1))
def test_the_referee_takes_the_worst_state_in_either_order(order):
    """Two states of a pin, the later delay in one and the slower transition
    in the other: each quantity takes its own worst, whichever comes first."""
    from obrin.peer.referee import worst_state
    a = ({"delay": 120e-12, "output_slew": 40e-12}, "ramp a", 1)
    b = ({"delay": 100e-12, "output_slew": 55e-12}, "ramp b", 2)
    got = [a, b][::order]
    assert worst_state(got, "delay") is a and worst_state(got, "output_slew") is b
