"""A simulation corner: MOS and resistor sections, temperature, supply.

A part of a corner library leaves out the section its models do not read
(obrin.library.store): the cells' part has no resistor section (res None),
the rppd's part no MOS section and no supply (mos and vdd None).

netlist: the cells' SPICE file a deck includes in place of the kit's
schematic netlist (the cells extracted from the kit's layout,
obrin.layout.extract); None: the kit's own."""
from __future__ import annotations

from dataclasses import dataclass

# Range the kit's models are qualified over; outside it a result is an extrapolation.
TEMP_RANGE_C = (-40.0, 125.0)


@dataclass(frozen=True)
class Corner:
    mos: str | None = "mos_tt"
    res: str | None = "res_typ"
    temp_c: float = 27.0
    vdd: float | None = 1.2
    netlist: str | None = None

    @property
    def name(self) -> str:
        parts = [x for x in (self.mos, self.res) if x is not None] + [f"{self.temp_c:g}C"]
        parts += [f"{self.vdd:g}V"] if self.vdd is not None else []
        return "_".join(parts + (["extracted"] if self.netlist else []))

    @property
    def extrapolated(self) -> bool:
        return not (TEMP_RANGE_C[0] <= self.temp_c <= TEMP_RANGE_C[1])
