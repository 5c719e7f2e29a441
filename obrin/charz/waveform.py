"""The input edge OBRIN characterises with: the waveform a real sg13g2 cell
drives, normalised, declared in the Liberty as normalized_driver_waveform.

An ideal linear ramp is not what a cell's input sees: a driving cell's edge
is steep through its middle with a slow tail, and tables made with ramps are
optimistic against real drivers (facts.md: delay -1.5 to -12 %, transition
to -17 %). For each index_1 slew s, REF_DRIVER drives a chain made to give
about that slew: an ideal ramp of slew s into REF_DRIVER loaded with C, which
drives a second REF_DRIVER loaded with C (its input is then as slow as its
output, as in a balanced path). The second's output edge, at the loads whose
20-80 % slews bracket s, is normalised (time over its own 20-80 % time, zero
at its delay threshold), interpolated in log slew between the two, and
scaled to slew s exactly; its 0 and 1 points are where it crosses CLIP and
1 - CLIP of the swing. Rise and fall are measured apart.
"""
from __future__ import annotations

import math
from pathlib import Path

import numpy as np

from ..liberty.model import DriverWaveform, LibraryHeader
from ..spice.run import header as deck_header
from ..spice.pool import run_pool
from ..spice.run import run_deck, template
from .cells import CharzError, SLEW_INDEX, cell_spec, subckt_ports

REF_DRIVER = "sg13g2_buf_2"
# normalized voltages of the tables (the header's thresholds are added)
LEVELS = (0.0, 0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98, 1.0)
CLIP = 0.005
# a first guess of REF_DRIVER's rising 20-80 % slew per F of load (tt: 2.0
# ps/fF rising, 1.5 falling, about 12 ps unloaded): picks the loads tried
# around each slew, wide enough for the slow and fast corners; the run
# itself says which two bracket it (an error if none do)
SLEW_PER_F = 2.0e-12 / 1e-15
SLEW_MIN = 12e-12
LOAD_FACTORS = (0.5, 0.7, 0.85, 1.0, 1.15, 1.35, 1.6, 2.0)
T0 = 50e-12


def waveform_name(edge: str) -> str:
    return f"obrin_{REF_DRIVER.removeprefix('sg13g2_')}_{edge}"


def levels(header: LibraryHeader) -> np.ndarray:
    """LEVELS with the header's delay and slew thresholds of both edges."""
    extra = [header.input_threshold(e) for e in ("rise", "fall")]
    extra += [x for e in ("rise", "fall") for x in header.slew_thresholds(e)]
    return np.array(sorted(set(LEVELS) | {round(x, 9) for x in extra}))


# at a fast corner (mos_ff, -40 C, 1.32 V) the guess is too light for the
# fastest slew: the loads of a slew whose bracket the run misses are scaled
# by LOAD_RETRY_SCALE and run again, at most LOAD_RETRIES times
LOAD_RETRY_SCALE = 2.0
LOAD_RETRIES = 3
# and a slew sharper than the guess's lightest load gives (the extracted
# buf_2 at mos_ss 125 C 1.08 V: 31 ps at 20 ps's lightest load, 26 ps alone)
# is run again once on loads of LIGHT_RETRY_SCALE x the guess, added to the
# first run's loads
LIGHT_RETRY_SCALE = 0.1


def _loads(slew: float, scale: float = 1.0) -> list:
    c0 = max(slew - SLEW_MIN, 0.25 * slew) / SLEW_PER_F * scale
    return [max(c0 * f, 0.05e-15) for f in LOAD_FACTORS]


def _ramp(vdd: float, header: LibraryHeader, slew: float, t_fall: float) -> tuple:
    """pwl of a rising then a falling ideal ramp of Liberty slew `slew`."""
    pts = []
    for edge, t0, v0 in (("rise", T0, 0.0), ("fall", t_fall, vdd)):
        lo, hi = header.slew_thresholds(edge)
        ramp = slew * header.slew_derate_from_library / (hi - lo)
        pts += [(t0, v0), (t0 + ramp, vdd - v0)]
    return " ".join(f"{t:.6e} {v:g}" for t, v in [(0.0, 0.0)] + pts)


def run_slew(kit, corner, header: LibraryHeader, slew: float, run_dir: str, scale: float = 1.0) -> dict:
    """One deck of chains around `slew` (loads of the first guess x scale):
    per load, the normalised rise and fall shapes (times at levels over the
    threshold-to-threshold time, 0 at the delay threshold) and their
    Liberty slews."""
    spec = cell_spec(REF_DRIVER)
    loads = _loads(slew, scale)
    ports = subckt_ports(kit, REF_DRIVER)
    inp = [p for p in ports if p not in (spec.output, "VDD", "VSS")][0]
    chains, vectors = [], []
    for k, c in enumerate(loads):
        for stage, (a, y) in enumerate((("src", f"m{k}"), (f"m{k}", f"o{k}"))):
            nodes = {inp: a, spec.output: y, "VDD": "vdd", "VSS": "vss"}
            chains.append(f"X{stage}_{k} {' '.join(nodes[p] for p in ports)} {REF_DRIVER}")
            chains.append(f"C{stage}_{k} {y} 0 {c:.6e}")
        vectors.append(f"v(o{k})")
    ramp = slew / 0.6
    # two stages, each done within about 5 of its 20-80 % times (99.5 % of an RC tail)
    slowest = 2.0 * (SLEW_MIN + SLEW_PER_F * max(loads))
    settle = 2 * spec.t_internal + 12.0 * slowest
    t_fall = T0 + ramp + settle
    tstop = t_fall + ramp + settle
    tmax = float(max(slew / 40, 0.1e-12))
    name = f"driverwave_s{slew * 1e12:g}p".replace(".", "p") + (f"_x{scale:g}" if scale != 1.0 else "")
    deck = template("driver_wave.sp").substitute(
        header=deck_header(f"OBRIN driver waveform {REF_DRIVER} slew {slew:.4g}", corner),
        driver=REF_DRIVER, slew_ps=f"{slew * 1e12:g}",
        loads_ff=" ".join(f"{c * 1e15:.4g}" for c in loads), vdd=f"{corner.vdd:g}",
        pwl=_ramp(corner.vdd, header, slew, t_fall), chains="\n".join(chains),
        tstep=f"{tmax / 4:.4e}", tstop=f"{tstop:.6e}", tmax=f"{tmax:.4e}", table=f"{name}.tab",
        vectors=" ".join(vectors))
    run = run_deck(kit, Path(run_dir), name, deck, tables=[f"{name}.tab"])
    d = run.tables[f"{name}.tab"]
    t = d["time"]
    lv = levels(header)
    out = {"loads": loads, "rise": [], "fall": [], "slew_rise": [], "slew_fall": []}
    for k in range(len(loads)):
        v = d[f"v(o{k})"] / corner.vdd
        for edge, (ta, tb) in (("rise", (T0, t_fall)), ("fall", (t_fall, tstop))):
            w = (t >= ta) & (t <= tb)
            frac = v[w] if edge == "rise" else 1.0 - v[w]
            tt = t[w]
            if frac[-1] < 1.0 - CLIP or frac[0] > CLIP:
                raise CharzError(f"run '{name}' in {run_dir}: chain {k} ({loads[k]:.3g} F) does "
                                 f"not complete its {edge} edge in the window")
            times = np.array([_cross(tt, frac, max(min(x, 1.0 - CLIP), CLIP), f"run '{name}' chain {k} {edge}")
                              for x in lv])
            lo, hi = header.slew_thresholds(edge)
            t_th = _cross(tt, frac, hi, name) - _cross(tt, frac, lo, name)
            mid = _cross(tt, frac, header.input_threshold(edge), name)
            out[edge].append((times - mid) / t_th)      # in threshold-to-threshold times
            out[f"slew_{edge}"].append(t_th / header.slew_derate_from_library)   # Liberty slew
    return out


def _cross(t, f, x, what) -> float:
    """First time the rising fraction f reaches x (linear between samples)."""
    i = np.nonzero((f[:-1] < x) & (f[1:] >= x))[0]
    if i.size == 0:
        raise CharzError(f"{what}: never reaches {x:g} of the swing")
    i = i[0]
    return float(t[i] + (x - f[i]) * (t[i + 1] - t[i]) / (f[i + 1] - f[i]))


def _shape_at(slew: float, shapes: list, slews: list, what: str) -> np.ndarray:
    """The normalised shape at `slew`, interpolated in log slew between the
    two measured loads around it; the lightest load's below its slew."""
    s = np.asarray(slews)
    order = np.argsort(s)
    s = s[order]
    if slew > s[-1]:
        raise CharzError(f"{what}: the heaviest load tried gives {s[-1]:.4g} s, not {slew:.4g} s")
    if slew <= s[0]:
        if s[0] > 1.5 * slew:
            raise CharzError(f"{what}: the lightest load gives {s[0]:.4g} s, far above {slew:.4g} s")
        return shapes[order[0]]
    k = int(np.searchsorted(s, slew) - 1)
    u = (math.log(slew) - math.log(s[k])) / (math.log(s[k + 1]) - math.log(s[k]))
    return (1 - u) * shapes[order[k]] + u * shapes[order[k + 1]]


def measure_driver_waveforms(kit, corner, header: LibraryHeader, run_dir, workers=None,
                             slews=SLEW_INDEX, step: str | None = None) -> dict:
    """{'rise': DriverWaveform, 'fall': DriverWaveform} over index_1 `slews`,
    from OBRIN's own runs of REF_DRIVER at `corner`."""
    run_dir = kit.prepare_run_dir(Path(run_dir))
    jobs = [dict(kit=kit, corner=corner, header=header, slew=float(s), run_dir=str(run_dir))
            for s in slews]
    res = run_pool(run_slew, jobs, workers, step=step)
    for _ in range(LOAD_RETRIES):
        short = [k for k, (s, r) in enumerate(zip(slews, res))
                 if any(max(r[f"slew_{e}"]) < s for e in ("rise", "fall"))]
        if not short:
            break
        again = run_pool(run_slew, [dict(jobs[k], scale=jobs[k].get("scale", 1.0) * LOAD_RETRY_SCALE)
                                    for k in short], workers)
        for k, r in zip(short, again):
            jobs[k] = dict(jobs[k], scale=jobs[k].get("scale", 1.0) * LOAD_RETRY_SCALE)
            res[k] = r
    sharp = [k for k, (s, r) in enumerate(zip(slews, res)) if any(min(r[f"slew_{e}"]) > s for e in ("rise", "fall"))
             and jobs[k].get("scale", 1.0) == 1.0]
    if sharp:
        # the lighter loads join the first run's: together they bracket the slew
        # where the cell can make it, else the sharpest of them stands for it
        again = run_pool(run_slew, [dict(jobs[k], scale=LIGHT_RETRY_SCALE) for k in sharp], workers)
        for k, r in zip(sharp, again):
            res[k] = {key: list(r[key]) + list(res[k][key]) for key in res[k]}
    lv = levels(header)
    out = {}
    for edge in ("rise", "fall"):
        rows = []
        for s, r in zip(slews, res):
            shape = _shape_at(s, r[edge], r[f"slew_{edge}"],
                              f"driver waveform {edge} at slew {s:.4g} s (run folder {run_dir})")
            times = shape * s * header.slew_derate_from_library
            rows.append(times - times[0])
        out[edge] = DriverWaveform(waveform_name(edge), np.asarray(slews, float), lv, np.array(rows))
    return out


def pwl_points(wave: DriverWaveform, slew: float, vdd: float, edge: str, t_start: float) -> list:
    """(t, v) of one edge of the waveform at `slew`, starting at t_start."""
    times = wave.times(slew) + t_start
    v = wave.index_2 * vdd if edge == "rise" else (1.0 - wave.index_2) * vdd
    return list(zip(times, v))
