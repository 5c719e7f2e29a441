"""Runs that stop part-way: a killed run leaves no folder that looks complete
and no process behind it; a second run into a held folder is refused; a cut
or garbled ngspice table is an error naming the run.

The kills are timed by count, not by seconds: the test waits until the run
log ($OBRIN_SPICE_LOG) shows the runs it means started, then signals only
the main obrin process (as `kill PID` does), never its process group. Its
survivors are looked for in /proc by session id. Waits for a process to end
are bounded only so that a regression fails instead of hanging.
"""
import json
import os
import re
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from obrin import ObrinError, bench
from obrin.cli import main
from obrin.library import ensure_library
from obrin.runfolder import MANIFEST, RunFolder, RunFolderError, read_manifest, read_run
from obrin.spice import run as spice_run
from obrin.spice.run import SpiceRunError, read_meas, read_run_log, read_wrdata, run_deck

REPO = Path(__file__).resolve().parents[1]
LINE4 = REPO / "tests" / "cases" / "line4"
BOUND_S = 120        # a process still there after this is a survivor


# ---------------------------------------------------------------- processes

def session(sid: int) -> list:
    """Live processes (not zombies) of session `sid`: (pid, name)."""
    out = []
    for d in Path("/proc").iterdir():
        if not d.name.isdigit():
            continue
        try:
            stat = (d / "stat").read_text()
        except OSError:
            continue
        name = stat[stat.index("(") + 1:stat.rindex(")")]
        f = stat[stat.rindex(")") + 2:].split()
        if int(f[3]) == sid and f[0] not in ("Z", "X"):
            out.append((int(d.name), name))
    return out


def sigkill(p) -> float:
    """SIGKILL to the obrin process alone (not its group); when it was sent."""
    t_kill = time.monotonic()
    os.kill(p.pid, signal.SIGKILL)
    assert p.wait(BOUND_S) == -signal.SIGKILL
    return t_kill


def assert_nothing_went_on(p, log, t_kill: float) -> None:
    """No process of the killed run is left and no ngspice run of it ended
    after the kill (no worker went on)."""
    assert survivors(p.pid) == []
    assert ended_after(log, t_kill) == []


def survivors(sid: int) -> list:
    """Wait (bounded) for session `sid` to empty; what is left."""
    end = time.monotonic() + BOUND_S
    while session(sid) and time.monotonic() < end:
        time.sleep(0.05)
    return session(sid)


def started(log: Path, prefix: str = "") -> list:
    if not log.exists():
        return []
    return [r for r in read_run_log(log) if r.name.startswith(prefix)]


def start(argv, tmp_path: Path, log: Path, tag: str) -> subprocess.Popen:
    """obrin in a session of its own; output to files (a pipe held by a
    survivor would block the test). The stop signals are set to their
    default in the child: a suite started in the background by a
    non-interactive shell inherits SIGINT ignored, and OBRIN keeps an
    ignored signal ignored, as a shell's `cmd &` asks."""
    env = dict(os.environ, OBRIN_SPICE_LOG=str(log), OBRIN_WORKERS="2")
    return subprocess.Popen([sys.executable, "-m", "obrin.cli", *argv], cwd=REPO, env=env,
                            stdout=open(tmp_path / f"{tag}.out", "w"),
                            stderr=open(tmp_path / f"{tag}.err", "w"), start_new_session=True,
                            preexec_fn=_default_stop_signals)


def _default_stop_signals() -> None:
    for s in (signal.SIGTERM, signal.SIGINT, signal.SIGHUP):
        signal.signal(s, signal.SIG_DFL)


@pytest.fixture
def parent_sigint(request):
    """The suite's own SIGINT disposition while it starts the run: as
    started from a terminal, or "ignored" as in the background of a script
    (`bash -c 'pytest ... & wait'`)."""
    prev = signal.getsignal(signal.SIGINT)
    if request.param == "ignored":
        signal.signal(signal.SIGINT, signal.SIG_IGN)
    yield request.param
    signal.signal(signal.SIGINT, prev)


def wait_started(p, log: Path, n: int, prefix: str = "") -> None:
    end = time.monotonic() + 600
    while len(started(log, prefix)) < n:
        assert p.poll() is None, f"the run ended (exit {p.returncode}) before {n} runs started"
        assert time.monotonic() < end, f"{n} runs '{prefix}*' did not start"
        time.sleep(0.02)


def ended_after(log: Path, t_kill: float) -> list:
    """Runs that logged their end after the kill: a survivor wrote it."""
    return [r for r in read_run_log(log) if r.end is not None and r.end > t_kill]


def line_argv(run: Path, lib: Path, *extra) -> list:
    return ["line", str(LINE4), "--run-dir", str(run), "--lib-dir", str(lib), *extra]


# ---------------------------------------------------------------- killed runs

def test_killed_line_keeps_the_last_result_and_leaves_no_process(corner_lib, tmp_path, capsys):
    run, log = tmp_path / "run", tmp_path / "spice.log"
    # an earlier, finished run in the folder, and a file of the user's
    assert main(line_argv(run, corner_lib.path, "--no-check")) == 0
    before = read_run(run)
    earlier = {n: (run / n).read_bytes() for n in before["outputs"]}
    (run / "notes.txt").write_text("mine\n")
    p = start(line_argv(run, corner_lib.path), tmp_path, log, "killed")
    try:
        wait_started(p, log, 1, "line")         # the reference's ngspice run, in a pool worker
        # the folder is held: a second run is refused, naming the first
        capsys.readouterr()
        assert main(line_argv(run, corner_lib.path, "--no-check")) == 1
        err = capsys.readouterr().err
        assert err.startswith(f"obrin: error: run folder {run} is in use by another OBRIN run "
                              f"(`obrin line`, case line4, pid {p.pid}, started "), err
        assert len(session(p.pid)) >= 3, session(p.pid)    # obrin, two workers, ngspice
        # while it runs, the earlier result stands whole and readable
        assert read_run(run) == before
        t_kill = sigkill(p)
    finally:
        if p.poll() is None:
            p.kill()
    assert_nothing_went_on(p, log, t_kill)
    # nor the reference's ngspice run (its table is written at its end)
    assert list(run.rglob("line.tbl")) == [], "ngspice ran on after obrin was killed"
    # the earlier result is still there, whole; the killed run's work is in its stage only
    assert read_run(run) == before
    assert {n: (run / n).read_bytes() for n in before["outputs"]} == earlier
    stages = [x.name for x in run.iterdir() if x.name.startswith(".obrin-stage-")]
    assert stages == [f".obrin-stage-{p.pid}"]
    assert read_manifest(run / stages[0])["state"] == "incomplete"
    # the user adds files after the kill: a rerun keeps them, clears the stage and finishes
    (run / "my_data").mkdir()
    (run / "my_data" / "a.csv").write_text("1,2\n")
    assert main(line_argv(run, corner_lib.path, "--no-check")) == 0
    m = read_run(run)
    assert m["pid"] == os.getpid() and m["outputs"] == before["outputs"]
    assert sorted(x.name for x in run.iterdir()) == sorted([MANIFEST, "notes.txt", "my_data",
                                                            *m["outputs"]])
    assert (run / "my_data" / "a.csv").read_text() == "1,2\n"


@pytest.mark.parametrize("sig, parent_sigint", [(signal.SIGTERM, "default"),
                                                 (signal.SIGINT, "default"),
                                                 (signal.SIGINT, "ignored")],
                         indirect=["parent_sigint"])
def test_stopped_line_keeps_the_last_result_and_ends_its_processes(corner_lib, tmp_path, sig,
                                                                   parent_sigint):
    run, log = tmp_path / "run", tmp_path / "spice.log"
    assert main(line_argv(run, corner_lib.path, "--no-check")) == 0
    before = read_run(run)
    earlier = {n: (run / n).read_bytes() for n in before["outputs"]}
    (run / "notes.txt").write_text("mine\n")
    p = start(line_argv(run, corner_lib.path), tmp_path, log, "stopped")
    try:
        wait_started(p, log, 1, "line")
        t_kill = time.monotonic()
        os.kill(p.pid, sig)
        rc = p.wait(BOUND_S)
    finally:
        if p.poll() is None:
            p.kill()
    err = (tmp_path / "stopped.err").read_text()
    assert rc == 128 + sig, err
    assert err.strip() == (f"obrin: stopped by {signal.Signals(sig).name}: stopping its runs and "
                           f"clearing its outputs"), err
    assert survivors(p.pid) == []
    assert ended_after(log, t_kill) == []
    # the stopped run's stage is gone; the last good result and the user's file stay
    assert sorted(x.name for x in run.iterdir()) == sorted([MANIFEST, "notes.txt", *before["outputs"]])
    assert read_run(run) == before
    assert {n: (run / n).read_bytes() for n in before["outputs"]} == earlier


def test_killed_library_build_leaves_no_process(corner_lib, tmp_path, monkeypatch):
    """SIGKILL to `obrin char` alone (its workers and ngspice runs are not
    signalled) in the middle of the CSM pool: they end with it, the library
    holds nothing that looks complete and is not, and the next build makes
    only what is missing."""
    import shutil
    root = tmp_path / "lib"
    shutil.copytree(corner_lib.path, root, ignore=shutil.ignore_patterns(".lock"))
    lib = root / corner_lib.parts["cells"].path.name     # the cells' part, where the CSMs go
    m = json.loads((lib / "manifest.json").read_text())
    gone = ["csm/sg13g2_buf_2", "csm/sg13g2_inv_1"]      # six CSM runs: 4 + 2
    for k in gone:
        (lib / m["entries"].pop(k)["file"]).unlink()
    (lib / "manifest.json").write_text(json.dumps(m))
    log = tmp_path / "spice.log"
    p = start(["char", str(LINE4), "--lib-dir", str(root), "--workers", "2"], tmp_path, log, "char")
    try:
        wait_started(p, log, 3, "csm")
        t_kill = sigkill(p)
    finally:
        if p.poll() is None:
            p.kill()
    assert_nothing_went_on(p, log, t_kill)
    # nothing looks complete that is not: every listed entry is whole, the
    # missing ones unlisted, the rest only .part files and the build's runs
    from obrin.library.stamps import sha256_file
    got = json.loads((lib / "manifest.json").read_text())
    assert not set(gone) & set(got["entries"])
    for k, e in got["entries"].items():
        assert sha256_file(lib / e["file"]) == e["sha256"], k
    listed = {lib / e["file"] for e in got["entries"].values()}
    for f in lib.rglob("*"):
        if f.is_file() and f not in listed:
            assert f.name in ("manifest.json", ".lock") or f.name.endswith(".part") \
                or (lib / "build") in f.parents, f
    assert (lib / "build").is_dir()
    # the next build clears the killed one's runs and makes only the missing entries
    log2 = tmp_path / "resumed.log"
    monkeypatch.setenv("OBRIN_SPICE_LOG", str(log2))
    again = ensure_library(LINE4, lib_dir=root, workers=2)
    assert sorted(again.built) == gone and not (lib / "build").exists()
    assert {r.name.split("_")[0] for r in read_run_log(log2)} == {"csm"}
    assert {k: e["sha256"] for k, e in again.manifest["entries"].items()} == \
        {k: e["sha256"] for k, e in corner_lib.manifest["entries"].items()}


_POOL_SCRIPT = """
import os, sys, time
from pathlib import Path
from obrin.spice.pool import run_pool
d = Path(sys.argv[1])

def job(k):
    # written whole, then named: a reader never sees an empty pid file
    (d / f"{k}.pid.part").write_text(str(os.getpid()))
    os.replace(d / f"{k}.pid.part", d / f"{k}.pid")
    if k == 0:
        while len(list(d.glob("*.pid"))) < 2:    # the other worker is in its job
            time.sleep(0.01)
        raise RuntimeError("job 0 fails")
    time.sleep(600)

try:
    run_pool(job, [dict(k=0), dict(k=1), dict(k=2)], workers=2)
except RuntimeError as e:
    print("raised:", e, flush=True)
"""


def test_a_failed_job_ends_the_running_ones(tmp_path):
    """A job that fails ends the pool at once: the worker sleeping in its
    job is killed, not waited for (on main the pool waited the 600 s)."""
    p = subprocess.run([sys.executable, "-c", _POOL_SCRIPT, str(tmp_path)], cwd=REPO,
                       capture_output=True, text=True, timeout=BOUND_S)
    assert p.stdout.strip() == "raised: job 0 fails", p.stderr
    # job 2 may have started too: the pool queues one job past its workers
    pids = {int(f.read_text()) for f in tmp_path.glob("*.pid")}
    assert len(pids) == 2
    for pid in pids:
        try:
            state = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()[0]
        except OSError:
            continue
        assert state in ("Z", "X"), f"worker {pid} still alive"


def test_a_worker_whose_parent_died_exits(tmp_path):
    """A worker started after its parent ended (or missing the death signal)
    runs no job: die_with_parent's parent check."""
    code = ("import os, sys\nfrom obrin.spice.run import die_with_parent\n"
            "die_with_parent(os.getppid() + 1)\nprint('ran on')\n")
    p = subprocess.run([sys.executable, "-c", code], cwd=REPO, capture_output=True, text=True,
                       timeout=BOUND_S)
    assert p.returncode == 1 and p.stdout == ""
    code = code.replace("os.getppid() + 1", "os.getppid()")
    p = subprocess.run([sys.executable, "-c", code], cwd=REPO, capture_output=True, text=True,
                       timeout=BOUND_S)
    assert p.returncode == 0 and p.stdout == "ran on\n"


# ---------------------------------------------------------------- the run folder

def _ours(n):
    return n in ("report.md", "out.txt", "extra")


def test_run_folder_stage_swap_and_lock(tmp_path):
    run = tmp_path / "run"
    run.mkdir()
    (run / "notes.txt").write_text("mine\n")
    with RunFolder(run, "obrin test", "c1", _ours) as f:
        with pytest.raises(RunFolderError, match=r"is in use by another OBRIN run"):
            with RunFolder(run, "obrin test", "c2", _ours):
                pass
        f.begin()
        assert f.work.parent == run and f.work.name.startswith(".obrin-stage-")
        assert read_manifest(f.work)["state"] == "incomplete" and read_manifest(run) is None
        with pytest.raises(RunFolderError, match="no run manifest"):
            read_run(run)
        (f.work / "out.txt").write_text("x")
        (f.work / "extra").mkdir()
        # nothing of the run is in the folder before the swap
        assert sorted(x.name for x in run.iterdir()) == sorted([f.work.name, "notes.txt"])
        out = f.work / "out.txt"
        f.complete({"out": out})
        assert f.final(out) == run / "out.txt" and f.final(tmp_path / "x") == tmp_path / "x"
    m = read_run(run)
    assert m["outputs"] == ["extra", "out.txt"] and m["files"] == {"out": "out.txt"}
    assert sorted(x.name for x in run.iterdir()) == sorted([MANIFEST, "extra", "notes.txt", "out.txt"])
    # the next run replaces what the manifest lists, and nothing else
    (run / "later.txt").write_text("mine too\n")
    with RunFolder(run, "obrin test", "c2", _ours) as f:
        f.begin()
        (f.work / "out.txt").write_text("y")
        f.complete()
    assert read_run(run)["outputs"] == ["out.txt"] and (run / "out.txt").read_text() == "y"
    assert sorted(x.name for x in run.iterdir()) == sorted([MANIFEST, "later.txt", "notes.txt", "out.txt"])


def test_a_run_refuses_to_write_over_what_it_did_not_write(tmp_path):
    """A name the run would write that no finished run there lists (the
    user's report.md) is refused at begin, naming it; so is a folder holding
    another command's result. Nothing is removed."""
    run = tmp_path / "run"
    run.mkdir()
    (run / "report.md").write_text("my own report\n")
    with pytest.raises(RunFolderError, match=r"holds report\.md, which no finished OBRIN run there "
                                             r"lists as its own: this run would write over it"):
        with RunFolder(run, "obrin test", "c1", _ours) as f:
            f.begin()
    assert sorted(x.name for x in run.iterdir()) == sorted(["report.md"])
    (run / "report.md").unlink()
    with RunFolder(run, "obrin test", "c1", _ours) as f:
        f.begin()
        (f.work / "out.txt").write_text("x")
        f.complete()
    with pytest.raises(RunFolderError, match=r"holds the result of `obrin test`, case c1.*"
                                             r"`obrin other` would replace it"):
        with RunFolder(run, "obrin other", "c1", _ours) as f:
            f.begin()
    assert read_run(run)["outputs"] == ["out.txt"] and (run / "out.txt").read_text() == "x"


def test_a_killed_run_leaves_its_stage_and_the_next_run_clears_only_that(tmp_path):
    run = tmp_path / "run"
    run.mkdir()
    with RunFolder(run, "obrin test", "c1", _ours) as f:
        f.begin()
        (f.work / "out.txt").write_text("first")
        f.complete()
    with RunFolder(run, "obrin test") as f:
        f.begin()
        (f.work / "out.txt").write_text("cut")
        (f.work / "spice").mkdir()
        stage = f.work
    # (left without complete() or an exception: as a SIGKILL leaves it)
    assert stage.is_dir() and read_manifest(stage)["state"] == "incomplete"
    assert read_run(run)["state"] == "complete" and (run / "out.txt").read_text() == "first"
    (run / "notes.txt").write_text("mine, added after the kill\n")
    with RunFolder(run, "obrin test") as f:
        assert not stage.exists()
        f.begin()
        (f.work / "out.txt").write_text("second")
        f.complete()
    assert sorted(x.name for x in run.iterdir()) == sorted([MANIFEST, "notes.txt", "out.txt"])
    assert (run / "out.txt").read_text() == "second"


def test_a_swap_killed_half_way_is_finished_by_the_next_run(tmp_path):
    """run.json says swapping: the next holder finishes the swap from the
    journal (old outputs out, the stage's in) before anything else."""
    run = tmp_path / "run"
    run.mkdir()
    with RunFolder(run, "obrin test", "c1", _ours) as f:
        f.begin()
        (f.work / "out.txt").write_text("old")
        (f.work / "extra").mkdir()
        f.complete()
    # a swap cut after the old out.txt went to the trash and before the new one came
    stage = run / ".obrin-stage-99999"
    stage.mkdir()
    (stage / "out.txt").write_text("new")
    (run / ".obrin-trash-99999").mkdir()
    os.rename(run / "out.txt", run / ".obrin-trash-99999" / "out.txt")
    m = read_run(run)
    m.update(state="swapping", stage=stage.name, replaces=m["outputs"], outputs=["out.txt"], pid=99999)
    (run / MANIFEST).write_text(json.dumps(m))
    with pytest.raises(RunFolderError, match="stopped while it replaced the previous result"):
        read_run(run)
    (run / "notes.txt").write_text("mine\n")
    with RunFolder(run, "obrin test") as f:
        pass
    assert read_run(run)["outputs"] == ["out.txt"] and (run / "out.txt").read_text() == "new"
    assert sorted(x.name for x in run.iterdir()) == sorted([MANIFEST, "notes.txt", "out.txt"])


def test_a_failed_run_leaves_the_previous_result(tmp_path):
    run = tmp_path / "run"
    run.mkdir()
    (run / "notes.txt").write_text("mine\n")
    with RunFolder(run, "obrin test", "c1", _ours) as f:
        f.begin()
        (f.work / "out.txt").write_text("good")
        f.complete()
    with pytest.raises(ObrinError, match="planted"):
        with RunFolder(run, "obrin test") as f:
            f.begin()
            (f.work / "out.txt").write_text("half")
            raise ObrinError("planted")
    assert sorted(x.name for x in run.iterdir()) == sorted([MANIFEST, "notes.txt", "out.txt"])
    assert (run / "out.txt").read_text() == "good" and read_run(run)["state"] == "complete"
    made = tmp_path / "made"
    with pytest.raises(ObrinError, match="planted"):
        with RunFolder(made, "obrin test") as f:
            f.begin()
            raise ObrinError("planted")
    assert not made.exists()


def test_read_run_refuses_a_folder_without_manifest(tmp_path):
    with pytest.raises(RunFolderError, match=r"run.json: no run manifest"):
        read_run(tmp_path)
    (tmp_path / MANIFEST).write_text('{"format": "obrin-run-1", "state": "compl')    # cut
    with pytest.raises(RunFolderError, match=r"no run manifest"):
        read_run(tmp_path)


def _fake_bench(write):
    def fake(cases, base, out, repeats, batch, workers, lib_dir, log):
        (out / "line4").mkdir()
        (out / "line4" / "deck.sp").write_text("* a deck\n")
        if not write:
            raise bench.BenchError("planted: the bench stops")
        from obrin.files import write_whole
        return {"path": str(write_whole(out / "bench.json", "{}\n"))}
    return fake


def test_bench_folder_is_held_swapped_and_marked(tmp_path, monkeypatch):
    out = tmp_path / "bench"
    out.mkdir()
    (out / "notes.txt").write_text("mine\n")
    monkeypatch.setattr(bench, "_bench", _fake_bench(write=True))
    r = bench.run_bench([4], out)
    m = read_run(out)
    assert r["path"] == str(out / "bench.json") and m["outputs"] == ["bench.json", "line4"]
    assert json.loads((out / "bench.json").read_text())["path"] == str(out / "bench.json")
    assert sorted(x.name for x in out.iterdir()) == sorted(["bench.json", "line4", "notes.txt", MANIFEST])
    earlier = (out / "bench.json").read_text()
    monkeypatch.setattr(bench, "_bench", _fake_bench(write=False))
    with pytest.raises(bench.BenchError, match="planted"):
        bench.run_bench([4], out)
    # the failed bench's stage is gone; the earlier bench stays whole
    assert sorted(x.name for x in out.iterdir()) == sorted(["bench.json", "line4", "notes.txt", MANIFEST])
    assert (out / "bench.json").read_text() == earlier and read_run(out) == m
    # a bench.json no finished bench wrote is the user's: refused, kept
    other = tmp_path / "other"
    other.mkdir()
    (other / "bench.json").write_text("an earlier bench of my own\n")
    monkeypatch.setattr(bench, "_bench", _fake_bench(write=True))
    with pytest.raises(RunFolderError, match=r"holds bench\.json, which no finished OBRIN run"):
        bench.run_bench([4], other)
    assert (other / "bench.json").read_text() == "an earlier bench of my own\n"


# ---------------------------------------------------------------- ngspice tables

GOOD = "time v(in) v(out)\n 0.0 0.0 1.2\n 1e-12 0.1 1.1\n 2e-12 0.2 1.0\n"


@pytest.mark.parametrize("text,line,what", [
    (GOOD[:-4], 4, r"a last line without its end \(a cut table\)"),
    (GOOD[:GOOD.index(" 1e-12 0.1") + 9] + "\n", 3, r"wrote 2 values where the header names 3 vectors"),
    (GOOD.replace(" 0.1 ", " nan "), 3, r"wrote 'nan' in column v\(in\), not a finite number"),
    (GOOD.replace(" 0.1 ", " -inf "), 3, r"wrote '-inf' in column v\(in\)"),
    (GOOD.replace(" 0.1 ", " 0.1x "), 3, r"wrote '0.1x' in column v\(in\)"),
    (GOOD.replace("1e-12 0.1 1.1", "1e-12 0.1 1.1 7"), 3, r"wrote 4 values where the header names 3"),
    ("", 1, r"wrote an empty table \(no vector names\)"),
    ("time v(in)\n", 1, r"wrote 0 data rows, at least 2 needed"),
    ("0.0 0.0 1.2\n1e-12 0.1 1.1\n", 1, r"where the vector names belong"),
    (b"time v(in)\n\xff\xfe\x00\n", 1, r"bytes that are not text"),
], ids=["cut", "short-row", "nan", "-inf", "garbage", "long-row", "empty", "header-only",
        "no-header", "binary"])
def test_a_bad_table_names_file_line_and_run(tmp_path, text, line, what):
    path = tmp_path / "t.tbl"
    (path.write_bytes if isinstance(text, bytes) else path.write_text)(text)
    run = "ngspice run 'arc' (deck /x/arc.sp)"
    with pytest.raises(SpiceRunError, match=rf"^{re.escape(str(path))}:{line}: {re.escape(run)} "
                                            rf".*{what}"):
        read_wrdata(path, run)


def test_a_good_table_reads(tmp_path):
    import numpy as np
    path = tmp_path / "t.tbl"
    path.write_text(GOOD)
    d = read_wrdata(path)
    assert list(d) == ["time", "v(in)", "v(out)"]
    assert np.array_equal(d["v(out)"], [1.2, 1.1, 1.0])


@pytest.mark.parametrize("text,line,what", [
    ("r_ohm 393.9\nc_body nan\n", 2, r"wrote 'c_body nan', not 'name value' with a finite number"),
    ("r_ohm 393.9\nc_body\n", 2, r"not 'name value'"),
    ("r_ohm 393.9 1\n", 1, r"not 'name value'"),
    ("r_ohm 393.9\nR_OHM 394\n", 2, r"wrote R_OHM twice"),
    ("", 1, r"wrote no measurement \(empty file\)"),
    ("\n\n", 1, r"wrote no measurement"),
], ids=["nan", "no-value", "three-words", "twice", "empty", "blank"])
def test_a_bad_measurement_file_names_file_line_and_run(tmp_path, text, line, what):
    path = tmp_path / "m.txt"
    path.write_text(text)
    with pytest.raises(SpiceRunError, match=rf"^{re.escape(str(path))}:{line}: ngspice run 'rppd' "
                                            rf".*{what}"):
        read_meas(path, "ngspice run 'rppd' (deck /x/rppd.sp)")
    path.write_text("r_ohm 393.9\nc_body 1.5e-16\n")
    assert read_meas(path, "r") == {"r_ohm": 393.9, "c_body": 1.5e-16}


@pytest.mark.parametrize("table,line,what", [
    (GOOD[:-4], 4, r"wrote a last line without its end"),
    # cut at a row boundary: reads cleanly, but ends before the deck's stop
    (GOOD[:GOOD.index(" 2e-12")], 3, r"wrote a table that ends at 1e-12 s, more than a step "
                                     r"\(5e-13 s\) before the run's stop time 2e-12 s \(a cut table\)"),
], ids=["mid-line", "row-boundary"])
def test_run_deck_names_the_run_of_a_cut_table(tmp_path, monkeypatch, table, line, what):
    """run_deck reads what ngspice wrote: a cut table is an error naming the
    run, its deck and folder (ngspice stood in for by a writer of the table)."""
    from obrin.kit.pdk import load_kit

    def fake_run(exe, deck_path, run_dir, out, env):
        (run_dir / "t.tbl").write_text(table)
        (run_dir / deck_path.with_suffix(".log").name).write_text("ok\n")
        return 0
    monkeypatch.setattr(spice_run, "_ngspice", fake_run)
    deck = "* deck\n.control\ntran 5e-13 2e-12\nwrdata t.tbl v(in) v(out)\n.endc\n"
    with pytest.raises(SpiceRunError, match=rf"^{re.escape(str(tmp_path / 't.tbl'))}:{line}: ngspice "
                                            rf"run 'arc' \(deck {re.escape(str(tmp_path / 'arc.sp'))}\) "
                                            rf"{what}"):
        run_deck(load_kit(), tmp_path, "arc", deck, tables=["t.tbl"])
    # the whole table reads
    table = GOOD
    assert run_deck(load_kit(), tmp_path, "arc", deck, tables=["t.tbl"]).tables["t.tbl"]["time"][-1] == 2e-12


@pytest.mark.parametrize("cut", ["mid-line", "row boundary"])
def test_obrin_line_with_a_cut_reference_table(corner_lib, tmp_path, monkeypatch, capsys, cut):
    """The reference run's table cut after ngspice wrote it: `obrin line`
    exits 1 naming the table, the run and its deck, no traceback, no
    outputs left."""
    real = spice_run._ngspice

    def cutting(exe, deck_path, run_dir, out, env):
        rc = real(exe, deck_path, run_dir, out, env)
        tbl = run_dir / deck_path.with_suffix(".tbl").name
        lines = tbl.read_text().splitlines(keepends=True)
        keep = "".join(lines[:len(lines) // 2])
        tbl.write_text(keep + (lines[len(lines) // 2][:20] if cut == "mid-line" else ""))
        return rc
    monkeypatch.setattr(spice_run, "_ngspice", cutting)
    run = tmp_path / "run"
    assert main(line_argv(run, corner_lib.path)) == 1
    err = capsys.readouterr().err
    assert err.startswith("obrin: error: ") and "Traceback" not in err, err
    what = "a last line without its end" if cut == "mid-line" else "before the run's stop time"
    assert "/line.tbl:" in err and "ngspice run 'line' (deck " in err and what in err, err
    assert not run.exists()


@pytest.mark.parametrize("text,value", [("2e-09", 2e-9), ("0.5p", 0.5e-12), ("10ns", 10e-9),
                                        ("1meg", 1e6), ("1m", 1e-3), (".5n", 0.5e-9), ("abc", None)])
def test_spice_numbers_in_a_tran_line(text, value):
    """The cut-table check reads tran's step and stop as ngspice does."""
    got = spice_run.spice_number(text)
    assert got == (None if value is None else pytest.approx(value, rel=1e-12, abs=0))


def _finished(run, case_path, check=True, case="line4"):
    from obrin.runfolder import RunFolder
    with RunFolder(run, "obrin line", case, lambda n: n == "report.md", case_path=str(case_path),
                   check=check) as f:
        f.begin()
        (f.work / "report.md").write_text(f"{case_path} {check}\n")
        f.complete()


def test_a_case_of_the_same_name_from_another_file_is_refused(tmp_path):
    """line4's case copied elsewhere with stages changed, its name kept,
    run into the folder line4 wrote: refused naming both files; the first
    result kept (issue 46, item 3). The same file again replaces it."""
    from obrin.runfolder import RunFolderError
    run = tmp_path / "run"
    a, b = tmp_path / "a" / "case.toml", tmp_path / "b" / "case.toml"
    for p in (a, b):
        p.parent.mkdir()
        p.write_text("made up")
    _finished(run, a)
    with pytest.raises(RunFolderError, match=rf"holds the result of case line4 from {re.escape(str(a))}; "
                                             rf"this run's case line4 is from {re.escape(str(b))}"):
        _finished(run, b)
    assert (run / "report.md").read_text() == f"{a} True\n"
    _finished(run, tmp_path / "a" / ".." / "a" / "case.toml")       # the same file, another spelling
    assert (run / "report.md").read_text().endswith("True\n")


@pytest.mark.parametrize("first, second, refused", [(True, False, True), (False, True, False),
                                                     (False, False, False), (True, True, False)])
def test_an_answer_only_run_does_not_replace_a_checked_result(tmp_path, first, second, refused):
    """`obrin line CASE --no-check --run-dir <a checked run's folder>` removed
    report.md, nodes.csv, the plots and the SDF (issue 46, item 2): refused,
    the checked result kept; a checked run may replace an answer."""
    from obrin.runfolder import RunFolderError
    run = tmp_path / "run"
    case = tmp_path / "case.toml"
    case.write_text("made up")
    _finished(run, case, check=first)
    if refused:
        with pytest.raises(RunFolderError, match="holds a checked result .*an answer-only run "
                                                 r"\(--no-check\) would replace it"):
            _finished(run, case, check=second)
        assert (run / "report.md").read_text() == f"{case} True\n"
    else:
        _finished(run, case, check=second)
        assert (run / "report.md").read_text() == f"{case} {second}\n"


def test_a_users_file_inside_an_output_folder_is_refused_and_kept(tmp_path):
    """`obrin line line4; echo x > runs/line/line4/spice/mynote.txt; obrin
    line line4` deleted the note with the old spice/ folder (issue 46, item
    1): the run folder records every file its output folders hold, and a
    file found there that no run wrote is refused by name; without it the
    folder is replaced as before."""
    from obrin.runfolder import RunFolder, RunFolderError
    run = tmp_path / "run"

    def one(text):
        with RunFolder(run, "obrin line", "c", lambda n: n in ("spice", "report.md")) as f:
            f.begin()
            (f.work / "spice" / "deep").mkdir(parents=True)
            (f.work / "spice" / "deep" / "a.log").write_text(text)
            (f.work / "report.md").write_text(text)
            f.complete()
    one("first")
    (run / "spice" / "deep" / "mynote.txt").write_text("the user's\n")
    with pytest.raises(RunFolderError, match=r"holds spice/deep/mynote\.txt, which no finished OBRIN run "
                                             r"there lists as its own"):
        one("second")
    assert (run / "spice" / "deep" / "mynote.txt").read_text() == "the user's\n"
    assert (run / "report.md").read_text() == "first"
    (run / "spice" / "deep" / "mynote.txt").unlink()
    one("third")
    assert (run / "spice" / "deep" / "a.log").read_text() == "third"


@pytest.mark.parametrize("where", ("root", "part"))
def test_a_library_folder_is_not_a_run_folder(tmp_path, where):
    """`obrin sweep --run-dir runs/lib` wrote its files among the library's
    parts (issue 46, item 4): a folder holding a library part, or a part
    itself, is refused before anything is written into it."""
    import json
    from obrin.runfolder import RunFolder, RunFolderError
    root = tmp_path / "lib"
    part = root / "sg13g2_mos_tt_27C_1.2V"
    part.mkdir(parents=True)
    (part / "manifest.json").write_text(json.dumps({"format": "obrin-library-2", "part": "cells"}))
    run = root if where == "root" else part
    before = sorted(p.name for p in run.iterdir())
    with pytest.raises(RunFolderError, match=r"is a corner library's folder .*choose another folder for "
                                             r"`obrin sweep`"):
        with RunFolder(run, "obrin sweep", "c") as f:
            f.begin()
    assert sorted(p.name for p in run.iterdir()) == before
