import os
import tempfile

import pytest

from obrin.threads import pin_blas
from obrin.unmet import load_unmet

# one BLAS thread in the test process and everything it starts
pin_blas()

# matplotlib writes a font cache under HOME, which CI leaves empty
os.environ.setdefault("MPLCONFIGDIR", tempfile.mkdtemp(prefix="obrin-mpl-"))


def pytest_collection_modifyitems(config, items):
    """A test marked unmet(row) is a strict expected failure while its row is
    in unmet.toml, and an ordinary test once the row is gone."""
    rows = load_unmet()
    for item in items:
        for mark in item.iter_markers("unmet"):
            row = mark.args[0]
            if row in rows:
                r = rows[row]
                item.add_marker(pytest.mark.xfail(
                    strict=True, reason=f"unmet {row}: {r.get('figure')} measured {r.get('measured')}"))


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
    """The session's one corner library (line4's corner): built by line_run,
    shared by every test that needs it, never by the repository's runs/."""
    return tmp_path_factory.mktemp("corner_lib") / "lib"


@pytest.fixture(scope="session")
def first_line_log(corner_lib_dir):
    """The ngspice run log of line_run, the first `obrin line` on its corner."""
    return corner_lib_dir.parent / "first_line_spice.log"


@pytest.fixture(scope="session")
def line_run(tmp_path_factory, corner_lib_dir, first_line_log):
    """line4 through every step once: the corner library (characterisation,
    CSM, rppd), SPEF, reduction, driver models, prediction, the direct
    ngspice run, OpenSTA, report; its ngspice runs logged."""
    from obrin.flow import run_line
    from obrin.geometry.case import builtin_case
    with pytest.MonkeyPatch.context() as mp:
        mp.setenv("OBRIN_SPICE_LOG", str(first_line_log))
        return run_line(builtin_case("line4"), run_dir=tmp_path_factory.mktemp("line4"),
                        lib_dir=corner_lib_dir)


@pytest.fixture(scope="session")
def corner_lib(line_run):
    return line_run.library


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
