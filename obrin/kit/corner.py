"""A simulation corner: MOS and resistor sections, temperature, supply."""
from __future__ import annotations

from dataclasses import dataclass

# Range the kit's models are qualified over; outside it a result is an extrapolation.
TEMP_RANGE_C = (-40.0, 125.0)


@dataclass(frozen=True)
class Corner:
    mos: str = "mos_tt"
    res: str = "res_typ"
    temp_c: float = 27.0
    vdd: float = 1.2

    @property
    def name(self) -> str:
        return f"{self.mos}_{self.res}_{self.temp_c:g}C_{self.vdd:g}V"

    @property
    def extrapolated(self) -> bool:
        return not (TEMP_RANGE_C[0] <= self.temp_c <= TEMP_RANGE_C[1])
