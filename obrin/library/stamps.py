"""What a corner library was made from: hashes of the kit files ngspice read,
of OBRIN's deck templates, and the ngspice version. A library whose stamps
differ from the machine's is stale: its numbers came from other inputs."""
from __future__ import annotations

import hashlib
import re
import subprocess
from pathlib import Path

from ..kit.pdk import KitError
from ..spice.run import DECK_DIR, SpiceRunError

FORMAT = "obrin-library-1"
# the shipped Liberty whose header (units, thresholds, slew derate) the
# characterisation reads; its tables are not used
HEADER_LIB = "sg13g2_stdcell_typ_1p20V_25C"

_INCLUDE = re.compile(r"^\s*\.(include|inc)\s+['\"]?([^'\"\s]+)", re.I)
_LIB_FILE = re.compile(r"^\s*\.lib\s+['\"]?([^'\"\s]+)['\"]?\s+\S+", re.I)
_OSDI = re.compile(r"^\s*osdi\s+['\"]?([^'\"\s]+)", re.I)


def sha256_file(path) -> str:
    h = hashlib.sha256()
    with open(path, "rb") as f:
        for block in iter(lambda: f.read(1 << 20), b""):
            h.update(block)
    return h.hexdigest()


def _model_includes(path: Path, seen: dict) -> None:
    """path and every file it includes (.include or .lib FILE SECTION),
    recursively, relative to the including file's folder."""
    if path in seen:
        return
    if not path.is_file():
        raise KitError(f"{path}: model file missing")
    seen[path] = None
    for no, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        m = _INCLUDE.match(line) or _LIB_FILE.match(line)
        if not m:
            continue
        name = m.group(m.lastindex)
        inc = (path.parent / name)
        if not inc.is_file():
            raise KitError(f"{path}:{no}: includes {name}, which is missing")
        _model_includes(inc, seen)


def kit_files(kit) -> list:
    """The kit files a library's numbers depend on: the corner model files and
    everything they include, the .spiceinit and the OSDI models it loads, the
    stdcell netlist, the cell LEF, and the shipped Liberty whose header gives
    thresholds."""
    seen = {}
    for top in ("cornerMOSlv.lib", "cornerRES.lib"):
        _model_includes(kit.models_dir / top, seen)
    files = list(seen)
    files.append(kit.spiceinit)
    for no, line in enumerate(kit.spiceinit.read_text(errors="replace").splitlines(), 1):
        m = _OSDI.match(line)
        if m:
            p = Path(m.group(1).replace("$PDK_ROOT", str(kit.root.parent)).replace("$PDK", kit.pdk))
            if not p.is_file():
                raise KitError(f"{kit.spiceinit}:{no}: loads {m.group(1)}, which is missing")
            files.append(p)
    # the cell LEF gives the Liberty's cell areas
    files += [kit.stdcell_spice, kit.cell_lef, kit.shipped_liberty(HEADER_LIB)]
    return files


def _kit_key(kit, path: Path) -> str:
    try:
        return path.resolve().relative_to(kit.root.resolve()).as_posix()
    except ValueError:
        return str(path)


def kit_hashes(kit) -> dict:
    return {_kit_key(kit, p): sha256_file(p) for p in sorted(kit_files(kit), key=str)}


def template_hashes() -> dict:
    return {p.name: sha256_file(p) for p in sorted(DECK_DIR.glob("*.sp"))}


def ngspice_version() -> str:
    """The version line of the ngspice OBRIN runs (the one on PATH)."""
    from ..spice.run import ngspice_exe
    cmd = [ngspice_exe(), "--version"]
    try:
        p = subprocess.run(cmd, capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired) as e:
        raise SpiceRunError(f"'{' '.join(cmd)}' failed: {e}") from None
    for line in (p.stdout + p.stderr).splitlines():
        m = re.search(r"ngspice-\S+.*", line)
        if m:
            return m.group(0).strip()
    raise SpiceRunError(f"'{' '.join(cmd)}' (exit {p.returncode}) printed no ngspice version")


def current_stamps(kit) -> dict:
    return {"format": FORMAT, "kit_files": kit_hashes(kit), "templates": template_hashes(),
            "ngspice": ngspice_version()}


def stale_reason(old: dict, new: dict) -> str | None:
    """Why a manifest's stamps differ from the current ones (None: they match)."""
    if old.get("format") != new["format"]:
        return f"format {old.get('format')!r}, OBRIN writes {new['format']!r}"
    if old.get("ngspice") != new["ngspice"]:
        return f"made with {old.get('ngspice')!r}, this machine runs {new['ngspice']!r}"
    for key, what in (("templates", "deck template"), ("kit_files", "kit file")):
        a, b = old.get(key) or {}, new[key]
        for name in sorted(set(a) | set(b)):
            if name not in b:
                return f"{what} {name} is gone"
            if name not in a:
                return f"{what} {name} is new"
            if a[name] != b[name]:
                return f"{what} {name} changed"
    return None
