"""The corner library (obrin.library): built once per corner, reused with no
ngspice run, completed when a case needs more, rebuilt when its stamps are
stale; a damaged entry named and remade alone, a damaged manifest refused
with advice that works; what a build makes said and its folders tried before
any run; --workers bounds every pool (a killed build: tests/test_runs.py).

The session's library (conftest corner_lib) is copied before any test changes it.
"""
import json
import os
import shutil
import subprocess
import sys
from collections import Counter
from pathlib import Path

import numpy as np
import pytest

from obrin.charz.cells import CELLS, SLEW_INDEX
from obrin.charz.characterise import arc_states, load_groups
from obrin.cli import main
from obrin.flow import line_drivers, run_line
from obrin.kit.corner import Corner
from obrin.kit.pdk import load_kit
from obrin.liberty.reader import read_liberty_tables
from obrin.library import LibraryError, Needs, ensure_library, library_for, open_library
from obrin.library.stamps import sha256_file
from obrin.line.metrics import linearity
from obrin.spice.run import DECK_DIR, most_at_once, read_run_log

LINE4 = Path(__file__).parent / "cases" / "line4"
EDGES = ("rise", "fall")
RPPD = ((0.5, 0.5),)


def logged(path: Path) -> list:
    return read_run_log(path) if path.exists() else []


# the parts of the session's corner (tt, 27 C, 1.2 V; res_typ) in a library folder
CELLS_PART, RPPD_PART = "sg13g2_mos_tt_27C_1.2V", "sg13g2_res_typ_27C"


def part(lib: Path, key: str = "cells") -> Path:
    """The folder of the part that holds entry `key` ("cells"/"rppd": that part)."""
    return lib / (RPPD_PART if key == "rppd" or key.startswith(("rppd/", "rppd_mm/")) else CELLS_PART)


def part_manifest(d: Path) -> dict:
    return json.loads((d / "manifest.json").read_text())


def manifest(lib: Path) -> dict:
    """Both parts' manifests read as one (as CornerLibrary.manifest reads them)."""
    ms = [part_manifest(d) for d in (lib / CELLS_PART, lib / RPPD_PART) if (d / "manifest.json").exists()]
    return {"entries": {k: e for m in ms for k, e in m["entries"].items()},
            "cells": ms[0].get("cells") if (lib / CELLS_PART / "manifest.json").exists() else None,
            **{k: ms[0][k] for k in ("templates", "ngspice", "kit", "format")}}


def copy_lib(src: Path, dst: Path) -> Path:
    shutil.copytree(src, dst, ignore=shutil.ignore_patterns(".lock"))
    return dst


def drop_entries(lib: Path, keys) -> None:
    """A library that lacks these entries, as if made for a smaller case."""
    for k in keys:
        d = part(lib, k)
        m = part_manifest(d)
        (d / m["entries"].pop(k)["file"]).unlink()
        (d / "manifest.json").write_text(json.dumps(m))


def shas(m: dict) -> dict:
    return {k: e["sha256"] for k, e in m["entries"].items()}


# ---------------------------------------------------------------- built once, then reused

def test_the_library_was_built_once(corner_lib, line_run, corner_lib_dir, library_build_log,
                                    charz_root):
    """`obrin char line4` (ensure_library, every characterised cell) built the
    session's library; line4 through every step then built nothing."""
    runs = logged(library_build_log)
    # the characterisation's runs kept where asked (keep_runs), the rest in the build folder
    kept = [r for r in runs if Path(r.run_dir).is_relative_to(charz_root / "grid")]
    build = [r for r in runs if any(Path(r.run_dir).is_relative_to(part(corner_lib_dir, k) / "build")
                                    for k in ("cells", "rppd"))]
    assert len(kept) + len(build) == len(runs) and len(kept) == 315 + 7 + 9
    kinds = Counter(r.name.split("_")[0] for r in runs)
    # the nine cells' NLDM: 7 slews x the load groups of each arc and state
    # (315 runs), the driver waveform (7, one a slew), leakage (9, one a
    # cell); 6 CSM (buf_2 two stages, inv_1 one: a DC sweep and a
    # small-signal loop each) and as many for their supply tables; 1 rppd
    nldm = sum(len(arc_states(line_run.kit, c)) * len(SLEW_INDEX) * len(load_groups(CELLS[c].loads))
               for c in CELLS)
    assert nldm == 315
    assert kinds == {"sg13g2": 315, "driverwave": 7, "leakage": 9, "csm": 6, "supply": 6, "rppd": 1}
    assert all(r.end is not None and r.rc == "0" for r in runs)
    assert not (part(corner_lib_dir) / "build").exists() and not (part(corner_lib_dir, "rppd") / "build").exists()
    # the library folder holds the corner's two parts and nothing else
    assert sorted(p.name for p in corner_lib_dir.iterdir()) == [CELLS_PART, RPPD_PART]
    m = manifest(corner_lib_dir)
    assert sorted(corner_lib.built) == sorted(m["entries"]) and line_run.library.built == []
    assert m["cells"] == {"nldm": sorted(CELLS), "csm": ["sg13g2_buf_2", "sg13g2_inv_1"]}
    assert sorted(line_run.lib.cells) == sorted(CELLS)
    assert m["templates"]["charz_arc.sp"] == sha256_file(DECK_DIR / "charz_arc.sp")
    assert m["ngspice"].startswith("ngspice-")
    kit_files = m["kit"]["files"]
    for f in ("libs.tech/ngspice/models/cornerMOSlv.lib", "libs.tech/ngspice/models/cornerRES.lib",
              "libs.tech/ngspice/models/sg13g2_moslv_mod.lib", "libs.tech/ngspice/models/resistors_mod.lib",
              "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
              "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"):
        assert f in kit_files, f
    # the run folder keeps a copy of the Liberty it was timed with and names the library
    assert line_run.lib_path.read_bytes() == line_run.library.liberty_path.read_bytes()
    ref = json.loads(line_run.files["library"].read_text())
    assert ref["library"] == str(corner_lib_dir)
    for k in ("cells", "rppd"):
        assert ref["parts"][k]["manifest_sha256"] == sha256_file(part(corner_lib_dir, k) / "manifest.json")
        assert ref["parts"][k]["path"] == str(part(corner_lib_dir, k))
    assert str(corner_lib_dir) in line_run.files["report"].read_text()


def test_second_line_runs_no_characterisation(line_run, corner_lib_dir, library_build_log, tmp_path,
                                              monkeypatch):
    assert len(logged(library_build_log)) > 100          # the build did characterise
    log = tmp_path / "second.log"
    monkeypatch.setenv("OBRIN_SPICE_LOG", str(log))
    run = run_line(line_run.case.path, run_dir=tmp_path / "run", lib_dir=corner_lib_dir,
                   spice=False, sta=False, report=False, methods=("full/csm",))
    assert logged(log) == [] and run.library.built == []
    for e in EDGES:
        assert run.predictions["full/csm"].arrival[e] == line_run.predictions["full/csm"].arrival[e]


def test_no_check_answers_from_the_library_alone(line_run, corner_lib_dir, tmp_path, monkeypatch):
    log = tmp_path / "nocheck.log"
    monkeypatch.setenv("OBRIN_SPICE_LOG", str(log))
    # into a folder that holds a checked run: refused, the checked result
    # kept whole (issue 46, item 2); into a folder of its own, answered
    checked = shutil.copytree(line_run.run_dir, tmp_path / "run")
    before = sorted(p.name for p in checked.iterdir())
    rc = main(["line", str(LINE4), "--lib-dir", str(corner_lib_dir), "--run-dir", str(checked),
               "--no-check"])
    assert rc == 1 and sorted(p.name for p in checked.iterdir()) == before
    assert (checked / "report.md").exists() and (checked / "spice").is_dir()
    out = tmp_path / "answer"
    rc = main(["line", str(LINE4), "--lib-dir", str(corner_lib_dir), "--run-dir", str(out),
               "--no-check"])
    assert rc == 0 and logged(log) == []
    assert sorted(p.name for p in out.iterdir() if not p.name.startswith(".")) == [
        "library.json", "line4.spef", "metrics.json", line_run.lib_path.name, "run.json"]
    m = json.loads((out / "metrics.json").read_text())
    assert m["checked"] is False and m["library"]["path"] == str(corner_lib_dir)
    full = line_run.predictions[line_run.answer]
    nodes = line_run.case.node_names
    for e in EDGES:
        x = m[e]
        assert "spice_ps" not in x and "methods_ps" not in x
        assert list(x["pred_ps"]) == nodes == x["nodes"]
        # the same answer the checked run gave (metrics round to 1e-4 ps)
        for n in nodes:
            assert x["pred_ps"][n] == pytest.approx(full.arrival[e][n] * 1e12, abs=1e-4)
        lin = linearity(full.arrival[e], nodes)
        assert x["lsb_ps"]["pred"] == pytest.approx(lin.lsb * 1e12, abs=1e-6)
        assert x["dnl_lsb"]["pred"] == pytest.approx(lin.dnl.tolist(), abs=1e-9)
        assert x["inl_endpoint_lsb"]["pred"] == pytest.approx(lin.inl_endpoint.tolist(), abs=1e-9)
        assert len(x["inl_bestfit_lsb"]["pred"]) == len(nodes)


def test_liberty_is_the_nldm_entries_merged(corner_lib):
    lib = corner_lib.liberty
    assert sorted(lib.cells) == corner_lib.manifest["cells"]["nldm"]
    for cell in lib.cells:
        one = read_liberty_tables(part(corner_lib.path) / "nldm" / f"{cell}.lib", [cell])
        for a, b in zip(lib.cells[cell].outputs[0].timing, one.cells[cell].outputs[0].timing):
            assert a.timing_sense == b.timing_sense
            for k in a.tables:
                np.testing.assert_array_equal(a.tables[k].values, b.tables[k].values)
        for p in one.cells[cell].inputs:
            assert lib.cells[cell].pins[p.name].rise_capacitance == p.rise_capacitance


def test_liberty_declares_the_entries_input_edge_and_rules(corner_lib):
    """The merged Liberty declares the driver waveforms every nldm entry
    declares (the same in each), each cell names them, and it carries the
    characterisation's rules comment."""
    from obrin.charz.characterise import rules_comment
    lib = corner_lib.liberty
    text = corner_lib.liberty_path.read_text()
    names = {"obrin_buf_2_rise", "obrin_buf_2_fall"}
    assert set(lib.driver_waveforms) == names
    for cell in lib.cells:
        one = read_liberty_tables(part(corner_lib.path) / "nldm" / f"{cell}.lib", [cell])
        for e in EDGES:
            a, b = lib.input_waveform(cell, e), one.input_waveform(cell, e)
            assert a.name == b.name == f"obrin_buf_2_{e}"
            for k in ("index_1", "index_2", "values"):
                np.testing.assert_array_equal(getattr(a, k), getattr(b, k))
        assert corner_lib.manifest["entries"][f"nldm/{cell}"]["rules"] == rules_comment()
    # the rules comment, as the writer wraps it
    words = " ".join(text.split("*/")[0].split())
    assert " ".join(rules_comment().split()) in words
    assert "driver-shaped input edges" in words and "ideal linear" not in words


def test_entries_with_different_input_edges_cannot_share_a_liberty(corner_lib, tmp_path):
    """One nldm entry whose driver waveform differs from the others' (here
    scaled by 1.001): the merged Liberty is refused, naming the entries."""
    from obrin.liberty.writer import write_liberty
    lib = copy_lib(corner_lib.path, tmp_path / "lib")
    drop_entries(lib, ["liberty"])
    path = part(lib) / "nldm" / "sg13g2_nor2_1.lib"
    one = read_liberty_tables(path)
    one.driver_waveforms["obrin_buf_2_fall"].values *= 1.001
    write_liberty(one, path)
    m = part_manifest(part(lib))
    m["entries"]["nldm/sg13g2_nor2_1"]["sha256"] = sha256_file(path)
    (part(lib) / "manifest.json").write_text(json.dumps(m))
    with pytest.raises(LibraryError, match=r"driver waveform obrin_buf_2_fall differs between entries "
                                           r"nldm/sg13g2_a21oi_1 and nldm/sg13g2_nor2_1"):
        library_for(corner_lib.kit, corner_lib.corner, Needs(nldm=tuple(CELLS)), lib, workers=1)
    assert "liberty" not in manifest(lib)["entries"]


def test_library_needs_every_characterised_cell_without_the_flow():
    """The corner library takes its cells from the characterisation layer
    (obrin/charz/cells.py CELLS), never from obrin.flow (which imports it)."""
    code = ("import sys; from obrin.geometry.case import builtin_case, load_case; "
            "from obrin.library.needs import needs_of; n = needs_of(load_case(builtin_case('line4'))); "
            "print(sorted(n.nldm), sorted(n.csm), 'obrin.flow' in sys.modules)")
    out = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, check=True).stdout
    assert out.strip() == f"{sorted(CELLS)} ['sg13g2_buf_2', 'sg13g2_inv_1'] False"


@pytest.mark.parametrize("change", ["slews", "loads", "inputs", "states", "ref_driver", "levels",
                                    "clip", "rules", "method"])
def test_nldm_recipe_follows_what_the_tables_mean(monkeypatch, change):
    """An entry is remade when its recipe differs: every input of what its
    tables mean moves the recipe (each change alone)."""
    import importlib
    cells, characterise, waveform, needs = (importlib.import_module(f"obrin.{m}") for m in (
        "charz.cells", "charz.characterise", "charz.waveform", "library.needs"))
    kit = load_kit()
    cell = "sg13g2_nor2_1"
    base = needs.nldm_recipe(kit, cell)
    assert needs.nldm_recipe(kit, cell) == base
    if change == "slews":
        monkeypatch.setattr(needs, "SLEW_INDEX", (*SLEW_INDEX[:-1], 3e-9))
    elif change == "loads":
        monkeypatch.setattr(cells, "X1_LOADS", (*cells.X1_LOADS[:-1], 250e-15))
    elif change == "inputs":
        monkeypatch.setattr(cells, "cell_inputs", lambda kit, spec: ["B", "A"])
        monkeypatch.setattr(needs, "cell_inputs", cells.cell_inputs)
    elif change == "states":      # nor2 read as a nand2: the side input's sensitising value flips
        monkeypatch.setitem(CELLS, cell, cells.CellSpec(cell, "Y", "!(A&B)", 1, 8e3))
    elif change == "ref_driver":
        monkeypatch.setattr(waveform, "REF_DRIVER", "sg13g2_buf_8")
    elif change == "levels":
        monkeypatch.setattr(waveform, "LEVELS", waveform.LEVELS[:-2] + (1.0,))
    elif change == "clip":
        monkeypatch.setattr(waveform, "CLIP", 0.01)
    elif change == "method":      # a change of the measurement no constant shows
        monkeypatch.setattr(characterise, "METHOD_VERSION", characterise.METHOD_VERSION + 1)
    else:
        monkeypatch.setattr(characterise, "RULES", characterise.RULES + " One more rule.")
    assert needs.nldm_recipe(kit, cell) != base


def test_thevenin_fits_are_derived_from_the_stored_liberty(line_run):
    again = line_drivers(line_run.line, read_liberty_tables(line_run.library.liberty_path))
    assert [d.inst for d in again] == [d.inst for d in line_run.drivers]
    for a, b in zip(line_run.drivers, again):
        for e in EDGES:
            np.testing.assert_array_equal(a.models[e].slews, b.models[e].slews)
            assert a.models[e].params == b.models[e].params      # bit for bit


def test_open_library_reads_as_is_and_refuses_stale(corner_lib, tmp_path):
    got = open_library(corner_lib.path, corner=corner_lib.corner)
    assert got.built == [] and sorted(got.csm) == sorted(corner_lib.csm)
    assert got.corner == corner_lib.corner and got.rppd(0.5, 0.5) == corner_lib.rppd(0.5, 0.5)
    assert got.liberty_path == corner_lib.liberty_path and sorted(got.parts) == ["cells", "rppd"]
    # one part's folder read alone, at the part's own corner
    cells = open_library(part(corner_lib.path))
    assert sorted(cells.parts) == ["cells"] and sorted(cells.csm) == sorted(corner_lib.csm)
    assert cells.corner == Corner(res=None) and cells.rppd_values == {}
    # a library folder without the corner to read is refused, saying so
    with pytest.raises(LibraryError, match="name the corner whose parts to read"):
        open_library(corner_lib.path)
    lib = copy_lib(corner_lib.path, tmp_path / "lib")
    m = part_manifest(part(lib))
    m["templates"]["csm_ac.sp"] = "0" * 64
    (part(lib) / "manifest.json").write_text(json.dumps(m))
    with pytest.raises(LibraryError, match="stale .deck template csm_ac.sp changed"):
        open_library(lib, corner=corner_lib.corner)
    assert part_manifest(part(lib)) == m                 # not rebuilt


# ---------------------------------------------------------------- workers and additions

def test_char_workers_bound_every_pool(corner_lib, tmp_path, monkeypatch, capsys):
    lib = copy_lib(corner_lib.path, tmp_path / "lib")
    drop_entries(lib, ["csm/sg13g2_inv_1"])
    m = part_manifest(part(lib))      # inv_1's tables as if made with another slew index: remade
    m["entries"]["nldm/sg13g2_inv_1"]["recipe"]["slews_s"][0] = 1e-12
    (part(lib) / "manifest.json").write_text(json.dumps(m))
    log = tmp_path / "char.log"
    monkeypatch.setenv("OBRIN_SPICE_LOG", str(log))
    rc = main(["char", str(LINE4), "--lib-dir", str(lib), "--workers", "2"])
    out, err = capsys.readouterr()
    assert err.strip().splitlines() == [
        f"obrin: library {part(lib)}: remaking entry nldm/sg13g2_inv_1 (its index, inputs, arcs, input "
        f"edge or rules changed)",
        f"obrin: library {part(lib)}: building nldm/sg13g2_inv_1, csm/sg13g2_inv_1 (and liberty, "
        f"supply/sg13g2_inv_1 if the cells' tables come out different)"]
    # the merged Liberty is not remade: the new inv_1 tables (and the driver
    # waveform measured again with them) hash the same
    assert rc == 0 and "built nldm/sg13g2_inv_1, csm/sg13g2_inv_1\n" in out
    runs = logged(log)
    # the characterisation pools (driver waveform, tables: 7 slews x 2 load
    # groups, leakage) and the CSM pool all ran under the bound
    assert sum(r.name.startswith("sg13g2_inv_1_") for r in runs) == 14
    assert sum(r.name.startswith("driverwave_") for r in runs) == 7
    assert sum(r.name.startswith("leakage_") for r in runs) == 1
    assert sum(r.name.startswith("csm_") for r in runs) == 2
    # its supply tables kept: the model came out the same (its sha256 is theirs)
    assert sum(r.name.startswith("supply_") for r in runs) == 0
    assert most_at_once(runs) == 2      # never more than 2, and 2 at some time
    # the same runs give the same files
    assert shas(manifest(lib)) == shas(corner_lib.manifest)


def test_a_later_case_adds_only_what_is_missing(corner_lib, tmp_path, monkeypatch):
    lib = copy_lib(corner_lib.path, tmp_path / "lib")
    case = tmp_path / "case.toml"
    text = (LINE4 / "case.toml").read_text()
    assert "rppd_l_um = 0.5" in text
    case.write_text(text.replace("rppd_l_um = 0.5", "rppd_l_um = 1.0"))
    log = tmp_path / "more.log"
    monkeypatch.setenv("OBRIN_SPICE_LOG", str(log))
    got = ensure_library(case, lib_dir=lib, workers=2)
    assert got.built == ["rppd/w0.5_l1"] and [r.name for r in logged(log)] == ["rppd_w0.5_l1"]
    before, after = shas(corner_lib.manifest), shas(got.manifest)
    assert {k: after[k] for k in before} == before
    # 0.5 um more poly at about 510 ohm/um of the 0.512 um effective width
    assert got.rppd(0.5, 1.0).r_ohm - got.rppd(0.5, 0.5).r_ohm == pytest.approx(254, abs=15)
    with pytest.raises(LibraryError, match="no rppd w=0.5 um l=2 um"):
        got.rppd(0.5, 2.0)


# ---------------------------------------------------------------- stale and damaged

@pytest.fixture
def tiny(tmp_path):
    """A library of one rppd size: one ngspice run to build."""
    kit = load_kit()
    d = tmp_path / "tiny"
    library_for(kit, Corner(), Needs(rppd=RPPD), d, workers=1)
    return kit, d


def _set(m: dict, path: tuple, value):
    for k in path[:-1]:
        m = m[k]
    m[path[-1]] = value


@pytest.mark.parametrize("path,value,why", [
    (("templates", "rppd.sp"), "0" * 64, "deck template rppd.sp changed"),
    (("kit", "files", "libs.tech/ngspice/models/cornerRES.lib"), "0" * 64,
     "kit file libs.tech/ngspice/models/cornerRES.lib changed"),
    (("format",), "obrin-library-0", "format 'obrin-library-0'"),
    (("format",), "obrin-library-1", "format 'obrin-library-1'"),
])
def test_stale_stamps_rebuild(tiny, monkeypatch, capsys, path, value, why):
    kit, root = tiny
    d = part(root, "rppd")
    m = part_manifest(d)
    _set(m, path, value)
    (d / "manifest.json").write_text(json.dumps(m))
    capsys.readouterr()
    log = d.parent / "stale.log"
    monkeypatch.setenv("OBRIN_SPICE_LOG", str(log))
    again = library_for(kit, Corner(), Needs(rppd=RPPD), root)
    err = [l for l in capsys.readouterr().err.splitlines() if l.strip()]
    assert len(err) == 2 and f"library {d} is stale ({why}" in err[0], err
    assert err[1] == f"obrin: library {d}: building rppd/w0.5_l0.5", err
    assert again.built == ["rppd/w0.5_l0.5"] and len(logged(log)) == 1
    now = part_manifest(d)
    assert now["templates"]["rppd.sp"] == sha256_file(DECK_DIR / "rppd.sp")
    assert now["format"] == "obrin-library-2" and now["ngspice"] != "ngspice-44"
    # and the rebuilt one is current: reused with no run
    assert library_for(kit, Corner(), Needs(rppd=RPPD), root).built == [] and len(logged(log)) == 1


def test_another_ngspice_leaves_the_library_whole(tiny, monkeypatch, capsys):
    """A part made with another ngspice (issue 18, item 1: a second ngspice
    first on PATH emptied a whole library before failing): refused naming
    both versions and the way on, nothing touched; made again only when
    asked (rebuild)."""
    from obrin.library import LibraryError
    kit, root = tiny
    d = part(root, "rppd")
    m = part_manifest(d)
    m["ngspice"] = "ngspice-44 : Circuit level simulation program"
    (d / "manifest.json").write_text(json.dumps(m))
    before = {p.name: p.read_bytes() for p in d.rglob("*") if p.is_file() and p.name != ".lock"}
    log = d.parent / "other.log"
    monkeypatch.setenv("OBRIN_SPICE_LOG", str(log))
    with pytest.raises(LibraryError) as e:
        library_for(kit, Corner(), Needs(rppd=RPPD), root)
    msg = str(e.value)
    assert "was made with 'ngspice-44 : Circuit level simulation program'; this machine runs 'ngspice-" in msg
    assert "Nothing is changed" in msg and "--rebuild" in msg
    after = {p.name: p.read_bytes() for p in d.rglob("*") if p.is_file() and p.name != ".lock"}
    assert after == before and not logged(log)
    again = library_for(kit, Corner(), Needs(rppd=RPPD), root, rebuild=True)
    assert again.built == ["rppd/w0.5_l0.5"] and part_manifest(d)["ngspice"] != m["ngspice"]


def test_a_stand_in_ngspice_on_path_leaves_the_library_whole(corner_lib, tmp_path, obrin_cli, monkeypatch):
    """A stand-in ngspice first on PATH with another version string: `obrin
    line --no-check` refuses, naming both versions, and the library (a copy
    of the session's) is byte for byte what it was."""
    import shutil
    import stat
    lib = shutil.copytree(corner_lib.path, tmp_path / "lib", ignore=shutil.ignore_patterns(".lock"))
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    fake = bin_dir / "ngspice"
    fake.write_text("#!/bin/sh\necho '******'\necho '** ngspice-99 : a stand-in'\nexit 0\n")
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    before = {p.relative_to(lib): p.read_bytes() for p in lib.rglob("*") if p.is_file() and p.name != ".lock"}
    monkeypatch.setenv("PATH", f"{bin_dir}:{os.environ['PATH']}")
    case = Path(__file__).resolve().parents[1] / "tests" / "cases" / "line4"
    rc, out, err = obrin_cli(["line", str(case), "--no-check", "--lib-dir", str(lib),
                              "--run-dir", str(tmp_path / "run")])
    assert rc == 1 and "this machine runs 'ngspice-99 : a stand-in'" in err and "Nothing is changed" in err, err
    after = {p.relative_to(lib): p.read_bytes() for p in lib.rglob("*") if p.is_file() and p.name != ".lock"}
    assert after == before


def _truncate(p: Path):
    p.write_bytes(p.read_bytes()[: p.stat().st_size // 2])


def _change_a_digit(p: Path):
    b = bytearray(p.read_bytes())
    i = b.index(b'"values": [') + 20
    while not chr(b[i]).isdigit():
        i += 1
    b[i] = ord("7") if b[i] != ord("7") else ord("3")
    p.write_bytes(bytes(b))
    json.loads(p.read_text())          # still JSON: only the hash can tell


def _unparsable_with_its_hash(p: Path):
    p.write_text('{"format": "obrin-rppd-1", "w_um": 0.5}\n')
    d = p.parents[1]
    m = part_manifest(d)
    m["entries"]["rppd/w0.5_l0.5"]["sha256"] = sha256_file(p)
    (d / "manifest.json").write_text(json.dumps(m))


def _restamp(p: Path, d: Path, key: str) -> None:
    """The entry's sha256 in its part's manifest made the file's own again."""
    m = part_manifest(d)
    m["entries"][key]["sha256"] = sha256_file(p)
    (d / "manifest.json").write_text(json.dumps(m))


def _rppd_of_another_corner(p: Path):
    """The rppd entry as if measured at 33.3 C (its R 1 % up), its hash restamped (issue 18, item 2)."""
    d = json.loads(p.read_text())
    d["corner"]["temp_c"], d["r_ohm"] = 33.3, d["r_ohm"] * 1.01
    p.write_text(json.dumps(d, indent=1, sort_keys=True) + "\n")
    _restamp(p, p.parents[1], "rppd/w0.5_l0.5")


def _liberty_of_another_corner(p: Path):
    """The merged Liberty as if characterised at 33.3 C (its name and nom_temperature), restamped."""
    t = p.read_text().replace("_27C_", "_33p3C_").replace("nom_temperature : 27;", "nom_temperature : 33.3;")
    p.write_text(t)
    _restamp(p, p.parent, "liberty")


def _contents(lib: Path) -> dict:
    return {p: p.read_bytes() for p in lib.rglob("*") if p.is_file() and p.name != ".lock"}


# (file damaged, what a build remakes); None: the manifest itself, which no
# build can trust: refused with the advice to --rebuild
PLANTS = {
    "truncated nldm": (f"{CELLS_PART}/nldm/sg13g2_inv_1.lib", _truncate, ["nldm/sg13g2_inv_1"]),
    "truncated liberty": (f"{CELLS_PART}/obrin_sg13g2_mos_tt_27C_1p2V.lib", _truncate, ["liberty"]),
    "csm byte": (f"{CELLS_PART}/csm/sg13g2_inv_1.json", _change_a_digit, ["csm/sg13g2_inv_1"]),
    "manifest deleted": (f"{CELLS_PART}/manifest.json", Path.unlink, None),
    "manifest garbage": (f"{CELLS_PART}/manifest.json", lambda p: p.write_text('{"format": "obrin-lib'), None),
    "rppd manifest deleted": (f"{RPPD_PART}/manifest.json", Path.unlink, None),
    "entry missing": (f"{RPPD_PART}/rppd/w0.5_l0.5.json", Path.unlink, ["rppd/w0.5_l0.5"]),
    "entry unparsable": (f"{RPPD_PART}/rppd/w0.5_l0.5.json", _unparsable_with_its_hash, ["rppd/w0.5_l0.5"]),
    "rppd of another corner": (f"{RPPD_PART}/rppd/w0.5_l0.5.json", _rppd_of_another_corner, ["rppd/w0.5_l0.5"]),
    "liberty of another corner": (f"{CELLS_PART}/obrin_sg13g2_mos_tt_27C_1p2V.lib", _liberty_of_another_corner,
                                  ["liberty"]),
}


@pytest.mark.parametrize("plant", list(PLANTS))
def test_a_damaged_entry_is_remade_alone_and_named(corner_lib, tmp_path, capsys, monkeypatch, plant):
    """A reader that never builds (obrin check's open_library) refuses the
    library naming the file; a build (here `obrin line --no-check`) names it,
    remakes that entry alone and keeps the rest (the same files as before
    the damage: the runs are repeatable). A damaged manifest is refused with
    the advice to --rebuild, and nothing is touched."""
    bad, fault, remade = PLANTS[plant]
    lib = copy_lib(corner_lib.path, tmp_path / "lib")
    pdir = lib / Path(bad).parts[0]          # the damaged part's folder
    fault(lib / bad)
    files = _contents(lib)
    with pytest.raises(LibraryError) as e:
        open_library(lib, corner=corner_lib.corner)
    assert str(lib / bad) in str(e.value) or (bad.endswith("manifest.json") and str(pdir) in str(e.value))
    log = tmp_path / "damaged.log"
    monkeypatch.setenv("OBRIN_SPICE_LOG", str(log))
    run_dir = tmp_path / "run"
    capsys.readouterr()
    rc = main(["line", str(LINE4), "--lib-dir", str(lib), "--run-dir", str(run_dir), "--no-check"])
    err = capsys.readouterr().err
    assert str(lib / bad) in err and "Traceback" not in err, err
    if remade is None:
        assert rc == 1 and "--rebuild" in err and not run_dir.exists() and logged(log) == []
        assert _contents(lib) == files
        return
    assert rc == 0, err
    said = [l for l in err.splitlines() if l.endswith("; remaking it")]
    assert len(said) == 1 and said[0].startswith(f"obrin: library {pdir}: entry {remade[0]}: {lib / bad}"), err
    assert f"obrin: library {pdir}: building {', '.join(remade)}" in err, err
    got = json.loads((run_dir / "library.json").read_text())
    assert sorted(got["built_now"]) == sorted(remade)
    kinds = {r.name.split("_")[0] for r in logged(log)}
    assert kinds <= {"sg13g2", "driverwave", "leakage", "csm", "rppd"}
    if remade == ["liberty"]:
        assert logged(log) == []
    assert shas(manifest(lib)) == shas(corner_lib.manifest)


def test_the_advice_to_rebuild_works(tiny, tmp_path, capsys, monkeypatch):
    """manifest.json gone: `obrin line` says --rebuild, passes --rebuild to
    the library build, and a build asked to rebuild makes the library again
    (the folder's other files kept)."""
    kit, d = tiny
    p = part(d, "rppd")
    (p / "manifest.json").unlink()
    (p / "notes.txt").write_text("mine\n")
    argv = ["line", str(LINE4), "--lib-dir", str(d), "--run-dir", str(tmp_path / "run"), "--no-check"]
    assert main(argv) == 1
    err = capsys.readouterr().err
    assert f"{p / 'manifest.json'} is missing" in err and "--rebuild to make it again" in err, err
    import obrin.library.build as build
    asked = []

    def recorded(kit_, corner, needs, lib_dir, workers=None, rebuild=False, keep_runs=None):
        asked.append((Path(lib_dir), rebuild))
        raise LibraryError("recorded")
    monkeypatch.setattr(build, "library_for", recorded)
    assert main([*argv, "--rebuild"]) == 1 and asked == [(d, True)]
    monkeypatch.undo()
    again = library_for(kit, Corner(), Needs(rppd=RPPD), d, rebuild=True)
    assert again.built == ["rppd/w0.5_l0.5"] and (p / "notes.txt").read_text() == "mine\n"
    assert library_for(kit, Corner(), Needs(rppd=RPPD), d).built == []


@pytest.mark.parametrize("plant", ["entry is a folder", "entry folder is a file"])
def test_an_entry_that_cannot_be_written_is_named_before_any_run(corner_lib, tmp_path, monkeypatch,
                                                                 plant):
    lib = copy_lib(corner_lib.path, tmp_path / "lib")
    if plant == "entry is a folder":
        drop_entries(lib, ["csm/sg13g2_inv_1"])
        (part(lib) / "csm" / "sg13g2_inv_1.json").mkdir()
        want = rf"entry csm/sg13g2_inv_1 cannot be written: {part(lib) / 'csm' / 'sg13g2_inv_1.json'} is a folder"
    else:
        drop_entries(lib, ["rppd/w0.5_l0.5"])
        shutil.rmtree(part(lib, "rppd") / "rppd")
        (part(lib, "rppd") / "rppd").write_text("in the way\n")
        want = rf"cannot write in {part(lib, 'rppd') / 'rppd'}: a file of that name is in the way"
    log = tmp_path / "w.log"
    monkeypatch.setenv("OBRIN_SPICE_LOG", str(log))
    with pytest.raises(LibraryError, match=want + r".*nothing was simulated"):
        ensure_library(LINE4, lib_dir=lib)
    assert logged(log) == []


def test_a_line_builds_only_the_cells_it_uses(corner_lib, tmp_path, monkeypatch, capsys):
    """A library with the line's cells only (as `obrin sweep` builds one)
    answers `obrin line --no-check` and `obrin line` with no ngspice run of a
    library; `obrin char` says what it adds before adding it."""
    from obrin.library import line_needs
    from obrin.geometry.case import load_case
    lib = copy_lib(corner_lib.path, tmp_path / "lib")
    case = load_case(LINE4)
    line_cells = set(line_needs(case).nldm)
    drop_entries(lib, [k for k, e in manifest(lib)["entries"].items()
                       if e.get("kind") == "nldm" and e["cell"] not in line_cells])
    library_for(load_kit(), case.corner, line_needs(case), lib)     # the sweep's build: the Liberty again
    log = tmp_path / "line.log"
    monkeypatch.setenv("OBRIN_SPICE_LOG", str(log))
    capsys.readouterr()
    assert main(["line", str(LINE4), "--lib-dir", str(lib), "--run-dir", str(tmp_path / "r"),
                 "--no-check"]) == 0
    assert logged(log) == [] and "building" not in capsys.readouterr().err
    assert manifest(lib)["cells"]["nldm"] == sorted(line_cells)


@pytest.mark.parametrize("rebuild", [False, True])
def test_a_build_or_rebuild_makes_a_damaged_entry_again(tiny, monkeypatch, rebuild):
    kit, d = tiny
    _truncate(part(d, "rppd") / "rppd/w0.5_l0.5.json")
    with pytest.raises(LibraryError, match="rppd/w0.5_l0.5.json"):
        open_library(part(d, "rppd"))
    log = d.parent / "rebuild.log"
    monkeypatch.setenv("OBRIN_SPICE_LOG", str(log))
    again = library_for(kit, Corner(), Needs(rppd=RPPD), d, rebuild=rebuild)
    assert again.built == ["rppd/w0.5_l0.5"] and len(logged(log)) == 1
    assert again.rppd(0.5, 0.5).r_ohm == pytest.approx(394, abs=2)


def test_other_folders_are_not_taken(tiny, tmp_path, capsys):
    """A part's folder holding another part, a folder that is no library in
    a part's place, and a library folder that is itself a corner library of
    the one-folder layout are each refused (the last cleared only with
    --rebuild); nothing of theirs is lost."""
    kit, d = tiny
    hot = Corner(temp_c=50.0)
    shutil.copytree(part(d, "rppd"), d / "sg13g2_res_typ_50C", ignore=shutil.ignore_patterns(".lock"))
    with pytest.raises(LibraryError, match="holds the rppd part of res_typ_27C, not the rppd part of res_typ_50C"):
        library_for(kit, hot, Needs(rppd=RPPD), d)
    mine = tmp_path / "mine"
    (mine / RPPD_PART).mkdir(parents=True)
    (mine / RPPD_PART / "notes.txt").write_text("keep")
    for rebuild in (False, True):
        with pytest.raises(LibraryError, match="not a corner library"):
            library_for(kit, Corner(), Needs(rppd=RPPD), mine, rebuild=rebuild)
    assert sorted(p.name for p in (mine / RPPD_PART).iterdir()) == [".lock", "notes.txt"]
    # a corner library of the old layout (manifest and entries in the folder itself)
    old = tmp_path / "old"
    shutil.copytree(part(d, "rppd"), old, ignore=shutil.ignore_patterns(".lock"))
    m = part_manifest(old)
    m["format"] = "obrin-library-1"
    del m["part"]
    (old / "manifest.json").write_text(json.dumps(m))
    (old / "notes.txt").write_text("keep")
    with pytest.raises(LibraryError, match=r"is a corner library of the one-folder layout .*format "
                                           r"'obrin-library-1'.*--rebuild to clear its files"):
        library_for(kit, Corner(), Needs(rppd=RPPD), old)
    with pytest.raises(LibraryError, match="one-folder layout"):
        open_library(old)
    assert (old / "manifest.json").exists() and (old / "rppd" / "w0.5_l0.5.json").exists()
    capsys.readouterr()
    again = library_for(kit, Corner(), Needs(rppd=RPPD), old, rebuild=True)
    assert "clearing a corner library of the one-folder layout" in capsys.readouterr().err
    assert again.built == ["rppd/w0.5_l0.5"] and (old / "notes.txt").read_text() == "keep"
    assert sorted(p.name for p in old.iterdir()) == ["notes.txt", RPPD_PART]


# ---------------------------------------------------------------- a killed build

# a killed build: tests/test_runs.py test_killed_library_build_leaves_no_process


def test_library_stamps_the_decks_its_entries_are_made_with():
    """Every template the corner library's builders fill is stamped, and a
    deck only a check or a question uses is not (a new check must not make
    every library stale)."""
    import re
    from obrin.library.stamps import LIBRARY_DECKS
    root = Path(__file__).resolve().parents[1] / "obrin"
    builders = ["charz/characterise.py", "charz/waveform.py", "charz/leakage.py", "dcalc/csm.py",
                "rcnet/rppd.py", "spice/run.py"]
    used = {m for f in builders for m in re.findall(r'template\("([^"]+)"\)', (root / f).read_text())}
    assert used == set(LIBRARY_DECKS)
    assert "path_chain.sp" not in LIBRARY_DECKS and "charz_check.sp" not in LIBRARY_DECKS
    # the mismatch entries stamp their own decks (and the kit's mismatch
    # files) in their recipes: a change remakes those entries alone
    from obrin.dcalc import csm_mismatch
    from obrin.library.needs import mismatch_recipe
    from obrin.rcnet import rppd_mismatch
    for mod, f in ((csm_mismatch, "dcalc/csm_mismatch.py"), (rppd_mismatch, "rcnet/rppd_mismatch.py")):
        own = set(re.findall(r'template\("([^"]+)"\)', (root / f).read_text()))
        assert own == set(mod.TEMPLATES) and not own & set(LIBRARY_DECKS)
        r = mismatch_recipe(load_kit(), mod.TEMPLATES)
        assert set(r["templates"]) == own and set(r["kit_files"]) == {
            "sg13g2_moslv_mod_mismatch.lib", "sg13g2_moslv_mismatch.lib", "resistors_mod_mismatch.lib"}


def test_a_plan_counts_the_runs_a_build_takes(corner_lib, corner_lib_dir, library_build_log, tmp_path):
    """build_plan, read before building: on an empty folder every entry the
    session's build made, and planned_runs the very count of ngspice runs
    that build logged; on the built library nothing, and so no run."""
    from obrin.geometry.case import builtin_case, load_case
    from obrin.library.build import build_plan
    from obrin.library.needs import needs_of, planned_runs
    case = load_case(builtin_case("line4"))
    kit, corner = corner_lib.kit, corner_lib.corner
    plan = build_plan(kit, corner, needs_of(case), tmp_path / "none")
    assert sorted(plan) == sorted(manifest(corner_lib_dir)["entries"])
    assert planned_runs(kit, plan, corner) == len(logged(library_build_log)) == 344
    assert build_plan(kit, corner, needs_of(case), corner_lib_dir) == []
    assert sorted(build_plan(kit, corner, needs_of(case), corner_lib_dir, rebuild=True)) == sorted(plan)


@pytest.mark.parametrize("how", ("stale", "rebuild"))
def test_a_part_made_again_keeps_what_it_held(tmp_path, how):
    """A cells' part holding inv_1 and nor2_1, made stale (a deck template it
    was made with changed; another ngspice is refused, not rebuilt) or
    rebuilt (--rebuild), asked only for inv_1: made again whole, nor2_1 with it, not dropped (issue 46, item 5); a file of
    the user's in its nldm/ folder kept (item 1)."""
    import json
    from obrin.kit.corner import Corner
    from obrin.kit.pdk import load_kit
    from obrin.library import Needs, library_for
    kit, corner = load_kit(), Corner("mos_tt", "res_typ", 27.0, 1.2)
    root = tmp_path / "lib"
    lib = library_for(kit, corner, Needs(nldm=("sg13g2_inv_1", "sg13g2_nor2_1")), root, workers=2)
    part = lib.parts["cells"].path
    (part / "nldm" / "mynote.txt").write_text("the user's\n")     # issue 46, item 1
    if how == "stale":
        m = json.loads((part / "manifest.json").read_text())
        m["templates"]["charz_arc.sp"] = "0" * 64
        (part / "manifest.json").write_text(json.dumps(m))
    again = library_for(kit, corner, Needs(nldm=("sg13g2_inv_1",)), root, workers=2,
                        rebuild=(how == "rebuild"))
    assert sorted(again.liberty.cells) == ["sg13g2_inv_1", "sg13g2_nor2_1"]
    assert {"nldm/sg13g2_inv_1", "nldm/sg13g2_nor2_1"} <= set(again.built)
    # a file of the user's in an entry folder outlives the rebuild
    assert (part / "nldm" / "mynote.txt").read_text() == "the user's\n"


@pytest.mark.parametrize("lock_file", (False, True))
def test_a_complete_library_on_a_read_only_mount_is_read(corner_lib, tmp_path, monkeypatch, lock_file):
    """A complete library on a read-only mount was refused for its .lock
    file (issue 46, item 10): opening the lock for writing fails there
    (EROFS, made here by the test, as root ignores permission bits); the
    library is read as it is, through its lock file read-only if it has
    one, else without."""
    import errno
    import os
    import obrin.library.store as store
    from obrin.library import open_library
    root = tmp_path / "ro"
    for part in corner_lib.parts.values():
        shutil.copytree(part.path, root / part.path.name, ignore=shutil.ignore_patterns(".lock"))
        if lock_file:
            (root / part.path.name / ".lock").write_text("")
    real = os.open

    def read_only(path, flags, *a):
        if str(path).endswith(".lock") and flags & (os.O_WRONLY | os.O_RDWR | os.O_CREAT):
            raise OSError(errno.EROFS, "Read-only file system", str(path))
        return real(path, flags, *a)
    monkeypatch.setattr(store.os, "open", read_only)
    lib = open_library(root, corner=corner_lib.corner)
    assert sorted(lib.liberty.cells) == sorted(corner_lib.liberty.cells) and set(lib.csm) == set(corner_lib.csm)
