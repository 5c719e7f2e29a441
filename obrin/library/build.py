"""Building a corner library: what is missing, and the ngspice runs that
make it (what a case needs and each entry's recipe: obrin.library.needs;
the builder of each kind of entry: obrin.library.builder; here, each part
planned, locked, made fresh when stale, its damaged entries remade, and a
library opened as it is). A corner's library is two parts of a library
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

import os
import shutil
import sys
from dataclasses import replace
from pathlib import Path

from ..charz.cells import CELLS
from ..liberty.model import LibraryData
from .stamps import current_stamps, ngspice_exe, stale_reason
from .store import (BUILD_DIR, MANIFEST, PARTS, CornerLibrary, EntryError, LibraryError, corner_from_json,
                    corner_json, entry_path, load_part, locked, part_corner, part_dir, read_manifest,
                    stamps_of, verify_entries, write_manifest)
from .needs import Needs, _needs_any, default_lib_dir, needs_of, part_needs
from .builder import _Builder, _fresh_manifest, _reset, _reset_files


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
    matched to its CDL by LVS (obrin.layout.extract), written into the library
    folder's <kit>_extracted/: made again on each call (a few seconds), so a
    changed layout or extraction changes the file whose sha256 the part's
    corner records, and the part is made again."""
    from ..layout.extract import extracted_netlist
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
