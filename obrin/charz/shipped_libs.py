"""The kit's shipped Liberty files OBRIN compares with, one per corner the
kit ships tables for, and each one's conditions as a corner."""
from __future__ import annotations

# the kit's shipped libraries at its three supplies' nominal conditions,
# with the MOS section of each
SHIPPED = {"typ": ("sg13g2_stdcell_typ_1p20V_25C", "mos_tt"),
           "slow": ("sg13g2_stdcell_slow_1p08V_125C", "mos_ss"),
           "fast": ("sg13g2_stdcell_fast_1p32V_m40C", "mos_ff")}


def shipped_corner(kit, which: str):
    """The shipped library's conditions as a corner: its MOS section (the
    spec's paired RES section: no cell reads it) at its header's nominal
    temperature and supply."""
    from ..kit.corner import Corner
    from ..liberty.reader import read_library_header
    from ..spec import res_corner_for
    name, mos = SHIPPED[which]
    h = read_library_header(kit.shipped_liberty(name))
    return Corner(mos, res_corner_for(mos), float(h.nom_temperature),
                  round(float(h.nom_voltage * h.voltage_scale), 6))
