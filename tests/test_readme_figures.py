"""Every figure in README.md names the committed report that holds it and
the command that made it. A figure is a number with a unit (ps, ns, ms, s,
LSB, %, x, fF, pF, MB, minutes, mV; a range "a-b" is two). Each paragraph
(blank-line separated; a list is one) that holds a figure must cite, in
backticks, a committed file or folder that holds each of its figures (or
spec.toml, whose limits are always citable), name a command (`obrin ...` or
`python -m ...`), and each cited file under reports/ must say at which
commit and by which command it was made (obrin.environment.run_context).

"Holds": the cited text has a number that rounds to the figure at the
figure's own decimals, in the figure's unit or in SI or Liberty units (a
figure of 20 ps is held by 20, 2e-11 or 0.02). The report's unit labels
are not read: a value held in another unit at the same number passes.""" 
import re
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
README = REPO / "README.md"

NUM = r"\d+(?:\.\d+)?"
UNIT = r"(?:\s?(?:ps|ns|ms|s|LSB|%|fF|pF|MB|minutes|mV)|x)"      # "700x", never "7 x 7"
FIGURE = re.compile(rf"(?<![\w.\-/+])-?({NUM})(?:\s?(?:-|to)\s?({NUM}))?({UNIT})(?![\w])")
ANY_NUMBER = re.compile(r"[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?")
CITED = re.compile(r"`([\w.\-/]+)`")
COMMAND = re.compile(r"`(?:\.venv/bin/)?(?:obrin\s[a-z]|python\s-m\s)")
# a file's value p holds figure v when p / f rounds to v, for one f of its unit
FACTORS = {"ps": (1.0, 1e-12, 1e-3), "ns": (1.0, 1e-9, 1e3), "ms": (1.0, 1e-3), "s": (1.0,),
           "LSB": (1.0,), "%": (1.0, 1e-2), "x": (1.0,), "fF": (1.0, 1e-15, 1e-3), "pF": (1.0, 1e-12, 1e3),
           "MB": (1.0,), "minutes": (1.0, 60.0), "mV": (1.0, 1e-3)}
TEXT_SUFFIXES = {".md", ".csv", ".json", ".txt", ".toml", ".lib"}


def paragraphs(text: str) -> list:
    """(first line number, text) of each paragraph outside fenced code."""
    text = re.sub(r"```.*?```", lambda m: "\n" * m.group(0).count("\n"), text, flags=re.S)
    out, start, buf = [], 1, []
    for i, line in enumerate(text.split("\n"), 1):
        if line.strip():
            if not buf:
                start = i
            buf.append(line)
        elif buf:
            out.append((start, "\n".join(buf)))
            buf = []
    if buf:
        out.append((start, "\n".join(buf)))
    return out


def figures(par: str) -> list:
    """(text of the number, unit) of every figure in a paragraph."""
    out = []
    for m in FIGURE.finditer(par):
        a, b, unit = m.groups()
        unit = unit.strip()
        out += [(a, unit)] + ([(b, unit)] if b else [])
    return out


def cited_files(par: str) -> list:
    files = []
    for c in CITED.findall(par):
        p = REPO / c.rstrip("/")
        if c.startswith(("reports/", "spec.toml", "obrin/liberty/samples/")):
            if p.is_file():
                files.append(p)
            elif p.is_dir():
                files += sorted(f for f in p.rglob("*") if f.is_file() and f.suffix in TEXT_SUFFIXES)
    return files


def numbers_in(files) -> list:
    vals = []
    for f in files:
        vals += [float(x) for x in ANY_NUMBER.findall(f.read_text(errors="replace"))]
    return vals


def held(tok: str, unit: str, pool) -> bool:
    d = len(tok.split(".")[1]) if "." in tok else 0
    v = float(tok)
    return any(abs(round(abs(p) / f, d) - v) < 0.5 * 10 ** -d * 1e-6 for p in pool for f in FACTORS[unit])


def check(text: str) -> list:
    """What is wrong with a README text: (line, problem) for each paragraph."""
    spec = numbers_in([REPO / "spec.toml"])
    bad = []
    for line, par in paragraphs(text):
        figs = figures(par)
        if not figs:
            continue
        files = cited_files(par)
        pool = numbers_in(files) + spec
        missing = [f"{t} {u}" for t, u in figs if not held(t, u, pool)]
        if missing:
            bad.append((line, f"figures held by no cited report: {', '.join(missing)}"))
        # the committed reports, and the committed Liberty samples (a characterisation's report)
        reports = [f for f in files if f.is_relative_to(REPO / "reports")
                   or f.is_relative_to(REPO / "obrin" / "liberty" / "samples")]
        if any(not held(t, u, spec) for t, u in figs):
            if not reports:
                bad.append((line, "figures without a committed report"))
            if not COMMAND.search(par):
                bad.append((line, "figures without the command that made them"))
        for f in reports:
            if f.suffix == ".md" and " at commit " not in f.read_text(errors="replace"):
                bad.append((line, f"{f.relative_to(REPO)} does not say how it was made"))
    return bad


def test_every_readme_figure_names_its_report_and_command():
    bad = check(README.read_text())
    assert bad == [], "\n".join(f"README.md:{ln}: {why}" for ln, why in bad)


@pytest.fixture
def report(tmp_path, monkeypatch):
    """A made-up committed report under a made-up checkout."""
    monkeypatch.setattr(sys.modules[__name__], "REPO", tmp_path)
    (tmp_path / "reports").mkdir()
    (tmp_path / "spec.toml").write_text("node_abs_ps = 2.0\n")
    (tmp_path / "reports" / "r.md").write_text(
        "# r\n\nMade at commit abc by `obrin line`.\n\nworst 0.3198 ps; LSB 2.98e-11 s; 54.1 %\n")
    return tmp_path


def test_a_figure_the_report_holds_passes(report):
    text = ("Worst 0.32 ps, LSB 29.8 ps, 54 % off, gate 2 ps (`reports/r.md`, "
            "`obrin line tests/cases/line16`).\n")
    assert check(text) == []


@pytest.mark.parametrize("text, why", [
    ("Worst 0.33 ps (`reports/r.md`, `obrin line`).", "0.33 ps"),             # not what it holds
    ("Worst 0.64 ps (`reports/r.md`, `obrin line`).", "0.64 ps"),             # a factor of 2
    ("Worst 3.2 ps (`reports/r.md`, `obrin line`).", "3.2 ps"),               # a factor of 10
    ("Worst 0.32 ps, on line16 (`obrin line`).", "without a committed report"),
    ("Worst 0.32 ps (`reports/r.md`).", "without the command"),
    ("Worst 0.32 ps (`reports/gone.md`, `obrin line`).", "0.32 ps"),           # a report not there
    ("Worst 0.32-0.40 ps (`reports/r.md`, `obrin line`).", "0.40 ps"),         # a range's far end
])
def test_a_figure_not_held_fails(report, text, why):
    bad = check(text)
    assert bad and any(why in b for _, b in bad), bad


def test_a_report_that_does_not_say_how_it_was_made_fails(report):
    (report / "reports" / "r.md").write_text("# r\n\nworst 0.3198 ps\n")
    bad = check("Worst 0.32 ps (`reports/r.md`, `obrin line`).")
    assert any("does not say how it was made" in b for _, b in bad), bad


def test_a_spec_limit_needs_no_report(report):
    assert check("Every node within 2 ps (spec.toml).") == []
