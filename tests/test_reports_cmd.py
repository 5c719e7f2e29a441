"""`obrin reports`: one command makes every committed report (the suite's
own timing, reports/ci_time.md, comes from the pytest run it describes)."""
from pathlib import Path

import pytest

from obrin.report import committed

REPO = Path(__file__).resolve().parents[1]
# made by the 2-core pytest runs it records (issue 32), not by obrin reports
BY_THE_SUITE = {"ci_time.md"}


def _made_by_reports() -> set:
    out = set()
    for r in committed.all_reports():
        if r.copy:
            out.add(r.name)
        for f in (r.out, r.stdout_to):
            if f:
                out.add(f.split("/")[0])
        for step in r.steps:
            for a in step:
                if a.startswith("reports/"):
                    out.add(a.split("/")[1])
    return out


def test_every_committed_report_is_made_by_obrin_reports():
    committed_names = {p.name for p in (REPO / "reports").iterdir()}
    assert committed_names - BY_THE_SUITE <= _made_by_reports(), \
        sorted(committed_names - BY_THE_SUITE - _made_by_reports())
    # and every report it makes is committed
    assert _made_by_reports() <= committed_names, sorted(_made_by_reports() - committed_names)


def test_list_names_every_report_and_its_commands(obrin_cli):
    rc, out, err = obrin_cli(["reports", "--list"])
    assert rc == 0, err
    for r in committed.all_reports():
        assert f"{r.name}: " in out
    assert "obrin sweep tests/cases/line16 --check 6" in out


def test_an_unknown_report_is_refused(obrin_cli):
    rc, out, err = obrin_cli(["reports", "line32"])
    assert rc == 2 and "no report line32" in err


@pytest.mark.parametrize("name", sorted(committed.CORNER_CASES))
def test_the_corner_cases_are_line4_or_line16_at_their_corners(name, tmp_path, monkeypatch):
    from obrin.geometry.case import load_case
    monkeypatch.setattr(committed, "RUNS", tmp_path)
    case = load_case(committed.corner_case(name))
    base = name.split("_")[0]
    assert base in ("line4", "line16")
    line = load_case(REPO / "tests" / "cases" / base)
    mos, res, temp, vdd = committed.CORNER_CASES[name]
    c = case.corner
    assert (c.mos, c.res, c.temp_c, c.vdd) == (mos, res, temp, vdd)
    assert case.name == name and case.stages == line.stages and case.rppd_w_um == line.rppd_w_um
    assert case.rppd_l_um == line.rppd_l_um and case.stage_cell == line.stage_cell


def test_the_study_is_spliced_in_and_the_written_sections_kept(tmp_path):
    p = tmp_path / "opensta_own.md"
    p.write_text("# Title\n\nIntro 1.\n\n### line4\n\nold table\n\n## Written\n\nkept 217 ps.\n")
    once = committed.spliced_study(p, "### line4\n\nnew table\n", "Made then at commit a by `x`.")
    assert "old table" not in once and "new table" in once and "kept 217 ps." in once
    assert once.index("Made then") < once.index("Intro 1.") < once.index("new table") < once.index("## Written")
    p.write_text(once)
    twice = committed.spliced_study(p, "### line4\n\nnewer table\n", "Made now at commit b by `x`.")
    assert twice.count("Made ") == 1 and "Made now" in twice and "new table" not in twice
    assert twice.count(committed.STUDY_NOTE) == 1 and "kept 217 ps." in twice


def test_committed_reports_name_no_machine_path():
    """Files are named relative to the checkout: no absolute path of the
    machine that made a report (its checkout, /tmp, a home folder)."""
    import re
    bad = []
    for f in (REPO / "reports").rglob("*"):
        if f.suffix in committed.TEXT_OUTPUTS:
            for m in re.finditer(r"(?<![\w.])/(?:work|tmp|home|root|opt)/[\w./-]+", f.read_text()):
                bad.append(f"{f.relative_to(REPO)}: {m.group(0)}")
    assert str(REPO) not in "".join(bad) and bad == [], bad[:10]


def test_a_machine_path_is_made_relative():
    text = f"library `{committed.REPO}/runs/lib/x` in {committed.REPO}"
    assert committed.checkout_relative(text) == "library `runs/lib/x` in ."


@pytest.mark.parametrize("text, bad", [
    ("", False), ("obrin: gate thevenin_arcs: FAIL, a listed miss\n", False),
    ("Traceback (most recent call last):\n  File ...\nAttributeError: x\n", True),
    ("obrin: library L: building nldm/x\nobrin: error: rise: t16 did not complete\n", True),
    ("obrin: error: the case has no [line]\n", True)])
def test_a_step_that_crashed_is_not_a_missed_gate(text, bad):
    """A step exits 1 both when its own gate misses (its report written) and
    when Python stops on a traceback or OBRIN on an error: the second is
    never taken as a report made."""
    assert committed.crashed(text) is bad


@pytest.mark.parametrize("module", sorted({s[2] for r in committed.all_reports() for s in r.steps
                                            if s[0] == "python" and s[1] == "-m"}))
def test_a_python_step_runs_without_a_runpy_warning(module):
    """`obrin reports shipped_tt` printed runpy's RuntimeWarning (issue 46,
    item 11): no package imports a module its reports run with -m."""
    import subprocess
    import sys
    p = subprocess.run([sys.executable, "-W", "error::RuntimeWarning", "-m", module, "--help"],
                       capture_output=True, text=True, cwd=REPO)
    assert p.returncode == 0 and "RuntimeWarning" not in p.stderr, p.stderr[-800:]


def test_no_name_makes_nothing_and_says_what_all_would_take(obrin_cli):
    """Plain `obrin reports` started about an hour of work without a word
    (issue 46, item 11): with no name and no --all it makes nothing, exit 2,
    saying how long the last makings took together (read from each report's
    own wall time line)."""
    import re
    rc, out, err = obrin_cli(["reports"])
    assert rc == 2 and "name the reports to make, or --all for every one of the" in err
    m = re.search(r"their last makings took (\d+) minutes together", err)
    walls = [committed.last_wall(r) for r in committed.all_reports()]
    assert m and int(m.group(1)) == round(sum(w for w in walls if w is not None) / 60)
    assert committed.last_wall(next(r for r in committed.all_reports() if r.name == "line16")) is not None
