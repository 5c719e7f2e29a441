"""A run never deletes what it did not write (issue 26).

OBRIN run as its users run it, one command after another in the default
folders and in folders laid inside one another, with files of the user's in
each: every finished result and every file of the user's is found again.
The corner library is the session's (linked in where a command looks for
it); no test here characterises.
"""
import http.server
import json
import threading
import time
from pathlib import Path

import pytest

import obrin.spec
from obrin.cli import joined_negatives, main, parser
from obrin.geometry.case import builtin_case, load_case
from obrin.runfolder import MANIFEST, read_run
from obrin.spice.run import read_run_log

LINE4 = Path(__file__).parent / "cases" / "line4"
POINT = "mos_tt/1.2/27"          # the session library's corner


def snapshot(folder: Path) -> dict:
    """Every file under folder (relative name -> bytes); folders and links as such."""
    out = {}
    for p in sorted(folder.rglob("*")):
        if p.is_symlink():
            out[p.relative_to(folder).as_posix()] = ("link", str(p.readlink()))
        elif p.is_file():
            out[p.relative_to(folder).as_posix()] = p.read_bytes()
    return out


def mine(folder: Path, name: str = "notes.txt") -> bytes:
    """A file of the user's in folder, and a folder of the user's beside it."""
    text = f"the user's own file in {folder.name}\n".encode()
    (folder / name).write_bytes(text)
    (folder / "my_data").mkdir(exist_ok=True)
    (folder / "my_data" / "a.csv").write_text("1,2\n")
    return text


def ngspice_runs(log: Path) -> list:
    return read_run_log(log) if log.exists() else []


# ------------------------------------------------------------------ default folders

def test_no_commands_default_folder_lies_inside_another(tmp_path, monkeypatch):
    from obrin.flow import default_run_dir
    from obrin.kit.pdk import load_kit
    from obrin.library.needs import default_lib_dir
    from obrin.sweep.run import default_run_dir as sweep_dir
    from obrin.mc.run import default_run_dir as mc_dir
    from obrin.peer.charlib import default_venv
    from obrin.peer.run import default_run_dir as peer_dir
    monkeypatch.setattr(obrin.spec, "REPO", tmp_path)
    case = load_case(builtin_case("line4"))
    folders = {"line": default_run_dir(case, check=True), "answer": default_run_dir(case, check=False),
               "sweep": sweep_dir(case), "lib": default_lib_dir(load_kit(), case.corner),
               "bench": obrin.spec.runs_root() / "bench",    # obrin.bench.run_bench's default
               "mc": mc_dir(case), "peer": peer_dir(case), "venv": default_venv()}
    assert folders["peer"] == tmp_path / "runs" / "peer" / "line4"
    assert folders["venv"] == tmp_path / "runs" / "venv" / "charlib-1.0.0"
    assert folders["line"] == tmp_path / "runs" / "line" / "line4"
    assert folders["answer"] == tmp_path / "runs" / "answer" / "line4"
    assert folders["sweep"] == tmp_path / "runs" / "sweep" / "line4"
    for a, pa in folders.items():
        for b, pb in folders.items():
            if a != b:
                assert not pa.is_relative_to(pb), (a, b)
    # a case named as another command's folder cannot reach it either
    for name in ("lib", "bench", "sweep", "peer", "venv", "mc"):
        other = load_case(builtin_case("line4"))
        other.name = name
        assert default_run_dir(other).parent == tmp_path / "runs" / "line"


def test_a_day_of_commands_keeps_every_result_and_the_users_files(corner_lib, tmp_path,
                                                                 monkeypatch, capsys):
    """`obrin sweep`, `obrin line`, `obrin line --no-check`, `obrin sweep` again
    on line4 in their default folders, a file of the user's in each folder and
    in the libraries' folder: every result stands whole after every later
    command, the user's files are untouched, and nothing is characterised."""
    monkeypatch.setattr(obrin.spec, "REPO", tmp_path)
    log = tmp_path / "spice.log"
    monkeypatch.setenv("OBRIN_SPICE_LOG", str(log))
    runs = tmp_path / "runs"
    (runs / "lib").mkdir(parents=True)
    for part in corner_lib.parts.values():       # the session library's parts, linked in
        (runs / "lib" / part.path.name).symlink_to(part.path)
    users = {runs / "lib" / "notes.txt": mine(runs / "lib")}

    def run(*argv) -> None:
        capsys.readouterr()
        rc = main([*argv])
        out = capsys.readouterr()
        assert rc == 0, out.err

    run("sweep", str(LINE4), "--point", POINT)
    sweep, line, answer = runs / "sweep" / "line4", runs / "line" / "line4", runs / "answer" / "line4"
    assert read_run(sweep)["command"] == "obrin sweep"
    users[sweep / "notes.txt"] = mine(sweep)
    run("line", str(LINE4))
    assert read_run(line)["check"] is True and (line / "report.md").exists()
    users[line / "notes.txt"] = mine(line)
    checked = snapshot(line)
    run("line", str(LINE4), "--no-check")
    users[answer / "notes.txt"] = mine(answer)
    answered = snapshot(answer)
    swept = snapshot(sweep)
    run("sweep", str(LINE4), "--point", POINT)
    # the checked run and the answer are as they were, byte for byte
    assert snapshot(line) == checked and snapshot(answer) == answered
    # the sweep was made again, the same: its tables and the user's files
    again = snapshot(sweep)
    for name in ("sweep.csv", "arrivals.csv", "notes.txt", "my_data/a.csv"):
        assert again[name] == swept[name], name
    for f, text in users.items():
        assert f.read_bytes() == text, f
    # the ngspice runs were the checked line's: its reference and its driver
    # models' playback (obrin.checks.driver_models, decks play_*); no library was built
    names = [r.name for r in ngspice_runs(log)]
    assert [n for n in names if not n.startswith("play_")] == ["line"]
    assert {"play_sg13g2_buf_2_model", "play_sg13g2_buf_2_cell"} <= set(names)
    # no output names the stage it was made in
    for folder in (sweep, line, answer):
        for name, data in snapshot(folder).items():
            if isinstance(data, bytes) and not name.endswith(".png"):
                assert b".obrin-stage-" not in data, f"{folder / name} names its stage"


def test_folders_laid_inside_one_another(corner_lib, tmp_path, capsys):
    """The sweep's folder and its libraries inside a line's run folder (what
    the old default did): a line run leaves them be; a sweep rerun reuses its
    libraries; a sweep into the line's folder is refused, the line's result
    kept."""
    x = tmp_path / "x"
    lib_root = x / "lib"
    log = tmp_path / "spice.log"

    def run(*argv) -> tuple:
        capsys.readouterr()
        rc = main([*argv])
        return rc, capsys.readouterr().err

    assert run("line", str(LINE4), "--run-dir", str(x), "--lib-dir", str(corner_lib.path),
               "--no-check")[0] == 0
    users = {x / "notes.txt": mine(x)}
    lib_root.mkdir()
    for part in corner_lib.parts.values():
        (lib_root / part.path.name).symlink_to(part.path)
    sweep_argv = ("sweep", str(LINE4), "--point", POINT, "--run-dir", str(x / "sweep"),
                  "--lib-root", str(lib_root))
    assert run(*sweep_argv)[0] == 0
    users[x / "sweep" / "notes.txt"] = mine(x / "sweep")
    swept = snapshot(x / "sweep")
    libs = snapshot(lib_root)
    # a line rerun into x keeps the sweep and the libraries
    rc, err = run("line", str(LINE4), "--run-dir", str(x), "--lib-dir", str(corner_lib.path),
                  "--no-check")
    assert rc == 0, err
    assert snapshot(x / "sweep") == swept and snapshot(lib_root) == libs
    line_result = read_run(x)
    assert "sweep" not in line_result["outputs"] and "lib" not in line_result["outputs"]
    # the sweep again: its libraries are reused, none rebuilt
    import os
    os.environ["OBRIN_SPICE_LOG"] = str(log)
    try:
        assert run(*sweep_argv)[0] == 0
    finally:
        del os.environ["OBRIN_SPICE_LOG"]
    assert ngspice_runs(log) == [] and snapshot(lib_root) == libs
    assert json.loads((x / "sweep" / "sweep.json").read_text())["libraries"]["mos_tt_1.2V_27C"][
        "built_now"] == []
    # a sweep into the line's own folder is refused, naming what it holds
    rc, err = run("sweep", str(LINE4), "--point", POINT, "--run-dir", str(x), "--lib-root", str(lib_root))
    assert rc == 1 and f"run folder {x} holds the result of `obrin line`, case line4" in err, err
    assert "Traceback" not in err and read_run(x) == line_result
    for f, text in users.items():
        assert f.read_bytes() == text, f


# ------------------------------------------------------------------ command lines

def test_negative_number_lists_as_the_readme_writes_them():
    from obrin.sweep.grid import grid
    for argv in (["sweep", "--temp", "-40,125"], ["sweep", "--temp=-40,125"]):
        args = parser().parse_args(joined_negatives(argv))
        assert args.temp == "-40,125", argv
        assert [p.temp_c for p in grid("mos_tt", "1.2", args.temp)] == [-40.0, 125.0]
    args = parser().parse_args(joined_negatives(["sweep", "--point", "mos_sf/1.08/-40", "--temp", "-40"]))
    assert args.point == ["mos_sf/1.08/-40"] and args.temp == "-40"
    # a value that is not a number is not joined: argparse still names it
    assert joined_negatives(["sweep", "--temp", "-x"]) == ["sweep", "--temp", "-x"]


@pytest.mark.parametrize("option,a,b", [("--mos", "mos_ff", "mos_tt"), ("--vdd", "1.08", "1.2"),
                                        ("--temp", "27", "-40"), ("--check", "1", "2"),
                                        ("--run-dir", "a", "b"), ("--scheduler", "tcp://a:1", "tcp://b:1")])
def test_an_option_given_twice_is_refused(obrin_cli, option, a, b):
    rc, out, err = obrin_cli(["sweep", str(LINE4), option, a, option, b])
    assert rc == 2 and f"argument {option}: given twice" in err, err


def test_a_decimal_comma_in_a_point_is_named(obrin_cli):
    rc, out, err = obrin_cli(["sweep", str(LINE4), "--point", "mos_tt/1,2/27"])
    assert rc == 1 and "Traceback" not in err
    assert err.strip() == ("obrin: error: --point 'mos_tt/1,2/27': the supply '1,2' is not a number "
                           "(a decimal comma? write 1.2, not 1,2)"), err


class _Http(http.server.BaseHTTPRequestHandler):
    def do_GET(self):                     # noqa: N802 (the handler's own name)
        self.send_response(200)
        self.end_headers()

    def log_message(self, *a):
        pass


@pytest.fixture
def http_server():
    """Something that is not a Dask scheduler listening on 127.0.0.1."""
    srv = http.server.ThreadingHTTPServer(("127.0.0.1", 0), _Http)
    t = threading.Thread(target=srv.serve_forever, daemon=True)
    t.start()
    yield f"tcp://127.0.0.1:{srv.server_address[1]}"
    srv.shutdown()
    srv.server_close()


@pytest.mark.parametrize("address,said", [
    ("garbage", "--scheduler garbage: not a scheduler address of the form tcp://HOST:PORT"),
    ("", "--scheduler '': an empty address"),
    ("   ", "--scheduler '   ': an empty address"),
    ("tls://127.0.0.1:8786", "protocol 'tls' is not one OBRIN speaks"),
    ("tcp://127.0.0.1:9", "--scheduler tcp://127.0.0.1:9: no Dask scheduler answers there"),
    ("http", "sent no Dask handshake within 10 s: not a Dask scheduler"),
])
def test_a_scheduler_that_is_not_one_is_named_within_a_bound(obrin_cli, http_server, tmp_path,
                                                             monkeypatch, address, said):
    from obrin.spice import pool as spice_pool
    if address == "http":
        address = http_server
        # the product waits DASK_CONNECT_S (10 s) for the handshake; 2 s here says the same
        monkeypatch.setattr(spice_pool, "DASK_CONNECT_S", 2)
        said = said.replace("10 s", "2 s")
    run_dir = tmp_path / "sweep"
    t0 = time.monotonic()
    rc, out, err = obrin_cli(["sweep", str(LINE4), "--point", POINT, "--run-dir", str(run_dir),
                              "--lib-root", str(tmp_path / "libs"), "--scheduler", address])
    assert time.monotonic() - t0 < 30
    assert rc == 1 and said in err and "Traceback" not in err, err
    assert len(err.strip().splitlines()) == 1, err
    assert not run_dir.exists() and not (tmp_path / "libs").exists()


def test_a_run_folder_holding_a_result_lists_it_in_its_manifest(corner_lib, tmp_path):
    """What a run lists as its outputs is exactly what it put in the folder."""
    run_dir = tmp_path / "r"
    assert main(["line", str(LINE4), "--lib-dir", str(corner_lib.path), "--run-dir", str(run_dir),
                 "--no-check"]) == 0
    m = read_run(run_dir)
    assert sorted(p.name for p in run_dir.iterdir()) == sorted([MANIFEST, *m["outputs"]])
