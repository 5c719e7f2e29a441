import atexit
import functools
import math
import numbers
import os
import shutil
import tempfile

import numpy as np
import pytest

from obrin.threads import pin_blas
from obrin.unmet import load_unmet

# one BLAS thread in the test process and everything it starts
pin_blas()

# matplotlib writes a font cache under HOME, which CI leaves empty; the
# session's own folder goes when the session ends (pytester's inner sessions too)
if "MPLCONFIGDIR" not in os.environ:
    os.environ["MPLCONFIGDIR"] = tempfile.mkdtemp(prefix="obrin-mpl-")
    atexit.register(shutil.rmtree, os.environ["MPLCONFIGDIR"], ignore_errors=True)

# pytester: tests/test_planted.py runs a pytest of its own to show a crash
# under an unmet mark is reported as a failure
pytest_plugins = ["pytester"]


# --- pytest.approx must say its absolute tolerance on small values ----------
# approx's default abs is 1e-12: on farads it passes anything (0 == approx(7e-15)),
# on picoseconds it turns rel into about 1 ps. A call without abs= whose
# expected value holds a non-zero magnitude where that default dominates, or
# comes within APPROX_FACTOR of rel x |x|, is refused before it compares.
APPROX_DEFAULT_REL, APPROX_DEFAULT_ABS, APPROX_FACTOR = 1e-6, 1e-12, 10.0


class ApproxScaleError(ValueError):
    pass


def _magnitudes(expected, where=""):
    """(where, |x|) of every number in expected: scalars, arrays, lists,
    tuples, sets, dicts (values), nested."""
    if isinstance(expected, bool):
        return
    if isinstance(expected, numbers.Number):
        try:
            yield where, float(abs(expected))
        except (TypeError, ValueError):
            pass
    elif isinstance(expected, np.ndarray):
        if expected.dtype.kind in "iufc":
            for idx, v in np.ndenumerate(expected):
                yield f"{where}{list(idx)}", float(abs(v))
        elif expected.dtype.kind == "O":
            for idx, v in np.ndenumerate(expected):
                yield from _magnitudes(v, f"{where}{list(idx)}")
    elif isinstance(expected, dict):
        for k, v in expected.items():
            yield from _magnitudes(v, f"{where}[{k!r}]")
    elif isinstance(expected, (list, tuple)):
        for i, v in enumerate(expected):
            yield from _magnitudes(v, f"{where}[{i}]")
    elif isinstance(expected, (set, frozenset)):
        for v in expected:
            yield from _magnitudes(v, f"{where}{{}}")


def approx_scale_problem(expected, rel=None):
    """The first value of expected that approx without abs= would compare
    with the default 1e-12 in charge, as a message; None if there is none."""
    r = APPROX_DEFAULT_REL if rel is None else float(rel)
    for where, m in _magnitudes(expected):
        if m and math.isfinite(m) and APPROX_DEFAULT_ABS * APPROX_FACTOR >= r * m:
            return (f"pytest.approx without abs= on expected{where} = {m:.6g}: rel {r:g} x |x| = "
                    f"{r * m:.3g} is not {APPROX_FACTOR:g} x above approx's default abs "
                    f"{APPROX_DEFAULT_ABS:g}; give abs= in the quantity's own scale (s, F, ohm, ...)")
    return None


def _guard_approx(approx):
    if getattr(approx, "obrin_guarded", False):
        return approx

    @functools.wraps(approx)
    def guarded(expected, rel=None, abs=None, nan_ok=False):
        if abs is None:
            why = approx_scale_problem(expected, rel)
            if why:
                raise ApproxScaleError(why)
        return approx(expected, rel=rel, abs=abs, nan_ok=nan_ok)

    guarded.obrin_guarded = True
    guarded.unguarded = approx
    return guarded


# at import, before any test module binds pytest.approx
pytest.approx = _guard_approx(pytest.approx)


# --- unmet rows ---------------------------------------------------------------

def mark_unmet(items, rows: dict) -> None:
    """A test marked unmet(row) is a strict expected failure while its row is
    in `rows`, and an ordinary test once the row is gone. It is expected to
    fail on its assertion (unmet(row, raises=GateError) for a test that
    asserts through a gate): any other exception, a fixture's crash or an
    OpenSTA error, is a failure."""
    for item in items:
        for mark in item.iter_markers("unmet"):
            row = mark.args[0]
            if row in rows:
                r = rows[row]
                item.add_marker(pytest.mark.xfail(
                    strict=True, raises=mark.kwargs.get("raises", AssertionError),
                    reason=f"unmet {row}: {r.get('figure')} measured {r.get('measured')}"))


def pytest_collection_modifyitems(config, items):
    mark_unmet(items, load_unmet())


def pytest_report_header(config):
    from obrin.unmet import format_unmet
    return format_unmet(load_unmet())


@pytest.fixture(scope="session")
def liberty_path():
    """OBRIN's committed sample Liberty (its own characterisation of buf_2,
    inv_1 and nor2_1; test_charz checks a fresh run still matches it)."""
    from obrin.liberty import samples_path
    path = samples_path()
    assert path.exists(), f"{path} missing: run python -m obrin.charz.sample"
    return path


@pytest.fixture(scope="session")
def corner_lib_dir(tmp_path_factory):
    """The session's one corner library (line4's corner): built by corner_lib,
    shared by every test that needs it, never by the repository's runs/."""
    return tmp_path_factory.mktemp("corner_lib") / "lib"


@pytest.fixture(scope="session")
def library_build_log(corner_lib_dir):
    """The ngspice run log of corner_lib's build."""
    return corner_lib_dir.parent / "library_build_spice.log"


@pytest.fixture(scope="session")
def charz_root(tmp_path_factory):
    return tmp_path_factory.mktemp("charz")


@pytest.fixture(scope="session")
def corner_lib(corner_lib_dir, library_build_log, charz_root):
    """The corner library at line4's corner (tt, 27 C, 1.2 V), as `obrin char
    line4` builds it: the nine cells characterised once, their ngspice runs
    kept under charz_root/grid (what the charz tests read), current-source
    models of the line's cells, its rppd; its runs logged."""
    from obrin.geometry.case import builtin_case
    from obrin.library import ensure_library
    with pytest.MonkeyPatch.context() as mp:
        mp.setenv("OBRIN_SPICE_LOG", str(library_build_log))
        return ensure_library(builtin_case("line4"), lib_dir=corner_lib_dir,
                              keep_runs=charz_root / "grid")


@pytest.fixture(scope="session")
def line_run(tmp_path_factory, corner_lib, corner_lib_dir):
    """line4 through every step once from the session's library (nothing
    characterised): SPEF, reduction, driver models, prediction, the direct
    ngspice run, OpenSTA, report."""
    from obrin.flow import run_line
    from obrin.geometry.case import builtin_case
    run = run_line(builtin_case("line4"), run_dir=tmp_path_factory.mktemp("line4"),
                   lib_dir=corner_lib_dir)
    assert run.library.built == [], "line4 should need nothing its corner library lacks"
    return run


@pytest.fixture(scope="session")
def line16_run(tmp_path_factory, line_run, corner_lib_dir):
    """The built-in case, the user's 16-stage line, through every step at
    line4's corner: the session's library serves it whole."""
    from obrin.flow import run_line
    from obrin.geometry.case import builtin_case
    run = run_line(builtin_case(), run_dir=tmp_path_factory.mktemp("line16"), lib_dir=corner_lib_dir)
    assert run.case.name == "line16"
    assert run.library.built == [], "line16 should need nothing line4's corner library lacks"
    return run


# the CI sample of `obrin sweep` on the 16-stage line: the spec's two extremes
# and a point of each skewed corner, at the supply and temperature ends the
# extremes leave out
SWEEP_SAMPLE = ("mos_ss/1.08/125", "mos_ff/1.32/-40", "mos_sf/1.08/-40", "mos_fs/1.32/125")
# line4 at the session's corner and beyond the kit's temperature range
SWEEP_EDGE = ("mos_tt/1.2/27", "mos_tt/1.2/150")


@pytest.fixture(scope="session")
def sweep_lib_root(tmp_path_factory, corner_lib):
    """A library folder for the sweeps and the crossed corner (never the
    repository's runs/), the session library's two parts linked in: a part
    one of them builds serves the others' points at its corner."""
    root = tmp_path_factory.mktemp("sweep_libs")
    for part in corner_lib.parts.values():
        (root / part.path.name).symlink_to(part.path)
    return root


@pytest.fixture(scope="session")
def mc_lib(corner_lib, tmp_path_factory):
    """A copy of the session library for the Monte Carlo tests: their
    mismatch entries (and the parts of a Monte Carlo's other points) are
    built into it once, never into the session library itself."""
    import shutil
    return shutil.copytree(corner_lib.path, tmp_path_factory.mktemp("mc_lib") / "lib",
                           ignore=shutil.ignore_patterns(".lock"))


@pytest.fixture(scope="session")
def sweep16(tmp_path_factory, sweep_lib_root):
    """`obrin sweep line16` over SWEEP_SAMPLE with --check 2 (seed 1): four
    corner libraries built, four direct ngspice runs of the whole line."""
    from obrin.geometry.case import builtin_case
    from obrin.sweep.grid import parse_point
    from obrin.sweep.run import run_sweep
    return run_sweep(builtin_case(), [parse_point(p) for p in SWEEP_SAMPLE],
                     run_dir=tmp_path_factory.mktemp("sweep16") / "sweep", lib_root=sweep_lib_root,
                     check=2, seed=1)


@pytest.fixture(scope="session")
def sweep_edge(tmp_path_factory, sweep_lib_root):
    """line4 swept at SWEEP_EDGE (one library built: tt at 150 C)."""
    from obrin.geometry.case import builtin_case
    from obrin.sweep.grid import parse_point
    from obrin.sweep.run import run_sweep
    return run_sweep(builtin_case("line4"), [parse_point(p) for p in SWEEP_EDGE],
                     run_dir=tmp_path_factory.mktemp("sweep4") / "sweep", lib_root=sweep_lib_root)


@pytest.fixture(scope="session")
def sample_line4(liberty_path):
    """line4 built from the sample Liberty's pin caps and the rppd of facts.md
    (0.5 x 0.5 um at tt, 27 C): a line for OpenSTA tests with no ngspice run."""
    from obrin.geometry.case import builtin_case, load_case
    from obrin.kit import load_kit
    from obrin.kit.layers import read_tech_lef
    from obrin.liberty.reader import read_liberty_tables
    from obrin.rcnet.build import build_line
    from obrin.rcnet.rppd import RppdValues
    data = read_liberty_tables(liberty_path, ["sg13g2_buf_2", "sg13g2_inv_1"])
    pin_caps = {(c, "A"): data.cells[c].pins["A"].capacitance for c in data.cells}
    return build_line(load_case(builtin_case("line4")), read_tech_lef(load_kit().tech_lef),
                      RppdValues(0.5, 0.5, 394.1, 1.542e-16), pin_caps)


@pytest.fixture(scope="session")
def spec():
    """spec.toml as the code reads it."""
    from obrin.spec import load_spec
    return load_spec()


@pytest.fixture(scope="session")
def charz(corner_lib):
    """The nine cells characterised at tt, 27 C, 1.2 V: the session library's
    own characterisation (every arc and state on the 7 x 7 grid, driver
    waveforms, leakage), its raw results and waveforms kept under
    charz_root/grid. One characterisation serves the library and these tests."""
    from obrin.charz.cells import CELLS
    lib = corner_lib.characterised
    assert lib is not None and list(lib.cells) == list(CELLS), \
        "the session library was not characterised in this session"
    return lib


@pytest.fixture(scope="session")
def charz_file(charz, charz_root):
    from obrin.liberty.writer import write_liberty
    return write_liberty(charz, charz_root / "obrin.lib")


@pytest.fixture(scope="session")
def charz_read(charz_file):
    from obrin.liberty.reader import read_liberty_tables
    return read_liberty_tables(charz_file)


@pytest.fixture(scope="session")
def check_sims(charz_read, charz_root):
    """The independent check's runs for all nine cells (every point kind of
    every arc and state, each output at its max_capacitance, leakage), with
    characterisation's code out of reach."""
    from charz_common import independent_checks
    from obrin.charz.check import max_cap_points
    from obrin.kit.corner import Corner
    from obrin.kit.pdk import load_kit
    return independent_checks(load_kit(), Corner(), charz_read.header, charz_root / "check",
                              ramp_points=max_cap_points(charz_read))


@pytest.fixture
def obrin_cli(capsys):
    """`obrin ARGV...` in process as the console script runs it: (exit code,
    stdout, stderr). A command obrin does not have is argparse's exit 2."""
    from obrin.cli import main

    def run(argv):
        try:
            rc = main([str(a) for a in argv])
        except SystemExit as e:
            rc = e.code if isinstance(e.code, int) else 1
        out = capsys.readouterr()
        return rc, out.out, out.err
    return run
