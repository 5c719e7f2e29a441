"""Read Liberty meaning: the library header (units, thresholds, derate,
nominal conditions) and the NLDM timing tables and pin capacitances of cells.

Values are returned in SI (s, F) using the file's own units. Whatever OBRIN
reads is checked as it is read, and what OpenSTA accepts silently (no
delay_model, missing units or thresholds, negative values, a missing
cell_fall) or crashes on (a function naming a pin the cell lacks) is an error
`FILE:LINE: cell C pin P arc R->P ...: value: why`: check_liberty_file runs
every check on every cell before a tool reads the file.

Values a core cell of sg13g2 cannot have are refused too, each against its
range in spec.toml [liberty_ranges] (pin capacitance, delay, transition and
the tables' slew and load index points): a file whose numbers are in a unit
1000 times off its header's (pF under capacitive_load_unit (1, ff), ns under
time_unit "1ps") reads as well-formed and leaves them.
"""
from __future__ import annotations

import math
import re
from functools import lru_cache
from pathlib import Path

import numpy as np

from .model import (TABLE_TYPES, THRESHOLD_NAMES, TIMING_SENSES, Cell, DriverWaveform, Leakage,
                    LibraryData, LibraryHeader, Pin, Table, TimingArc, _split_unit)
from ..spec import load_spec
from .parse import _TOKEN, Group, LibertyError, parse_file, read_text

DIRECTIONS = ("input", "output", "inout", "internal")
CAPACITANCES = ("capacitance", "rise_capacitance", "fall_capacitance", "max_capacitance")
# the arcs whose four NLDM tables OBRIN reads; other timing types (setup,
# hold, ...) carry constraint tables OBRIN does not use
COMBINATIONAL = ("combinational",)
# the groups whose meaning is checked here; any other is read as syntax only
CHECKED_GROUPS = ("library", "cell", "pin", "bus", "timing", "lu_table_template",
                  "normalized_driver_waveform", "leakage_power", *TABLE_TYPES)
_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_\[\]]*")


# a Liberty number as the format writes one (ASCII digits, an optional
# exponent): Python's float() also takes 2_0, full-width digits and "nan",
# which OpenSTA drops as "not a float" (issue 18, item 5)
_NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?\Z", re.ASCII)


def _float(value: str, what: str) -> float:
    try:
        x = float(value)
    except (TypeError, ValueError):
        raise LibertyError(f"{what}: '{value}' is not a number") from None
    if math.isfinite(x) and not _NUMBER.match(value.strip()):
        raise LibertyError(f"{what}: '{value}' is not a number as Liberty writes one (ASCII digits, "
                           f"an optional exponent)")
    if not math.isfinite(x):
        raise LibertyError(f"{what}: '{value}' is not a finite number")
    return x


# spec.toml [liberty_ranges] key -> (its unit in SI, the unit's symbol, whose
# range it is, for messages); issue 18, item 4
_RANGE_KEYS = {
    "pin_capacitance_ff": (1e-15, "F", "an sg13g2 core cell's pin"),
    "delay_ps": (1e-12, "s", "an sg13g2 core cell's delay"),
    "transition_ps": (1e-12, "s", "an sg13g2 core cell's transition"),
    "slew_index_ps": (1e-12, "s", "an input slew of a table"),
    "load_index_ff": (1e-15, "F", "an output load of a table"),
}
# the index variables whose points are range-checked, and their ranges
_INDEX_RANGE = {"input_net_transition": "slew_index_ps",
                "total_output_net_capacitance": "load_index_ff"}
_PREFIXES = ((1.0, ""), (1e-3, "m"), (1e-6, "u"), (1e-9, "n"), (1e-12, "p"), (1e-15, "f"))


@lru_cache(maxsize=None)
def _ranges() -> dict:
    """key -> (min, max) in SI from spec.toml [liberty_ranges]."""
    table = load_spec()["liberty_ranges"]
    return {k: (float(table[k][0]) * s, float(table[k][1]) * s) for k, (s, _, _) in _RANGE_KEYS.items()}


def _eng(x: float, symbol: str) -> str:
    """x (SI) with the largest prefix that keeps it at 1 or more (f the least)."""
    scale, prefix = next(((s, p) for s, p in _PREFIXES if abs(x) >= s), _PREFIXES[-1])
    return f"{x / scale:.4g} {prefix}{symbol}"


def _unit_name(scale: float, symbol: str) -> str | None:
    return next((p + symbol for s, p in _PREFIXES if math.isclose(scale, s, rel_tol=1e-9)), None)


def _time_unit(header: LibraryHeader) -> tuple:
    return header.time_scale, f'time_unit "{header.time_unit}"'


def _cap_unit(header: LibraryHeader) -> tuple:
    value, unit = header.capacitive_load_unit
    return header.cap_scale, f"capacitive_load_unit ({value:g}, {unit})"


def _out_of_range(x: float, unit: tuple, key: str, whose: str | None = None) -> str | None:
    """None if the file's number x, read in unit (scale, its text), lies in
    range `key`; else what a message says of it: value, unit, range, and the
    unit it would be right in, when 1000 times off."""
    scale, unit_text = unit
    _, symbol, default_whose = _RANGE_KEYS[key]
    lo, hi = _ranges()[key]
    si = x * scale
    if lo <= si <= hi:
        return None
    text = (f"{x:g} is {_eng(si, symbol)} under {unit_text}, outside {_eng(lo, symbol)} to "
            f"{_eng(hi, symbol)}, the range of {whose or default_whose} (spec.toml "
            f"[liberty_ranges] {key})")
    for factor in (1e3, 1e-3):
        if lo <= si * factor <= hi:
            real, said = _unit_name(scale * factor, symbol), _unit_name(scale, symbol)
            if real and said:
                text += f": {real} numbers under {'an' if said[0] in 'fnmsF' else 'a'} {said} unit?"
    return text


def _by_name(groups: list, what: str, where: str) -> dict:
    """name -> group; a name defined twice is an error at its second line
    (tools keep the last one without a word)."""
    out = {}
    for g in groups:
        if g.name in out:
            raise LibertyError(f"{where}:{g.line}: {what} {g.name} defined again (first at line "
                               f"{out[g.name].line}); tools keep the last without a word")
        out[g.name] = g
    return out


def _bare_newline(text: str) -> bool:
    """A line break in a string that no '\\' at the line's end continues."""
    return any(not part.rstrip(" \t\r").endswith("\\") for part in text.split("\n")[:-1])


def _string_error(where: str, line: int, opening: str) -> LibertyError:
    """At the line a string opens, with its first line (one line of output)."""
    excerpt = opening.split("\n", 1)[0].rstrip()
    excerpt = excerpt if len(excerpt) <= 40 else excerpt[:40] + "..."
    return LibertyError(f"{where}:{line}: a string opened here does not close on its line: "
                        f"'{excerpt}' (a Liberty string ends on its line; a '\\' at the line's end "
                        f"continues it)")


def _open_string(text: str, where: str) -> None:
    """The string the parser's tokens run past its line, named at the line it
    opens: a '"' left open takes the next string's opening quote for its
    close, and the error surfaces lines later (issue 18, item 6)."""
    pos, line = 0, 1
    while pos < len(text):
        m = _TOKEN.match(text, pos)
        if m is None:
            if text[pos] == '"':
                raise _string_error(where, line, text[pos:])
            return
        tok = m.group()
        if m.lastgroup == "string" and _bare_newline(tok):
            raise _string_error(where, line, tok)
        line += tok.count("\n")
        pos = m.end()


def _strings_on_their_lines(g: Group, where: str) -> None:
    """A file whose open quotes pair up parses; a value holding a bare line
    break is such a string (words hold none)."""
    for name, value in g.attrs.items():
        if _bare_newline(value):
            raise _string_error(where, g.attr_lines[name], '"' + value)
    for name, statements in g.complex.items():
        for args, lines in zip(statements, g.complex_lines[name]):
            for a, line in zip(args, lines):
                if _bare_newline(a):
                    raise _string_error(where, line, '"' + a)
    for a in g.args:
        if _bare_newline(a):
            raise _string_error(where, g.line, '"' + a)
    for sub_group in g.groups:
        _strings_on_their_lines(sub_group, where)


def _parse(path) -> Group:
    """parse_file, with a string left open named at the line it opens."""
    try:
        lib = parse_file(path)
    except LibertyError as e:
        failed = e
    else:
        if not getattr(lib, "strings_checked", False):      # parse_file's groups are cached
            _strings_on_their_lines(lib, str(path))
            lib.strings_checked = True
        return lib
    try:
        text = read_text(Path(path), str(path))
    except (LibertyError, OSError):
        raise failed from None
    _open_string(text, str(path))
    raise failed


def read_library_header(path) -> LibraryHeader:
    """Library-level attributes; every one OBRIN measures or writes with must be present."""
    lib = _parse(path)
    where = str(path)
    a = lib.attrs

    def at(name):
        return f"{where}:{lib.line_of(name)}: library {name}"

    def need(name):
        if name not in a:
            raise LibertyError(f"{where}:{lib.line}: library attribute '{name}' is missing "
                               f"(OpenSTA would use a default without a word)")
        return a[name]

    if "capacitive_load_unit" not in lib.complex:
        raise LibertyError(f"{where}:{lib.line}: library attribute 'capacitive_load_unit' is missing "
                           f"(OpenSTA would use a default without a word)")
    cl = lib.complex["capacitive_load_unit"][0]
    if len(cl) != 2:
        raise LibertyError(f"{at('capacitive_load_unit')} {cl} is not (value, unit)")
    dm = need("delay_model")
    if dm != "table_lookup":
        raise LibertyError(f"{at('delay_model')} = '{dm}': OBRIN reads NLDM tables (table_lookup); "
                           f"OpenSTA drops every arc of another model silently")
    thresholds = {}
    for n in THRESHOLD_NAMES:
        t = _float(need(n), at(n))
        if not 0 < t < 100:
            raise LibertyError(f"{at(n)} = {t:g}: a threshold is a percentage of the swing, "
                               f"strictly between 0 and 100")
        thresholds[n] = t
    for e in ("rise", "fall"):
        lo, hi = (thresholds[f"slew_{k}_threshold_pct_{e}"] for k in ("lower", "upper"))
        if not lo < hi:
            raise LibertyError(f"{at(f'slew_upper_threshold_pct_{e}')} = {hi:g}: not above "
                               f"slew_lower_threshold_pct_{e} = {lo:g}")
    derate = _float(need("slew_derate_from_library"), at("slew_derate_from_library"))
    if not 0 < derate <= 1:
        raise LibertyError(f"{at('slew_derate_from_library')} = {derate:g}: must be in (0, 1] "
                           f"(table slew x derate = measured slew)")
    nom_voltage = _float(need("nom_voltage"), at("nom_voltage"))
    if not nom_voltage > 0:
        raise LibertyError(f"{at('nom_voltage')} = {nom_voltage:g}: must be > 0")
    header = LibraryHeader(
        name=lib.name,
        delay_model=dm,
        time_unit=need("time_unit"),
        capacitive_load_unit=(_float(cl[0], at("capacitive_load_unit")), cl[1]),
        voltage_unit=need("voltage_unit"),
        current_unit=need("current_unit"),
        pulling_resistance_unit=need("pulling_resistance_unit"),
        leakage_power_unit=need("leakage_power_unit"),
        thresholds=thresholds,
        slew_derate_from_library=derate,
        nom_process=_float(need("nom_process"), at("nom_process")),
        nom_temperature=_float(need("nom_temperature"), at("nom_temperature")),
        nom_voltage=nom_voltage,
        source=where,
    )
    for name, base in (("current_unit", "A"), ("pulling_resistance_unit", "ohm"),
                       ("leakage_power_unit", "W")):
        try:
            _split_unit(a[name], base, where)
        except LibertyError as e:
            raise LibertyError(f"{at(name)}: {str(e).removeprefix(where + ': ')}") from None
    doc = a.get("default_operating_conditions")
    if doc is not None and doc not in [g.name for g in lib.sub("operating_conditions")]:
        raise LibertyError(f"{at('default_operating_conditions')} = '{doc}': no operating_conditions "
                           f"group of that name")
    # touch the unit scales so a bad unit is reported here, naming its line
    for name, scale in (("time_unit", "time_scale"), ("capacitive_load_unit", "cap_scale"),
                        ("voltage_unit", "voltage_scale")):
        try:
            if not getattr(header, scale) > 0:
                raise LibertyError("the unit is not > 0")
        except LibertyError as e:
            raise LibertyError(f"{at(name)}: {str(e).removeprefix(where + ': ')}") from None
    return header


def _numbers(args: list, lines: list, what) -> list:
    """Each argument's numbers, as (line, [numbers]); what(line) leads an error."""
    return [(line, [_float(part.strip(), what(line))
                    for part in a.replace("\\", " ").split(",") if part.strip()])
            for a, line in zip(args, lines)]


def _table(group: Group, templates: dict, header: LibraryHeader, where: str, what: str,
           variables_wanted=("input_net_transition", "total_output_net_capacitance"),
           ranged: bool = True) -> Table:
    """One NLDM table (or, with other variables, a table of that template,
    index_2 and values unscaled); what: 'cell C pin P arc R->P' for messages.
    ranged: index points, delays and transitions within spec.toml
    [liberty_ranges] (not for a pad cell's, which the board loads)."""
    tmpl = templates.get(group.name)
    head = f"{where}:{group.line}: {what} {group.kind}"

    def msg(line, text):
        return f"{where}:{line}: {what} {group.kind}: {text}"

    def index(n, variable):
        key = f"index_{n}"
        src = group if key in group.complex else tmpl if tmpl is not None and key in tmpl.complex else None
        if src is None:
            raise LibertyError(f"{head}: no {key} in the table or its template '{group.name}'")
        lines = src.complex_lines[key][0]
        rows = _numbers(src.complex[key][0], lines, lambda ln: msg(ln, key))
        line, v = lines[0], np.array([x for _, row in rows for x in row])
        if v.size == 0:
            raise LibertyError(msg(line, f"{key} is empty"))
        if (v < 0).any():
            raise LibertyError(msg(line, f"{key} value {v[v < 0][0]:g} is negative"))
        bad = np.nonzero(np.diff(v) <= 0)[0]
        if bad.size:
            i = bad[0]
            raise LibertyError(msg(line, f"{key} is not increasing: {v[i]:g} then {v[i + 1]:g} "
                                         f"(entries {i + 1} and {i + 2})"))
        if ranged and variable in _INDEX_RANGE:
            unit = _time_unit(header) if variable == "input_net_transition" else _cap_unit(header)
            # 0, a step input or an unloaded output, is a point a table may start at
            for entry_line, x in ((ln, x) for ln, row in rows for x in row if x != 0):
                out = _out_of_range(x, unit, _INDEX_RANGE[variable])
                if out:
                    raise LibertyError(msg(entry_line, f"{key} value {out}"))
        return v

    if tmpl is None:
        raise LibertyError(f"{head}: table template '{group.name}' is not defined")
    variables = (tmpl.attrs.get("variable_1"), tmpl.attrs.get("variable_2"))
    if variables != tuple(variables_wanted):
        raise LibertyError(f"{head}: template '{group.name}' has variables {variables}; "
                           f"OBRIN reads {' x '.join(variables_wanted)} there")
    if "values" not in group.complex:
        raise LibertyError(f"{head}: no values")
    i1, i2 = index(1, variables[0]), index(2, variables[1])
    rows = _numbers(group.complex["values"][0], group.complex_lines["values"][0],
                    lambda ln: msg(ln, "values"))
    for k, (line, row) in enumerate(rows, 1):
        if len(row) != i2.size:
            raise LibertyError(msg(line, f"values row {k} holds {len(row)} numbers, index_2 "
                                         f"{i2.size}"))
        if group.kind.startswith("cell_") and k <= i1.size:
            # a slow edge into a skewed cell (inv_1 at mos_sf) crosses the
            # output's threshold before the input's: a negative delay, but
            # never one longer than the input's own slew
            neg = [x for x in row if x < -i1[k - 1]]
            why = (f"is negative beyond the row's input slew {i1[k - 1]:g} (the output cannot "
                   f"cross before the input has begun to move; OpenSTA takes it silently)")
        else:
            neg = [x for x in row if x < 0]
            why = "is negative (a transition of this cell is >= 0; OpenSTA takes it silently)"
        if neg:
            raise LibertyError(msg(line, f"values row {k}: {neg[0]:g} {why}"))
        if group.kind.endswith("_transition") and 0 in row:
            raise LibertyError(msg(line, f"values row {k}: a transition of 0"))
        if ranged and group.kind in TABLE_TYPES:
            out = _values_out_of_range(row, k, group.kind, header)
            if out:
                raise LibertyError(msg(line, f"values row {k}: {out}"))
    if len(rows) != i1.size:
        line = rows[-1][0] if rows else group.line
        raise LibertyError(msg(line, f"values hold {len(rows)} rows, index_1 {i1.size}"))
    values = np.array([row for _, row in rows], float)
    i2_scale = header.cap_scale if variables[1] == "total_output_net_capacitance" else 1.0
    return Table(i1 * header.time_scale, i2 * i2_scale, values * header.time_scale)


def _values_out_of_range(row: list, k: int, kind: str, header: LibraryHeader) -> str | None:
    """What a message says of row k's first entry outside its spec.toml
    [liberty_ranges] range (delay or transition), or None. A delay's least
    holds in row 1 only, the table's fastest input slew: at a slow edge a
    skewed cell's output crosses near the input's crossing or before it
    (inv_1 at mos_sf, 2.5 ns), so a later row may hold a delay near 0."""
    delay = kind.startswith("cell_")
    key = "delay_ps" if delay else "transition_ps"
    unit = _time_unit(header)
    lo = _ranges()[key][0]
    for x in row:
        whose = None
        if delay and x * unit[0] < lo:
            if k > 1:
                continue
            whose = "an sg13g2 core cell's delay at a table's fastest input slew"
        out = _out_of_range(x, unit, key, whose)
        if out:
            return out
    return None


def _check_template(g: Group, where: str) -> None:
    """A lu_table_template's index points increase, as a table's do: a table
    giving none of its own is looked up along them (OpenSTA's Warning 1178,
    issue 18, item 6)."""
    for key in ("index_1", "index_2", "index_3"):
        if key not in g.complex:
            continue
        rows = _numbers(g.complex[key][0], g.complex_lines[key][0],
                        lambda ln: f"{where}:{ln}: lu_table_template {g.name} {key}")
        points = [(line, x) for line, row in rows for x in row]
        for i, ((_, a), (line, b)) in enumerate(zip(points, points[1:])):
            if not b > a:
                raise LibertyError(f"{where}:{line}: lu_table_template {g.name}: {key} is not "
                                   f"increasing: {a:g} then {b:g} (entries {i + 1} and {i + 2})")


def _driver_waveforms(lib: Group, templates: dict, header: LibraryHeader, where: str) -> dict:
    """name -> DriverWaveform of every normalized_driver_waveform group: the
    normalized voltages run from 0 to 1 and each row's times increase."""
    out = {}
    for g in lib.sub("normalized_driver_waveform"):
        name = g.attrs.get("driver_waveform_name")
        what = f"normalized_driver_waveform {name or '(no driver_waveform_name)'}"
        if not name:
            raise LibertyError(f"{where}:{g.line}: {what}: no driver_waveform_name")
        if name in out:
            raise LibertyError(f"{where}:{g.line}: {what} defined again; tools keep one without a word")
        t = _table(g, templates, header, where, what, ("input_net_transition", "normalized_voltage"))
        line = g.line_of("index_2")
        if t.index_2[0] != 0.0 or t.index_2[-1] != 1.0:
            raise LibertyError(f"{where}:{line}: {what} index_2 runs {t.index_2[0]:g} to "
                               f"{t.index_2[-1]:g}: normalized voltages span 0 to 1")
        bad = np.nonzero(np.diff(t.values, axis=1) <= 0)
        if bad[0].size:
            k = int(bad[0][0])
            raise LibertyError(f"{where}:{g.line_of('values')}: {what} values row {k + 1}: times do "
                               f"not increase with the voltage (entries {bad[1][0] + 1} and "
                               f"{bad[1][0] + 2})")
        out[name] = DriverWaveform(name, t.index_1, t.index_2, t.values)
    return out


def _check_state(text: str, pin_groups: dict, line: int, where: str, what: str) -> str:
    """A `when` or leakage state: names only pins of the cell."""
    names = _NAME.findall(text)
    if not names:
        raise LibertyError(f"{where}:{line}: {what} '{text}' names no pin")
    for n in names:
        if n not in pin_groups:
            raise LibertyError(f"{where}:{line}: {what} '{text}' names '{n}', which is no pin "
                               f"of the cell (pins {', '.join(pin_groups)})")
    return text


def _cell(cg: Group, templates: dict, header: LibraryHeader, where: str) -> Cell:
    cw = f"cell {cg.name}"

    def twice(g: Group, what: str):
        if g.twice:
            name, first, line = g.twice[0]
            raise LibertyError(f"{where}:{line}: {what}: '{name}' given again (first at line "
                               f"{first}); tools keep one of them without a word")

    twice(cg, cw)
    pin_groups = _by_name(cg.sub("pin") + _bus_members(cg, cw, where), f"{cw}: pin", where)
    # a bus is named as a whole too (related_pin : "A_ADDR")
    bus_names = {bg.name: bg for bg in cg.sub("bus")}
    for pg in pin_groups.values():
        pw = f"{cw} pin {pg.name}"
        twice(pg, pw)
        direction = pg.attrs.get("direction")
        if direction is None:
            raise LibertyError(f"{where}:{pg.line}: {pw}: no direction (one of {', '.join(DIRECTIONS)})")
        if direction not in DIRECTIONS:
            raise LibertyError(f"{where}:{pg.line_of('direction')}: {pw}: direction '{direction}' "
                               f"is not one of {', '.join(DIRECTIONS)}")
    # names a function may use: the cell's pins and its ff/latch state variables
    state = {a for kind in ("ff", "latch", "ff_bank", "latch_bank") for g in cg.sub(kind) for a in g.args}
    sequential = bool(state) or bool(cg.sub("statetable"))
    # a pad cell's pins and tables face the board (loads of pF to nF, delays
    # to us in the kit's sg13g2_io files): outside the core cells' ranges
    pad_cell = cg.attrs.get("pad_cell") == "true" or any(
        pg.attrs.get("is_pad") == "true" for pg in pin_groups.values())
    pins = {}
    for pg in pin_groups.values():
        pw = f"{cw} pin {pg.name}"
        direction = pg.attrs["direction"]
        # a pad's pin (is_pad, or any pin of a pad_cell) is loaded by the board
        # and the package: there the format's default 0 is meant
        pad = pg.attrs.get("is_pad") == "true" or cg.attrs.get("pad_cell") == "true"
        if direction in ("input", "inout") and "capacitance" not in pg.attrs \
                and not getattr(pg, "bus_covered", False) and not pad:
            raise LibertyError(f"{where}:{pg.line}: {pw}: an {direction} without capacitance "
                               f"(OpenSTA would take 0 fF without a word)")
        cap = {}
        for k in CAPACITANCES:
            if k not in pg.attrs:
                cap[k] = None
                continue
            c = _float(pg.attrs[k], f"{where}:{pg.line_of(k)}: {pw} {k}")
            if c < 0 or (k == "max_capacitance" and c == 0):
                raise LibertyError(f"{where}:{pg.line_of(k)}: {pw} {k} = {c:g}: must be "
                                   f"{'> 0' if k == 'max_capacitance' else '>= 0'}")
            # a pin's own C (max_capacitance is a load the pin may drive); 0 is
            # read as it is (the kit's sram macros give their outputs 0)
            if k != "max_capacitance" and c != 0 and not pad_cell:
                out = _out_of_range(c, _cap_unit(header), "pin_capacitance_ff")
                if out:
                    raise LibertyError(f"{where}:{pg.line_of(k)}: {pw} {k} = {out}")
            cap[k] = c * header.cap_scale
        for k in ("min_capacitance", "max_transition"):
            if k in pg.attrs:
                v = _float(pg.attrs[k], f"{where}:{pg.line_of(k)}: {pw} {k}")
                if v < 0 or (k == "max_transition" and v == 0):
                    raise LibertyError(f"{where}:{pg.line_of(k)}: {pw} {k} = {v:g}: must be "
                                       f"{'> 0' if k == 'max_transition' else '>= 0'}")
                cap[k] = v * (header.time_scale if k == "max_transition" else header.cap_scale)
        if cap.get("min_capacitance") is not None and cap.get("max_capacitance") is not None \
                and cap["min_capacitance"] > cap["max_capacitance"]:
            raise LibertyError(f"{where}:{pg.line_of('min_capacitance')}: {pw} min_capacitance "
                               f"{cap['min_capacitance'] / header.cap_scale:g} is above max_capacitance "
                               f"{cap['max_capacitance'] / header.cap_scale:g}")
        for edge in ("rise", "fall"):
            k = f"{edge}_capacitance_range"
            if k not in pg.complex:
                continue
            line = pg.line_of(k)
            args = pg.complex[k][0]
            if len(pg.complex[k]) > 1 or len(args) != 2:
                raise LibertyError(f"{where}:{line}: {pw} {k}: one (min, max) pair")
            lo, hi = (_float(a, f"{where}:{line}: {pw} {k}") for a in args)
            if not 0 <= lo <= hi:
                raise LibertyError(f"{where}:{line}: {pw} {k} ({lo:g}, {hi:g}): needs 0 <= min <= max")
            c = cap.get(f"{edge}_capacitance")
            if c is not None and not lo * header.cap_scale * (1 - 1e-6) <= c <= hi * header.cap_scale * (1 + 1e-6):
                raise LibertyError(f"{where}:{line}: {pw} {k} ({lo:g}, {hi:g}) does not hold "
                                   f"{edge}_capacitance {c / header.cap_scale:g}")
            cap[k] = (lo * header.cap_scale, hi * header.cap_scale)
        function = pg.attrs.get("function")
        if function is not None:
            for n in _NAME.findall(function):
                if n not in pin_groups and n not in state:
                    raise LibertyError(f"{where}:{pg.line_of('function')}: {pw} function '{function}' "
                                       f"names '{n}', which is no pin of the cell (pins "
                                       f"{', '.join(pin_groups)}); OpenSTA crashes on it")
                if n in pin_groups and pin_groups[n].attrs["direction"] not in ("input", "inout"):
                    raise LibertyError(f"{where}:{pg.line_of('function')}: {pw} function '{function}' "
                                       f"reads pin '{n}', which is an "
                                       f"{pin_groups[n].attrs.get('direction')}, not an input")
        pin = Pin(pg.name, direction, function, **cap)
        arcs = {}
        for tg in pg.sub("timing"):
            rp = tg.attrs.get("related_pin")
            if rp is None:
                raise LibertyError(f"{where}:{tg.line}: {pw}: timing group has no related_pin")
            aw = f"{pw} arc {rp}->{pg.name}"
            twice(tg, aw)
            if not rp.split():
                raise LibertyError(f"{where}:{tg.line_of('related_pin')}: {pw}: related_pin is empty")
            for r in rp.split():
                if r not in pin_groups and r not in bus_names:
                    raise LibertyError(f"{where}:{tg.line_of('related_pin')}: {aw}: related_pin "
                                       f"'{r}' is no pin of the cell (pins {', '.join(pin_groups)})")
                rg = pin_groups.get(r) or bus_names[r]
                if rg.attrs.get("direction") not in ("input", "inout"):
                    raise LibertyError(f"{where}:{tg.line_of('related_pin')}: {aw}: related_pin "
                                       f"'{r}' is an {rg.attrs['direction']}, not an input")
            sense = tg.attrs.get("timing_sense", "")
            ttype = tg.attrs.get("timing_type", "combinational")
            if sense and sense not in TIMING_SENSES:
                raise LibertyError(f"{where}:{tg.line_of('timing_sense')}: {aw}: timing_sense "
                                   f"'{sense}' is not one of {', '.join(TIMING_SENSES)}")
            when = tg.attrs.get("when")
            if when is not None:
                _check_state(when, pin_groups, tg.line_of("when"), where, f"{aw}: when")
            key = (rp, ttype, when)
            if key in arcs:
                state = f" when {when}" if when else ""
                raise LibertyError(f"{where}:{tg.line}: {aw}: a second {ttype} arc from {rp}{state} "
                                   f"(first at line {arcs[key]}); OBRIN would read only one")
            arcs[key] = tg.line
            tables = {}
            for kind in TABLE_TYPES:
                found = tg.sub(kind)
                if len(found) > 1:
                    raise LibertyError(f"{where}:{found[1].line}: {aw}: {kind} given again (first "
                                       f"at line {found[0].line})")
                if found:
                    tables[kind] = _table(found[0], templates, header, where, aw, ranged=not pad_cell)
            missing = [k for k in TABLE_TYPES if k not in tables]
            if ttype in COMBINATIONAL and missing:
                raise LibertyError(f"{where}:{tg.line}: {aw}: no {', '.join(missing)} table "
                                   f"(a combinational arc needs all of {', '.join(TABLE_TYPES)}; "
                                   f"OpenSTA would time that edge as 0 without a word)")
            if not sense and ttype in COMBINATIONAL:
                # left out, the format lets the function decide (no function: non_unate)
                sense = _sense_of(function, rp, where, tg.line, aw)
            pin.timing.append(TimingArc(rp, sense, tables, ttype, when, tg.attrs.get("sdf_cond")))
        if direction == "input" and any(t.timing_type in COMBINATIONAL for t in pin.timing):
            raise LibertyError(f"{where}:{pg.line}: {pw}: an input pin with a combinational arc "
                               f"(delay arcs end on outputs)")
        _check_logic(pg, pin, pin_groups, sequential, where, pw)
        pins[pg.name] = pin
    area = float("nan")
    if "area" in cg.attrs:
        area = _float(cg.attrs["area"], f"{where}:{cg.line_of('area')}: {cw} area")
        if area < 0:
            raise LibertyError(f"{where}:{cg.line_of('area')}: {cw} area = {area:g}: must be >= 0")
    cell = Cell(cg.name, area, pins, footprint=cg.attrs.get("cell_footprint"))
    ps = _split_unit(header.leakage_power_unit, "W", where)
    if "cell_leakage_power" in cg.attrs:
        v = _float(cg.attrs["cell_leakage_power"], f"{where}:{cg.line_of('cell_leakage_power')}: "
                   f"{cw} cell_leakage_power")
        if v < 0:
            raise LibertyError(f"{where}:{cg.line_of('cell_leakage_power')}: {cw} cell_leakage_power "
                               f"= {v:g}: must be >= 0")
        cell.cell_leakage_power = v * ps
    states = {}
    for lg in cg.sub("leakage_power"):
        lw = f"{cw} leakage_power"
        if "value" not in lg.attrs:
            raise LibertyError(f"{where}:{lg.line}: {lw}: no value")
        v = _float(lg.attrs["value"], f"{where}:{lg.line_of('value')}: {lw} value")
        if v < 0:
            raise LibertyError(f"{where}:{lg.line_of('value')}: {lw} value = {v:g}: must be >= 0")
        when = lg.attrs.get("when")
        if when is not None:
            _check_state(when, pin_groups, lg.line_of("when"), where, f"{lw} when")
        # one group a state and supply (related_pg_pin); without when, the cell's in any state
        key = (when, lg.attrs.get("related_pg_pin"))
        if key in states:
            state = f"when '{when}'" if when is not None else "without when (the cell's in any state)"
            pg_pin = f" of {key[1]}" if key[1] else ""
            raise LibertyError(f"{where}:{lg.line}: {lw}{pg_pin} {state} given again (first at line "
                               f"{states[key]})")
        states[key] = lg.line
        cell.leakage.append(Leakage(when, v * ps))
    for edge in ("rise", "fall"):
        cell.__setattr__(f"driver_waveform_{edge}", cg.attrs.get(f"driver_waveform_{edge}"))
    return cell


def _bus_members(cg: Group, cw: str, where: str) -> list:
    """The pin groups inside a cell's bus groups, read as pins: each takes the
    bus's direction where it gives none; a member naming a range of bits
    (A_ADDR[9:0]) or one in a bus that has a capacitance needs none of its
    own. A bus must give a direction and a bus_type."""
    out = []
    for bg in cg.sub("bus"):
        bw = f"{cw} bus {bg.name}"
        for k in ("direction", "bus_type"):
            if k not in bg.attrs:
                raise LibertyError(f"{where}:{bg.line}: {bw}: no {k}")
        for pg in bg.sub("pin"):
            if not pg.name.startswith(bg.name + "["):
                raise LibertyError(f"{where}:{pg.line}: {bw}: member pin '{pg.name}' is not a bit "
                                   f"of {bg.name} ({bg.name}[i] or {bg.name}[i:j])")
            pg.attrs.setdefault("direction", bg.attrs["direction"])
            pg.bus_covered = "capacitance" in bg.attrs or ":" in pg.name
            out.append(pg)
    return out


def _sense_of(function, related: str, where: str, line: int, aw: str) -> str:
    """The timing_sense an arc leaves out, from its output's function."""
    from .logic import LogicError, unateness
    if function is None:
        return "non_unate"
    senses = set()
    for r in related.split():
        try:
            senses.add(unateness(function, r))
        except LogicError as e:
            raise LibertyError(f"{where}:{line}: {aw}: no timing_sense, and the function that "
                               f"would give it does not read: {e}") from None
    return senses.pop() if len(senses) == 1 else "non_unate"


def _check_logic(pg: Group, pin: Pin, pin_groups: dict, sequential: bool, where: str, pw: str) -> None:
    """A combinational output: its function, and an arc from each pin it
    reads and from no other (a misspelt timing group loses arcs silently)."""
    if sequential or pin.direction != "output":
        return
    arcs = {r for t in pin.timing if t.timing_type in COMBINATIONAL for r in t.related_pin.split()}
    if pin.function is None:
        if arcs:
            raise LibertyError(f"{where}:{pg.line}: {pw}: an output with arcs from "
                               f"{', '.join(sorted(arcs))} but no function (Yosys needs it)")
        return
    reads = {n for n in _NAME.findall(pin.function) if n in pin_groups}
    line = pg.line_of("function")
    if reads - arcs:
        raise LibertyError(f"{where}:{line}: {pw}: function '{pin.function}' reads "
                           f"{', '.join(sorted(reads - arcs))} but the pin has no combinational arc "
                           f"from it (OpenSTA would time no path through it)")
    if arcs - reads:
        raise LibertyError(f"{where}:{line}: {pw}: combinational arc from "
                           f"{', '.join(sorted(arcs - reads))}, which function '{pin.function}' "
                           f"does not read")


def read_liberty_tables(path, cells=None) -> LibraryData:
    """Cells of a Liberty file (all, or the names in `cells`): pins, directions,
    functions, capacitances (F) and combinational NLDM tables (s, F), each
    checked as it is read."""
    path = Path(path)
    header = read_library_header(path)
    lib = _parse(path)
    where = str(path)
    templates = _by_name(lib.sub("lu_table_template"), "lu_table_template", where)
    for g in templates.values():
        _check_template(g, where)
    wanted = None if cells is None else list(cells)
    groups = _by_name(lib.sub("cell"), "cell", where)
    waves = _driver_waveforms(lib, templates, header, where)
    found = {name: _cell(cg, templates, header, where) for name, cg in groups.items()
             if wanted is None or name in wanted}
    for name, cell in found.items():
        for edge in ("rise", "fall"):
            wf = getattr(cell, f"driver_waveform_{edge}")
            if wf is not None and wf not in waves:
                cg = groups[name]
                raise LibertyError(f"{where}:{cg.line_of(f'driver_waveform_{edge}')}: cell {name} "
                                   f"driver_waveform_{edge} '{wf}': no normalized_driver_waveform "
                                   f"of that name (defined: {', '.join(waves) or 'none'})")
    if wanted is not None:
        missing = [c for c in wanted if c not in found]
        if missing:
            raise LibertyError(f"{where}:{lib.line}: no cell {', '.join(missing)}")
        found = {c: found[c] for c in wanted}
    return LibraryData(lib.name, header, found, driver_waveforms=waves)


def check_liberty_file(path) -> LibraryData:
    """Every check on every cell: call before a tool reads the file (OpenSTA
    crashes on some faults and takes others silently)."""
    return read_liberty_tables(path)
