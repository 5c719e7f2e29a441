"""A delay-line case: the design under test, its corner and its geometry."""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from ..charz.cells import CELLS, SLEW_INDEX
from ..kit.corner import Corner
from ..spec import SPEC_PATH, corner_allowed, quantized
from ..kit.pdk import KIT_DIRS, MOS_CORNERS, RES_CORNERS, unknown_kit_why
from ..tomlfile import InputError, TomlDoc

CASES_DIR = Path(__file__).resolve().parents[2] / "tests" / "cases"
LAYERS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
CONNECTIONS = ("input_to_driver", "stage_to_ladder", "ladder_link", "node_to_tap_buffer",
               "tap_buffer_out")
# Every table and key a case may hold; [wires] holds CONNECTIONS, each {layer, length_um}.
CASE_KEYS = {
    "case": ("name", "kit"),
    "corner": ("mos", "res", "temp_c", "vdd"),
    "line": ("stages", "stage_cell", "driver_cell", "input_slew_ps", "dummies", "first_cell", "last_cell"),
    "ladder": ("interpolation", "rppd_w_um", "rppd_l_um"),
    "tap_buffer": ("cell", "load_ff"),
    "geometry": ("cell_pitch_um", "stage_wire_layer", "wire_rc_source"),
    "wires": None,
}
WIRE_KEYS = ("layer", "length_um")
# words a module, wire or instance must not be called (Verilog-2005 and the
# SystemVerilog words read_slang would refuse): a case's names are refused
# here when it is read; the netlist writer (obrin.sta.verilog) takes the set
# from here, so reading a case never reaches up into timing
VERILOG_WORDS = {
    "always", "and", "assign", "begin", "buf", "case", "default", "else", "end", "endcase",
    "endmodule", "for", "function", "if", "initial", "inout", "input", "integer", "module",
    "nand", "nor", "not", "or", "output", "parameter", "reg", "supply0", "supply1", "task",
    "wire", "xnor", "xor", "logic", "bit", "byte", "int", "interface", "package", "class",
    "program", "property", "sequence", "type", "inside", "do", "final", "bind", "const",
}


@dataclass(frozen=True)
class Wire:
    layer: str
    length_um: float


@dataclass
class Case:
    name: str
    path: Path
    kit: str
    corner: Corner
    stages: int
    stage_cell: str
    driver_cell: str
    input_slew_ps: float
    interpolation: int
    rppd_w_um: float
    rppd_l_um: float
    tap_buffer_cell: str
    tap_buffer_load_ff: float
    cell_pitch_um: float
    stage_wire_layer: str
    wires: dict = field(default_factory=dict)
    wire_rc_source: str = "tech_lef"
    # a sized line: extra stages at the head and the tail, with the ladder and
    # the tap loads but neither taps nor in LSB, DNL or INL; the cells of the
    # first and the last physical stage (None: stage_cell). rppd_w_um and
    # rppd_l_um are one number, or a tuple of one a position within a tap gap
    dummies: int = 0
    first_cell: str | None = None
    last_cell: str | None = None

    @property
    def node_names(self) -> list:
        """The timed nodes: taps t1..tN with the interpolated nodes tK_1..
        between them, in order (a dummy stage's nodes are not among them)."""
        out = []
        for k in range(1, self.stages + 1):
            out.append(f"t{k}")
            if k < self.stages:
                out += [f"t{k}_{j}" for j in range(1, self.interpolation)]
        return out

    @property
    def taps(self) -> list:
        return [f"t{k}" for k in range(1, self.stages + 1)]

    @property
    def stage_points(self) -> list:
        """(instance, tap-point node) of every physical stage in signal
        order: the head dummies sh1..shD (nodes h1..hD), the taps s1..sN
        (t1..tN), the tail dummies sz1..szD (z1..zD)."""
        d = self.dummies
        return ([(f"sh{k}", f"h{k}") for k in range(1, d + 1)] + [(f"s{k}", f"t{k}") for k in range(1, self.stages + 1)]
                + [(f"sz{k}", f"z{k}") for k in range(1, d + 1)])

    @property
    def physical_stages(self) -> int:
        return self.stages + 2 * self.dummies

    @property
    def ladder_nodes(self) -> list:
        """Every node of the ladder (each carries a tap buffer): the timed
        ones and a dummy stage's, with the interpolated nodes after each
        stage but the last."""
        pts = [n for _, n in self.stage_points]
        out = []
        for k, n in enumerate(pts):
            out.append(n)
            if k < len(pts) - 1:
                out += [f"{n}_{j}" for j in range(1, self.interpolation)]
        return out

    def stage_cell_of(self, inst: str) -> str:
        """The cell of a physical stage: first_cell and last_cell at the ends."""
        names = [i for i, _ in self.stage_points]
        if inst == names[0] and self.first_cell:
            return self.first_cell
        if inst == names[-1] and self.last_cell:
            return self.last_cell
        return self.stage_cell

    @property
    def stage_cells(self) -> tuple:
        """The cells of the physical stages, each once, in signal order."""
        return tuple(dict.fromkeys(self.stage_cell_of(i) for i, _ in self.stage_points))

    @property
    def line_cells(self) -> tuple:
        """Every cell the line is built of: the driver, the stages', the tap buffer."""
        return tuple(dict.fromkeys((self.driver_cell, *self.stage_cells, self.tap_buffer_cell)))

    @property
    def rppd_sizes(self) -> list:
        """(w_um, l_um) of each resistor position within a tap gap, from the
        earlier tap on."""
        w, l = (v if isinstance(v, tuple) else (v,) * self.interpolation
                for v in (self.rppd_w_um, self.rppd_l_um))
        return [(float(a), float(b)) for a, b in zip(w, l)]

    @property
    def rppd_size_set(self) -> tuple:
        """The line's rppd sizes, each once, sorted: what its library measures."""
        return tuple(sorted(set(self.rppd_sizes)))

    @property
    def sized(self) -> bool:
        """A line sized beyond the user's equal ladder of buffers."""
        return bool(self.dummies or self.first_cell or self.last_cell or len(self.rppd_size_set) > 1)


# Hard bounds of a case, each with the reason a library engineer would give.
# Inside them a case loads; spec.toml [limits] temp_min_c/temp_max_c mark
# where a result is an extrapolation (noted, not refused).
TEMP_C = (-55.0, 175.0)
TEMP_WHY = ("outside -55..175 C (the military low end, the automotive grade-0 junction "
            "high end), where no library is characterised; -40..125 C is sg13g2's qualified "
            "range, between the two a result is marked as an extrapolation")
VDD_V = (0.8, 1.65)
VDD_WHY = ("outside 0.8-1.65 V: the kit ships its 1.2 V low-voltage cells' tables from 1.08 V "
           "(slow) up to 1.65 V (sg13g2_stdcell_fast_1p65V_m40C.lib); above that the thin oxide "
           "is overstressed, below 0.8 V the cells approach threshold")
SLEW_PS = (1.0, SLEW_INDEX[-1] * 1e12)
SLEW_WHY = (f"outside {SLEW_PS[0]:g}-{SLEW_PS[1]:g} ps: the cells are characterised for "
            f"20-80 % input slews up to {SLEW_PS[1]:g} ps (obrin/charz/cells.py SLEW_INDEX), "
            f"and the simulation windows grow with the input ramp")
WIRE_UM = (0.1, 100.0)
WIRE_WHY = (f"outside {WIRE_UM[0]:g}-{WIRE_UM[1]:g} um: each wire is one lumped RC section "
            f"(obrin/rcnet/build.py), right for the line's local hook-ups, not for a long route; "
            f"a wire shorter than {WIRE_UM[0]:g} um is shorter than the narrowest metal is wide "
            f"(Metal1 0.16 um), and a length in metres (5e-06) is one in the wrong unit")
# a stage's pitch: one placement site (sg13g2's core site is 0.48 um wide) up to a wire's length
PITCH_UM = (0.48, WIRE_UM[1])
PITCH_WHY = (f"outside {PITCH_UM[0]:g}-{PITCH_UM[1]:g} um: cells stand at least one placement "
             f"site apart (sg13g2's core site is {PITCH_UM[0]:g} um wide; a pitch in metres, "
             f"9.6e-06, is one in the wrong unit), and the stage wire is one lumped RC section of "
             f"at most {PITCH_UM[1]:g} um")
# an extra load: none (0), or one a cell notices
LOAD_MIN_FF = 0.1
RPPD_W_UM, RPPD_L_UM = (0.5, 10.0), (0.5, 20.0)
RPPD_WHY = ("an interpolation rppd is {:g}-{:g} um {}: 0.5 um is the kit's minimum; the "
            "device is lumped (body C at its two ends), which a larger resistor outgrows")
# a sized line's extra stages at each end: three at each end moved line16's
# interior DNL by under 0.002 LSB against two (issue 28); past a few they
# only lengthen every run (at most 64 + 2 x 8 physical stages)
DUMMIES_MAX = 8
DUMMIES_WHY = (f"0 to {DUMMIES_MAX} extra stages at each end: two or three make an end tap's "
               f"neighbourhood an interior one's (three at each end moved line16's DNL by under "
               f"0.002 LSB against two); more only lengthen every run")
# a case name becomes run folders (runs/line/<name>, runs/sweep/<name>), file
# names and the Verilog module: a plain identifier
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]{0,63}\Z")
CELL_PREFIX = "sg13g2_"      # the kit's cells: a module of that name would be one of them
# (input, output) pins obrin/rcnet/build.py wires in each role
ROLE_PINS = {"stage": ("A", "X"), "driver": ("A", "X"), "tap buffer": ("A", "Y")}
# characterised one-input cells that fill no role: every role's cell gets a
# current-source model (obrin/dcalc/csm.py split_cell), which takes a
# one-stage inverter or a two-stage buffer (tests/test_case_input.py checks
# this list against the kit's netlist)
NO_CSM = {"sg13g2_dlygate4sd3_1": "four stages in the kit's netlist"}


def role_cells(role: str) -> list:
    """The characterised cells (obrin/charz/cells.py CELLS) that fit a role:
    one input and the role's pins, and a current-source model can be made
    of them (not in NO_CSM)."""
    inp, out = ROLE_PINS[role]
    return [c for c, spec in CELLS.items()
            if spec.output == out and set(re.findall(r"[A-Za-z_]\w*", spec.function)) == {inp}
            and c not in NO_CSM]


def _cell_why(role: str) -> str:
    inp, out = ROLE_PINS[role]
    fits = role_cells(role)
    return (f"OBRIN cannot model it as the {role}: a {role} is a one-input cell {inp} -> {out} "
            f"that OBRIN characterises and models as a current source, a one-stage inverter or "
            f"a two-stage buffer ({', '.join(fits) or 'none'}); characterised cells: "
            f"{', '.join(CELLS)} (obrin/charz/cells.py)")


def _name_ok(s: str) -> bool:
    return bool(NAME.match(s)) and s not in VERILOG_WORDS and not s.startswith(CELL_PREFIX)


def load_case(path) -> Case:
    """Read and check a case file: every value a bad case could hold is
    refused here, naming file, line, key and value, before any ngspice run."""
    path = Path(path)
    if path.is_dir():
        path = path / "case.toml"
    doc = TomlDoc(path)
    doc.check_keys(CASE_KEYS)
    g = doc.get
    name = g("case", "name", kind=str, check=_name_ok,
             why="not a plain name: letters, digits and _ (at most 64, not starting with a digit), "
                 f"not a Verilog keyword nor a kit cell's {CELL_PREFIX}*; it names run "
                 f"folders (runs/line/<name>) and the Verilog module")
    kit = g("case", "kit", kind=str, check=lambda s: s in KIT_DIRS, why=unknown_kit_why)
    mos = g("corner", "mos", kind=str, check=lambda s: s in MOS_CORNERS,
            why=f"not a cornerMOSlv.lib section ({', '.join(MOS_CORNERS)})")
    res = g("corner", "res", kind=str, check=lambda s: s in RES_CORNERS,
            why=f"not a cornerRES.lib section ({', '.join(RES_CORNERS)})")
    # the pair is the spec's too: a delay pair or a crossed one
    pairs = corner_allowed()
    if (mos, res) not in pairs:
        raise doc.error(("corner", "res"), res,
                        f"not paired with mos = '{mos}' in {SPEC_PATH.name} [corners] pairs or cross "
                        f"(with {mos}: {', '.join(r for m, r in pairs if m == mos) or 'none'})")
    temp_c, vdd = quantized(
        g("corner", "temp_c", kind=float, check=lambda t: TEMP_C[0] <= t <= TEMP_C[1], why=TEMP_WHY),
        g("corner", "vdd", kind=float, check=lambda v: VDD_V[0] <= v <= VDD_V[1], why=VDD_WHY))
    corner = Corner(mos=mos, res=res, temp_c=temp_c, vdd=vdd)
    for conn in doc.data.get("wires", {}):
        if conn not in CONNECTIONS:
            raise doc.error(("wires", conn), doc.data["wires"][conn],
                            f"unknown connection (one of {', '.join(CONNECTIONS)})")
        body = doc.data["wires"][conn]
        for k in body if isinstance(body, dict) else ():
            if k not in WIRE_KEYS:
                raise doc.error(("wires", conn, k), body[k], f"unknown key of a wire (one of {', '.join(WIRE_KEYS)})")
    wires = {}
    for conn in CONNECTIONS:
        layer = g("wires", conn, "layer", kind=str, check=lambda s: s in LAYERS,
                  why=f"not a routing layer ({', '.join(LAYERS)})")
        length = g("wires", conn, "length_um", kind=float,
                   check=lambda x: WIRE_UM[0] <= x <= WIRE_UM[1], why=WIRE_WHY)
        wires[conn] = Wire(layer, length)

    def cell(role, *keys):
        return g(*keys, kind=str, check=lambda s: s in role_cells(role), why=_cell_why(role))

    tap_cell = cell("tap buffer", "tap_buffer", "cell")
    interpolation = g("ladder", "interpolation", kind=int, check=lambda n: 1 <= n <= 16,
                      why="1 to 16 resistors between taps")
    stages = g("line", "stages", kind=int, check=lambda n: 2 <= n <= 64, why="2 to 64 stages")
    dummies = g("line", "dummies", kind=int, default=0, check=lambda n: 0 <= n <= DUMMIES_MAX,
                why=DUMMIES_WHY)
    end_cell = lambda key: (None if "line" not in doc.data or key not in doc.data["line"]
                            else cell("stage", "line", key))
    max_load_ff = CELLS[tap_cell].loads[-1] * 1e15
    return Case(
        name=name,
        path=path,
        kit=kit,
        corner=corner,
        stages=stages,
        stage_cell=cell("stage", "line", "stage_cell"),
        driver_cell=cell("driver", "line", "driver_cell"),
        input_slew_ps=g("line", "input_slew_ps", kind=float,
                        check=lambda x: SLEW_PS[0] <= x <= SLEW_PS[1], why=SLEW_WHY),
        interpolation=interpolation,
        rppd_w_um=_rppd_size(doc, "rppd_w_um", RPPD_W_UM, "wide", interpolation),
        rppd_l_um=_rppd_size(doc, "rppd_l_um", RPPD_L_UM, "long", interpolation),
        dummies=dummies,
        first_cell=end_cell("first_cell"),
        last_cell=end_cell("last_cell"),
        tap_buffer_cell=tap_cell,
        tap_buffer_load_ff=g("tap_buffer", "load_ff", kind=float,
                             check=lambda c: c == 0 or LOAD_MIN_FF <= c <= max_load_ff,
                             why=f"outside 0-{max_load_ff:g} fF or above 0 but under "
                                 f"{LOAD_MIN_FF:g} fF: {tap_cell} is characterised for loads up to {max_load_ff:g} "
                                 f"fF (obrin/charz/cells.py); below {LOAD_MIN_FF:g} fF (a few "
                                 f"tenths of a micron of Metal1) no cell notices a load, and a load "
                                 f"in farads (5e-15) is one in the wrong unit: load_ff is in fF"),
        cell_pitch_um=g("geometry", "cell_pitch_um", kind=float,
                        check=lambda x: PITCH_UM[0] <= x <= PITCH_UM[1], why=PITCH_WHY),
        stage_wire_layer=g("geometry", "stage_wire_layer", kind=str, check=lambda s: s in LAYERS,
                           why=f"not a routing layer ({', '.join(LAYERS)})"),
        wires=wires,
        wire_rc_source=g("geometry", "wire_rc_source", kind=str, check=lambda s: s == "tech_lef",
                         why="only 'tech_lef' is supported (see obrin/kit/layers.py)"),
    )


def _rppd_size(doc, key: str, bounds: tuple, what: str, interpolation: int):
    """One number (every resistor of the ladder), or a list of one a
    position within a tap gap (the first from the earlier tap), each inside
    the bounds; a list of one value is that value."""
    why = RPPD_WHY.format(*bounds, what)
    raw = doc.get("ladder", key)
    if not isinstance(raw, list):
        return doc.get("ladder", key, kind=float, check=lambda x: bounds[0] <= x <= bounds[1], why=why)
    if len(raw) != interpolation:
        raise doc.error(("ladder", key), raw, f"a list of {len(raw)} sizes for interpolation = {interpolation} "
                                              f"resistors between taps: one a position, or one number for all")
    out = []
    for k, v in enumerate(raw, 1):
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
            raise doc.error(("ladder", key), raw, f"position {k}: {v!r} is not a finite number")
        if not bounds[0] <= v <= bounds[1]:
            raise doc.error(("ladder", key), raw, f"position {k}: {v!r}: {why}")
        out.append(float(v))
    return out[0] if len(set(out)) == 1 else tuple(out)


def check_spec_sdc(case: Case, sdc: dict) -> None:
    """The OpenSTA check constrains the line with spec.toml [sdc]'s input
    transition and tap load (obrin/sta/sdc.py): a case that differs would stop
    there, after every ngspice run, so it is refused before them.
    `obrin line --no-check` answers such a case without OpenSTA."""
    doc = TomlDoc(case.path)
    for keys, value, name, unit in ((("line", "input_slew_ps"), case.input_slew_ps, "input_transition_ps", "ps"),
                                    (("tap_buffer", "load_ff"), case.tap_buffer_load_ff, "tap_buffer_load_ff", "fF")):
        want = sdc.get(name)
        if isinstance(want, (int, float)) and abs(value - want) > 1e-9 * max(abs(value), abs(want)):
            raise doc.error(keys, value, f"differs from spec.toml [sdc] {name} = {want:g} {unit}, "
                                         f"the OpenSTA check's constraint, so `obrin line` refuses "
                                         f"it: set {'.'.join(keys)} = {want:g} here, or [sdc] "
                                         f"{name} = {value:g} in spec.toml, or answer it alone "
                                         f"with `obrin line --no-check`")


BUILTIN = "line16"     # the user's line: `obrin line` with no case
QUICK = "line4"        # the same line with 4 stages, for quick runs and the bench


def builtin_case(name: str = BUILTIN) -> Path:
    path = CASES_DIR / name / "case.toml"
    if not path.exists():
        raise InputError(f"no built-in case '{name}' ({path})")
    return path
