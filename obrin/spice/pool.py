"""The pool that runs many decks at once: fn(**job) for each job in a process
pool of at most `workers` processes (each its own run folder, dying with its
parent; the worker's side, worker_dir and its initializer, is in
obrin.spice.run, which run_deck reads), or on a Dask cluster inside
dask_scheduler(address). The first job to fail raises its own error; the
others are cancelled and their workers killed."""
from __future__ import annotations

import os
from concurrent.futures import ProcessPoolExecutor, as_completed
from contextlib import contextmanager

from .. import ObrinError
from ..progress import Progress
from .run import _JOB, _call, _init_worker


def _stop_pool(pool, futures) -> None:
    """Cancel the jobs not started and kill the workers running the others
    (their ngspice runs die with them), then let the pool close."""
    for f in futures:
        f.cancel()
    # no public way to end running jobs (Python 3.14 adds terminate_workers)
    for p in list((getattr(pool, "_processes", None) or {}).values()):
        try:
            p.kill()
        except (OSError, ValueError):
            pass            # already gone
    pool.shutdown(wait=True, cancel_futures=True)


WORKERS_ENV = "OBRIN_WORKERS"


def positive_int(text: str) -> int | None:
    """text as a whole number of at least 1, or None."""
    try:
        n = int(text)
    except ValueError:
        return None
    return n if n >= 1 else None


def default_workers() -> int:
    """Processes a pool may use when the caller names none: $OBRIN_WORKERS
    (to share a machine), else the cores this process may run on."""
    text = os.environ.get(WORKERS_ENV, "").strip()
    if text:
        n = positive_int(text)
        if n is None:
            raise ObrinError(f"{WORKERS_ENV}={text!r}: not a positive whole number")
        from ..spec import load_spec
        top = int(load_spec()["run"]["workers_max"])
        if n > top:
            raise ObrinError(f"{WORKERS_ENV}={text!r}: at most {top} (spec.toml [run] workers_max)")
        return n
    if hasattr(os, "sched_getaffinity"):
        return len(os.sched_getaffinity(0)) or 1
    return os.cpu_count() or 1


_CLIENT = None    # a Dask client while dask_scheduler() holds one


@contextmanager
def dask_scheduler(address: str | None):
    """Inside the block, run_pool sends its jobs to the Dask cluster whose
    scheduler is at `address` (None: the local pool, as outside); a
    scheduler that does not answer is named at once. The cluster's workers
    must see this machine's files (the run folders, the kit) at the same
    paths and run the same OBRIN; each job runs in its own folder, one
    thread each, so the decks and results are those of the local pool bit
    for bit."""
    global _CLIENT
    if not address or _CLIENT is not None:
        yield
        return
    _CLIENT = _dask_client(address)
    try:
        yield
    finally:
        client, _CLIENT = _CLIENT, None
        client.close()


def _dask_call(fn, job: dict, index: int):
    """One job on a Dask worker: its own run folder (job<index>), one BLAS thread."""
    from ..threads import pin_blas
    pin_blas()
    _JOB.folder = f"job{index}"
    try:
        return fn(**job)
    finally:
        _JOB.folder = None


DASK_CONNECT_S = 10


def _dask_address(address: str) -> tuple:
    """(host, port) of a scheduler address tcp://HOST:PORT (or HOST:PORT), or
    an error saying what it is not."""
    a = address.strip()
    proto, sep, rest = a.partition("://")
    if not sep:
        proto, rest = "tcp", a
    if proto != "tcp":
        raise ObrinError(f"--scheduler {address}: protocol '{proto}' is not one OBRIN speaks; give "
                         f"tcp://HOST:PORT")
    host, colon, port = rest.rpartition(":")
    host = host.strip("[]")
    if not colon or not host or not port.isdigit() or not 0 < int(port) < 65536:
        raise ObrinError(f"--scheduler {address}: not a scheduler address of the form "
                         f"tcp://HOST:PORT (e.g. tcp://127.0.0.1:8786)")
    return host, int(port)


def _dask_probe(address: str) -> None:
    """A Dask scheduler speaks first: on a new connection it sends its
    handshake (msgpack naming compression and pickle-protocol). Whatever
    listens there and does not, within DASK_CONNECT_S, is not one: named
    here, before distributed's Client, which can wait on it for ever."""
    import socket
    host, port = _dask_address(address)
    try:
        with socket.create_connection((host, port), timeout=DASK_CONNECT_S) as s:
            s.settimeout(DASK_CONNECT_S)
            got = b""
            while b"pickle-protocol" not in got and len(got) < 4096:
                chunk = s.recv(4096)
                if not chunk:
                    break
                got += chunk
    except socket.timeout:
        raise ObrinError(f"--scheduler {address}: something listens there but sent no Dask "
                         f"handshake within {DASK_CONNECT_S} s: not a Dask scheduler") from None
    except OSError as e:
        raise ObrinError(f"--scheduler {address}: no Dask scheduler answers there "
                         f"({e.strerror or e})") from None
    if b"pickle-protocol" not in got:
        raise ObrinError(f"--scheduler {address}: what answers there is not a Dask scheduler "
                         f"(its first bytes: {got[:24]!r})")


def _dask_client(address: str):
    try:
        from distributed import Client
    except ImportError:
        raise ObrinError(f"--scheduler {address}: the Python package distributed (Dask) is not "
                         f"installed; ./setup.sh installs it") from None
    _dask_probe(address)
    try:
        return Client(address, timeout=f"{DASK_CONNECT_S}s", set_as_default=False)
    except (OSError, TimeoutError, ValueError) as e:
        raise ObrinError(f"--scheduler {address}: no Dask scheduler answers there within "
                         f"{DASK_CONNECT_S} s ({type(e).__name__}: {e})") from None


def _run_dask(fn, jobs: list, step, unit) -> list:
    """The jobs on the held Dask cluster, results in job order; the first
    job to fail raises its own error and the others are cancelled."""
    from distributed import as_completed as dask_completed
    out = [None] * len(jobs)
    with Progress(step, len(jobs), unit) as shown:
        futures = [_CLIENT.submit(_dask_call, fn, j, i, pure=False) for i, j in enumerate(jobs)]
        where = {f.key: i for i, f in enumerate(futures)}
        try:
            for f in dask_completed(futures, loop=_CLIENT.loop):
                out[where[f.key]] = f.result()
                shown.advance()
        except BaseException:
            _CLIENT.cancel(futures)
            raise
    return out


def run_pool(fn, jobs: list[dict], workers: int | None = None, step: str | None = None,
             unit: str = "runs") -> list:
    """Run fn(**job) for each job in a process pool of at most `workers`
    processes (default: default_workers()), one run folder per worker (a
    `worker<N>` folder under each job's run_dir). Results come back in job
    order. The first job to fail raises its own error; jobs not yet started
    are cancelled and the workers running the others killed, as on Stopped
    (a signal) or any other exception in this process. Workers die with this
    process. With `step` named, a terminal shows `step: k/N runs` as jobs
    finish (obrin.progress). Inside dask_scheduler(address) the jobs go to
    that Dask cluster instead (`workers` is then the cluster's own)."""
    import multiprocessing as mp
    if workers is not None and workers < 1:
        raise ObrinError(f"workers must be at least 1, not {workers}")
    workers = max(1, min(len(jobs), workers or default_workers()))
    if not jobs:
        return []
    if _CLIENT is not None:
        return _run_dask(fn, jobs, step, unit)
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
                                 initargs=(counter, lock, os.getpid())) as pool:
            futures = {pool.submit(_call, (fn, j)): i for i, j in enumerate(jobs)}
            try:
                # completion order, so the count moves as runs end; each
                # result goes back to its job's place
                for f in as_completed(futures):
                    out[futures[f]] = f.result()
                    shown.advance()
            except BaseException:
                _stop_pool(pool, futures)
                raise
        return out
