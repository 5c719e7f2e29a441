"""Read Liberty meaning: the library header (units, thresholds, derate,
nominal conditions) and the NLDM timing tables and pin capacitances of cells.

Values are returned in SI (s, F) using the file's own units.
"""
from __future__ import annotations

from pathlib import Path

import numpy as np

from .model import (TABLE_TYPES, THRESHOLD_NAMES, Cell, LibraryData, LibraryHeader, Pin, Table,
                    TimingArc)
from .parse import Group, LibertyError, parse_file


def _float(value: str, what: str) -> float:
    try:
        return float(value)
    except (TypeError, ValueError):
        raise LibertyError(f"{what}: '{value}' is not a number") from None


def read_library_header(path) -> LibraryHeader:
    """Library-level attributes; every one OBRIN measures or writes with must be present."""
    lib = parse_file(path)
    where = str(path)
    a = lib.attrs

    def need(name):
        if name not in a:
            raise LibertyError(f"{where}: library attribute '{name}' is missing")
        return a[name]

    if "capacitive_load_unit" not in lib.complex:
        raise LibertyError(f"{where}: library attribute 'capacitive_load_unit' is missing")
    cl = lib.complex["capacitive_load_unit"][0]
    if len(cl) != 2:
        raise LibertyError(f"{where}: capacitive_load_unit {cl} is not (value, unit)")
    header = LibraryHeader(
        name=lib.name,
        delay_model=need("delay_model"),
        time_unit=need("time_unit"),
        capacitive_load_unit=(_float(cl[0], f"{where}: capacitive_load_unit"), cl[1]),
        voltage_unit=need("voltage_unit"),
        current_unit=need("current_unit"),
        pulling_resistance_unit=need("pulling_resistance_unit"),
        leakage_power_unit=need("leakage_power_unit"),
        thresholds={n: _float(need(n), f"{where}: {n}") for n in THRESHOLD_NAMES},
        slew_derate_from_library=_float(need("slew_derate_from_library"),
                                        f"{where}: slew_derate_from_library"),
        nom_process=_float(need("nom_process"), f"{where}: nom_process"),
        nom_temperature=_float(need("nom_temperature"), f"{where}: nom_temperature"),
        nom_voltage=_float(need("nom_voltage"), f"{where}: nom_voltage"),
        source=where,
    )
    # touch the unit scales so a bad unit is reported here, naming the file
    header.time_scale, header.cap_scale, header.voltage_scale
    return header


def _numbers(args: list, what: str) -> np.ndarray:
    out = []
    for a in args:
        for part in a.replace("\\", " ").split(","):
            if part.strip():
                out.append(_float(part.strip(), what))
    return np.array(out)


def _table(group: Group, templates: dict, header: LibraryHeader, where: str) -> Table:
    tmpl = templates.get(group.name)
    what = f"{where} {group.kind} line {group.line}"

    def index(n):
        key = f"index_{n}"
        if key in group.complex:
            return _numbers(group.complex[key][0], what)
        if tmpl is not None and key in tmpl.complex:
            return _numbers(tmpl.complex[key][0], what)
        raise LibertyError(f"{what}: no {key} in the table or its template '{group.name}'")

    if tmpl is None and group.name not in ("scalar",):
        raise LibertyError(f"{what}: table template '{group.name}' is not defined")
    if tmpl is not None:
        variables = (tmpl.attrs.get("variable_1"), tmpl.attrs.get("variable_2"))
        if variables != ("input_net_transition", "total_output_net_capacitance"):
            raise LibertyError(f"{what}: template '{group.name}' has variables {variables}; "
                               f"OBRIN reads input_net_transition x total_output_net_capacitance")
    if "values" not in group.complex:
        raise LibertyError(f"{what}: no values")
    rows = [_numbers([r], what) for r in group.complex["values"][0]]
    i1, i2 = index(1), index(2)
    values = np.array(rows)
    if values.shape != (i1.size, i2.size):
        raise LibertyError(f"{what}: values are {values.shape}, indexes {i1.size} x {i2.size}")
    return Table(i1 * header.time_scale, i2 * header.cap_scale, values * header.time_scale)


def read_liberty_tables(path, cells=None) -> LibraryData:
    """Cells of a Liberty file (all, or the names in `cells`): pins, directions,
    functions, capacitances (F) and combinational NLDM tables (s, F)."""
    path = Path(path)
    header = read_library_header(path)
    lib = parse_file(path)
    where = str(path)
    templates = {g.name: g for g in lib.sub("lu_table_template")}
    wanted = None if cells is None else list(cells)
    found = {}
    for cg in lib.sub("cell"):
        if wanted is not None and cg.name not in wanted:
            continue
        cw = f"{where}: cell {cg.name}"
        pins = {}
        for pg in cg.sub("pin"):
            pw = f"{cw} pin {pg.name}"
            cap = {k: (_float(pg.attrs[k], f"{pw} {k}") * header.cap_scale if k in pg.attrs else None)
                   for k in ("capacitance", "rise_capacitance", "fall_capacitance", "max_capacitance")}
            pin = Pin(pg.name, pg.attrs.get("direction", ""), pg.attrs.get("function"), **cap)
            for tg in pg.sub("timing"):
                rp = tg.attrs.get("related_pin")
                if rp is None:
                    raise LibertyError(f"{pw}: timing group at line {tg.line} has no related_pin")
                tables = {}
                for kind in TABLE_TYPES:
                    g = tg.one(kind)
                    if g is not None:
                        tables[kind] = _table(g, templates, header, f"{pw} arc {rp}")
                pin.timing.append(TimingArc(rp, tg.attrs.get("timing_sense", ""), tables,
                                            tg.attrs.get("timing_type", "combinational")))
            pins[pg.name] = pin
        area = _float(cg.attrs["area"], f"{cw} area") if "area" in cg.attrs else float("nan")
        found[cg.name] = Cell(cg.name, area, pins)
    if wanted is not None:
        missing = [c for c in wanted if c not in found]
        if missing:
            raise LibertyError(f"{where}: no cell {', '.join(missing)}")
        found = {c: found[c] for c in wanted}
    return LibraryData(lib.name, header, found)
