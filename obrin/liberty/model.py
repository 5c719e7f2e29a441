"""In-memory Liberty data in SI units: seconds, farads, volts.

Library units (ns, pF, ...) appear only in Liberty text; reader.py and
writer.py convert at the file boundary.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .parse import LibertyError

# The NLDM timing tables OBRIN writes and checks, in Liberty's names.
TABLE_TYPES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
TIMING_SENSES = ("positive_unate", "negative_unate", "non_unate")
EDGES = ("rise", "fall")

# Unit prefixes of Liberty unit strings such as "1ns" or (1,pf).
_PREFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3, "meg": 1e6,
           "M": 1e6}


def unit_scale(value: float, unit: str, base: str, where: str = "") -> float:
    """SI size of one library unit, e.g. (1, 'ns', 's') -> 1e-9; (1, 'pf', 'f') -> 1e-12."""
    u = unit.strip()
    if not u.lower().endswith(base.lower()):
        raise LibertyError(f"{where}: unit '{unit}' is not a unit of '{base}'")
    prefix = u[: len(u) - len(base)]
    key = prefix if prefix in _PREFIX else prefix.lower()
    if key not in _PREFIX:
        raise LibertyError(f"{where}: unknown prefix '{prefix}' in unit '{unit}'")
    return value * _PREFIX[key]


@dataclass(frozen=True)
class LibraryHeader:
    """Library-level attributes: units, thresholds, derate, nominal conditions."""
    name: str
    delay_model: str
    time_unit: str                  # Liberty text, e.g. "1ns"
    capacitive_load_unit: tuple     # (1.0, "pf")
    voltage_unit: str
    current_unit: str
    pulling_resistance_unit: str
    leakage_power_unit: str
    thresholds: dict                # e.g. input_threshold_pct_rise -> 50.0
    slew_derate_from_library: float
    nom_process: float
    nom_temperature: float
    nom_voltage: float
    source: str = ""                # the file it was read from

    @property
    def time_scale(self) -> float:
        return _split_unit(self.time_unit, "s", self.source)

    @property
    def cap_scale(self) -> float:
        value, unit = self.capacitive_load_unit
        return unit_scale(float(value), unit, "f", self.source)

    @property
    def voltage_scale(self) -> float:
        return _split_unit(self.voltage_unit, "v", self.source)

    def input_threshold(self, edge: str) -> float:
        """Fraction of the swing where an input `edge` is timed (delay start)."""
        return self.thresholds[f"input_threshold_pct_{edge}"] / 100.0

    def output_threshold(self, edge: str) -> float:
        return self.thresholds[f"output_threshold_pct_{edge}"] / 100.0

    def slew_thresholds(self, edge: str) -> tuple:
        """(lower, upper) fractions of the swing for a slew on an `edge`."""
        return (self.thresholds[f"slew_lower_threshold_pct_{edge}"] / 100.0,
                self.thresholds[f"slew_upper_threshold_pct_{edge}"] / 100.0)

    def table_slew(self, measured: float) -> float:
        """Liberty slew value of a threshold-to-threshold time: actual = table x derate."""
        return measured / self.slew_derate_from_library


THRESHOLD_NAMES = tuple(f"{k}_{e}" for k in ("input_threshold_pct", "output_threshold_pct",
                                              "slew_lower_threshold_pct", "slew_upper_threshold_pct")
                        for e in EDGES)


def _split_unit(text: str, base: str, where: str) -> float:
    t = text.strip().strip('"')
    i = 0
    while i < len(t) and (t[i].isdigit() or t[i] in ".eE+-"):
        i += 1
    try:
        value = float(t[:i]) if i else 1.0
    except ValueError:
        raise LibertyError(f"{where}: cannot read unit '{text}'") from None
    return unit_scale(value, t[i:], base, where)


def _as_grid(obj, what: str) -> None:
    """index_1, index_2 and values as float arrays, values one row per index_1."""
    obj.index_1 = np.asarray(obj.index_1, float)
    obj.index_2 = np.asarray(obj.index_2, float)
    obj.values = np.asarray(obj.values, float)
    if obj.values.shape != (obj.index_1.size, obj.index_2.size):
        raise LibertyError(f"{what} values {obj.values.shape} do not match index sizes "
                           f"{obj.index_1.size} x {obj.index_2.size}")


@dataclass
class Table:
    """One NLDM table: index_1 input_net_transition (s), index_2
    total_output_net_capacitance (F), values (s) of shape (len(index_1), len(index_2))."""
    index_1: np.ndarray
    index_2: np.ndarray
    values: np.ndarray

    def __post_init__(self):
        _as_grid(self, "table")


@dataclass
class TimingArc:
    related_pin: str
    timing_sense: str
    tables: dict                    # table type -> Table
    timing_type: str = "combinational"
    when: str | None = None         # the side inputs' state (Liberty boolean); None: the default arc
    sdf_cond: str | None = None     # the same state in SDF's words

    def output_edge(self, input_edge: str) -> str:
        """Output edge this arc's sense predicts for an input edge."""
        if self.timing_sense == "positive_unate":
            return input_edge
        if self.timing_sense == "negative_unate":
            return "fall" if input_edge == "rise" else "rise"
        raise LibertyError(f"arc from {self.related_pin}: timing_sense {self.timing_sense} "
                           f"gives no single output edge")


@dataclass
class Pin:
    name: str
    direction: str
    function: str | None = None
    capacitance: float | None = None         # F
    rise_capacitance: float | None = None    # F
    fall_capacitance: float | None = None    # F
    max_capacitance: float | None = None     # F
    timing: list = field(default_factory=list)   # TimingArc, on outputs
    min_capacitance: float | None = None     # F, outputs
    max_transition: float | None = None      # s
    rise_capacitance_range: tuple | None = None   # (min, max) F, inputs
    fall_capacitance_range: tuple | None = None   # (min, max) F, inputs


@dataclass
class Leakage:
    """One leakage_power group: the static power (W) in one input state
    (when None: in any state, the cell's one such group)."""
    when: str | None
    value: float


@dataclass
class Cell:
    name: str
    area: float
    pins: dict                                 # name -> Pin, in subckt order
    footprint: str | None = None               # cell_footprint
    cell_leakage_power: float | None = None    # W
    leakage: list = field(default_factory=list)        # Leakage, one per input state
    driver_waveform_rise: str | None = None    # the normalized_driver_waveform its tables assume
    driver_waveform_fall: str | None = None

    @property
    def inputs(self) -> list:
        return [p for p in self.pins.values() if p.direction == "input"]

    @property
    def outputs(self) -> list:
        return [p for p in self.pins.values() if p.direction == "output"]

    def arcs(self, related_pin: str, output: str | None = None) -> list:
        """Every arc from related_pin (the default one and the state-dependent ones)."""
        outs = [self.pins[output]] if output else self.outputs
        return [a for pin in outs for a in pin.timing if a.related_pin == related_pin]

    def arc(self, related_pin: str, output: str | None = None, when: str | None = None) -> TimingArc:
        """The arc from related_pin with condition `when` (None: the default arc,
        the one without a when)."""
        for a in self.arcs(related_pin, output):
            if a.when == when:
                return a
        state = f" when {when}" if when else " without a when (a default arc)"
        raise LibertyError(f"cell {self.name}: no timing arc from pin {related_pin}{state}")


@dataclass
class DriverWaveform:
    """A normalized_driver_waveform: for each input_net_transition index_1 (s),
    the time (s, from the edge's start) at which the edge has covered the
    fraction index_2 (normalized_voltage) of its swing; rising or falling
    alike, as the fraction of the swing covered."""
    name: str
    index_1: np.ndarray
    index_2: np.ndarray
    values: np.ndarray

    def __post_init__(self):
        _as_grid(self, f"driver waveform {self.name}:")

    def times(self, slew: float) -> np.ndarray:
        """The edge's times at index_2 for input_net_transition `slew`: the
        row of that slew, or interpolated linearly between the two rows
        around it (outside index_1: the end row scaled by the slew ratio)."""
        i1 = self.index_1
        if slew <= i1[0]:
            return self.values[0] * (slew / i1[0])
        if slew >= i1[-1]:
            return self.values[-1] * (slew / i1[-1])
        k = int(np.searchsorted(i1, slew, side="right") - 1)
        if np.isclose(slew, i1[k], rtol=1e-9, atol=0):
            return self.values[k].copy()
        u = (slew - i1[k]) / (i1[k + 1] - i1[k])
        return (1 - u) * self.values[k] + u * self.values[k + 1]


@dataclass
class Waveform:
    """Where one characterisation edge lies: a wrdata table and the time
    window of this input edge in it; `columns` name its time, input voltage,
    output voltage and the ammeter whose current flows out of the pin."""
    path: Path
    t_start: float     # input ramp starts
    t_end: float       # window ends (output settled)
    input_edge: str
    output_edge: str
    columns: tuple = ("time", "v(in)", "v(out)", "i(vin)")

    def read(self):
        """(t, v_in, v_out, i_in) inside this edge's window; i_in flows into the pin."""
        from ..spice.run import read_wrdata
        d = read_wrdata(self.path)
        t = d[self.columns[0]]
        k = (t >= self.t_start) & (t <= self.t_end)
        return t[k], d[self.columns[1]][k], d[self.columns[2]][k], -d[self.columns[3]][k]


@dataclass
class LibraryData:
    name: str
    header: LibraryHeader           # units and thresholds written (and used to measure)
    cells: dict                     # name -> Cell
    corner: object = None           # obrin.kit.corner.Corner of the runs, if simulated
    waveforms: dict = field(default_factory=dict)  # (cell, pin, when, input_edge, slew, load) -> Waveform
    raw_csv: dict = field(default_factory=dict)    # cell -> Path of the raw results
    driver_waveforms: dict = field(default_factory=dict)   # name -> DriverWaveform
    comment: str = ""                              # how it was made: the rules its limits follow

    def input_waveform(self, cell: str, edge: str) -> DriverWaveform | None:
        """The driver waveform a cell's tables were made with for an input
        `edge` (None: an ideal linear ramp, Liberty's default)."""
        name = getattr(self.cells[cell], f"driver_waveform_{edge}")
        if name is None:
            return None
        if name not in self.driver_waveforms:
            raise LibertyError(f"cell {cell}: driver_waveform_{edge} '{name}' names no "
                               f"normalized_driver_waveform of the library")
        return self.driver_waveforms[name]

    def waveform(self, cell: str, related_pin: str, input_edge: str, slew: float,
                 load: float, when: str | None = None) -> Waveform:
        """The waveform of one characterisation point; slew (s) and load (F)
        must be index values of that cell's tables; when: the side-input
        state (None: any, the first found)."""
        for (c, p, wh, e, s, l), w in self.waveforms.items():
            if (c, p, e) == (cell, related_pin, input_edge) and (when is None or wh == when) \
                    and np.isclose(s, slew, rtol=1e-6) and np.isclose(l, load, rtol=1e-6):
                return w
        raise LibertyError(f"no waveform for {cell} {related_pin} {input_edge} "
                           f"slew {slew:.4g} s load {load:.4g} F")


# What a net's load pins take from a Liberty: read here, in the Liberty layer,
# by every layer that builds or solves a line (the flow, the sweep, the bench,
# the checks), none of which reaches up into another for it.
def pin_cap_table(lib, cells=None) -> dict:
    """(cell, pin) -> Liberty `capacitance` (F), for SPEF *L: every input pin
    of `cells` (default: every cell of the Liberty)."""
    out = {}
    for cell in (lib.cells if cells is None else cells):
        for pin in lib.cells[cell].inputs:
            out[(cell, pin.name)] = pin.capacitance
    return out


def edge_pin_caps(lib, nets) -> dict:
    """edge -> {load pin: rise_ or fall_capacitance}: every node of the line
    moves with the input edge (buffers are positive unate)."""
    out = {e: {} for e in EDGES}
    for net in nets:
        for pin, cell in net.pin_cells.items():
            if pin not in net.loads:
                continue
            p = lib.cells[cell].pins[pin.split(":")[1]]
            out["rise"][pin] = p.rise_capacitance
            out["fall"][pin] = p.fall_capacitance
    return out
