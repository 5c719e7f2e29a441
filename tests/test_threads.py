"""One BLAS thread per process: pinned in the test process (conftest), in
pool workers and by a fresh process that calls pin_blas(); the check sees
more than one thread where nothing pins them."""
import json
import os
import subprocess
import sys

from obrin.spice.pool import run_pool
from obrin.threads import THREAD_VARS, blas_threads, pin_blas, pool_threads

REPORT = ("import json, numpy, scipy.linalg; {pin}from obrin.threads import pool_threads; "
          "print(json.dumps(pool_threads('blas')))")


def _fresh_process(pin: bool, **env_vars) -> dict:
    """BLAS library -> threads in a new Python process whose environment has
    none of the thread variables but env_vars."""
    env = {k: v for k, v in os.environ.items() if k not in THREAD_VARS}
    env.update(env_vars)
    code = REPORT.format(pin="from obrin.threads import pin_blas; pin_blas(); " if pin else "")
    out = subprocess.run([sys.executable, "-c", code], env=env, capture_output=True, text=True,
                         check=True)
    return json.loads(out.stdout)


def test_test_process_is_pinned():
    libs = pool_threads("blas")
    assert libs, "no BLAS library loaded: numpy should have brought OpenBLAS"
    assert set(libs.values()) == {1}, libs
    assert blas_threads() == 1
    assert all(os.environ[v] == "1" for v in THREAD_VARS)


def test_pin_blas_reports_one_thread_everywhere():
    after = pin_blas()
    assert after and set(after.values()) == {1}, after


def test_the_check_sees_more_than_one_thread_when_unpinned():
    # a process told to use two threads, not pinned: the check must see 2
    two = _fresh_process(pin=False, OPENBLAS_NUM_THREADS="2")
    assert two and max(two.values()) == 2, two
    # the same process pinned: 1 for every library
    pinned = _fresh_process(pin=True, OPENBLAS_NUM_THREADS="2")
    assert pinned and set(pinned.values()) == {1}, pinned
    # OpenBLAS's own default: one thread per core it may use
    default = _fresh_process(pin=False)
    if len(os.sched_getaffinity(0)) > 1:
        assert max(default.values()) > 1, default
    else:
        assert set(default.values()) == {1}, default


def _worker_threads():
    return pool_threads("blas")


def test_pool_workers_are_pinned():
    """Workers forked from a parent running two BLAS threads pin themselves."""
    from threadpoolctl import threadpool_limits
    with threadpool_limits(limits=2, user_api="blas"):
        assert max(pool_threads("blas").values()) == 2
        out = run_pool(_worker_threads, [{}, {}], workers=2)
    assert set(pool_threads("blas").values()) == {1}
    assert len(out) == 2
    for libs in out:
        assert libs and set(libs.values()) == {1}, libs
