"""OBRIN's layers import one way.

Every .py file of the installed package (its folder found from
obrin.__file__, never from a path name) is read with ast. Every import
counts: at module level and inside functions alike (an import put inside a
function is still a dependency, only a later one), absolute and relative.
`from X import name` is an edge to the module X.name when there is one, else
to X; importing P.m from outside package P runs P's __init__ first, so that
is an edge to P too.

- no circle: no two modules that reach each other, no module importing itself;
- no import runs up a floor: every module sits on one floor of FLOORS (its
  folder's, or its own for a top-level file) and imports only from its own
  floor or those below it, so a walk down the imports never climbs back;
- the bottom (ObrinError, spec, files, environment, kit, the TOML reader)
  imports nothing above it;
- the corner library (library, charz, liberty) never reaches the flow, the
  questions (line, sweep, report) or timing (sta), not even through another
  module;
- every module imports first, on its own, in a fresh interpreter.

The walker and each check are first run on a planted package or graph with
the fault in it, so a walker that saw nothing fails there.
"""
from __future__ import annotations

import ast
import subprocess
import sys
import textwrap
from pathlib import Path

import obrin

PACKAGE_DIR = Path(obrin.__file__).resolve().parent
ROOT = obrin.__name__

# the bottom: what every layer may use; it uses nothing above it
BOTTOM = ("obrin", "obrin.spec", "obrin.files", "obrin.environment", "obrin.kit", "obrin.kit.pdk",
          "obrin.tomlfile")

# The floors, bottom first: a module imports from its own floor or below,
# never above. Each entry is a folder (every module in it) or a top-level
# file; "obrin" is the package's own __init__ alone. The order is what the
# code needs: the kit's files are read before anything asks for a tool
# (environment names the kit's missing files); the cells' layout extraction
# runs Magic and netgen on the kit's GDS and compares the decks' subcircuit
# pins (above spice), below the characterisation that measures the extracted
# cells; the cells' characterisation and Liberty sit below the case file
# (geometry reads the cell list), the
# nets and their reduction below the cell-level delay calculators (dcalc),
# which sit below the corner library that stores their models; the whole
# line's solvers (line) are above both, the comparisons and checks above the
# line they judge, the report above the checks, the questions over many
# points (sweep, mc, size) above the report whose bins they print, and the
# commands on top.
FLOORS = (
    ("obrin", "obrin.spec", "obrin.files", "obrin.tomlfile", "obrin.progress", "obrin.threads",
     "obrin.unmet", "obrin.runfolder"),
    ("obrin.kit",),
    ("obrin.environment",),
    ("obrin.spice",),
    ("obrin.layout",),
    ("obrin.liberty", "obrin.charz"),
    ("obrin.geometry",),
    # the line's own layout (the ladder drawn from a case) sits above the
    # case it draws; the cells' extraction, below characterisation, stays in layout
    ("obrin.rcnet", "obrin.reduction", "obrin.parasitics", "obrin.layout.ladder", "obrin.layout.ladder_klayout"),
    ("obrin.dcalc",),
    ("obrin.library",),
    ("obrin.line",),
    ("obrin.checks", "obrin.sta", "obrin.sdf", "obrin.synth", "obrin.peer"),
    ("obrin.report",),
    ("obrin.sweep", "obrin.mc", "obrin.size"),
    ("obrin.flow", "obrin.cli", "obrin.bench"),
)
CORNER_LIBRARY = ("obrin.library", "obrin.charz", "obrin.liberty")
ABOVE_CORNER_LIBRARY = ("obrin.flow", "obrin.line", "obrin.sweep", "obrin.report", "obrin.sta")


# --- the walker ----------------------------------------------------------------

def package_modules(pkg_dir: Path, root: str) -> dict:
    """module name -> file, for every .py file under pkg_dir."""
    out = {}
    for path in sorted(pkg_dir.rglob("*.py")):
        parts = path.relative_to(pkg_dir).with_suffix("").parts
        if parts[-1] == "__init__":
            parts = parts[:-1]
        out[".".join((root,) + parts)] = path
    return out


def _inside(name: str, package: str) -> bool:
    return name == package or name.startswith(package + ".")


def _module_of(target: str, modules: dict) -> str | None:
    """The package's module a dotted import target names (the longest prefix
    that is one: `a.b.func` is module a.b), None outside the package."""
    while target and target not in modules:
        target = target.rpartition(".")[0]
    return target or None


def imports_of(name: str, path: Path, modules: dict) -> dict:
    """module of the package -> line of the first import of it in `path`."""
    package = name if path.name == "__init__.py" else name.rpartition(".")[0]
    out = {}
    for node in ast.walk(ast.parse(path.read_bytes(), str(path))):
        if isinstance(node, ast.Import):
            targets = [a.name for a in node.names]
        elif isinstance(node, ast.ImportFrom):
            if node.level:
                parts = package.split(".")
                base = ".".join(parts[:len(parts) - node.level + 1] + ([node.module] if node.module else []))
            else:
                base = node.module
            targets = [f"{base}.{a.name}" if f"{base}.{a.name}" in modules else base for a in node.names]
        else:
            continue
        for target in targets:
            mod = _module_of(target, modules)
            if mod is None:
                continue
            out.setdefault(mod, node.lineno)
            # the packages above it that `name` is not inside run their __init__ first
            pkg = mod.rpartition(".")[0]
            while pkg and not _inside(name, pkg):
                if pkg in modules:
                    out.setdefault(pkg, node.lineno)
                pkg = pkg.rpartition(".")[0]
    return out


def import_graph(pkg_dir: Path = PACKAGE_DIR, root: str = ROOT) -> tuple:
    """(graph, files): graph[module] = {imported module: line}."""
    modules = package_modules(pkg_dir, root)
    return {m: imports_of(m, p, modules) for m, p in modules.items()}, modules


def circles(graph: dict) -> list:
    """Every strongly connected component of more than one module, and every
    module importing itself: sorted lists of names (Tarjan)."""
    index, low, stack, on_stack, out = {}, {}, [], set(), []

    def visit(v):
        index[v] = low[v] = len(index)
        stack.append(v)
        on_stack.add(v)
        for w in graph[v]:
            if w not in index:
                visit(w)
                low[v] = min(low[v], low[w])
            elif w in on_stack:
                low[v] = min(low[v], index[w])
        if low[v] == index[v]:
            comp = []
            while True:
                w = stack.pop()
                on_stack.discard(w)
                comp.append(w)
                if w == v:
                    break
            if len(comp) > 1 or v in graph[v]:
                out.append(sorted(comp))

    for v in sorted(graph):
        if v not in index:
            visit(v)
    return sorted(out)


def shown(files: dict, module: str) -> str:
    """A module's file as package/.../file.py (the package folder's own name)."""
    top = files[module.partition(".")[0]].parent.parent
    return files[module].relative_to(top).as_posix()


def describe(graph: dict, files: dict, comp: list) -> str:
    """A circle as its modules and every import between them, file:line."""
    edges = [f"    {a} -> {b}  ({shown(files, a)}:{line})"
             for a in comp for b, line in sorted(graph[a].items()) if b in comp]
    return f"circle of {len(comp)}: {', '.join(comp)}\n" + "\n".join(edges)


def strays(graph: dict, layer: tuple) -> list:
    """(module, imported, line) for every import a module of `layer` makes
    of a module of the package outside `layer`."""
    return [(m, t, line) for m in layer for t, line in sorted(graph[m].items()) if t not in layer]


def floor_of(module: str, floors: tuple, root: str = ROOT):
    """(index, entry) of the floor entry a module belongs to: the longest
    entry that is the module or a package holding it (the root entry holds
    the root module alone); None if no floor holds it."""
    best = None
    for i, floor in enumerate(floors):
        for entry in floor:
            if module == entry or (entry != root and module.startswith(entry + ".")):
                if best is None or len(entry) > len(best[1]):
                    best = (i, entry)
    return best


def climbs(graph: dict, floors: tuple, root: str = ROOT) -> list:
    """(module, imported, line, its floor entry, the imported one's) for every
    import that runs up a floor, and (module, None, 0, None, None) for every
    module no floor holds."""
    out = []
    for m in sorted(graph):
        here = floor_of(m, floors, root)
        if here is None:
            out.append((m, None, 0, None, None))
            continue
        for t, line in sorted(graph[m].items()):
            there = floor_of(t, floors, root)
            if there is not None and there[0] > here[0]:
                out.append((m, t, line, here[1], there[1]))
    return out


def describe_climb(c: tuple, files: dict | None = None) -> str:
    m, t, line, here, there = c
    if t is None:
        return f"    {m}: on no floor (add its folder to FLOORS)"
    where = f"{shown(files, m)}:{line}" if files else f"line {line}"
    return f"    {m} -> {t}  ({where}): {here} imports from {there}, a floor above it"


def reaches(graph: dict, starts: tuple, forbidden: tuple) -> list:
    """For every module under `starts` that reaches a module under
    `forbidden` through any chain of imports: the chain, shortest first."""
    out = []
    for start in sorted(m for m in graph if any(_inside(m, s) for s in starts)):
        came = {start: None}
        queue = [start]
        for v in queue:
            for w in sorted(graph[v]):
                if w not in came:
                    came[w] = v
                    queue.append(w)
        hit = [m for m in came if any(_inside(m, f) for f in forbidden)]
        if hit:
            chain = [hit[0]]
            while came[chain[-1]] is not None:
                chain.append(came[chain[-1]])
            out.append(chain[::-1])
    return out


# --- the walker and the checks on planted faults ---------------------------------

PLANTED = {
    "__init__.py": "class Err(Exception):\n    pass\n",
    # relative, module level
    "a.py": "from .b import f\nthing = 1\n",
    # absolute, inside a function; `from pkgx import c` names the module pkgx.c
    "b.py": "def f():\n    from pkgx import c\n    return c\n",
    # dotted absolute: pkgx.sub's __init__ runs first
    "c.py": "import os\nimport pkgx.sub.d\n",
    "sub/__init__.py": "",
    # two levels up, closes a -> b -> c -> sub.d -> a
    "sub/d.py": "from ..a import thing\n",
    # a module importing itself
    "e.py": "def g():\n    import pkgx.e\n",
    # a name of the package, no module: an edge to the package; outside names ignored
    "g.py": "import numpy\nfrom pkgx import Err\nfrom . import sub\n",
}


def planted_package(tmp_path: Path) -> Path:
    pkg = tmp_path / "pkgx"
    for rel, text in PLANTED.items():
        (pkg / rel).parent.mkdir(parents=True, exist_ok=True)
        (pkg / rel).write_text(text)
    return pkg


def test_the_walker_sees_every_kind_of_import(tmp_path):
    graph, files = import_graph(planted_package(tmp_path), "pkgx")
    assert graph == {
        "pkgx": {},
        "pkgx.a": {"pkgx.b": 1},
        "pkgx.b": {"pkgx.c": 2},
        "pkgx.c": {"pkgx.sub.d": 2, "pkgx.sub": 2},
        "pkgx.sub": {},
        "pkgx.sub.d": {"pkgx.a": 1},
        "pkgx.e": {"pkgx.e": 2},
        "pkgx.g": {"pkgx": 2, "pkgx.sub": 3},
    }
    found = circles(graph)
    assert found == [["pkgx.a", "pkgx.b", "pkgx.c", "pkgx.sub.d"], ["pkgx.e"]]
    text = describe(graph, files, found[0])
    assert "pkgx.sub.d -> pkgx.a  (pkgx/sub/d.py:1)" in text and "pkgx.b -> pkgx.c  (pkgx/b.py:2)" in text, text


def test_the_layer_checks_see_a_planted_import():
    graph = {"obrin.files": {"obrin.flow": 3}, "obrin.flow": {"obrin.files": 1},
             "obrin.liberty.model": {"obrin.kit.pdk": 5}, "obrin.kit.pdk": {"obrin.line.methods": 9},
             "obrin.line.methods": {}}
    assert strays(graph, ("obrin.files", "obrin.flow")) == []
    assert strays(graph, ("obrin.files",)) == [("obrin.files", "obrin.flow", 3)]
    assert reaches(graph, ("obrin.liberty",), ("obrin.line",)) == [
        ["obrin.liberty.model", "obrin.kit.pdk", "obrin.line.methods"]]
    assert reaches(graph, ("obrin.liberty",), ("obrin.sweep",)) == []


# the imports that ran up a floor before issue 47, as they were (8f84452):
# the whole line's solvers among the cell-level delay calculators reaching
# up for the line's network and its gates, comparisons of built libraries
# inside characterisation, the kit reading the TOML reader of the case file
# and running the extraction's tools
OLD_CLIMBS = {
    "obrin.dcalc.csm_line": {"obrin.line.predict": 108, "obrin.checks.gates": 342, "obrin.dcalc.csm": 14},
    "obrin.dcalc.csm_pi": {"obrin.line.predict": 15},
    "obrin.dcalc.thevenin_line": {"obrin.line.predict": 22},
    "obrin.charz.extracted": {"obrin.library": 48, "obrin.charz.cells": 26},
    "obrin.charz.check_report": {"obrin.library.build": 40},
    "obrin.kit.extract": {"obrin.environment": 86, "obrin.spice.deck": 147},
    "obrin.kit.pdk": {"obrin.geometry.tomlfile": 15, "obrin.spec": 16},
    # and what they import that stays put: no climb
    "obrin.dcalc.csm": {"obrin.spice.run": 49}, "obrin.line.predict": {"obrin.dcalc.ceff": 221},
    "obrin.dcalc.ceff": {}, "obrin.checks.gates": {}, "obrin.charz.cells": {}, "obrin.library": {},
    "obrin.library.build": {}, "obrin.environment": {"obrin.kit.pdk": 34}, "obrin.spice.deck": {},
    "obrin.spice.run": {}, "obrin.geometry.tomlfile": {}, "obrin.spec": {},
}


def test_the_floor_check_sees_every_climb_of_the_old_layout():
    found = climbs(OLD_CLIMBS, FLOORS)
    assert [(m, t, here, there) for m, t, _, here, there in found] == [
        ("obrin.charz.check_report", "obrin.library.build", "obrin.charz", "obrin.library"),
        ("obrin.charz.extracted", "obrin.library", "obrin.charz", "obrin.library"),
        ("obrin.dcalc.csm_line", "obrin.checks.gates", "obrin.dcalc", "obrin.checks"),
        ("obrin.dcalc.csm_line", "obrin.line.predict", "obrin.dcalc", "obrin.line"),
        ("obrin.dcalc.csm_pi", "obrin.line.predict", "obrin.dcalc", "obrin.line"),
        ("obrin.dcalc.thevenin_line", "obrin.line.predict", "obrin.dcalc", "obrin.line"),
        ("obrin.kit.extract", "obrin.environment", "obrin.kit", "obrin.environment"),
        ("obrin.kit.extract", "obrin.spice.deck", "obrin.kit", "obrin.spice"),
        ("obrin.kit.pdk", "obrin.geometry.tomlfile", "obrin.kit", "obrin.geometry"),
    ]
    assert "obrin.dcalc.csm_line -> obrin.line.predict  (line 108): obrin.dcalc imports from obrin.line" \
        in describe_climb(found[3])


def test_the_floor_check_places_every_module_and_holds_the_root_alone():
    graph = {"obrin": {}, "obrin.files": {"obrin": 1}, "obrin.newfolder.thing": {"obrin.files": 2},
             "obrin.kit.pdk": {"obrin.kit": 3}, "obrin.kit": {}}
    # the root entry holds "obrin" alone, never a module below it
    assert floor_of("obrin.newfolder.thing", FLOORS) is None
    assert floor_of("obrin.line.csm_line", FLOORS) == (10, "obrin.line")
    assert climbs(graph, FLOORS) == [("obrin.newfolder.thing", None, 0, None, None)]
    # a floor's own folders import each other both ways; down is free
    same = {"obrin.mc.points": {"obrin.sweep.grid": 1}, "obrin.sweep.grid": {"obrin.kit.corner": 2},
            "obrin.kit.corner": {}}
    assert climbs(same, FLOORS) == []


# --- OBRIN itself ------------------------------------------------------------------

def test_no_import_circle():
    graph, files = import_graph()
    assert len(graph) > 50 and graph["obrin.flow"], "the walker found no package to read"
    found = circles(graph)
    assert not found, "import circles in obrin:\n" + "\n".join(describe(graph, files, c) for c in found)


def test_no_import_runs_up_a_floor():
    graph, files = import_graph()
    bad = climbs(graph, FLOORS)
    gone = [e for f in FLOORS for e in f if not any(m == e or m.startswith(e + ".") for m in graph)]
    assert not bad and not gone, "imports that run up a floor:\n" + "\n".join(
        describe_climb(c, files) for c in bad) + (f"\nfloors name what the package lacks: {gone}" if gone else "")


def test_the_bottom_imports_nothing_above_it():
    graph, files = import_graph()
    assert set(BOTTOM) <= set(graph), sorted(set(BOTTOM) - set(graph))
    bad = strays(graph, BOTTOM)
    assert not bad, "the bottom imports from above it:\n" + "\n".join(
        f"    {m} -> {t}  ({shown(files, m)}:{line})" for m, t, line in bad)


def test_the_corner_library_never_reaches_the_flow_or_the_questions():
    graph, _ = import_graph()
    assert all(any(m.startswith(c + ".") for m in graph) for c in CORNER_LIBRARY)
    bad = reaches(graph, CORNER_LIBRARY, ABOVE_CORNER_LIBRARY)
    assert not bad, "the corner library reaches up:\n" + "\n".join("    " + " -> ".join(c) for c in bad)


IMPORT_EACH = textwrap.dedent("""
    import importlib, sys, traceback
    failed = []
    for name in sys.argv[1:]:
        for k in [k for k in sys.modules if k == "obrin" or k.startswith("obrin.")]:
            del sys.modules[k]
        try:
            importlib.import_module(name)
        except BaseException:
            failed.append(name + ": " + traceback.format_exc(limit=-3))
    print("\\n".join(failed))
    sys.exit(1 if failed else 0)
""")


def test_every_module_imports_first_on_its_own():
    """An import-time circle bites only in some orders: each module is
    imported first into a fresh obrin (one interpreter, obrin's modules
    dropped between them)."""
    _, files = import_graph()
    p = subprocess.run([sys.executable, "-c", IMPORT_EACH, *sorted(files)], capture_output=True,
                       text=True, timeout=600)
    assert p.returncode == 0, p.stdout + p.stderr
