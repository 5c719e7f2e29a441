"""`obrin mc --check N` (issue 44, item 1): every sample answered from the
corner library, ngspice on N of them chosen by a fixed rule (the answers'
largest and smallest max |DNL|, then picks seeded by the run's seed). Made-up
samples through the writer `obrin mc` uses (no ngspice): the rule recomputed
from the answers in both orders, the gates over the checked samples only,
the sigma gate not judged on fewer than the spec's count (and said so in
mc.md), the yields with their Wilson intervals at 0 and at n successes, a
garbled sample refused naming it."""
import copy
import math

import numpy as np
import pytest

from obrin import ObrinError
from obrin.mc.figures import check_picks, wilson

from test_survivors_mc import EDGES, GOAL, NODES, read_mc_md, spread_samples, write  # noqa: E402


@pytest.mark.parametrize("order", (1, -1))
def test_the_picks_are_the_largest_and_smallest_then_seeded(order):
    """Unequal max |DNL| in either order: the largest and the smallest are
    picked, wherever they stand, then seeded picks among the rest; the same
    seed gives the same picks, another seed others."""
    v = [0.31, 0.92, 0.15, 0.47, 0.66, 0.58, 0.22, 0.81][::order]
    hi, lo = int(np.argmax(v)), int(np.argmin(v))
    for n in (2, 3, 5, 8):
        got = check_picks(v, n, 7)
        assert len(got) == n == len(set(got)) and got == sorted(got)
        assert hi in got and lo in got
    assert check_picks(v, 5, 7) == check_picks(v, 5, 7)
    assert any(check_picks(v, 4, s) != check_picks(v, 4, 7) for s in range(8, 20))
    assert check_picks(v, 1, 7) == [hi] and check_picks(v, 0, 7) == []
    for bad in (-1, 9):
        with pytest.raises(ObrinError, match=f"--check {bad}: between 0 and the 8 samples"):
            check_picks(v, bad, 7)


@pytest.mark.parametrize("n", (1, 7, 40))
def test_the_wilson_interval_at_none_and_at_every_success(n):
    """0 of n: from 0, above 0; n of n: to 1, below 1; a middle count
    strictly inside; each as the score interval's own formula."""
    lo, hi = wilson(0, n)
    assert lo == 0.0 and 0.0 < hi < 1.0
    lo, hi = wilson(n, n)
    assert hi == 1.0 and 0.0 < lo < 1.0
    z = 1.959964
    assert wilson(0, n)[1] == pytest.approx(z * z / n / (1 + z * z / n), abs=1e-12)
    k = n // 2
    lo, hi = wilson(k, n)
    assert lo <= k / n <= hi
    with pytest.raises(ObrinError):
        wilson(0, 0)


def _partly_checked(samples: list, keep: list) -> list:
    out = copy.deepcopy(samples)
    for s in out:
        if s["index"] not in keep:
            s["checked"] = False
            for e in EDGES:
                s[e]["spice_ps"] = None
    return out


def test_only_the_checked_samples_are_gated_and_the_sigma_is_not_judged(tmp_path):
    """Twelve made-up samples, four checked (sample 4, whose late t3 is the
    one item outside the sample gate, among them): the arrival gate holds
    the four samples' rows alone and fails on that item; the sigma gate is
    not judged (4 checked, the spec asks 100) and mc.md says so; the
    answer's yield is over twelve samples, ngspice's over four."""
    samples = _partly_checked(spread_samples(), keep=[0, 4, 7, 11])
    md, run = write(samples, tmp_path / "part")
    g = run.gates["arrival"]
    assert "sigma" not in run.gates and "sigma" in run.not_judged
    assert {r.item.split(")")[0] + ")" for r in g.rows} == {f"sample {k} (seed {1000 + k})" for k in (0, 4, 7, 11)}
    assert [r.item for r in g.failures] == ["sample 4 (seed 1004) gap t2_3-t3 rise"]
    assert ("- sigma gate not judged: 4 samples checked against ngspice; the sigma gate is judged on at "
            "least 100 checked of a run that checks some (spec.toml [mc] samples)") in md
    assert "ngspice ran 4 of the 12 samples (`--check 4`)" in md and "samples 0, 4, 7, 11." in md
    for e in EDGES:
        line = next(l for l in md.splitlines() if l.startswith(f"Yield interval {e} "))
        assert " of 12 samples, ngspice " in line and line.split("ngspice ")[1].split(" of ")[1].startswith("4;")


def test_a_checked_sample_without_ngspice_is_refused(tmp_path):
    samples = spread_samples()
    samples[3]["rise"]["spice_ps"] = None
    with pytest.raises(ObrinError, match=r"Monte Carlo sample 3 \(seed 1003\): rise spice_ps is None"):
        write(samples, tmp_path / "bad")


def test_all_checked_keeps_the_sigma_gate(tmp_path):
    """The default (every sample checked) judges both gates, as before."""
    md, run = write(spread_samples(fail=False), tmp_path / "all")
    assert set(run.gates) == {"sigma", "arrival"} and run.not_judged == {}
    assert "not judged" not in md and "ngspice ran" not in md
    got = read_mc_md(md)
    assert set(got["interval"]) == set(EDGES) and not math.isnan(float(got["both"][0]))
    assert GOAL > 0 and len(NODES) > 2


def test_mc_over_the_sweeps_points(obrin_cli, tmp_path, mc_lib):
    """`obrin mc` takes the sweep's point options: two samples at the case's
    corner and one crossed point, answered only (--check 2 is the least a
    sigma takes), each point's yield in mc.json (the libraries: the Monte
    Carlo tests' own folder, never the repository's runs/)."""
    import json
    from pathlib import Path
    case = Path(__file__).resolve().parents[1] / "tests" / "cases" / "line4"
    rc, out, err = obrin_cli(["mc", str(case), "--samples", "2", "--check", "2", "--point",
                              "mos_ss/res_bcs/1.32/-40", "--run-dir", str(tmp_path / "mc"),
                              "--lib-dir", str(mc_lib)])
    assert rc == 0, err
    doc = json.loads((tmp_path / "mc" / "mc.json").read_text())
    assert len(doc["points"]) == 2


@pytest.mark.parametrize("argv, said", [
    (["--samples", "1000000000"], "--samples 1000000000: at most 10000 (spec.toml [mc] samples_max"),
    (["--samples", "10001"], "--samples 10001: at most 10000"),
    (["--samples", "1"], "--samples 1: a sigma needs at least 2 samples"),
    (["--seed", "-3"], "--seed -3: a seed is a whole number from 0 to 4294967295"),
    (["--seed", "4294967296"], "--seed 4294967296: a seed is a whole number from 0 to 4294967295"),
    (["--samples", "10", "--check", "11"], "--check 11: between 2 (a sigma needs them) and the 10 samples"),
])
def test_counts_out_of_bounds_are_refused_before_anything_runs(obrin_cli, tmp_path, argv, said):
    """`obrin mc --samples 1000000000` grew past 23 GB until the kernel
    killed it, `--seed -3` ended in a numpy traceback (issue 46, item 8):
    each bound from both sides (spec.toml [mc]) is one sentence, exit 1,
    no run folder made."""
    from pathlib import Path
    case = Path(__file__).resolve().parents[1] / "tests" / "cases" / "line4"
    rc, out, err = obrin_cli(["mc", str(case), *argv, "--run-dir", str(tmp_path / "mc")])
    assert rc == 1 and said in err and "Traceback" not in err, err
    assert not (tmp_path / "mc").exists()


def test_the_bounds_are_the_specs():
    from obrin.spec import load_spec
    mc = load_spec()["mc"]
    assert (mc["samples_min"], mc["samples_max"], mc["seed_max"]) == (2, 10000, 2 ** 32 - 1)
    assert mc["samples_min"] <= mc["samples"] <= mc["samples_max"] and 0 <= mc["seed"] <= mc["seed_max"]


@pytest.mark.parametrize("n, judged", ((3, False), (9, False), (10, True), (12, True)))
def test_a_sigma_of_too_few_samples_is_not_judged(tmp_path, n, judged):
    """A Monte Carlo of 2 or 3 samples exited 1 on its sigma gate while every
    sample passed (issue 46, item 9): every sample checked, the sigma gate
    is judged from spec.toml [mc] sigma_samples_min (10) samples on, and
    below it named as not judged with that count, neither pass nor FAIL."""
    from obrin.spec import load_spec
    assert load_spec()["mc"]["sigma_samples_min"] == 10
    md, run = write(spread_samples(n=n, fail=False), tmp_path / "few")
    assert ("sigma" in run.gates) is judged and ("sigma" in run.not_judged) is (not judged)
    if not judged:
        assert (f"- sigma gate not judged: {n} samples checked against ngspice; the sigma gate is judged on "
                f"at least 10 when every sample is checked (spec.toml [mc] sigma_samples_min).") in md
        assert "Monte Carlo sigma of every tap spacing:" not in md and run.ok


@pytest.mark.parametrize("order", (1, -1))
def test_the_worst_sample_is_the_greatest_max_dnl_in_either_order(tmp_path, order):
    """mc.md's worst sample per edge and mc.json's are the sample whose
    answer has the greatest max |DNL|, whichever order the samples come in
    (twelve unequal made-up samples)."""
    import json
    from test_survivors_mc import _max_dnl
    samples = spread_samples(fail=False)[::order]
    md, run = write(samples, tmp_path / f"o{order}")
    doc = json.loads((tmp_path / f"o{order}" / "mc.json").read_text())
    for e in EDGES:
        v = {s["index"]: _max_dnl(s[e]["pred_ps"]) for s in samples}
        want = max(v, key=v.get)
        assert sorted(v.values())[-1] > sorted(v.values())[-2]         # unequal: one worst
        assert doc["summary"][e]["pred"]["worst_sample"] == want
        line = next(l for l in md.splitlines() if l.startswith(f"Yield interval {e} "))
        assert f"its worst sample {want} at " in line
