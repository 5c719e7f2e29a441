"""report.md's "Where the DNL lies" on made-up lines (issue 45, item 7): the
interior tap-to-tap spacing is the median of the interior spacings alone
(neither the first nor the last), on lines whose median over every spacing
is another number. Read back from metrics.json's figure (end_reason, which
metrics() keeps as bins.end_reason_spice) and from report.md's text (the
section's lines, bins_md, which report_md writes from those figures)."""
from __future__ import annotations

import re

import numpy as np
import pytest

from obrin.report.bins import bin_table, bins_md, dnl_regions, end_reason

EDGES = ("rise", "fall")


def line(n_taps: int, spacings: dict) -> tuple:
    """(nodes, taps, arrival, slew) of a made-up line of n_taps taps, one
    interpolated node a third of the way into each spacing; spacings (ps)
    per edge; each tap's slew 200 ps at the first, 60 at the last, 120 + 10 k
    at interior tap k (s)."""
    taps = [f"t{k + 1}" for k in range(n_taps)]
    nodes = [n for t in taps[:-1] for n in (t, f"{t}_1")] + [taps[-1]]
    arrival, slew = {}, {}
    for e in EDGES:
        sp = spacings[e]
        assert len(sp) == n_taps - 1
        a = {}
        t = 100.0
        for k, tap in enumerate(taps):
            a[tap] = t * 1e-12
            if k < len(sp):
                a[f"{tap}_1"] = (t + sp[k] / 3) * 1e-12
                t += sp[k]
        arrival[e] = a
        slew[e] = {n: (200.0 if n == taps[0] else 60.0 if n == taps[-1] else 120.0 + 10 * k) * 1e-12
                   for k, n in enumerate(nodes)}
    return nodes, taps, arrival, slew


def section(nodes, taps, arrival, slew) -> list:
    """report.md's "Where the DNL lies" as report_md writes it, from the
    figures metrics.json keeps."""
    regions = dnl_regions(bin_table(nodes, taps, arrival, arrival), "answer")
    return bins_md(regions, end_reason(taps, arrival, slew))


def reason_rows(lines: list) -> dict:
    """edge -> (first tap slew, interior slew, last tap slew, first spacing,
    interior spacing, last spacing) as report.md prints them: a number (ps)
    or "n/a"."""
    out = {}
    for l in lines:
        m = re.fullmatch(r"\| (rise|fall) \| ([\d.]+) ps \| ([\d.]+ ps|n/a) \| ([\d.]+) ps \| ([\d.]+) ps \| "
                         r"([\d.]+ ps|n/a) \| ([\d.]+) ps \|", l)
        if m:
            out[m.group(1)] = tuple(x if x == "n/a" else float(x.removesuffix(" ps")) for x in m.groups()[1:])
    return out


# spacings (ps) whose median over the interior ones and over all differ:
# rise interior (50, 52) median 51, all 53; fall interior (40, 44) median 42, all 52
FIVE = {"rise": [80.0, 50.0, 52.0, 54.0], "fall": [60.0, 40.0, 44.0, 90.0]}
# one interior spacing: rise 50 (all 60), fall 66 (all 64)
FOUR = {"rise": [70.0, 50.0, 60.0], "fall": [64.0, 66.0, 30.0]}


@pytest.mark.parametrize("n_taps,spacings", [(5, FIVE), (4, FOUR)], ids=["five_taps", "four_taps"])
def test_interior_spacing_is_the_median_of_the_interior_ones(n_taps, spacings):
    """metrics' interior_spacing_ps and report.md's "interior (median)"
    column: the median of the spacings between the second and the
    second-to-last taps, which differs here from the median of all; the
    first and last spacings and the slews beside it read back too."""
    nodes, taps, arrival, slew = line(n_taps, spacings)
    reason = end_reason(taps, arrival, slew)
    rows = reason_rows(section(nodes, taps, arrival, slew))
    assert set(rows) == set(EDGES)
    for e in EDGES:
        sp = spacings[e]
        interior = float(np.median(sp[1:-1]))
        # the case is what it is for: the median of all is another number
        assert float(np.median(sp)) != pytest.approx(interior, abs=0.5), e
        r = reason[e]
        assert r["interior_spacing_ps"] == pytest.approx(interior, abs=0.01), e
        assert (r["first_spacing_ps"], r["last_spacing_ps"]) == (pytest.approx(sp[0], abs=0.01),
                                                                 pytest.approx(sp[-1], abs=0.01)), e
        s_mid = float(np.median([120.0 + 10 * nodes.index(t) for t in taps[1:-1]]))
        assert r["interior_tap_slew_ps"] == pytest.approx(s_mid, abs=0.01), e
        # report.md's row, printed to 0.1 ps
        assert rows[e] == (pytest.approx(200.0, abs=0.05), pytest.approx(s_mid, abs=0.05),
                           pytest.approx(60.0, abs=0.05), pytest.approx(sp[0], abs=0.05),
                           pytest.approx(interior, abs=0.05), pytest.approx(sp[-1], abs=0.05)), e


def test_three_taps_have_no_interior_spacing():
    """Three taps: two spacings, both at an end: no interior spacing and no
    interior tap slew beyond the middle tap's; report.md says n/a for the
    spacing."""
    sp = {"rise": [70.0, 50.0], "fall": [40.0, 60.0]}
    nodes, taps, arrival, slew = line(3, sp)
    reason = end_reason(taps, arrival, slew)
    rows = reason_rows(section(nodes, taps, arrival, slew))
    for e in EDGES:
        assert reason[e]["interior_spacing_ps"] is None
        assert rows[e][4] == "n/a"
        assert (rows[e][3], rows[e][5]) == (pytest.approx(sp[e][0], abs=0.05), pytest.approx(sp[e][1], abs=0.05))
