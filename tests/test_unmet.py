"""The unmet list: one file, every row names a test that holds it, with its
measured value."""
import re
from pathlib import Path

from obrin.unmet import format_unmet, load_unmet

TESTS = Path(__file__).parent


def test_every_row_has_a_marked_test_and_a_measured_value():
    marked = set()
    for f in TESTS.glob("test_*.py"):
        marked |= set(re.findall(r"mark\.unmet\(\"([\w]+)\"\)", f.read_text()))
    for row, r in load_unmet().items():
        assert row in marked, f"unmet row {row} names no test"
        for key in ("figure", "limit", "measured", "test"):
            assert r.get(key), f"unmet row {row} lacks {key}"


def test_format_names_every_row():
    rows = load_unmet()
    text = format_unmet(rows)
    for row in rows:
        assert row in text
