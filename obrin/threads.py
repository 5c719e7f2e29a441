"""One BLAS / OpenMP thread per process.

numpy's OpenBLAS starts one thread per core by default; on a busy machine a
small batched solve then waited on its own threads (1000x slower than with
one). OBRIN parallelises by processes (ngspice runs, pool workers), so every
process keeps one thread: `pin_blas()` limits the libraries already loaded
(threadpoolctl, the limit held for the life of the process) and sets the
usual variables, which libraries loaded later and child processes read.

Called at the start of `obrin.cli.main`, in each pool worker
(obrin.spice.run._init_worker) and when the test suite is imported.
"""
from __future__ import annotations

import os

# read by OpenBLAS, MKL, BLIS, Accelerate, OpenMP runtimes, numexpr and numba
# when they load (so also by every child process)
THREAD_VARS = ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS", "BLIS_NUM_THREADS",
               "VECLIB_MAXIMUM_THREADS", "NUMEXPR_NUM_THREADS", "NUMBA_NUM_THREADS")

_LIMITS = None   # the threadpoolctl limiter, kept alive for the process


def pin_blas() -> dict:
    """Pin BLAS and OpenMP thread pools of this process to one thread.

    Returns library -> threads as threadpoolctl reports them afterwards."""
    global _LIMITS
    for var in THREAD_VARS:
        os.environ[var] = "1"
    # load the BLAS libraries OBRIN uses now, so the limit reaches them
    import numpy  # noqa: F401
    import scipy.linalg  # noqa: F401
    from threadpoolctl import threadpool_limits
    _LIMITS = threadpool_limits(limits=1)
    return pool_threads()


def pool_threads(user_api: str | None = None) -> dict:
    """'<user_api> <internal_api> <file>' -> threads, for every thread pool
    (BLAS, OpenMP) loaded in this process; user_api "blas" or "openmp" to
    keep one kind."""
    from threadpoolctl import threadpool_info
    return {f"{i['user_api']} {i['internal_api']} {os.path.basename(i['filepath'])}": i["num_threads"]
            for i in threadpool_info() if user_api is None or i["user_api"] == user_api}


def blas_threads() -> int:
    """The most threads any loaded BLAS library will use in this process."""
    return max(pool_threads("blas").values(), default=0)
