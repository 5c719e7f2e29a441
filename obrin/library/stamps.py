"""What a corner library was made from: hashes of the kit files ngspice read,
of OBRIN's deck templates, and the ngspice version. A library whose stamps
differ from the machine's is stale: its numbers came from other inputs."""
from __future__ import annotations

import hashlib
import re
import subprocess
from pathlib import Path

from ..kit.pdk import kit_files
from ..spice.run import DECK_DIR, SpiceRunError, ngspice_exe

FORMAT = "obrin-library-2"   # 2: a corner in two parts (cells, rppd), each its own folder


def sha256_file(path) -> str:
    h = hashlib.sha256()
    with open(path, "rb") as f:
        for block in iter(lambda: f.read(1 << 20), b""):
            h.update(block)
    return h.hexdigest()


def _kit_key(kit, path: Path) -> str:
    try:
        return path.resolve().relative_to(kit.root.resolve()).as_posix()
    except ValueError:
        return str(path)


def kit_hashes(kit) -> dict:
    return {_kit_key(kit, p): sha256_file(p) for p in sorted(kit_files(kit), key=str)}


# the deck templates a library's entries are made with (characterisation,
# driver waveform, leakage, CSM, rppd, and the header they share); a check's
# or a question's deck changing leaves the libraries current
LIBRARY_DECKS = ("charz_arc.sp", "csm_ac.sp", "csm_dc.sp", "driver_wave.sp", "header.sp",
                 "leakage_op.sp", "rppd.sp")


def template_hashes() -> dict:
    return {name: sha256_file(DECK_DIR / name) for name in LIBRARY_DECKS}


def ngspice_version() -> str:
    """The version line of the ngspice OBRIN runs (the one on PATH)."""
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
