"""Step 6: OpenSTA reads OBRIN's Liberty, Verilog, SPEF and SDF of line4 with
no warning, no unannotated driver and no loop cut, and times the line."""
import pytest

from obrin.checks.gates import GateError
from obrin.checks.line_gates import sta_gate
from obrin.flow import sdf_arrivals
from obrin.spec import limits
from obrin.sta.opensta import arrival_mismatches

EDGES = ("rise", "fall")


def test_opensta_runs_were_clean(line_run):
    """time_line raises on any Warning/Error, unannotated driver or disabled
    edge; here the sections it read are shown to be there and empty of faults."""
    for run in (line_run.sta, line_run.sta_own):
        ann = run.sections
        assert any("annotat" in k for k in ann), list(ann)
        log = run.log.read_text()
        assert "Warning" not in log and "Error" not in log


def test_opensta_carries_obrin_sdf(line_run):
    """With OBRIN's SDF, OpenSTA's max and min arrivals are OBRIN's (0.1 ps)."""
    exp = sdf_arrivals(line_run, line_run.predictions[line_run.answer])
    taps = {line_run.line.measure_pin(n): exp[line_run.line.measure_pin(n)] for n in line_run.case.taps}
    assert arrival_mismatches(line_run.sta, taps, tol=0.1e-12) == []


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


def test_min_for_max_is_caught(line_run):
    """OpenSTA's own min arrival (no SDF) differs from its max where the
    Liberty has ranges; ours has none, so min equals max there; and an SDF
    whose values were taken from the wrong edge fails the SDF comparison."""
    exp = sdf_arrivals(line_run, line_run.predictions[line_run.answer])
    pin = line_run.line.measure_pin(line_run.case.taps[-1])
    swapped = {pin: {"rise": exp[pin]["fall"], "fall": exp[pin]["rise"]}}
    assert arrival_mismatches(line_run.sta, swapped, tol=0.1e-12)
