"""OBRIN's Monte Carlo draws held to the kit's own statistics (issue 45,
item 1): the answer and its ngspice decks are fed the same draws, so a draw
twice the kit's sigma would pass every sample-for-sample gate. Here the
same devices are drawn twice, in one ngspice operating point each:

  the kit     its own `_mismatch` sections (cornerMOSlv.lib mos_tt_mismatch,
              cornerRES.lib res_typ_mismatch): ngspice draws every
              instance's agauss/gauss itself (`.options seed`);
  OBRIN       obrin.mc.draws.draw_sample's deviations written into OBRIN's
              copies of the kit's mismatch subcircuits
              (obrin.mc.sample.reference_subckts), the nominal sections.

N inverters (sg13g2_inv_1) with the input and the output held at VDD / 2:
the output's current there (the two devices fighting at their steepest)
moves with every drawn parameter of both; N rppd (0.5 x 0.5 um) with 1 V
across: its current moves with the sheet, width and length draws. The
spread (standard deviation) of each population is compared: with N = 300
the standard error of a sample standard deviation is about 4 %, so the two
agree within REL and a draw at twice (or half) the kit's sigma lands far
outside; the means as well, within MEAN_SD standard errors.
"""
import os
import subprocess
from types import SimpleNamespace

import numpy as np
import pytest

from obrin.kit.pdk import load_kit
from obrin.mc.draws import draw_sample
from obrin.mc.sample import reference_subckts

N = 300
REL = 0.2          # the two spreads' ratio within 1 +- REL (5 standard errors of the ratio)
MEAN_SD = 4.0      # the means within this many standard errors of their difference


def _run(folder, name: str, lines: list, probes: list) -> np.ndarray:
    kit = load_kit()
    kit.prepare_run_dir(folder)
    table = f"{name}.tbl"
    deck = [f"* {name}", *lines, ".control", "op", f"wrdata {table} " + " ".join(f"i({p})" for p in probes),
            "quit", ".endc", ".end", ""]
    (folder / f"{name}.sp").write_text("\n".join(deck))
    p = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                       env=kit.env())
    assert p.returncode == 0, p.stdout[-2000:] + p.stderr[-2000:]
    v = np.loadtxt(folder / table).ravel()
    assert v.size == 2 * len(probes), f"{table}: {v.size} numbers for {len(probes)} currents"
    return v[1::2]          # wrdata: (index, value) per vector


def _fake_line(cells: int = 0, rppd: int = 0):
    # every rppd one size, as a LineNetwork gives it: per size, and per resistor
    size = SimpleNamespace(w_um=0.5, l_um=0.5)
    return SimpleNamespace(cells={f"i{k:03d}": SimpleNamespace(cell="sg13g2_inv_1") for k in range(cells)},
                           rppd=size, rppd_values={(0.5, 0.5): size},
                           rppd_at={("net", f"r{k:03d}"): size for k in range(rppd)},
                           rppd_devices=[("net", f"r{k:03d}", None, None) for k in range(rppd)])


def _inverters(sub):
    out = ["VDD vdd 0 1.2", "VIN in 0 0.6"]
    for k in range(N):
        out += [f"X{k} y{k} in vdd 0 {sub(k)}", f"VY{k} y{k} 0 0.6"]
    return out, [f"vy{k}" for k in range(N)]


def _resistors(sub, extra):
    out = ["VA a 0 1"]
    for k in range(N):
        out += [f"VR{k} a a{k} 0", f"XR{k} a{k} 0 0 {sub(k)} w=0.5u l=0.5u{extra(k)}"]
    return out, [f"vr{k}" for k in range(N)]


@pytest.fixture(scope="module")
def populations(tmp_path_factory):
    kit = load_kit()
    folder = tmp_path_factory.mktemp("kit_draws")
    out = {}
    # the kit: ngspice draws each instance from the kit's own sections
    body, probes = _inverters(lambda k: "sg13g2_inv_1")
    out[("mos", "kit")] = _run(folder, "mos_kit", [".lib cornerMOSlv.lib mos_tt_mismatch",
                                                   ".include sg13g2_stdcell.spice", ".options seed=7",
                                                   *body], probes)
    body, probes = _resistors(lambda k: "rppd", lambda k: "")
    out[("rppd", "kit")] = _run(folder, "rppd_kit", [".lib cornerRES.lib res_typ_mismatch", ".options seed=7",
                                                     *body], probes)
    # OBRIN: its draws of the same devices, written into its copies
    line = _fake_line(cells=N, rppd=N)
    draws = draw_sample(kit, line, 0, 11)
    text, cells, rppd = reference_subckts(kit, line, draws)
    body, probes = _inverters(lambda k: cells[f"i{k:03d}"])
    out[("mos", "obrin")] = _run(folder, "mos_obrin", [".lib cornerMOSlv.lib mos_tt", ".lib cornerRES.lib res_typ",
                                                       ".include sg13g2_stdcell.spice", text, *body], probes)
    body, probes = _resistors(lambda k: rppd[("net", f"r{k:03d}")][0],
                              lambda k: " " + rppd[("net", f"r{k:03d}")][1])
    out[("rppd", "obrin")] = _run(folder, "rppd_obrin", [".lib cornerMOSlv.lib mos_tt", ".lib cornerRES.lib res_typ",
                                                         text, *body], probes)
    return out


@pytest.mark.parametrize("device", ("mos", "rppd"))
def test_obrins_draws_spread_as_the_kits_own(populations, device):
    """The spread of OBRIN's population within 1 +- REL of the kit's own,
    and each spread far from zero (the draws act at all)."""
    kit, ours = populations[(device, "kit")], populations[(device, "obrin")]
    assert kit.size == ours.size == N
    s_kit, s_ours = kit.std(ddof=1), ours.std(ddof=1)
    assert s_kit > 0.005 * abs(kit.mean()) and s_ours > 0.005 * abs(ours.mean())
    assert abs(s_ours / s_kit - 1.0) <= REL, (s_ours, s_kit)


@pytest.mark.parametrize("device", ("mos", "rppd"))
def test_obrins_draws_centre_as_the_kits_own(populations, device):
    """The means within MEAN_SD standard errors of their difference: the
    kit's rppd draws centred one sigma high are drawn so by OBRIN too."""
    kit, ours = populations[(device, "kit")], populations[(device, "obrin")]
    se = np.hypot(kit.std(ddof=1), ours.std(ddof=1)) / np.sqrt(N)
    assert abs(ours.mean() - kit.mean()) <= MEAN_SD * se, (ours.mean(), kit.mean(), se)
