"""Step 4: the Ceff + Thevenin ramp driver model of sg13g2_buf_2 against the
transistor cell, on single-driver nets from line4's own geometry, both
driven by the input edge the Liberty declares (the edge its tables, and so
the fits, were made with)."""
import pytest

from obrin.checks.driver_gates import DriverCase, driver_gate, driver_playback
from obrin.checks.gates import GateError, rel_abs_gate
from obrin.spec import limits

# off the characterisation grid (obrin/charz/cells.py SLEW_INDEX: 20, 50, 110,
# 240, 520, 1150, 2500 ps), around the line's input (50 ps) and tap (120-170 ps) slews
SLEWS = (35e-12, 170e-12)


@pytest.fixture(scope="module")
def playback(line_run, tmp_path_factory):
    run = line_run
    cell = run.case.stage_cell
    cases = [DriverCase(run.nets[n], s, e, e) for n in ["d0"] + run.case.taps for s in SLEWS
             for e in ("rise", "fall")]
    caps = {e: run.pin_caps[e] for e in ("rise", "fall")}
    waves = {e: run.lib.input_waveform(cell, e) for e in ("rise", "fall")}
    assert all(w is not None for w in waves.values())
    res = []
    for e in ("rise", "fall"):
        res += driver_playback(run.kit, run.case.corner, cell, run.arc_drivers[cell], "positive_unate",
                               [c for c in cases if c.out_edge == e], tmp_path_factory.mktemp(f"drv_{e}"),
                               pin_caps=caps[e], input_waveforms=waves)
    return res


def test_slews_are_off_the_grid(line_run):
    index = line_run.lib.cells[line_run.case.stage_cell].arc("A").tables["cell_rise"].index_1
    for s in SLEWS:
        assert index[0] < s < index[-1] and not any(abs(s - x) < 0.1 * x for x in index)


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


# the nine cells, every arc and state: tests/test_driver_models.py (the flow's playback)


@pytest.mark.parametrize("edge", ("rise", "fall"))
@pytest.mark.parametrize("term", ("t50", "slew"))
@pytest.mark.parametrize("side", (1, -1))
def test_driver_gate_names_one_net_slew_edge_and_term(edge, term, side):
    """driver_gate over nets x slews x edges x (t50, slew), made up: one
    item just past its limit (each term, each edge, each side) fails alone,
    named; just inside, the gate passes."""
    from types import SimpleNamespace
    lim = limits()
    rel, ab = lim["driver_rel"], lim["driver_abs_ps"] * 1e-12
    results = []
    for net in ("t1", "t2"):
        for slew in (50e-12, 200e-12):
            for e in ("rise", "fall"):
                c = SimpleNamespace(net=SimpleNamespace(name=net), slew=slew, out_edge=e)
                cell = SimpleNamespace(t50=150e-12, slew=120e-12)
                results.append([c, None, cell, SimpleNamespace(t50=150e-12, slew=120e-12)])
    target = next(r for r in results if r[0].net.name == "t2" and r[0].slew == 200e-12 and r[0].out_edge == edge)
    ref = getattr(target[2], term)
    tol = max(rel * ref, ab)
    for factor, ok in ((1.01, False), (0.99, True)):
        target[3] = SimpleNamespace(**{**vars(target[2]), term: ref + side * factor * tol})
        g = driver_gate(results, rel, ab)
        assert g.ok is ok
        if not ok:
            assert [r.item for r in g.failures] == [f"t2 slew 200ps {edge} {term}"]
