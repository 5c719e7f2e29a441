"""The extracted cells' gate and report (obrin.checks.extracted) and the
corner check's median (obrin.checks.check_report) on made-up figures, no
ngspice: a median exactly at its limit passes, just past it fails, just
inside passes; shipped_extracted.md names the worst extracted timing table,
whichever order the tables come in; liberty_corners.md's "median abs error"
is the median of the timing records' |rel|, not their mean (issue 45,
item 6)."""
import math
from types import SimpleNamespace

import pandas as pd
import pytest

from obrin.charz.check import CheckResult
from obrin.checks.extracted import gate, report_md, verdicts
from obrin.spec import limits


from test_extracted import _tables  # noqa: E402  (the same made-up tables)


@pytest.mark.parametrize("netlist, kind, limit_key", [
    ("extracted", "timing", "shipped_median_extracted_rel"),
    ("plain", "timing", "shipped_median_rel"),
    ("extracted", "capacitance", "shipped_median_rel"),
])
def test_a_median_exactly_at_its_limit_passes(netlist, kind, limit_key):
    """Tables whose median is exactly the limit, the next float past it,
    1e-6 past it, the float just below it and 1e-6 inside it: the limit
    itself and those inside pass, those past fail."""
    lim = limits()[limit_key]
    meds = {"at": lim, "next past": math.nextafter(lim, 1.0), "past": lim * (1 + 1e-6),
            "next inside": math.nextafter(lim, 0.0), "inside": lim * (1 - 1e-6)}
    table = "cell_rise" if kind == "timing" else kind
    t = gate(_tables([("sg13g2_inv_1", w, table, kind, m) for w, m in meds.items()]), netlist)
    got = dict(zip(t["related_pin"], t["passed"].map(bool)))
    assert got == {"at": True, "next past": False, "past": False, "next inside": True, "inside": True}
    assert (t["limit"] == lim).all()


def _results(order):
    """Two corners, both netlists: the extracted timing tables' medians 3 %
    (inv_1 cell_rise at typ) and 7 % (nand2_2 cell_fall at slow), the rest
    smaller; plain tables and an extracted pin capacitance larger (20 %),
    neither an extracted timing table. The rows and the corners in `order`."""
    ext = {"typ": [("sg13g2_inv_1", "A", "cell_rise", "timing", 0.03),
                   ("sg13g2_nand2_2", "A", "cell_fall", "timing", 0.01)],
           "slow": [("sg13g2_inv_1", "A", "cell_rise", "timing", 0.02),
                    ("sg13g2_nand2_2", "A", "cell_fall", "timing", 0.07)]}
    out = {}
    for w in ("typ", "slow")[::order]:
        e = ext[w][::order] + [("sg13g2_inv_1", "A", "capacitance", "capacitance", 0.20)]
        p = [(c, pin, tb, k, 0.20) for c, pin, tb, k, _ in e]
        out[w] = {"plain": (None, gate(_tables(p), "plain"), pd.DataFrame()),
                  "extracted": (None, gate(_tables(e), "extracted"), pd.DataFrame())}
    return out


@pytest.mark.parametrize("order", (1, -1))
def test_the_report_names_the_worst_extracted_timing_table(order):
    """shipped_extracted.md's worst extracted timing table is nand2_2's
    cell_fall at slow (7 %), the largest of the extracted timing medians,
    in either order of the tables and corners; every cell within the gate."""
    md = report_md(_results(order), "python -m obrin.checks.extracted --made-up")
    assert "The worst extracted timing table: 7.00 % (sg13g2_nand2_2 cell_fall at slow)." in md.splitlines()
    assert "): 2 of 2 cells." in md
    v = verdicts(_results(order))
    assert v["passed"].all()


def _r(entry, pred, sim):
    return CheckResult("sg13g2_inv_1", "A", entry, "made up", pred, sim, 0.0, True, 0.1)


@pytest.mark.parametrize("order", (1, -1))
@pytest.mark.parametrize("rels, median", [((0.01, -0.02, 0.09), 0.02), ((0.01, 0.03, -0.02, 0.10), 0.025)])
def test_the_corner_checks_median_is_a_median(monkeypatch, order, rels, median):
    """check_library's "median abs error" of made-up timing records whose
    |rel| have a median (2 %, 2.5 %) other than their mean (4 %), in either
    order; a capacitance record 50 % off is not a timing record. The
    library and the check's runs are made up (no ngspice); the report's
    row prints the median."""
    import obrin.charz.check as check
    import obrin.charz.check_judge as check_judge
    import obrin.library as library
    from obrin.checks.check_report import check_library
    from obrin.checks.check_report import report_md as corners_md
    timing = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
    recs = [_r(timing[i % 4], 100e-12 * (1 + x), 100e-12) for i, x in enumerate(rels)][::order]
    recs.append(_r("rise_capacitance", 3e-15, 2e-15))
    import obrin.charz.placement as placement
    import obrin.library.build as build
    data = SimpleNamespace(cells={"sg13g2_inv_1": None}, header=None)
    lib = SimpleNamespace(liberty=data, kit=None, corner=SimpleNamespace(name="tt"), path="made_up",
                          parts={"cells": SimpleNamespace(manifest={"created": "made up",
                                                                    "cells": {"nldm": ["sg13g2_inv_1"]}},
                                                          path="made_up")})
    monkeypatch.setattr(library, "open_library", lambda d: lib)
    monkeypatch.setattr(build, "nldm_tables", lambda lib, cells: data)
    monkeypatch.setattr(placement, "placed_nets", lambda *a, **k: None)
    monkeypatch.setattr(check, "check_points", lambda kit, cells, place=None: ())
    monkeypatch.setattr(check, "max_cap_points", lambda data, cells: ())
    monkeypatch.setattr(check, "simulate_checks", lambda *a, **k: [])
    monkeypatch.setattr(check_judge, "check_liberty", lambda data, sims, tol=None: list(recs))
    s = check_library("made_up")
    assert s["timing_records"] == len(rels)
    assert s["median_abs_rel"] == pytest.approx(median, rel=1e-9, abs=1e-12)
    row = next(l for l in corners_md([s], ["python -m obrin.checks.check_report"]).splitlines()
               if l.startswith("| tt |"))
    assert row.startswith(f"| tt | {len(rels)} | {median * 100:.2f} % |"), row
