"""`obrin reports [NAME...]`: every report committed under reports/ made
again by the commands that make it, in order, each run in its own folder
under runs/reports/ and its small outputs copied into reports/ (never
waveforms, decks or bulk tables). Each report says when, at which commit,
by which command, on how many cores and at what load it was made
(obrin.environment.run_context): the command's own writer says it where it
has one, else the copy here opens with it. README.md cites these files for
its figures (tests/test_readme_figures.py).

What each takes on this machine is in the report itself: the sweeps build
the cells' parts of 45 corners when runs/lib lacks them,
the bench with --library characterises afresh on 8 and on 2 cores."""
from __future__ import annotations

import argparse
import os
import shutil
import signal
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from ..environment import run_context
from ..files import write_whole
from ..spice.run import die_with_parent

REPO = Path(__file__).resolve().parents[2]
REPORTS = REPO / "reports"
RUNS = REPO / "runs" / "reports"

LINE_OUTPUTS = ("report.md", "metrics.json", "nodes.csv", "bins.csv", "dnl_inl.png", "error_hist.png",
                "tap_waveforms.png")
SWEEP_OUTPUTS = ("sweep.md", "sweep.csv", "check.csv", "dnl_heatmap.png", "worst_dnl.png")
MC_OUTPUTS = ("mc.md", "samples.csv", "spacings.csv", "sigma_per_gap.png", "max_dnl_hist.png")
# over the grid: the per-point table and the heat map (each point's samples
# CSV and mc.json stay in the run folder: bulk)
MC_POINTS_OUTPUTS = ("mc.md", "points.csv", "yield_heatmap.png")
SIZE_OUTPUTS = ("size.md", "case.toml", "search.csv", "tradeoff.csv")

# the sweep's slow and fast ends (spec.toml [sweep] extremes with their
# [corners] pairs): the nine-cell libraries of the Liberty check (line4 at
# each, built by obrin char, reused when runs/lib holds them) and the driver
# models' playback there (line4 and line16)
CORNER_CASES = {"line4_ss": ("mos_ss", "res_wcs", 125.0, 1.08), "line4_ff": ("mos_ff", "res_bcs", -40.0, 1.32),
                "line16_ss": ("mos_ss", "res_wcs", 125.0, 1.08),
                "line16_ff": ("mos_ff", "res_bcs", -40.0, 1.32)}


@dataclass
class Report:
    name: str
    steps: list                 # argv lists; "obrin ..." or "python -m ..."; {run} = runs/reports/<name>
    copy: tuple = ()            # files of the run folder copied into reports/<name>/
    out: str = ""               # a file the last step writes itself (under reports/)
    stdout_to: str = ""         # the last step's stdout kept as this file (under reports/)
    about: str = ""
    run: Path = field(init=False)

    def __post_init__(self):
        self.run = RUNS / self.name


def corner_case(name: str) -> Path:
    """line4 or line16 (the name's first part) at one of CORNER_CASES'
    corners, written into runs/reports/cases/."""
    mos, res, temp, vdd = CORNER_CASES[name]
    base = name.split("_")[0]
    text = (REPO / "tests" / "cases" / base / "case.toml").read_text()
    import re
    text = re.sub(rf'(?m)^name = "{base}"', f'name = "{name}"', text)
    text = re.sub(r'(?m)^mos = ".*"', f'mos = "{mos}"', text)
    text = re.sub(r'(?m)^res = ".*"', f'res = "{res}"', text)
    text = re.sub(r'(?m)^temp_c = .*', f'temp_c = {temp}', text)
    text = re.sub(r'(?m)^vdd = .*', f'vdd = {vdd}', text)
    path = RUNS / "cases" / name / "case.toml"
    path.parent.mkdir(parents=True, exist_ok=True)
    write_whole(path, text)
    return path.parent


def _lib(name: str) -> str:
    mos, res, temp, vdd = CORNER_CASES[name]
    return f"runs/lib/sg13g2_{mos}_{temp:g}C_{vdd:g}V"     # the cells' part: its Liberty


def all_reports() -> list:
    L4, L16 = "tests/cases/line4", "tests/cases/line16"
    return [
        Report("line4", [["obrin", "char", L4], ["obrin", "line", L4, "--run-dir", "{run}"]], LINE_OUTPUTS,
               about="line4 at tt with the nine-cell library: the driver models played back"),
        Report("line16", [["obrin", "line", L16, "--run-dir", "{run}"]], LINE_OUTPUTS,
               about="the user's line at tt: verdict, methods, OpenSTA"),
        Report("first_run", [["obrin", "line", L16, "--run-dir", "{run}/line", "--lib-dir", "{run}/lib"]],
               out="first_run.md",
               about="obrin line from an empty corner library: what a first run costs"),
        Report("sweep_line16", [["obrin", "sweep", L16, "--check", "6", "--run-dir", "{run}"]], SWEEP_OUTPUTS,
               about="the 45-point sweep of line16, eight points checked in ngspice"),
        Report("sweep_pairs_line16", [["obrin", "sweep", L16, "--pairs", "all", "--check", "2", "--run-dir",
                                       "{run}"]], SWEEP_OUTPUTS,
               about="line16 over every pair of cornerMOSlv and cornerRES sections (135 points): "
                     "45 cell parts and 9 rppd parts, the crossed extremes checked in ngspice"),
        Report("line16_sized", [["obrin", "line", "tests/cases/line16_sized", "--run-dir", "{run}"]],
               LINE_OUTPUTS, about="line16 with its ladder sized (graded widths, two dummies at each end, "
                                   "a buf_8 first stage) at tt against ngspice"),
        Report("size_line16", [["obrin", "size", L16, "--run-dir", "{run}"]], SIZE_OUTPUTS,
               about="obrin size on line16 over the spec's 45 points: the search, the mismatch margin, the "
                     "chosen sizing checked by ngspice"),
        Report("mc_line16", [["obrin", "mc", L16, "--run-dir", "{run}"]], MC_OUTPUTS,
               about="100 Monte Carlo samples of line16, each against its own ngspice run"),
        Report("mc_pairs_line16", [["obrin", "mc", L16, "--pairs", "all", "--samples", "100", "--check", "10",
                                    "--run-dir", "{run}"]], MC_POINTS_OUTPUTS,
               about="the user's whole question: 100 Monte Carlo samples of line16 at each of 135 points "
                     "(every pair of cornerMOSlv and cornerRES sections), the same draws at every point, "
                     "10 a point checked in ngspice"),
        Report("bench", [["obrin", "bench", "--sweep", "--library", "--mc", "10", "--peer", "3x3",
                          "--out", "{run}"]], ("bench.json",), stdout_to="bench/bench.txt",
               about="speed against ngspice: the answer, the batch, the sweep, a library, Monte Carlo, "
                     "CharLib"),
        Report("charlib", [["obrin", "peer", "charlib", L4, "--grid", "7x7", "--run-dir", "{run}"]],
               out="charlib.md", about="CharLib beside OBRIN's tables on the whole 7 x 7 grid"),
        Report("liberty_corners", [["obrin", "char", "{case:line4_ss}"], ["obrin", "char", "{case:line4_ff}"],
                                   ["python", "-m", "obrin.checks.check_report", _lib("line4_ss"),
                                    _lib("line4_ff"), "--out", "reports/liberty_corners.md"]],
               about="the nine cells' Liberty checked at a slow and a fast corner"),
        Report("playback_corners", [["obrin", "line", f"{{case:{c}}}", "--run-dir", f"{{run}}/{c}"]
                                    for c in ("line4_ss", "line4_ff", "line16_ss", "line16_ff")],
               tuple(f"{c}/{f}" for c in ("line4_ss", "line4_ff", "line16_ss", "line16_ff")
                     for f in ("report.md", "metrics.json")),
               about="the driver models played back in ngspice at the sweep's slow and fast ends "
                     "(line4 and line16 checked at mos_ss/res_wcs/125 C/1.08 V and "
                     "mos_ff/res_bcs/-40 C/1.32 V)"),
        Report("shipped_extracted", [["python", "-m", "obrin.checks.extracted", "--out",
                                      "reports/shipped_extracted.md"]], out="shipped_extracted.md",
               about="the nine cells extracted from the kit's layout beside the plain ones, against the "
                     "shipped tables at typ, slow and fast"),
        Report("liberty_extracted", [["python", "-m", "obrin.checks.check_report",
                                      *[f"runs/lib/sg13g2_{c}_extracted" for c in
                                        ("mos_tt_25C_1.2V", "mos_ss_125C_1.08V", "mos_ff_-40C_1.32V")],
                                      "--out", "reports/liberty_extracted.md"]], out="liberty_extracted.md",
               about="the extracted cells' Liberty at typ, slow and fast against the independent "
                     "real-driver check (after shipped_extracted, which builds them)"),
        Report("shipped_tt", [["python", "-m", "obrin.charz.shipped", "--out", "reports/shipped_tt.md"]],
               out="shipped_tt.md", about="the committed sample against the kit's shipped typ tables"),
        Report("paths", [["python", "-m", "obrin.checks.paths", "--run-dir", "{run}"]], stdout_to="paths.md",
               about="a chain of the nine cells: OpenSTA from OBRIN's Liberty against ngspice"),
        Report("opensta_own", [["python", "-m", "obrin.sta.study", "line4", "line16", "--runs", str(RUNS)]],
               out="opensta_own.md",
               about="OpenSTA's own delay calculation from the SPEF: every view and calculator "
                     "(after line4 and line16)"),
    ]


def _argv(step: list, rep: Report) -> list:
    out = []
    for a in step:
        a = a.replace("{run}", str(rep.run))
        if a.startswith("{case:"):
            a = str(corner_case(a[6:-1]))
        out.append(a)
    return out


def _shown(argv: list) -> str:
    """The command as a user types it from the checkout."""
    return " ".join(str(a).replace(str(REPO) + "/", "") for a in argv)


def _exe(argv: list) -> list:
    if argv[0] == "obrin":
        return [sys.executable, "-c", "import sys; from obrin.cli import main; sys.exit(main())", *argv[1:]]
    if argv[0] == "python":
        return [sys.executable, *argv[1:]]
    raise ValueError(f"not a step: {argv}")


TEXT_OUTPUTS = (".md", ".json", ".csv", ".txt")


def checkout_relative(text: str) -> str:
    """A committed report names files relative to the checkout, never this machine's path to it."""
    return text.replace(str(REPO) + "/", "").replace(str(REPO), ".")


def _copy(src: Path, dst: Path) -> None:
    dst.parent.mkdir(parents=True, exist_ok=True)
    if dst.suffix in TEXT_OUTPUTS:
        write_whole(dst, checkout_relative(src.read_text()))
        return
    tmp = dst.with_name(dst.name + ".part")
    shutil.copyfile(src, tmp)
    tmp.replace(dst)


def last_wall(rep: Report) -> float | None:
    """The seconds a report's last making took, from the line it wrote
    ("Wall time 37 s" or "Wall time 18 s, 45 s (one a command)")."""
    import re
    for f in (REPORTS / rep.name / "MADE.md", REPORTS / rep.out if rep.out else None,
              REPORTS / rep.stdout_to if rep.stdout_to else None):
        if f is not None and f.is_file():
            m = re.search(r"Wall time ((?:\d+ s(?:, )?)+)", f.read_text(errors="replace"))
            if m:
                return float(sum(int(x) for x in re.findall(r"(\d+) s", m.group(1))))
    return None


def crashed(stderr: str) -> bool:
    """Whether a step's stderr holds a Python traceback or an error line."""
    return "Traceback (most recent call last)" in stderr or "\nobrin: error: " in f"\n{stderr}"


def make(rep: Report, log=print) -> dict:
    """Run one report's steps and copy what it keeps; (seconds, commands)."""
    rep.run.mkdir(parents=True, exist_ok=True)
    env = None
    if rep.name == "first_run":
        # its library and numba's cache must start empty, as on a fresh machine:
        # the ones this command made last time go (the checkout's own cache is left)
        for d in ("lib", "numba_cache"):
            shutil.rmtree(rep.run / d, ignore_errors=True)
        env = dict(os.environ, NUMBA_CACHE_DIR=str(rep.run / "numba_cache"))
    shown, seconds, out = [], [], ""
    for step in rep.steps:
        argv = _argv(step, rep)
        shown.append(_shown(argv))
        log(f"obrin reports: {rep.name}: {shown[-1]}")
        t = time.perf_counter()
        # the command stops (SIGTERM, its stage cleared) if this one ends first
        p = subprocess.run(_exe(argv), cwd=REPO, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                           env=env, preexec_fn=lambda parent=os.getpid(): die_with_parent(parent, signal.SIGTERM))
        seconds.append(time.perf_counter() - t)
        out = p.stdout
        sys.stderr.write(p.stderr)
        # a run whose own gate misses still writes its report (exit 1); anything
        # else is an error, and so is a crash (Python exits 1 on a traceback too)
        if p.returncode not in (0, 1) or crashed(p.stderr):
            raise SystemExit(f"obrin reports: {rep.name}: `{shown[-1]}` exited {p.returncode}"
                             + (" after a traceback" if crashed(p.stderr) else ""))
    context = run_context(" && ".join(shown)) + " Wall time " + ", ".join(
        f"{t:.0f} s" for t in seconds) + (" (one a command)." if len(seconds) > 1 else ".")
    dest = REPORTS / rep.name
    for f in rep.copy:
        src = rep.run / f
        if not src.exists():
            raise SystemExit(f"obrin reports: {rep.name}: {src} was not written")
        _copy(src, dest / f)
    if rep.stdout_to:
        write_whole(REPORTS / rep.stdout_to, f"# {rep.about}\n\n{context}\n\n```\n{checkout_relative(out)}```\n")
    if rep.name == "opensta_own":
        write_whole(REPORTS / rep.out, spliced_study(REPORTS / rep.out, out, context))
    elif rep.out and rep.name not in ("first_run", "charlib"):
        # a writer that does not say how it was made gets the line after its title
        path = REPORTS / rep.out
        head, _, rest = path.read_text().partition("\n\n")
        if " at commit " not in rest.partition("\n\n")[0]:
            write_whole(path, f"{head}\n\n{context}\n\n{rest}")
    if rep.name == "first_run":
        write_whole(REPORTS / rep.out, first_run_md(rep, context, seconds[-1]))
    elif rep.name == "charlib":
        write_whole(REPORTS / rep.out, f"# {rep.about}\n\n{context}\n"
                    f"The run folder's compare.md follows whole.\n\n"
                    + checkout_relative((rep.run / "compare.md").read_text()))
    if rep.copy:
        write_whole(dest / "MADE.md", f"# {rep.about}\n\n{context}\n\nFiles: "
                    + ", ".join(f"`{f}`" for f in rep.copy) + f" (copied from `{_shown([rep.run])}`).\n")
    return {"seconds": seconds, "commands": shown}


STUDY_NOTE = ("The tables between this line and the next section are `python -m obrin.sta.study`'s output "
              "of the run named above; the sections after them record what was measured when the views "
              "were built and are not made again by it.")


def spliced_study(path: Path, tables: str, context: str) -> str:
    """reports/opensta_own.md with the study's tables and the context line
    made anew, its written sections kept."""
    text = path.read_text()
    head, _, rest = text.partition("\n\n")
    body = rest.split("\n### ", 1)
    after = body[1].split("\n## ", 1)[1] if len(body) > 1 else ""
    intro = "\n".join(l for l in body[0].split("\n")
                      if not l.startswith("Made ") and not l.startswith("The tables between"))
    return (f"{head}\n\n{context}\n\n{intro.strip()}\n\n{STUDY_NOTE}\n\n{tables.strip()}\n\n"
            + (f"## {after}" if after else ""))


def first_run_md(rep: Report, context: str, wall: float) -> str:
    import json
    doc = json.loads((rep.run / "line" / "run.json").read_text())
    s = doc.get("seconds", {})
    solver = json.loads((rep.run / "line" / "metrics.json").read_text()).get("answer_solver", {})
    return (f"# {rep.about}\n\n{context}\n\n"
            f"`obrin line` on the user's line16 with an empty corner library folder: the library of the "
            f"line's cells (buf_2, inv_1: NLDM, current-source models, rppd) built first, then every "
            f"step of the checked run. Wall time {wall:.0f} s, of which the library "
            f"{s.get('library', float('nan')):.0f} s (run.json `seconds`: library "
            f"{s.get('library', float('nan')):.1f}, total {s.get('total', float('nan')):.1f}). "
            f"numba's cache started empty (NUMBA_CACHE_DIR in the run folder): compiling the "
            f"answer's step loop took {solver.get('compile_s', float('nan')):.1f} s of it "
            f"(metrics.json `answer_solver.compile_s`). Not counted: `./setup.sh` making the "
            f"environment.\n")


def main(argv=None) -> int:
    reps = all_reports()
    ap = argparse.ArgumentParser(prog="obrin reports",
                                 description="make every committed report under reports/ again")
    ap.add_argument("names", nargs="*", help="reports to make (default: all, in order): "
                    + ", ".join(r.name for r in reps))
    ap.add_argument("--list", action="store_true", help="print the reports and their commands")
    ap.add_argument("--all", action="store_true", help="make every report (about an hour on 8 cores)")
    a = ap.parse_args(argv)
    by = {r.name: r for r in reps}
    unknown = [n for n in a.names if n not in by]
    if unknown:
        ap.error(f"no report {', '.join(unknown)} (there are: {', '.join(by)})")
    chosen = [by[n] for n in a.names] if a.names else reps
    if a.list:
        for r in chosen:
            w = last_wall(r)
            print(f"{r.name}: {r.about}" + (f" (last made in {w:.0f} s)" if w is not None else ""))
            for s in r.steps:
                print(f"    {_shown(s)}")
        return 0
    if not a.names and not a.all:
        # every report is about an hour of work: said, not started
        walls = [last_wall(r) for r in reps]
        known = sum(w for w in walls if w is not None)
        ap.error(f"name the reports to make, or --all for every one of the {len(reps)} (their last "
                 f"makings took {known / 60:.0f} minutes together"
                 + (f", {sum(w is None for w in walls)} not timed" if None in walls else "")
                 + "; obrin reports --list says each one's)")
    for r in chosen:
        got = make(r)
        print(f"obrin reports: {r.name} made in {sum(got['seconds']):.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
