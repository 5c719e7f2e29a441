"""A delay-line case: the design under test, its corner and its geometry."""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from ..kit.corner import Corner
from ..kit.pdk import MOS_CORNERS, RES_CORNERS
from .tomlfile import InputError, TomlDoc

CASES_DIR = Path(__file__).resolve().parents[2] / "tests" / "cases"
LAYERS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
CONNECTIONS = ("input_to_driver", "stage_to_ladder", "ladder_link", "node_to_tap_buffer",
               "tap_buffer_out")
# Every table and key a case may hold; [wires] holds CONNECTIONS, each {layer, length_um}.
CASE_KEYS = {
    "case": ("name", "kit"),
    "corner": ("mos", "res", "temp_c", "vdd"),
    "line": ("stages", "stage_cell", "driver_cell", "input_slew_ps"),
    "ladder": ("interpolation", "rppd_w_um", "rppd_l_um"),
    "tap_buffer": ("cell", "load_ff"),
    "geometry": ("cell_pitch_um", "stage_wire_layer", "wire_rc_source"),
    "wires": None,
}
WIRE_KEYS = ("layer", "length_um")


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

    @property
    def node_names(self) -> list:
        """Taps t1..tN with the interpolated nodes tK_1.. between them, in order."""
        out = []
        for k in range(1, self.stages + 1):
            out.append(f"t{k}")
            if k < self.stages:
                out += [f"t{k}_{j}" for j in range(1, self.interpolation)]
        return out

    @property
    def taps(self) -> list:
        return [f"t{k}" for k in range(1, self.stages + 1)]


def _positive(x):
    return x > 0


def load_case(path) -> Case:
    path = Path(path)
    if path.is_dir():
        path = path / "case.toml"
    doc = TomlDoc(path)
    doc.check_keys(CASE_KEYS)
    g = doc.get
    mos = g("corner", "mos", kind=str, check=lambda s: s in MOS_CORNERS,
            why=f"not a cornerMOSlv.lib section ({', '.join(MOS_CORNERS)})")
    res = g("corner", "res", kind=str, check=lambda s: s in RES_CORNERS,
            why=f"not a cornerRES.lib section ({', '.join(RES_CORNERS)})")
    corner = Corner(mos=mos, res=res,
                    temp_c=g("corner", "temp_c", kind=float, check=lambda t: -273.15 < t < 400,
                             why="not a temperature in C"),
                    vdd=g("corner", "vdd", kind=float, check=lambda v: 0.5 <= v <= 2.0,
                          why="supply outside 0.5-2.0 V"))
    wires = {}
    for conn in CONNECTIONS:
        layer = g("wires", conn, "layer", kind=str, check=lambda s: s in LAYERS,
                  why=f"not a routing layer ({', '.join(LAYERS)})")
        length = g("wires", conn, "length_um", kind=float, check=_positive, why="must be > 0 um")
        wires[conn] = Wire(layer, length)
    for conn in doc.data.get("wires", {}):
        if conn not in CONNECTIONS:
            raise doc.error(("wires", conn), conn, f"unknown connection (one of {', '.join(CONNECTIONS)})")
        for k in doc.data["wires"][conn]:
            if k not in WIRE_KEYS:
                raise doc.error(("wires", conn, k), k, f"unknown key of a wire (one of {', '.join(WIRE_KEYS)})")
    cell = lambda *k: g(*k, kind=str, check=lambda s: s.startswith("sg13g2_"),
                         why="not an sg13g2 standard cell")
    return Case(
        name=g("case", "name", kind=str),
        path=path,
        kit=g("case", "kit", kind=str),
        corner=corner,
        stages=g("line", "stages", kind=int, check=lambda n: 2 <= n <= 64, why="2 to 64 stages"),
        stage_cell=cell("line", "stage_cell"),
        driver_cell=cell("line", "driver_cell"),
        input_slew_ps=g("line", "input_slew_ps", kind=float, check=_positive, why="must be > 0 ps"),
        interpolation=g("ladder", "interpolation", kind=int, check=lambda n: 1 <= n <= 16,
                        why="1 to 16 resistors between taps"),
        rppd_w_um=g("ladder", "rppd_w_um", kind=float, check=lambda w: w >= 0.5,
                    why="rppd minimum width is 0.5 um"),
        rppd_l_um=g("ladder", "rppd_l_um", kind=float, check=lambda w: w >= 0.5,
                    why="rppd minimum length is 0.5 um"),
        tap_buffer_cell=cell("tap_buffer", "cell"),
        tap_buffer_load_ff=g("tap_buffer", "load_ff", kind=float, check=lambda c: c >= 0,
                             why="must be >= 0 fF"),
        cell_pitch_um=g("geometry", "cell_pitch_um", kind=float, check=_positive, why="must be > 0 um"),
        stage_wire_layer=g("geometry", "stage_wire_layer", kind=str, check=lambda s: s in LAYERS,
                           why=f"not a routing layer ({', '.join(LAYERS)})"),
        wires=wires,
        wire_rc_source=g("geometry", "wire_rc_source", kind=str, check=lambda s: s == "tech_lef",
                         why="only 'tech_lef' is supported (see obrin/kit/layers.py)"),
    )


BUILTIN = "line16"     # the user's line: `obrin line` with no case
QUICK = "line4"        # the same line with 4 stages, for quick runs and the bench


def builtin_case(name: str = BUILTIN) -> Path:
    path = CASES_DIR / name / "case.toml"
    if not path.exists():
        raise InputError(f"no built-in case '{name}' ({path})")
    return path
