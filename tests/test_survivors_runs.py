"""Run folders (obrin.runfolder) and the reference's fallback window
(obrin.line.spice_ref.fallback_half), no ngspice: a user's file ending
.part is refused like any name the run would write over; a file that came
into the folder while the run made the same name is refused at the swap and
kept; the previous run's outputs are moved aside at the swap, a folder both
runs write included; the fallback window is twice the answer's, never less
than the default (issue 45, item 9)."""
import math

import pytest

from obrin.runfolder import MANIFEST, RunFolder, RunFolderError, read_run


def _ours(n):
    return n in ("report.md", "out.txt", "spice")


def _listing(run):
    return sorted(x.name for x in run.iterdir())


def test_a_users_part_file_is_refused_and_kept(tmp_path):
    """A file ending .part that no finished run there lists (the user's,
    a name the run's own test `ours` does not claim) is refused at begin,
    naming it, and left as it was; run.json.part, the folder's own, is not."""
    run = tmp_path / "run"
    run.mkdir()
    (run / "data.csv.part").write_text("mine, half copied\n")
    with pytest.raises(RunFolderError, match=r"holds data\.csv\.part, which no finished OBRIN run there "
                                             r"lists as its own: this run would write over it"):
        with RunFolder(run, "obrin test", "c1", _ours) as f:
            f.begin()
    assert _listing(run) == ["data.csv.part"]
    assert (run / "data.csv.part").read_text() == "mine, half copied\n"
    (run / "data.csv.part").unlink()
    (run / (MANIFEST + ".part")).write_text("{")
    with RunFolder(run, "obrin test", "c1", _ours) as f:
        f.begin()
        (f.work / "out.txt").write_text("x")
        f.complete()
    assert read_run(run)["outputs"] == ["out.txt"]


def test_a_file_that_appeared_while_the_run_made_it_is_refused_and_kept(tmp_path):
    """The user puts report.md into the folder after the run began and
    before it swaps, while the run makes its own report.md: the swap is
    refused, naming it, nothing is replaced (the user's report.md and the
    previous result as they were)."""
    run = tmp_path / "run"
    run.mkdir()
    with RunFolder(run, "obrin test", "c1", _ours) as f:
        f.begin()
        (f.work / "out.txt").write_text("first")
        f.complete()
    with pytest.raises(RunFolderError, match=r"report\.md appeared there while this run was making it; "
                                             r"nothing was replaced"):
        with RunFolder(run, "obrin test", "c2", _ours) as f:
            f.begin()
            (f.work / "out.txt").write_text("second")
            (f.work / "report.md").write_text("the run's\n")
            (run / "report.md").write_text("the user's\n")
            f.complete()
    assert (run / "report.md").read_text() == "the user's\n"
    assert (run / "out.txt").read_text() == "first"
    assert read_run(run)["outputs"] == ["out.txt"] and read_run(run)["case"] == "c1"
    assert _listing(run) == sorted([MANIFEST, "out.txt", "report.md"])


def test_the_previous_outputs_are_moved_aside_at_the_swap(tmp_path):
    """The previous run wrote out.txt and a folder spice/ (with a.log); the
    next writes out.txt and spice/ again (with b.log): the swap goes through
    and the folder holds the new out.txt and the new spice/ alone, the
    previous spice/ gone whole (no a.log)."""
    run = tmp_path / "run"
    run.mkdir()
    (run / "notes.txt").write_text("mine\n")
    with RunFolder(run, "obrin test", "c1", _ours) as f:
        f.begin()
        (f.work / "out.txt").write_text("first")
        (f.work / "spice").mkdir()
        (f.work / "spice" / "a.log").write_text("first run\n")
        f.complete()
    refused = None
    with RunFolder(run, "obrin test", "c2", _ours) as f:
        f.begin()
        (f.work / "out.txt").write_text("second")
        (f.work / "spice").mkdir()
        (f.work / "spice" / "b.log").write_text("second run\n")
        try:
            f.complete()
        except RunFolderError as e:
            # the swap refused is what is checked here: held as a value
            refused = str(e)
    assert refused is None, refused
    assert (run / "out.txt").read_text() == "second"
    assert _listing(run / "spice") == ["b.log"]
    assert read_run(run)["outputs"] == ["out.txt", "spice"] and read_run(run)["case"] == "c2"
    assert _listing(run) == sorted([MANIFEST, "notes.txt", "out.txt", "spice"])


def test_the_fallback_window_is_twice_the_answers_and_at_least_the_default():
    """line4's default window is 1.7 ns: an answer's window of 0.5 ns falls
    back to the default; of exactly half the default, to the default; of
    the float just past half, to twice it; of 1.2 ns, to 2.4 ns; no answer's
    window, no fallback."""
    from obrin.geometry.case import builtin_case, load_case
    from obrin.line.spice_ref import default_half, fallback_half
    case = load_case(builtin_case("line4"))
    d = default_half(case)
    assert d == pytest.approx(1.7e-9, rel=1e-12, abs=1e-21)
    assert fallback_half(case, 0.5e-9) == d
    assert fallback_half(case, 0.5 * d) == d
    just = math.nextafter(0.5 * d, 1.0)
    assert fallback_half(case, just) == 2.0 * just > d
    assert fallback_half(case, math.nextafter(0.5 * d, 0.0)) == d
    assert fallback_half(case, 1.2e-9) == pytest.approx(2.4e-9, rel=1e-12, abs=1e-21)
    assert fallback_half(case, None) is None
