"""Planted bugs in OBRIN's code, each caught on a value.

Every file of tests/faults/ is a deliberate test bug: a unified diff of one
file under obrin/, whose first lines say what it breaks and name the tests
that must catch it. Each is applied to a copy of the package (never to the
package itself) and those tests run against the copy in a process of their
own; they must fail, and fail on an assertion (a value), not on an error.
The list is the folder's, the same for every commit; the product holds no
switch that plants a fault (a test below looks)."""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
FAULTS = sorted((REPO / "tests" / "faults").glob("*.patch"))
# what a failure on a value looks like in pytest's short summary
ON_A_VALUE = re.compile(r" - (AssertionError|assert |GateError|Failed: DID NOT RAISE)")


def header(path: Path) -> tuple:
    """(what it breaks, [test ids]) from a patch's first lines."""
    what, caught = None, []
    for line in path.read_text().splitlines():
        if not line.startswith("#"):
            break
        if line.startswith("# deliberate test bug: "):
            what = line.split(": ", 1)[1]
        elif line.startswith("# caught by: "):
            caught.append(line.split(": ", 1)[1].strip())
    return what, caught


def test_the_fault_list_is_whole():
    assert len(FAULTS) >= 19
    for p in FAULTS:
        what, caught = header(p)
        assert what and caught, f"{p.name}: no 'deliberate test bug:' or 'caught by:' line"
        for c in caught:
            f, _, name = c.partition("::")
            assert (REPO / f).is_file() and f"def {name}(" in (REPO / f).read_text(), c


@pytest.fixture(scope="module")
def pristine(tmp_path_factory) -> Path:
    """A copy of obrin/ as it is (no caches), beside links to the checkout's
    other top-level files it reads (spec.toml, unmet.toml, tests/cases ...)."""
    root = tmp_path_factory.mktemp("code")
    shutil.copytree(REPO / "obrin", root / "obrin", ignore=shutil.ignore_patterns("__pycache__"))
    for f in REPO.iterdir():
        if f.name not in ("obrin", ".git", ".venv", "runs") and not f.name.endswith(".egg-info"):
            (root / f.name).symlink_to(f)
    return root


def _apply(pristine: Path, patch: Path, dest: Path) -> Path:
    shutil.copytree(pristine, dest, symlinks=True)
    p = subprocess.run(["patch", "-p1", "--no-backup-if-mismatch", "-d", str(dest), "-i", str(patch)],
                       capture_output=True, text=True)
    assert p.returncode == 0, f"{patch.name} no longer applies to obrin/:\n{p.stdout}{p.stderr}"
    return dest


def _run(code: Path, tests: list) -> subprocess.CompletedProcess:
    # (a wide terminal: the short summary keeps each failure's message)
    env = dict(os.environ, PYTHONPATH=str(code), OBRIN_PROGRESS="0", COLUMNS="1000")
    # -P: the working folder (the checkout, which holds obrin/) is not put on sys.path
    where = subprocess.run([sys.executable, "-P", "-c", "import obrin; print(obrin.__file__)"], env=env,
                           capture_output=True, text=True, cwd=REPO)
    assert Path(where.stdout.strip()).resolve().is_relative_to(code.resolve()), where.stdout + where.stderr
    return subprocess.run([sys.executable, "-P", "-m", "pytest", "-q", "-rf", "-p", "no:cacheprovider",
                           "--no-header", *tests], env=env, capture_output=True, text=True, cwd=REPO,
                          timeout=900)


@pytest.mark.parametrize("patch", FAULTS, ids=[p.stem for p in FAULTS])
def test_a_planted_bug_fails_its_tests_on_a_value(patch, pristine, tmp_path):
    what, caught = header(patch)
    code = _apply(pristine, patch, tmp_path / "code")
    r = _run(code, caught)
    out = r.stdout + r.stderr
    assert r.returncode == 1, f"{patch.name} ({what}) was not caught (pytest exit {r.returncode}):\n{out[-3000:]}"
    failed = [l for l in out.splitlines() if l.startswith("FAILED ")]
    assert failed and all(ON_A_VALUE.search(l) for l in failed), \
        f"{patch.name}: a failure not on a value:\n" + "\n".join(failed)
    assert " error" not in out.splitlines()[-1], out[-2000:]


def test_the_same_tests_pass_on_the_copy_as_it_is(pristine):
    """Every test a fault names passes on the unpatched copy: what fails with
    a fault is the fault's doing."""
    tests = sorted({c for p in FAULTS for c in header(p)[1]})
    r = _run(pristine, tests)
    assert r.returncode == 0, (r.stdout + r.stderr)[-3000:]


def test_no_planted_fault_switch_in_the_product():
    """The product carries no code whose only purpose is to plant a fault:
    faults in data are made by test code, faults in code are tests/faults/."""
    hits = []
    for f in sorted((REPO / "obrin").rglob("*")):
        if f.suffix not in (".py", ".tcl", ".sp", ".ys") or "__pycache__" in f.parts:
            continue
        for no, line in enumerate(f.read_text().splitlines(), 1):
            if re.search(r"planted|plant faults|r_scale\s*=\s*None|swap_rise_fall|scaled_length_subckt|extra_tcl",
                         line, flags=re.I):
                hits.append(f"{f.relative_to(REPO)}:{no}: {line.strip()}")
    assert hits == [], "\n".join(hits)
