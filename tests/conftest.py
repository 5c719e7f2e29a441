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
def line_run(tmp_path_factory):
    """line4 through every step once: characterisation, SPEF, reduction,
    driver models, prediction, the direct ngspice run, OpenSTA, report."""
    from obrin.flow import run_line
    return run_line(run_dir=tmp_path_factory.mktemp("line4"))
