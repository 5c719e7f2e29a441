"""OBRIN's layers import one way.

Every .py file of the installed package (its folder found from
obrin.__file__, never from a path name) is read with ast. Every import
counts: at module level and inside functions alike (an import put inside a
function is still a dependency, only a later one), absolute and relative.
`from X import name` is an edge to the module X.name when there is one, else
to X; importing P.m from outside package P runs P's __init__ first, so that
is an edge to P too.

- no circle: no two modules that reach each other, no module importing itself;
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
          "obrin.geometry", "obrin.geometry.tomlfile")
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


# --- OBRIN itself ------------------------------------------------------------------

def test_no_import_circle():
    graph, files = import_graph()
    assert len(graph) > 50 and graph["obrin.flow"], "the walker found no package to read"
    found = circles(graph)
    assert not found, "import circles in obrin:\n" + "\n".join(describe(graph, files, c) for c in found)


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
