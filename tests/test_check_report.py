"""The corner check's report (obrin.checks.check_report) on made-up
results: its table states each corner's counts and worst record; a record
past a bound is listed with its unit; the run's context line is there."""
import pytest

from obrin.charz.check import CheckResult
from obrin.checks.check_report import report_md


def _r(cell, entry, pred, sim, passed, excess):
    return CheckResult(cell, "A", entry, f"{cell} point", pred, sim, 0.0, passed, excess)


def _summary(corner, fail_five, fail_class, worst):
    return {"corner": corner, "library": f"runs/lib/{corner}", "created": "2026-12-18T00:00:00Z",
            "cells": ["sg13g2_inv_1", "sg13g2_nand2_2", "x"], "records": 100, "timing_records": 40, "median_abs_rel": 0.0071,
            "fail_class": fail_class, "fail_five": fail_five, "worst": worst, "outside": ["c A slow_light: rise 3000 ps"]}


@pytest.mark.parametrize("order", (1, -1))
def test_report_table_and_listing(order):
    a = _r("sg13g2_inv_1", "rise_transition", 29.46e-12, 31.83e-12, False, 1.19)
    b = _r("sg13g2_nand2_2", "fall_capacitance_range", 5.2e-15, 4.8e-15, False, 1.6)
    results = [_summary("ss", [a], [b], a), _summary("ff", [], [], _r("x", "cell_rise", 1e-11, 1e-11, True, 0.1))][::order]
    md = report_md(results, ["python -m obrin.checks.check_report", "L1", "L2", "--out", "r.md"])
    assert "by `python -m obrin.checks.check_report L1 L2 --out r.md`" in md and "cores at load" in md
    row = next(l for l in md.splitlines() if l.startswith("| ss |"))
    assert "| 40 | 0.71 % | 1 of 100 | 1 | sg13g2_inv_1 rise_transition -7.4 % (-2.37 ps)" in row
    # one point set aside; the cell past its class bound (nand2_2) left out of that corner's file
    assert row.endswith("| 1 | 2 of 3 |"), row
    assert next(l for l in md.splitlines() if l.startswith("| ff |")).endswith("| 1 | 3 of 3 |")
    assert ("Left out at ss: sg13g2_nand2_2: past its class bound in the independent check: "
            "A fall_capacitance_range +8.3 % at sg13g2_nand2_2 point.") in md
    assert "Left out at ff" not in md and "Left out at ss: sg13g2_inv_1" not in md
    # what the file holds after every judge: another judge's cell out too
    results[[r["corner"] for r in results].index("ff")]["written"] = ["sg13g2_inv_1", "sg13g2_nand2_2"]
    md = report_md(results, ["python -m obrin.checks.check_report"])
    assert next(l for l in md.splitlines() if l.startswith("| ff |")).endswith("| 1 | 2 of 3 |")
    assert "Left out at ff by another judge: x." in md
    assert "| sg13g2_inv_1 | A | rise_transition | sg13g2_inv_1 point | 29.460 ps | 31.830 ps | -7.4 % | -2.370 ps |" in md
    assert "| sg13g2_nand2_2 | A | fall_capacitance_range | sg13g2_nand2_2 point | 5.200 fF | 4.800 fF | +8.3 % | +0.400 fF |" in md
    assert "## ff" not in md        # nothing past a bound there: no listing
    # listed worst first: the larger excess (the capacitance, 1.6) before the 1.19
    assert md.index("fall_capacitance_range | sg13g2_nand2_2 point") < md.index("rise_transition | sg13g2_inv_1 point")


@pytest.mark.parametrize("order", (1, -1))
def test_worst_record_is_the_furthest_past_in_either_order(order):
    """A larger error with a larger tolerance against a smaller error past a
    smaller one: the worst is the larger excess, whichever comes first."""
    from obrin.checks.check_report import worst_record
    big = _r("a", "cell_rise", 110e-12, 100e-12, False, 1.1)     # 10 ps of 9 ps allowed
    small = _r("b", "cell_fall", 13e-12, 10e-12, False, 1.5)     # 3 ps of 2 ps allowed
    assert worst_record([big, small][::order]) is small
