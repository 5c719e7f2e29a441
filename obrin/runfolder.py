"""A run folder: one run's outputs, and whether that run finished.

A run writes into a stage, `.obrin-stage-<pid>` inside its folder, never
into the folder itself: the previous result stays whole and readable while
the new one is made. At its end the run swaps: the previous run's outputs
(the names its manifest lists, nothing else) go, the stage's names move into
the folder, and run.json, the run manifest, is rewritten whole (state
"complete", the names this run wrote). The swap is journalled in run.json
(state "swapping") first, so a kill during it is finished by the next run.

A run removes nothing it did not write: a name in the folder that no
finished run there listed (the user's notes, another command's folder) is
left alone, and a run that would write over such a name is refused before
it starts, naming it. A folder holding another command's result is
refused too. A run that fails or is stopped removes its stage; one killed
outright leaves its stage, which the next run in the folder removes (run
manifests in stages say incomplete: not a result).

While a run lives it holds its folder (flock on the folder itself, shared
with its forked pool workers and released when the last of them dies, so a
killed run leaves no stale lock): a second run into the same folder is
refused, and a folder never mixes two runs.
"""
from __future__ import annotations

import fcntl
import json
import os
import shutil
import socket
import sys
from datetime import datetime, timezone
from pathlib import Path

from . import ObrinError
from .files import STAGE_PREFIX, WriteRefused, why, write_whole

MANIFEST = "run.json"
FORMAT = "obrin-run-2"
# run manifests of earlier OBRIN versions: a complete one lists its outputs
FORMATS = ("obrin-run-1", FORMAT)
STAGE = STAGE_PREFIX
TRASH = ".obrin-trash-"
PROBE = ".obrin-probe-"


class RunFolderError(ObrinError):
    pass


def _now() -> str:
    return datetime.now(timezone.utc).strftime("%Y-%m-%dT%H:%M:%SZ")


def read_manifest(run_dir) -> dict | None:
    """The run manifest, or None when the folder has none (or it is not one
    OBRIN wrote whole: a manifest is renamed into place, never cut)."""
    try:
        m = json.loads((Path(run_dir) / MANIFEST).read_text())
    except (OSError, UnicodeDecodeError, ValueError):
        return None
    return m if isinstance(m, dict) and m.get("format") in FORMATS else None


def read_run(run_dir) -> dict:
    """The manifest of a finished run; a folder with no manifest or one that
    says incomplete is refused: its files are not a result."""
    run_dir = Path(run_dir)
    m = read_manifest(run_dir)
    if m is None:
        killed = _stages(run_dir)
        also = (f" (a run that did not finish left {', '.join(p.name for p in killed)}; the next "
                f"run there removes it)") if killed else ""
        raise RunFolderError(f"{run_dir / MANIFEST}: no run manifest: {run_dir} holds no finished "
                             f"OBRIN run{also}")
    if m.get("state") == "swapping":
        raise RunFolderError(f"{run_dir / MANIFEST}: the run there ({_who(m)}) stopped while it "
                             f"replaced the previous result; the next OBRIN run in the folder "
                             f"finishes that")
    if m.get("state") != "complete":
        raise RunFolderError(f"{run_dir / MANIFEST}: the run there ({_who(m)}) did not finish "
                             f"(state {m.get('state')!r}): its files are not a result; run it again")
    return m


def _who(m: dict) -> str:
    case = f", case {m['case']}" if m.get("case") else ""
    return f"`{m.get('command')}`{case}, pid {m.get('pid')}, started {m.get('started')}"


def _names(m: dict, key: str) -> set:
    """A manifest's list of plain names (anything with a path in it is ignored)."""
    v = m.get(key)
    if not isinstance(v, list):
        return set()
    return {n for n in v if isinstance(n, str) and n and "/" not in n and n not in (".", "..")}


def _internal(name: str) -> bool:
    """Names the run folder itself keeps: never a run's output, never the user's."""
    return (name == MANIFEST or name == MANIFEST + ".part" or name.startswith(STAGE)
            or name.startswith(TRASH) or name.startswith(PROBE))


def _stages(run_dir: Path) -> list:
    try:
        return sorted(p for p in Path(run_dir).iterdir() if p.name.startswith(STAGE))
    except OSError:
        return []


def _remove(path: Path) -> None:
    if path.is_dir() and not path.is_symlink():
        shutil.rmtree(path)
    else:
        path.unlink(missing_ok=True)


def _shown(names) -> str:
    names = sorted(names)
    return ", ".join(names[:8]) + (f" and {len(names) - 8} more" if len(names) > 8 else "")


class RunFolder:
    """`with RunFolder(path, "obrin line", case="line4", ours=...) as f:` holds
    the folder (made if missing); f.begin() makes the stage, f.work, that
    the run writes into; f.complete() swaps the stage's outputs in for the
    previous run's and marks the run finished; f.final(p) is where a path in
    the stage lies after the swap. Leaving the block by an exception
    removes the stage (and the folder, if this run made it and nothing else
    came into it); the previous result is never touched before the swap.

    ours(name): whether a name is one an OBRIN run of this kind may write
    (a name in the folder that it matches and no finished run there wrote
    is refused at begin(): the run would write over it)."""

    def __init__(self, path, command: str, case: str | None = None, ours=lambda name: False,
                 **info):
        self.path = Path(path)
        self.command, self.case, self.ours, self.info = command, case, ours, info
        self.made = False
        self.manifest = None
        self.work: Path | None = None
        self._stage: Path | None = None      # the stage's path, kept for final() after the swap
        self._previous: set = set()
        self._fd = None

    # ------------------------------------------------------------- holding
    def __enter__(self) -> "RunFolder":
        self.made = not self.path.exists()
        try:
            self.path.mkdir(parents=True, exist_ok=True)
        except OSError as e:
            raise RunFolderError(f"cannot make run folder {self.path}: {why(e)}") from None
        try:
            self._fd = os.open(self.path, os.O_RDONLY | os.O_DIRECTORY)
        except OSError as e:
            raise RunFolderError(f"cannot open run folder {self.path} ({e.strerror})") from None
        try:
            fcntl.flock(self._fd, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            os.close(self._fd)
            self._fd = None
            raise RunFolderError(f"run folder {self.path} is in use by another OBRIN run"
                                 f"{self._holder()}: wait for it to end or choose another "
                                 f"folder") from None
        try:
            self._probe()
            self._recover()
        except BaseException as e:
            self.__exit__(type(e), e, None)
            raise
        return self

    def __exit__(self, kind, e, tb):
        try:
            if e is not None:
                self.abandon()
        finally:
            if self._fd is not None:
                os.close(self._fd)
                self._fd = None
        return False

    def _holder(self) -> str:
        """Who holds the folder, from the live run's stage manifest."""
        for st in reversed(_stages(self.path)):
            m = read_manifest(st)
            if m is not None:
                return f" ({_who(m)})"
        return ""

    # ------------------------------------------------------------- a run
    def _listing(self) -> set:
        return {p.name for p in self.path.iterdir()}

    def _write(self, where: Path) -> None:
        try:
            write_whole(where / MANIFEST, json.dumps(self.manifest, indent=1) + "\n")
        except WriteRefused as e:
            raise RunFolderError(f"run folder {self.path}: {e}") from None

    def _probe(self) -> None:
        """A folder the run cannot write in is named before anything runs (as
        root, permission bits do not stop writes; a read-only mount does)."""
        probe = self.path / f"{PROBE}{os.getpid()}"
        try:
            probe.touch()
            probe.unlink()
        except OSError as e:
            raise RunFolderError(f"cannot write in run folder {self.path}: {why(e)}") from None

    def _recover(self) -> None:
        """With the folder held, what dead runs left: a swap stopped half-way
        is finished, their stages and trash go (only those names)."""
        try:
            m = read_manifest(self.path)
            if m is not None and m.get("state") == "swapping":
                _roll_forward(self.path, m)
            for p in sorted(self.path.iterdir()):
                if p.name.startswith(STAGE) or p.name.startswith(TRASH):
                    _remove(p)
        except OSError as e:
            raise RunFolderError(f"run folder {self.path}: cannot clear what a stopped run left "
                                 f"({e.filename or 'files'}): {why(e)}") from None

    def previous_outputs(self) -> set:
        """The names the folder's finished run wrote (its manifest's list)."""
        prev = read_manifest(self.path)
        if prev is None or prev.get("state") != "complete":
            return set()
        return _names(prev, "outputs")

    def _same_question(self, prev: dict) -> None:
        """A finished result is replaced only by a run of the same case file
        (a case of the same name from another file goes elsewhere), and a
        checked one not by an answer only: each is refused, named."""
        a, b = prev.get("case_path"), self.info.get("case_path")
        if a and b and Path(a).resolve() != Path(b).resolve():
            raise RunFolderError(f"run folder {self.path} holds the result of case {prev.get('case')} "
                                 f"from {a}; this run's case {self.case} is from {b}: choose another "
                                 f"folder (--run-dir) or name the case apart")
        if prev.get("check") is True and self.info.get("check") is False:
            raise RunFolderError(f"run folder {self.path} holds a checked result ({_who(prev)}); an "
                                 f"answer-only run (--no-check) would replace it: choose another folder")

    def _not_a_library(self) -> None:
        """A corner library's folder (a part's, or the folder of parts) is the
        libraries', never a run's: refused, named (obrin sweep --run-dir
        runs/lib wrote its files among the parts)."""
        def library(d: Path) -> bool:
            try:
                return str(json.loads((d / "manifest.json").read_text()).get("format", "")).startswith(
                    "obrin-library")
            except (OSError, ValueError, AttributeError):
                return False
        if library(self.path) or any(library(d) for d in self.path.iterdir() if d.is_dir()):
            raise RunFolderError(f"run folder {self.path} is a corner library's folder (it holds a "
                                 f"library's manifest.json): choose another folder for `{self.command}`")

    def begin(self) -> None:
        """Refuse a folder this run would take from someone, then make the
        stage and write this run's manifest there (incomplete)."""
        self._not_a_library()
        prev = read_manifest(self.path)
        if prev is not None and prev.get("state") == "complete" and prev.get("command") != self.command:
            raise RunFolderError(f"run folder {self.path} holds the result of {_who(prev)}: "
                                 f"`{self.command}` would replace it; choose another folder")
        if prev is not None and prev.get("state") == "complete":
            self._same_question(prev)
        self._previous = self.previous_outputs()
        foreign = {n for n in self._listing() - self._previous
                   if not _internal(n) and (self.ours(n) or n.endswith(".part"))}
        tree = (prev or {}).get("tree") or {}
        for n in sorted(self._previous):
            if n in tree and (self.path / n).is_dir():
                foreign |= {f"{n}/{f}" for f in set(_files_under(self.path / n)) - set(tree[n])}
        if foreign:
            raise RunFolderError(f"run folder {self.path} holds {_shown(foreign)}, which no finished "
                                 f"OBRIN run there lists as its own: this run would write over "
                                 f"{'them' if len(foreign) > 1 else 'it'}; move "
                                 f"{'them' if len(foreign) > 1 else 'it'} away or choose another "
                                 f"folder")
        self.work = self._stage = self.path / f"{STAGE}{os.getpid()}"
        try:
            self.work.mkdir()
        except OSError as e:
            raise RunFolderError(f"run folder {self.path}: cannot make {self.work.name}: {why(e)}") from None
        self.manifest = {"format": FORMAT, "state": "incomplete", "command": self.command,
                         "case": self.case, "argv": sys.argv[1:] if sys.argv else [],
                         "started": _now(), "pid": os.getpid(), "host": socket.gethostname(),
                         **self.info}
        self._write(self.work)

    def final(self, p):
        """Where a path written into the stage lies once the run is complete."""
        p = Path(p)
        if self._stage is None or not p.is_relative_to(self._stage):
            return p
        return self.path / p.relative_to(self._stage)

    def complete(self, files: dict | None = None, **info) -> None:
        """Swap the stage's outputs in for the previous run's and mark the
        run finished: run.json lists the names this run wrote."""
        m = self.manifest
        m.update(info)
        new = {p.name for p in self.work.iterdir()} - {MANIFEST}
        taken = {n for n in new & (self._listing() - self._previous) if not _internal(n)}
        if taken:
            raise RunFolderError(f"run folder {self.path}: {_shown(taken)} appeared there while "
                                 f"this run was making {'them' if len(taken) > 1 else 'it'}; "
                                 f"nothing was replaced")
        (self.work / MANIFEST).unlink(missing_ok=True)
        m["outputs"] = sorted(new)
        # every file inside an output folder: the next run removes that folder
        # whole, so a file a user puts there is found and refused, not lost
        m["tree"] = {n: _files_under(self.work / n) for n in sorted(new) if (self.work / n).is_dir()}
        if files:
            m["files"] = {k: _rel(self.path, self.final(v)) for k, v in files.items()}
        m["finished"] = _now()
        m.update(state="swapping", stage=self.work.name, replaces=sorted(self._previous))
        try:
            self._write(self.path)
            _roll_forward(self.path, m)
        except OSError as e:
            raise RunFolderError(f"run folder {self.path}: cannot swap in this run's "
                                 f"{e.filename or 'files'}: {why(e)}") from None
        self.work = None

    def abandon(self) -> None:
        """After a failure or a stop: the stage goes; a folder this run made
        goes too if nothing else came into it. The previous result stays."""
        if self.work is not None:
            shutil.rmtree(self.work, ignore_errors=True)
            self.work = None
        if self.made:
            try:
                self.path.rmdir()
            except OSError:
                pass        # something else is in it now: it stays


def _files_under(folder: Path) -> list:
    """Every file and link under a folder, relative to it (sorted)."""
    out = []
    for root, dirs, files in os.walk(folder):
        for f in files + [d for d in dirs if os.path.islink(os.path.join(root, d))]:
            out.append(os.path.relpath(os.path.join(root, f), folder))
    return sorted(out)


def _roll_forward(run_dir: Path, m: dict) -> None:
    """The swap journalled in m (state "swapping"), done or finished: the
    previous outputs to a trash folder, the stage's names into the folder,
    the manifest marked complete, trash and stage removed. Each step is
    safe to repeat after a kill."""
    stage = run_dir / str(m.get("stage", ""))
    if not str(m.get("stage", "")).startswith(STAGE):
        raise RunFolderError(f"{run_dir / MANIFEST}: a swap that names no stage")
    trash = run_dir / f"{TRASH}{stage.name[len(STAGE):]}"
    new, old = _names(m, "outputs"), _names(m, "replaces")
    for n in sorted(old):
        here = run_dir / n
        # a name both runs write is the old one while the stage still holds the new
        if os.path.lexists(here) and (n not in new or os.path.lexists(stage / n)):
            trash.mkdir(exist_ok=True)
            os.rename(here, trash / n)
    for n in sorted(new):
        if os.path.lexists(stage / n):
            os.rename(stage / n, run_dir / n)
    for k in ("stage", "replaces"):
        m.pop(k, None)
    m["state"] = "complete"
    write_whole(run_dir / MANIFEST, json.dumps(m, indent=1) + "\n")
    for p in (trash, stage):
        if p.exists():
            shutil.rmtree(p)


def _rel(root: Path, p) -> str:
    p = Path(p)
    try:
        return p.relative_to(root).as_posix()
    except ValueError:
        return str(p)
