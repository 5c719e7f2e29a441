"""A run folder: one run's outputs, and whether that run finished.

run.json, the run manifest, is written before any output (state
"incomplete": which command, case, when, pid, and the names the folder held
that are not the run's) and rewritten whole after the last output (state
"complete", the names the run wrote). A folder whose manifest is missing or
says incomplete holds no result: read_run refuses it.

While a run lives it holds its folder (flock on the folder itself, shared
with its forked pool workers and released when the last of them dies, so a
killed run leaves no stale lock): a second run into the same folder is
refused, and a folder never mixes two runs.

Before a run writes anything, the previous run's outputs go: the names its
manifest lists, or, for a run that never finished, every name it did not
find there when it began; and the names OBRIN runs write (for folders from
before manifests). A run that fails or is stopped clears what it wrote.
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
from .files import WriteRefused, why, write_whole

MANIFEST = "run.json"
FORMAT = "obrin-run-1"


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
    return m if isinstance(m, dict) and m.get("format") == FORMAT else None


def read_run(run_dir) -> dict:
    """The manifest of a finished run; a folder with no manifest or one that
    says incomplete is refused: its files are not a result."""
    run_dir = Path(run_dir)
    m = read_manifest(run_dir)
    if m is None:
        raise RunFolderError(f"{run_dir / MANIFEST}: no run manifest: {run_dir} holds no finished "
                             f"OBRIN run")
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


def _remove(path: Path) -> None:
    if path.is_dir() and not path.is_symlink():
        shutil.rmtree(path)
    else:
        path.unlink(missing_ok=True)


class RunFolder:
    """`with RunFolder(path, "obrin line", case="line4", ours=...) as f:` holds
    the folder (made if missing); f.begin() clears the previous run's outputs
    and writes the manifest; f.complete() marks the run finished. Leaving the
    block by an exception after begin() clears what this run wrote (and the
    folder, if this run made it); a stopped run that could not clear (killed)
    leaves its manifest saying incomplete.

    ours(name): whether a name is one an OBRIN run of this kind writes
    (cleared even without a manifest)."""

    def __init__(self, path, command: str, case: str | None = None, ours=lambda name: False,
                 **info):
        self.path = Path(path)
        self.command, self.case, self.ours, self.info = command, case, ours, info
        self.made = False
        self.manifest = None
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
            m = read_manifest(self.path)
            held = f" ({_who(m)})" if m else ""
            raise RunFolderError(f"run folder {self.path} is in use by another OBRIN run{held}: wait "
                                 f"for it to end or choose another folder") from None
        try:
            self._probe()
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

    # ------------------------------------------------------------- a run
    def _listing(self) -> set:
        return {p.name for p in self.path.iterdir()}

    def _write(self) -> None:
        try:
            write_whole(self.path / MANIFEST, json.dumps(self.manifest, indent=1) + "\n")
        except WriteRefused as e:
            raise RunFolderError(f"run folder {self.path}: {e}") from None

    def _probe(self) -> None:
        """A folder the run cannot write in is named before anything runs (as
        root, permission bits do not stop writes; a read-only mount does)."""
        probe = self.path / f".obrin-probe-{os.getpid()}"
        try:
            probe.touch()
            probe.unlink()
        except OSError as e:
            raise RunFolderError(f"cannot write in run folder {self.path}: {why(e)}") from None

    def clear_previous(self) -> None:
        """Remove the previous run's outputs, and its manifest."""
        prev = read_manifest(self.path)
        names = self._listing()
        gone = {n for n in names if self.ours(n) or n.endswith(".part")}
        if prev is not None:
            if prev.get("state") == "complete":
                gone |= _names(prev, "outputs")
            else:
                # a run that never finished: whatever it did not find is its
                gone |= names - _names(prev, "kept")
        gone.discard(MANIFEST)
        try:
            for n in sorted(gone & names):
                _remove(self.path / n)
            if (self.path / MANIFEST).exists():
                (self.path / MANIFEST).unlink()
        except OSError as e:
            raise RunFolderError(f"run folder {self.path}: cannot clear the previous run's "
                                 f"{e.filename or 'files'}: {why(e)}") from None

    def begin(self) -> None:
        """Clear the previous run, then write this run's manifest (incomplete)."""
        self.clear_previous()
        self.manifest = {"format": FORMAT, "state": "incomplete", "command": self.command,
                         "case": self.case, "argv": sys.argv[1:] if sys.argv else [],
                         "started": _now(), "pid": os.getpid(), "host": socket.gethostname(),
                         **self.info, "kept": sorted(self._listing())}
        self._write()

    def complete(self, files: dict | None = None, **info) -> None:
        """Mark the run finished: its outputs listed, state complete."""
        m = self.manifest
        m.update(info)
        m["outputs"] = sorted(self._listing() - _names(m, "kept") - {MANIFEST})
        if files:
            m["files"] = {k: _rel(self.path, v) for k, v in files.items()}
        m["finished"] = _now()
        m["state"] = "complete"
        self._write()

    def abandon(self) -> None:
        """After a failure or a stop: what this run wrote goes, its manifest
        too; a folder this run made goes whole. Before begin(), nothing of
        the previous run is touched."""
        if self.made:
            shutil.rmtree(self.path, ignore_errors=True)
            return
        if self.manifest is None:
            return
        kept = _names(self.manifest, "kept")
        for n in sorted(self._listing() - kept - {MANIFEST}):
            try:
                _remove(self.path / n)
            except OSError:
                pass
        (self.path / MANIFEST).unlink(missing_ok=True)


def _rel(root: Path, p) -> str:
    p = Path(p)
    try:
        return p.relative_to(root).as_posix()
    except ValueError:
        return str(p)
