"""The cells OBRIN characterises: logic function, index grids, subckt ports
and area read from the kit.

The function is the cell's logic (what the cell is); timing_sense is not
taken from it but from simulation (charz.characterise). The function only
picks the side-input values that let an input switch the output.
"""
from __future__ import annotations

import itertools
import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import numpy as np

from .. import ObrinError

SUPPLY_PINS = ("VDD", "VSS")


class CharzError(ObrinError):
    pass


@dataclass(frozen=True)
class CellSpec:
    name: str
    output: str
    function: str            # Liberty syntax
    loads: tuple             # index_2, F: spans this cell's useful fanout
    r_settle: float          # Ohm, a generous drive resistance: sizes run windows only

    def load_index(self) -> np.ndarray:
        return np.array(self.loads, float)


# index_1 (20-80 % input slew, s), shared: from a sharp driver to a slow
# interpolated tap (the line's taps reach about 170 ps).
SLEW_INDEX = (5e-12, 25e-12, 75e-12, 200e-12, 500e-12)

# index_2 (load, F) scaled with drive: inv_1 / nor2_1 are x1, buf_2 x2.
CELLS = {
    "sg13g2_inv_1": CellSpec("sg13g2_inv_1", "Y", "!A",
                             (0.5e-15, 2e-15, 6e-15, 18e-15, 50e-15), 5e3),
    "sg13g2_buf_2": CellSpec("sg13g2_buf_2", "X", "A",
                             (1e-15, 4e-15, 12e-15, 35e-15, 100e-15), 3e3),
    "sg13g2_nor2_1": CellSpec("sg13g2_nor2_1", "Y", "!(A|B)",
                              (0.5e-15, 2e-15, 6e-15, 18e-15, 50e-15), 8e3),
}


def cell_spec(name: str) -> CellSpec:
    if name not in CELLS:
        raise CharzError(f"cell '{name}' has no characterisation spec (known: {', '.join(CELLS)})")
    return CELLS[name]


@lru_cache(maxsize=4)
def _subckt_ports(path: str) -> dict:
    ports = {}
    for line in Path(path).read_text(errors="replace").splitlines():
        parts = line.split()
        if len(parts) >= 2 and parts[0].lower() == ".subckt":
            ports[parts[1]] = tuple(p for p in parts[2:] if "=" not in p)
    return ports


def subckt_ports(kit, cell: str) -> tuple:
    """Port order of the cell's subckt in the kit's stdcell spice file."""
    ports = _subckt_ports(str(kit.stdcell_spice))
    if cell not in ports:
        raise CharzError(f"{kit.stdcell_spice}: no .subckt {cell}")
    return ports[cell]


def cell_inputs(kit, spec: CellSpec) -> list:
    ports = subckt_ports(kit, spec.name)
    for p in (spec.output, *SUPPLY_PINS):
        if p not in ports:
            raise CharzError(f"{kit.stdcell_spice}: .subckt {spec.name} has no port {p} "
                             f"(ports {' '.join(ports)})")
    return [p for p in ports if p not in (spec.output, *SUPPLY_PINS)]


@lru_cache(maxsize=4)
def _lef_sizes(path: str) -> dict:
    sizes = {}
    macro = None
    for line in Path(path).read_text(errors="replace").splitlines():
        parts = line.split()
        if len(parts) >= 2 and parts[0] == "MACRO":
            macro = parts[1]
        elif macro and len(parts) >= 4 and parts[0] == "SIZE" and parts[2] == "BY":
            sizes[macro] = (float(parts[1]), float(parts[3].rstrip(";")))
            macro = None
    return sizes


def cell_area(kit, cell: str) -> float:
    """Area in um^2 (Liberty's customary area unit) from the cell LEF SIZE."""
    sizes = _lef_sizes(str(kit.cell_lef))
    if cell not in sizes:
        raise CharzError(f"{kit.cell_lef}: no MACRO {cell} with a SIZE")
    w, h = sizes[cell]
    return w * h


# --- Liberty function strings: enough to find sensitising side inputs ----

_FN_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(.))")


def eval_function(function: str, values: dict) -> int:
    """Value of a Liberty function (! ' & * | + ^, juxtaposition = AND) for pin values."""
    toks = []
    for name, const, op in _FN_TOKEN.findall(function):
        if name:
            toks.append(("pin", name))
        elif const:
            toks.append(("const", int(const)))
        elif op.strip():
            toks.append(("op", op))
    pos = 0

    def peek():
        return toks[pos] if pos < len(toks) else ("end", None)

    def primary():
        nonlocal pos
        kind, v = peek()
        if kind == "op" and v == "!":
            pos += 1
            r = 1 - primary()
        elif kind == "op" and v == "(":
            pos += 1
            r = expr()
            if peek() != ("op", ")"):
                raise CharzError(f"function '{function}': missing ')'")
            pos += 1
        elif kind == "pin":
            if v not in values:
                raise CharzError(f"function '{function}' names pin {v}, not an input")
            pos += 1
            r = values[v]
        elif kind == "const":
            pos += 1
            r = v
        else:
            raise CharzError(f"function '{function}': unexpected '{v}'")
        while peek() == ("op", "'"):
            pos += 1
            r = 1 - r
        return r

    def term():
        nonlocal pos
        r = primary()
        while True:
            kind, v = peek()
            if kind == "op" and v in "&*":
                pos += 1
                r &= primary()
            elif kind in ("pin", "const") or (kind == "op" and v in "(!"):
                r &= primary()
            else:
                return r

    def xor_term():
        nonlocal pos
        r = term()
        while peek() == ("op", "^"):
            pos += 1
            r ^= term()
        return r

    def expr():
        nonlocal pos
        r = xor_term()
        while peek()[0] == "op" and peek()[1] in "|+":
            pos += 1
            r |= xor_term()
        return r

    r = expr()
    if pos != len(toks):
        raise CharzError(f"function '{function}': cannot read from token {toks[pos]}")
    return r


def side_values(spec: CellSpec, inputs: list, pin: str) -> dict:
    """Values of the other inputs under which `pin` switches the output (the
    non-controlling values); the first such set in binary order."""
    others = [p for p in inputs if p != pin]
    for combo in itertools.product((0, 1), repeat=len(others)):
        vals = dict(zip(others, combo))
        if eval_function(spec.function, {**vals, pin: 0}) != \
                eval_function(spec.function, {**vals, pin: 1}):
            return vals
    raise CharzError(f"{spec.name}: no side-input values let {pin} switch {spec.output} "
                     f"(function {spec.function})")
