"""A corner library on disk: its parts, their manifests and entries, and
reading them back.

A corner's models split where the physics splits: the cells' NLDM tables,
Liberty, current-source models and their mismatch draws depend on the MOS
section, temperature and supply; the rppd's R, body C and mismatch draws on
the resistor section and temperature. A library folder (default runs/lib)
holds one folder per part, each shared by every corner it serves:

    <kit>_<mos>_<T>C_<V>V/    the cells' part (mos_tt_27C_1.2V: every res section)
    <kit>_<res>_<T>C/         the rppd's part (res_typ_27C: every MOS section and supply)

Layout of a part folder:

    manifest.json        stamps (format, the part's corner, kit file and
                         template hashes, ngspice version) and every entry's
                         file and sha256
    obrin_<corner>.lib   the Liberty of every characterised cell (what STA reads)
    nldm/<cell>.lib      one cell's NLDM tables, as characterised
    csm/<cell>.json      one cell's current-source model
    mm/<cell>.npz        its mismatch draws
    supply/<cell>.json   its supply tables (what each stage draws from VDD)
    rppd/w<W>_l<L>.json  one rppd size's R and body C
    rppd_mm/w<W>_l<L>.json  its mismatch draws
    build/<pid>-<n>/     ngspice run folders of a build in progress (removed
                         after it; a killed build's are removed by the next)

An entry's file is renamed into place whole before the manifest lists it,
so a listed entry is complete unless something else changed it: its hash
says so.
"""
from __future__ import annotations

import errno
import fcntl
import json
import os
import sys
import time
from contextlib import contextmanager
from dataclasses import dataclass, field, replace
from pathlib import Path

from .. import ObrinError
from ..files import write_whole
from ..kit.corner import Corner
from ..liberty.writer import liberty_name
from .stamps import sha256_file

MANIFEST = "manifest.json"
LOCK = ".lock"
BUILD_DIR = "build"
ENTRY_DIRS = ("nldm", "csm", "rppd", "mm", "rppd_mm", "supply")
RPPD_FORMAT = "obrin-rppd-1"
PARTS = ("cells", "rppd")
# what each part serves, said in its manifest
SERVES = {"cells": "every corner of this MOS section, temperature and supply, whatever its "
                   "resistor section",
          "rppd": "every corner of this resistor section and temperature, whatever its MOS "
                  "section and supply"}


class LibraryError(ObrinError):
    pass


def library_name(kit, corner) -> str:
    return f"{kit.name}_{corner.name}"


def part_corner(corner, part: str):
    """The corner a part's runs are made at: the sections it does not read left out."""
    if part == "cells":
        return replace(corner, res=None)
    if part == "rppd":
        return replace(corner, mos=None, vdd=None, netlist=None)
    raise ValueError(f"no library part {part!r}")


def part_dir(root, kit, corner, part: str) -> Path:
    """Where a corner's part lives in the library folder `root`."""
    return Path(root) / library_name(kit, part_corner(corner, part))


def part_of(key: str) -> str:
    """The part an entry key belongs to."""
    return "rppd" if key.startswith(("rppd/", "rppd_mm/")) else "cells"


def liberty_file_name(kit, corner) -> str:
    return f"obrin_{liberty_name(library_name(kit, corner))}.lib"


def rppd_key(w_um: float, l_um: float) -> str:
    return f"rppd/w{w_um:g}_l{l_um:g}"


def rppd_mm_key(w_um: float, l_um: float) -> str:
    return f"rppd_mm/w{w_um:g}_l{l_um:g}"


def corner_json(corner) -> dict:
    out = {"name": corner.name, "mos": corner.mos, "res": corner.res,
           "temp_c": float(corner.temp_c), "vdd": None if corner.vdd is None else float(corner.vdd)}
    if corner.netlist:          # the cells' own netlist: its file and what it held
        out["netlist"] = str(corner.netlist)
        p = Path(corner.netlist)
        out["netlist_sha256"] = sha256_file(p) if p.is_file() else None
    return out


def corner_from_json(d: dict) -> Corner:
    return Corner(d["mos"], d["res"], float(d["temp_c"]), None if d["vdd"] is None else float(d["vdd"]),
                  d.get("netlist"))


def stamps_of(manifest: dict) -> dict:
    """The manifest's stamps in current_stamps' shape."""
    return {"format": manifest.get("format"), "kit_files": (manifest.get("kit") or {}).get("files"),
            "templates": manifest.get("templates"), "ngspice": manifest.get("ngspice")}


# while waiting for a library's lock, say so again this often (s)
LOCK_SAY_EVERY = 60.0
LOCK_POLL = 0.25


def lock_holder(fd: int) -> str:
    """Who holds a library's lock, from what the holder wrote into the lock
    file when it took it: pid, command and since when."""
    try:
        d = json.loads(os.pread(fd, 4096, 0).decode())
        since = float(d["since"])
        return (f"pid {int(d['pid'])} ({d['command']}), holding it since "
                f"{time.strftime('%Y-%m-%d %H:%M:%S', time.localtime(since))} "
                f"({time.time() - since:.0f} s ago)")
    except (OSError, ValueError, KeyError, TypeError):
        return "a process that wrote no name into the lock file"


# how a folder refuses to be written: a read-only mount, a folder the user
# may not write
READ_ONLY = (errno.EROFS, errno.EACCES, errno.EPERM)


def _open_lock(lib_dir: Path) -> int:
    """The lock file opened for writing (made if missing), as a build takes
    it: the one place a library's lock file is opened to be held."""
    return os.open(lib_dir / LOCK, os.O_RDWR | os.O_CREAT, 0o644)


@contextmanager
def locked(lib_dir: Path, stream=None):
    """One build of a library at a time, across processes (flock is released
    when its holder dies, so a killed build leaves no stale lock). The holder
    writes its pid, command and start into the lock file; a run that has to
    wait says for whom and since when, and again every LOCK_SAY_EVERY s,
    whether on a terminal or not."""
    stream = stream or sys.stderr
    try:
        fd = _open_lock(lib_dir)
    except OSError as e:
        if e.errno not in READ_ONLY:
            raise LibraryError(f"library {lib_dir}: cannot open {lib_dir / LOCK} ({e.strerror})") from None
        # a library on a read-only mount: nobody builds there, so it is read
        # as it is, locked if its lock file is there, else without (a build
        # is refused when it tries to write)
        try:
            fd = os.open(lib_dir / LOCK, os.O_RDONLY)
        except OSError:
            yield
            return
    try:
        try:
            fcntl.flock(fd, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            t0 = time.monotonic()
            print(f"obrin: library {lib_dir}: waiting for its lock, held by {lock_holder(fd)}",
                  file=stream, flush=True)
            said = t0
            while True:
                time.sleep(LOCK_POLL)
                try:
                    fcntl.flock(fd, fcntl.LOCK_EX | fcntl.LOCK_NB)
                    break
                except BlockingIOError:
                    if time.monotonic() - said >= LOCK_SAY_EVERY:
                        said = time.monotonic()
                        print(f"obrin: library {lib_dir}: still waiting ({said - t0:.0f} s) for its "
                              f"lock, held by {lock_holder(fd)}", file=stream, flush=True)
            print(f"obrin: library {lib_dir}: lock taken after {time.monotonic() - t0:.0f} s of waiting",
                  file=stream, flush=True)
        me = json.dumps({"pid": os.getpid(), "since": time.time(),
                         "command": " ".join([Path(sys.argv[0]).name, *sys.argv[1:]])[:500]})
        try:
            os.ftruncate(fd, 0)
            os.pwrite(fd, me.encode(), 0)
        except OSError:
            pass            # who holds it is a courtesy to a waiter (none on a read-only mount)
        yield
    finally:
        os.close(fd)


def withheld_cells(m: dict) -> dict:
    """cell -> why, of the cells a judge left out of this part's Liberty
    (obrin.library.build.withhold; m["withheld"]: judge -> cell -> verdict)
    whose tables are still the ones judged (the nldm entry's sha256 then); a
    cell made again is judged again. A cell two judges leave out gives both
    reasons."""
    out = {}
    for judge, cells in sorted((m.get("withheld") or {}).items()):
        for cell, w in cells.items():
            e = m["entries"].get(f"nldm/{cell}")
            if e is not None and e.get("sha256") == w.get("nldm_sha256"):
                out[cell] = f"{out[cell]}; {judge}: {w['why']}" if cell in out else f"{judge}: {w['why']}"
    return out


def own_name(name: str) -> bool:
    """Whether a name in a library folder is one a library keeps."""
    return (name in (MANIFEST, LOCK, BUILD_DIR, *ENTRY_DIRS) or name.endswith(".part")
            or (name.startswith("obrin_") and name.endswith(".lib")))


def read_manifest(lib_dir: Path) -> dict | None:
    """The manifest, or None for a folder that holds no library yet. A folder
    with library files but no manifest, or an unreadable manifest, is an error."""
    path = lib_dir / MANIFEST
    if not path.exists():
        names = sorted(p.name for p in lib_dir.iterdir() if p.name not in (LOCK, BUILD_DIR))
        if any(own_name(n) for n in names):
            raise LibraryError(f"library {lib_dir}: {path} is missing but the folder holds "
                               f"{', '.join(names)}: incomplete; --rebuild to make it again")
        if names:
            raise LibraryError(f"library folder {lib_dir} is not empty and holds no {MANIFEST} "
                               f"({', '.join(names[:5])}): not a corner library; choose another "
                               f"folder")
        return None
    try:
        m = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, ValueError) as e:
        raise LibraryError(f"library {lib_dir}: {path} is unreadable ({e}); --rebuild to make "
                           f"it again") from None
    ok = (isinstance(m, dict) and isinstance(m.get("format"), str)
          and isinstance(m.get("entries"), dict) and isinstance(m.get("corner"), dict)
          and all(isinstance(e, dict) and isinstance(e.get("file"), str)
                  and isinstance(e.get("sha256"), str) for e in m["entries"].values()))
    if not ok:
        raise LibraryError(f"library {lib_dir}: {path} is not an OBRIN library manifest "
                           f"(format, corner or entries missing); --rebuild to make it again")
    return m


def write_manifest(lib_dir: Path, m: dict) -> Path:
    e = m["entries"]
    m["cells"] = {k: sorted(v["cell"] for v in e.values() if v.get("kind") == k)
                  for k in ("nldm", "csm")}
    m["rppd"] = sorted([v["w_um"], v["l_um"]] for v in e.values() if v.get("kind") == "rppd")
    return write_whole(lib_dir / MANIFEST, json.dumps(m, indent=1, sort_keys=True) + "\n")


def entry_path(lib_dir: Path, key: str, e: dict) -> Path:
    f = Path(e["file"])
    if f.is_absolute() or ".." in f.parts:
        raise LibraryError(f"library {lib_dir}: entry {key} names {f}, outside the library")
    return lib_dir / f


class EntryError(LibraryError):
    """One entry is missing, damaged or unreadable: `key` names it (a build
    remakes that entry alone)."""

    def __init__(self, key: str, message: str, fault: str = ""):
        super().__init__(message)
        self.key, self.fault = key, fault or message


def entry_fault(lib_dir: Path, key: str, e: dict) -> str | None:
    """Why an entry's file cannot be used as the manifest lists it (missing,
    or not the sha256 listed), None when it can."""
    path = entry_path(lib_dir, key, e)
    if not path.is_file():
        return f"{path} is missing"
    if sha256_file(path) != e["sha256"]:
        return f"{path} does not match the sha256 in {lib_dir / MANIFEST} (changed or cut short)"
    return None


REPAIR = "`obrin char CASE` (or any build) remakes that entry alone"


def verify_entries(lib_dir: Path, m: dict) -> None:
    """Every listed entry's file is there with the manifest's sha256."""
    for key, e in sorted(m["entries"].items()):
        fault = entry_fault(lib_dir, key, e)
        if fault:
            raise EntryError(key, f"library {lib_dir}: entry {key}: {fault}; {REPAIR}", fault)


def write_rppd(path: Path, values, corner) -> Path:
    d = {"format": RPPD_FORMAT, "w_um": values.w_um, "l_um": values.l_um,
         "r_ohm": values.r_ohm, "c_body": values.c_body, "corner": corner_json(corner)}
    return write_whole(path, json.dumps(d, indent=1, sort_keys=True) + "\n")


def read_rppd(path: Path, w_um: float, l_um: float):
    from ..rcnet.rppd import RppdValues
    d = json.loads(path.read_text())
    if d.get("format") != RPPD_FORMAT:
        raise ValueError(f"format {d.get('format')!r}, not {RPPD_FORMAT}")
    v = RppdValues(float(d["w_um"]), float(d["l_um"]), float(d["r_ohm"]), float(d["c_body"]))
    if (v.w_um, v.l_um) != (w_um, l_um):
        raise ValueError(f"holds w={v.w_um:g} l={v.l_um:g} um, its entry says w={w_um:g} l={l_um:g}")
    if not (v.r_ohm > 0 and v.c_body > 0):
        raise ValueError(f"R {v.r_ohm} ohm and body C {v.c_body} F must be positive")
    return v


@dataclass
class LibraryPart:
    """One part of a corner library as read: its folder, the part's corner
    (obrin.kit.corner: the sections it does not read left out), manifest."""
    part: str
    path: Path
    corner: Corner
    manifest: dict
    manifest_sha256: str

    @property
    def manifest_path(self) -> Path:
        return self.path / MANIFEST

    def reference(self) -> dict:
        return {"path": str(self.path), "corner": self.corner.name, "serves": SERVES[self.part],
                "manifest_sha256": self.manifest_sha256}


@dataclass
class CornerLibrary:
    """One corner's cells and rppd values, read back from the parts of the
    library folder `path` that serve the corner."""
    path: Path
    corner: Corner
    kit: object
    parts: dict = field(default_factory=dict)       # "cells" / "rppd" -> LibraryPart
    liberty: object = None            # LibraryData of the merged Liberty
    liberty_path: Path | None = None
    withheld: dict = field(default_factory=dict)    # cell -> why it is left out of the Liberty
    csm: dict = field(default_factory=dict)         # cell -> CsmModel
    built: list = field(default_factory=list)       # entry keys this call built
    rppd_values: dict = field(default_factory=dict)  # (w_um, l_um) -> RppdValues
    mismatch: dict = field(default_factory=dict)     # cell -> CsmMismatch (the CSM's draws)
    supply: dict = field(default_factory=dict)       # cell -> CsmSupply (the CSM's supply tables)
    rppd_mismatch: dict = field(default_factory=dict)  # (w_um, l_um) -> RppdMismatch
    characterised: object = None      # LibraryData of this call's characterisation (keep_runs)

    @property
    def name(self) -> str:
        return library_name(self.kit, self.corner)

    @property
    def manifest(self) -> dict:
        """The parts' manifests read as one: every entry (their keys differ by
        part), the cells and rppd sizes, and the ngspice they were made with."""
        ms = [p.manifest for p in self.parts.values()]
        return {"entries": {k: e for m in ms for k, e in m["entries"].items()},
                "cells": (self.parts["cells"].manifest.get("cells") if "cells" in self.parts
                          else {"nldm": [], "csm": []}),
                "rppd": self.parts["rppd"].manifest.get("rppd", []) if "rppd" in self.parts else [],
                "ngspice": next((m.get("ngspice") for m in ms), None),
                "created": {p: x.manifest.get("created") for p, x in self.parts.items()}}

    def take(self, other: "CornerLibrary") -> None:
        """Another reading's parts and what they hold, added to this one's."""
        self.parts.update(other.parts)
        self.built += [k for k in other.built if k not in self.built]
        if other.liberty is not None:
            self.liberty, self.liberty_path = other.liberty, other.liberty_path
        self.withheld.update(other.withheld)
        for name in ("csm", "rppd_values", "mismatch", "rppd_mismatch", "supply"):
            getattr(self, name).update(getattr(other, name))

    def rppd(self, w_um: float, l_um: float):
        v = self.rppd_values.get((float(w_um), float(l_um)))
        if v is None:
            held = ", ".join(f"{w:g}/{l:g}" for w, l in sorted(self.rppd_values)) or "none"
            where = self.parts["rppd"].path if "rppd" in self.parts else self.path
            raise LibraryError(f"library {where}: no rppd w={w_um:g} um l={l_um:g} um (holds "
                               f"w/l {held}); ensure_library with a case that needs it adds it")
        return v

    def left_out(self, cells) -> str | None:
        """Which of `cells` a judge left out of this corner's Liberty (its model
        missed its gate here: obrin.library.build.withhold), and why; None if none."""
        out = {c: self.withheld[c] for c in dict.fromkeys(cells) if c in self.withheld}
        if not out:
            return None
        return (f"library {self.path} at {self.corner.name} leaves out "
                + "; ".join(f"{c} ({why})" for c, why in out.items()) + ": a model that misses its gate is not used")

    def rppd_of(self, case) -> dict:
        """{(w_um, l_um): RppdValues} of every rppd size the case's ladder uses."""
        return {s: self.rppd(*s) for s in case.rppd_size_set}

    def reference(self) -> dict:
        """What a run folder records of the library it used."""
        return {"library": str(self.path), "corner": corner_json(self.corner),
                "parts": {p: x.reference() for p, x in self.parts.items()},
                "ngspice": self.manifest.get("ngspice"), "built_now": list(self.built),
                "entries": {k: e["sha256"] for k, e in sorted(self.manifest["entries"].items())}}


def _stated(corner: dict) -> dict:
    """An entry's stated corner as compared: temperature and supply as floats."""
    return {k: float(v) if k in ("temp_c", "vdd") and v is not None else v for k, v in corner.items()}


def _parse(lib_dir: Path, key: str, path: Path, read):
    try:
        return read()
    except (OSError, ValueError, KeyError, TypeError, IndexError, ObrinError) as e:
        raise EntryError(key, f"library {lib_dir}: entry {key}: {path} does not parse ({e}); "
                              f"{REPAIR}", f"{path} does not parse ({e})") from None


def load_part(lib: CornerLibrary, part: str, lib_dir: Path, corner, m: dict, built=()) -> CornerLibrary:
    """Read every entry of a part's verified manifest into `lib`; a file that
    does not parse, or holds another corner or cell than its entry says, is
    an error naming it."""
    from ..dcalc.csm import CsmModel
    from ..liberty.reader import read_liberty_tables
    lib.parts[part] = LibraryPart(part, lib_dir, corner, m, sha256_file(lib_dir / MANIFEST))
    lib.built += list(built)
    lib.withheld.update(withheld_cells(m))
    # a current-source model states its sections, temperature and supply
    want_corner = {k: v for k, v in corner_json(corner).items() if k in ("mos", "res", "temp_c", "vdd")}
    for key, e in sorted(m["entries"].items()):
        path = entry_path(lib_dir, key, e)
        kind = e.get("kind")
        if part_of(key) != part:
            raise LibraryError(f"library {lib_dir}: entry {key} in {lib_dir / MANIFEST} belongs to "
                               f"the {part_of(key)} part, not this {part} part")
        if kind in ("nldm", "liberty"):
            cells = [e["cell"]] if kind == "nldm" else list(e.get("cells", []))
            data = _parse(lib_dir, key, path, lambda: read_liberty_tables(path, cells))
            # a Liberty states its corner in its name, temperature and supply
            name = Path(liberty_file_name(lib.kit, corner)).stem
            name = name if kind == "liberty" else f"{name}_{e['cell']}"
            h = data.header
            if (data.name != name or abs(h.nom_temperature - float(corner.temp_c)) > 1e-9
                    or abs(h.nom_voltage - float(corner.vdd)) > 1e-9):
                fault = (f"{path} is library {data.name} at {h.nom_temperature:g} C, {h.nom_voltage:g} V, not "
                         f"{name} at {corner.temp_c:g} C, {corner.vdd:g} V")
                raise EntryError(key, f"library {lib_dir}: entry {key}: {fault}", fault)
            data.corner = corner
            if kind == "liberty":
                lib.liberty, lib.liberty_path = data, path
        elif kind == "csm":
            model = _parse(lib_dir, key, path, lambda: CsmModel.from_json(path))
            if model.cell != e["cell"] or _stated(model.corner) != want_corner:
                fault = f"{path} holds {model.cell} at {model.corner}, not {e['cell']} at {want_corner}"
                raise EntryError(key, f"library {lib_dir}: entry {key}: {fault}", fault)
            lib.csm[model.cell] = model
        elif kind == "rppd":
            v = _parse(lib_dir, key, path, lambda: read_rppd(path, float(e["w_um"]), float(e["l_um"])))
            # an rppd entry states the corner it was measured at (section, temperature)
            got = _parse(lib_dir, key, path, lambda: json.loads(path.read_text()).get("corner") or {})
            here = {k: v_ for k, v_ in corner_json(corner).items() if k in ("mos", "res", "temp_c", "vdd")}
            if _stated({k: x for k, x in got.items() if k in here}) != _stated(here):
                fault = f"{path} was measured at {got}, not at {here}"
                raise EntryError(key, f"library {lib_dir}: entry {key}: {fault}", fault)
            lib.rppd_values[(v.w_um, v.l_um)] = v
        elif kind == "mm":
            from ..dcalc.csm_mismatch import CsmMismatch
            mm = _parse(lib_dir, key, path, lambda: CsmMismatch.load(path))
            if mm.cell != e["cell"]:
                fault = f"{path} holds the draws of {mm.cell}, not {e['cell']}"
                raise EntryError(key, f"library {lib_dir}: entry {key}: {fault}", fault)
            lib.mismatch[mm.cell] = mm
        elif kind == "supply":
            from ..dcalc.csm_supply import CsmSupply
            sup = _parse(lib_dir, key, path, lambda: CsmSupply.from_json(path))
            if sup.cell != e["cell"] or _stated(sup.corner) != want_corner:
                fault = f"{path} holds the supply tables of {sup.cell} at {sup.corner}, not {e['cell']} at {want_corner}"
                raise EntryError(key, f"library {lib_dir}: entry {key}: {fault}", fault)
            lib.supply[sup.cell] = sup
        elif kind == "rppd_mm":
            from ..rcnet.rppd_mismatch import RppdMismatch
            v = _parse(lib_dir, key, path, lambda: RppdMismatch.from_json(path))
            lib.rppd_mismatch[(v.w_um, v.l_um)] = v
        else:
            raise LibraryError(f"library {lib_dir}: entry {key} in {lib_dir / MANIFEST} has "
                               f"unknown kind {kind!r}")
    return lib


def read_current(lib_dir, kit, corner) -> CornerLibrary:
    """A corner's library in the library folder lib_dir, read as it is when
    it is current: both parts there, their stamps the machine's, their corner
    this one, every entry the file its manifest lists. Anything else is a
    LibraryError saying what, with no advice: whether building it is the way
    on depends on whether the folder can be written (unwritable).

    No lock file is opened or made: a read writes nothing, so a complete
    library on a read-only mount is read. A build beside the read changes
    a part only by renaming whole files into place, the manifest last; a
    read that crossed such a rename is meant to fail here (the manifest
    changed while it was read, or an entry no longer has its listed sha256
    after it was parsed) rather than return what the manifest does not
    list, and the caller may read again under the lock (open_library),
    which waits for the build."""
    from .stamps import current_stamps, stale_reason
    lib_dir = Path(lib_dir)
    if not lib_dir.is_dir():
        raise LibraryError(f"library {lib_dir}: no such folder")
    lib = CornerLibrary(lib_dir, corner, kit)
    stamps = None
    for part in PARTS:
        d, pc = part_dir(lib_dir, kit, corner, part), part_corner(corner, part)
        path = d / MANIFEST
        if not path.is_file():
            raise LibraryError(f"library {lib_dir}: no {part} part of {corner.name} ({d} holds no "
                               f"{MANIFEST})")
        before = sha256_file(path)
        m = read_manifest(d)
        stamps = stamps or current_stamps(kit)
        why = stale_reason(stamps_of(m), stamps)
        if why:
            raise LibraryError(f"library {d} is stale ({why})")
        if m["corner"] != corner_json(pc) or m.get("part") != part:
            raise LibraryError(f"library {d} holds the {m.get('part')} part of "
                               f"{m['corner'].get('name')}, not the {part} part of {pc.name}")
        try:
            verify_entries(d, m)
            load_part(lib, part, d, pc, m)
            verify_entries(d, m)        # an entry renamed over while it was parsed
        except EntryError as e:
            raise LibraryError(f"library {d}: entry {e.key}: {e.fault}") from None
        if sha256_file(path) != before or lib.parts[part].manifest_sha256 != before:
            raise LibraryError(f"library {d}: {path} changed while it was read (a build beside "
                               f"this read)")
    return lib


def unwritable(lib_dir, kit, corner) -> str | None:
    """Why a corner's library cannot be built or written in the library
    folder lib_dir (one sentence naming the folder: a read-only mount, a
    folder the user may not write), or None. A part's folder is tried as a
    build tries it, by opening its lock file for writing; so ask only once
    something would have to be built (read_current failed), never on the
    way to reading a complete library. A part not there yet is tried by the
    library folder's write permission (nothing is made to find out)."""
    from ..files import why
    lib_dir = Path(lib_dir)
    refused = {}        # folder -> why, of every part's folder (the one to build is not known here)
    for part in PARTS:
        d = part_dir(lib_dir, kit, corner, part)
        if d.is_dir():
            try:
                os.close(_open_lock(d))
            except OSError as e:
                if e.errno in READ_ONLY:
                    refused[d] = why(e)
        elif lib_dir.is_dir() and not os.access(lib_dir, os.W_OK):
            ro = os.statvfs(lib_dir).f_flag & os.ST_RDONLY
            refused[lib_dir] = "it is on a read-only file system" if ro else "permission denied"
    if not refused:
        return None
    return (f"library folder{'s' if len(refused) > 1 else ''} {' and '.join(map(str, refused))} cannot "
            f"be written: {next(iter(refused.values()))}")
