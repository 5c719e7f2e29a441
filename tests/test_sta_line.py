"""Step 6: OpenSTA reads OBRIN's Liberty, Verilog, SPEF and SDF of line4 with
no warning, no unannotated driver and no loop cut, and times the line."""
import dataclasses

import pytest

from obrin.checks.gates import GateError
from obrin.checks.line_gates import sta_gate
from obrin.flow import sdf_arrivals
from obrin.spec import limits, load_spec

SPEC = load_spec()

EDGES = ("rise", "fall")


def test_opensta_runs_were_clean(line_run):
    """time_line raises on any Warning/Error, unannotated driver or disabled
    edge; here the sections it read are shown to be there and empty of faults."""
    for run in (line_run.sta, line_run.sta_own):
        ann = run.sections
        assert any("annotat" in k for k in ann), list(ann)
        log = run.log.read_text()
        assert "Warning" not in log and "Error" not in log


def round_trip_mismatches(sta_run, expected: dict, ocv: dict, tol: float = 0.1e-12) -> list:
    """(pin, edge, "min"/"max", OpenSTA s, wanted s) wherever OpenSTA's min is
    not early x OBRIN's arrival or its max not late x it, within tol.
    expected: {pin node: {"rise": s, "fall": s}}, OBRIN's arrivals."""
    out = []
    for pin, edges in expected.items():
        for edge, t in edges.items():
            for which, f in (("min", ocv["early"]), ("max", ocv["late"])):
                got = sta_run.arrival(pin, edge, which)
                if not abs(got - f * t) <= tol:
                    out.append((pin, edge, which, got, f * t))
    return out


def tap_expectations(run) -> dict:
    exp = sdf_arrivals(run, run.predictions[run.answer])
    return {run.line.measure_pin(n): exp[run.line.measure_pin(n)] for n in run.case.taps}


def test_opensta_carries_obrin_sdf(line_run):
    """The SDF round trip: OpenSTA's min arrival at every tap and edge is the
    spec's early factor x OBRIN's, its max the late factor x OBRIN's (0.1 ps)."""
    ocv = SPEC["sdf_ocv"]
    assert ocv["early"] < 1 < ocv["late"]
    assert round_trip_mismatches(line_run.sta, tap_expectations(line_run), ocv) == []


def test_round_trip_min_and_max_differ_at_every_tap(line_run):
    """So that min for max is caught on a value: at every tap and edge the two
    differ by (late - early) x the arrival, over 1 ps on line4."""
    for pin, edges in tap_expectations(line_run).items():
        for e, t in edges.items():
            lo, hi = line_run.sta.arrival(pin, e, "min"), line_run.sta.arrival(pin, e, "max")
            assert hi - lo == pytest.approx((SPEC["sdf_ocv"]["late"] - SPEC["sdf_ocv"]["early"]) * t,
                                            rel=1e-3, abs=0.1e-12), (pin, e)
            assert hi - lo > 1e-12, (pin, e)


@pytest.mark.parametrize("edge", EDGES)
@pytest.mark.parametrize("which", ["max", "min"])
@pytest.mark.parametrize("sign", [+1, -1])
def test_sta_gate_just_past_limit(edge, which, sign):
    rel = limits()["sta_rel"]
    spice = {e: {"t1": 200e-12} for e in EDGES}
    ok = {e: {"t1": 200e-12} for e in EDGES}
    bad = {e: {"t1": 200e-12} for e in EDGES}
    ok[edge]["t1"] *= 1 + sign * 0.99 * rel
    bad[edge]["t1"] *= 1 + sign * 1.01 * rel
    sta_gate(ok, spice, ["t1"], rel, what=f"{which} ").check()
    with pytest.raises(GateError, match=f"t1 {edge}"):
        sta_gate(bad, spice, ["t1"], rel, what=f"{which} ").check()


def _swapped(sta_run, swap):
    """A copy of an StaRun whose arrivals are rearranged by swap(edges) per pin."""
    return dataclasses.replace(sta_run, arrivals={p: swap(v) for p, v in sta_run.arrivals.items()})


def test_min_for_max_is_caught(line_run):
    """min read for max (and back) fails the round trip at every tap and edge;
    so does an SDF value taken from the wrong edge."""
    exp, ocv = tap_expectations(line_run), SPEC["sdf_ocv"]
    minmax = _swapped(line_run.sta, lambda v: {e: {"min": w["max"], "max": w["min"]} for e, w in v.items()})
    bad = round_trip_mismatches(minmax, exp, ocv)
    assert len(bad) == 2 * 2 * len(exp), bad
    rf = _swapped(line_run.sta, lambda v: {"rise": v["fall"], "fall": v["rise"]})
    assert round_trip_mismatches(rf, exp, ocv)


def test_own_delay_run_has_no_ocv(line_run):
    """The spec's SDF margin reaches only the SDF round trip: OpenSTA's own
    delay calculation reads no SDF and no derate."""
    own = line_run.sta_own
    assert "set obrin(sdf) {}" in own.script.read_text()
    sdc = (own.run_dir / f"{line_run.case.name}.sdc").read_text()
    assert "derate" not in sdc and "set_timing_derate" not in own.script.read_text()


@pytest.mark.parametrize("edge", EDGES)
def test_one_triple_swapped_is_named_alone(line_run, edge):
    """min and max exchanged at one tap and edge only: the round trip names
    that tap and edge, both min and max, and nothing else."""
    exp, ocv = tap_expectations(line_run), SPEC["sdf_ocv"]
    pin = line_run.line.measure_pin(line_run.case.taps[2])

    def one(v, p):
        if p != pin:
            return v
        w = dict(v)
        w[edge] = {"min": v[edge]["max"], "max": v[edge]["min"]}
        return w
    run = dataclasses.replace(line_run.sta, arrivals={p: one(v, p) for p, v in line_run.sta.arrivals.items()})
    bad = round_trip_mismatches(run, exp, ocv)
    assert sorted((b[0], b[1], b[2]) for b in bad) == [(pin, edge, "max"), (pin, edge, "min")]
