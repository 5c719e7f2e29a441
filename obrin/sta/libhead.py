"""The few library-level Liberty attributes the SDC depends on.

SDC numbers are read in the library's units (OpenSTA checks an SDC
`set_units` against them and warns on a mismatch), and `set_input_transition`
is a slew measured between the library's slew thresholds, scaled by
slew_derate_from_library. Only the header before the first `cell` group is
read.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from .. import ObrinError

_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class LibertyHeaderError(ObrinError):
    pass


@dataclass(frozen=True)
class LibertyHeader:
    path: Path
    name: str
    time_unit: float        # seconds per library time unit
    cap_unit: float         # farads per library capacitance unit
    slew_lower_pct: dict    # edge -> %
    slew_upper_pct: dict
    slew_derate: float

    @property
    def time_unit_name(self) -> str:
        return _unit_name(self.time_unit, "s")

    @property
    def cap_unit_name(self) -> str:
        return _unit_name(self.cap_unit, "F")

    def slew_is_20_80(self) -> bool:
        return (all(self.slew_lower_pct[e] == 20 for e in ("rise", "fall"))
                and all(self.slew_upper_pct[e] == 80 for e in ("rise", "fall"))
                and self.slew_derate == 1.0)


def _unit_name(value: float, base: str) -> str:
    """1e-9, 's' -> 'ns' (SDC set_units spelling; OpenSTA wants a lower-case 'f' in 'fF')."""
    for prefix, scale in _SCALE.items():
        if abs(value / scale - 1) < 1e-9:
            return f"{prefix}{base}"
    raise LibertyHeaderError(f"unit {value:g} {base} is not a power of 1000")


def _strip_comments(text: str) -> str:
    return re.sub(r"/\*.*?\*/", " ", text, flags=re.S)


def read_header(path) -> LibertyHeader:
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as e:
        raise LibertyHeaderError(f"{path}: cannot read Liberty ({e})") from None
    text = _strip_comments(text)
    m = re.search(r"\bcell\s*\(", text)
    head = text[: m.start()] if m else text
    lib = re.search(r"\blibrary\s*\(\s*\"?([^\s\")]+)", head)
    if not lib:
        raise LibertyHeaderError(f"{path}: no library group")

    def attr(name, default=None):
        a = re.search(rf"\b{name}\s*:\s*\"?([^;\"]+?)\"?\s*;", head)
        if a:
            return a.group(1).strip()
        if default is None:
            raise LibertyHeaderError(f"{path}: library attribute '{name}' missing")
        return default

    t = re.fullmatch(r"1\s*([munpf]?)s", attr("time_unit"), flags=re.I)
    if not t:
        raise LibertyHeaderError(f"{path}: time_unit '{attr('time_unit')}' not understood")
    c = re.search(r"\bcapacitive_load_unit\s*\(\s*([0-9.eE+-]+)\s*,\s*([munpf]?)f\s*\)", head, flags=re.I)
    if not c:
        raise LibertyHeaderError(f"{path}: capacitive_load_unit missing or not understood")

    def pct(which, edge):
        v = attr(f"slew_{which}_threshold_pct_{edge}")
        try:
            return float(v)
        except ValueError:
            raise LibertyHeaderError(f"{path}: slew_{which}_threshold_pct_{edge} '{v}'") from None

    return LibertyHeader(
        path=path, name=lib.group(1),
        time_unit=_SCALE[t.group(1).lower()],
        cap_unit=float(c.group(1)) * _SCALE[c.group(2).lower()],
        slew_lower_pct={e: pct("lower", e) for e in ("rise", "fall")},
        slew_upper_pct={e: pct("upper", e) for e in ("rise", "fall")},
        slew_derate=float(attr("slew_derate_from_library", "1")),
    )
