"""CharLib 1.0.0's Liberty, read into OBRIN's model (and written again in
Liberty's standard words by OBRIN's writer).

Its dialect, as it writes it: units as strings (`capacitive_load_unit :
"1pF"`, not the complex attribute), no slew_derate_from_library, cell names
upper-cased, no timing_sense and no when (one arc per pin, its worst test
vector), rise/fall_capacitance written as 0 (only `capacitance`, from an AC
sweep, is measured), output pins with capacitance 0, no leakage. Its
index_1 is the 0-100 % time of its linear input ramp, while its thresholds
say 20-80 %: read here as the Liberty slew that ramp has, x 0.6.

What is not measured is not made up: rise/fall_capacitance and the
outputs' capacitance are left empty; each arc's timing_sense is the one the
cell's logic function gives (marked in the written file's comment), which
CharLib does not write.
"""
from __future__ import annotations

from pathlib import Path

import numpy as np

from ..liberty.logic import unateness
from ..liberty.model import LibraryData, LibraryHeader, Pin, Table, TimingArc, Cell
from ..liberty.parse import LibertyError, parse_file
from .charlib import RAMP_PER_SLEW

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
_SCALE = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}


def _unit(text: str, base: str, where: str) -> float:
    """'1ns' -> 1e-9 (base 's'); '1pF' -> 1e-12 (base 'F')."""
    t = text.strip().strip('"')
    num = "".join(ch for ch in t if ch in "0123456789.eE+-") or "1"
    rest = t[len(num):] if t.startswith(num) else t
    rest = rest.strip()
    if not rest.lower().endswith(base.lower()):
        raise LibertyError(f"{where}: unit '{text}' is not in {base}")
    prefix = rest[: -len(base)].lower()
    key = prefix + "s"
    if key not in _SCALE:
        raise LibertyError(f"{where}: unit '{text}': unknown prefix '{prefix}'")
    return float(num) * _SCALE[key]


def _floats(text: str, where: str) -> np.ndarray:
    try:
        return np.array([float(x) for x in text.replace('"', " ").replace(",", " ").split()])
    except ValueError:
        raise LibertyError(f"{where}: not a list of numbers: {text[:60]!r}") from None


def read_charlib_liberty(path, functions: dict, corner=None) -> LibraryData:
    """CharLib's Liberty at `path`; functions {kit cell name: (output pin,
    Liberty function)} names the cells to read (matched without case) and
    gives each arc's sense. SI units, index_1 as 20-80 % slews."""
    path = Path(path)
    lib = parse_file(path)
    where = str(path)
    a = lib.attrs
    for n in ("time_unit", "capacitive_load_unit"):
        if n not in a:
            raise LibertyError(f"{where}:{lib.line}: no {n} (CharLib writes it as a string)")
    ts = _unit(a["time_unit"], "s", f"{where}:{lib.line_of('time_unit')}")
    cs = _unit(a["capacitive_load_unit"], "F", f"{where}:{lib.line_of('capacitive_load_unit')}")
    thresholds = {}
    for n in ("input_threshold_pct", "output_threshold_pct", "slew_lower_threshold_pct",
              "slew_upper_threshold_pct"):
        for e in ("rise", "fall"):
            k = f"{n}_{e}"
            if k not in a:
                raise LibertyError(f"{where}:{lib.line}: no {k}")
            thresholds[k] = float(a[k])
    span = {e: (thresholds[f"slew_upper_threshold_pct_{e}"] - thresholds[f"slew_lower_threshold_pct_{e}"])
            / 100.0 for e in ("rise", "fall")}
    if any(abs(s * RAMP_PER_SLEW - 1.0) > 1e-9 for s in span.values()):
        raise LibertyError(f"{where}: slew thresholds {span}: OBRIN reads CharLib's ramp index as "
                           f"20-80 % slews only")
    header = LibraryHeader(name=lib.name, delay_model=a.get("delay_model", ""), time_unit="1ns",
                           capacitive_load_unit=(1.0, "pf"), voltage_unit="1V", current_unit="1uA",
                           pulling_resistance_unit="1kohm", leakage_power_unit="1nW",
                           thresholds=thresholds, slew_derate_from_library=1.0, nom_process=1.0,
                           nom_temperature=float(corner.temp_c) if corner else 25.0,
                           nom_voltage=float(corner.vdd) if corner else 1.2, source=where)
    by_upper = {c.upper(): c for c in functions}
    cells = {}
    for g in lib.sub("cell"):
        name = by_upper.get(g.name.upper())
        if name is None:
            continue
        out_pin, function = functions[name]
        pins = {}
        for pg in g.sub("pin"):
            pw = f"{where}:{pg.line}"
            direction = pg.attrs.get("direction", "")
            cap = float(pg.attrs["capacitance"]) * cs if "capacitance" in pg.attrs else None
            pin = Pin(pg.name, direction, function=pg.attrs.get("function"),
                      capacitance=cap if direction == "input" else None)
            for tg in pg.sub("timing"):
                rel = tg.attrs.get("related_pin", "").strip('"')
                tables = {}
                for kind in TABLES:
                    t = tg.one(kind)
                    if t is None:
                        raise LibertyError(f"{where}:{tg.line}: timing from {rel}: no {kind}")
                    tw = f"{where}:{t.line}"
                    i1 = _floats(t.complex["index_1"][0][0], tw) * ts / RAMP_PER_SLEW
                    i2 = _floats(t.complex["index_2"][0][0], tw) * cs
                    vals = np.array([_floats(r, tw) for r in t.complex["values"][0]]) * ts
                    if vals.shape != (i1.size, i2.size):
                        raise LibertyError(f"{tw}: {kind} values {vals.shape} for index {i1.size} x {i2.size}")
                    tables[kind] = Table(i1, i2, vals)
                pin.timing.append(TimingArc(rel, unateness(function, rel), tables))
            pins[pg.name] = pin
        if out_pin not in pins or not pins[out_pin].timing:
            raise LibertyError(f"{where}:{g.line}: cell {g.name}: no timing on {out_pin}")
        cells[name] = Cell(name, float(g.attrs.get("area", 0.0)), pins)
    missing = [c for c in functions if c not in cells]
    if missing:
        raise LibertyError(f"{where}: CharLib's Liberty holds no {', '.join(missing)}")
    return LibraryData("charlib_peer", header, cells, corner)
