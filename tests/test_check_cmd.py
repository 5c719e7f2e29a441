"""`obrin check FILE...` over the bad-input corpus (tests/cases/bad/<kind>/):
every file is reported as FILE:LINE: with the message its `expect:` comment
(or `<file>.expect` sidecar) names, exit 1, and never a traceback. A SPEF
fault only the case's extraction can show carries `with-case: CASE`: it is
checked as `obrin check tests/cases/CASE FILE` and reads clean alone.

Each check is planted out (its function replaced by one that finds
nothing) and the corpus file it stands for must then lose its message."""
from __future__ import annotations

import gzip
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

import spef_corpus
from corpus import corpus_files, expectation
from obrin import ObrinError
from obrin.charz.cells import CELLS
from obrin.checks import files as files_mod
from obrin.cli import main
from obrin.parasitics import checks, spef

CASES = Path(__file__).parent / "cases"
BAD = CASES / "bad"
GOOD_SPEF = spef_corpus.BASE
LINE4 = CASES / "line4"


def run_check(capsys, *args) -> tuple:
    rc = main(["check", *map(str, args)])
    cap = capsys.readouterr()
    return rc, cap.out + cap.err


def assert_found(path: Path, regex: str, out: str) -> None:
    pattern = (re.escape(str(path)) + regex) if regex.startswith(":") else regex
    assert re.search(pattern, out, re.M), f"{path}: /{regex}/ not in:\n{out}"


def assert_located(path: Path, out: str) -> None:
    """Every line about the file is FILE:LINE: with a line the file has."""
    n_lines = path.read_bytes().count(b"\n") + 1
    mine = [ln for ln in out.splitlines() if ln.startswith(f"{path}:")]
    assert mine, out
    for ln in mine:
        m = re.match(rf"{re.escape(str(path))}:(\d+): \S", ln)
        assert m, ln
        assert 1 <= int(m.group(1)) <= n_lines, ln


CORPUS = corpus_files()
WITH_CASE = [p for p in CORPUS if expectation(p)[1] is not None]


@pytest.fixture(scope="module")
def lib_dir(corner_lib):
    """The session's corner library (line4's corner; line_run builds it, as
    test_library wants); `obrin check` itself never builds one."""
    return corner_lib.path


def test_corpus_is_there():
    names = {p.name for p in CORPUS if p.parent.name == "spef"}
    assert {f"{n}.spef" for n, _, _ in spef_corpus.FAULTS} | {"binary.spef", "gzip.spef",
                                                              "non_utf8.spef"} == names


@pytest.mark.parametrize("path", CORPUS, ids=[str(p.relative_to(BAD)) for p in CORPUS])
def test_corpus_file_is_reported_with_file_line_and_message(path, capsys, request):
    regex, case = expectation(path)
    args = [path]
    if case is not None:
        args = ["--lib-dir", request.getfixturevalue("lib_dir"), case, path]
    rc, out = run_check(capsys, *args)
    assert rc == 1, out
    assert "Traceback" not in out and "internal error" not in out, out
    assert_located(path, out)
    assert_found(path, regex, out)


@pytest.mark.parametrize("path", WITH_CASE, ids=[p.name for p in WITH_CASE])
def test_with_case_faults_read_clean_alone(path, capsys):
    """What the file alone cannot show: the file is consistent in itself."""
    rc, out = run_check(capsys, path)
    assert rc == 0 and re.fullmatch(rf"{re.escape(str(path))}: ok \(SPEF, \d+ nets\)\n", out), out


def test_with_case_faults_are_these():
    assert sorted(p.name for p in WITH_CASE if p.parent.name == "spef") == sorted(
        f"{n}.spef" for n in spef_corpus.WITH_CASE)


def test_console_script_over_the_whole_corpus():
    """The installed `obrin` in a process of its own, on every file at once."""
    exe = Path(sys.executable).with_name("obrin")
    assert exe.exists(), exe
    p = subprocess.run([str(exe), "check", *map(str, CORPUS)], capture_output=True, text=True)
    out = p.stdout + p.stderr
    assert p.returncode == 1, out[-2000:]
    assert "Traceback" not in out and "internal error" not in out
    for path in CORPUS:
        regex, case = expectation(path)
        if case is None:
            assert_found(path, regex, out)
        else:
            assert f"{path}: ok (SPEF" in out


def test_good_line4_spef_and_case_check_clean(capsys, lib_dir):
    rc, out = run_check(capsys, GOOD_SPEF)
    assert rc == 0 and out == f"{GOOD_SPEF}: ok (SPEF, 19 nets)\n", out
    rc, out = run_check(capsys, LINE4)
    assert rc == 0 and out.startswith(f"{LINE4}: ok (case line4, 4 stages"), out
    rc, out = run_check(capsys, "--lib-dir", lib_dir, LINE4 / "case.toml", GOOD_SPEF)
    assert rc == 0 and f"{GOOD_SPEF}: ok (SPEF, 19 nets, against case line4's extraction)" in out, out


def test_committed_good_spef_is_what_the_flow_writes(lib_dir, tmp_path):
    from obrin.geometry.case import load_case
    from obrin.parasitics.spef import write_spef
    line = files_mod.case_line(load_case(LINE4), lib_dir)
    fresh = write_spef(line, tmp_path / "line4.spef").read_text()
    assert fresh == GOOD_SPEF.read_text()


def test_corpus_is_what_the_generator_makes():
    made = spef_corpus.corpus(GOOD_SPEF.read_text())
    on_disk = {p.name: p.read_bytes() for p in (BAD / "spef").iterdir()}
    assert set(made) == set(on_disk)
    for name, data in made.items():
        if name == "gzip.spef":       # zlib's bytes may differ by version: compare what it holds
            assert gzip.decompress(on_disk[name]) == gzip.decompress(data)
        else:
            assert on_disk[name] == data, name


# -------------------------------------------------------------- the command

def test_several_cases_pick_the_spef_by_design(capsys, lib_dir):
    rc, out = run_check(capsys, "--lib-dir", lib_dir, CASES / "line16", LINE4, GOOD_SPEF)
    assert rc == 0 and "against case line4's extraction" in out, out


def test_spef_of_another_design_is_named(capsys, lib_dir):
    rc, out = run_check(capsys, "--lib-dir", lib_dir, CASES / "line16", GOOD_SPEF)
    assert rc == 1 and re.search(rf"{re.escape(str(GOOD_SPEF))}:2: \*DESIGN \"line4\", but the case is line16",
                                 out), out
    assert re.search(r":\d+: SPEF lacks \*D_NET for t16, a net of case line16's extraction", out), out


def test_no_corner_library_says_how_to_build_it(capsys, tmp_path):
    rc, out = run_check(capsys, "--lib-dir", tmp_path / "nolib", LINE4, GOOD_SPEF)
    assert rc == 2, out
    assert re.search(rf"^{re.escape(str(GOOD_SPEF))}:1: not checked against case line4's extraction: "
                     rf"library .*nolib: no such folder; build it with `obrin char .*case.toml --lib-dir "
                     rf".*nolib`$", out, re.M), out
    assert "Traceback" not in out


def test_missing_and_unknown_files(capsys, tmp_path):
    odd = tmp_path / "notes.txt"
    odd.write_text("nothing OBRIN reads\n")
    rc, out = run_check(capsys, tmp_path / "nowhere.spef", odd)
    assert rc == 1
    assert f"{tmp_path / 'nowhere.spef'}:1: no such file or folder" in out
    assert f"{odd}:1: not a case (.toml or a folder), SPEF (.spef) or Liberty (.lib) file" in out


def test_kind_by_content_when_the_suffix_says_nothing(capsys, tmp_path):
    copy = tmp_path / "line4.parasitics"
    copy.write_bytes(GOOD_SPEF.read_bytes())
    rc, out = run_check(capsys, copy)
    assert rc == 0 and out == f"{copy}: ok (SPEF, 19 nets)\n", out


def test_liberty_file_checks_clean(capsys, liberty_path):
    rc, out = run_check(capsys, liberty_path)
    # the operating_conditions group is named by default_operating_conditions, its values unread
    assert rc == 0 and out == (f"{liberty_path}: ok (Liberty, {len(CELLS)} cells; read as syntax "
                               f"only: operating_conditions)\n"), out


def test_an_error_without_a_line_gets_line_1():
    assert files_mod.located("a.spef", "a.spef: cannot read") == ["a.spef:1: cannot read"]
    assert files_mod.located("a.spef", "a.spef:7: bad") == ["a.spef:7: bad"]
    assert files_mod.located("a.spef", "no kit 'x'") == ["a.spef:1: no kit 'x'"]
    assert files_mod.located("c", "c/case.toml:3: x = 1: bad") == ["c/case.toml:3: x = 1: bad"]


def test_a_bug_of_obrins_is_one_internal_error_line(capsys, monkeypatch):
    def broken(path):
        return {}["no such key"]
    monkeypatch.setattr(spef, "read_spef", broken)
    rc, out = run_check(capsys, GOOD_SPEF)
    assert rc == 2, out
    assert re.fullmatch(rf"{re.escape(str(GOOD_SPEF))}:1: internal error: KeyError: 'no such key' at "
                        rf"obrin/checks/files\.py:\d+\n", out), out


def test_an_obrin_error_from_a_reader_is_a_problem_line(capsys, monkeypatch):
    def refusing(path):
        raise ObrinError(f"{path}: refused")
    monkeypatch.setattr(spef, "read_spef", refusing)
    rc, out = run_check(capsys, GOOD_SPEF)
    assert rc == 1 and out == f"{GOOD_SPEF}:1: refused\n", out


# ----------------------------------------------------- each check planted out

PLANTS = {
    "negative_r": "positive_problems", "zero_r": "positive_problems",
    "negative_c": "positive_problems", "zero_c": "positive_problems",
    "isolated_cap": "isolated_problems",
    "broken_ladder": "reach_problems", "empty_res": "reach_problems", "conn_typo": "reach_problems",
    "node_typo": "name_problems", "dropped_load": "name_problems",
    "pf_over_ff": "pin_cap_problems", "kohm_over_ohm": "rppd_unit_problems",
    "cut_at_net": "port_problems", "stray_r": "dangling_problems", "wrong_d_cell": "cell_problems",
    "total_c_x100": "total_problems",
    "missing_dnet": "net_set_problems", "extra_nets": "net_set_problems",
    "dropped_load_whole": "against_problems", "stray_r_parallel": "against_problems",
    "wrong_d_cell_whole": "against_problems", "total_c_x100_whole": "against_problems",
}


def test_every_spef_check_has_its_plant():
    # the rest are the reader's own refusals (format, encoding, the number grammar), no check's
    assert set(PLANTS) | {"delimiter", "binary", "gzip", "non_utf8", "truncated_in_net",
                          "r_underscore", "r_fullwidth"} == \
        {n for n, _, _ in spef_corpus.FAULTS} | {"binary", "gzip", "non_utf8"}


def _check_planted(capsys, request, name) -> tuple:
    path = BAD / "spef" / f"{name}.spef"
    regex, case = expectation(path)
    args = [path] if case is None else ["--lib-dir", request.getfixturevalue("lib_dir"), case, path]
    rc, out = run_check(capsys, *args)
    return path, regex, rc, out


@pytest.mark.parametrize("name,check", sorted(PLANTS.items()))
def test_planted_check_loses_its_fault(name, check, capsys, monkeypatch, request):
    path, regex, rc, out = _check_planted(capsys, request, name)
    assert_found(path, regex, out)                 # caught with the check in place ...
    monkeypatch.setattr(checks, check, lambda *a, **k: [])
    path, regex, rc, out = _check_planted(capsys, request, name)
    pattern = (re.escape(str(path)) + regex) if regex.startswith(":") else regex
    assert not re.search(pattern, out, re.M), out  # ... and lost without it
    assert "Traceback" not in out


def test_planted_naming_check_loses_the_delimiter(capsys, monkeypatch, request):
    monkeypatch.setattr(spef, "NAMING", {})
    path, regex, rc, out = _check_planted(capsys, request, "delimiter")
    assert rc == 0, out          # nothing else in the file shows a changed *DELIMITER


@pytest.mark.parametrize("name", ["binary", "gzip", "non_utf8"])
def test_planted_text_check_loses_its_fault(name, capsys, monkeypatch, request):
    def any_bytes(path):
        return Path(path).read_bytes().decode("utf-8", "replace").split("\n")
    monkeypatch.setattr(spef, "spef_lines", any_bytes)
    path, regex, rc, out = _check_planted(capsys, request, name)
    assert not re.search(re.escape(str(path)) + regex, out), out
    # the binary and the gzip still fail, later, on *SPEF; the stray byte sat in a comment
    assert rc == (0 if name == "non_utf8" else 1), out


def test_internal_error_names_the_package_frame_whatever_the_checkout_is_called():
    """A checkout called obrin (as `git clone` names it), with /obrin/ twice
    in its test paths: a test's own frame is not OBRIN's; the package's is."""
    ns = {}
    fake = "/srv/checkouts/obrin/obrin/tests/test_fake.py"     # /obrin/ twice, not the package
    exec(compile("def boom():\n    return {}['no such key']\n", fake, "exec"), ns)
    try:
        ns["boom"]()
    except KeyError as e:
        assert not files_mod._ours(fake)
        assert files_mod.internal("x.spef", e) == "x.spef:1: internal error: KeyError: 'no such key' at test_fake.py:2"
    try:
        files_mod.kind_of(None)
    except AttributeError as e:
        line = files_mod.internal("x.spef", e)
        assert re.fullmatch(r"x\.spef:1: internal error: AttributeError: .* at obrin/checks/files\.py:\d+",
                            line), line


@pytest.mark.parametrize("temp,noted", [(150.0, True), (125.1, True), (125.0, False), (-40.0, False),
                                        (-40.1, True)])
def test_temperature_outside_the_kits_range_is_a_note(temp, noted, capsys, tmp_path):
    """A case the kit's models only reach by extrapolation is checked clean
    (exit 0) with one note at its temp_c line, not an error."""
    text = (LINE4 / "case.toml").read_text()
    assert text.count("temp_c = 27.0") == 1
    case = tmp_path / "case.toml"
    case.write_text(text.replace("temp_c = 27.0", f"temp_c = {temp}"))
    line = next(i for i, ln in enumerate(text.splitlines(), 1) if ln.startswith("temp_c"))
    rc, out = run_check(capsys, case)
    assert rc == 0, out
    notes = [ln for ln in out.splitlines() if ": note: " in ln]
    if noted:
        assert notes == [f"{case}:{line}: note: corner.temp_c = {temp:g} C is outside the kit's "
                         f"qualified -40 to 125 C: its models, and every result of this case, are "
                         f"extrapolated there"], out
        assert out.splitlines()[-1].startswith(f"{case}: ok (case line4") and "extrapolated" in out
    else:
        assert notes == [] and "extrapolated" not in out, out


# --------------------------------------------- every valid file the kit ships

KIT_LIBS = sorted((Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.ref")
                  .glob("*/lib/*.lib"))


def test_obrin_check_accepts_every_liberty_file_the_kit_ships(capsys):
    """The kit's stdcell, io and sram Liberty files (97, all read by OpenSTA
    3.1 without a warning): each is ok, and the ok line names the groups
    read as syntax only, so a clean file is not taken for one checked
    through and through."""
    libs = {p.parent.parent.name: 0 for p in KIT_LIBS}
    for p in KIT_LIBS:
        libs[p.parent.parent.name] += 1
    assert libs == {"sg13g2_io": 7, "sg13g2_sram": 84, "sg13g2_stdcell": 6}, libs
    rc, out = run_check(capsys, *KIT_LIBS)
    lines = out.splitlines()
    assert rc == 0 and len(lines) == len(KIT_LIBS), out[-3000:]
    for p, line in zip(KIT_LIBS, lines):
        assert line.startswith(f"{p}: ok (Liberty, "), line
    sram = next(l for l in lines if "sg13g2_sram" in l)
    assert "read as syntax only: " in sram and "internal_power" in sram and "pg_pin" in sram


CONSTRUCTS = Path(__file__).parent / "cases" / "liberty"


@pytest.mark.parametrize("name,check", [
    # a bus: its bits read as pins with the bus's direction; the range member needs no capacitance
    ("bus_pins", lambda lib: (lib.cells["bus_reg"].pins["A[0]"].direction == "input"
                              and lib.cells["bus_reg"].pins["A[1]"].capacitance == pytest.approx(1.2e-15, abs=1e-20)
                              and lib.cells["bus_reg"].pins["A[1:0]"].timing[0].timing_type == "setup_rising")),
    # leakage without when: the cell's in any state, once a supply
    ("leakage_no_when", lambda lib: [(k.when, k.value) for k in lib.cells["sg13g2_inv_1"].leakage]
     == [(None, pytest.approx(2.5e-12, abs=1e-18))]),
    ("leakage_per_supply", lambda lib: [k.when for k in lib.cells["sg13g2_inv_1"].leakage] == [None, None]),
    # no timing_sense: the function !(A|B) decides, negative_unate
    ("no_timing_sense", lambda lib: lib.cells["sg13g2_nor2_1"].arc("B").timing_sense == "negative_unate"),
    # a pad cell's input with no capacitance: loaded by the board
    ("pad_no_capacitance", lambda lib: lib.cells["pad_in"].pins["A"].capacitance is None),
])
def test_each_construct_the_kit_uses_reads(capsys, name, check):
    from obrin.liberty.reader import read_liberty_tables
    path = CONSTRUCTS / f"{name}.lib"
    rc, out = run_check(capsys, path)
    assert rc == 0 and out.startswith(f"{path}: ok (Liberty, "), out
    assert check(read_liberty_tables(path))


def test_a_derived_timing_sense_follows_the_function():
    from obrin.liberty.logic import unateness
    assert unateness("!(A|B)", "B") == "negative_unate"
    assert unateness("(A0&!S)|(A1&S)", "A1") == "positive_unate"
    assert unateness("(A0&!S)|(A1&S)", "S") == "non_unate"
    assert unateness("A^B", "A") == "non_unate"
    assert unateness("A", "B") == "non_unate"
