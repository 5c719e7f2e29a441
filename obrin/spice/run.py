"""Running ngspice: one deck, one run folder, one thread.

Decks are rendered from templates in decks/. Measurements are taken in Python
from a `wrdata` table written inside `.control` (spicelib passes -r, which
makes ngspice skip netlist .meas).
"""
from __future__ import annotations

import os
import subprocess
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path
from string import Template

import numpy as np

from .. import ObrinError
from ..progress import Progress

DECK_DIR = Path(__file__).parent / "decks"


class SpiceRunError(ObrinError):
    pass


def template(name: str) -> Template:
    return Template((DECK_DIR / name).read_text())


def header(title: str, corner, options: str = "") -> str:
    return template("header.sp").substitute(
        title=title, mos=corner.mos, res=corner.res, temp_c=f"{corner.temp_c:g}",
        vdd=f"{corner.vdd:g}", options=options)


@dataclass
class SpiceRun:
    name: str
    deck: Path
    log: Path
    tables: dict  # name -> ndarray read from wrdata files


def _simulator():
    from spicelib.simulators.ngspice_simulator import NGspiceSimulator
    NGspiceSimulator.set_compatibility_mode(None)
    return NGspiceSimulator


def run_deck(kit, run_dir: Path, name: str, deck: str, tables=(), meas=()) -> SpiceRun:
    """Write and run one deck; each name in `tables` is a wrdata file it must
    write, each in `meas` a file of `name value` lines echoed in .control.
    Inside a pool worker the deck goes to that worker's own sub-folder
    (`worker<N>`); SpiceRun.deck says where.

    A failed run is an error naming the run and its log; there is no default.
    """
    run_dir = worker_dir(kit, run_dir)
    deck_path = run_dir / f"{name}.sp"
    log = run_dir / f"{name}.log"
    for t in (*tables, *meas):
        (run_dir / t).unlink(missing_ok=True)
    deck_path.write_text(deck)
    sim = _simulator()
    saved = dict(os.environ)
    os.environ.update(kit.env())
    log_run("start", name, run_dir)
    rc = None
    try:
        with open(run_dir / f"{name}.out", "w") as out:
            rc = sim.run(deck_path.name, cwd=str(run_dir), stdout=out, stderr=subprocess.STDOUT)
    finally:
        os.environ.clear()
        os.environ.update(saved)
        log_run("end", name, run_dir, rc)
    text = log.read_text(errors="replace") if log.exists() else ""
    if rc != 0 or "Error" in _error_lines(text):
        raise SpiceRunError(f"ngspice run '{name}' in {run_dir} failed (exit {rc}); see {log}:\n"
                           + _error_lines(text)[-2000:])
    read = {}
    for t in tables:
        path = run_dir / t
        if not path.exists():
            raise SpiceRunError(f"ngspice run '{name}' in {run_dir} wrote no {t}; see {log}")
        read[t] = read_wrdata(path)
    for t in meas:
        path = run_dir / t
        if not path.exists():
            raise SpiceRunError(f"ngspice run '{name}' in {run_dir} wrote no {t}; see {log}")
        read[t] = read_meas(path, name)
    return SpiceRun(name, deck_path, log, read)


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
    (pid, run, folder), in start order; a malformed line names file and line."""
    runs, open_ = [], {}
    for no, line in enumerate(Path(path).read_text().splitlines(), 1):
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


def read_meas(path: Path, run: str) -> dict:
    out = {}
    for no, line in enumerate(Path(path).read_text().splitlines(), 1):
        parts = line.split()
        if not parts:
            continue
        try:
            out[parts[0].lower()] = float(parts[1])
        except (IndexError, ValueError):
            raise SpiceRunError(f"{path}:{no}: run '{run}' wrote '{line}', not 'name value'") from None
    return out


def _error_lines(text: str) -> str:
    keep = [l for l in text.splitlines()
            if l.lstrip().lower().startswith(("error", "fatal")) or "simulation(s) aborted" in l
            or "timestep too small" in l]
    return "\n".join(keep)


def read_wrdata(path: Path) -> np.ndarray:
    """A wrdata table written with wr_singlescale and wr_vecnames: returns a
    structured array keyed by vector name."""
    with open(path) as f:
        names = f.readline().split()
        data = np.loadtxt(f, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != len(names):
        raise SpiceRunError(f"{path}: {data.shape[0]} rows x {data.shape[1]} columns, "
                           f"header names {len(names)} vectors")
    return {n.lower(): data[:, i] for i, n in enumerate(names)}


_WORKER_ID = None   # set in each pool worker: run_deck then writes into its own folder


def worker_dir(kit, run_dir) -> Path:
    """The folder this process runs decks in: run_dir itself, or inside a pool
    worker its own `worker<N>` folder under it; made ready with .spiceinit."""
    run_dir = Path(run_dir)
    if _WORKER_ID is not None and run_dir.name != f"worker{_WORKER_ID}":
        run_dir = run_dir / f"worker{_WORKER_ID}"
    return kit.prepare_run_dir(run_dir)


def _init_worker(counter, lock):
    global _WORKER_ID
    from ..threads import pin_blas
    pin_blas()
    with lock:
        counter.value += 1
        _WORKER_ID = counter.value


def _call(args):
    fn, kwargs = args
    return fn(**kwargs)


WORKERS_ENV = "OBRIN_WORKERS"


def default_workers() -> int:
    """Processes a pool may use when the caller names none: $OBRIN_WORKERS
    (to share a machine), else the cores this process may run on."""
    text = os.environ.get(WORKERS_ENV, "").strip()
    if text:
        try:
            n = int(text)
        except ValueError:
            n = 0
        if n < 1:
            raise ObrinError(f"{WORKERS_ENV}={text!r}: not a positive whole number")
        return n
    if hasattr(os, "sched_getaffinity"):
        return len(os.sched_getaffinity(0)) or 1
    return os.cpu_count() or 1


def run_pool(fn, jobs: list[dict], workers: int | None = None, step: str | None = None,
             unit: str = "runs") -> list:
    """Run fn(**job) for each job in a process pool of at most `workers`
    processes (default: default_workers()), one run folder per worker (a
    `worker<N>` folder under each job's run_dir). Results come back in job
    order. The first job to fail raises its own error; jobs not yet started
    are cancelled. With `step` named, a terminal shows `step: k/N runs` as
    jobs finish (obrin.progress)."""
    import multiprocessing as mp
    if workers is not None and workers < 1:
        raise ObrinError(f"workers must be at least 1, not {workers}")
    workers = max(1, min(len(jobs), workers or default_workers()))
    if not jobs:
        return []
    with Progress(step, len(jobs), unit) as shown:
        if workers == 1 or len(jobs) == 1:
            out = []
            for j in jobs:
                out.append(fn(**j))
                shown.advance()
            return out
        ctx = mp.get_context("fork")
        counter, lock = ctx.Value("i", 0), ctx.Lock()
        out = [None] * len(jobs)
        with ProcessPoolExecutor(max_workers=workers, mp_context=ctx, initializer=_init_worker,
                                 initargs=(counter, lock)) as pool:
            futures = {pool.submit(_call, (fn, j)): i for i, j in enumerate(jobs)}
            try:
                # completion order, so the count moves as runs end; each
                # result goes back to its job's place
                for f in as_completed(futures):
                    out[futures[f]] = f.result()
                    shown.advance()
            except BaseException:
                for f in futures:
                    f.cancel()
                raise
        return out

