"""The machine, looked at before any simulation starts: a tool missing from
PATH, a kit missing from PDK_ROOT, a run folder that cannot be made or
written, a full disk. Each is one sentence naming what and where, exit 1, no
traceback, and no ngspice run started.

We run as root, where permission bits stop no write: read-only folders and
full disks are real tmpfs mounts (mounting needs root, as this machine's CI
has), made and unmounted by the `tmpfs` fixture.
"""
import errno
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from obrin.cli import main
from obrin.environment import EnvironmentMissing, kit_problem, missing, require
from obrin.files import WriteRefused, write_whole
from obrin.kit.pdk import kit_files, load_kit

REPO = Path(__file__).resolve().parents[1]
LINE4 = REPO / "tests" / "cases" / "line4"


def started_runs(log: Path) -> list:
    """ngspice runs that logged a start (OBRIN_SPICE_LOG)."""
    if not log.exists():
        return []
    return [l for l in log.read_text().splitlines() if l.startswith("start\t")]


def tool_bin(tmp_path: Path, *tools) -> Path:
    """A folder for PATH holding python and only the named tools (symlinks)."""
    d = tmp_path / "bin"
    d.mkdir()
    (d / "python").symlink_to(os.path.realpath(sys.executable))
    for t in tools:
        (d / t).symlink_to(shutil.which(t))
    return d


@pytest.fixture
def spice_log(tmp_path, monkeypatch):
    log = tmp_path / "spice.log"
    monkeypatch.setenv("OBRIN_SPICE_LOG", str(log))
    return log


# ---------------------------------------------------------------- tools on PATH

@pytest.mark.parametrize("command,have,lacks", [
    ("line", (), ("ngspice", "OpenSTA ('sta')")),
    ("line", ("ngspice", "yosys"), ("OpenSTA ('sta')",)),
    ("line", ("sta", "yosys"), ("ngspice",)),
    ("line --no-check", ("sta", "yosys"), ("ngspice",)),
    ("char", ("sta", "yosys"), ("ngspice",)),
    ("bench", ("sta", "yosys"), ("ngspice",)),
])
def test_a_missing_tool_is_named_before_anything_runs(tmp_path, spice_log, monkeypatch, capsys,
                                                      command, have, lacks):
    path = tool_bin(tmp_path, *have)
    monkeypatch.setenv("PATH", str(path))
    run = tmp_path / "run"
    words = command.split()
    argv = {"line": ["line", str(LINE4), "--run-dir", str(run), "--lib-dir", str(tmp_path / "lib")],
            "char": ["char", str(LINE4), "--lib-dir", str(tmp_path / "lib")],
            "bench": ["bench", "--stages", "4", "--out", str(run), "--lib-dir", str(tmp_path / "lib")]
            }[words[0]] + words[1:]
    assert main(argv) == 1
    err = capsys.readouterr().err
    assert err.startswith(f"obrin: error: `obrin {command}` cannot run on this machine:\n"), err
    lines = err.strip().splitlines()[1:]
    assert len(lines) == len(lacks), err
    for line, name in zip(lines, lacks):
        assert line.strip().startswith(f"{name} is not on PATH ({path}): "), err
    assert "Traceback" not in err
    assert started_runs(spice_log) == []
    assert not run.exists() and not (tmp_path / "lib").exists()


@pytest.mark.parametrize("command,have", [
    ("line", ("ngspice", "sta")), ("line --no-check", ("ngspice",)), ("char", ("ngspice",)),
    ("bench", ("ngspice",))])
def test_what_each_command_needs_is_enough(tmp_path, monkeypatch, command, have):
    """The other side: with exactly these tools nothing is missing."""
    monkeypatch.setenv("PATH", str(tool_bin(tmp_path, *have)))
    assert missing(command) == []
    require(command)


def test_the_real_command_line_says_it_in_one_sentence(tmp_path):
    """`obrin line` as a user runs it, on a PATH with python alone."""
    log = tmp_path / "spice.log"
    env = dict(os.environ, PATH=str(tool_bin(tmp_path)), OBRIN_SPICE_LOG=str(log))
    p = subprocess.run([sys.executable, "-m", "obrin.cli", "line", str(LINE4), "--run-dir",
                        str(tmp_path / "run"), "--lib-dir", str(tmp_path / "lib")],
                       cwd=REPO, env=env, capture_output=True, text=True)
    assert p.returncode == 1 and "Traceback" not in p.stderr, p.stderr
    assert "ngspice is not on PATH" in p.stderr and "OpenSTA ('sta') is not on PATH" in p.stderr
    assert started_runs(log) == [] and not (tmp_path / "run").exists()


def test_ngspice_is_the_one_on_path(tmp_path, monkeypatch):
    """OBRIN runs the ngspice PATH names (spicelib's fixed /usr/local/bin is
    not looked at): a PATH without it is refused at the run itself too."""
    from obrin.spice.run import ngspice_exe
    assert ngspice_exe() == shutil.which("ngspice")
    monkeypatch.setenv("PATH", str(tool_bin(tmp_path)))
    with pytest.raises(EnvironmentMissing, match=r"^ngspice is not on PATH"):
        ngspice_exe()


# ---------------------------------------------------------------- the kit

def fake_kit(root: Path, leave_out=None) -> Path:
    """$PDK_ROOT holding ihp-sg13g2 with every file OBRIN reads from the real
    kit (symlinks), but `leave_out` (a path relative to the kit)."""
    real = load_kit()
    kit = root / "ihp-sg13g2"
    files = kit_files(real) + [real.tech_lef]
    for f in files:
        rel = Path(f).resolve().relative_to(real.root.resolve())
        if rel.as_posix() == leave_out:
            continue
        (kit / rel).parent.mkdir(parents=True, exist_ok=True)
        if not (kit / rel).exists():
            (kit / rel).symlink_to(Path(f).resolve())
    return root


@pytest.mark.parametrize("pdk_root,sentence", [
    (None, r"PDK_ROOT is not set: it must name the folder that holds ihp-sg13g2"),
    ("{tmp}/nowhere", r"PDK_ROOT={tmp}/nowhere is not a folder"),
    ("{tmp}", r"the IHP kit is not under PDK_ROOT: {tmp}/ihp-sg13g2 is missing"),
])
def test_pdk_root_pointing_nowhere(tmp_path, spice_log, monkeypatch, capsys, pdk_root, sentence):
    if pdk_root is None:
        monkeypatch.delenv("PDK_ROOT")
    else:
        monkeypatch.setenv("PDK_ROOT", pdk_root.format(tmp=tmp_path))
    run = tmp_path / "run"
    assert main(["line", str(LINE4), "--run-dir", str(run), "--lib-dir", str(tmp_path / "lib")]) == 1
    err = capsys.readouterr().err
    assert sentence.format(tmp=tmp_path) in err and "Traceback" not in err, err
    assert started_runs(spice_log) == [] and not run.exists()


@pytest.mark.parametrize("leave_out", [
    "libs.tech/ngspice/models/cornerRES.lib",           # load_kit's own list
    "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef",   # read for cell areas
    "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib",   # its header
])
def test_a_kit_file_missing_is_named(tmp_path, spice_log, monkeypatch, capsys, leave_out):
    root = fake_kit(tmp_path / "pdk", leave_out)
    monkeypatch.setenv("PDK_ROOT", str(root))
    assert main(["char", str(LINE4), "--lib-dir", str(tmp_path / "lib")]) == 1
    err = capsys.readouterr().err
    assert "the kit is incomplete" in err and leave_out in err and "Traceback" not in err, err
    assert started_runs(spice_log) == [] and not (tmp_path / "lib").exists()


def test_the_whole_fake_kit_is_enough(tmp_path, monkeypatch):
    """The other side of the test above: nothing left out, nothing said."""
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path / "pdk")))
    assert kit_problem() is None


def test_a_model_include_missing_is_named(tmp_path, monkeypatch):
    """A file the corner models include (found by following them)."""
    real = load_kit()
    inc = [Path(f).resolve().relative_to(real.root.resolve()).as_posix() for f in kit_files(real)
           if Path(f).parent == real.models_dir and Path(f).name not in
           ("cornerMOSlv.lib", "cornerRES.lib")]
    assert inc, "the corner files include nothing?"
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path / "pdk", inc[0])))
    problem = kit_problem()
    assert problem and problem.startswith("the kit is incomplete") and Path(inc[0]).name in problem


# ---------------------------------------------------------------- run folders

@pytest.fixture
def tmpfs(tmp_path):
    """make(size, read_only=False, fill=0, dirs=()): a tmpfs of `size` bytes
    mounted under tmp_path, holding `dirs` and a file of `fill` bytes, then
    remounted read-only if asked. Unmounted after the test."""
    mounted = []

    def make(size, read_only=False, fill=0, dirs=()):
        d = tmp_path / f"fs{len(mounted)}"
        d.mkdir()
        p = subprocess.run(["mount", "-t", "tmpfs", "-o", f"size={size}", "tmpfs", str(d)],
                           capture_output=True, text=True)
        if p.returncode != 0:
            pytest.fail(f"mounting a tmpfs failed ({p.stderr.strip()}): these tests need root "
                        f"with mount rights, as this machine's CI has")
        mounted.append(d)
        for x in dirs:
            (d / x).mkdir(parents=True)
        if fill:
            try:
                with open(d / "fill", "wb") as f:
                    f.write(b"\0" * fill)
            except OSError as e:
                assert e.errno == errno.ENOSPC
        if read_only:
            subprocess.run(["mount", "-o", "remount,ro", str(d)], check=True)
        return d

    yield make
    for d in mounted:
        subprocess.run(["umount", str(d)], check=True)


def test_run_folder_under_a_file_cannot_be_made(tmp_path, spice_log, capsys):
    (tmp_path / "afile").write_text("a file, not a folder\n")
    run = tmp_path / "afile" / "run"
    assert main(["line", str(LINE4), "--run-dir", str(run), "--lib-dir", str(tmp_path / "lib")]) == 1
    err = capsys.readouterr().err
    assert err.strip() == (f"obrin: error: cannot make run folder {run}: a part of its path is a "
                           f"file (Not a directory)"), err
    assert started_runs(spice_log) == [] and not (tmp_path / "lib").exists()


def test_read_only_run_folder(tmpfs, tmp_path, spice_log, capsys):
    fs = tmpfs("1m", read_only=True, dirs=["run"])
    with pytest.raises(OSError) as e:      # really read-only for root
        (fs / "run" / "x").write_text("x")
    assert e.value.errno == errno.EROFS
    for run, sentence in ((fs / "run", f"cannot write in run folder {fs / 'run'}: it is on a "
                                       f"read-only file system (Read-only file system)"),
                          (fs / "new", f"cannot make run folder {fs / 'new'}: it is on a read-only "
                                       f"file system (Read-only file system)")):
        assert main(["line", str(LINE4), "--run-dir", str(run), "--lib-dir",
                     str(tmp_path / "lib")]) == 1
        err = capsys.readouterr().err
        assert err.strip() == f"obrin: error: {sentence}", err
    assert started_runs(spice_log) == [] and not (tmp_path / "lib").exists()


def test_full_disk_at_the_first_write(tmpfs, tmp_path, spice_log, capsys):
    """Not a byte left: the manifest, the run's first write, fails."""
    fs = tmpfs("16k", fill=1 << 20, dirs=["run"])
    run = fs / "run"
    assert main(["line", str(LINE4), "--run-dir", str(run), "--lib-dir", str(tmp_path / "lib")]) == 1
    err = capsys.readouterr().err
    # the run's manifest, written first into its stage
    manifest = run / f".obrin-stage-{os.getpid()}" / "run.json"
    assert err.strip() == (f"obrin: error: run folder {run}: cannot write {manifest}: the disk "
                           f"is full (No space left on device)"), err
    assert started_runs(spice_log) == [] and not (tmp_path / "lib").exists()
    assert list(run.iterdir()) == []


def test_full_disk_in_the_middle_of_a_run(tmpfs, corner_lib, spice_log, capsys):
    """Room for the manifest and library.json, not for the Liberty copy: the
    run stops naming that file, and leaves the folder empty."""
    fs = tmpfs("64k", fill=60 * 1024)
    run = fs / "run"
    assert main(["line", str(LINE4), "--run-dir", str(run), "--lib-dir", str(corner_lib.path),
                 "--no-check"]) == 1
    err = capsys.readouterr().err
    lib = run / f".obrin-stage-{os.getpid()}" / corner_lib.liberty_path.name    # made in the stage
    assert err.strip() == (f"obrin: error: cannot write {lib}: the disk is full (No space left on "
                           f"device)"), err
    assert started_runs(spice_log) == []
    assert not run.exists()           # made by the run, so removed with what it held


def test_a_refused_write_names_its_file(tmp_path, monkeypatch):
    """write_whole names the file when write() does not (no mount needed)."""
    def full(self, *a, **k):
        raise OSError(errno.ENOSPC, os.strerror(errno.ENOSPC))
    monkeypatch.setattr(Path, "write_text", full)
    target = tmp_path / "out" / "metrics.json"
    with pytest.raises(WriteRefused) as e:
        write_whole(target, "{}")
    assert str(e.value) == f"cannot write {target}: the disk is full (No space left on device)"
    assert not (target.parent / "metrics.json.part").exists()
    # an error the machine did not cause passes unchanged
    def broken(self, *a, **k):
        raise OSError(errno.EIO, os.strerror(errno.EIO))
    monkeypatch.setattr(Path, "write_text", broken)
    with pytest.raises(OSError) as e:
        write_whole(target, "{}")
    assert not isinstance(e.value, WriteRefused) and e.value.errno == errno.EIO
