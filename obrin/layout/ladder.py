"""The rppd ladder as a layout macro, and the kit's DRC as its gate (issue 33,
first step).

From a case, KLayout draws the ladder from the kit's own rppd PCell
(ladder_klayout.py beside this file, run by the kit's Python, $PYTHON_EXE,
which carries the klayout module; OBRIN's venv does not): one device per
resistor of the line's netlist, (physical stages - 1) x interpolation of
them, each with the case's w and l for its position in the tap gap, joined
in Metal1 head to head, a Metal1 pin and label at every ladder node named
as the case names it (t1, t1_1, ...). Its LEF abstract is written here by
hand from the drawn geometry: MACRO with SIZE, a PIN per node with its
Metal1 shape, OBS on Metal1 for everything else. What the GDS holds is then
read back from its layers alone (each rppd body measured, each pin and
label found) and compared with the case before anything else uses it.

DRC: the kit's KLayout deck (libs.tech/klayout/tech/drc/run_drc.py, run with
$PYTHON_EXE) with every rule set it runs by default (the main tables: FEOL,
BEOL, forbidden layers, off-grid and angle, pins; density; the extra rules
of sg13g2_maximal.drc, where the rppd rules Rppd.a-e, Sal.*, pSD.*, EXTB.*
live) and the antenna rules, which the deck leaves off by default: nothing
is switched off. The deck is given the macro's top cell name (--topcell)
and runs in its default deep (hierarchical) mode, one part (--mp=1: the
deck's parallel runner logs a part that raised and merges the rest, so a
part that could not run would go unseen), its KLayout threads at
min(2, cores). Its report database (.lyrdb) is read into a count of
markers per rule; every rule the deck ran is in the count, the clean ones
at 0.

The gate is zero violations, with one listed miss: a lone macro carries no
fill, so the deck's global minimum densities (Activ, GatPoly, Metal1-5,
TopMetal1-2; rules of the whole chip, met by the fill a chip gets) fail on
it. Those markers are kept, counted and listed (drc.json, the README, the
unmet row layout_signoff), never dropped; a marker of those rules that is
not a global minimum-density marker, and every other marker, fails the
gate. A check that could not run, or whose report cannot be read whole,
fails too: it is never a pass.
"""
from __future__ import annotations

import json
import os
import re
import shutil
import signal
import subprocess
import sys
import time
import xml.etree.ElementTree as ET
from dataclasses import dataclass, field
from pathlib import Path

from .. import ObrinError

HERE = Path(__file__).resolve().parent
SCRIPT = HERE / "ladder_klayout.py"
GDS, LEF, GEOMETRY, READBACK, DRC_DIR, DRC_JSON = (
    "ladder.gds", "ladder.lef", "ladder.json", "readback.json", "drc", "drc.json")
OUTPUTS = (GDS, LEF, GEOMETRY, READBACK, DRC_DIR, DRC_JSON, "ladder_spec.json", "klayout.log")
COMMAND = "python -m obrin.layout.ladder"

# the rule sets the kit's run_drc.py runs (its default, with --antenna), each
# with rules its report must list for the set to count as run: a set whose
# rules are missing from the report did not run, and the check fails
DECKS = {
    "main": ("M1.b", "M1.a", "Cnt.a", "Gat.a", "metal1_drw_Offgrid", "metal1_drw_Angle45", "forbidden.baspoly",
             "Pin.a"),
    "antenna": ("Ant.a", "Ant.b_Metal1"),
    "density": ("M1.j", "AFil.g"),
    "sg13g2_maximal": ("Rppd.a", "Rppd.b", "Rppd.c", "Rppd.e", "Sal.b", "pSD.b", "EXTB.b"),
}
# global minimum densities: chip rules a lone macro without fill misses
LONE_MACRO_DENSITY = ("AFil.g", "GFil.g", "M1.j", "M2.j", "M3.j", "M4.j", "M5.j", "TM1.c", "TM2.c")
# how many rules a failure message names (the report holds them all)
NAMED_AT_MOST = 12


class LadderError(ObrinError):
    pass


class DrcNotRun(LadderError):
    """The DRC could not run, or its report cannot be read whole: not a pass."""


class DrcFailed(LadderError):
    """The DRC ran and found violations past the listed misses."""


# ---------------------------------------------------------------- machine
def klayout_python() -> str:
    """The kit's Python with the klayout module ($PYTHON_EXE)."""
    exe = os.environ.get("PYTHON_EXE")
    if not exe or not Path(exe).is_file():
        raise LadderError(f"PYTHON_EXE is {'not set' if not exe else f'{exe}, not a file'}: it must name the "
                          f"Python that carries KLayout's module (klayout.db), which draws the ladder from "
                          f"the kit's PCell and runs the kit's DRC deck")
    return exe


def kit_klayout(kit) -> dict:
    """The kit's KLayout files this module reads, each checked present."""
    k = kit.root / "libs.tech/klayout"
    files = {"pcells": k / "python/sg13g2_pycell_lib/ihp/rppd_code.py",
             "rules": k / "python/sg13g2_pycell_lib/sg13g2_tech_mod.json",
             "lyp": k / "tech/sg13g2.lyp", "run_drc": k / "tech/drc/run_drc.py"}
    missing = [str(p) for p in files.values() if not p.is_file()]
    if missing:
        raise LadderError(f"kit {kit.name}: {', '.join(missing)} missing (the kit's KLayout PCells, rules, "
                          f"layer map and DRC deck)")
    return files


def _run(cmd: list, log: Path, env: dict, cwd: Path) -> tuple:
    """(exit status, output) of a child in its own process group. Stopped
    (SIGTERM, SIGINT, SIGHUP: obrin.spice.run.stopping), this process kills
    the whole group, run_drc.py and the klayout it starts under a shell;
    killed outright, the child still dies with it (PR_SET_PDEATHSIG), and a
    klayout already running finishes its one rule set with no one to start
    the next."""
    from ..spice.run import die_with_parent
    parent = os.getpid()
    with open(log, "w") as f:
        p = subprocess.Popen(cmd, cwd=cwd, env=env, stdout=f, stderr=subprocess.STDOUT,
                             stdin=subprocess.DEVNULL, start_new_session=True,
                             preexec_fn=lambda: die_with_parent(parent))
        try:
            rc = p.wait()
        except BaseException:
            try:
                os.killpg(p.pid, signal.SIGKILL)
            except ProcessLookupError:
                pass
            p.wait()
            raise
    text = log.read_text(errors="replace")
    return rc, text


def _kit_env(kit) -> dict:
    """The kit's environment (PDK_ROOT, PDK) for $PYTHON_EXE and klayout,
    without a PYTHONPATH of OBRIN's Python, whose packages are not theirs."""
    env = kit.env()
    env.pop("PYTHONPATH", None)
    return env


# ---------------------------------------------------------------- the case
def macro_name(case) -> str:
    return f"obrin_ladder_{case.name}"


def ladder_devices(case) -> list:
    """(w_um, l_um) of every rppd of the ladder in signal order: the case's
    sizes for each tap gap, one gap between each two physical stages (the
    last tap has no resistor after it: the line's netlist, obrin.rcnet.build)."""
    return [s for _ in range(case.physical_stages - 1) for s in case.rppd_sizes]


def _off_grid(sizes, grid_um: float) -> list:
    n = round(1 / grid_um)
    return [v for s in sizes for v in s if abs(v * n - round(v * n)) > 1e-6]


# ---------------------------------------------------------------- drawing
def draw_ladder(case, out_dir: Path, kit) -> dict:
    """The ladder's GDS (out_dir/ladder.gds) drawn by KLayout from the kit's
    PCell; its geometry (ladder.json) returned."""
    files = kit_klayout(kit)
    grid = float(json.loads(files["rules"].read_text())["drc_rules"]["grid"])
    devices = ladder_devices(case)
    bad = _off_grid(devices, grid)
    if bad:
        raise LadderError(f"case {case.name}: rppd size(s) {', '.join(f'{v:g}' for v in sorted(set(bad)))} um "
                          f"off the kit's {grid:g} um grid: the layout cannot draw them (the kit's OffGrid "
                          f"rules refuse them)")
    nodes = case.ladder_nodes
    if len(nodes) != len(devices) + 1:
        raise LadderError(f"case {case.name}: {len(nodes)} ladder nodes for {len(devices)} resistors")
    spec = {"kit": str(kit.root), "top": macro_name(case), "devices": [list(d) for d in devices],
            "nodes": nodes, "gds": str(out_dir / GDS), "geometry": str(out_dir / GEOMETRY)}
    (out_dir / "ladder_spec.json").write_text(json.dumps(spec, indent=1) + "\n")
    # the kit's PCell library writes preprocessed copies of its modules as
    # <module>_pre.py into the temporary folder and removes them after
    # import: one shared /tmp would let two runs remove each other's. Each
    # run gets its own, and its own byte-code cache, both removed after.
    scratch = out_dir / ".klayout-tmp"
    scratch.mkdir(exist_ok=True)
    env = _kit_env(kit)
    env["TMPDIR"] = str(scratch)
    env["PYTHONPYCACHEPREFIX"] = str(scratch / "pycache")
    try:
        rc, text = _run([klayout_python(), str(SCRIPT), "build", str(out_dir / "ladder_spec.json")],
                        out_dir / "klayout.log", env, out_dir)
    finally:
        shutil.rmtree(scratch, ignore_errors=True)
    if rc != 0 or not (out_dir / GDS).is_file() or not (out_dir / GEOMETRY).is_file():
        tail = " | ".join(text.strip().splitlines()[-3:])
        raise LadderError(f"case {case.name}: KLayout did not draw the ladder (exit {rc}; "
                          f"{out_dir / 'klayout.log'}: {tail})")
    return json.loads((out_dir / GEOMETRY).read_text())


def read_gds(gds: Path, out_json: Path, kit) -> dict:
    """What the GDS holds, read back by KLayout from its layers alone (the
    rppd bodies measured, the top cell's Metal1 pins and labels)."""
    gds = Path(gds)
    if not gds.is_file():
        raise LadderError(f"{gds}: no such GDS to read back")
    rc, text = _run([klayout_python(), str(SCRIPT), "read", str(gds), str(out_json), str(kit.root)],
                    Path(out_json).with_suffix(".log"), _kit_env(kit), Path(out_json).parent)
    if rc != 0 or not Path(out_json).is_file():
        raise LadderError(f"{gds}: KLayout could not read it back (exit {rc}: "
                          f"{' | '.join(text.strip().splitlines()[-3:])})")
    Path(out_json).with_suffix(".log").unlink(missing_ok=True)
    return json.loads(Path(out_json).read_text())


def check_gds(found: dict, case, tol_um: float = 0.0005) -> list:
    """Each way the read-back GDS differs from the case's ladder, one
    sentence each (empty: it is the case's ladder): one top cell named for
    the case; exactly one rppd body per resistor, in signal order from
    left to right, each a rectangle between two heads with the case's w and
    l at its position; one Metal1 pin shape and one label per ladder node,
    each label on its pin, each pin across the bodies of its two resistors
    (one at an end) and no other."""
    out = []
    top = macro_name(case)
    if found.get("tops") != [top]:
        out.append(f"top cells {found.get('tops')}, not the one cell {top}")
    want = ladder_devices(case)
    bodies = sorted(found.get("bodies", []), key=lambda b: (b["rect_um"][0], b["rect_um"][1]))
    if len(bodies) != len(want):
        out.append(f"{len(bodies)} rppd bodies, not {len(want)} ((physical stages - 1) x interpolation)")
    nodes = case.ladder_nodes
    for k, (b, (w, l)) in enumerate(zip(bodies, want)):
        at = f"rppd {k + 1} ({nodes[k]}-{nodes[k + 1]})"
        if not b["rectangle"] or b["heads"] != 2:
            out.append(f"{at}: body not a rectangle between two GatPoly heads ({b['heads']} heads)")
        if abs(b["w_um"] - w) > tol_um or abs(b["l_um"] - l) > tol_um:
            out.append(f"{at}: w {b['w_um']:.3f} um, l {b['l_um']:.3f} um; the case says w {w:g}, l {l:g}")
    labels = {}
    for t in found.get("labels", []):
        labels.setdefault(t["text"], []).append(t)
    for n in nodes:
        if len(labels.get(n, [])) != 1:
            out.append(f"node {n}: {len(labels.get(n, []))} Metal1 labels, not 1")
    extra = sorted(set(labels) - set(nodes))
    if extra:
        out.append(f"labels {', '.join(extra)} name no ladder node")
    pins = found.get("pins", [])
    if len(pins) != len(nodes):
        out.append(f"{len(pins)} Metal1 pin shapes, not {len(nodes)} (one per ladder node)")

    def inside(pt, r):
        return r[0] - tol_um <= pt[0] <= r[2] + tol_um and r[1] - tol_um <= pt[1] <= r[3] + tol_um

    for k, n in enumerate(nodes):
        if len(labels.get(n, [])) != 1:
            continue
        at = labels[n][0]["at_um"]
        mine = [p["rect_um"] for p in pins if inside(at, p["rect_um"])]
        if len(mine) != 1:
            out.append(f"node {n}: its label lies on {len(mine)} pin shapes, not 1")
            continue
        r = mine[0]
        over = [j for j, b in enumerate(bodies)
                if min(b["rect_um"][2], r[2]) - max(b["rect_um"][0], r[0]) > tol_um]
        should = [j for j in (k - 1, k) if 0 <= j < len(want)]
        if over != should:
            out.append(f"node {n}: its pin spans rppd {[j + 1 for j in over]}, not {[j + 1 for j in should]}")
    return out


# ---------------------------------------------------------------- LEF
def tech_lef_layers(tech_lef: Path) -> dict:
    """LAYER name -> TYPE of the kit's tech LEF (its top-level LAYER
    statements, not those inside PROPERTYDEFINITIONS or a VIA)."""
    out, name = {}, None
    for line in Path(tech_lef).read_text(errors="replace").splitlines():
        w = line.split()
        if len(w) >= 2 and line.startswith("LAYER") and w[0] == "LAYER" and name is None:
            name = w[1]
        elif name and len(w) >= 2 and w[0] == "TYPE":
            out[name] = w[1].rstrip(";")
        elif name and len(w) >= 2 and w[0] == "END" and w[1] == name:
            name = None
    return out


def write_lef(geometry: dict, path: Path, tech_lef: Path) -> Path:
    """The macro's LEF abstract, by hand from the drawn geometry: CLASS
    BLOCK, SIZE the drawn boundary, a PIN per ladder node (INOUT: the ladder
    is passive, a tap is driven from either side) with its Metal1 shape, OBS
    on Metal1 for the rest. Every layer named is checked a routing layer of
    the kit's tech LEF."""
    types = tech_lef_layers(tech_lef)
    used = {p["layer"] for p in geometry["pins"].values()} | set(geometry["obs"])
    for layer in sorted(used):
        if types.get(layer) != "ROUTING":
            raise LadderError(f"{tech_lef}: {layer} is not a ROUTING layer there ({types.get(layer)}); the "
                              f"ladder's LEF cannot use it")

    def n(x):
        return f"{x:.3f}"

    def rect(r):
        return f"RECT {n(r[0])} {n(r[1])} {n(r[2])} {n(r[3])} ;"

    top = geometry["top"]
    w, h = geometry["size_um"]
    lines = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {top}",
             "  CLASS BLOCK ;",
             f"  FOREIGN {top} 0 0 ;",
             "  ORIGIN 0 0 ;",
             f"  SIZE {n(w)} BY {n(h)} ;",
             "  SYMMETRY X Y ;"]
    for name, pin in geometry["pins"].items():
        lines += [f"  PIN {name}", "    DIRECTION INOUT ;", "    USE SIGNAL ;", "    PORT",
                  f"      LAYER {pin['layer']} ;", f"        {rect(pin['rect'])}", "    END", f"  END {name}"]
    lines.append("  OBS")
    for layer, rects in geometry["obs"].items():
        lines.append(f"    LAYER {layer} ;")
        lines += [f"      {rect(r)}" for r in rects]
    lines += ["  END", f"END {top}", "", "END LIBRARY", ""]
    from ..files import write_whole
    return write_whole(path, "\n".join(lines))


def read_lef_pins(path: Path) -> dict:
    """A small reader of the macro LEF this module writes: macro name, SIZE,
    each PIN's (layer, rects), OBS (layer, rects). Anything else it does
    not know is an error naming the line."""
    out = {"macro": None, "size": None, "pins": {}, "obs": []}
    pin, layer, in_obs, in_port = None, None, False, False
    for no, raw in enumerate(Path(path).read_text().splitlines(), 1):
        w = raw.replace(";", " ; ").split()
        if not w:
            continue
        key = w[0]
        if key == "MACRO":
            out["macro"] = w[1]
        elif key == "SIZE":
            out["size"] = (float(w[1]), float(w[3]))
        elif key == "PIN":
            pin = w[1]
            out["pins"][pin] = []
        elif key == "PORT":
            in_port = True
        elif key == "OBS":
            in_obs = True
        elif key == "LAYER":
            layer = w[1]
        elif key == "RECT":
            r = tuple(float(x) for x in w[1:5])
            if in_port and pin:
                out["pins"][pin].append((layer, r))
            elif in_obs:
                out["obs"].append((layer, r))
            else:
                raise LadderError(f"{path}:{no}: RECT outside a PORT or OBS")
        elif key == "END":
            if in_port:
                in_port = False
            elif in_obs:
                in_obs = False
            elif pin and len(w) > 1 and w[1] == pin:
                pin = None
        elif key in ("VERSION", "BUSBITCHARS", "DIVIDERCHAR", "CLASS", "FOREIGN", "ORIGIN", "SYMMETRY",
                     "DIRECTION", "USE"):
            pass
        else:
            raise LadderError(f"{path}:{no}: {raw.strip()!r} is not a statement this reader knows")
    return out


# ---------------------------------------------------------------- DRC
@dataclass
class DrcResult:
    gds: Path
    top: str
    report: Path
    counts: dict                # rule -> markers, every rule the deck ran (0 for a clean one)
    decks: tuple                # the rule sets that ran
    listed: dict                # rule -> markers: the listed misses (lone macro's global densities)
    seconds: float
    command: list
    threads: int
    notes: list = field(default_factory=list)

    @property
    def violations(self) -> dict:
        """Every rule with markers, the listed misses among them."""
        return {r: c for r, c in self.counts.items() if c}

    @property
    def failing(self) -> dict:
        """The violations the gate fails on: all but the listed misses."""
        return {r: c for r, c in self.violations.items() if r not in self.listed}

    def as_json(self, base: Path | None = None) -> dict:
        """drc.json: paths relative to base (the run folder) when given."""
        def rel(p):
            return str(Path(p).relative_to(base)) if base is not None else str(p)
        return {"gds": rel(self.gds), "top": self.top, "report": rel(self.report), "decks": list(self.decks),
                "rules_run": len(self.counts), "violations": self.violations, "failing": self.failing,
                "listed_misses": self.listed,
                "listed_why": "global minimum densities: chip rules, met by the fill a chip gets; a lone "
                              "macro carries none",
                "gate": "pass" if not self.failing else "fail", "seconds": round(self.seconds, 1),
                "threads": self.threads, "notes": self.notes,
                # as run from the run folder
                "command": [c.replace(f"{base}/", "") if base is not None else c for c in self.command]}


def drc_threads() -> int:
    """KLayout threads for the deck: the cores this process may use, at
    most 2 (CI's machine)."""
    try:
        n = len(os.sched_getaffinity(0))
    except AttributeError:
        n = os.cpu_count() or 1
    return max(1, min(2, n))


def run_drc(gds: Path, top: str, drc_dir: Path, kit, threads: int | None = None) -> DrcResult:
    """The kit's DRC deck on one GDS, every rule set it runs (antenna
    included), into drc_dir; its report read (read_drc). A deck that could
    not run is DrcNotRun; violations are in the result (drc_gate judges)."""
    files = kit_klayout(kit)
    gds, drc_dir = Path(gds), Path(drc_dir)
    drc_dir.mkdir(parents=True, exist_ok=True)
    threads = threads or drc_threads()
    cmd = [klayout_python(), str(files["run_drc"]), f"--path={gds}", f"--topcell={top}", "--run_mode=deep",
           f"--run_dir={drc_dir}", "--mp=1", f"--density_thr={threads}", "--antenna"]
    if not gds.is_file():
        raise DrcNotRun(f"{gds}: no GDS to check: the DRC cannot run (a check that cannot run is not a pass)")
    t0 = time.perf_counter()
    rc, text = _run(cmd, drc_dir / "run_drc.out", _kit_env(kit), drc_dir)
    seconds = time.perf_counter() - t0
    return read_drc(drc_dir, gds, top, rc, text, seconds=seconds, command=cmd, threads=threads)


def _category_names(el, prefix="") -> list:
    out = []
    for c in el.findall("category") if el is not None else ():
        name = c.findtext("name")
        if name is None:
            raise ValueError("a category without a name")
        out.append(prefix + name)
        out += _category_names(c.find("categories"), prefix + name + ".")
    return out


def read_drc(drc_dir: Path, gds: Path, top: str, returncode: int, output: str, seconds: float = 0.0,
             command=(), threads: int = 0) -> DrcResult:
    """The deck's report database read into markers per rule, after
    checking the run was whole: run_drc.py's verdict line present and
    agreeing with its exit status, each rule set's log written, the report
    (merged from the sets) there and parsed, naming the same top cell, and
    listing the rules of every rule set. Anything else is DrcNotRun."""
    drc_dir, gds = Path(drc_dir), Path(gds)
    where = f"DRC of {gds.name} ({drc_dir})"
    passed = "KLayout DRC Check Passed" in output
    failed = "KLayout DRC Check Failed" in output
    if returncode not in (0, 1) or passed == failed or (returncode == 0) != passed:
        tail = " | ".join(output.strip().splitlines()[-3:])[-400:]
        raise DrcNotRun(f"{where}: run_drc.py exited {returncode} without a verdict of its own "
                        f"(a check that could not run is not a pass): {tail}")
    stem = f"{gds.stem}_{top}"
    missing = [d for d in DECKS if not (drc_dir / f"{stem}_{d}.log").is_file()]
    if missing:
        raise DrcNotRun(f"{where}: rule set(s) {', '.join(missing)} wrote no log: they did not run")
    report = drc_dir / f"{stem}_full.lyrdb"
    if not report.is_file():
        raise DrcNotRun(f"{where}: no report database {report.name}")
    try:
        root = ET.parse(report).getroot()
        if root.tag != "report-database" or root.find("categories") is None or root.find("items") is None:
            raise ValueError("not a KLayout report database (report-database with categories and items)")
        names = _category_names(root.find("categories"))
        counts = {n: 0 for n in names}
        items = []
        for it in root.find("items").findall("item"):
            cat = it.findtext("category")
            if cat is None:
                raise ValueError("an item without a category")
            rule = ".".join(p.strip("'") for p in re.findall(r"'[^']*'|[^.]+", cat.strip()))
            mult = int(it.findtext("multiplicity") or 1)
            values = [v.text or "" for v in it.iter("value")]
            items.append((rule, mult, values))
            counts[rule] = counts.get(rule, 0) + mult
        report_top = root.findtext("top-cell")
    except (ET.ParseError, ValueError) as e:
        raise DrcNotRun(f"{where}: report database {report} cannot be read whole ({e}): not a pass") from None
    if report_top != top:
        raise DrcNotRun(f"{where}: report of top cell {report_top!r}, not {top!r}")
    absent = {d: [r for r in rules if r not in counts] for d, rules in DECKS.items()}
    absent = {d: r for d, r in absent.items() if r}
    if absent:
        shown = "; ".join(d + ": " + ", ".join(r) for d, r in absent.items())
        raise DrcNotRun(f"{where}: the report does not list the rules {shown}: those rule sets did not run")
    if (sum(counts.values()) == 0) != passed:
        raise DrcNotRun(f"{where}: run_drc.py says {'pass' if passed else 'fail'} but its report holds "
                        f"{sum(counts.values())} markers")
    listed, notes = {}, []
    for rule in LONE_MACRO_DENSITY:
        mine = [(m, v) for r, m, v in items if r == rule]
        if not mine:
            continue
        if all(any("Global Density Violation" in x for x in v) and any(re.search(r"limit_percent.*\(min\)", x)
                                                                     for x in v) for _, v in mine):
            listed[rule] = sum(m for m, _ in mine)
        else:
            notes.append(f"{rule}: a marker that is not a global minimum-density one: judged a violation")
    return DrcResult(gds=gds, top=top, report=report, counts=counts, decks=tuple(DECKS), listed=listed,
                     seconds=seconds, command=list(command), threads=threads, notes=notes)


def drc_violations(result: DrcResult) -> dict:
    """rule -> markers of every rule the DRC found violated (listed misses included)."""
    return result.violations


def drc_gate(result: DrcResult) -> dict:
    """Zero violations past the listed misses, or DrcFailed naming the
    rules and their marker counts; the listed misses returned."""
    bad = result.failing
    if bad:
        shown = sorted(bad.items(), key=lambda kv: (-kv[1], kv[0]))
        more = len(shown) - NAMED_AT_MOST
        text = ", ".join(f"{r} ({c})" for r, c in shown[:NAMED_AT_MOST]) + (f" and {more} more rules" if more > 0 else "")
        raise DrcFailed(f"DRC of {result.gds.name} (top {result.top}): {sum(bad.values())} violations of "
                        f"{len(bad)} rules: {text} (report {result.report})")
    return dict(result.listed)


# ---------------------------------------------------------------- one run
@dataclass
class LadderRun:
    case: str
    run_dir: Path
    gds: Path
    lef: Path
    geometry: dict
    devices: int
    drc: DrcResult | None


def build_ladder(case, run_dir, kit=None, drc: bool = True, log=None) -> LadderRun:
    """The case's ladder macro in run_dir (its own run folder: ladder.gds,
    ladder.lef, ladder.json, readback.json, and with drc the deck's folder
    drc/ and drc.json): drawn, read back and compared with the case, its
    LEF written, and the DRC run and gated.

    A gate's miss (the drawing is not the case's ladder, a DRC violation
    past the listed misses, a DRC that could not run) still completes the
    run, its verdict in run.json (gate) and drc.json, every file kept to be
    looked at; then it raises, naming the miss. A stop, or KLayout failing
    to draw at all, leaves the folder's previous result."""
    from ..kit.pdk import load_kit
    from ..runfolder import RunFolder
    from ..spice.run import stopping
    log = log or (lambda s: print(s, file=sys.stderr))
    kit = kit or load_kit(case.kit)
    run_dir = Path(run_dir)
    with stopping(), RunFolder(run_dir, COMMAND, case.name, lambda n: n in OUTPUTS,
                               case_path=str(case.path)) as folder:
        folder.begin()
        work = folder.work
        geometry = draw_ladder(case, work, kit)
        found = read_gds(work / GDS, work / READBACK, kit)
        n = len(ladder_devices(case))
        log(f"{case.name}: ladder macro {geometry['top']}, {n} rppd, {len(case.ladder_nodes)} pins, "
            f"{geometry['size_um'][0]:.3f} x {geometry['size_um'][1]:.3f} um")
        failure, result = None, None
        problems = check_gds(found, case)
        if problems:
            failure = LadderError(f"case {case.name}: the drawn ladder ({work / GDS}) is not the case's: "
                                  + "; ".join(problems))
        else:
            write_lef(geometry, work / LEF, kit.tech_lef)
            lef = read_lef_pins(work / LEF)
            if set(lef["pins"]) != set(case.ladder_nodes):
                failure = LadderError(f"{work / LEF}: pins {sorted(lef['pins'])} are not the ladder nodes")
        if failure is None and drc:
            try:
                result = run_drc(work / GDS, geometry["top"], work / DRC_DIR, kit)
            except DrcNotRun as e:
                failure = e
            else:
                (work / DRC_JSON).write_text(json.dumps(result.as_json(base=work), indent=1) + "\n")
                log(f"{case.name}: DRC {len(result.counts)} rules in {', '.join(result.decks)}, "
                    f"{result.seconds:.1f} s on {result.threads} threads; failing {result.failing or 'none'}, "
                    f"listed misses {', '.join(result.listed) or 'none'}")
                try:
                    drc_gate(result)
                except DrcFailed as e:
                    failure = e
        gate = "pass" if failure is None else type(failure).__name__
        folder.complete(files={"gds": work / GDS}, gate=gate, drc=drc)
        if result is not None:
            result.gds = folder.final(result.gds)
            result.report = folder.final(result.report)
        if failure is not None:
            raise type(failure)(str(failure).replace(str(work), str(run_dir)))
        return LadderRun(case=case.name, run_dir=run_dir, gds=run_dir / GDS, lef=run_dir / LEF,
                         geometry=geometry, devices=n, drc=result)


def main(argv=None) -> int:
    import argparse
    from ..geometry.case import load_case
    from ..spec import runs_root
    ap = argparse.ArgumentParser(prog=COMMAND, description="The case's rppd ladder as a KLayout macro "
                                 "(GDS, LEF) from the kit's PCell, and the kit's DRC as its gate")
    ap.add_argument("case")
    ap.add_argument("--run-dir", default=None, help="default runs/ladder/<case>")
    a = ap.parse_args(argv)
    try:
        case = load_case(a.case)
        r = build_ladder(case, a.run_dir or runs_root() / "ladder" / case.name)
    except ObrinError as e:
        print(f"{COMMAND}: {e}", file=sys.stderr)
        return 1
    d = r.drc
    print(f"{r.gds}\n{r.lef}\nDRC: {len(d.failing)} failing rules, listed misses "
          f"{', '.join(f'{k} ({v})' for k, v in d.listed.items()) or 'none'}; {d.seconds:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
