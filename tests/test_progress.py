"""Progress lines: counts on a terminal, nothing elsewhere; run_pool keeps
job order and a failing job's error with a step named."""
import io
import re
import sys

import pytest

from obrin import ObrinError
from obrin.progress import PROGRESS_ENV, Progress, note
from obrin.spice.pool import run_pool


class Terminal(io.StringIO):
    def isatty(self):
        return True


def _square(x, sleep=0.0):
    import time
    time.sleep(sleep)      # later jobs end first: completion order != job order
    return x * x


def _fail_on(x, bad):
    if x == bad:
        raise ObrinError(f"ngspice run 'job{x}' failed")
    return x


@pytest.fixture(autouse=True)
def no_override(monkeypatch):
    monkeypatch.delenv(PROGRESS_ENV, raising=False)


def _counts(text):
    return [(int(k), int(n)) for k, n in re.findall(r"obrin: square: (\d+)/(\d+) runs", text)]


@pytest.mark.parametrize("workers", [1, 3])
def test_terminal_sees_every_count_up_to_n(monkeypatch, workers):
    term = Terminal()
    monkeypatch.setattr(sys, "stderr", term)
    jobs = [dict(x=x, sleep=0.05 * (5 - x)) for x in range(6)]
    out = run_pool(_square, jobs, workers=workers, step="square")
    assert out == [x * x for x in range(6)]          # job order, not completion order
    text = term.getvalue()
    assert _counts(text) == [(k, 6) for k in range(7)], text
    # rewritten in place, one line for the step, closed when it ends
    assert text.count("\r") == 7 and text.count("\n") == 1 and text.endswith("6/6 runs\n"), repr(text)


def test_not_a_terminal_sees_nothing(monkeypatch):
    plain = io.StringIO()
    monkeypatch.setattr(sys, "stderr", plain)
    assert run_pool(_square, [dict(x=x) for x in range(4)], workers=2, step="square") == [0, 1, 4, 9]
    note("reference ngspice run of line4 (1 run)")
    assert plain.getvalue() == ""


def test_no_step_named_no_line(monkeypatch):
    term = Terminal()
    monkeypatch.setattr(sys, "stderr", term)
    assert run_pool(_square, [dict(x=x) for x in range(4)], workers=2) == [0, 1, 4, 9]
    assert term.getvalue() == ""


def test_override_off_and_on(monkeypatch):
    term, plain = Terminal(), io.StringIO()
    monkeypatch.setenv(PROGRESS_ENV, "0")
    note("one run", stream=term)
    assert term.getvalue() == ""
    monkeypatch.setenv(PROGRESS_ENV, "1")
    note("one run", stream=plain)
    assert plain.getvalue() == "obrin: one run\n"
    monkeypatch.setenv(PROGRESS_ENV, "maybe")
    with pytest.raises(ObrinError, match=PROGRESS_ENV):
        note("one run", stream=term)


def test_single_run_step_is_one_line():
    term = Terminal()
    note("reference ngspice run of line16 (1 run)", stream=term)
    assert term.getvalue() == "obrin: reference ngspice run of line16 (1 run)\n"


@pytest.mark.parametrize("workers", [1, 3])
def test_failing_job_raises_its_error_and_ends_the_line(monkeypatch, workers):
    term = Terminal()
    monkeypatch.setattr(sys, "stderr", term)
    with pytest.raises(ObrinError, match="ngspice run 'job2' failed"):
        run_pool(_fail_on, [dict(x=x, bad=2) for x in range(5)], workers=workers, step="square")
    # the error's message must not land on the count line
    assert term.getvalue().endswith("\n"), repr(term.getvalue())


def test_long_step_name_is_cut_to_the_terminal_not_the_count(monkeypatch):
    import obrin.progress as progress
    term = Terminal()
    monkeypatch.setattr(progress, "_width", lambda stream: 40)
    with Progress("characterise " + ", ".join(["sg13g2_buf_2"] * 5), 147, stream=term) as p:
        p.advance(12)
    last = term.getvalue().split("\r")[-1].rstrip("\n")
    assert re.search(r"\.\.\.: 12/147 runs, about \d+ s left$", last) and len(last) == 39, last


def test_the_count_line_says_what_is_left(monkeypatch):
    """Runs done of runs to do, and the rest's time at the pace so far:
    seconds, minutes from 90 s, nothing before the first or after the last."""
    import obrin.progress as progress
    clock = [100.0]
    monkeypatch.setattr(progress.time, "monotonic", lambda: clock[0])
    term = Terminal()
    with Progress("characterise", 40, stream=term) as p:
        assert p.left() == ""
        clock[0] += 20.0
        p.advance(10)
        assert p.left() == ", about 60 s left"
        clock[0] += 20.0
        p.advance(2)      # 40 s for 12: 28 more take 93 s
        assert p.left() == ", about 2 min left"
        p.advance(28)
        assert p.left() == ""
    assert "10/40 runs, about 60 s left" in term.getvalue()
