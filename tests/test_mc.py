"""Monte Carlo, sample for sample: 100 fixed-seed samples of the user's
16-stage line, each sample's whole line in one ngspice deck with OBRIN's
draws of the kit's mismatch written in, OBRIN's answer fed the same draws.
The gate the user set: the sigma of every tap spacing within 10 % or 0.3 ps
of ngspice's (spec.toml mc_sigma_rel, mc_sigma_abs_ps), and every sample's
arrivals and gaps within the line gate (node_rel, node_abs_ps). Its figures
are recomputed here from mc.json's per-sample arrivals, without the mc
code path. The library is a copy of the session's (its mismatch entries
added to the copy alone)."""
import json
from pathlib import Path

import numpy as np
import pandas as pd
import pytest

from obrin.spec import goal_lsb, limits

REPO = Path(__file__).resolve().parents[1]
LINE16 = REPO / "tests" / "cases" / "line16"
LINE4 = REPO / "tests" / "cases" / "line4"
SAMPLES, SEED = 100, 1
EDGES = ("rise", "fall")


@pytest.fixture(scope="module")
def mc16(mc_lib, tmp_path_factory):
    """`obrin mc line16 --samples 100 --seed 1`: (exit code, stderr, folder)."""
    from obrin.cli import main
    run = tmp_path_factory.mktemp("mc16") / "mc"
    rc = main(["mc", str(LINE16), "--samples", str(SAMPLES), "--seed", str(SEED), "--run-dir", str(run),
               "--lib-dir", str(mc_lib)])
    return rc, run


def _doc(run: Path) -> dict:
    return json.loads((run / "mc.json").read_text())


def _spacings(sample: dict, edge: str, key: str, names: list) -> np.ndarray:
    return np.diff(np.array([sample[edge][key][n] for n in names]))


def test_mc_sigma_of_every_tap_spacing_sample_for_sample(mc16):
    rc, run = mc16
    assert rc == 0, f"obrin mc exited {rc}"
    mc = _doc(run)
    samples = mc["samples"]
    assert len(samples) == SAMPLES
    assert len({s["seed"] for s in samples}) == SAMPLES, "a seed used twice"
    lim = limits()
    nodes = list(samples[0]["rise"]["spice_ps"])
    taps = [n for n in nodes if "_" not in n]
    assert len(taps) == 16 and len(nodes) == 61
    for edge in EDGES:
        spice = np.array([_spacings(s, edge, "spice_ps", taps) for s in samples])
        pred = np.array([_spacings(s, edge, "pred_ps", taps) for s in samples])
        sd_s, sd_p = spice.std(axis=0, ddof=1), pred.std(axis=0, ddof=1)
        tol = np.maximum(lim["mc_sigma_rel"] * sd_s, lim["mc_sigma_abs_ps"])
        bad = np.flatnonzero(np.abs(sd_p - sd_s) > tol)
        assert bad.size == 0, (edge, [(taps[k], taps[k + 1], sd_p[k], sd_s[k]) for k in bad])
        # the mismatch is there to be matched: every spacing's sigma above the floor
        assert (sd_s > lim["mc_sigma_abs_ps"]).all(), sd_s
        for s in samples:
            for n, ref in s[edge]["spice_ps"].items():
                got = s[edge]["pred_ps"][n]
                assert abs(got - ref) <= max(lim["node_rel"] * abs(ref), lim["node_abs_ps"]), \
                    (s["seed"], edge, n, got, ref)
            gs, gp = _spacings(s, edge, "spice_ps", nodes), _spacings(s, edge, "pred_ps", nodes)
            tol_g = np.maximum(lim["node_rel"] * np.abs(gs), lim["node_abs_ps"])
            assert (np.abs(gp - gs) <= tol_g).all(), (s["seed"], edge, np.max(np.abs(gp - gs)))


def _linearity(t: np.ndarray):
    gaps = np.diff(t)
    lsb = (t[-1] - t[0]) / gaps.size
    k = np.arange(t.size)
    slope, icpt = np.polyfit(k, t, 1)
    return lsb, gaps / lsb - 1.0, (t - t[0]) / lsb - k, (t - (icpt + slope * k)) / slope


def test_every_figure_is_the_samples_arrivals_recomputed(mc16):
    """The summary, samples.csv and spacings.csv from mc.json's arrivals, by
    this test's own arithmetic."""
    rc, run = mc16
    mc = _doc(run)
    samples, goal = mc["samples"], goal_lsb()
    nodes = list(samples[0]["rise"]["spice_ps"])
    taps = [n for n in nodes if "_" not in n]
    per = pd.read_csv(run / "samples.csv")
    sp = pd.read_csv(run / "spacings.csv")
    for e in EDGES:
        for who in ("spice", "pred"):
            worst, ok, lsbs = [], [], []
            for s in samples:
                t = np.array([s[e][f"{who}_ps"][n] for n in nodes])
                lsb, dnl, inl_e, inl_b = _linearity(t)
                row = per[(per["sample"] == s["index"]) & (per["edge"] == e) & (per["who"] == who)].iloc[0]
                assert row["seed"] == s["seed"]
                # (samples.csv keeps 6 significant digits)
                assert row["lsb_ps"] == pytest.approx(lsb, rel=1e-5, abs=1e-6)
                assert row["max_abs_dnl_lsb"] == pytest.approx(np.max(np.abs(dnl)), rel=1e-5, abs=1e-6)
                assert row["max_abs_inl_endpoint_lsb"] == pytest.approx(np.max(np.abs(inl_e)), rel=1e-5,
                                                                        abs=1e-6)
                assert row["max_abs_inl_bestfit_lsb"] == pytest.approx(np.max(np.abs(inl_b)), rel=1e-5,
                                                                       abs=1e-6)
                worst.append(np.max(np.abs(dnl)))
                ok.append(np.max(np.abs(dnl)) < goal)
                lsbs.append(lsb)
            d = mc["summary"][e][who]
            assert d["yield"] == pytest.approx(np.mean(ok), abs=1e-12)
            assert d["max_abs_dnl_lsb"]["worst"] == pytest.approx(max(worst), abs=1e-9)
            assert d["max_abs_dnl_lsb"]["median"] == pytest.approx(np.median(worst), abs=1e-9)
            assert d["max_abs_dnl_lsb"]["p95"] == pytest.approx(np.percentile(worst, 95), abs=1e-9)
            assert d["lsb_ps"]["sigma"] == pytest.approx(np.std(lsbs, ddof=1), abs=1e-9)
        for kind, names in (("tap", taps), ("gap", nodes)):
            s_ = np.array([_spacings(s, e, "spice_ps", names) for s in samples])
            p_ = np.array([_spacings(s, e, "pred_ps", names) for s in samples])
            rows = sp[(sp["edge"] == e) & (sp["kind"] == kind)]
            assert len(rows) == len(names) - 1
            # (spacings.csv keeps 6 significant digits)
            assert rows["sigma_spice_ps"].to_numpy() == pytest.approx(s_.std(axis=0, ddof=1), rel=1e-5, abs=1e-6)
            assert rows["sigma_pred_ps"].to_numpy() == pytest.approx(p_.std(axis=0, ddof=1), rel=1e-5, abs=1e-6)
            assert rows["max_abs_sample_err_ps"].to_numpy() == pytest.approx(
                np.max(np.abs(p_ - s_), axis=0), rel=1e-5, abs=1e-6)
        k = np.argmax(np.abs(sp[(sp["edge"] == e) & (sp["kind"] == "tap")]["sigma_err_ps"].to_numpy()))
        assert mc["summary"][e]["tap_sigma_worst"]["interval"] == f"{taps[k]}-{taps[k + 1]}"


def test_the_run_is_the_users_folder_and_report(mc16):
    rc, run = mc16
    from obrin.runfolder import read_run
    m = read_run(run)
    assert sorted(m["outputs"]) == sorted(["max_dnl_hist.png", "mc.json", "mc.md", "samples.csv",
                                           "sigma_per_gap.png", "spacings.csv", "spice"])
    md = (run / "mc.md").read_text()
    assert md.startswith("# OBRIN Monte Carlo: line16") and "## The user's question over the samples" in md
    # each sample's deck carries its draws; its waves are not kept
    deck = next((run / "spice" / "s0").rglob("mc0.sp")).read_text()
    assert "obrin_mm_sg13_lv_nmos" in deck and "obrin_d_delvto=" in deck and "obrin_mm_rppd" in deck
    assert list((run / "spice").rglob("*.tbl")) == []


def test_a_wrong_seed_for_one_reference_fails_the_sample_gate(mc16, mc_lib, tmp_path):
    """Planted: sample 3's reference run with sample 4's draws (as if its deck
    had been written from another seed) while the answer keeps its own: the
    sample-for-sample gate fails on that sample's values, and only on it."""
    from obrin.geometry.case import load_case
    from obrin.kit.layers import read_tech_lef
    from obrin.liberty.model import pin_cap_table
    from obrin.library import mc_needs, ensure_library
    from obrin.mc.draws import draw_sample, sample_seeds
    from obrin.mc.figures import arrival_gate
    from obrin.mc.sample import reference_job
    from obrin.rcnet.build import build_line
    rc, run = mc16
    samples = _doc(run)["samples"]
    case = load_case(LINE16)
    lib = ensure_library(case, lib_dir=mc_lib, needs=mc_needs(case))
    line = build_line(case, read_tech_lef(lib.kit.tech_lef), lib.rppd(case.rppd_w_um, case.rppd_l_um),
                      pin_cap_table(lib.liberty))
    seeds = sample_seeds(SEED, SAMPLES)
    assert [s["seed"] for s in samples] == seeds
    wrong = draw_sample(lib.kit, line, 3, seeds[4])
    arrival, _ = reference_job(lib.kit, line, wrong, str(tmp_path / "wrong"), 5e-12)
    bad = [dict(s) for s in samples]
    bad[3] = {**samples[3], **{e: {"spice_ps": {n: arrival[e][n] * 1e12 for n in case.node_names},
                                   "pred_ps": samples[3][e]["pred_ps"]} for e in EDGES}}
    lim = limits()
    assert arrival_gate(samples, case.node_names, lim).ok
    g = arrival_gate(bad, case.node_names, lim)
    assert not g.ok
    assert {r.item.split(" (")[0] for r in g.failures} == {"sample 3"}


def test_the_same_seed_gives_the_same_numbers(mc_lib, tmp_path):
    """Two runs of three samples with one seed: the same draws, the same
    ngspice arrivals and answers, bit for bit; another seed, others."""
    from obrin.cli import main
    docs = []
    for k, seed in enumerate((5, 5, 6)):
        run = tmp_path / f"r{k}"
        # (three samples are too few for the sigma gate: its verdict is not the point here)
        assert main(["mc", str(LINE4), "--samples", "3", "--seed", str(seed), "--run-dir", str(run),
                     "--lib-dir", str(mc_lib)]) in (0, 1)
        docs.append(_doc(run)["samples"])
    assert docs[0] == docs[1]
    assert [s["seed"] for s in docs[0]] != [s["seed"] for s in docs[2]]
    assert docs[0][0]["rise"]["spice_ps"] != docs[2][0]["rise"]["spice_ps"]


def test_one_sample_is_refused(obrin_cli, tmp_path):
    rc, out, err = obrin_cli(["mc", LINE4, "--samples", "1", "--run-dir", tmp_path / "r"])
    assert rc == 1 and "a sigma needs at least 2 samples" in err and not (tmp_path / "r").exists()


def test_a_mismatch_entry_is_remade_when_its_recipe_changes(mc_lib, mc16, capsys):
    """The rppd's mismatch entry made with another deck or kit file (its
    recipe's stamp) is remade, alone."""
    from obrin.geometry.case import load_case
    from obrin.library import ensure_library, mc_needs
    from obrin.kit.pdk import load_kit
    from obrin.library.store import part_dir
    case = load_case(LINE16)
    rppd = part_dir(mc_lib, load_kit(), case.corner, "rppd")      # the part the entry is in
    m = json.loads((rppd / "manifest.json").read_text())
    key = "rppd_mm/w0.5_l0.5"
    m["entries"][key]["recipe"]["kit_files"]["resistors_mod_mismatch.lib"] = "0" * 64
    (rppd / "manifest.json").write_text(json.dumps(m))
    got = ensure_library(case, lib_dir=mc_lib, needs=mc_needs(case))
    assert got.built == [key]


def test_a_copy_that_is_not_the_kits_device_is_refused(corner_lib, monkeypatch, tmp_path):
    """Planted: OBRIN's copy of the kit's nmos with a delvto of 10 mV where
    the kit has 0: its all-nominal run no longer gives the model's table,
    and the measurement stops on that value."""
    import dataclasses
    from obrin.dcalc import csm_mismatch
    from obrin.dcalc.csm import CsmError
    from obrin.kit.mismatch import mos_mismatch
    real = mos_mismatch

    def shifted(kit, device):
        mm = real(kit, device)
        if device != "sg13_lv_nmos":
            return mm
        assert "(0+obrin_d_delvto)" in mm.text
        return dataclasses.replace(mm, text=mm.text.replace("(0+obrin_d_delvto)", "(0.01+obrin_d_delvto)"))
    monkeypatch.setattr(csm_mismatch, "mos_mismatch", shifted)
    model = corner_lib.csm["sg13g2_inv_1"]
    with pytest.raises(CsmError, match=r"sg13g2_inv_1: OBRIN's copy of the kit's mismatch subcircuit "
                                       r"with every deviation 0 differs from the model's table by "
                                       r"0\.\d+ of its largest current"):
        csm_mismatch.measure_mismatch(corner_lib.kit, corner_lib.corner, model, tmp_path / "mm", workers=2)


@pytest.fixture(scope="module")
def inv_csm(tmp_path_factory):
    """inv_1's current-source model at tt, 27 C, 1.2 V, measured here on the
    library's grid (a few seconds; no corner library)."""
    from obrin.dcalc.csm import measure_csm
    from obrin.kit.corner import Corner
    from obrin.kit.pdk import load_kit
    from obrin.library.needs import CSM_RECIPE
    kit, corner = load_kit(), Corner()
    return kit, corner, measure_csm(kit, corner, "sg13g2_inv_1", tmp_path_factory.mktemp("inv_csm"),
                                    workers=2, **CSM_RECIPE)


@pytest.mark.parametrize("shift, refused", ((5e-4, False), (8e-4, True)))
def test_the_copys_check_holds_at_its_limit(inv_csm, monkeypatch, tmp_path, shift, refused):
    """The copy's check at its own limit (MATCH_REL, 1e-3 of the table's
    largest current): a delvto of 0.5 mV planted in OBRIN's copy of the
    nmos moves the all-nominal run by about 0.77e-3 of it and is taken,
    its figure kept; 0.8 mV (about 1.23e-3) is refused. A check loosened to
    1 % would take both."""
    import dataclasses
    from obrin.dcalc import csm_mismatch
    from obrin.dcalc.csm import CsmError
    from obrin.kit.mismatch import mos_mismatch
    real = mos_mismatch

    def shifted(kit, device):
        mm = real(kit, device)
        if device != "sg13_lv_nmos":
            return mm
        return dataclasses.replace(mm, text=mm.text.replace("(0+obrin_d_delvto)", f"({shift:g}+obrin_d_delvto)"))
    monkeypatch.setattr(csm_mismatch, "mos_mismatch", shifted)
    kit, corner, model = inv_csm
    if refused:
        with pytest.raises(CsmError, match=r"differs from the model's table by 0\.001\d* of its largest current"):
            csm_mismatch.measure_mismatch(kit, corner, model, tmp_path / "mm", workers=2)
        return
    got = csm_mismatch.measure_mismatch(kit, corner, model, tmp_path / "mm", workers=2)
    assert 0.5 * csm_mismatch.MATCH_REL < got.nominal_match < csm_mismatch.MATCH_REL


def test_the_basis_and_the_explicit_tables_agree(mc_lib):
    """A draw as weights of the model's basis channels is the draw made into
    the model's own J table (CsmMismatch.sample), at points off the grid."""
    from obrin.geometry.case import load_case
    from obrin.library import ensure_library, mc_needs
    case = load_case(LINE16)
    lib = ensure_library(case, lib_dir=mc_lib, needs=mc_needs(case))
    mm, model = lib.mismatch["sg13g2_buf_2"], lib.csm["sg13g2_buf_2"]
    rng = np.random.default_rng(3)
    dev = {d["name"]: {p: float(rng.normal(0, 2 * d["sigma"][p])) for p in mm.params} for d in mm.devices}
    basis, explicit = mm.basis_model(model), mm.sample(model, dev)
    vi, vo = rng.uniform(-0.1, 1.3, 50), rng.uniform(-0.1, 1.3, 50)
    for s in range(len(model.stages)):
        g = basis.stages[s].merged
        f, _, _ = g(vi, vo)
        w = mm.weights(s, dev)
        j = f[:, 0] + f[:, 5:5 + w.size] @ w
        e, _, _ = explicit.stages[s].current(vi, vo)
        assert j == pytest.approx(e[:, 0], rel=1e-9, abs=1e-12)
        # and the draw moved the current: not a zero weight
        n, _, _ = model.stages[s].current(vi, vo)
        assert np.max(np.abs(e[:, 0] - n[:, 0])) > 1e-6


@pytest.fixture(scope="module")
def inv_mm(inv_csm, tmp_path_factory):
    from obrin.dcalc.csm_mismatch import measure_mismatch
    kit, corner, model = inv_csm
    return measure_mismatch(kit, corner, model, tmp_path_factory.mktemp("inv_mm"), workers=2)


def _inv_currents(kit, corner, folder, device: str, deviations: dict, points: list) -> np.ndarray:
    """The kit's inv_1 with `device` made OBRIN's mismatch copy at
    `deviations` ({param: value}), in this test's own deck: the current
    into Y at each (v_A, v_Y) of `points` (one source pair each)."""
    import subprocess
    from obrin.kit.mismatch import mos_mismatch
    from obrin.spice.deck import kit_subckt
    lines = kit_subckt(kit, "sg13g2_inv_1").splitlines()
    model = next(l.split()[5] for l in lines if l.split() and l.split()[0] == device)
    mm = mos_mismatch(kit, model)
    sub = [lines[0].replace(".subckt sg13g2_inv_1 ", ".subckt inv_dev ", 1)]
    for l in lines[1:]:
        w = l.split()
        if w and w[0] == device:
            w[5] = mm.name
            l = " ".join(w) + " " + " ".join(f"obrin_d_{p}={v:.9g}" for p, v in deviations.items())
        sub.append(l)
    deck = [f"* {device} at {deviations}", f".lib cornerMOSlv.lib {corner.mos}", ".include sg13g2_stdcell.spice",
            f".temp {corner.temp_c:g}", mm.text, *sub, f"VDD vdd 0 {corner.vdd:g}"]
    for k, (a, y) in enumerate(points):
        deck += [f"VA{k} a{k} 0 {a:.6g}", f"VY{k} y{k} 0 {y:.6g}", f"X{k} y{k} a{k} vdd 0 inv_dev"]
    deck += [".control", "set num_threads=1", "op",
             "wrdata j.tbl " + " ".join(f"i(vy{k})" for k in range(len(points))), "quit", ".endc", ".end", ""]
    kit.prepare_run_dir(folder)
    (folder / "j.sp").write_text("\n".join(deck))
    p = subprocess.run(["ngspice", "-b", "j.sp"], cwd=folder, capture_output=True, text=True, env=kit.env())
    assert p.returncode == 0 and "rror" not in p.stdout, p.stdout[-1500:]
    # ngspice's i(VY) runs from y through the source: the current into the cell's output is minus it
    return -np.loadtxt(folder / "j.tbl").ravel()[1::2]


def _inv_points(model, corner):
    """Grid points of inv_1's J table with both voltages between the rails,
    every 0.1 V: (points, their (i, j) indices)."""
    g = model.stages[0].current
    xs, ys = g.axes()
    ij = [(i, j) for i in range(0, xs.size, 10) for j in range(0, ys.size, 10)
          if 0.0 <= xs[i] <= corner.vdd + 1e-9 and 0.0 <= ys[j] <= corner.vdd + 1e-9]
    return [(xs[i], ys[j]) for i, j in ij], ij


@pytest.mark.parametrize("param", ("delvto", "factuo", "l"))
@pytest.mark.parametrize("times", (1.0, -1.0))
def test_a_draw_made_into_the_table_is_the_devices_own_current(inv_mm, inv_csm, tmp_path, param, times):
    """inv_1's nmos drawn +-1 sigma of one parameter (the draws its slope
    and curvature come from): the model's table with the draw made in (J0 +
    s1 d + s2 d^2, CsmMismatch.sample) at grid points between the rails,
    against this test's own deck of the same device at that deviation:
    within 0.2 % of the largest change the draw makes plus 2e-4 of the
    table's largest current (where two ngspice runs of the nominal device
    agree: csm_mismatch.MATCH_REL's measured floor, 0.8e-4). A slope off by
    2 moves the table by the whole change."""
    kit, corner, model = inv_csm
    dev = next(d for d in inv_mm.devices if d["model"] == "sg13_lv_nmos")
    d = times * dev["sigma"][param]
    pts, ij = _inv_points(model, corner)
    spice = _inv_currents(kit, corner, tmp_path, dev["name"], {param: d}, pts)
    g = model.stages[0].current
    sample = inv_mm.sample(model, {dev["name"]: {param: d}}).stages[0].current
    got = np.array([sample.values[i, j, 0] for i, j in ij])
    j0 = np.array([g.values[i, j, 0] for i, j in ij])
    change = np.abs(spice - j0).max()
    assert change > 1e-3 * np.abs(j0).max()        # the draw moves the current at all
    tol = 0.002 * change + 2e-4 * np.abs(g.values[..., 0]).max()
    assert np.abs(got - spice).max() <= tol, (np.abs(got - spice).max(), tol, change)


@pytest.mark.parametrize("param", ("delvto", "l"))
@pytest.mark.parametrize("device_model", ("sg13_lv_nmos", "sg13_lv_pmos"))
def test_the_curvature_is_the_devices_own_at_two_sigma(inv_mm, inv_csm, tmp_path, param, device_model):
    """The curvature term at 2 sigma, s2 (2 sd)^2, against this test's own
    second difference (J(+2 sd) + J(-2 sd) - 2 J(0)) / 2 of the device in
    one deck (its quartic term is a few % of it): within 30 % of it plus
    3e-4 of the local current at every grid point between the rails, and
    at least one point where the curvature stands clear of that floor, so
    a curvature off by 2 lands outside."""
    kit, corner, model = inv_csm
    dev = next(d for d in inv_mm.devices if d["model"] == device_model)
    k = inv_mm.devices.index(dev)
    p = inv_mm.params.index(param)
    sd = dev["sigma"][param]
    pts, ij = _inv_points(model, corner)
    j = {s: _inv_currents(kit, corner, tmp_path / f"d{s:+d}", dev["name"], {param: s * sd}, pts)
         for s in (2, -2, 0)}
    c_test = (j[2] + j[-2] - 2 * j[0]) / 2
    c_model = np.array([inv_mm.s2[k, p, a, b] for a, b in ij]) * (2 * sd) ** 2
    floor = 3e-4 * np.abs(j[0]) + 1e-9
    assert np.all(np.abs(c_model - c_test) <= 0.3 * np.abs(c_test) + floor), \
        np.max(np.abs(c_model - c_test) - 0.3 * np.abs(c_test) - floor)
    assert np.any(np.abs(c_test) > 2 * (0.3 * np.abs(c_test) + floor)), "no point where the curvature shows"


@pytest.mark.parametrize("x", (-2.0, 0.5, 1.0))
def test_an_rppd_draw_moves_r_and_c_by_its_own_slope_and_curvature(x):
    """RppdMismatch.values on made-up coefficients, every one different:
    R and body C at a draw of x in one parameter and -x/2 in another are
    R0/C0 plus each parameter's slope x d and curvature x d^2 (the kit's
    rppd body C does not move with its draws today, c1 = c2 = 0 measured:
    these coefficients stand for one that would)."""
    from obrin.rcnet.rppd_mismatch import RppdMismatch
    p = ("nsmm_rsh", "nsmm_w", "nsmm_l")
    m = RppdMismatch(0.5, 0.5, p, dict.fromkeys(p, 1.0), 400.0, 1.5e-16,
                     r1={"nsmm_rsh": 7.8, "nsmm_w": -7.0, "nsmm_l": 7.2},
                     r2={"nsmm_rsh": 0.12, "nsmm_w": 0.19, "nsmm_l": -0.01},
                     c1={"nsmm_rsh": 1e-19, "nsmm_w": 3e-19, "nsmm_l": -2e-19},
                     c2={"nsmm_rsh": 5e-21, "nsmm_w": -7e-21, "nsmm_l": 1e-21})
    r, c = m.values({"nsmm_w": x, "nsmm_l": -x / 2})
    assert r == pytest.approx(400.0 - 7.0 * x + 0.19 * x * x + 7.2 * (-x / 2) - 0.01 * (x / 2) ** 2, abs=1e-9)
    assert c == pytest.approx(1.5e-16 + 3e-19 * x - 7e-21 * x * x - 2e-19 * (-x / 2) + 1e-21 * (x / 2) ** 2,
                              abs=1e-24)
    assert m.values({}) == (400.0, 1.5e-16)


@pytest.fixture(scope="module")
def mc4_check(mc_lib, mc16, tmp_path_factory):
    """`obrin mc line4 --samples 30 --check 5` (the library's mismatch
    entries are mc16's: the same cells and rppd size)."""
    from obrin.cli import main
    run = tmp_path_factory.mktemp("mc4") / "mc"
    rc = main(["mc", str(LINE4), "--samples", "30", "--seed", "3", "--check", "5", "--run-dir", str(run),
               "--lib-dir", str(mc_lib)])
    return rc, run


def test_check_runs_ngspice_on_the_rules_picks_and_gates_them(mc4_check):
    """Every one of 30 samples answered, ngspice on 5: the answers' largest
    and smallest max |DNL| (recomputed here from mc.json's arrivals) among
    them; each checked sample within the sample gate; the sigma gate not
    judged (5 checked), mc.md naming the picks."""
    rc, run = mc4_check
    doc = _doc(run)
    s = doc["samples"]
    assert rc == 0 and len(s) == 30 and doc["summary"]["checked"] == 5
    nodes = list(s[0]["rise"]["pred_ps"])

    def max_dnl(x):
        worst = 0.0
        for e in EDGES:
            t = np.array([x[e]["pred_ps"][n] for n in nodes])
            g = np.diff(t)
            worst = max(worst, float(np.max(np.abs(g / ((t[-1] - t[0]) / g.size) - 1))))
        return worst
    v = [max_dnl(x) for x in s]
    chk = [x["index"] for x in s if x["checked"]]
    assert chk == doc["checked"] and len(chk) == 5
    assert int(np.argmax(v)) in chk and int(np.argmin(v)) in chk
    assert all(x["rise"]["spice_ps"] is None for x in s if not x["checked"])
    assert doc["gates"]["arrival"]["ok"] and "sigma" not in doc["gates"] and "sigma" in doc["not_judged"]
    md = (run / "mc.md").read_text()
    assert f"ngspice ran 5 of the 30 samples (`--check 5`)" in md
    assert f"samples {', '.join(str(k) for k in chk)}." in md
