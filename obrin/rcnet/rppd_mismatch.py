"""An rppd's R and body C against its mismatch draws, measured by ngspice.

The kit draws nsmm_rsh, nsmm_w and nsmm_l per rppd (obrin.kit.mismatch:
gauss(1, 1, ...), so a draw's mean is +1 standard deviation, the kit's
own offset). OBRIN's copy of the kit's subcircuit takes the deviations as
instance parameters; R and C are measured at deviation 0 and at +1 and -1
of each, a slope and a curvature per draw:

    R(d) = R0 + sum over draws (r1 d + r2 d^2), and so for C.

R0 here is the kit's rppd with its mismatch mean (the +1 sigma), not the
nominal rppd of the corner library's rppd entry.
"""
from __future__ import annotations

import json
from dataclasses import dataclass
from pathlib import Path

from ..kit.mismatch import rppd_mismatch
from ..spice.pool import run_pool
from ..spice.run import SpiceRunError, header, run_deck, template

FORMAT = "obrin-rppd-mismatch-1"
TEMPLATES = ("rppd_mm.sp",)


@dataclass(frozen=True)
class RppdMismatch:
    w_um: float
    l_um: float
    params: tuple           # the kit's draws (nsmm_rsh, nsmm_w, nsmm_l)
    sigma: dict             # param -> sd of its deviation
    r0: float               # ohm at every deviation 0
    c0: float               # F, body C, half at each end
    r1: dict                # param -> ohm per unit deviation
    r2: dict
    c1: dict
    c2: dict

    def values(self, deviations: dict) -> tuple:
        """(R ohm, body C F) of an rppd with these deviations (left out: 0)."""
        r, c = self.r0, self.c0
        for p in self.params:
            x = float(deviations.get(p, 0.0))
            r += self.r1[p] * x + self.r2[p] * x * x
            c += self.c1[p] * x + self.c2[p] * x * x
        return r, c

    def to_json(self, path) -> Path:
        from ..files import write_whole
        d = {"format": FORMAT, **{k: getattr(self, k) for k in (
            "w_um", "l_um", "sigma", "r0", "c0", "r1", "r2", "c1", "c2")}, "params": list(self.params)}
        return write_whole(path, json.dumps(d, indent=1, sort_keys=True) + "\n")

    @classmethod
    def from_json(cls, path) -> "RppdMismatch":
        d = json.loads(Path(path).read_text())
        if d.get("format") != FORMAT:
            raise ValueError(f"format {d.get('format')!r}, not {FORMAT}")
        return cls(float(d["w_um"]), float(d["l_um"]), tuple(d["params"]), d["sigma"],
                   float(d["r0"]), float(d["c0"]), d["r1"], d["r2"], d["c1"], d["c2"])


def _run(kit, corner, w_um, l_um, assign, run_dir, name):
    mm = rppd_mismatch(kit)
    run_dir = kit.prepare_run_dir(Path(run_dir))
    from ..spice.run import worker_dir
    run_dir = worker_dir(kit, run_dir)
    sub = run_dir / "rppd_mm.sub"
    sub.write_text(f"* written by OBRIN from the kit's {mm.source.name} at run time\n" + mm.text)
    meas = f"{name}.txt"
    deck = template("rppd_mm.sp").substitute(
        header=header(f"rppd mismatch R and C, {corner.name}", corner), w_um=f"{w_um:g}",
        l_um=f"{l_um:g}", meas=meas, subckt_file=sub.name, subckt=mm.name, assign=assign)
    run = run_deck(kit, run_dir, name, deck, meas=[meas])
    m = run.tables[meas]
    if not (m.get("r_ohm", 0) > 0 and m.get("c_body", 0) > 0):
        raise SpiceRunError(f"run '{name}' in {run_dir}: rppd values {m} are not positive")
    return m["r_ohm"], m["c_body"]


def measure_rppd_mismatch(kit, corner, w_um: float, l_um: float, run_dir, workers=None) -> RppdMismatch:
    mm = rppd_mismatch(kit)
    sig = mm.sigmas({"w": w_um * 1e-6, "l": l_um * 1e-6})
    params = tuple(d.param for d in mm.draws)
    variants = [("", "d0")] + [(f"{d.deviation}={s * sig[d.param]:.9g}", f"{d.param}_{'p' if s > 0 else 'm'}")
                               for d in mm.draws for s in (1, -1)]
    jobs = [dict(kit=kit, corner=corner, w_um=w_um, l_um=l_um, assign=a,
                 run_dir=str(Path(run_dir) / n), name=f"rppd_mm_{n}") for a, n in variants]
    out = run_pool(_run, jobs, workers=workers)
    (r0, c0), rest = out[0], out[1:]
    r1, r2, c1, c2 = {}, {}, {}, {}
    for k, p in enumerate(params):
        (rp, cp), (rm, cm) = rest[2 * k], rest[2 * k + 1]
        s = sig[p]
        r1[p], r2[p] = (rp - rm) / (2 * s), (rp + rm - 2 * r0) / (2 * s * s)
        c1[p], c2[p] = (cp - cm) / (2 * s), (cp + cm - 2 * c0) / (2 * s * s)
    return RppdMismatch(float(w_um), float(l_um), params, sig, r0, c0, r1, r2, c1, c2)
