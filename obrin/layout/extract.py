"""The kit's standard cells extracted from its own layout: Magic reads the
stdcell GDS with the kit's Magic set-up and writes each cell with every
parasitic capacitance (ext2spice cthresh 0); netgen, with the kit's set-up,
compares each extracted netlist with the kit's CDL (devices, their
connections, w and l) before anything uses it.

Why Magic: the kit ships its Magic technology (libs.tech/magic) and its
netgen set-up, both on this machine; Magic extracts a cell from the GDS in
tens of milliseconds and writes the kit's own device subcircuits
(sg13_lv_nmos / sg13_lv_pmos with w, l, ad, as, pd, ps), so ngspice runs the
netlist with the kit's models as they are. Each extracted device keeps the
kit's pre_layout=1, written out: that switch sets the gate overlap length
lov and the C-V length offset dlq of the kit's MOS model
(sg13g2_moslv_parm.lib; cfrw does not depend on it), a capacitance inside
the device that Magic's IHP rules do not extract (they hold no
gate-to-diffusion term). With pre_layout=0 the extracted pins came out
20-27 % below the shipped tables, 0.7-1.3 fF a pin short; where each pin's
capacitance comes from is measured by obrin.charz.pincap_origin (issue 43).
Resistance is not extracted:
Magic's extresist keeps each net's lumped capacitance and adds distributed
capacitance on the split nodes as well, counting part of it twice.

An extracted cell is the kit's subcircuit name with the kit's pin order
(obrin.spice.deck.CELL_PINS, power last), so a deck includes it in place of
the kit's stdcell netlist.
"""
from __future__ import annotations

import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from .. import ObrinError

HERE = Path(__file__).resolve().parent
MAGIC_SCRIPT = HERE / "magic_extract.tcl"
NETGEN_SETUP = HERE / "netgen_parasitic.tcl"
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")


class ExtractError(ObrinError):
    pass


def kit_layout(kit) -> dict:
    """The kit files extraction reads."""
    r = kit.root
    return {"gds": r / "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds",
            "cdl": r / "libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl",
            "magicrc": r / "libs.tech/magic/ihp-sg13g2.magicrc",
            "netgen_setup": r / "libs.tech/netgen/ihp-sg13g2_setup.tcl"}


@dataclass
class Lvs:
    """netgen's verdict on one cell: match means the same devices and
    connections, and no property (w, l) error."""
    cell: str
    topology: bool
    property_errors: bool
    report: Path

    @property
    def match(self) -> bool:
        return self.topology and not self.property_errors


@dataclass
class ExtractedCell:
    cell: str
    path: Path                 # the cell's subcircuit, kit pin order
    ports: tuple               # as the kit's spice view orders them
    devices: list              # (name, model, {param: value}) of each MOS
    caps: list                 # (node a, node b, farads)
    lvs: Lvs | None = None
    magic_ports: tuple = field(default=())

    def cap_on(self, net: str) -> float:
        """Every extracted capacitance touching `net` (to ground and coupling), F."""
        return sum(c for a, b, c in self.caps if net in (a, b))


def _run(cmd: list, cwd: Path, env: dict, log: Path, what: str) -> None:
    from ..environment import tool_path
    exe = tool_path(cmd[0])
    with open(log, "w") as f:
        p = subprocess.run([exe, *cmd[1:]], cwd=cwd, env=env, stdout=f, stderr=subprocess.STDOUT,
                           stdin=subprocess.DEVNULL)
    if p.returncode != 0:
        raise ExtractError(f"{what}: {cmd[0]} exited {p.returncode} (log {log})")


def _env(kit, **more) -> dict:
    env = kit.env()
    env.update({k: str(v) for k, v in more.items()})
    return env


_VALUE = re.compile(r"^([-+\d.eE]+)([a-zA-Z]*)$")
_SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}


def _number(text: str, where: str) -> float:
    m = _VALUE.match(text)
    if not m or m.group(2).lower() not in _SCALE:
        raise ExtractError(f"{where}: {text!r} is not a number")
    return float(m.group(1)) * _SCALE[m.group(2).lower()]


def parse_extracted(path: Path, cell: str) -> tuple:
    """(ports, devices, caps) of Magic's netlist of `cell`; any line that is
    not a subcircuit, MOS device, capacitor or comment is an error naming it."""
    ports, devices, caps, inside = None, [], [], False
    for no, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.strip()
        where = f"{path}:{no}"
        if not line or line.startswith("*"):
            continue
        tok = line.split()
        low = tok[0].lower()
        if low == ".subckt":
            if tok[1] != cell:
                raise ExtractError(f"{where}: subcircuit {tok[1]!r}, not {cell}")
            ports, inside = tuple(tok[2:]), True
        elif low == ".ends":
            inside = False
        elif not inside:
            raise ExtractError(f"{where}: {line!r} outside the subcircuit")
        elif low.startswith("x") and len(tok) >= 6 and tok[5] in MOS:
            params = {}
            for t in tok[6:]:
                k, _, v = t.partition("=")
                params[k] = _number(v, where)
            devices.append((tok[0], tok[5], params, tuple(tok[1:5])))
        elif low.startswith("c") and len(tok) == 4:
            caps.append((tok[1], tok[2], _number(tok[3], where)))
        else:
            raise ExtractError(f"{where}: {line!r} is not a MOS device or a capacitor")
    if ports is None:
        raise ExtractError(f"{path}: no .subckt {cell}")
    return ports, devices, caps


def kit_ports(kit, cell: str) -> tuple:
    from ..spice.deck import kit_subckt
    head = kit_subckt(kit, cell).splitlines()[0].split()
    return tuple(head[2:])


def write_cell(path: Path, cell: str, ports: tuple, devices: list, caps: list, source: str) -> Path:
    """The extracted cell as the kit names its subcircuit and orders its pins;
    devices and capacitors in a fixed order (Magic's differs run to run), so
    the same layout gives the same file."""
    from ..files import write_whole
    lines = [f"* {cell} extracted by OBRIN from {source} (Magic, every parasitic capacitance)",
             f".subckt {cell} {' '.join(ports)}"]
    for name, model, params, nodes in sorted(devices, key=lambda d: (len(d[0]), d[0])):
        # the device's own overlap: Magic extracts wiring and diffusion, not this
        params = {**params, "pre_layout": 1.0}
        p = " ".join(f"{k}={v:.6g}" for k, v in sorted(params.items()))
        lines.append(f"{name} {' '.join(nodes)} {model} {p}")
    for k, (a, b, c) in enumerate(sorted((*sorted((a, b)), c) for a, b, c in caps)):
        lines.append(f"Cpar{k} {a} {b} {c:.6g}")
    lines.append(f".ends {cell}")
    return write_whole(path, "\n".join(lines) + "\n")


def lvs_cell(kit, cell: str, netlist: Path, run_dir: Path) -> Lvs:
    """netgen's comparison of an extracted netlist with the kit's CDL (the
    kit's set-up, its capacitors left out); a run without a verdict is an error."""
    lay = kit_layout(kit)
    run_dir.mkdir(parents=True, exist_ok=True)
    # netgen takes a MOS as a device of the CDL's class only when named M...
    as_m = run_dir / f"{cell}.lvs.spice"
    text = re.sub(r"(?mi)^x(\S+)(\s.*\s(?:" + "|".join(MOS) + r")\s)", r"MX\1\2", netlist.read_text())
    as_m.write_text(text)
    out = run_dir / f"{cell}.lvs.out"
    out.unlink(missing_ok=True)
    _run(["netgen", "-batch", "lvs", f"{as_m} {cell}", f"{lay['cdl']} {cell}", str(NETGEN_SETUP), str(out)],
         run_dir, _env(kit, OBRIN_NETGEN_SETUP=lay["netgen_setup"]), run_dir / f"{cell}.lvs.log",
         f"LVS of {cell}")
    if not out.is_file():
        raise ExtractError(f"LVS of {cell}: netgen wrote no report {out}")
    rep = out.read_text()
    final = re.search(r"^Final result: (.*)$", rep, re.M)
    if final is None:
        raise ExtractError(f"LVS of {cell}: {out} has no 'Final result' line")
    return Lvs(cell, final.group(1).strip().startswith("Circuits match uniquely"),
               "Property errors were found" in rep, out)


def extract_cells(kit, cells, run_dir, lvs: bool = True) -> dict:
    """cell -> ExtractedCell: each cell of `cells` extracted from the kit's
    GDS into run_dir/<cell>.sub (the kit's pin order) and, with lvs,
    compared with the kit's CDL; a cell that does not match is an error
    naming it and netgen's report."""
    lay = kit_layout(kit)
    for k, p in lay.items():
        if not p.is_file():
            raise ExtractError(f"the kit's {k} {p} is missing: extraction needs it")
    run_dir = Path(run_dir)
    raw = run_dir / "magic"
    raw.mkdir(parents=True, exist_ok=True)
    cells = list(cells)
    _run(["magic", "-dnull", "-noconsole", "-rcfile", str(lay["magicrc"]), str(MAGIC_SCRIPT)], raw,
         _env(kit, OBRIN_GDS=lay["gds"], OBRIN_CELLS=" ".join(cells)), raw / "magic.log",
         f"extraction of {', '.join(cells)}")
    out = {}
    for cell in cells:
        got = raw / f"{cell}.spice"
        if not got.is_file():
            raise ExtractError(f"extraction of {cell}: Magic wrote no {got} (log {raw / 'magic.log'})")
        ports, devices, caps = parse_extracted(got, cell)
        want = kit_ports(kit, cell)
        if sorted(ports) != sorted(want):
            raise ExtractError(f"{got}: pins {' '.join(ports)}, the kit's {cell} has {' '.join(want)}")
        if not devices:
            raise ExtractError(f"{got}: no MOS device")
        path = write_cell(run_dir / f"{cell}.sub", cell, want, devices, caps, lay["gds"].name)
        ex = ExtractedCell(cell, path, want, devices, caps, magic_ports=ports)
        if lvs:
            ex.lvs = lvs_cell(kit, cell, path, run_dir / "lvs")
            if not ex.lvs.match:
                why = "devices or connections differ" if not ex.lvs.topology else "w or l differ"
                raise ExtractError(f"LVS of {cell}: the extracted netlist does not match the kit's CDL "
                                   f"({why}; netgen's report {ex.lvs.report})")
        out[cell] = ex
    return out


CELLS_FILE = "sg13g2_stdcell_extracted.spice"


def extracted_netlist(kit, cells, folder) -> Path:
    """Every cell of `cells` extracted and matched (extract_cells) into one
    SPICE file, folder/sg13g2_stdcell_extracted.spice, written whole: what a
    deck includes in place of the kit's schematic netlist."""
    from ..files import write_whole
    folder = Path(folder)
    ex = extract_cells(kit, cells, folder / "cells")
    text = "\n".join(ex[c].path.read_text() for c in cells)
    return write_whole(folder / CELLS_FILE, text)
