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
from ..liberty.logic import eval_function

SUPPLY_PINS = ("VDD", "VSS")


class CharzError(ObrinError):
    pass


@dataclass(frozen=True)
class CellSpec:
    name: str
    output: str
    function: str            # Liberty syntax
    drive: float             # output drive in x1 units (output nmos width / 0.74 um): scales the loads
    r_settle: float          # Ohm, a generous drive resistance: sizes run windows only
    t_internal: float = 0.0  # s, a generous delay of the inner stages: sizes run windows only

    @property
    def loads(self) -> tuple:
        return tuple(c * self.drive for c in X1_LOADS)

    @property
    def footprint(self) -> str:
        """cell_footprint: the cell's logic family, its name less kit prefix and drive."""
        return re.sub(r"_\d+$", "", self.name.removeprefix("sg13g2_"))

    def load_index(self) -> np.ndarray:
        return np.array(self.loads, float)


# index_1 (20-80 % input slew, s), shared by every cell: OBRIN's own points,
# about x2.2 apart, from a sharp driver to the slowest edge a library keeps
# (the shipped tables span 0.0186-2.5074 ns); its top is max_transition.
SLEW_INDEX = (20e-12, 50e-12, 110e-12, 240e-12, 520e-12, 1150e-12, 2500e-12)

# index_2 (load, F) of an x1 output, about x2.5 apart up to the x1 cells'
# max_capacitance of 0.3 pF; a cell's own loads scale with its drive.
X1_LOADS = (1e-15, 3e-15, 8e-15, 20e-15, 50e-15, 120e-15, 300e-15)

# drive: output nmos width over inv_1's 0.74 um (nand2_2: 1.44 um in a stack,
# taken as x2 like its 2.24 um pull-up pair).
CELLS = {c.name: c for c in (
    CellSpec("sg13g2_inv_1", "Y", "!A", 1, 5e3),
    CellSpec("sg13g2_inv_4", "Y", "!A", 4, 1.25e3),
    CellSpec("sg13g2_buf_2", "X", "A", 2, 3e3, 0.1e-9),
    CellSpec("sg13g2_buf_8", "X", "A", 8, 0.75e3, 0.2e-9),
    CellSpec("sg13g2_nand2_2", "Y", "!(A&B)", 2, 4e3),
    CellSpec("sg13g2_nor2_1", "Y", "!(A|B)", 1, 8e3),
    CellSpec("sg13g2_a21oi_1", "Y", "!((A1&A2)|B1)", 1, 8e3),
    CellSpec("sg13g2_mux2_1", "X", "(A0&!S)|(A1&S)", 1, 5e3, 0.4e-9),
    CellSpec("sg13g2_dlygate4sd3_1", "X", "A", 1, 5e3, 2.0e-9),
)}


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

def side_states(spec: CellSpec, inputs: list, pin: str) -> list:
    """Every set of values of the other inputs under which `pin` switches the
    output (its sensitising states), in binary order of the other inputs."""
    others = [p for p in inputs if p != pin]
    states = []
    for combo in itertools.product((0, 1), repeat=len(others)):
        vals = dict(zip(others, combo))
        if eval_function(spec.function, {**vals, pin: 0}) != \
                eval_function(spec.function, {**vals, pin: 1}):
            states.append(vals)
    if not states:
        raise CharzError(f"{spec.name}: no side-input values let {pin} switch {spec.output} "
                         f"(function {spec.function})")
    return states


def side_values(spec: CellSpec, inputs: list, pin: str) -> dict:
    """The first sensitising state of `pin` (side_states) in binary order."""
    return side_states(spec, inputs, pin)[0]


def when_of(state: dict) -> str:
    """A state as a Liberty boolean (`when`): !A1&A2."""
    return "&".join(p if v else f"!{p}" for p, v in state.items())


def sdf_cond_of(state: dict) -> str:
    """A state as an SDF condition (`sdf_cond`): A1 == 1'b0 && A2 == 1'b1."""
    return " && ".join(f"{p} == 1'b{v}" for p, v in state.items())


def state_of(when: str, inputs: list) -> dict:
    """The inverse of when_of for a state OBRIN wrote: pin -> 0/1."""
    state = {}
    for lit in when.split("&"):
        lit = lit.strip()
        name = lit.lstrip("!")
        if name not in inputs:
            raise CharzError(f"when '{when}': '{name}' is no input (inputs {', '.join(inputs)})")
        state[name] = 0 if lit.startswith("!") else 1
    return state
