"""`obrin check` on a machine that lacks what a check reads, and on a corner
library that cannot be written (issue 18, items 9 and 10).

A check that cannot run is exit 2 with the reason named (ngspice not on
PATH, PDK_ROOT unset or without ihp-sg13g2), never exit 1 (the file's
fault) and never `ok` for a comparison that was not made. A complete library
is read without its lock file, so a read-only one is checked; one that would
need building is refused naming its folder as read-only, not with advice to
build it there.

Read-only is made by chmod when the tests do not run as root; as root, where
permission bits stop no write, by refusing (EROFS) every open for writing of
a file under the copied library, as a read-only mount refuses it: this needs
no mount rights. Either way every open of a lock file under the copy is
recorded, so a read that opens none is seen to open none.
"""
from __future__ import annotations

import errno
import json
import os
import re
import shutil
import stat
import sys
from pathlib import Path

import pytest

from obrin.cli import main

CASES = Path(__file__).parent / "cases"
LINE4 = CASES / "line4"
SPEF = LINE4 / "line4.spef"
AGAINST = "not checked against case line4's extraction"


def run_check(capsys, *args) -> tuple:
    rc = main(["check", *map(str, args)])
    cap = capsys.readouterr()
    return rc, cap.out + cap.err


def assert_not_ok(out: str, *paths) -> None:
    """No ok line for any of paths: a check that did not run is not clean."""
    for p in paths:
        assert not re.search(rf"^{re.escape(str(p))}: ok\b", out, re.M), out


def path_with(tmp_path: Path, **tools) -> Path:
    """A folder for PATH holding python and the named stand-in scripts
    (name -> shell text); no ngspice unless one is named."""
    d = tmp_path / "bin"
    d.mkdir()
    (d / "python").symlink_to(os.path.realpath(sys.executable))
    for name, text in tools.items():
        (d / name).write_text(f"#!/bin/sh\n{text}\n")
        (d / name).chmod(0o755)
    return d


# ------------------------------------------------------------ item 10: the machine

def test_ngspice_not_on_path_is_named_exit_2(corner_lib, tmp_path, monkeypatch, capsys):
    """The library's stamps ask ngspice's version: without ngspice on PATH
    the comparison cannot run. Before the fix: exit 1, the input blamed."""
    bin_dir = path_with(tmp_path)
    monkeypatch.setenv("PATH", str(bin_dir))
    rc, out = run_check(capsys, "--lib-dir", corner_lib.path, LINE4, SPEF)
    assert rc == 2, out
    assert re.search(rf"^{re.escape(str(SPEF))}:1: {AGAINST}: ngspice is not on PATH \({re.escape(str(bin_dir))}\)",
                     out, re.M), out
    assert_not_ok(out, SPEF)
    assert "Traceback" not in out and "internal error" not in out, out


def test_an_ngspice_that_gives_no_version_is_named_exit_2(corner_lib, tmp_path, monkeypatch, capsys):
    """A stand-in ngspice first on PATH that prints no version: the machine's
    fault, named, exit 2 (before the fix: exit 1)."""
    monkeypatch.setenv("PATH", str(path_with(tmp_path, ngspice="exit 1")))
    rc, out = run_check(capsys, "--lib-dir", corner_lib.path, LINE4, SPEF)
    assert rc == 2, out
    assert re.search(rf"^{re.escape(str(SPEF))}:1: {AGAINST}: .*ngspice.* printed no ngspice version", out,
                     re.M), out
    assert_not_ok(out, SPEF)


@pytest.mark.parametrize("pdk_root,reason", [
    (None, r"PDK_ROOT is not set"),
    ("{tmp}/empty", r"the IHP kit is not under PDK_ROOT: {tmp}/empty/ihp-sg13g2 is missing"),
], ids=["unset", "empty"])
def test_a_kit_this_machine_lacks_is_named_exit_2(tmp_path, monkeypatch, capsys, pdk_root, reason):
    """PDK_ROOT unset, or naming a folder without ihp-sg13g2: the case and
    the SPEF given with it each say what is missing, exit 2; the SPEF is not
    `ok` (before the fix: exit 1, the case blamed, the SPEF ok without the
    comparison and without saying so)."""
    if pdk_root is None:
        monkeypatch.delenv("PDK_ROOT", raising=False)
    else:
        (tmp_path / "empty").mkdir()
        monkeypatch.setenv("PDK_ROOT", pdk_root.format(tmp=tmp_path))
    reason = re.escape(reason.format(tmp=tmp_path))
    rc, out = run_check(capsys, "--lib-dir", tmp_path / "nolib", LINE4, SPEF)
    assert rc == 2, out
    assert re.search(rf"^{re.escape(str(LINE4))}:1: not checked against its kit sg13g2: {reason}", out, re.M), out
    assert re.search(rf"^{re.escape(str(SPEF))}:1: {AGAINST}: {reason}", out, re.M), out
    assert_not_ok(out, LINE4, SPEF)
    assert "Traceback" not in out and "internal error" not in out, out


def test_without_the_kit_a_spef_alone_and_an_unknown_kit_are_still_the_files(tmp_path, monkeypatch, capsys):
    """What needs no kit is still checked: a SPEF alone is ok (no comparison
    is claimed), and a case naming a kit OBRIN does not know is the file's
    fault (exit 1), PDK_ROOT set or not."""
    monkeypatch.delenv("PDK_ROOT", raising=False)
    rc, out = run_check(capsys, SPEF)
    assert rc == 0 and out == f"{SPEF}: ok (SPEF, 19 nets)\n", out
    bad = CASES / "bad" / "case" / "kit_unknown.toml"
    rc, out = run_check(capsys, bad)
    assert rc == 1 and "unknown process kit 'nokit'" in out, out


def test_a_spef_given_with_a_case_that_cannot_be_read_is_not_ok(capsys):
    """The case has a fault of its own: the SPEF given with it says it was
    not compared, and is not `ok` (before the fix: ok, silently alone)."""
    bad = CASES / "bad" / "case" / "load_negative.toml"
    rc, out = run_check(capsys, bad, SPEF)
    assert rc == 2, out
    assert re.search(rf"^{re.escape(str(SPEF))}:1: not checked against case {re.escape(str(bad))}: it could "
                     rf"not be read", out, re.M), out
    assert re.search(rf"^{re.escape(str(bad))}:27: ", out, re.M), out
    assert_not_ok(out, SPEF, bad)


def test_a_spef_given_with_several_cases_none_readable_says_it_was_not_compared(capsys):
    """Several case files, none readable: which one is the SPEF's is not
    known (test_check_cmd checks the whole corpus at once this way, exit 1);
    a note and its ok line say the comparison was not made, never a bare ok."""
    bad = [CASES / "bad" / "case" / n for n in ("load_negative.toml", "kit_unknown.toml")]
    rc, out = run_check(capsys, *bad, SPEF)
    assert rc == 1, out
    assert f"{SPEF}:1: note: not checked against a case: none of the 2 case files given could be read" in out, out
    assert f"{SPEF}: ok (SPEF, 19 nets, not compared with a case)\n" in out, out


# ------------------------------------------------------------ item 9: a library that cannot be written

def _files(root: Path) -> dict:
    return {p.relative_to(root).as_posix(): p.read_bytes() for p in sorted(root.rglob("*")) if p.is_file()}


@pytest.fixture
def read_only_lib(corner_lib, tmp_path, monkeypatch):
    """make(damage=None): a copy of the session library's two parts with no
    lock file, `damage(root)` applied, then made read-only; returns (root,
    lock_opens: every open of a lock file under root, as (path, flags))."""
    made = []

    def make(damage=None):
        root = tmp_path / "ro_lib"
        for part in corner_lib.parts.values():
            shutil.copytree(part.path, root / part.path.name, ignore=shutil.ignore_patterns(".lock"))
        if damage:
            damage(root)
        lock_opens = []
        real = os.open
        as_root = os.geteuid() == 0
        writing = os.O_WRONLY | os.O_RDWR | os.O_CREAT | os.O_TRUNC | os.O_APPEND

        def watched(path, flags, *a, **k):
            p = Path(os.fsdecode(path))
            if p.is_relative_to(root):
                if p.name == ".lock":
                    lock_opens.append((str(p), flags))
                if as_root and flags & writing:
                    raise OSError(errno.EROFS, os.strerror(errno.EROFS), str(p))
            return real(path, flags, *a, **k)
        monkeypatch.setattr(os, "open", watched)
        if not as_root:
            for p in [root, *root.rglob("*")]:
                p.chmod(p.stat().st_mode & ~(stat.S_IWUSR | stat.S_IWGRP | stat.S_IWOTH))
            made.append(root)
        return root, lock_opens

    yield make
    for root in made:        # writable again, so tmp_path can be cleaned
        for p in [root, *root.rglob("*")]:
            p.chmod(p.stat().st_mode | stat.S_IWUSR)


def test_a_complete_read_only_library_is_checked_without_its_lock(read_only_lib, capsys):
    """Nothing needs writing: the library is read with no lock file opened
    or made, and the SPEF is compared (before the fix the read opened the
    lock, and without the fallback of issue 46 was refused for it)."""
    root, lock_opens = read_only_lib()
    before = _files(root)
    rc, out = run_check(capsys, "--lib-dir", root, LINE4, SPEF)
    assert rc == 0, out
    assert f"{SPEF}: ok (SPEF, 19 nets, against case line4's extraction)" in out, out
    assert lock_opens == [], lock_opens
    assert _files(root) == before


def _drop_rppd(root: Path) -> None:
    """The rppd part's R and C entry file gone: the library would need it built."""
    (rppd_file,) = [p for p in root.glob("*/rppd/*.json")]
    rppd_file.unlink()


def test_a_read_only_library_that_needs_building_is_refused_naming_it(read_only_lib, capsys):
    """An entry missing in a read-only library: what is wrong and that the
    folder cannot be written are named, exit 2; no advice to build it there
    (before the fix: `build it with obrin char ...`, which cannot work)."""
    root, lock_opens = read_only_lib(_drop_rppd)
    before = _files(root)
    rc, out = run_check(capsys, "--lib-dir", root, LINE4, SPEF)
    assert rc == 2, out
    (rppd_part,) = [p.parent for p in root.glob("*/manifest.json") if (p.parent / "rppd").is_dir()]
    line = next((ln for ln in out.splitlines() if ln.startswith(f"{SPEF}:1: {AGAINST}: ")), "")
    assert re.search(r"entry rppd/\S+: \S+ is missing", line), out
    assert re.search(rf"library folders? (\S+ and )?{re.escape(str(rppd_part))}( and \S+)? cannot be "
                     rf"written: (it is on a read-only file system|permission denied)", line), out
    assert "build it with" not in out, out
    assert_not_ok(out, SPEF)
    assert _files(root) == before
    # the lock files were opened only to find out whether the folders can be
    # written: once a part, and none is made
    assert len(lock_opens) == 2 and not list(root.rglob(".lock")), lock_opens


def test_a_writable_incomplete_library_is_read_again_under_its_lock(corner_lib, tmp_path, monkeypatch, capsys):
    """The same library writable: read again under its lock (a build in
    progress is waited for) and the advice is to build it, exit 2."""
    root = tmp_path / "lib"
    for part in corner_lib.parts.values():
        shutil.copytree(part.path, root / part.path.name, ignore=shutil.ignore_patterns(".lock"))
    _drop_rppd(root)
    opened = under_lock(monkeypatch)
    rc, out = run_check(capsys, "--lib-dir", root, LINE4, SPEF)
    assert rc == 2 and opened, out
    assert re.search(rf"^{re.escape(str(SPEF))}:1: {AGAINST}: .*rppd.* is missing.*; build it with `obrin char "
                     rf".*--lib-dir {re.escape(str(root))}`$", out, re.M), out


def under_lock(monkeypatch) -> list:
    """Every call of open_library (the read under the lock) from here on."""
    import obrin.library as library
    opened, real = [], library.open_library
    monkeypatch.setattr(library, "open_library", lambda *a, **k: opened.append(a) or real(*a, **k))
    return opened


def test_a_read_that_crossed_a_build_is_made_again_under_the_lock(corner_lib, tmp_path, monkeypatch, capsys):
    """A manifest rewritten while the lock-free read was under way (a build
    beside it): that read is refused, and the one under the lock, after it,
    is the one used."""
    import obrin.library.store as store
    root = tmp_path / "lib"
    for part in corner_lib.parts.values():
        shutil.copytree(part.path, root / part.path.name, ignore=shutil.ignore_patterns(".lock"))
    real, crossed = store.load_part, []

    def load_then_rewrite(lib, part, lib_dir, corner, m, built=()):
        # the lock-free read's load (open_library's is build.py's own name)
        got = real(lib, part, lib_dir, corner, m, built)
        path = lib_dir / store.MANIFEST
        crossed.append(path)
        path.write_text(json.dumps({**json.loads(path.read_text()), "note": f"rewritten {len(crossed)}"}))
        return got
    monkeypatch.setattr(store, "load_part", load_then_rewrite)
    with pytest.raises(store.LibraryError, match="changed while it was read"):
        store.read_current(root, corner_lib.kit, corner_lib.corner)
    crossed.clear()
    opened = under_lock(monkeypatch)
    rc, out = run_check(capsys, "--lib-dir", root, LINE4, SPEF)
    assert rc == 0 and crossed and opened, out
    assert f"{SPEF}: ok (SPEF, 19 nets, against case line4's extraction)" in out, out
