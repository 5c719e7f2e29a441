"""The execution of a library build: the manifest made fresh or reset, and
the builder that makes each kind of entry (nldm, the merged Liberty, csm,
mm, supply, rppd, rppd_mm) with ngspice and lists it, file first, then the
manifest. What it makes is planned from the manifest by _Builder.plan and
the recipes of obrin.library.needs; obrin.library.build drives it."""
from __future__ import annotations

import os
import shutil
import sys
import time
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

from ..kit.pdk import HEADER_LIB
from ..liberty.model import LibraryData
from ..liberty.writer import write_liberty
from ..progress import note
from .stamps import FORMAT, sha256_file
from .store import (BUILD_DIR, ENTRY_DIRS, SERVES, LibraryError, corner_json, library_name,
                    liberty_file_name, read_manifest, rppd_key, rppd_mm_key, withheld_cells, write_manifest,
                    write_rppd)
from .needs import CSM_RECIPE, Needs, mismatch_recipe, nldm_recipe


def _now() -> str:
    return datetime.now(timezone.utc).strftime("%Y-%m-%dT%H:%M:%SZ")


def _fresh_manifest(kit, corner, stamps: dict, part: str) -> dict:
    from .. import __version__
    return {"format": FORMAT, "library": library_name(kit, corner), "corner": corner_json(corner),
            "part": part, "serves": SERVES[part],
            "kit": {"name": kit.name, "root": str(kit.root), "files": stamps["kit_files"]},
            "templates": stamps["templates"], "ngspice": stamps["ngspice"],
            "obrin_version": __version__, "created": _now(), "entries": {}}


def _reset(lib_dir: Path, manifest: dict) -> None:
    """An empty library: the new manifest first (so a kill here leaves a valid,
    empty library), then the old entries and build folders."""
    try:
        old = read_manifest(lib_dir)
    except LibraryError:
        old = None
    write_manifest(lib_dir, manifest)
    _reset_files(lib_dir, old)


def _reset_files(lib_dir: Path, old: dict | None = None) -> None:
    """The old entries' files and the build folder go; a file in an entry
    folder that the old manifest does not list (a user's note in nldm/) is
    kept, and so is its folder. Without a readable old manifest every entry
    folder goes (nothing says what is whose)."""
    shutil.rmtree(lib_dir / BUILD_DIR, ignore_errors=True)
    listed = None if old is None else {e.get("file") for e in old.get("entries", {}).values()}
    for d in ENTRY_DIRS:
        folder = lib_dir / d
        if not folder.is_dir():
            continue
        if listed is None:
            shutil.rmtree(folder, ignore_errors=True)
            continue
        for f in sorted(folder.rglob("*"), reverse=True):
            rel = f.relative_to(lib_dir).as_posix()
            if f.is_dir() and not f.is_symlink():
                if not any(f.iterdir()):
                    f.rmdir()
            elif rel in listed or f.name.endswith(".part"):
                f.unlink()
        if not any(folder.iterdir()):
            folder.rmdir()
    for p in lib_dir.iterdir():
        if p.is_file() and (p.name.endswith(".part")
                            or (p.name.startswith("obrin_") and p.name.endswith(".lib"))):
            p.unlink()


def _add(lib_dir: Path, m: dict, key: str, path: Path, **info) -> None:
    """List an entry whose file is already in place (renamed whole)."""
    m["entries"][key] = {"file": path.relative_to(lib_dir).as_posix(), "sha256": sha256_file(path),
                         "built": _now(), **info}
    write_manifest(lib_dir, m)


class _Builder:
    def __init__(self, kit, corner, lib_dir: Path, m: dict, workers, keep_runs=None):
        self.kit, self.corner, self.dir, self.m, self.workers = kit, corner, lib_dir, m, workers
        self.bdir = lib_dir / BUILD_DIR / f"{os.getpid()}-{time.time_ns()}"
        self.keep_runs = Path(keep_runs) if keep_runs else None
        self.characterised = None      # the LibraryData characterise() gave, raw results and all
        self.built = []

    def entry(self, key):
        return self.m["entries"].get(key)

    def plan(self, needs: Needs) -> tuple:
        """(the entries a build for `needs` will make, those it makes only if a
        remade cell's tables come out different: its csm and the merged
        Liberty); an nldm entry made by another recipe is named with why."""
        sure = [rppd_key(w, l) for w, l in needs.rppd if self.entry(rppd_key(w, l)) is None]
        nldm = []
        for c in needs.nldm:
            e = self.entry(f"nldm/{c}")
            if e is not None and e.get("recipe") != nldm_recipe(self.kit, c):
                self.remake(f"nldm/{c}", "its index, inputs, arcs, input edge or rules changed")
            if e is None or e.get("recipe") != nldm_recipe(self.kit, c):
                nldm.append(c)
        sure += [f"nldm/{c}" for c in nldm]
        # the merged Liberty: made again for certain when missing or made from
        # other cells or tables than those kept; perhaps, when only remade ones differ
        out = withheld_cells(self.m)
        listed = {e["cell"]: e["sha256"] for e in self.m["entries"].values()
                  if e.get("kind") == "nldm" and e["cell"] not in out}
        kept = {c: h for c, h in listed.items() if c not in nldm}
        made_from = (self.entry("liberty") or {}).get("from")
        if (needs.nldm or listed) and (not isinstance(made_from, dict)
                                       or set(made_from) != set(listed) | set(nldm)
                                       or any(made_from[c] != h for c, h in kept.items())):
            sure.append("liberty")
        sure += [f"csm/{c}" for c in needs.csm if (self.entry(f"csm/{c}") or {}).get("recipe")
                 != CSM_RECIPE]
        sure += [f"mm/{c}" for c in needs.mismatch if self._mm_stale(c)]
        # supply tables whose model is being made again are made again only
        # if the model comes out different (they hold its sha256): a maybe
        from ..dcalc.csm_supply import TEMPLATES as SUPPLY_DECKS
        csm_again = {c for c in needs.csm if f"csm/{c}" in sure or c in nldm}
        current = lambda c: (self.entry(f"supply/{c}") or {}).get("recipe") == mismatch_recipe(self.kit, SUPPLY_DECKS)
        supply = [c for c in needs.supply if self._supply_stale(c) and not (current(c) and c in csm_again)]
        sure += [f"supply/{c}" for c in supply]
        sure += [rppd_mm_key(w, l) for w, l in needs.rppd_mismatch if self._rppd_mm_stale(w, l)]
        maybe = [f"csm/{c}" for c in needs.csm if c in nldm and f"csm/{c}" not in sure]
        maybe += [f"supply/{c}" for c in needs.supply if c in csm_again and c not in supply]
        if nldm and "liberty" not in sure:
            maybe.insert(0, "liberty")
        return sure, maybe

    def _mm_stale(self, cell: str) -> bool:
        from ..dcalc.csm_mismatch import TEMPLATES
        e, c = self.entry(f"mm/{cell}"), self.entry(f"csm/{cell}")
        return (e is None or c is None or e.get("recipe") != mismatch_recipe(self.kit, TEMPLATES)
                or e.get("checked_against") != c["sha256"])

    def _supply_stale(self, cell: str) -> bool:
        from ..dcalc.csm_supply import TEMPLATES
        e, c = self.entry(f"supply/{cell}"), self.entry(f"csm/{cell}")
        return (e is None or c is None or e.get("recipe") != mismatch_recipe(self.kit, TEMPLATES)
                or e.get("checked_against") != c["sha256"])

    def supply(self, cells) -> None:
        """The supply tables of each cell's current-source model (obrin.dcalc.
        csm_supply), on its grids and checked against it by KCL; made again
        when the model or the decks change."""
        from ..dcalc.csm import CsmModel
        from ..dcalc.csm_supply import TEMPLATES, measure_supply
        for c in cells:
            if not self._supply_stale(c):
                continue
            if self.entry(f"csm/{c}") is None:
                raise LibraryError(f"library {self.dir}: no csm/{c} to measure the supply tables of")
            model = CsmModel.from_json(self.dir / self.entry(f"csm/{c}")["file"])
            t0 = time.perf_counter()
            sup = measure_supply(self.kit, self.corner, model, self.bdir / "supply" / c, self.workers,
                                 step=f"measure the supply tables of {c}")
            path = sup.to_json(self.dir / "supply" / f"{c}.json")
            _add(self.dir, self.m, f"supply/{c}", path, kind="supply", cell=c,
                 recipe=mismatch_recipe(self.kit, TEMPLATES),
                 checked_against=self.entry(f"csm/{c}")["sha256"], kcl_check=sup.kcl_check,
                 seconds=round(time.perf_counter() - t0, 2))
            self.built.append(f"supply/{c}")

    def _rppd_mm_stale(self, w: float, l: float) -> bool:
        from ..rcnet.rppd_mismatch import TEMPLATES
        e = self.entry(rppd_mm_key(w, l))
        return e is None or e.get("recipe") != mismatch_recipe(self.kit, TEMPLATES)

    def mismatch(self, cells) -> None:
        """The mismatch sensitivities of each cell's current-source model
        (obrin.dcalc.csm_mismatch), made again when the model, the decks or
        the kit's mismatch files change."""
        from ..dcalc.csm_mismatch import TEMPLATES, measure_mismatch
        for c in cells:
            if not self._mm_stale(c):
                continue
            if self.entry(f"csm/{c}") is None:
                raise LibraryError(f"library {self.dir}: no csm/{c} to measure the mismatch of")
            from ..dcalc.csm import CsmModel
            model = CsmModel.from_json(self.dir / self.entry(f"csm/{c}")["file"])
            t0 = time.perf_counter()
            mm = measure_mismatch(self.kit, self.corner, model, self.bdir / "mm" / c, self.workers,
                                  step=f"measure the mismatch draws of {c}")
            path = mm.save(self.dir / "mm" / f"{c}.npz")
            _add(self.dir, self.m, f"mm/{c}", path, kind="mm", cell=c,
                 recipe=mismatch_recipe(self.kit, TEMPLATES),
                 checked_against=self.entry(f"csm/{c}")["sha256"],
                 nominal_match=mm.nominal_match, seconds=round(time.perf_counter() - t0, 2))
            self.built.append(f"mm/{c}")

    def rppd_mismatch(self, sizes) -> None:
        from ..rcnet.rppd_mismatch import TEMPLATES, measure_rppd_mismatch
        for w, l in sizes:
            key = rppd_mm_key(w, l)
            if not self._rppd_mm_stale(w, l):
                continue
            t0 = time.perf_counter()
            note(f"measure rppd w {w:g} um, l {l:g} um against its mismatch draws (7 runs)")
            v = measure_rppd_mismatch(self.kit, self.corner, w, l, self.bdir / "rppd_mm", self.workers)
            path = v.to_json(self.dir / f"{key}.json")
            _add(self.dir, self.m, key, path, kind="rppd_mm", w_um=float(w), l_um=float(l),
                 recipe=mismatch_recipe(self.kit, TEMPLATES), seconds=round(time.perf_counter() - t0, 2))
            self.built.append(key)

    def remake(self, key: str, why: str) -> None:
        print(f"obrin: library {self.dir}: remaking entry {key} ({why})", file=sys.stderr)

    def nldm(self, cells) -> None:
        """Characterise every cell whose entry is missing or of another recipe
        (plan() has named the latter)."""
        from ..charz.characterise import characterise
        todo = [c for c in cells
                if (self.entry(f"nldm/{c}") or {}).get("recipe") != nldm_recipe(self.kit, c)]
        if not todo:
            return
        t0 = time.perf_counter()
        # the runs go to the build folder (removed after the build) or, kept,
        # to keep_runs: raw tables and waveforms beside the entries they made
        lib = characterise(self.kit, self.corner, todo, self.keep_runs or self.bdir / "nldm",
                           self.workers, step=f"characterise {', '.join(todo)}")
        self.characterised = lib
        dt = (time.perf_counter() - t0) / len(todo)
        for c in todo:
            # each entry declares the input edge its tables were made with
            # and the rules its limits follow, as characterise gave them
            one = LibraryData(f"obrin_{library_name(self.kit, self.corner)}_{c}", lib.header,
                              {c: lib.cells[c]}, self.corner,
                              driver_waveforms=_waveforms_of(lib, c), comment=lib.comment)
            path = write_liberty(one, self.dir / "nldm" / f"{c}.lib",
                                 comment=f"OBRIN NLDM of {c} at {self.corner.name}, an entry "
                                         f"of library part {library_name(self.kit, self.corner)}")
            _add(self.dir, self.m, f"nldm/{c}", path, kind="nldm", cell=c,
                 recipe=nldm_recipe(self.kit, c), rules=lib.comment, seconds=round(dt, 2))
            self.built.append(f"nldm/{c}")

    def prune(self, cells) -> None:
        """An nldm entry of a cell outside `cells` whose recipe changed goes
        (with its cell's csm entry): the merged Liberty never mixes tables
        of two recipes, and a later build that needs the cell makes it."""
        for key, e in sorted(self.m["entries"].items()):
            if e.get("kind") != "nldm" or e["cell"] in cells or e.get("recipe") == nldm_recipe(self.kit, e["cell"]):
                continue
            for k in (key, f"csm/{e['cell']}"):
                if k in self.m["entries"]:
                    print(f"obrin: library {self.dir}: dropping entry {k} (made by an older recipe; "
                          f"this build does not need it)", file=sys.stderr)
                    gone = self.m["entries"].pop(k)
                    write_manifest(self.dir, self.m)
                    (self.dir / gone["file"]).unlink(missing_ok=True)

    def liberty(self) -> None:
        """Every nldm entry in one Liberty, cells in name order (the file does
        not depend on the order they were built in), with the driver
        waveforms and rules comment the entries declare: the same in every
        entry, or an error naming the entries that differ."""
        from ..liberty.reader import read_liberty_tables
        out = withheld_cells(self.m)     # left out by a judge (withhold): not written
        src = {e["cell"]: (k, e) for k, e in self.m["entries"].items()
               if e.get("kind") == "nldm" and e["cell"] not in out}
        if not src:
            return
        made_from = {c: src[c][1]["sha256"] for c in sorted(src)}
        e = self.entry("liberty")
        if e is not None and e.get("from") == made_from and e.get("withheld", {}) == out:
            return
        cells, header, waves, rules = {}, None, {}, {}
        for c in sorted(src):
            key, entry = src[c]
            one = read_liberty_tables(self.dir / entry["file"], [c])
            header = header or one.header
            cells[c] = one.cells[c]
            for name in {getattr(one.cells[c], f"driver_waveform_{x}") for x in ("rise", "fall")} - {None}:
                waves.setdefault(name, []).append((key, one.driver_waveforms[name]))
            rules.setdefault(entry.get("rules") or "", []).append(key)
        declared = {name: _same_waveform(self.dir, name, got) for name, got in waves.items()}
        if len(rules) > 1:
            raise LibraryError(f"library {self.dir}: nldm entries state different rules ("
                               + "; ".join(f"{', '.join(k)}: {r[:60]!r}..." for r, k in rules.items())
                               + "): made by different OBRIN versions; --rebuild")
        data = LibraryData(f"obrin_{library_name(self.kit, self.corner)}", header, cells, self.corner,
                           driver_waveforms=declared, comment=next(iter(rules)))
        path = write_liberty(data, self.dir / liberty_file_name(self.kit, self.corner),
                             comment=f"OBRIN library part {library_name(self.kit, self.corner)} (the "
                                     f"cells of every corner at its MOS section, temperature and "
                                     f"supply): NLDM from OBRIN's own ngspice runs of the kit's stdcell spice view (driver-shaped "
                                     f"input edges, declared below); units and thresholds from {HEADER_LIB}.lib; "
                                     f"area from the cell LEF")
        _add(self.dir, self.m, "liberty", path, kind="liberty", cells=sorted(cells), withheld=out,
             **{"from": made_from})
        self.built.append("liberty")

    def rppd(self, sizes) -> None:
        from ..rcnet.rppd import measure_rppd
        for w, l in sizes:
            key = rppd_key(w, l)
            if self.entry(key) is not None:
                continue
            t0 = time.perf_counter()
            note(f"measure rppd w {w:g} um, l {l:g} um (1 run)")
            v = measure_rppd(self.kit, self.corner, w, l, self.bdir / "rppd")
            path = write_rppd(self.dir / f"{key}.json", v, self.corner)
            _add(self.dir, self.m, key, path, kind="rppd", w_um=float(w), l_um=float(l),
                 r_ohm=v.r_ohm, c_body=v.c_body, seconds=round(time.perf_counter() - t0, 2))
            self.built.append(key)

    def csm(self, cells) -> None:
        """Measure every missing cell (a pool each), then check them against
        the Liberty in one pool: the checks are Python, one process each."""
        from ..dcalc.csm_check import fit_csm
        from ..liberty.reader import read_liberty_tables
        from ..spice.pool import run_pool
        todo = []
        for c in cells:
            nl = self.entry(f"nldm/{c}")
            if nl is None:
                raise LibraryError(f"library {self.dir}: no nldm/{c} to check the CSM of {c} against")
            e = self.entry(f"csm/{c}")
            if e is None:
                todo.append(c)
            elif e.get("recipe") != CSM_RECIPE or e.get("checked_against") != nl["sha256"]:
                self.remake(f"csm/{c}", "its grid changed" if e.get("recipe") != CSM_RECIPE
                            else f"nldm/{c} changed since its check")
                todo.append(c)
        if not todo:
            return
        tables = read_liberty_tables(self.dir / self.entry("liberty")["file"])
        t0 = time.perf_counter()
        models = [fit_csm(self.kit, self.corner, c, self.bdir / "csm" / c, None, workers=self.workers,
                          step=f"measure the CSM of {c}", **CSM_RECIPE) for c in todo]
        models = run_pool(_check, [dict(model=m, tables=tables) for m in models], self.workers,
                          step="check the CSMs against the Liberty", unit="cells")
        dt = (time.perf_counter() - t0) / len(todo)
        for c, model in zip(todo, models):
            model.source.pop("run_dir", None)     # a build folder, removed after the build
            path = model.to_json(self.dir / "csm" / f"{c}.json")     # written whole
            _add(self.dir, self.m, f"csm/{c}", path, kind="csm", cell=c, recipe=dict(CSM_RECIPE),
                 checked_against=self.entry(f"nldm/{c}")["sha256"], table_check=model.table_check,
                 seconds=round(dt, 2))
            self.built.append(f"csm/{c}")


def _waveforms_of(lib: LibraryData, cell: str) -> dict:
    """The driver waveforms a cell of lib names (driver_waveform_rise/fall)."""
    out = {}
    for edge in ("rise", "fall"):
        wf = lib.input_waveform(cell, edge)
        if wf is not None:
            out[wf.name] = wf
    return out


def _same_waveform(lib_dir: Path, name: str, got: list):
    """The driver waveform `name` as every entry declares it: (entry, waveform)
    pairs must agree exactly (index and values as written), else an error
    naming the entries that differ from the first."""
    first_key, first = got[0]
    differ = [k for k, w in got[1:]
              if not (np.array_equal(w.index_1, first.index_1)
                      and np.array_equal(w.index_2, first.index_2)
                      and np.array_equal(w.values, first.values))]
    if differ:
        raise LibraryError(f"library {lib_dir}: driver waveform {name} differs between entries "
                           f"{first_key} and {', '.join(differ)}: their tables assume different "
                           f"input edges and cannot share one Liberty; --rebuild")
    return first


def _check(model, tables):
    from ..dcalc.csm_check import check_csm
    return check_csm(model, tables, check=True)
