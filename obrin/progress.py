"""Progress of long steps on a terminal: `obrin: STEP: k/N runs`, rewritten in
place as runs finish, and one line for a step of a single run.

Written to stderr only when it is a terminal, so CI logs and pytest see
nothing; $OBRIN_PROGRESS=0 turns it off, =1 on even without a terminal.
"""
from __future__ import annotations

import os
import sys
import time

from . import ObrinError

PROGRESS_ENV = "OBRIN_PROGRESS"
_ON, _OFF = ("1", "on", "yes"), ("0", "off", "no")


def shown(stream) -> bool:
    """Whether progress goes to `stream`: $OBRIN_PROGRESS if set, else
    whether the stream is a terminal."""
    text = os.environ.get(PROGRESS_ENV, "").strip().lower()
    if text in _ON:
        return True
    if text in _OFF:
        return False
    if text:
        raise ObrinError(f"{PROGRESS_ENV}={text!r}: not one of {', '.join(_ON + _OFF)}")
    isatty = getattr(stream, "isatty", None)
    try:
        return bool(isatty and isatty())
    except (OSError, ValueError):     # a closed or detached stream
        return False


def _width(stream):
    try:
        return os.get_terminal_size(stream.fileno()).columns
    except (AttributeError, OSError, ValueError):
        return None


def note(text: str, stream=None) -> None:
    """One line for a step with nothing to count (a single run)."""
    stream = stream or sys.stderr
    if shown(stream):
        stream.write(f"obrin: {text}\n")
        stream.flush()


class Progress:
    """`with Progress(step, total) as p: ... p.advance()`: the count line of
    one step, closed with a newline when the block ends, error or not (the
    error's message then starts on a line of its own). step None: silent."""

    def __init__(self, step: str | None, total: int, unit: str = "runs", stream=None):
        self.step, self.total, self.unit = step, total, unit
        # sys.stderr looked up now, not at import: pytest and tests swap it
        self.stream = stream or sys.stderr
        self.on = step is not None and shown(self.stream)
        self.done = 0
        self._width = _width(self.stream) if self.on else None
        self._t0 = time.monotonic()

    def left(self) -> str:
        """The rest's time at the pace so far ("" before the first is done)."""
        if not self.done or self.done >= self.total:
            return ""
        rest = (time.monotonic() - self._t0) / self.done * (self.total - self.done)
        return f", about {rest / 60:.0f} min left" if rest >= 90 else f", about {rest:.0f} s left"

    def _line(self) -> str:
        count = f": {self.done}/{self.total} {self.unit}{self.left()}"
        step = self.step
        # a line wider than the terminal wraps, and \r then rewrites only its
        # last part: shorten the step's name, never the count
        room = (self._width or 0) - 1 - len("obrin: ") - len(count)
        if self._width and len(step) > room:
            step = step[:max(room - 3, 0)] + "..."
        return f"obrin: {step}{count}"

    def _show(self) -> None:
        if self.on:
            self.stream.write("\r" + self._line())
            self.stream.flush()

    def __enter__(self):
        self._show()
        return self

    def advance(self, n: int = 1) -> None:
        self.done += n
        self._show()

    def __exit__(self, *exc):
        if self.on:
            self.stream.write("\n")
            self.stream.flush()
        return False
