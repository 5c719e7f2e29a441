"""Every bin labelled (obrin.report.bins, issue 30): bins.csv read back and
recomputed from the arrivals metrics.json holds, with this file's own
arithmetic; the end segments told apart from the interior; the worst of
each on unequal made-up lines in both orders."""
import json

import numpy as np
import pandas as pd
import pytest

from obrin.report.bins import bin_table, dnl_regions, end_reason, segments

NODES = ["t1", "t1_1", "t2", "t2_1", "t3", "t3_1", "t4"]
TAPS = ["t1", "t2", "t3", "t4"]


def test_segments_name_the_ends():
    assert segments(NODES, TAPS) == ["first", "first", "interior", "interior", "last", "last"]


def _arrivals(gaps):
    t = np.concatenate([[100.0], 100.0 + np.cumsum(gaps)]) * 1e-12
    return dict(zip(NODES, t))


@pytest.mark.parametrize("order", (1, -1))
def test_worst_of_ends_and_interior_on_unequal_lines(order):
    """Gaps whose DNL is largest in the first segment on one edge and in
    the last on the other, an interior bin between: each region's worst is
    its own largest |DNL|, named, whichever edge carries which."""
    a = [40.0, 28.0, 30.0, 26.0, 28.0, 28.0]       # first bin +0.33 LSB, interior -0.13
    b = [30.0, 30.0, 25.0, 30.0, 30.0, 35.0]       # last bin +0.17, interior -0.17
    rise, fall = (a, b)[::order]
    pred = {"rise": _arrivals(rise), "fall": _arrivals(fall)}
    r = dnl_regions(bin_table(NODES, TAPS, pred, None))
    got_a = r["rise" if order == 1 else "fall"]
    got_b = r["fall" if order == 1 else "rise"]
    assert got_a["ends"]["bin"] == "t1-t1_1" and got_a["ends"]["max_abs_dnl_lsb"] == pytest.approx(40 / 30 - 1, abs=1e-4)
    assert got_a["interior"]["bin"] == "t2_1-t3" and got_a["interior"]["max_abs_dnl_lsb"] == pytest.approx(1 - 26 / 30, abs=1e-4)
    assert got_b["ends"]["bin"] == "t3_1-t4" and got_b["ends"]["segment"] == "last"
    assert got_b["interior"]["bin"] == "t2-t2_1" and got_b["interior"]["max_abs_dnl_lsb"] == pytest.approx(1 - 25 / 30, abs=1e-4)


def test_end_reason_on_a_made_up_line():
    arr = {e: _arrivals([40, 28, 30, 26, 28, 28]) for e in ("rise", "fall")}
    slew = {e: {n: (200 if n == "t1" else 60 if n == "t4" else 120) * 1e-12 for n in NODES}
            for e in ("rise", "fall")}
    r = end_reason(TAPS, arr, slew)["rise"]
    assert (r["first_tap_slew_ps"], r["interior_tap_slew_ps"], r["last_tap_slew_ps"]) == (200, 120, 60)
    assert (r["first_spacing_ps"], r["interior_spacing_ps"], r["last_spacing_ps"]) == (68, 56, 56)


def test_bins_csv_recomputed_from_the_runs_arrivals(line_run):
    """Every row of bins.csv against metrics.json's arrivals: gap, DNL
    (gap over (last - first) / bins, less 1), end-point INL at the bin's end
    node, best-fit INL (least squares here with numpy's lstsq), answer and
    ngspice, both edges; the labels are metrics.json's."""
    d = line_run.run_dir
    m = json.loads((d / "metrics.json").read_text())
    bins = pd.read_csv(d / "bins.csv")
    nodes = line_run.case.node_names
    seg = segments(nodes, line_run.case.taps)
    for e in ("rise", "fall"):
        got = bins[bins.edge == e].reset_index(drop=True)
        assert list(got["bin"]) == m[e]["bins"] == [f"{a}-{b}" for a, b in zip(nodes, nodes[1:])]
        assert list(got.segment) == seg
        for who, key in (("answer", "pred_ps"), ("spice", "spice_ps")):
            t = np.array([m[e][key][n] for n in nodes])
            gaps = np.diff(t)
            lsb = (t[-1] - t[0]) / gaps.size
            k = np.arange(t.size)
            (slope, icpt), *_ = np.linalg.lstsq(np.stack([k, np.ones_like(k)], axis=1).astype(float), t, rcond=None)
            assert got[f"gap_{who}_ps"].to_numpy() == pytest.approx(gaps, abs=2e-3)
            assert got[f"dnl_{who}_lsb"].to_numpy() == pytest.approx(gaps / lsb - 1, abs=2e-4)
            assert got[f"inl_endpoint_{who}_lsb"].to_numpy() == pytest.approx(((t - t[0]) / lsb - k)[1:], abs=2e-4)
            assert got[f"inl_bestfit_{who}_lsb"].to_numpy() == pytest.approx(((t - icpt - slope * k) / slope)[1:], abs=2e-4)
        # the regions in metrics.json are bins.csv's own worst
        for region, part in (("ends", got[got.segment != "interior"]), ("interior", got[got.segment == "interior"])):
            w = m["bins"]["dnl_regions"]["answer"][e][region]
            assert w["bin"] == part.loc[part.dnl_answer_lsb.abs().idxmax(), "bin"]
            assert w["max_abs_dnl_lsb"] == pytest.approx(part.dnl_answer_lsb.abs().max(), abs=1e-3)
    md = (d / "report.md").read_text()
    assert "## Where the DNL lies" in md and m["bins"]["lsb"] in md


def test_the_report_gives_its_own_figures_and_names_unmet_rows(line_run):
    """report.md pastes no unmet.toml text (the row's figures are of the run
    that filed it); every FAIL says how many of how many items are outside."""
    import re
    from obrin.unmet import load_unmet
    md = (line_run.run_dir / "report.md").read_text()
    for name, row in load_unmet().items():
        assert row["measured"][:80] not in md, name
    fails = re.findall(r"^\| (\w+) \| FAIL \((\d+) of (\d+) outside[^|]*\| (\d+) \|", md, re.M)
    m = json.loads((line_run.run_dir / "metrics.json").read_text())
    assert fails, "line4 has failing gates (OpenSTA's own, Thevenin arcs)"
    for name, bad, of, checked in fails:
        g = m["gates"][name]
        assert (int(bad), int(of), int(checked)) == (g["failures"], g["checked"], g["checked"])
    for x in re.findall(r"FAIL \(([^)]*)\)", md):
        assert re.match(r"\d+ of \d+ outside", x), x


def test_the_report_names_the_run_that_made_it(line_run):
    """report.md's last line and metrics.json's `made`: when, the commit,
    the command, cores and load."""
    import re
    m = json.loads((line_run.run_dir / "metrics.json").read_text())
    md = (line_run.run_dir / "report.md").read_text()
    assert re.match(r"Made \d{4}-\d\d-\d\d \d\d:\d\d UTC at commit \S+ .*by `obrin line .*line4.*`, "
                    r"on \d+ cores at load [\d.]+, [\d.]+, [\d.]+ \(1, 5, 15 min\)\.$", m["made"]), m["made"]
    lines = md.splitlines()
    # the user's question first, the run that made the report last
    assert lines[-1] == m["made"] and lines[2].startswith("Corner ")
