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

def test_killed_line_leaves_an_incomplete_folder_and_no_process(corner_lib, tmp_path, capsys):
    run, log = tmp_path / "run", tmp_path / "spice.log"
    # an earlier, finished run in the folder, and a file of the user's
    assert main(line_argv(run, corner_lib.path, "--no-check")) == 0
    assert read_run(run)["state"] == "complete" and (run / "metrics.json").exists()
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
        t_kill = sigkill(p)
    finally:
        if p.poll() is None:
            p.kill()
    assert_nothing_went_on(p, log, t_kill)
    # nor the reference's ngspice run (its table is written at its end)
    assert list(run.rglob("line.tbl")) == [], "ngspice ran on after obrin was killed"
    m = read_manifest(run)
    assert m["state"] == "incomplete" and m["pid"] == p.pid and m["kept"] == ["notes.txt"]
    with pytest.raises(RunFolderError, match=r"did not finish \(state 'incomplete'\): its files "
                                             r"are not a result"):
        read_run(run)
    # the earlier run's results went before this one wrote anything
    assert not (run / "metrics.json").exists() and not (run / "report.md").exists()
    # a rerun takes the folder, clears the killed run's files and finishes
    assert main(line_argv(run, corner_lib.path, "--no-check")) == 0
    m = read_run(run)
    assert m["kept"] == ["notes.txt"] and m["pid"] == os.getpid()
    assert sorted(x.name for x in run.iterdir()) == sorted([MANIFEST, "notes.txt", *m["outputs"]])
    assert "spice" not in m["outputs"] and not (run / "spice").exists()


@pytest.mark.parametrize("sig, parent_sigint", [(signal.SIGTERM, "default"),
                                                 (signal.SIGINT, "default"),
                                                 (signal.SIGINT, "ignored")],
                         indirect=["parent_sigint"])
def test_stopped_line_clears_its_outputs_and_ends_its_processes(corner_lib, tmp_path, sig,
                                                                parent_sigint):
    run, log = tmp_path / "run", tmp_path / "spice.log"
    run.mkdir()
    (run / "report.md").write_text("an earlier run's report\n")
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
    assert sorted(x.name for x in run.iterdir()) == ["notes.txt"]


def test_killed_library_build_leaves_no_process(corner_lib, tmp_path, monkeypatch):
    """SIGKILL to `obrin char` alone (its workers and ngspice runs are not
    signalled): they end with it, and the next build makes what is missing."""
    import shutil
    lib = tmp_path / "lib"
    shutil.copytree(corner_lib.path, lib, ignore=shutil.ignore_patterns(".lock"))
    m = json.loads((lib / "manifest.json").read_text())
    (lib / m["entries"].pop("csm/sg13g2_inv_1")["file"]).unlink()
    (lib / "manifest.json").write_text(json.dumps(m))
    log = tmp_path / "spice.log"
    p = start(["char", str(LINE4), "--lib-dir", str(lib), "--workers", "2"], tmp_path, log, "char")
    try:
        wait_started(p, log, 3, "csm")
        t_kill = sigkill(p)
    finally:
        if p.poll() is None:
            p.kill()
    assert_nothing_went_on(p, log, t_kill)
    got = json.loads((lib / "manifest.json").read_text())
    assert "csm/sg13g2_inv_1" not in got["entries"]
    log2 = tmp_path / "resumed.log"
    monkeypatch.setenv("OBRIN_SPICE_LOG", str(log2))
    again = ensure_library(LINE4, lib_dir=lib, workers=2)
    assert again.built == ["csm/sg13g2_inv_1"]
    assert {r.name.split("_")[0] for r in read_run_log(log2)} == {"csm"}


_POOL_SCRIPT = """
import os, sys, time
from pathlib import Path
from obrin.spice.run import run_pool
d = Path(sys.argv[1])

def job(k):
    (d / f"{k}.pid").write_text(str(os.getpid()))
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

def test_run_folder_lock_manifest_and_clearing(tmp_path):
    run = tmp_path / "run"
    run.mkdir()
    (run / "notes.txt").write_text("mine\n")
    (run / "report.md").write_text("an earlier run's\n")
    ours = lambda n: n in ("report.md", "out.txt")                      # noqa: E731
    with RunFolder(run, "obrin test", "c1", ours) as f:
        with pytest.raises(RunFolderError, match=r"is in use by another OBRIN run"):
            with RunFolder(run, "obrin test", "c2", ours):
                pass
        f.begin()
        assert not (run / "report.md").exists()
        m = read_manifest(run)
        assert m["state"] == "incomplete" and m["kept"] == ["notes.txt"] and m["case"] == "c1"
        with pytest.raises(RunFolderError, match="did not finish"):
            read_run(run)
        (run / "out.txt").write_text("x")
        (run / "extra").mkdir()
        f.complete({"out": run / "out.txt"})
    m = read_run(run)
    assert m["outputs"] == ["extra", "out.txt"] and m["files"] == {"out": "out.txt"}
    # released: the next run holds it and clears what the manifest lists,
    # a name it does not know (extra) too
    with RunFolder(run, "obrin test", "c2", ours) as f:
        f.begin()
    assert sorted(x.name for x in run.iterdir()) == ["notes.txt", MANIFEST]


def test_an_incomplete_run_is_cleared_by_what_it_kept(tmp_path):
    """After a kill (no complete manifest), everything the run did not find
    when it began goes; what it kept stays."""
    run = tmp_path / "run"
    run.mkdir()
    (run / "notes.txt").write_text("mine\n")
    with RunFolder(run, "obrin test") as f:
        f.begin()
        (run / "half.spef").write_text("cut")
        (run / "spice").mkdir()
    # (left without complete() or an exception: as a SIGKILL leaves it)
    assert read_manifest(run)["state"] == "incomplete"
    with RunFolder(run, "obrin test") as f:
        f.begin()
    assert sorted(x.name for x in run.iterdir()) == ["notes.txt", MANIFEST]


def test_a_failed_run_leaves_no_outputs_and_no_manifest(tmp_path):
    run = tmp_path / "run"
    run.mkdir()
    (run / "notes.txt").write_text("mine\n")
    with pytest.raises(ObrinError, match="planted"):
        with RunFolder(run, "obrin test") as f:
            f.begin()
            (run / "half.spef").write_text("cut")
            raise ObrinError("planted")
    assert sorted(x.name for x in run.iterdir()) == ["notes.txt"]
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


def test_bench_folder_is_held_cleared_and_marked(tmp_path, monkeypatch):
    out = tmp_path / "bench"
    out.mkdir()
    (out / "bench.json").write_text("an earlier bench\n")
    (out / "line8").mkdir()
    (out / "notes.txt").write_text("mine\n")
    monkeypatch.setattr(bench, "_bench", _fake_bench(write=True))
    r = bench.run_bench([4], out)
    m = read_run(out)
    assert r["path"] == str(out / "bench.json") and m["outputs"] == ["bench.json", "line4"]
    assert sorted(x.name for x in out.iterdir()) == ["bench.json", "line4", "notes.txt", MANIFEST]
    monkeypatch.setattr(bench, "_bench", _fake_bench(write=False))
    with pytest.raises(bench.BenchError, match="planted"):
        bench.run_bench([4], out)
    assert sorted(x.name for x in out.iterdir()) == ["notes.txt"]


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
