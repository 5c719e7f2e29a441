"""Yosys reads OBRIN's Liberty and maps two small designs onto its nine cells.

Runs, each with `yosys -e '.*'` so that any warning fails it:

* read_liberty with and without -lib: every cell group is read as a module.
* cells.ys: each allowed cell's Liberty `function` (read_liberty without
  -lib) is proven equal to a reference written without the Liberty
  (cells_ref.v); a wrong function would otherwise be used consistently by
  ABC and by the equivalence check and go unnoticed.
* map.ys, per design (DESIGNS: adder4.v, mux4.v): read_liberty -lib, synth,
  `abc -liberty` with every other cell of the library dont_use; no generic
  ($...) cell and no other cell may remain; the designs together must use at
  least MIN_KINDS distinct cells (a plain mux tree is three mux2_1 whatever
  abc is asked, so the count is over both designs).
* equiv.ys, per design: a miter of source and mapped netlist, proven by SAT.

A Liberty that lacks one of the ALLOWED cells is refused before Yosys runs.

ABC hangs when TMPDIR is long, and Yosys caches the Liberty it hands ABC
(as SCL) under $TMPDIR keyed by the Liberty's path and checked by its mtime
in whole seconds: a Liberty rewritten at the same path within a second, or
given an older mtime, is mapped from the stale cache (measured with Yosys
0.69). Every run therefore gets its own short TMPDIR under /tmp, removed
afterwards.
"""
from __future__ import annotations

import json
import os
import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

from .. import ObrinError
from ..files import tool_word

HERE = Path(__file__).resolve().parent
ALLOWED = ("sg13g2_inv_1", "sg13g2_inv_4", "sg13g2_buf_2", "sg13g2_buf_8", "sg13g2_nand2_2",
           "sg13g2_nor2_1", "sg13g2_a21oi_1", "sg13g2_mux2_1", "sg13g2_dlygate4sd3_1")
SOURCE = HERE / "adder4.v"
TOP = "adder4"
CELLS_REF = HERE / "cells_ref.v"
MIN_KINDS = 4          # distinct cells the mapped designs use together


@dataclass(frozen=True)
class Design:
    top: str
    source: Path


DESIGNS = (Design("adder4", HERE / "adder4.v"), Design("mux4", HERE / "mux4.v"))


class SynthError(ObrinError):
    pass


def _path_word(p, run_dir) -> str:
    """p as a word of a Yosys script run in run_dir (obrin.files.tool_word)."""
    try:
        return tool_word(p, run_dir)
    except ValueError as e:
        raise SynthError(str(e)) from None


def liberty_cells(liberty) -> list:
    """Names of the cell groups in a Liberty file, in file order."""
    text = re.sub(r"/\*.*?\*/", " ", Path(liberty).read_text(errors="replace"), flags=re.S)
    return re.findall(r"^\s*cell\s*\(\s*\"?([A-Za-z0-9_]+)\"?\s*\)", text, flags=re.M)


def require_cells(liberty, cells=ALLOWED) -> list:
    """The Liberty's cell names; raises SynthError naming every one of
    `cells` it lacks."""
    have = liberty_cells(liberty)
    missing = [c for c in cells if c not in have]
    if missing:
        raise SynthError(f"{liberty}: the library lacks {', '.join(missing)}; OBRIN maps onto "
                         f"{len(cells)} cells ({', '.join(cells)}) and needs every one")
    return have


def _fill(template: str, **values) -> str:
    text = (HERE / template).read_text()
    for key, value in values.items():
        text = text.replace(f"@{key}@", value)
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise SynthError(f"{template}: placeholders {', '.join(sorted(set(left)))} not filled")
    return text


def run_yosys(script: str, run_dir, name: str, timeout: float = 120, yosys: str = "yosys") -> Path:
    """Run a Yosys script with warnings as errors; returns the log. Raises
    SynthError naming the log and Yosys's first ERROR or warning line."""
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    ys, log = run_dir / f"{name}.ys", run_dir / f"{name}.log"
    ys.write_text(script)
    # short (ABC hangs on a long TMPDIR) and fresh (no stale Liberty cache)
    tmp = tempfile.mkdtemp(prefix="oy", dir="/tmp")
    env = dict(os.environ, TMPDIR=tmp)
    try:
        proc = subprocess.run([yosys, "-q", "-e", ".*", "-l", str(log), "-s", str(ys)], cwd=run_dir,
                              env=env, capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise SynthError(f"Yosys executable '{yosys}' not found") from None
    except subprocess.TimeoutExpired:
        raise SynthError(f"{ys}: Yosys did not finish in {timeout:g} s") from None
    finally:
        shutil.rmtree(tmp, ignore_errors=True)
    text = log.read_text(errors="replace") if log.exists() else ""
    if proc.returncode != 0:
        msg = [ln for ln in (text + proc.stderr).splitlines() if re.match(r"\s*(ERROR|Warning)", ln)]
        raise SynthError(f"{log}: Yosys exited {proc.returncode}: "
                         f"{msg[0].strip() if msg else (proc.stderr or text)[-500:]}")
    # -e turns warnings into errors; a warning left in the log means it did not
    warn = [ln for ln in text.splitlines() if re.match(r"\s*Warning:", ln)]
    if warn:
        raise SynthError(f"{log}: {warn[0].strip()}")
    return log


def read_liberty_check(liberty, run_dir, lib_only: bool = True, cells=ALLOWED) -> list:
    """read_liberty [-lib] with warnings as errors; returns the cells read as
    modules. The Liberty must hold every one of `cells`."""
    require_cells(liberty, cells)
    name = "read_liberty_lib" if lib_only else "read_liberty"
    listing = Path(run_dir).resolve() / f"{name}.modules"
    script = (f"read_liberty {'-lib ' if lib_only else ''}{_path_word(liberty, run_dir)}\n"
              f"tee -q -o {_path_word(listing, run_dir)} select -list =*\n")
    run_yosys(script, run_dir, name)
    # `=*` lists blackboxes too; objects inside a module come as module/name
    mods = [ln.strip() for ln in listing.read_text().splitlines() if ln.strip() and "/" not in ln]
    want = set(liberty_cells(liberty))
    if set(mods) != want:
        raise SynthError(f"{liberty}: Yosys read modules {sorted(set(mods) ^ want)} differently from "
                         f"the Liberty's cell groups")
    return mods


def check_netlist(liberty, verilog, top: str, run_dir, frontend: str = "read_verilog") -> dict:
    """Yosys reads a structural netlist (the line's, from obrin.sta.verilog)
    against the Liberty's cells with warnings as errors; `hierarchy -check`
    fails on an unknown cell or pin. Returns {cell type: count}."""
    if frontend not in ("read_verilog", "read_slang"):
        raise SynthError(f"frontend '{frontend}' is neither read_verilog nor read_slang")
    run_dir = Path(run_dir).resolve()
    stat = run_dir / f"{top}_{frontend}_stat.json"
    read = (f"read_verilog {_path_word(verilog, run_dir)}" if frontend == "read_verilog"
            else f"read_slang {_path_word(verilog, run_dir)} --top {top}")
    script = (f"read_liberty -lib {_path_word(liberty, run_dir)}\n{read}\nhierarchy -check -top {top}\n"
              f"tee -q -o {_path_word(stat, run_dir)} stat -json\n")
    run_yosys(script, run_dir, f"netlist_{frontend}")
    mods = json.loads(stat.read_text())["modules"]
    mod = mods.get(f"\\{top}") or mods.get(top)
    if mod is None:
        raise SynthError(f"{stat}: no module {top}")
    return dict(mod["num_cells_by_type"])


def check_cell_functions(liberty, run_dir, cells=ALLOWED) -> dict:
    """Prove each cell's Liberty function equal to its reference in cells_ref.v."""
    require_cells(liberty, cells)
    refs = set(re.findall(r"^\s*module\s+ref_([A-Za-z0-9_]+)", CELLS_REF.read_text(), flags=re.M))
    if set(cells) - refs:
        raise SynthError(f"{CELLS_REF}: no reference for {', '.join(sorted(set(cells) - refs))}")
    proofs = []
    for c in cells:
        proofs += [f"miter -equiv -flatten -make_assert ref_{c} {c} m_{c}",
                   f"sat -verify -prove-asserts m_{c}"]
    script = _fill("cells.ys", LIBERTY=_path_word(liberty, run_dir), REF=_path_word(CELLS_REF, run_dir),
                   PROOFS="\n".join(proofs))
    try:
        run_yosys(script, run_dir, "cells")
    except SynthError as e:
        # the proofs run in order: the last miter made is the one that failed
        log = Path(run_dir).resolve() / "cells.log"
        made = re.findall(r'Creating miter cell "m_([A-Za-z0-9_]+)"',
                          log.read_text(errors="replace") if log.exists() else "")
        if made and "proof did fail" in str(e):
            raise SynthError(f"{made[-1]}: its Liberty function differs from {CELLS_REF.name}: {e}") from None
        raise
    return {c: True for c in cells}


def map_design(liberty, run_dir, source=SOURCE, top: str = TOP, cells=ALLOWED,
               min_kinds: int = 1) -> dict:
    """Map `top` onto `cells` alone; returns {"mapped": path, "cells": {type: count}}.
    Raises SynthError if the mapping uses fewer than `min_kinds` distinct cells."""
    run_dir = Path(run_dir).resolve()
    lib_cells = require_cells(liberty, cells)
    dont_use = " ".join(f"-dont_use {c}" for c in lib_cells if c not in cells)
    mapped, stat = run_dir / f"{top}_mapped.v", run_dir / f"{top}_stat.json"
    script = _fill("map.ys", LIBERTY=_path_word(liberty, run_dir), SOURCE=_path_word(source, run_dir),
                   TOP=top, DONT_USE=dont_use, ALLOWED_SEL=" ".join(f"t:{c} %d" for c in cells),
                   STAT=_path_word(stat, run_dir), MAPPED=_path_word(mapped, run_dir))
    run_yosys(script, run_dir, f"map_{top}")
    data = json.loads(stat.read_text())
    mod = data["modules"].get(f"\\{top}") or data["modules"].get(top)
    if mod is None:
        raise SynthError(f"{stat}: no module {top}")
    counts = dict(mod["num_cells_by_type"])
    used = only_allowed(mapped, cells)
    if used != counts:
        raise SynthError(f"{mapped}: instances {used} differ from Yosys's stat {counts}")
    if len(counts) < min_kinds:
        raise SynthError(f"{mapped}: {top} maps onto {len(counts)} cell kind(s) "
                         f"({', '.join(f'{k} x{n}' for k, n in sorted(counts.items()))}), "
                         f"fewer than {min_kinds}")
    return {"mapped": mapped, "cells": counts}


def only_allowed(verilog, cells=ALLOWED) -> dict:
    """{cell type: count} of a mapped netlist, read from the file itself;
    raises if any instance is of a cell not in `cells`."""
    used = netlist_cells(verilog)
    other = sorted(set(used) - set(cells))
    if other:
        raise SynthError(f"{verilog}: cells {', '.join(other)} are not among {', '.join(cells)}")
    if not used:
        raise SynthError(f"{verilog}: no cell instances")
    return used


def netlist_cells(verilog) -> dict:
    """Cell type -> instance count in a flat structural netlist; `assign` and
    constants are refused (no tie cell is among the allowed ones)."""
    text = Path(verilog).read_text()
    text = re.sub(r"/\*.*?\*/|//[^\n]*", " ", text, flags=re.S)
    if re.search(r"\bassign\b", text):
        raise SynthError(f"{verilog}: has an assign (a wire, not a cell)")
    if re.search(r"\d*'[bhd][01xz]", text):
        raise SynthError(f"{verilog}: has a constant (no tie cell is allowed)")
    counts = {}
    for m in re.finditer(r"^\s*([A-Za-z_][A-Za-z0-9_$]*)\s+([\\A-Za-z_][^\s(]*)\s*\(", text, flags=re.M):
        kind = m.group(1)
        if kind in ("module", "input", "output", "wire", "inout", "reg"):
            continue
        counts[kind] = counts.get(kind, 0) + 1
    return counts


def check_equivalent(liberty, run_dir, mapped, source=SOURCE, top: str = TOP) -> bool:
    """SAT proof that `mapped` computes what `source` does; raises SynthError if not."""
    script = _fill("equiv.ys", LIBERTY=_path_word(liberty, run_dir), SOURCE=_path_word(source, run_dir),
                   TOP=top, MAPPED=_path_word(mapped, run_dir))
    try:
        log = run_yosys(script, run_dir, f"equiv_{top}")
    except SynthError as e:
        raise SynthError(f"{mapped} is not proven equivalent to {source}: {e}") from None
    if "SAT proof finished - no model found: SUCCESS!" not in log.read_text():
        raise SynthError(f"{log}: no SAT proof of equivalence")
    return True


def map_and_check(liberty_path, run_dir, designs=DESIGNS, cells=ALLOWED,
                  min_kinds: int = MIN_KINDS) -> dict:
    """The whole Yosys step; returns a report dict:

    liberty; read_liberty (cells read with -lib) and read_liberty_nolib
    (without); cell_functions ({cell: True}); designs ({top: {source, cells
    ({type: count}), kinds, cell_count, mapped (path), equivalent (True)}});
    kinds_used (the distinct cells over all designs). Any failure raises
    SynthError: a missing cell, a warning, a wrong function, designs mapped
    onto fewer than `min_kinds` cells together, or not proven equivalent.
    """
    run_dir = Path(run_dir).resolve()
    require_cells(liberty_path, cells)
    read = read_liberty_check(liberty_path, run_dir, lib_only=True, cells=cells)
    read_nolib = read_liberty_check(liberty_path, run_dir, lib_only=False, cells=cells)
    functions = check_cell_functions(liberty_path, run_dir, cells)
    report = {}
    for d in designs:
        m = map_design(liberty_path, run_dir, d.source, d.top, cells)
        eq = check_equivalent(liberty_path, run_dir, m["mapped"], d.source, d.top)
        report[d.top] = {"source": str(Path(d.source).resolve()), "cells": m["cells"],
                         "kinds": len(m["cells"]), "cell_count": sum(m["cells"].values()),
                         "mapped": str(m["mapped"]), "equivalent": eq}
    kinds = sorted({k for r in report.values() for k in r["cells"]})
    if len(kinds) < min_kinds:
        raise SynthError(f"{', '.join(report)} map onto {len(kinds)} cell kind(s) together "
                         f"({', '.join(kinds)}), fewer than {min_kinds}")
    return {"liberty": str(Path(liberty_path).resolve()), "read_liberty": read,
            "read_liberty_nolib": read_nolib, "cell_functions": functions, "designs": report,
            "kinds_used": kinds}
