"""The bad-input corpus (tests/cases/bad/<kind>/): each file names the regex
its error must match on a comment line of its own, `# expect: ...` (TOML),
`// expect: ...` (SPEF) or `/* expect: ... */` (Liberty); a file that cannot
hold a comment (binary, gzip, not UTF-8) has it in a sidecar <file>.expect.
A SPEF whose fault shows only against a case names it: `with-case: line4`.
Every regex opens with the line the error must name, `:N: `."""
from __future__ import annotations

import re
from pathlib import Path

CASES = Path(__file__).parent / "cases"
BAD = CASES / "bad"
_EXPECT = re.compile(r"^\s*(?:#|//|/\*)\s*expect:\s*(.*?)\s*(?:\*/)?\s*$")


def corpus_files(folder: Path = BAD) -> list:
    return sorted(p for p in folder.rglob("*") if p.is_file() and p.suffix != ".expect"
                  and not p.name.upper().startswith("README") and "__pycache__" not in p.parts)


def expectation(path: Path) -> tuple:
    """(regex, case folder or None) a corpus file names."""
    side = path.with_name(path.name + ".expect")
    if side.exists():
        return side.read_text().strip(), None
    text = path.read_bytes().decode("utf-8", "replace")
    found = [m.group(1) for m in map(_EXPECT.match, text.splitlines()) if m]
    assert len(found) == 1, f"{path}: {len(found)} 'expect:' comment lines and no {side.name}"
    c = re.search(r"with-case: (\S+)", text)
    return found[0], (CASES / c.group(1) if c else None)


def corpus(folder: Path) -> list:
    """(file, regex) of every corpus file in folder."""
    return [(p, expectation(p)[0]) for p in corpus_files(folder)]


def expected_line(path: Path, rx: str) -> int:
    m = re.match(r":(\d+): ", rx)
    assert m, f"{path}: expect regex does not start with ':LINE: ': {rx}"
    return int(m.group(1))
