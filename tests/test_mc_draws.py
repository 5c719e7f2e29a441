"""OBRIN's mismatch draws have the kit's statistics, and the cell models carry
them as the tables would.

The kit's own draws: one ngspice deck under the kit's `mos_tt_mismatch`
section (`.options seed`, fixed) with N transistors of a cell's size, each
drawn by ngspice; OBRIN's: the same N transistors as OBRIN's copy of the
kit's subcircuit with deviations OBRIN drew (obrin.kit.mismatch, numpy,
fixed seed) written in. Each deck reads every drain current at two gate
biases (near threshold, where delvto shows, and full on, where factuo, w
and l do); the two samples' means and standard deviations must agree
within what N samples can tell apart (four standard errors). The decks and
their measurement are this file's own.
"""
import math
import os
import subprocess
from pathlib import Path

import numpy as np
import pytest

from obrin.kit.mismatch import mos_mismatch, rppd_mismatch, spice_eval, spice_number
from obrin.kit.pdk import load_kit

N = 300
SIZES = {"sg13_lv_nmos": "w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1",
         "sg13_lv_pmos": "w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1"}
BIASES = (0.6, 1.2)          # |VGS| V; |VDS| 1.2 V


def _deck(kit, device: str, section: str, lines: list, extra: str = "") -> str:
    sign = -1 if device.endswith("pmos") else 1
    out = [f"* OBRIN test: {N} x {device}, drain currents at |VGS| {BIASES}",
           f".lib cornerMOSlv.lib {section}", ".temp 27", extra,
           f"VD d 0 {sign * 1.2}", f"VG g 0 {sign * BIASES[0]}", *lines, ".control", "set num_threads=1"]
    for k, b in enumerate(BIASES):
        if k:
            out.append(f"alter VG dc {sign * b}")
        out.append("op")
        dev = "nsg13_lv_nmos" if device.endswith("nmos") else "nsg13_lv_pmos"
        out += [f'echo "$&@n.x{i}.{dev}[ids]" >> ids{k}.txt' for i in range(N)]
    out += ["quit", ".endc", ".end"]
    return "\n".join(out) + "\n"


def _run(kit, folder: Path, deck: str) -> np.ndarray:
    folder.mkdir(parents=True)
    kit.prepare_run_dir(folder)
    (folder / "d.sp").write_text(deck)
    p = subprocess.run(["ngspice", "-b", "d.sp"], cwd=folder, env=kit.env(), capture_output=True,
                       text=True, timeout=600)
    assert p.returncode == 0, p.stdout[-2000:]
    got = np.array([np.loadtxt(folder / f"ids{k}.txt") for k in range(len(BIASES))])
    assert got.shape == (len(BIASES), N)
    return np.abs(got)


@pytest.mark.parametrize("device", list(SIZES))
def test_obrins_draws_have_the_kits_statistics(tmp_path, device):
    kit = load_kit()
    size = SIZES[device]
    kit_ids = _run(kit, tmp_path / "kit", _deck(kit, device, "mos_tt_mismatch",
                                                [f"X{i} d g 0 0 {device} {size}" for i in range(N)],
                                                ".options seed=11"))
    mm = mos_mismatch(kit, device)
    params = dict(p.split("=") for p in size.split())
    sig = mm.sigmas(params)
    rng = np.random.default_rng(11)
    lines = []
    for i in range(N):
        dev = " ".join(f"{d.deviation}={rng.normal(0.0, sig[d.param]):.9g}" for d in mm.draws)
        lines.append(f"X{i} d g 0 0 {mm.name} {size} {dev}")
    ours = _run(kit, tmp_path / "obrin", _deck(kit, device, "mos_tt", [mm.text, *lines]))
    for k, b in enumerate(BIASES):
        a, o = kit_ids[k], ours[k]
        se_mean = a.std(ddof=1) / math.sqrt(N)
        assert abs(o.mean() - a.mean()) <= 4 * math.sqrt(2) * se_mean, (b, o.mean(), a.mean())
        # the standard error of a sample sigma is about sigma / sqrt(2 (N - 1))
        se_sd = a.std(ddof=1) / math.sqrt(2 * (N - 1))
        assert abs(o.std(ddof=1) - a.std(ddof=1)) <= 4 * math.sqrt(2) * se_sd, \
            (b, o.std(ddof=1), a.std(ddof=1))
        # and the spread is the mismatch's, not nothing: over 1 % of the mean
        assert a.std(ddof=1) > 0.01 * a.mean()


def test_the_kits_expressions_are_read_not_retyped():
    """The sigmas are the kit's: its .param values over sqrt(m l w) for
    delvto and factuo, its dw and dl as they are; the rppd's three draws
    about a mean of one standard deviation, as its gauss(1, 1, ...) says."""
    kit = load_kit()
    n = mos_mismatch(kit, "sg13_lv_nmos")
    text = (kit.models_dir / "sg13g2_moslv_mismatch.lib").read_text()
    vt_mm = float(text.split("sg13g2_lv_nmos_delvto_mm")[1].split("=")[1].split()[0])
    s = n.sigmas({"w": "740n", "l": "130n", "m": "1"})
    assert s["delvto"] == pytest.approx(vt_mm / math.sqrt(0.74 * 0.13), rel=1e-12, abs=0)
    assert [d.param for d in n.draws] == ["w", "l", "delvto", "factuo"]
    assert "agauss" not in n.text and "obrin_d_delvto=0" in n.text
    r = rppd_mismatch(kit)
    assert {d.param: (d.nominal, spice_eval(d.sd, {"mm_ok": 1})) for d in r.draws} == \
        {"nsmm_rsh": ("1", 1.0), "nsmm_w": ("1", 1.0), "nsmm_l": ("1", 1.0)}
    assert spice_number("640.00n") == pytest.approx(640e-9, rel=1e-12, abs=0)
    assert spice_eval("(mm_ok != 1 ? 0 : 1)", {"mm_ok": 1}) == 1.0
    assert spice_eval("(mm_ok != 1 ? 0 : 1)", {"mm_ok": 0}) == 0.0
