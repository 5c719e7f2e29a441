"""`obrin line` and `obrin char`: bad input is a clear error (exit 1) naming what is wrong,
before anything is written."""
from pathlib import Path

import pytest

from obrin.cli import main

CASES = Path(__file__).parent / "cases"


def test_unknown_kit_is_refused(tmp_path, capsys):
    rc = main(["line", str(CASES / "nokit"), "--run-dir", str(tmp_path / "run")])
    err = capsys.readouterr().err
    assert rc == 1 and "unknown process kit 'nokit'" in err
    assert not (tmp_path / "run").exists()


def test_missing_case_is_named(tmp_path, capsys):
    rc = main(["line", str(tmp_path / "nowhere"), "--run-dir", str(tmp_path / "run")])
    err = capsys.readouterr().err
    assert rc == 1 and "nowhere" in err


def test_malformed_case_names_file_line_and_value(tmp_path, capsys):
    bad = tmp_path / "case.toml"
    text = (CASES / "line4" / "case.toml").read_text().replace("vdd = 1.2", "vdd = 12.0")
    bad.write_text(text)
    line = next(i for i, l in enumerate(text.splitlines(), 1) if l.startswith("vdd"))
    rc = main(["line", str(bad), "--run-dir", str(tmp_path / "run")])
    err = capsys.readouterr().err
    assert rc == 1 and f"{bad}:{line}:" in err and "12.0" in err
    assert not (tmp_path / "run").exists()


def test_char_refuses_unknown_kit_before_writing(tmp_path, capsys):
    rc = main(["char", str(CASES / "nokit"), "--lib-dir", str(tmp_path / "lib")])
    err = capsys.readouterr().err
    assert rc == 1 and "unknown process kit 'nokit'" in err
    assert not (tmp_path / "lib").exists()


def test_bad_worker_counts_are_named(tmp_path, capsys, monkeypatch):
    with pytest.raises(SystemExit) as e:
        main(["char", str(CASES / "line4"), "--lib-dir", str(tmp_path / "lib"), "--workers", "0"])
    assert e.value.code == 2 and "--workers must be from 1 to 256 (spec.toml [run] workers_max" in capsys.readouterr().err
    monkeypatch.setenv("OBRIN_WORKERS", "many")
    rc = main(["char", str(CASES / "line4"), "--lib-dir", str(tmp_path / "lib")])
    assert rc == 1 and "OBRIN_WORKERS='many'" in capsys.readouterr().err
    assert not (tmp_path / "lib").exists()


def test_lib_dir_that_is_a_file_is_named(tmp_path, capsys):
    f = tmp_path / "afile"
    f.write_text("not a folder")
    rc = main(["char", str(CASES / "line4"), "--lib-dir", str(f)])
    err = capsys.readouterr().err
    assert rc == 1 and f"library {f}: cannot make the folder" in err and "Traceback" not in err
    assert f.read_text() == "not a folder"
