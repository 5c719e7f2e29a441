"""The few library-level Liberty attributes the SDC depends on.

SDC numbers are read in the library's units (OpenSTA checks an SDC
`set_units` against them and warns on a mismatch), and `set_input_transition`
is a slew measured between the library's slew thresholds, scaled by
slew_derate_from_library.
"""
from __future__ import annotations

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


def read_header(path) -> LibertyHeader:
    """The SDC's view of a Liberty header, from OBRIN's one Liberty header reader."""
    from ..liberty.reader import read_library_header
    h = read_library_header(path)
    return LibertyHeader(
        path=Path(path), name=h.name, time_unit=h.time_scale, cap_unit=h.cap_scale,
        slew_lower_pct={e: h.thresholds[f"slew_lower_threshold_pct_{e}"] for e in ("rise", "fall")},
        slew_upper_pct={e: h.thresholds[f"slew_upper_threshold_pct_{e}"] for e in ("rise", "fall")},
        slew_derate=h.slew_derate_from_library)
