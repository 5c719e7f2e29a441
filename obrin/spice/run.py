"""Running ngspice: one deck, one run folder, one thread.

Decks are rendered from templates in decks/. Measurements are taken in Python
from a `wrdata` table written inside `.control` (ngspice runs with -r, which
makes it skip netlist .meas).

Job control: the ngspice on PATH runs as a child that dies with the process
that started it (PR_SET_PDEATHSIG on Linux, set between fork and exec;
spicelib 1.6.4's run() takes no preexec_fn, so OBRIN starts ngspice itself
with the switches spicelib used, -b -o LOG -r RAW); pool workers die with their
parent too, and a parent that stops (an error, or SIGTERM/SIGINT/SIGHUP
turned into Stopped by `stopping()`) kills its workers before it unwinds.
The pool itself (run_pool, the Dask cluster): obrin.spice.pool; a worker's
own folder and its initializer stay here, beside run_deck, which reads them.
"""
from __future__ import annotations

import ctypes
import math
import os
import re
import signal
import subprocess
import sys
import threading
import time
from contextlib import contextmanager
from dataclasses import dataclass
from pathlib import Path
from string import Template

import numpy as np

from .. import ObrinError
from ..environment import tool_path
from ..files import writes_to

DECK_DIR = Path(__file__).parent / "decks"


class SpiceRunError(ObrinError):
    pass


def template(name: str) -> Template:
    return Template((DECK_DIR / name).read_text())


def header(title: str, corner, options: str = "") -> str:
    """The deck's models at `corner`: a section left out (None, a library
    part's corner) is not loaded, so the deck cannot depend on it."""
    models, said = [], []
    if corner.mos is not None:
        models.append(f".lib cornerMOSlv.lib {corner.mos}")
    if corner.res is not None:
        models.append(f".lib cornerRES.lib {corner.res}")
    if corner.mos is not None:
        netlist = getattr(corner, "netlist", None)
        models.append(f'.include "{netlist}"' if netlist else ".include sg13g2_stdcell.spice")
    said.append(" / ".join(x for x in (corner.mos, corner.res) if x is not None)
                + (" (no resistor section)" if corner.res is None else "")
                + (" (no MOS section)" if corner.mos is None else "")
                + (", cells extracted from the layout" if getattr(corner, "netlist", None) else ""))
    said.append(f"{corner.temp_c:g} C")
    if corner.vdd is not None:
        said.append(f"VDD {corner.vdd:g} V")
    return template("header.sp").substitute(
        title=title, corner=", ".join(said), models="\n".join(models),
        temp_c=f"{corner.temp_c:g}", options=options)


@dataclass
class SpiceRun:
    name: str
    deck: Path
    log: Path
    tables: dict  # name -> ndarray read from wrdata files


def ngspice_exe() -> str:
    """The ngspice OBRIN runs: the one on PATH (an error naming PATH if none)."""
    return tool_path("ngspice")


# ----------------------------------------------------------------------------
# children that die with their parent; signals that stop a run cleanly
# ----------------------------------------------------------------------------

_PR_SET_PDEATHSIG = 1
try:
    _prctl = ctypes.CDLL(None, use_errno=True).prctl if sys.platform.startswith("linux") else None
except (OSError, AttributeError):
    _prctl = None


def die_with_parent(parent: int, sig: int = signal.SIGKILL) -> None:
    """Make this process get `sig` when its parent ends (Linux); if the parent
    `parent` has already ended, exit now. Called in a pool worker's
    initializer and, through preexec_fn, in each ngspice child."""
    if _prctl is not None:
        _prctl(_PR_SET_PDEATHSIG, int(sig), 0, 0, 0)
    if os.getppid() != parent:
        os._exit(1)


class Stopped(SystemExit):
    """A signal stopped the run. Raised in the main thread, so every `finally`
    and `except BaseException` on the way out runs (the pool's workers are
    killed, the run folder cleared); the exit status is 128 + the signal."""

    def __init__(self, signum: int):
        self.signum = signum
        super().__init__(128 + signum)

    def __str__(self) -> str:
        return f"stopped by {signal.Signals(self.signum).name}"


STOP_SIGNALS = (signal.SIGTERM, signal.SIGINT, signal.SIGHUP)
_stopping_depth = 0


@contextmanager
def stopping():
    """Inside the block, SIGTERM, SIGINT and SIGHUP raise Stopped in the main
    thread (once: the clean-up then runs with them ignored). Signals a caller
    set to be ignored stay ignored; nested blocks share the outermost one's
    handlers; outside the main thread it does nothing."""
    global _stopping_depth
    if threading.current_thread() is not threading.main_thread() or _stopping_depth:
        _stopping_depth += 1
        try:
            yield
        finally:
            _stopping_depth -= 1
        return
    prev = {s: signal.getsignal(s) for s in STOP_SIGNALS}
    mine = [s for s, h in prev.items() if h is not signal.SIG_IGN]

    def stop(signum, frame):
        for s in mine:
            signal.signal(s, signal.SIG_IGN)
        os.write(2, f"obrin: {Stopped(signum)}: stopping its runs and clearing its outputs\n".encode())
        raise Stopped(signum)

    for s in mine:
        signal.signal(s, stop)
    _stopping_depth = 1
    try:
        yield
    finally:
        _stopping_depth = 0
        for s in mine:
            signal.signal(s, prev[s])


def _ngspice(exe: str, deck_path: Path, run_dir: Path, out, env: dict) -> int:
    """One ngspice batch run of deck_path in run_dir (log NAME.log, raw
    NAME.raw beside it) with environment env; its exit status. The child
    dies with this process."""
    parent = os.getpid()
    cmd = [exe, "-b", "-o", deck_path.with_suffix(".log").name,
           "-r", deck_path.with_suffix(".raw").name, deck_path.name]
    return subprocess.run(cmd, cwd=run_dir, stdout=out, stderr=subprocess.STDOUT, env=env,
                          preexec_fn=lambda: die_with_parent(parent)).returncode


def run_deck(kit, run_dir: Path, name: str, deck: str, tables=(), meas=()) -> SpiceRun:
    """Write and run one deck; each name in `tables` is a wrdata file it must
    write, each in `meas` a file of `name value` lines echoed in .control.
    Inside a pool worker the deck goes to that worker's own sub-folder
    (`worker<N>`); SpiceRun.deck says where.

    A failed run is an error naming the run and its log; there is no default.
    """
    with writes_to(run_dir):
        run_dir = worker_dir(kit, run_dir)
        deck_path = run_dir / f"{name}.sp"
        log = run_dir / f"{name}.log"
        for t in (*tables, *meas):
            (run_dir / t).unlink(missing_ok=True)
        deck_path.write_text(deck)
        exe = ngspice_exe()          # before the start line: a run that cannot start is not logged
        log_run("start", name, run_dir)
        rc = None
        try:
            with open(run_dir / f"{name}.out", "w") as out:
                rc = _ngspice(exe, deck_path, run_dir, out, kit.env())
        finally:
            log_run("end", name, run_dir, rc)
    what = f"ngspice run '{name}' (deck {deck_path})"
    text = log.read_text(errors="replace") if log.exists() else ""
    # an aborted analysis (time step too small) exits 0, and `linearize` then
    # stretches its last point over the whole run: a flat, full-length table
    if rc != 0 or _failed(_error_lines(text), deck):
        raise SpiceRunError(f"{what} failed (exit {rc}){_disk_full(run_dir)}; see {log}:\n"
                           + _error_lines(text)[-2000:])
    read = {}
    for t in tables:
        path = run_dir / t
        if not path.exists():
            raise SpiceRunError(f"{what} wrote no {t}{_disk_full(run_dir)}; see {log}")
        read[t] = read_wrdata(path, what)
        _check_span(path, read[t], deck, what)
    for t in meas:
        path = run_dir / t
        if not path.exists():
            raise SpiceRunError(f"{what} wrote no {t}{_disk_full(run_dir)}; see {log}")
        read[t] = read_meas(path, what)
    return SpiceRun(name, deck_path, log, read)


_TRAN = re.compile(r"^\s*\.?tran\s+(\S+)\s+(\S+)", re.I | re.M)


_NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*$", re.I)
_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


def spice_number(text: str):
    """A SPICE number (`2e-09`, `0.5p`, `10ns`, `1meg`) as a float, or None."""
    m = _NUMBER.match(text.strip())
    if m is None:
        return None
    return float(m.group(1)) * _SCALE.get((m.group(2) or "").lower(), 1.0)


def _check_span(path: Path, table: dict, deck: str, what: str) -> None:
    """A transient table must reach the deck's stop time, to within one
    output step (a linearized table ends on the last whole tstep): a table
    cut at a row boundary reads cleanly but ends early."""
    m = _TRAN.search(deck)
    if m is None or "time" not in table:
        return
    tstep, tstop = spice_number(m.group(1)), spice_number(m.group(2))
    if tstep is None or tstop is None:
        raise SpiceRunError(f"{what}: the deck's tran step and stop {m.group(1)!r} {m.group(2)!r} are "
                            f"not SPICE numbers")
    t = table["time"]
    # ngspice prints 9 digits: 1e-6 of tstop is far below any step
    if t[-1] < tstop - tstep - 1e-6 * tstop:
        raise SpiceRunError(f"{path}:{t.size + 1}: {what} wrote a table that ends at {t[-1]:.6g} s, "
                            f"more than a step ({tstep:.6g} s) before the run's stop time "
                            f"{tstop:.6g} s (a cut table)")


def _disk_full(run_dir: Path) -> str:
    """' (the disk holding ... is full)' when it is: ngspice then fails or
    writes short tables without saying why."""
    try:
        st = os.statvfs(run_dir)
    except OSError:
        return ""
    return f" (the disk holding {run_dir} is full)" if st.f_bavail * st.f_frsize < (1 << 20) else ""


SPICE_LOG_ENV = "OBRIN_SPICE_LOG"


def log_run(event: str, name: str, run_dir, rc=None) -> None:
    """Opt-in run log: with $OBRIN_SPICE_LOG naming a file, one line per run
    start and end (event, wall time, monotonic time, pid, run, folder, exit).
    One O_APPEND write per line, so pool workers can share the file."""
    path = os.environ.get(SPICE_LOG_ENV)
    if not path:
        return
    line = (f"{event}\t{time.time():.6f}\t{time.monotonic():.6f}\t{os.getpid()}\t{name}\t"
            f"{run_dir}\t{'' if rc is None else rc}\n")
    fd = os.open(path, os.O_WRONLY | os.O_APPEND | os.O_CREAT, 0o644)
    try:
        os.write(fd, line.encode())
    finally:
        os.close(fd)


@dataclass
class LoggedRun:
    pid: int
    name: str
    run_dir: str
    start: float          # monotonic s
    end: float | None     # None: no end line (the process died)
    rc: str = ""


def read_run_log(path) -> list:
    """The runs of an OBRIN_SPICE_LOG file, start paired with end per
    (pid, run, folder), in start order; a malformed line names file and line
    (a last line still being written is not read yet)."""
    runs, open_ = [], {}
    text = Path(path).read_text()
    # a last line without its newline is still being written (one append per line)
    lines = text.split("\n")[:-1]
    for no, line in enumerate(lines, 1):
        f = line.split("\t")
        if len(f) != 7 or f[0] not in ("start", "end"):
            raise ObrinError(f"{path}:{no}: not a run log line: {line!r}")
        try:
            mono, pid = float(f[2]), int(f[3])
        except ValueError:
            raise ObrinError(f"{path}:{no}: bad time or pid in {line!r}") from None
        key = (pid, f[4], f[5])
        if f[0] == "start":
            open_[key] = LoggedRun(pid, f[4], f[5], mono, None)
            runs.append(open_[key])
        elif key in open_:
            r = open_.pop(key)
            r.end, r.rc = mono, f[6]
        else:
            raise ObrinError(f"{path}:{no}: end of run {f[4]} (pid {pid}) without its start")
    return sorted(runs, key=lambda r: r.start)


def most_at_once(runs: list) -> int:
    """Largest number of runs between their start and end lines at one time."""
    ev = sorted([(r.start, 1) for r in runs] + [(r.end, -1) for r in runs if r.end is not None],
                key=lambda e: (e[0], e[1]))
    n = most = 0
    for _, d in ev:
        n += d
        most = max(most, n)
    return most


def read_meas(path: Path, run: str = "") -> dict:
    """`name value` lines echoed by a run's .control: name -> float. A line
    that is not that, a value that is not a finite number, a name twice or an
    empty file is an error naming file, line and the run (`run`: which one)."""
    path = Path(path)
    out = {}
    text = _read_text(path, run)
    for no, line in enumerate(text.splitlines(), 1):
        parts = line.split()
        if not parts:
            continue
        value = _finite(parts[1]) if len(parts) == 2 else None
        if value is None:
            raise SpiceRunError(f"{path}:{no}: {run or 'ngspice'} wrote {line!r}, not 'name value' "
                                f"with a finite number")
        key = parts[0].lower()
        if key in out:
            raise SpiceRunError(f"{path}:{no}: {run or 'ngspice'} wrote {parts[0]} twice")
        out[key] = value
    if not out:
        raise SpiceRunError(f"{path}:1: {run or 'ngspice'} wrote no measurement (empty file)")
    return out


def _finite(word: str):
    try:
        v = float(word)
    except ValueError:
        return None
    return v if math.isfinite(v) else None


def _read_text(path: Path, run: str) -> str:
    try:
        return path.read_text()
    except UnicodeDecodeError as e:
        raise SpiceRunError(f"{path}:1: {run or 'ngspice'} wrote bytes that are not text "
                            f"({e.reason} at byte {e.start})") from None
    except OSError as e:
        raise SpiceRunError(f"{path}: {run or 'ngspice'}: cannot read it ({e.strerror})") from None


_ABORT_AT = re.compile(r"timestep too small; time = ([-+0-9.eE]+)", re.I)


def _failed(lines: str, deck: str = "") -> bool:
    """Whether a run's error lines say it failed. An analysis aborted on a
    time step too small before its stop time failed; one that aborts at its
    stop time itself (ngspice-45 does, now and then, on a last step cut
    to nothing: a characterisation deck at mos_ss 27 C, a check deck with
    10-90 % thresholds) has made every point up to it, which the table's own
    span check holds."""
    low = lines.lower()
    if "error" in low or "fatal" in low:
        return True
    if "aborted" not in low and "timestep too small" not in low:
        return False
    m = _TRAN.search(deck)
    at = [spice_number(x) for x in _ABORT_AT.findall(lines)]
    if m is None or not at or any(a is None for a in at):
        return True
    tstep, tstop = spice_number(m.group(1)), spice_number(m.group(2))
    if tstep is None or tstop is None:
        return True
    return any(a < tstop * (1 - 1e-5) for a in at)     # ngspice prints 6 digits


def _error_lines(text: str) -> str:
    keep = [l for l in text.splitlines()
            if l.lstrip().lower().startswith(("error", "fatal")) or "simulation(s) aborted" in l
            or "timestep too small" in l.lower()]
    return "\n".join(keep)


def read_wrdata(path: Path, run: str = "") -> dict:
    """A wrdata table written with wr_singlescale and wr_vecnames: vector name
    (lower case) -> column. Every row must hold one finite number per name
    and there must be at least two rows; a cut, garbled or empty table is an
    error naming file, line and the run (`run`: which one, e.g. its deck)."""
    path = Path(path)
    who = run or "ngspice"
    text = _read_text(path, run)
    lines = text.splitlines()
    if not lines or not lines[0].split():
        raise SpiceRunError(f"{path}:1: {who} wrote an empty table (no vector names)")
    names = lines[0].split()
    bad = [n for n in names if _finite(n) is not None]
    if bad:
        raise SpiceRunError(f"{path}:1: {who} wrote {lines[0][:80]!r} where the vector names "
                            f"belong (wr_vecnames missing?)")
    if not text.endswith("\n"):
        raise SpiceRunError(f"{path}:{len(lines)}: {who} wrote a last line without its end "
                            f"(a cut table)")
    body = sum(1 for l in lines[1:] if l.strip())
    if body < 2:
        _bad_row(path, who, lines, names)
        raise SpiceRunError(f"{path}:{len(lines)}: {who} wrote {body} data rows, at least 2 needed "
                            f"(a cut table?)")
    try:
        data = np.loadtxt(lines[1:], ndmin=2, comments=None)
    except ValueError:
        data = None
    if data is None or data.shape[1:] != (len(names),) or not np.isfinite(data).all():
        _bad_row(path, who, lines, names)
        raise SpiceRunError(f"{path}:{len(lines)}: {who} wrote a table numpy cannot read")
    return {n.lower(): data[:, i] for i, n in enumerate(names)}


def _bad_row(path: Path, who: str, lines: list, names: list) -> None:
    """The first row of a table that is not one finite number per name,
    raised as an error naming its line; returns if every row is sound."""
    for no, line in enumerate(lines[1:], 2):
        words = line.split()
        if not words:
            continue
        if len(words) != len(names):
            raise SpiceRunError(f"{path}:{no}: {who} wrote {len(words)} values where the header "
                                f"names {len(names)} vectors (a cut or garbled table): {line[:80]!r}")
        for w, n in zip(words, names):
            if _finite(w) is None:
                raise SpiceRunError(f"{path}:{no}: {who} wrote {w!r} in column {n}, not a finite "
                                    f"number")


_WORKER_ID = None   # set in each pool worker: run_deck then writes into its own folder
_JOB = threading.local()   # .folder: a Dask job's own folder name (its worker may run threads)


def worker_dir(kit, run_dir) -> Path:
    """The folder this process runs decks in: run_dir itself, or inside a pool
    worker its own `worker<N>` folder under it (a Dask job: `job<N>`, N its
    place in the pool's list); made ready with .spiceinit."""
    run_dir = Path(run_dir)
    sub = getattr(_JOB, "folder", None) or (f"worker{_WORKER_ID}" if _WORKER_ID is not None else None)
    if sub is not None and run_dir.name != sub:
        run_dir = run_dir / sub
    return kit.prepare_run_dir(run_dir)


_PARENT = None      # in a pool worker: the pid of the process that started the pool


def _init_worker(counter, lock, parent):
    global _WORKER_ID, _PARENT
    # the parent's handlers (stopping()) are inherited by fork: a worker ends
    # on a signal, and when its parent ends, however that happens
    for s in STOP_SIGNALS:
        signal.signal(s, signal.SIG_DFL)
    _PARENT = parent
    die_with_parent(parent)
    from ..threads import pin_blas
    pin_blas()
    with lock:
        counter.value += 1
        _WORKER_ID = counter.value


def _call(args):
    # where PR_SET_PDEATHSIG is missing, an orphaned worker starts no new job
    if os.getppid() != _PARENT:
        os._exit(1)
    fn, kwargs = args
    return fn(**kwargs)
