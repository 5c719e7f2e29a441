"""The rppd ladder as a layout macro (issue 33, first step): line4's ladder
drawn from the kit's rppd PCell by KLayout, its LEF, and the kit's DRC deck
as the gate, with faults planted in copies by this file (never by a switch
in the product).

The GDS is read back here by a reader of this file's own (run with the
kit's Python, $PYTHON_EXE, which has the klayout module): each rppd's
PCell parameters as the GDS stores them, each body measured on the kit's
PolyRes layer, the top cell's Metal1 pins and labels. The layer numbers
below are those of the kit's sg13g2.lyp.
"""
import json
import os
import shutil
import subprocess
import time
from pathlib import Path

import pytest

from obrin.geometry.case import load_case
from obrin.kit.pdk import load_kit
from obrin.layout import ladder as L

REPO = Path(__file__).resolve().parents[1]
LINE4 = REPO / "tests" / "cases" / "line4"
POLYRES, SALBLOCK, M1, M1_PIN, M1_TEXT = (128, 0), (28, 0), (8, 0), (8, 2), (8, 25)

READER = r'''
import json, sys
kit, gds, out = sys.argv[1:4]
py = kit + "/libs.tech/klayout/python"
sys.path[:0] = [py, py + "/pycell4klayout-api/source/python"]
import pya
import sg13g2_pycell_lib   # the kit's PCells: the GDS's rppd come back with their parameters
ly = pya.Layout()
ly.read(gds)
tops = ly.top_cells()
top = tops[0]
u = lambda v: round(v * ly.dbu, 6)
res = {"tops": [c.name for c in tops], "instances": [], "bodies": [], "pins": [], "labels": []}
for inst in top.each_inst():
    p = inst.pcell_parameters_by_name() if inst.is_pcell() else {}
    res["instances"].append({"cell": inst.cell.name, "pcell": inst.is_pcell(),
                             "library": inst.cell.library().name() if inst.cell.library() else None,
                             "w": p.get("w"), "l": p.get("l"), "x": u(inst.trans.disp.x)})
body = pya.Region(top.begin_shapes_rec(ly.layer(%d, %d))).merged() & pya.Region(top.begin_shapes_rec(ly.layer(%d, %d)))
for poly in body.each():
    b = poly.bbox()
    res["bodies"].append({"box": poly.is_box(), "x": u(b.left), "dx": u(b.width()), "dy": u(b.height())})
for s in top.shapes(ly.layer(%d, %d)).each():
    b = s.bbox()
    res["pins"].append([u(b.left), u(b.bottom), u(b.right), u(b.top)])
for s in top.shapes(ly.layer(%d, %d)).each():
    if s.is_text():
        res["labels"].append([s.text.string, u(s.text.x), u(s.text.y)])
open(out, "w").write(json.dumps(res))
''' % (*POLYRES, *SALBLOCK, *M1_PIN, *M1_TEXT)


def kp(script: str, *args, cwd: Path) -> subprocess.CompletedProcess:
    """A script of this file run by the kit's Python (klayout module)."""
    return subprocess.run([L.klayout_python(), "-c", script, *map(str, args)], cwd=cwd, capture_output=True,
                          text=True)


def own_read(kit, gds: Path, tmp: Path) -> dict:
    out = tmp / f"own_{gds.stem}.json"
    p = kp(READER, kit.root, gds, out, cwd=tmp)
    assert p.returncode == 0, p.stderr[-800:]
    return json.loads(out.read_text())


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """line4's ladder built once, DRC and gate included (the run as
    `python -m obrin.layout.ladder tests/cases/line4` makes it)."""
    case = load_case(LINE4)
    kit = load_kit(case.kit)
    run = tmp_path_factory.mktemp("ladder") / "line4"
    t0 = time.perf_counter()
    r = L.build_ladder(case, run, kit=kit, log=lambda s: None)
    r.wall_s = time.perf_counter() - t0
    return case, kit, r


def test_line4_ladder_holds_its_rppd_with_the_cases_w_and_l(built, tmp_path):
    case, kit, r = built
    n = (case.physical_stages - 1) * case.interpolation
    assert n == 12 and r.devices == n
    own = own_read(kit, r.gds, tmp_path)
    assert own["tops"] == ["obrin_ladder_line4"]
    # the kit's PCell, as the GDS stores it: library SG13_dev, cell rppd, w and l
    inst = sorted(own["instances"], key=lambda i: i["x"])
    assert len(inst) == n
    for i in inst:
        assert (i["pcell"], i["library"]) == (True, "SG13_dev"), i
        assert i["w"] == pytest.approx(case.rppd_w_um * 1e-6, abs=1e-12), i
        assert i["l"] == pytest.approx(case.rppd_l_um * 1e-6, abs=1e-12), i
    # each body measured on PolyRes under SalBlock: width across, length along
    bodies = sorted(own["bodies"], key=lambda b: b["x"])
    assert len(bodies) == n
    for b in bodies:
        assert b["box"]
        assert (b["dx"], b["dy"]) == (pytest.approx(case.rppd_w_um, abs=5e-4), pytest.approx(case.rppd_l_um, abs=5e-4))
    # the product's own read-back agrees that this is the case's ladder
    assert L.check_gds(L.read_gds(r.gds, tmp_path / "rb.json", kit), case) == []


def test_a_pin_per_ladder_node_named_as_the_case_names_it(built, tmp_path):
    case, kit, r = built
    own = own_read(kit, r.gds, tmp_path)
    names = [t[0] for t in own["labels"]]
    assert sorted(names) == sorted(case.ladder_nodes) and len(names) == len(set(names)) == 13
    assert names and {"t1", "t1_1", "t1_3", "t2", "t4"} <= set(names)
    assert len(own["pins"]) == len(case.ladder_nodes)
    for name, x, y in own["labels"]:
        on = [p for p in own["pins"] if p[0] <= x <= p[2] and p[1] <= y <= p[3]]
        assert len(on) == 1, (name, on)
    # along the row in the ladder's order: t1 at the left end, t4 at the right
    order = [t[0] for t in sorted(own["labels"], key=lambda t: t[1])]
    assert order == case.ladder_nodes


def pins_from_gds(own) -> dict:
    out = {}
    for name, x, y in own["labels"]:
        out[name] = [p for p in own["pins"] if p[0] <= x <= p[2] and p[1] <= y <= p[3]][0]
    return out


def test_lef_parses_and_its_pins_match_the_gds(built, tmp_path):
    case, kit, r = built
    lef = L.read_lef_pins(r.lef)
    assert lef["macro"] == "obrin_ladder_line4"
    own = own_read(kit, r.gds, tmp_path)
    gds_pins = pins_from_gds(own)
    assert set(lef["pins"]) == set(gds_pins) == set(case.ladder_nodes)
    for name, shapes in lef["pins"].items():
        assert len(shapes) == 1 and shapes[0][0] == "Metal1", (name, shapes)
        assert list(shapes[0][1]) == pytest.approx(gds_pins[name], abs=1e-6), name
    # SIZE is the drawn boundary; every pin and obstruction inside it; no
    # obstruction on a pin
    w, h = lef["size"]
    assert (w, h) == pytest.approx(tuple(r.geometry["size_um"]), abs=1e-6)
    for name, shapes in lef["pins"].items():
        x0, y0, x1, y1 = shapes[0][1]
        assert 0 <= x0 < x1 <= w and 0 <= y0 < y1 <= h
        for layer, (a0, b0, a1, b1) in lef["obs"]:
            assert layer != "Metal1" or min(x1, a1) <= max(x0, a0) or min(y1, b1) <= max(y0, b0), (name, a0, b0)
    assert lef["obs"] and all(0 <= o[1][0] < o[1][2] <= w + 1e-9 and 0 <= o[1][1] < o[1][3] <= h + 1e-9
                              for o in lef["obs"])
    # OpenROAD reads it with the kit's tech LEF, without a warning
    script = tmp_path / "read.tcl"
    script.write_text(f"read_lef {kit.tech_lef}\nread_lef {r.lef}\n"
                      f"set m [[ord::get_db] findMaster obrin_ladder_line4]\n"
                      f"puts \"MASTER [$m getWidth] [$m getHeight] [llength [$m getMTerms]] [$m getType]\"\n")
    p = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True,
                       cwd=tmp_path)
    assert p.returncode == 0, p.stdout + p.stderr
    assert "WARNING" not in p.stdout + p.stderr and "ERROR" not in p.stdout + p.stderr, p.stdout
    assert f"MASTER {round(w * 1000)} {round(h * 1000)} 13 BLOCK" in p.stdout, p.stdout


def test_drc_with_the_kits_deck_is_clean_but_the_listed_density_misses(built):
    case, kit, r = built
    d = r.drc
    assert d.decks == ("main", "antenna", "density", "sg13g2_maximal")
    assert len(d.counts) > 800          # every rule of every set, 908 on line4 (Dec 2026)
    for rule in ("M1.b", "Rppd.a", "Rppd.b", "Rppd.c", "Rppd.e", "Sal.b", "pSD.b", "EXTB.b", "Ant.a"):
        assert d.counts[rule] == 0, rule
    assert d.failing == {}
    assert L.drc_gate(d) == d.listed
    # the listed misses: a lone macro's global minimum densities, nothing else
    assert set(d.listed) <= set(L.LONE_MACRO_DENSITY) and {"M1.j", "AFil.g"} <= set(d.listed)
    assert L.drc_violations(d) == d.listed
    saved = json.loads((r.run_dir / L.DRC_JSON).read_text())
    assert saved["gate"] == "pass" and saved["listed_misses"] == d.listed
    print(f"line4 ladder: DRC {d.seconds:.1f} s on {d.threads} threads ({len(d.counts)} rules), "
          f"build with DRC {r.wall_s:.1f} s")


PLANT = r'''
import sys, pya
src, dst, what = sys.argv[1:4]
ly = pya.Layout()
ly.read(src)
top = ly.top_cells()[0]
if what == "m1_spacing":
    # two Metal1 squares 0.10 um apart (the kit's M1.b is 0.18 um), above the row
    m1 = ly.layer(8, 0)
    y = top.bbox().top + 2000
    top.shapes(m1).insert(pya.Box(0, y, 400, y + 400))
    top.shapes(m1).insert(pya.Box(500, y, 900, y + 400))
elif what == "short_body":
    # the sixth rppd made 0.1 um shorter: its body's top edge and everything
    # above it (the top head) moved down in a copy of its cell
    inst = sorted(top.each_inst(), key=lambda i: i.trans.disp.x)[5]
    cell = ly.cell(inst.cell_index)
    new = ly.create_cell(cell.name + "_short")
    new.copy_shapes(cell)
    top_y = new.bbox_per_layer(ly.layer(128, 0)).top
    d = 100
    for li in ly.layer_indexes():
        for s in list(new.shapes(li).each()):
            if s.is_box():
                b = s.box
                if b.bottom >= top_y:
                    s.box = b.moved(0, -d)
                elif b.top >= top_y:
                    s.box = pya.Box(b.left, b.bottom, b.right, b.top - d)
    inst.cell_index = new.cell_index()
ly.write(dst)
'''


def plant(kit, gds: Path, what: str, tmp: Path) -> Path:
    dst = tmp / f"ladder_{what}.gds"
    p = kp(PLANT, gds, dst, what, cwd=tmp)
    assert p.returncode == 0, p.stderr[-800:]
    return dst


def test_planted_metal1_spacing_fails_the_drc_gate_naming_the_rule(built, tmp_path):
    case, kit, r = built
    bad = plant(kit, r.gds, "m1_spacing", tmp_path)
    d = L.run_drc(bad, "obrin_ladder_line4", tmp_path / "drc", kit)
    assert d.failing.get("M1.b", 0) >= 1, d.failing
    with pytest.raises(L.DrcFailed, match=r"M1\.b \(\d+\)"):
        L.drc_gate(d)


def test_planted_short_body_is_found_by_the_read_back(built, tmp_path):
    case, kit, r = built
    bad = plant(kit, r.gds, "short_body", tmp_path)
    own = own_read(kit, bad, tmp_path)
    assert sorted(b["dy"] for b in own["bodies"])[0] == pytest.approx(0.4, abs=5e-4)
    problems = L.check_gds(L.read_gds(bad, tmp_path / "rb.json", kit), case)
    assert len(problems) == 1 and problems[0].startswith("rppd 6 (t2_1-t2_2): w 0.500 um, l 0.400 um"), problems


def test_a_drc_that_cannot_run_fails(built, tmp_path):
    case, kit, r = built
    gone = tmp_path / "ladder.gds"
    shutil.copy(r.gds, gone)
    gone.unlink()
    with pytest.raises(L.DrcNotRun, match="no GDS"):
        L.run_drc(gone, "obrin_ladder_line4", tmp_path / "drc_gone", kit)
    # a file that is not a GDS: the deck itself cannot read it
    junk = tmp_path / "junk.gds"
    junk.write_bytes(b"not a layout\n" * 10)
    with pytest.raises(L.DrcNotRun):
        L.run_drc(junk, "obrin_ladder_line4", tmp_path / "drc_junk", kit)


def _copy_drc(r, tmp: Path) -> tuple:
    d = tmp / "drc"
    shutil.copytree(r.run_dir / L.DRC_DIR, d)
    out = (d / "run_drc.out").read_text()
    rc = 1 if "KLayout DRC Check Failed" in out else 0
    report = d / f"ladder_obrin_ladder_line4_full.lyrdb"
    assert report.is_file()
    return d, out, rc, report


def test_a_garbled_or_missing_report_fails(built, tmp_path):
    case, kit, r = built
    d, out, rc, report = _copy_drc(r, tmp_path)
    # the copy as it is reads back as the run did
    again = L.read_drc(d, r.gds, "obrin_ladder_line4", rc, out)
    assert again.counts == r.drc.counts
    text = report.read_text()
    report.write_text(text[: len(text) // 2])
    with pytest.raises(L.DrcNotRun, match="cannot be read whole"):
        L.read_drc(d, r.gds, "obrin_ladder_line4", rc, out)
    # the antenna rules cut out of the report: that set did not run
    report.write_text(text.replace("<name>Ant.", "<name>Xnt."))
    with pytest.raises(L.DrcNotRun, match="antenna"):
        L.read_drc(d, r.gds, "obrin_ladder_line4", rc, out)
    # run_drc.py's verdict missing from its output (it stopped before judging)
    report.write_text(text)
    cut = "\n".join(x for x in out.splitlines() if "DRC Check" not in x)
    with pytest.raises(L.DrcNotRun, match="without a verdict"):
        L.read_drc(d, r.gds, "obrin_ladder_line4", rc, cut)
    report.unlink()
    with pytest.raises(L.DrcNotRun, match="no report database"):
        L.read_drc(d, r.gds, "obrin_ladder_line4", rc, out)


def test_a_listed_rule_with_a_marker_of_another_kind_fails_the_gate(built, tmp_path):
    case, kit, r = built
    d, out, rc, report = _copy_drc(r, tmp_path)
    text = report.read_text()
    assert "(min)" in text
    # M1.j's marker said to be a maximum: not the lone macro's missing fill
    i = text.index("<category>'M1.j'</category>")
    j = text.index("(min)", i)
    report.write_text(text[:j] + "(max)" + text[j + 5:])
    res = L.read_drc(d, r.gds, "obrin_ladder_line4", rc, out)
    assert "M1.j" in res.failing and "M1.j" not in res.listed
    with pytest.raises(L.DrcFailed, match=r"M1\.j"):
        L.drc_gate(res)


def test_ladder_devices_follow_the_line_netlist():
    """(physical stages - 1) x interpolation resistors, the case's sizes at
    each position of every gap (a sized case: dummies and per-position w)."""
    line16 = load_case(REPO / "tests" / "cases" / "line16")
    assert len(L.ladder_devices(line16)) == 15 * 4
    sized = load_case(REPO / "tests" / "cases" / "line4_sized")
    devs = L.ladder_devices(sized)
    assert len(devs) == (sized.physical_stages - 1) * sized.interpolation
    assert devs[:4] == sized.rppd_sizes and devs[-4:] == sized.rppd_sizes
    assert len(sized.ladder_nodes) == len(devs) + 1


def test_a_drawing_that_is_not_the_cases_completes_its_run_and_fails(tmp_path, monkeypatch):
    """A gate's miss keeps its files to be looked at (run.json says which
    gate), then raises naming it; here the read-back check is made to find
    a difference (test code, not a switch of the product)."""
    case = load_case(LINE4)
    monkeypatch.setattr(L, "check_gds", lambda found, case: ["rppd 3 (t1_2-t1_3): planted by the test"])
    run = tmp_path / "run"
    with pytest.raises(L.LadderError, match=r"rppd 3 \(t1_2-t1_3\): planted") as e:
        L.build_ladder(case, run, drc=False, log=lambda s: None)
    assert str(run / L.GDS) in str(e.value) and ".obrin-stage" not in str(e.value)
    m = json.loads((run / "run.json").read_text())
    assert m["state"] == "complete" and m["gate"] == "LadderError"
    assert (run / L.GDS).is_file() and not (run / L.LEF).exists()
