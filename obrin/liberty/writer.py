"""Write an NLDM Liberty library from LibraryData (SI in, library units out).

The header's units, thresholds and slew derate are the ones the data was
measured with (read from the shipped library); nominal conditions and the
operating_conditions group are the corner of the runs.
"""
from __future__ import annotations

import re
import textwrap
from pathlib import Path

import numpy as np

from .model import TABLE_TYPES, THRESHOLD_NAMES, LibraryData, Table, _split_unit
from .parse import LibertyError
from ..files import write_whole


def _g(x: float) -> str:
    return f"{float(x):.6g}"


def _row(values) -> str:
    return ", ".join(_g(v) for v in values)


def liberty_name(text: str) -> str:
    """A name Liberty readers take unquoted: letters, digits and underscores;
    a minus sign before a digit as `m`, a decimal point as `p`, as the kit
    names its files (sg13g2_stdcell_fast_1p32V_m40C.lib)."""
    return re.sub(r"[^A-Za-z0-9_]", "_", re.sub(r"-(?=\d)", "m", text).replace(".", "p"))


def _templates(libdata: LibraryData) -> dict:
    """One lu_table_template per distinct index shape and values: (i1, i2) -> name."""
    names = {}
    for cell in libdata.cells.values():
        for pin in cell.outputs:
            for arc in pin.timing:
                for t in arc.tables.values():
                    key = (tuple(t.index_1), tuple(t.index_2))
                    if key not in names:
                        names[key] = (f"obrin_delay_{t.index_1.size}x{t.index_2.size}_"
                                      f"{len(names) + 1}")
    return names


def _waveform_templates(libdata: LibraryData) -> dict:
    """One template per distinct driver waveform index: (i1, i2) -> name."""
    names = {}
    for wf in libdata.driver_waveforms.values():
        key = (tuple(wf.index_1), tuple(wf.index_2))
        if key not in names:
            names[key] = f"obrin_driver_waveform_{wf.index_1.size}x{wf.index_2.size}_{len(names) + 1}"
    return names


def _values(w, rows, indent: str) -> None:
    w(f"{indent}values ( \\")
    w(f"{indent}  " + f", \\\n{indent}  ".join(rows) + " \\")
    w(f"{indent});")


def liberty_text(libdata: LibraryData, comment: str = "") -> str:
    h = libdata.header
    ts, cs, vs = h.time_scale, h.cap_scale, h.voltage_scale
    ps = _split_unit(h.leakage_power_unit, "W", h.source)
    comment = "\n".join(c for c in (comment, libdata.comment) if c)
    corner = libdata.corner
    if corner is not None:
        nom_t, nom_v = corner.temp_c, corner.vdd
        cond = liberty_name(corner.name)
    else:
        nom_t, nom_v = h.nom_temperature, h.nom_voltage * vs
        cond = liberty_name(f"{libdata.name}_nom")
    out = []
    w = out.append
    if comment:
        paras = [textwrap.fill(p, 96) for p in comment.replace("*/", "* /").split("\n")]
        w("/* " + "\n\n".join(paras).replace("\n", "\n   ") + " */")
    w(f"library ({liberty_name(libdata.name)}) {{")
    w("  delay_model : table_lookup;")
    w(f'  time_unit : "{h.time_unit}";')
    w(f'  voltage_unit : "{h.voltage_unit}";')
    w(f'  current_unit : "{h.current_unit}";')
    w(f'  pulling_resistance_unit : "{h.pulling_resistance_unit}";')
    w(f'  leakage_power_unit : "{h.leakage_power_unit}";')
    w(f"  capacitive_load_unit ({_g(h.capacitive_load_unit[0])}, {h.capacitive_load_unit[1]});")
    for n in THRESHOLD_NAMES:
        w(f"  {n} : {_g(h.thresholds[n])};")
    w(f"  slew_derate_from_library : {_g(h.slew_derate_from_library)};")
    w(f"  nom_process : {_g(h.nom_process)};")
    w(f"  nom_temperature : {_g(nom_t)};")
    w(f"  nom_voltage : {_g(nom_v / vs)};")
    w(f"  operating_conditions ({cond}) {{")
    w(f"    process : {_g(h.nom_process)};")
    w(f"    temperature : {_g(nom_t)};")
    w(f"    voltage : {_g(nom_v / vs)};")
    w("  }")
    w(f"  default_operating_conditions : {cond};")
    templates = _templates(libdata)
    for (i1, i2), name in templates.items():
        w(f"  lu_table_template ({name}) {{")
        w("    variable_1 : input_net_transition;")
        w("    variable_2 : total_output_net_capacitance;")
        w(f'    index_1 ("{_row(np.array(i1) / ts)}");')
        w(f'    index_2 ("{_row(np.array(i2) / cs)}");')
        w("  }")
    wtemplates = _waveform_templates(libdata)
    for (i1, i2), name in wtemplates.items():
        w(f"  lu_table_template ({name}) {{")
        w("    variable_1 : input_net_transition;")
        w("    variable_2 : normalized_voltage;")
        w(f'    index_1 ("{_row(np.array(i1) / ts)}");')
        w(f'    index_2 ("{_row(i2)}");')
        w("  }")
    for wf in libdata.driver_waveforms.values():
        w(f"  normalized_driver_waveform ({wtemplates[(tuple(wf.index_1), tuple(wf.index_2))]}) {{")
        w(f'    driver_waveform_name : "{wf.name}";')
        w(f'    index_1 ("{_row(wf.index_1 / ts)}");')
        w(f'    index_2 ("{_row(wf.index_2)}");')
        _values(w, [f'"{_row(r / ts)}"' for r in wf.values], "    ")
        w("  }")
    for cell in libdata.cells.values():
        w(f"  cell ({cell.name}) {{")
        if not np.isfinite(cell.area):
            raise LibertyError(f"cell {cell.name}: no area to write")
        w(f"    area : {_g(cell.area)};")
        if cell.footprint:
            w(f'    cell_footprint : "{cell.footprint}";')
        for edge in ("rise", "fall"):
            name = getattr(cell, f"driver_waveform_{edge}")
            if name is not None:
                if name not in libdata.driver_waveforms:
                    raise LibertyError(f"cell {cell.name}: driver_waveform_{edge} '{name}' is not "
                                       f"among the library's driver waveforms")
                w(f'    driver_waveform_{edge} : "{name}";')
        if cell.cell_leakage_power is not None:
            w(f"    cell_leakage_power : {_g(cell.cell_leakage_power / ps)};")
        for lk in cell.leakage:
            w("    leakage_power () {")
            if lk.when is not None:          # none: the cell's leakage in any state
                w(f'      when : "{lk.when}";')
            w(f"      value : {_g(lk.value / ps)};")
            w("    }")
        for pin in cell.pins.values():
            w(f"    pin ({pin.name}) {{")
            w(f"      direction : {pin.direction};")
            if pin.direction == "input":
                for k in ("capacitance", "rise_capacitance", "fall_capacitance"):
                    v = getattr(pin, k)
                    if v is None:
                        raise LibertyError(f"cell {cell.name} pin {pin.name}: no {k} to write")
                    w(f"      {k} : {_g(v / cs)};")
                for edge in ("rise", "fall"):
                    rng = getattr(pin, f"{edge}_capacitance_range")
                    if rng is not None:
                        w(f"      {edge}_capacitance_range ({_g(rng[0] / cs)}, {_g(rng[1] / cs)});")
            if pin.function:
                w(f'      function : "{pin.function}";')
            if pin.max_transition is not None:
                w(f"      max_transition : {_g(pin.max_transition / ts)};")
            if pin.min_capacitance is not None:
                w(f"      min_capacitance : {_g(pin.min_capacitance / cs)};")
            if pin.max_capacitance is not None:
                w(f"      max_capacitance : {_g(pin.max_capacitance / cs)};")
            for arc in pin.timing:
                w("      timing () {")
                w(f'        related_pin : "{arc.related_pin}";')
                w(f"        timing_sense : {arc.timing_sense};")
                w(f"        timing_type : {arc.timing_type};")
                if arc.when:
                    w(f'        when : "{arc.when}";')
                if arc.sdf_cond:
                    w(f'        sdf_cond : "{arc.sdf_cond}";')
                for kind in TABLE_TYPES:
                    t: Table = arc.tables.get(kind)
                    if t is None:
                        raise LibertyError(f"cell {cell.name} arc {arc.related_pin}->{pin.name}: "
                                           f"no {kind} table")
                    name = templates[(tuple(t.index_1), tuple(t.index_2))]
                    w(f"        {kind} ({name}) {{")
                    w(f'          index_1 ("{_row(t.index_1 / ts)}");')
                    w(f'          index_2 ("{_row(t.index_2 / cs)}");')
                    _values(w, [f'"{_row(r / ts)}"' for r in t.values], "          ")
                    w("        }")
                w("      }")
            w("    }")
        w("  }")
    w("}")
    return "\n".join(out) + "\n"


def write_liberty(libdata: LibraryData, path, comment: str = "") -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    write_whole(path, liberty_text(libdata, comment))
    return path
