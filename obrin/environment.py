"""What a command needs on this machine, looked for before any simulation
starts: the tools on PATH and the kit's files under $PDK_ROOT.

    obrin line             ngspice, the kit; OpenSTA (`sta`) unless --no-check
    obrin line --no-check  ngspice (the corner library's stamps ask its
                           version), the kit
    obrin char, bench,     ngspice, the kit
    sweep
    obrin check            ngspice and the kit, for a SPEF given with a case
                           only (the corner library's stamps ask ngspice's
                           version and hash the kit's files); a case needs
                           the kit; a SPEF or Liberty alone needs neither
    obrin char --netlist   Magic and netgen too (the cells extracted from the
      extracted            kit's GDS and compared with its CDL), asked for
                           when the extraction starts, before any ngspice run

Yosys is run by no command: only the tests use it (tests/test_yosys.py,
test_liberty.py, test_charz.py), and obrin.synth names it when it is missing.

Each missing piece is one sentence naming what and where; all of them are
said at once, so one look at the machine finds every gap.

A write the machine refuses is turned into a sentence in obrin.files.
This module is part of the bottom layer: it reads the kit (obrin.kit.pdk)
and imports nothing above it.
"""
from __future__ import annotations

import os
import shutil
from pathlib import Path

from . import ObrinError
from .kit.pdk import KIT_DIRS, KitError, kit_files, load_kit

TOOLS = {   # executable: (name, what OBRIN does with it)
    "ngspice": ("ngspice", "OBRIN runs every characterisation and reference simulation with it"),
    "sta": ("OpenSTA ('sta')", "`obrin line` checks the line's timing with it (--no-check does not)"),
    "yosys": ("Yosys", "OBRIN's tests read and map its Liberty with it"),
    "magic": ("Magic", "OBRIN extracts the kit's cells from their layout with it"),
    "netgen": ("netgen", "OBRIN compares each extracted cell with the kit's CDL with it"),
}
COMMANDS = {"line": ("ngspice", "sta"), "line --no-check": ("ngspice",), "char": ("ngspice",),
            "bench": ("ngspice",), "sweep": ("ngspice",), "mc": ("ngspice",), "size": ("ngspice",),
            "check": ("ngspice",)}


class EnvironmentMissing(ObrinError):
    """A tool or kit file a command needs is not on this machine."""


def tool_path(name: str) -> str:
    """The executable `name` on PATH (what OBRIN runs), or an error naming it."""
    path = shutil.which(name)
    if path is None:
        raise EnvironmentMissing(_missing_tool(name))
    return path


def _missing_tool(exe: str) -> str:
    name, use = TOOLS.get(exe, (exe, "OBRIN runs it"))
    return (f"{name} is not on PATH ({os.environ.get('PATH', '')}): {use}; install it or put its "
            f"folder on PATH")


_KIT_OK = set()     # (kit, $PDK_ROOT) found whole in this process


def kit_problem(kit_name: str = "sg13g2") -> str | None:
    """Why the kit cannot be used (one sentence), or None: $PDK_ROOT set, the
    kit folder under it, every file OBRIN reads from it (the corner model
    files and all they include, .spiceinit and the OSDI models it loads, the
    stdcell netlist and LEFs, the shipped Liberty whose header is read)."""
    if kit_name not in KIT_DIRS:
        return None         # not the machine's fault: the case file's kit is named where it is read
    root = os.environ.get("PDK_ROOT")
    if (kit_name, root) in _KIT_OK:
        return None
    if not root:
        return "PDK_ROOT is not set: it must name the folder that holds ihp-sg13g2 (the IHP kit)"
    if not Path(root).is_dir():
        return f"PDK_ROOT={root} is not a folder: it must name the folder that holds ihp-sg13g2"
    kit_dir = Path(root) / KIT_DIRS[kit_name]
    if not kit_dir.is_dir():
        return f"the IHP kit is not under PDK_ROOT: {kit_dir} is missing"
    try:
        files = kit_files(load_kit(kit_name))
    except KitError as e:
        return f"the kit is incomplete: {e}"
    gone = [str(f) for f in files if not Path(f).is_file()]
    if gone:
        return f"the kit is incomplete: {', '.join(gone)} {'is' if len(gone) == 1 else 'are'} missing"
    _KIT_OK.add((kit_name, root))
    return None


def missing(command: str, kit: str = "sg13g2") -> list:
    """One sentence per thing `command` (a key of COMMANDS) needs and lacks."""
    out = [_missing_tool(t) for t in COMMANDS[command] if shutil.which(t) is None]
    k = kit_problem(kit)
    if k:
        out.append(k)
    return out


def require(command: str, kit: str = "sg13g2") -> None:
    """Refuse, before anything runs, when `command` lacks a tool or kit file."""
    gaps = missing(command, kit)
    if gaps:
        raise EnvironmentMissing(f"`obrin {command}` cannot run on this machine:\n  "
                                 + "\n  ".join(gaps))



# what a committed report's figures depend on, for its "with uncommitted changes"
RESULT_INPUTS = ("obrin", "spec.toml", "unmet.toml", "pyproject.toml", "tests/cases")


def run_context(command: str) -> str:
    """One line a committed report carries: when, the commit (and whether
    the checkout had uncommitted changes), the command, cores and load."""
    import subprocess
    from datetime import datetime, timezone
    repo = Path(__file__).resolve().parents[1]
    try:
        commit = subprocess.run(["git", "-C", str(repo), "rev-parse", "--short", "HEAD"],
                                capture_output=True, text=True).stdout.strip() or "unknown"
        # dirty: a change to what makes a result (the code, the spec, the cases), not
        # to the reports being made again or the docs
        dirty = subprocess.run(["git", "-C", str(repo), "status", "--porcelain", "--untracked-files=no",
                                "--", *RESULT_INPUTS],
                               capture_output=True, text=True).stdout.strip()
    except OSError:
        commit, dirty = "unknown", ""
    cores = len(os.sched_getaffinity(0)) if hasattr(os, "sched_getaffinity") else os.cpu_count()
    load = ", ".join(f"{x:.1f}" for x in os.getloadavg())
    return (f"Made {datetime.now(timezone.utc):%Y-%m-%d %H:%M} UTC at commit {commit}"
            + (" (with uncommitted changes)" if dirty else "") + f" by `{command}`, on {cores} "
            f"cores at load {load} (1, 5, 15 min).")
