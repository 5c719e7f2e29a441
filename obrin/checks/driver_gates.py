"""Step 4's gate: the Ceff + Thevenin driver model, played back in ngspice on
single-driver nets the fit never saw, against the transistor cell on the same
net, driven by the input edge the Liberty's tables were made with (its
declared driver waveform; an ideal ramp where it declares none). t50 and
slew_20_80 at the driver pin, within a relative limit or an absolute floor,
whichever larger."""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from ..dcalc.ceff import ceff_thevenin
from ..dcalc.playback import thevenin_on_net, transistor_on_net
from ..reduction import reduce_net
from ..spice.pool import run_pool
from .gates import rel_abs_gate

EDGES = ("rise", "fall")


@dataclass
class DriverCase:
    net: object        # RCNet, driver pin = the cell's output
    slew: float        # input slew_20_80 (s)
    in_edge: str
    out_edge: str


def _pair(kit, corner, cell, in_pin, case: DriverCase, th, run_dir, name, pin_caps, input_wave=None):
    a = transistor_on_net(kit, corner, cell, in_pin, case.net, case.slew, case.in_edge, case.out_edge,
                          run_dir, f"{name}_cell", pin_caps, input_wave=input_wave)
    b = thevenin_on_net(kit, corner, th, case.net, case.slew, case.in_edge, case.out_edge,
                        run_dir, f"{name}_thevenin", pin_caps, input_wave=input_wave)
    return a, b


def driver_playback(kit, corner, cell: str, arc_drivers: dict, sense: str, cases: list, run_dir: Path,
                    workers=None, pin_caps=None, cell_subckt=None, input_waveforms=None) -> list:
    """[(case, CeffResult, transistor PinTiming, Thevenin PinTiming)].
    input_waveforms: {input edge: DriverWaveform or None}, the edge the
    arc_drivers' tables were made with (LibraryData.input_waveform); None:
    ideal ramps."""
    jobs, meta = [], []
    waves = input_waveforms or {}
    for i, c in enumerate(cases):
        r = ceff_thevenin(arc_drivers[c.out_edge], c.slew, reduce_net(c.net).pi)
        jobs.append(dict(kit=kit, corner=corner, cell=cell, in_pin="A", case=c, th=r.thevenin,
                         run_dir=Path(run_dir) / f"w{i % (workers or 8)}", name=f"{c.net.name}_{i}",
                         pin_caps=pin_caps, input_wave=waves.get(c.in_edge)))
        meta.append((c, r))
    out = run_pool(_pair, jobs, workers)
    return [(c, r, a, b) for (c, r), (a, b) in zip(meta, out)]


def driver_gate(results: list, rel: float, abs_s: float):
    vals, refs = {}, {}
    for c, _, cell, th in results:
        key = f"{c.net.name} slew {c.slew * 1e12:.0f}ps {c.out_edge}"
        vals[f"{key} t50"], refs[f"{key} t50"] = th.t50, cell.t50
        vals[f"{key} slew"], refs[f"{key} slew"] = th.slew, cell.slew
    return rel_abs_gate("driver model (Thevenin playback vs transistor)", vals, refs, rel, abs_s,
                        "ps", 1e12)
