"""rppd (unsilicided p+ poly) R and body C, measured by ngspice at the corner.

The kit's model (cornerRES, r3_cmc) sets sheet R, end R and temperature
coefficients; rather than re-deriving them, OBRIN asks ngspice for the
resistance of the exact w/l at the corner's temperature and for the body
capacitance, which the model lumps in two equal halves at the ends.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from ..spice.run import SpiceRunError, header, run_deck, template


@dataclass(frozen=True)
class RppdValues:
    w_um: float
    l_um: float
    r_ohm: float
    c_body: float   # F, total; half at each end

    @property
    def c_end(self) -> float:
        return 0.5 * self.c_body


def measure_rppd(kit, corner, w_um: float, l_um: float, run_dir: Path) -> RppdValues:
    name = f"rppd_w{w_um:g}_l{l_um:g}"
    meas = f"{name}.txt"
    deck = template("rppd.sp").substitute(
        header=header(f"rppd R and C, {corner.name}", corner), w_um=f"{w_um:g}",
        l_um=f"{l_um:g}", meas=meas)
    run = run_deck(kit, run_dir, name, deck, meas=[meas])
    m = run.tables[meas]
    if not (m.get("r_ohm", 0) > 0 and m.get("c_body", 0) > 0):
        raise SpiceRunError(f"run '{name}' in {run_dir}: rppd values {m} are not positive")
    return RppdValues(w_um, l_um, m["r_ohm"], m["c_body"])
