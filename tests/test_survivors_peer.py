"""The referee of `obrin peer charlib` (obrin.peer.referee) on made-up
tables and made-up runs, no ngspice: a point is judged only where the pin's
slew came within 3 % of the point's (at 3 % as near as floats come, and
just past it on either side, the pin's slew slower and faster); its search
stops within 3 % and not before; the "ideal ramp" reason is given where
CharLib agrees with the cell under the ideal ramp and OBRIN is closer, and
compare.md counts it (issue 45, item 5)."""
import math
from types import SimpleNamespace

import numpy as np
import pandas as pd
import pytest

CELL = "sg13g2_inv_1"
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
# the field's figure: the pin's slew within 3 % of the point's (obrin/peer/referee.py's
# module text), held here as a number of its own so a looser SLEW_TOL is seen
WITHIN = 0.03
RAMP_WHY = "CharLib's ideal ramp: it agrees with the cell under an ideal ramp, not under a real driver"


def _lib(ps: float):
    """inv_1 with every table `ps` picoseconds flat (a lookup reads the
    same at any slew the pin gets) and a 2 fF pin A."""
    from obrin.liberty.model import Cell, LibraryData, Pin, Table, TimingArc
    tables = {k: Table(np.array([20e-12, 200e-12]), np.array([1e-15, 10e-15]), np.full((2, 2), ps * 1e-12))
              for k in TABLES}
    pins = {"A": Pin("A", "input", capacitance=2e-15),
            "Y": Pin("Y", "output", timing=[TimingArc("A", "negative_unate", tables)])}
    return LibraryData("made_up", None, {CELL: Cell(CELL, 1.0, pins)}, None)


def _at_limit(slew: float, sign: int) -> tuple:
    """(the pin's slew furthest from `slew` on the side `sign` whose
    |s / slew - 1| is still within 3 %, the next float past it): the limit
    itself as near as floats come from inside, and just past it."""
    s = slew * (1 + sign * WITHIN)
    past = lambda x: abs(x / slew - 1) > WITHIN
    out, back = (math.inf, -math.inf) if sign > 0 else (-math.inf, math.inf)
    while past(s):
        s = math.nextafter(s, back)
    while not past(math.nextafter(s, out)):
        s = math.nextafter(s, out)
    return s, math.nextafter(s, out)


def _points(rows) -> pd.DataFrame:
    """compare.point_table's rows for inv_1's cell_rise at 100 ps, one per
    load (the load picks the made-up run): CharLib 120 ps, OBRIN 100 ps."""
    return pd.DataFrame([{"cell": CELL, "pin": "A", "table": "cell_rise", "slew_ps": 100.0,
                          "load_ff": float(ld), "charlib_ps": 120.0, "obrin_ps": 100.0,
                          "rel": 100.0 / 120.0 - 1, "interpolated": False,
                          "obrin_sense": "negative_unate"} for ld in rows])


def _refereed(monkeypatch, tmp_path, runs: dict, order=1) -> pd.DataFrame:
    """referee() over the points of `runs` (load fF -> (pin slew s, real
    delay s, ramp delay s)), each point's runs made up, in the given order."""
    from obrin.kit.pdk import load_kit
    from obrin.peer import referee

    def job(kit, corner, header, cell, pin, when, in_edge, slew, load, run_dir, tag):
        s_pin, real, ramp = runs[round(load * 1e15)]
        return ({"input_edge": in_edge, "input_slew": s_pin, "delay": real, "output_slew": 30e-12},
                {"input_edge": in_edge, "input_slew": slew, "delay": ramp, "output_slew": 30e-12}, 2)
    monkeypatch.setattr(referee, "_point_job", job)
    loads = list(runs)[::order]
    return referee.referee(load_kit(), None, _lib(100.0), _lib(120.0), _points(loads), tmp_path,
                           workers=1).set_index("load_ff")


@pytest.mark.parametrize("sign", (1, -1))
def test_a_point_is_judged_only_with_the_pins_slew_within_three_percent(monkeypatch, tmp_path, sign):
    """The pin's slew 2.9 % and at 3 % (as near as floats come from inside)
    off the point's 100 ps: judged; just past 3 %, at 3.1 % and at 8.9 %:
    not judged, the row saying the slew the pin got. Slower and faster."""
    slew = 100.0 * 1e-12
    at, past = _at_limit(slew, sign)
    pin = {1: slew * (1 + sign * 0.029), 2: at, 3: past, 4: slew * (1 + sign * 0.031),
           5: slew * (1 + sign * 0.089)}
    got = _refereed(monkeypatch, tmp_path, {ld: (s, 101e-12, 119e-12) for ld, s in pin.items()})
    for ld in (1, 2):
        assert got.at[float(ld), "closer"] == "OBRIN", (ld, got.at[float(ld), "closer"])
        assert got.at[float(ld), "pin_slew_ps"] == pytest.approx(pin[ld] * 1e12, rel=1e-12, abs=1e-9)
    for ld in (3, 4, 5):
        assert got.at[float(ld), "closer"] == (
            f"not judged: the pin's slew came to {pin[ld] * 1e12:.4g} ps against the point's 100 ps "
            f"in 2 runs"), (ld, got.at[float(ld), "closer"])
        assert np.isnan(got.at[float(ld), "real_ps"])


@pytest.mark.parametrize("sign", (1, -1))
def test_the_search_stops_within_three_percent_and_not_before(monkeypatch, sign):
    """The real driver's first run lands at 3 % off (as near as floats come
    from inside): one run. Landing just past 3 %, or 5 % off: the net's
    capacitance is moved and run again (here the second run lands on the
    point), the closer run kept."""
    from obrin.peer import referee
    slew = 100e-12
    at, past = _at_limit(slew, sign)
    for first, runs in ((at, 1), (past, 2), (slew * (1 + sign * 0.05), 2)):
        seq = [first, slew, slew]
        caps = []

        def run(kit, corner, header, point, run_dir, index):
            caps.append(point.c_net)
            return SimpleNamespace(edges=[{"input_edge": "fall", "input_slew": seq[len(caps) - 1]}])
        monkeypatch.setattr(referee, "run_timing_point", run)
        sim, n = referee._search(None, None, None, CELL, "A", None, "fall", slew, 5e-15, "x", 0)
        assert n == runs, (first, n)
        assert sim.edges[0]["input_slew"] == (first if runs == 1 else slew)
        if runs == 2:
            # the second run's net moved the way the first run's slew asks
            assert (caps[1] < caps[0]) is (sign > 0)


def _doc_md(refereed, points):
    """compare.json's figures and compare.md for made-up libraries and the
    refereed rows (a made-up run: the case, corner, grid and seconds)."""
    from obrin.peer.report import compare_doc, compare_md
    run = SimpleNamespace(case=SimpleNamespace(name="made_up", corner=SimpleNamespace(name="tt")),
                          grid=(2, 2), cells=[CELL], seconds={"referee": 1.0})
    doc = compare_doc(run, SimpleNamespace(path="made_up.lib"), points, refereed, _lib(120.0), _lib(100.0),
                      {"python": "none"})
    return doc, compare_md(doc)


@pytest.mark.parametrize("order", (1, -1))
def test_the_ideal_ramp_is_the_reason_where_charlib_agrees_with_the_ramp(monkeypatch, tmp_path, order):
    """OBRIN's table 100 ps, CharLib's 120 ps, the real driver's cell 101 ps
    (OBRIN closer). Under the ideal ramp the cell gives 119 ps at two points
    (CharLib agrees with the ramp: the reason), 200 ps at one (CharLib is
    nearer the real driver: no reason), 101 ps at one (as near one as the
    other: no reason); at a fifth the real driver gives 119 ps (CharLib
    closer: no reason). compare.json and compare.md count 2 for the reason;
    in either order of the points."""
    runs = {1: (100e-12, 101e-12, 119e-12), 2: (100e-12, 101e-12, 119e-12), 3: (100e-12, 101e-12, 200e-12),
            4: (100e-12, 101e-12, 101e-12), 5: (100e-12, 119e-12, 120e-12)}
    got = _refereed(monkeypatch, tmp_path, runs, order)
    want = {1: ("OBRIN", RAMP_WHY), 2: ("OBRIN", RAMP_WHY), 3: ("OBRIN", ""), 4: ("OBRIN", ""),
            5: ("CharLib", "")}
    assert {int(ld): (r.closer, r.why) for ld, r in got.iterrows()} == want
    assert got.at[1.0, "ramp_ps"] == pytest.approx(119.0, rel=1e-12, abs=1e-9)
    assert got.at[3.0, "real_ps"] == pytest.approx(101.0, rel=1e-12, abs=1e-9)
    from obrin.peer.compare import point_table
    doc, md = _doc_md(got.reset_index(), point_table(_lib(100.0), _lib(120.0), [CELL]))
    assert doc["referee"]["why"] == {RAMP_WHY: 2}
    assert (doc["referee"]["judged"], doc["referee"]["obrin_closer"], doc["referee"]["charlib_closer"]) == (5, 4, 1)
    assert "Of the 5 judged, the real driver agreed better with OBRIN at 4 and with CharLib at 1." in md
    reasons = [l for l in md.splitlines() if l.startswith("- ")]
    assert reasons == [f"- 2 points: {RAMP_WHY}"], reasons
