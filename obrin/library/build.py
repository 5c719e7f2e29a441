"""Building a corner library: what a case needs, what is missing, and the
ngspice runs that make it. A corner's library is two parts of a library
folder (obrin.library.store): the cells' part (nldm, liberty, csm, mm),
made at the corner's MOS section, temperature and supply with no resistor
section, and the rppd's part (rppd, rppd_mm), made at its resistor section
and temperature with no MOS section; each part is built once for every
corner it serves.

Entries and what makes them:
  nldm/<cell>   characterise() of the cell (driver-shaped input edges, shipped header
                thresholds); the file declares its driver waveforms and rules
  liberty       every nldm entry in one Liberty file (derived: no ngspice run), with
                the entries' driver waveforms and rules comment (identical in each)
  rppd/w_l      measure_rppd() of one size
  csm/<cell>    fit_csm() of the cell, checked against the library's Liberty driven
                by the input edge it declares (every table point within
                max(3 %, 1 ps), or the build fails)

The Thevenin fits of the flow (line_drivers, arc_drivers_for) are not
stored: they are derived from the stored Liberty by least squares from a
fixed start, so the same Liberty gives the same fits.
"""
from __future__ import annotations

import hashlib
import os
import shutil
import sys
import time
from dataclasses import dataclass, replace
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

from ..charz.cells import CELLS, SLEW_INDEX, cell_inputs, cell_spec
from ..kit.pdk import HEADER_LIB
from ..liberty.model import LibraryData
from ..liberty.writer import write_liberty
from ..progress import note
from .stamps import FORMAT, current_stamps, ngspice_exe, sha256_file, stale_reason
from .store import (BUILD_DIR, ENTRY_DIRS, MANIFEST, PARTS, SERVES, CornerLibrary, EntryError, LibraryError,
                    corner_from_json, corner_json, entry_path, library_name, liberty_file_name, load_part,
                    locked, part_corner, part_dir, read_manifest, rppd_key, rppd_mm_key, stamps_of,
                    verify_entries, withheld_cells, write_manifest, write_rppd)

# the CSM measurement grid: stored with each entry, so a change rebuilds it
CSM_RECIPE = {"dc_step": 0.01, "cap_step": 0.05, "margin": 0.2}


@dataclass(frozen=True)
class Needs:
    nldm: tuple = ()      # cells characterised into the Liberty
    csm: tuple = ()       # cells with a current-source model
    rppd: tuple = ()      # (w_um, l_um) sizes
    mismatch: tuple = ()  # cells whose current-source model carries mismatch draws
    rppd_mismatch: tuple = ()   # (w_um, l_um) sizes whose R carries mismatch draws
    supply: tuple = ()    # cells whose current-source model has its supply tables


def needs_of(case) -> Needs:
    """Every characterised cell (obrin/charz/cells.py CELLS, the case's
    driver, stage and tap buffer among them) in the Liberty; current-source
    models of those three; the case's rppd size."""
    own = case.line_cells
    return Needs(tuple(dict.fromkeys([*CELLS, *own])), tuple(own), case.rppd_size_set, supply=tuple(own))


def line_needs(case) -> Needs:
    """Only what the case's line is answered from: its driver, stage and tap
    buffer cells (NLDM, which their current-source models are checked
    against, the models and their supply tables, for the line's VDD charge)
    and its rppd size. A sweep builds this much at each point; `obrin line`
    or `obrin char` at that corner adds the rest."""
    own = case.line_cells
    return Needs(own, own, case.rppd_size_set, supply=own)


def mc_needs(case) -> Needs:
    """A Monte Carlo of the case's line: line_needs without the supply tables
    (it answers timing only), and the mismatch sensitivities of its cells'
    current-source models and of its rppd."""
    n = line_needs(case)
    return Needs(n.nldm, n.csm, n.rppd, n.csm, n.rppd)


def mismatch_recipe(kit, templates) -> dict:
    """What a mismatch entry is made from: its deck templates and the kit's
    mismatch files (obrin.kit.mismatch reads them at run time)."""
    from ..kit.mismatch import FILES
    from ..spice.run import DECK_DIR
    return {"templates": {t: sha256_file(DECK_DIR / t) for t in templates},
            "kit_files": {f: sha256_file(kit.models_dir / f) for f in FILES}}


def default_lib_dir(kit=None, corner=None) -> Path:
    """The library folder: runs/lib, holding the parts of every corner built
    (kit and corner are not needed: kept for callers that name them)."""
    from ..spec import runs_root
    return runs_root() / "lib"


def part_needs(needs: Needs, part: str) -> Needs:
    """What of `needs` a part holds."""
    if part == "cells":
        return Needs(nldm=needs.nldm, csm=needs.csm, mismatch=needs.mismatch, supply=needs.supply)
    return Needs(rppd=needs.rppd, rppd_mismatch=needs.rppd_mismatch)


def _needs_any(needs: Needs) -> bool:
    return any((needs.nldm, needs.csm, needs.rppd, needs.mismatch, needs.rppd_mismatch, needs.supply))


def waveform_recipe() -> dict:
    """What the driver-shaped input edge is made from (obrin/charz/waveform.py):
    the reference cell, the normalised levels and clip of its tables, and the
    loads tried around each slew (they pick the two interpolated between)."""
    from ..charz import waveform as wf
    return {"ref_driver": wf.REF_DRIVER, "levels": [float(x) for x in wf.LEVELS],
            "clip": float(wf.CLIP), "slew_per_f": float(wf.SLEW_PER_F),
            "slew_min_s": float(wf.SLEW_MIN), "load_factors": [float(x) for x in wf.LOAD_FACTORS],
            "light_retry_scale": float(wf.LIGHT_RETRY_SCALE)}


def nldm_recipe(kit, cell: str) -> dict:
    """Everything that sets what a cell's tables mean: its index (slews,
    loads), its inputs and the sensitising side-input states of every arc,
    the header, the driver waveform recipe and the rules comment. An entry
    whose recipe differs is remade."""
    from ..charz.characterise import METHOD_VERSION, arc_states, rules_comment
    from ..charz.cells import when_of
    spec = cell_spec(cell)
    arcs = arc_states(kit, cell)
    return {"slews_s": [float(s) for s in SLEW_INDEX], "loads_f": [float(x) for x in spec.loads],
            "inputs": list(cell_inputs(kit, spec)),
            "arcs": [[p, when_of(s)] for p, s in arcs], "header": HEADER_LIB,
            "driver_waveform": waveform_recipe(), "method_version": METHOD_VERSION,
            "rules_sha256": hashlib.sha256(rules_comment().encode()).hexdigest()}


def planned_runs(kit, todo: list, corner) -> int:
    """The ngspice runs that making the entries `todo` (plan()'s keys) takes,
    counted as their builders make jobs: a characterisation's driver
    waveforms (one per slew, when any cell is characterised), per arc and
    state one run per slew and load group, one leakage run per cell; per CSM
    stage one DC run and one small-signal run, and as many for its supply
    tables; one run per rppd size; a cell's mismatch entry one deck per transistor
    (obrin.dcalc.csm_mismatch), an rppd's one run nominal and two per kit
    draw (obrin.rcnet.rppd_mismatch). Retries of short driver-waveform loads
    are not counted."""
    from ..charz.characterise import arc_states, load_groups
    from ..dcalc.csm import split_cell
    n = 0
    cells = [k.split("/", 1)[1] for k in todo if k.startswith("nldm/")]
    if cells:
        n += len(SLEW_INDEX)
    for c in cells:
        groups = len(load_groups(cell_spec(c).load_index()))
        n += len(arc_states(kit, c)) * len(SLEW_INDEX) * groups + 1
    for k in todo:
        if k.startswith("csm/"):
            n += 2 * len(split_cell(kit, k.split("/", 1)[1]).stages)
        elif k.startswith("rppd/"):
            n += 1
        elif k.startswith("mm/"):
            n += sum(len(st) for st in split_cell(kit, k.split("/", 1)[1]).stages)
        elif k.startswith("supply/"):
            n += 2 * len(split_cell(kit, k.split("/", 1)[1]).stages)
        elif k.startswith("rppd_mm/"):
            from ..kit.mismatch import rppd_mismatch
            n += 1 + 2 * len(rppd_mismatch(kit).draws)
    return n


def build_plan(kit, corner, needs: "Needs", lib_dir, rebuild: bool = False) -> list:
    """What a build of the library folder lib_dir for `needs` at `corner`
    would make, read from its parts' manifests without building (a missing,
    stale or other corner's part, or rebuild: everything): the entry keys."""
    sure = []
    for part in PARTS:
        pn = part_needs(needs, part)
        if _needs_any(pn):
            sure += part_plan(kit, part_corner(corner, part), pn, part_dir(lib_dir, kit, corner, part),
                               rebuild)
    return sure


def part_plan(kit, corner, needs, lib_dir: Path, rebuild: bool) -> list:
    """What a build of one part (its folder lib_dir, the part's corner) for
    `needs` would make: the entry keys."""
    from .stamps import current_stamps
    try:
        m = read_manifest(lib_dir) if (lib_dir / MANIFEST).exists() and not rebuild else None
    except LibraryError:              # the build names it; a plan counts it whole
        m = None
    if m is None or stale_reason(stamps_of(m), current_stamps(kit)) or m["corner"] != corner_json(corner):
        m = {"entries": {}}
    b = _Builder(kit, corner, lib_dir, m, None)
    b.remake = lambda key, why: None        # a plan says nothing of remakes
    sure, _ = b.plan(needs)
    return sure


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
        sure += [f"supply/{c}" for c in needs.supply if self._supply_stale(c)]
        sure += [rppd_mm_key(w, l) for w, l in needs.rppd_mismatch if self._rppd_mm_stale(w, l)]
        maybe = [f"csm/{c}" for c in needs.csm if c in nldm and f"csm/{c}" not in sure]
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
        from ..dcalc.csm import fit_csm
        from ..liberty.reader import read_liberty_tables
        from ..spice.run import run_pool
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
    from ..dcalc.csm import check_csm
    return check_csm(model, tables, check=True)


def library_for(kit, corner, needs: Needs, lib_dir, workers: int | None = None,
                rebuild: bool = False, keep_runs=None) -> CornerLibrary:
    """The corner library in the library folder lib_dir with at least
    `needs`: the cells' part and the rppd's part (those `needs` asks of),
    each reused where its stamps match; missing entries added and damaged
    ones (missing file, wrong sha256, unreadable) remade alone, each named on
    stderr; a part rebuilt whole when stale (one line on stderr says why) or
    when asked. What is to be built is said on stderr, and the folders it
    goes to are tried for writing, before any ngspice run. keep_runs: a
    folder that keeps the characterisation's ngspice runs (raw tables,
    waveforms; the cells' LibraryData as the library's `characterised`)
    instead of the build folder, which goes after the build. rebuild: True
    (both parts), or the set of parts to make again (a sweep makes a shared
    part again once)."""
    from ..files import why
    lib_dir = Path(lib_dir)
    try:
        lib_dir.mkdir(parents=True, exist_ok=True)
    except OSError as e:
        raise LibraryError(f"library {lib_dir}: cannot make the folder: {why(e)}") from None
    _refuse_old_layout(lib_dir, bool(rebuild))
    lib = CornerLibrary(lib_dir, corner, kit)
    for part in PARTS:
        pn = part_needs(needs, part)
        again = part in rebuild if isinstance(rebuild, (set, frozenset, tuple, list)) else bool(rebuild)
        if _needs_any(pn):
            _part_for(lib, part, pn, part_dir(lib_dir, kit, corner, part), workers, again, keep_runs)
    missing = [c for c in needs.csm if c not in lib.csm] + \
        [f"the mismatch of {c}" for c in needs.mismatch if c not in lib.mismatch] + \
        [f"the supply tables of {c}" for c in needs.supply if c not in lib.supply]
    if (needs.nldm and lib.liberty is None) or missing:
        raise LibraryError(f"library {lib_dir}: built, but lacks {missing or 'its Liberty'}")
    return lib


def _part_for(lib: CornerLibrary, part: str, needs: Needs, lib_dir: Path, workers, rebuild: bool,
              keep_runs) -> None:
    """One part of `lib` in its folder lib_dir, built where it lacks `needs`."""
    from ..files import why, writes_to
    from ..spice.run import stopping
    kit, corner = lib.kit, part_corner(lib.corner, part)
    try:
        lib_dir.mkdir(parents=True, exist_ok=True)
    except OSError as e:
        raise LibraryError(f"library {lib_dir}: cannot make the folder: {why(e)}") from None
    # a stop (signal) kills the pools' workers and their ngspice runs; a
    # refused write (full disk, read-only) is named, not a traceback
    with stopping(), writes_to(lib_dir), locked(lib_dir):
        stamps = current_stamps(kit)
        m, why = None, None
        if rebuild:
            _check_rebuildable(lib_dir)
            why = "--rebuild"
            print(f"obrin: library {lib_dir}: rebuilding it (--rebuild)", file=sys.stderr)
        else:
            m = read_manifest(lib_dir)
        if m is not None:
            why = stale_reason(stamps_of(m), stamps)
            here = corner_json(corner)
            if why is None and m["corner"].get("netlist_sha256") != here.get("netlist_sha256") \
                    and {**m["corner"], "netlist_sha256": None} == {**here, "netlist_sha256": None}:
                why = f"its cells' netlist {here['netlist']} changed"
            if why is None and (m["corner"] != here or m.get("part") != part):
                raise LibraryError(f"library {lib_dir} holds the {m.get('part')} part of "
                                   f"{m['corner'].get('name')}, not the {part} part of {corner.name}: "
                                   f"choose another folder or --rebuild")
            old_ng = stamps_of(m).get("ngspice")
            if why and old_ng != stamps["ngspice"] and stamps_of(m).get("format") == stamps["format"]:
                # another ngspice first on PATH (a second install, a broken or
                # stand-in binary) would empty a whole library before a single
                # entry is made again: nothing is touched, the user decides
                raise LibraryError(f"library {lib_dir} was made with {old_ng!r}; this machine runs "
                                   f"{stamps['ngspice']!r} ({ngspice_exe()}): every entry would be made "
                                   f"again. Nothing is changed: put the ngspice it was made with first on "
                                   f"PATH, or make it again with this one (--rebuild)")
            if why:
                print(f"obrin: library {lib_dir} is stale ({why}); rebuilding it", file=sys.stderr)
        if m is None or why:
            # made again whole: what the part held is made again too, not only
            # what this call needs (a stale part rebuilt for a line kept its
            # nine cells' Liberty)
            needs = _with_held(needs, _held_entries(lib_dir, part))
            m = _fresh_manifest(kit, corner, stamps, part)
            _reset(lib_dir, m)
        for key, fault in _damaged(lib_dir, m):
            needs = _drop(lib_dir, m, key, fault, needs)
        for attempt in (1, 2):
            b = _build(kit, corner, lib_dir, m, workers, needs, keep_runs)
            got = CornerLibrary(lib.path, lib.corner, kit)
            try:
                load_part(got, part, lib_dir, corner, m, b.built)
                break
            except EntryError as e:
                if attempt == 2 or e.key in b.built:
                    raise
                needs = _drop(lib_dir, m, e.key, e.fault, needs)
        lib.take(got)
        if b.characterised is not None:
            lib.characterised = b.characterised


def _held_entries(lib_dir: Path, part: str) -> Needs:
    """What a part's manifest lists (an unreadable one: nothing)."""
    try:
        m = read_manifest(lib_dir)
    except LibraryError:
        return Needs()
    if m is None or m.get("part") != part:
        return Needs()
    es = m.get("entries", {}).values()
    cells = lambda kind: tuple(sorted({e["cell"] for e in es if e.get("kind") == kind and "cell" in e}))
    sizes = lambda kind: tuple(sorted({(float(e["w_um"]), float(e["l_um"])) for e in es
                                       if e.get("kind") == kind and "w_um" in e}))
    return Needs(cells("nldm"), cells("csm"), sizes("rppd"), cells("mm"), sizes("rppd_mm"),
                 cells("supply"))


def _with_held(needs: Needs, held: Needs) -> Needs:
    """needs with what a part held added, each in its order, needs first."""
    both = lambda a, b: tuple(dict.fromkeys([*a, *b]))
    return Needs(both(needs.nldm, held.nldm), both(needs.csm, held.csm), both(needs.rppd, held.rppd),
                 both(needs.mismatch, held.mismatch), both(needs.rppd_mismatch, held.rppd_mismatch),
                 both(needs.supply, held.supply))


def _refuse_old_layout(lib_dir: Path, rebuild: bool) -> None:
    """A folder that is itself a corner library of the one-folder layout
    (format obrin-library-1: cells and rppd together) is never mixed with
    parts: refused, or with --rebuild its own files cleared first."""
    path = lib_dir / MANIFEST
    if not path.exists():
        return
    try:
        import json
        fmt = json.loads(path.read_text()).get("format")
    except (OSError, ValueError, AttributeError):
        fmt = None
    if not rebuild:
        raise LibraryError(f"library {lib_dir} is a corner library of the one-folder layout "
                           f"({path}, format {fmt!r}: cells and rppd together); OBRIN keeps a "
                           f"corner's cells and rppd in parts of their own inside the library folder "
                           f"now: choose another folder, or --rebuild to clear its files and build "
                           f"the parts there")
    print(f"obrin: library {lib_dir}: clearing a corner library of the one-folder layout "
          f"(--rebuild)", file=sys.stderr)
    _reset_files(lib_dir)
    path.unlink()


def _build(kit, corner, lib_dir: Path, m: dict, workers, needs: Needs, keep_runs=None) -> "_Builder":
    """Add what `needs` lacks: said first, its folders tried for writing,
    then rppd, nldm, the merged Liberty, csm (a killed build's runs cleared
    first: we hold the lock)."""
    shutil.rmtree(lib_dir / BUILD_DIR, ignore_errors=True)
    b = _Builder(kit, corner, lib_dir, m, workers, keep_runs)
    todo, maybe = b.plan(needs)
    if todo:
        also = f" (and {', '.join(maybe)} if the cells' tables come out different)" if maybe else ""
        print(f"obrin: library {lib_dir}: building {', '.join(todo)}{also}", file=sys.stderr)
        _try_writing(lib_dir, todo + maybe)
    b.rppd(needs.rppd)
    b.prune(needs.nldm)
    b.nldm(needs.nldm)
    b.liberty()
    b.csm(needs.csm)
    b.mismatch(needs.mismatch)
    b.supply(needs.supply)
    b.rppd_mismatch(needs.rppd_mismatch)
    shutil.rmtree(lib_dir / BUILD_DIR, ignore_errors=True)
    return b


def _damaged(lib_dir: Path, m: dict) -> list:
    """(key, why) of every listed entry whose file is missing or not the one listed."""
    from .store import entry_fault
    out = []
    for key, e in sorted(m["entries"].items()):
        try:
            fault = entry_fault(lib_dir, key, e)
        except LibraryError as err:         # a file named outside the library
            fault = str(err)
        if fault:
            out.append((key, fault))
    return out


def _drop(lib_dir: Path, m: dict, key: str, fault: str, needs: Needs) -> Needs:
    """A damaged entry out of the manifest (its file too), and into what the
    build makes again, so the rest of the library is kept."""
    print(f"obrin: library {lib_dir}: entry {key}: {fault}; remaking it", file=sys.stderr)
    e = m["entries"].pop(key)
    write_manifest(lib_dir, m)
    f = Path(e.get("file", ""))
    if e.get("file") and not f.is_absolute() and ".." not in f.parts and (lib_dir / f).is_file():
        (lib_dir / f).unlink()
    kind = e.get("kind")
    cell = e.get("cell")
    size = (float(e["w_um"]), float(e["l_um"])) if kind in ("rppd", "rppd_mm") else None
    # what remaking the entry takes: an nldm entry its cell, a csm also its
    # tables, a mismatch or supply entry also its csm; the merged Liberty nothing (it
    # is made again from the nldm entries)
    more = {"nldm": dict(nldm=cell), "csm": dict(nldm=cell, csm=cell),
            "mm": dict(nldm=cell, csm=cell, mismatch=cell), "supply": dict(nldm=cell, csm=cell, supply=cell),
            "rppd": dict(rppd=size),
            "rppd_mm": dict(rppd_mismatch=size)}.get(kind, {})
    return replace(needs, **{k: tuple(dict.fromkeys([*getattr(needs, k), v])) for k, v in more.items()})


def _try_writing(lib_dir: Path, todo: list) -> None:
    """Every folder the build will write an entry into, tried before any
    ngspice run: a folder that cannot be made or written in, or an entry's
    place taken by a folder, is named now, not after the simulations."""
    from ..files import why
    dirs = {lib_dir, lib_dir / BUILD_DIR} | {lib_dir / k.split("/")[0] for k in todo if "/" in k}
    for d in sorted(dirs):
        probe = d / f".obrin-probe-{os.getpid()}"
        try:
            d.mkdir(parents=True, exist_ok=True)
            probe.touch()
            probe.unlink()
        except OSError as e:
            raise LibraryError(f"library {lib_dir}: cannot write in {d}: {why(e)}; nothing was "
                               f"simulated") from None
    for k in todo:
        suffix = ".npz" if k.startswith("mm/") else \
            ".json" if k.startswith(("csm/", "rppd/", "rppd_mm/", "supply/")) else ".lib"
        target = lib_dir / f"{k}{suffix}"
        if k != "liberty" and target.is_dir():
            raise LibraryError(f"library {lib_dir}: entry {k} cannot be written: {target} is a "
                               f"folder; nothing was simulated")


def _check_rebuildable(lib_dir: Path) -> None:
    """--rebuild clears only a library's own files: a folder without a
    manifest that holds none of them but holds something else is refused."""
    from .store import own_name
    if (lib_dir / MANIFEST).exists():
        return
    names = sorted(p.name for p in lib_dir.iterdir() if p.name != ".lock")
    if names and not any(own_name(n) for n in names):
        read_manifest(lib_dir)          # refuses: not a corner library


def ensure_library(case, lib_dir=None, workers: int | None = None, rebuild: bool = False,
                   kit=None, needs: Needs | None = None, keep_runs=None,
                   netlist: str = "schematic") -> CornerLibrary:
    """The corner library a case needs (case: a loaded case or its path),
    its parts in the library folder lib_dir or runs/lib; see library_for. needs: what
    the caller's question uses (line_needs(case) for a line); default every
    characterised cell (needs_of: `obrin char`). netlist "extracted": the
    cells extracted from the kit's layout (extracted_corner) in a cells'
    part of their own, their NLDM and Liberty only."""
    from ..environment import require
    from ..geometry.case import load_case
    from ..kit.pdk import load_kit
    if not hasattr(case, "corner"):
        case = load_case(case)
    require("char", case.kit)
    kit = kit or load_kit(case.kit)
    kit.check_corner(case.corner.mos, case.corner.res, where=str(case.path))
    lib_dir = Path(lib_dir) if lib_dir else default_lib_dir(kit, case.corner)
    if netlist == "extracted":
        corner = extracted_corner(kit, case.corner, lib_dir)
        return library_for(kit, corner, Needs(nldm=(needs or needs_of(case)).nldm), lib_dir, workers,
                           {"cells"} if rebuild else False, keep_runs)
    if netlist != "schematic":
        raise LibraryError(f"netlist {netlist!r}: one of schematic, extracted")
    return library_for(kit, case.corner, needs or needs_of(case), lib_dir, workers, rebuild,
                       keep_runs)


def withhold(part_dir, reasons: dict, judged=None, judge: str = "judge") -> list:
    """A judge's verdict on a cells' part (part_dir): the cells of `reasons`
    (cell -> why) are left out of its Liberty. The verdict replaces that
    judge's last one for the cells `judged` (default: every cell of the
    part; a cell judged and not in `reasons` is no longer left out by this
    judge) and holds while each cell's tables are the ones judged; another
    judge's verdicts stand. The part's Liberty is written again without
    every cell any judge leaves out, and its manifest says who is out, by
    which judge and why. Returns the cells written."""
    from ..kit.pdk import load_kit
    part_dir = Path(part_dir)
    with locked(part_dir):
        m = read_manifest(part_dir)
        if m is None or m.get("part") != "cells":
            raise LibraryError(f"library {part_dir}: not a cells' part (no {MANIFEST} of one)")
        unknown = sorted(c for c in reasons if f"nldm/{c}" not in m["entries"])
        if unknown:
            raise LibraryError(f"library {part_dir}: cannot leave out {', '.join(unknown)}: no such cell in it")
        judged = set(m["cells"]["nldm"] if judged is None else judged) | set(reasons)
        verdicts = dict(m.get("withheld") or {})
        kept = {c: w for c, w in verdicts.get(judge, {}).items() if c not in judged}
        kept.update({c: {"why": str(why), "nldm_sha256": m["entries"][f"nldm/{c}"]["sha256"]}
                     for c, why in reasons.items()})
        verdicts[judge] = dict(sorted(kept.items()))
        m["withheld"] = {j: v for j, v in sorted(verdicts.items()) if v}
        kit = load_kit(m.get("kit", {}).get("name", "sg13g2"))
        b = _Builder(kit, corner_from_json(m["corner"]), part_dir, m, workers=1)
        b.liberty()
        write_manifest(part_dir, m)
        return list(m["entries"]["liberty"]["cells"])


def nldm_tables(lib, cells) -> LibraryData:
    """Every cell of `cells` as characterised in the library's cells' part
    (its nldm entries, a cell left out of the Liberty included): what a
    judge of the part reads."""
    from ..liberty.reader import read_liberty_tables
    part = lib.parts["cells"]
    if not cells:
        raise LibraryError(f"library {part.path}: no cell to read")
    data = None
    for c in cells:
        e = part.manifest["entries"].get(f"nldm/{c}")
        if e is None:
            raise LibraryError(f"library {part.path}: no nldm entry of {c}")
        one = read_liberty_tables(entry_path(part.path, f"nldm/{c}", e), [c])
        if data is None:
            data = one
        else:
            data.cells[c] = one.cells[c]
    return data


def extracted_corner(kit, corner, lib_dir):
    """`corner` with the nine cells extracted from the kit's layout and each
    matched to its CDL by LVS (obrin.kit.extract), written into the library
    folder's <kit>_extracted/: made again on each call (a few seconds), so a
    changed layout or extraction changes the file whose sha256 the part's
    corner records, and the part is made again."""
    from ..kit.extract import extracted_netlist
    path = extracted_netlist(kit, list(CELLS), Path(lib_dir) / f"{kit.name}_extracted")
    return replace(corner, netlist=str(path))


def open_library(lib_dir, kit=None, corner=None) -> CornerLibrary:
    """A library as it is, built by someone else: refused when stale,
    incomplete or corrupt; nothing is built. lib_dir: a library folder and
    the corner whose two parts to read, or one part's own folder (corner
    None: the part alone, at the part's corner)."""
    from ..kit.pdk import load_kit
    lib_dir = Path(lib_dir)
    if not lib_dir.is_dir():
        raise LibraryError(f"library {lib_dir}: no such folder")
    if (lib_dir / MANIFEST).exists():
        m = read_manifest(lib_dir)
        if m.get("part") not in PARTS:
            _refuse_old_layout(lib_dir, rebuild=False)
        if corner is not None:
            raise LibraryError(f"library {lib_dir} is the {m['part']} part of {m['corner'].get('name')}, "
                               f"not a library folder holding the parts of {corner.name}")
        kit = kit or load_kit(m.get("kit", {}).get("name", "sg13g2"))
        part_c = corner_from_json(m["corner"])
        lib = CornerLibrary(lib_dir, part_c, kit)
        _open_part(lib, m["part"], lib_dir, part_c)
        return lib
    if corner is None:
        raise LibraryError(f"library {lib_dir} holds no {MANIFEST}: a library folder; name the corner "
                           f"whose parts to read, or one part's folder")
    kit = kit or load_kit()
    lib = CornerLibrary(lib_dir, corner, kit)
    for part in PARTS:
        d = part_dir(lib_dir, kit, corner, part)
        if not (d / MANIFEST).exists():
            raise LibraryError(f"library {lib_dir}: no {part} part of {corner.name} ({d} holds no "
                               f"{MANIFEST}); `obrin char CASE` builds it")
        _open_part(lib, part, d, part_corner(corner, part))
    return lib


def _open_part(lib: CornerLibrary, part: str, lib_dir: Path, corner) -> None:
    with locked(lib_dir):
        m = read_manifest(lib_dir)
        if m is None:
            raise LibraryError(f"library {lib_dir}: empty (no {MANIFEST})")
        why = stale_reason(stamps_of(m), current_stamps(lib.kit))
        if why:
            raise LibraryError(f"library {lib_dir} is stale ({why}); `obrin char CASE` rebuilds it")
        if m["corner"] != corner_json(corner) or m.get("part") != part:
            raise LibraryError(f"library {lib_dir} holds the {m.get('part')} part of "
                               f"{m['corner'].get('name')}, not the {part} part of {corner.name}")
        verify_entries(lib_dir, m)
        load_part(lib, part, lib_dir, corner, m)
