"""The Liberty checked at the kit's slow and fast ends in CI (issue 43).

The sweep's CI sample (tests/conftest.py sweep16) builds the cells' parts of
spec.toml [sweep] extremes, mos_ss 125 C 1.08 V and mos_ff -40 C 1.32 V,
with the line's two cells (buf_2, inv_1): a fixed list, the same on every
commit. Each part's Liberty goes through the independent real-driver check
as `python -m obrin.checks.check_report` runs it (every arc, state and point
kind, each output at its max_capacitance, leakage; the points placed at the
corner): no timed point set aside; every record of a cell the judgement
writes within its class bound (a miss there fails CI); a cell the
judgement leaves out (a record past its bound) named with its corner on
unmet.toml liberty_cells_left_out_at_corners. What it costs is the
check's own runs (the libraries are the sweep's).
"""
import pytest

from obrin.spec import load_spec

CELLS = ("sg13g2_buf_2", "sg13g2_inv_1")


def _extremes():
    spec = load_spec()
    return [(m, float(v), float(t)) for m, v, t in spec["sweep"]["extremes"]]


@pytest.fixture(scope="module", params=range(2), ids=("slow_end", "fast_end"))
def corner_check(request, sweep16, sweep_lib_root):
    from obrin.checks.check_report import check_library
    mos, vdd, temp = _extremes()[request.param]
    part = sweep_lib_root / f"sg13g2_{mos}_{temp:g}C_{vdd:g}V"
    assert (part / "manifest.json").is_file(), f"the sweep built no cells' part {part}"
    return check_library(part)


def test_the_sample_is_the_line_cells_at_both_ends(corner_check):
    assert tuple(corner_check["cells"]) == CELLS
    assert corner_check["placed"] is True          # not tt: each point's net set at the corner
    assert corner_check["corner"].startswith(("mos_ss", "mos_ff"))


def test_the_written_cells_pass_and_each_left_out_is_listed(corner_check):
    """The judgement's verdict at the corner: the cells it writes hold every
    record within its class bound; each cell it leaves out stands on the
    unmet list at this corner, with the record that put it there."""
    from obrin.checks.check_report import _row, left_out
    from obrin.unmet import load_unmet
    out = left_out(corner_check)
    written = [c for c in corner_check["cells"] if c not in out]
    bad = [r for r in corner_check["fail_class"] if r.cell in written]
    assert bad == [], "\n".join(_row(r) for r in bad)
    assert corner_check["records"] > 50 and written
    if out:
        listed = load_unmet()["liberty_cells_left_out_at_corners"]["measured"]
        where = listed.split(f"{corner_check['corner']}: ", 1)
        assert len(where) == 2, f"unmet.toml does not name the corner {corner_check['corner']}"
        for cell in out:
            assert cell in where[1].split(" || ")[0], f"{cell} left out at {corner_check['corner']}, not listed"


def test_no_timed_point_set_aside_at_the_corner(corner_check):
    """Placed at the corner, every timed point's edge lies inside the
    tables' slew span, so every point kind is judged."""
    assert corner_check["outside"] == []


def test_the_verdict_is_written_into_the_part(corner_check, tmp_path):
    """main()'s judgement of the part (on a copy: the sweep's part is the
    session's): the cells left out are out of its Liberty and named with why
    in its manifest; the rest written."""
    import json
    import shutil
    from pathlib import Path
    from obrin.checks.check_report import left_out
    from obrin.library.build import withhold
    out = left_out(corner_check)
    src = Path(corner_check["part"])
    part = tmp_path / src.name
    shutil.copytree(src, part, ignore=shutil.ignore_patterns(".lock"))
    judge = "the independent check"
    assert withhold(part, out, judged=corner_check["cells"], judge=judge) == [c for c in CELLS if c not in out]
    m = json.loads((part / "manifest.json").read_text())
    assert {c: w["why"] for c, w in m.get("withheld", {}).get(judge, {}).items()} == out


@pytest.mark.unmet("liberty_cells_left_out_at_corners")
def test_no_cell_left_out_at_the_corners():
    """The committed check of the nine cells at the slow and fast corner
    (reports/liberty_corners.md, python -m obrin.checks.check_report): every
    cell written at both, none left out."""
    import re
    from pathlib import Path
    text = (Path(__file__).resolve().parents[1] / "reports" / "liberty_corners.md").read_text()
    written = re.findall(r"^\| (mos_\S+) \|.*\| (\d+) of (\d+) \|$", text, re.M)
    assert len(written) == 2, "the report's table of corners is missing"
    assert all(a == b == "9" for _, a, b in written), written


# ------------------------------------------------ the placement's own arithmetic

def _curves():
    import numpy as np
    from obrin.charz.placement import C_GRID, SlewCurves
    from obrin.kit.corner import Corner
    # made up: 20 ps alone, then 0.5 ps per fF per drive unit
    s = 20e-12 + 0.5e-12 * np.array(C_GRID) / 1e-15
    return SlewCurves(Corner("mos_ss", "res_wcs", 125.0, 1.08), {("d", False): s, ("d", True): 2 * s})


@pytest.mark.parametrize("units", (1, 4))
def test_net_for_inverts_the_curve_off_the_grid_and_past_both_ends(units):
    """The net that gives a slew: between grid points by interpolation
    (off the grid), 0 below the empty net's edge (nothing is sharper), past
    the grid's last net in proportion; each against the made-up curve."""
    from obrin.charz.placement import C_GRID
    c = _curves()
    last = C_GRID[-1] * units
    slope = 0.5e-12 / 1e-15 / units          # s per F of net for `units` drive units
    assert c.net_for("d", False, 10e-12, units) == 0.0
    assert c.net_for("d", False, 20e-12 + slope * 50e-15, units) == pytest.approx(50e-15, abs=1e-20)
    assert c.net_for("d", True, 2 * (20e-12 + slope * 50e-15), units) == pytest.approx(50e-15, abs=1e-20)
    s_last = 20e-12 + slope * last
    assert c.net_for("d", False, 1.5 * s_last, units) == pytest.approx(1.5 * last, rel=1e-9, abs=1e-20)
    for net in (0.0, 7e-15 * units, last):
        assert c.net_for("d", False, c.slew_at("d", False, net, units), units) == pytest.approx(
            net, rel=1e-9, abs=1e-20)


def test_tt_keeps_its_own_nets():
    """At tt's conditions (any resistor section) no placement runs: the
    kinds were set there."""
    from obrin.charz.placement import placed_nets, same_conditions
    from obrin.kit.corner import Corner
    tt = Corner("mos_tt", "res_bcs", 27.0, 1.2)
    assert same_conditions(tt, Corner()) and not same_conditions(Corner("mos_tt", "res_typ", 27.0, 1.32), tt)
    assert placed_nets(None, tt, None, "/nonexistent") is None
