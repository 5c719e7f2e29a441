"""Each sample's draws: one seed a sample, derived from the run's seed, and
from it every device's deviations in a fixed order (cell instances by name,
their devices as the kit's netlist lists them, the kit's draws in its own
order; then the ladder's rppd by net and resistor), so the same seed gives
the same numbers on any machine."""
from __future__ import annotations

import re
from dataclasses import dataclass, field

import numpy as np

from ..kit.mismatch import mos_mismatch, rppd_mismatch
from ..spice.deck import kit_subckt


@dataclass
class SampleDraws:
    index: int
    seed: int
    cells: dict = field(default_factory=dict)   # instance -> {device: {param: deviation}}
    rppd: dict = field(default_factory=dict)    # (net, resistor) -> {param: deviation}


def sample_seeds(seed: int, n: int) -> list:
    """n seeds, one a sample, from the run's seed (numpy's SeedSequence)."""
    return [int(s) for s in np.random.SeedSequence(int(seed)).generate_state(n, dtype=np.uint32)]


def cell_devices(kit, cell: str) -> list:
    """(device, model, {param: text}) of every transistor of a kit cell, in
    its netlist's order."""
    out = []
    for line in kit_subckt(kit, cell).splitlines()[1:]:
        w = line.split()
        if w and w[0][0].upper() in "XM" and len(w) > 5 and w[5].startswith("sg13_lv_"):
            params = {k.lower(): v for k, v in re.findall(r"(\w+)=(\S+)", line)}
            out.append((w[0], w[5], params))
    return out


def draw_sample(kit, line, index: int, seed: int) -> SampleDraws:
    """The draws of one sample of `line` from its seed."""
    rng = np.random.default_rng(seed)
    out = SampleDraws(index, seed)
    devices = {}
    for name in sorted(line.cells):
        inst = line.cells[name]
        if inst.cell not in devices:
            devices[inst.cell] = [(d, mos_mismatch(kit, m), p) for d, m, p in cell_devices(kit, inst.cell)]
        out.cells[name] = {}
        for dev, mm, params in devices[inst.cell]:
            sig = mm.sigmas(params)
            out.cells[name][dev] = {d.param: float(rng.normal(0.0, sig[d.param])) for d in mm.draws}
    rm = rppd_mismatch(kit)
    sigmas = {s: rm.sigmas({"w": v.w_um * 1e-6, "l": v.l_um * 1e-6}) for s, v in line.rppd_values.items()}
    for net, r, _, _ in sorted(line.rppd_devices, key=lambda x: (x[0], x[1])):
        rp = line.rppd_at[(net, r)]
        sig = sigmas[(float(rp.w_um), float(rp.l_um))]
        out.rppd[(net, r)] = {d.param: float(rng.normal(0.0, sig[d.param])) for d in rm.draws}
    return out
