"""`obrin check FILE...`: a case, SPEF or Liberty file read and checked the
way the flow reads and checks it, each problem printed as `FILE:LINE: what`.

A SPEF is checked alone (its own consistency), and against the extraction
of a case given in the same call: the case's line is built from its
geometry with the corner library's rppd R and C and Liberty pin
capacitances. The library is read as it is (`--lib-dir`, else the case's
default folder), never built here, and without its lock file (a complete
library on a read-only mount is read); without a complete one the command
says how to build it (`obrin char CASE`), or that its folder cannot be
written, and exits 2. A SPEF given with a case is compared with it or says
why not (exit 2): never `ok` for a comparison that was not made.

A case whose temperature lies outside the kit's qualified range gets a
`FILE:LINE: note: ...` line and is still clean: it runs, as an
extrapolation.

Exit status: 0 every file clean; 1 a problem in a file; 2 a check that could
not run, naming why: no corner library; the machine lacking what the check
reads (ngspice not on PATH, PDK_ROOT unset or without the kit: the machine's
fault, not the file's); or an internal error of OBRIN, printed as one line
naming where it happened.
"""
from __future__ import annotations

import re
import traceback
from dataclasses import dataclass, field
from pathlib import Path

from .. import ObrinError
from ..environment import EnvironmentMissing

KINDS = {".spef": "spef", ".lib": "liberty", ".toml": "case"}
LOCATED = re.compile(r"^\S+?:\d+: ")


class CannotCheck(ObrinError):
    """A check that could not run: not a fault of the file."""


@dataclass
class Checked:
    path: str
    kind: str = ""
    lines: list = field(default_factory=list)     # FILE:LINE: message
    status: int = 0                               # 0 clean, 1 problems, 2 not checked / internal error
    summary: str = ""                             # what was checked, when clean


def located(path: str, msg: str) -> list:
    """An error message as output lines, each `FILE:LINE: ...` (line 1 when
    the message names no line: the file as a whole)."""
    out = []
    for m in str(msg).splitlines() or [""]:
        if LOCATED.match(m):
            out.append(m)
        elif m.startswith(f"{path}: "):
            out.append(f"{path}:1: {m[len(path) + 2:]}")
        else:
            out.append(f"{path}:1: {m}")
    return out


# OBRIN's own frames: those inside the installed package's folder (not any
# path with /obrin/ in it: a checkout is often itself called obrin)
PACKAGE_DIR = Path(__file__).resolve().parents[1]


def _ours(filename: str) -> bool:
    try:
        return Path(filename).resolve().is_relative_to(PACKAGE_DIR)
    except (OSError, ValueError):
        return False


def internal(path: str, e: BaseException) -> str:
    """A bug of OBRIN's, on one line: the exception and the innermost frame
    of OBRIN's package (named from the package's parent: obrin/...)."""
    frames = traceback.extract_tb(e.__traceback__)
    ours = [f for f in frames if _ours(f.filename)]
    at = ""
    if ours:
        name = Path(ours[-1].filename).resolve().relative_to(PACKAGE_DIR.parent).as_posix()
        at = f" at {name}:{ours[-1].lineno}"
    elif frames:
        at = f" at {Path(frames[-1].filename).name}:{frames[-1].lineno}"
    return f"{path}:1: internal error: {type(e).__name__}: {e}{at}"


def kind_of(path: Path) -> str | None:
    """case (folder or .toml), spef or liberty by suffix (a trailing .gz
    ignored: the reader names the compression), else by the first bytes."""
    if path.is_dir():
        return "case"
    suffixes = [s.lower() for s in path.suffixes]
    if suffixes and suffixes[-1] == ".gz":
        suffixes.pop()
    if suffixes and suffixes[-1] in KINDS:
        return KINDS[suffixes[-1]]
    try:
        with open(path, "rb") as f:
            head = f.read(4096)
    except OSError:
        return None
    if head.lstrip().startswith(b"*SPEF"):
        return "spef"
    if re.match(rb"\s*(/\*.*?\*/\s*)*library\s*\(", head, re.S):
        return "liberty"
    if re.search(rb"^\s*\[case\]", head, re.M):
        return "case"
    return None


def _guarded(res: Checked, fn) -> object:
    """Run one reader or check; its errors become output lines."""
    try:
        return fn()
    except (CannotCheck, EnvironmentMissing) as e:      # the machine's, not the file's
        res.lines += located(res.path, e)
        res.status = max(res.status, 2)
    except ObrinError as e:
        res.lines += located(res.path, e)
        res.status = max(res.status, 1)
    except UnicodeDecodeError as e:
        res.lines.append(f"{res.path}:1: not UTF-8 text (byte at offset {e.start})")
        res.status = max(res.status, 1)
    except OSError as e:
        res.lines.append(f"{res.path}:1: cannot read ({e.strerror or e})")
        res.status = max(res.status, 1)
    except Exception as e:     # a bug of OBRIN's: named, never a traceback
        res.lines.append(internal(res.path, e))
        res.status = 2
    return None


def check_case(res: Checked):
    """The case as the flow loads it: the file, its kit and corner (sections
    and spec pair, checked by load_case)."""
    from ..environment import kit_problem
    from ..geometry.case import load_case
    from ..kit.pdk import load_kit
    case = load_case(res.path)
    problem = kit_problem(case.kit)
    if problem:
        # the kit cannot be read on this machine: not the file's fault (exit
        # 2, named); the case is still returned, so a SPEF given with it says
        # it was not compared, and why
        res.lines.append(f"{res.path}:1: not checked against its kit {case.kit}: {problem}")
        res.status = max(res.status, 2)
    else:
        load_kit(case.kit)
    res.summary = f"case {case.name}, {case.stages} stages, {case.corner.name}" + (
        f"; sized: {case.dummies} dummies at each end, first stage {case.stage_cell_of(case.stage_points[0][0])}, "
        f"last {case.stage_cell_of(case.stage_points[-1][0])}, rppd w/l um a position "
        f"{', '.join(f'{w:g}/{l:g}' for w, l in case.rppd_sizes)}" if case.sized else "")
    if case.corner.extrapolated:
        # a note, not a problem: the case runs, its results are extrapolations
        from ..tomlfile import TomlDoc
        from ..kit.corner import TEMP_RANGE_C
        res.lines.append(f"{TomlDoc(case.path).where('corner', 'temp_c')}: note: corner.temp_c = "
                         f"{case.corner.temp_c:g} C is outside the kit's qualified "
                         f"{TEMP_RANGE_C[0]:g} to {TEMP_RANGE_C[1]:g} C: its models, and every "
                         f"result of this case, are extrapolated there")
        res.summary += ", temperature extrapolated"
    # a temperature or supply finer than spec.toml's resolution is taken rounded: said
    from ..tomlfile import TomlDoc
    doc = TomlDoc(case.path)
    for key, used, unit, res_key in (("temp_c", case.corner.temp_c, "C", "temp_resolution_c"),
                                     ("vdd", case.corner.vdd, "V", "vdd_resolution_v")):
        given = doc.get("corner", key)
        if isinstance(given, (int, float)) and float(given) != used:
            from ..spec import load_spec
            res.lines.append(f"{doc.where('corner', key)}: note: corner.{key} = {given!r} is taken as "
                             f"{used:g} {unit} (spec.toml [corners] {res_key} = "
                             f"{load_spec()['corners'][res_key]:g} {unit}): its library folder is named from it")
    # as `obrin line` reads it: a case its OpenSTA check would refuse is a problem here too
    from ..geometry.case import check_spec_sdc
    from ..spec import load_spec
    check_spec_sdc(case, load_spec().get("sdc", {}))
    return case


def case_line(case, lib_dir=None):
    """The case's line as the flow builds it, from the corner library as it is."""
    from ..kit.layers import read_tech_lef
    from ..kit.pdk import load_kit
    from ..environment import missing
    from ..library import LibraryError, default_lib_dir, open_library
    from ..library.store import read_current, unwritable
    from ..liberty.model import pin_cap_table
    from ..rcnet.build import build_line
    from ..spice.run import SpiceRunError
    not_checked = f"not checked against case {case.name}'s extraction"
    # the machine first: reading the library asks ngspice's version and
    # hashes the kit's files (its stamps), and the line needs the kit's LEF
    gaps = missing("check", case.kit)
    if gaps:
        raise CannotCheck(f"{not_checked}: {'; '.join(gaps)}")
    kit = load_kit(case.kit)
    how = f"build it with `obrin char {case.path}" + (f" --lib-dir {lib_dir}`" if lib_dir else "`")
    lib_dir = Path(lib_dir) if lib_dir else default_lib_dir(kit, case.corner)
    try:
        try:
            lib = read_current(lib_dir, kit, case.corner)       # no lock file: nothing is written
        except LibraryError as first:
            ro = unwritable(lib_dir, kit, case.corner)
            if ro:
                raise CannotCheck(f"{not_checked}: {first}; {ro}, so the library cannot be built there: build it in "
                                  f"a folder you can write (`obrin char {case.path} --lib-dir DIR`) and "
                                  f"check with --lib-dir DIR") from None
            # read again under the lock: a build in progress is waited for,
            # and what is missing is said with how to build it
            lib = open_library(lib_dir, kit, case.corner)
        rppd = lib.rppd_of(case)
    except LibraryError as e:
        raise CannotCheck(f"{not_checked}: {e}; {how}") from None
    except SpiceRunError as e:          # an ngspice that gives no version: the machine's
        raise CannotCheck(f"{not_checked}: {e}") from None
    if lib.liberty is None:
        raise CannotCheck(f"not checked against case {case.name}'s extraction: library {lib_dir} has no "
                          f"Liberty; {how}")
    cells = sorted(case.line_cells)
    lacking = [c for c in cells if c not in lib.liberty.cells]
    if lacking:
        raise CannotCheck(f"not checked against case {case.name}'s extraction: library {lib_dir} lacks "
                          f"{', '.join(lacking)}; {how}")
    return build_line(case, read_tech_lef(kit.tech_lef), rppd, pin_cap_table(lib.liberty, cells))


def check_spef_file(res: Checked, cases: list, lib_dir=None, lines_cache=None, unread=()) -> None:
    """The SPEF alone, and against the case given with it (the one case, or
    the one its *DESIGN names). unread: case files given that could not be
    read. The one case given unread: not compared, exit 2; several, none
    read: which is the SPEF's is not known, a note and the ok line say it
    was not compared (the cases' own lines fail the call)."""
    from ..parasitics.checks import line_problems, spef_problems
    from ..parasitics.spef import read_spef
    from ..spec import limits
    rel = limits()["spef_rel"]
    spef = read_spef(res.path)
    problems = spef_problems(spef, rel=rel)
    against = ""
    case = None
    unread_said = (f"; {len(unread)} case file{'s' if len(unread) > 1 else ''} given could not be read "
                   f"(their lines say why)") if unread else ""
    if len(cases) == 1 and not unread:
        case = cases[0]
    elif len(unread) == 1 and not cases:
        # the one case given with it has faults of its own: the comparison was not made
        res.lines.append(f"{res.path}:1: not checked against case {unread[0]}: it could not be read (its "
                         f"lines say why)")
        res.status = 2
    elif cases:
        case = next((c for c in cases if c.name == spef.design), None)
        if case is None:
            res.lines.append(f"{res.path}:{spef.design_line}: not checked against a case: *DESIGN "
                             f"\"{spef.design}\" is none of {', '.join(c.name for c in cases)}{unread_said}")
            res.status = 2
    elif unread:
        # several case files, none readable: which one the SPEF goes with is
        # not known; said, not silent (their own lines already fail the call)
        res.lines.append(f"{res.path}:1: note: not checked against a case: none of the {len(unread)} case "
                         f"files given could be read (their lines say why)")
        against = ", not compared with a case"
    if case is not None:
        cache = lines_cache if lines_cache is not None else {}
        if case.path not in cache:
            try:
                cache[case.path] = case_line(case, lib_dir)
            except CannotCheck as e:
                cache[case.path] = e
        if isinstance(cache[case.path], CannotCheck):
            res.lines += located(res.path, cache[case.path])
            res.status = 2
        else:
            problems += line_problems(spef, cache[case.path], rel)
            against = f", against case {case.name}'s extraction"
    problems.sort(key=lambda p: p.line)
    res.lines += [str(p) for p in problems]
    if problems:
        res.status = max(res.status, 1)
    res.summary = f"SPEF, {len(spef)} nets{against}"


def check_liberty(res: Checked) -> None:
    """The Liberty checks; the ok line also names the kinds of group the file
    holds that OBRIN reads as syntax only (power, pg pins, constraints...),
    so a clean file is not taken for one checked through and through."""
    from ..liberty.reader import CHECKED_GROUPS, check_liberty_file
    from ..liberty.parse import parse_file
    lib = check_liberty_file(res.path)
    res.summary = f"Liberty, {len(lib.cells)} cells"
    unread = sorted({g.kind for g in _groups(parse_file(res.path))} - set(CHECKED_GROUPS))
    if unread:
        res.summary += f"; read as syntax only: {', '.join(unread)}"


def _groups(g):
    yield g
    for c in g.groups:
        yield from _groups(c)


def check_files(paths, lib_dir=None, out=print) -> int:
    """Check every file, print its problems (or one ok line) and return the
    exit status. Cases are read first: a SPEF is checked against the case
    given with it (the one case, or the case its *DESIGN names)."""
    results, cases = [], []
    for p in paths:
        res = Checked(str(p))
        path = Path(p)
        if not path.exists():
            res.lines.append(f"{res.path}:1: no such file or folder")
            res.status = 1
        else:
            res.kind = kind_of(path) or ""
            if not res.kind:
                res.lines.append(f"{res.path}:1: not a case (.toml or a folder), SPEF (.spef) or Liberty "
                                 f"(.lib) file")
                res.status = 1
        results.append(res)
    unread = []
    for res in results:
        if res.kind == "case":
            case = _guarded(res, lambda: check_case(res))
            if case is not None:
                cases.append(case)
            else:
                unread.append(res.path)
    lines_cache = {}
    for res in results:
        if res.kind == "spef":
            _guarded(res, lambda: check_spef_file(res, cases, lib_dir, lines_cache, unread))
        elif res.kind == "liberty":
            _guarded(res, lambda: check_liberty(res))
    for res in results:
        for line in res.lines:
            out(line)
        if res.status == 0:
            out(f"{res.path}: ok ({res.summary})")
    return max((r.status for r in results), default=0)
