"""Monte Carlo, sample for sample (not built: unmet.toml row
monte_carlo_sample_for_sample). The test is the gate the user set: 100
fixed-seed samples of the line, each sample's whole line in one ngspice deck
with the kit's mismatch sections, OBRIN fed the same draws; the sigma of
every tap spacing within 10 % or 0.3 ps of ngspice's, and every sample's
arrivals within the line gate. Its figures are recomputed here from mc.json's
per-sample arrivals, without the mc code path."""
import json
from pathlib import Path

import numpy as np
import pytest

from obrin.spec import limits

REPO = Path(__file__).resolve().parents[1]
LINE16 = REPO / "tests" / "cases" / "line16"
SAMPLES, SEED = 100, 1


def _spacings(sample: dict, edge: str, key: str, taps: list) -> np.ndarray:
    t = np.array([sample[edge][key][n] for n in taps])
    return np.diff(t)


@pytest.mark.unmet("monte_carlo_sample_for_sample")
def test_mc_sigma_of_every_tap_spacing_sample_for_sample(tmp_path, obrin_cli):
    run = tmp_path / "mc"
    rc, out, err = obrin_cli(["mc", LINE16, "--samples", SAMPLES, "--seed", SEED, "--run-dir", run])
    assert rc == 0, f"obrin mc exited {rc}: {err.strip()[-400:]}"
    mc = json.loads((run / "mc.json").read_text())
    samples = mc["samples"]
    assert len(samples) == SAMPLES
    assert len({s["seed"] for s in samples}) == SAMPLES, "a seed used twice"
    lim = limits()
    taps = [n for n in samples[0]["rise"]["spice_ps"] if "_" not in n]
    for edge in ("rise", "fall"):
        spice = np.array([_spacings(s, edge, "spice_ps", taps) for s in samples])
        pred = np.array([_spacings(s, edge, "pred_ps", taps) for s in samples])
        sd_s, sd_p = spice.std(axis=0, ddof=1), pred.std(axis=0, ddof=1)
        tol = np.maximum(lim["mc_sigma_rel"] * sd_s, lim["mc_sigma_abs_ps"])
        bad = np.flatnonzero(np.abs(sd_p - sd_s) > tol)
        assert bad.size == 0, (edge, [(taps[k], taps[k + 1], sd_p[k], sd_s[k]) for k in bad])
        for s in samples:
            for n, ref in s[edge]["spice_ps"].items():
                got = s[edge]["pred_ps"][n]
                assert abs(got - ref) <= max(lim["node_rel"] * abs(ref), lim["node_abs_ps"]), \
                    (s["seed"], edge, n, got, ref)
