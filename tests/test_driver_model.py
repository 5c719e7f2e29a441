"""Step 4: the Ceff + Thevenin ramp driver model of sg13g2_buf_2 against the
transistor cell, on single-driver nets from line4's own geometry."""
import pytest

from obrin.checks.driver_gates import DriverCase, driver_gate, driver_playback
from obrin.checks.gates import GateError, rel_abs_gate
from obrin.spec import limits

SLEWS = (50e-12, 150e-12)   # off the characterisation grid (5, 25, 75, 200, 500 ps)


@pytest.fixture(scope="module")
def playback(line_run, tmp_path_factory):
    run = line_run
    cell = run.case.stage_cell
    cases = [DriverCase(run.nets[n], s, e, e) for n in ["d0"] + run.case.taps for s in SLEWS
             for e in ("rise", "fall")]
    caps = {e: run.pin_caps[e] for e in ("rise", "fall")}
    res = []
    for e in ("rise", "fall"):
        res += driver_playback(run.kit, run.case.corner, cell, run.arc_drivers[cell], "positive_unate",
                               [c for c in cases if c.out_edge == e], tmp_path_factory.mktemp(f"drv_{e}"),
                               pin_caps=caps[e])
    return res


def test_nets_were_not_fitted(line_run):
    """The fit saw capacitive loads only; the gate's nets are RC nets."""
    for n in line_run.case.taps:
        assert line_run.reductions[n].pi.r > 0


def test_driver_model_within_gate(playback):
    lim = limits()
    driver_gate(playback, lim["driver_rel"], lim["driver_abs_ps"] * 1e-12).check()


def test_driver_model_t50_within_gate(playback):
    lim = limits()
    g = driver_gate(playback, lim["driver_rel"], lim["driver_abs_ps"] * 1e-12)
    bad = [g.describe(r) for r in g.failures if r.item.endswith("t50")]
    assert not bad, bad


def test_driver_model_not_off_by_a_factor(playback):
    """A factor of 2 or a swapped edge would land far outside 25 %."""
    g = driver_gate(playback, 0.25, 0.0)
    g.check()


def test_driver_gate_just_past_limit():
    lim = limits()
    rel, ab = lim["driver_rel"], lim["driver_abs_ps"] * 1e-12
    big, small = 100e-12, 10e-12      # relative branch / absolute branch
    for edge in ("rise", "fall"):
        for ref in (big, small):
            tol = max(rel * ref, ab)
            for sign in (+1, -1):
                ok = rel_abs_gate(edge, {"x": ref + sign * 0.99 * tol}, {"x": ref}, rel, ab)
                bad = rel_abs_gate(edge, {"x": ref + sign * 1.01 * tol}, {"x": ref}, rel, ab)
                ok.check()
                with pytest.raises(GateError):
                    bad.check()
