"""A current-source model's response to each device's mismatch draw.

For each stage of a cell and each of its transistors, the stage's DC
current table J(v_in, v_out) is measured again with that one device's draw
of each kit mismatch parameter (w, l, delvto, factuo: obrin.kit.mismatch)
set to +1 and -1 of its standard deviation, every other device nominal, on
the model's own grid. Per device and parameter that gives a slope and a
curvature of J in the deviation d:

    J(d) = J0 + s1 d + s2 d^2,  s1 = (J+ - J-) / 2 sd,  s2 = (J+ + J- - 2 J0) / 2 sd^2

and a sample's table is J0 plus the sum over the cell's devices and
parameters (cross terms between two draws are left out: each is a
fraction of a percent of the current). The transcapacitances are kept
nominal: the draws of w and l move a device's gate charge by well under a
percent (4 nm on 0.6-2 um, 2 nm on 130 nm), which the Monte Carlo check
against ngspice measures.

The runs use OBRIN's copy of the kit's mismatch subcircuit for the one
device (its draws as instance parameters); a copy with every deviation 0
is run too and must give the model's own table (the kit's nominal
subcircuit) to within MATCH_REL of the table's largest current, or the
measurement is refused.
"""
from __future__ import annotations

import json
import re
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from ..kit.mismatch import mos_mismatch
from ..spice.run import header as deck_header
from ..spice.pool import run_pool
from ..spice.run import run_deck, template, worker_dir
from .csm import CsmError, CsmModel, Grid2, StageTables, _read_table, _stage_ports, split_cell

FORMAT = "obrin-csm-mismatch-1"
# the all-nominal copy against the model's own table, as a share of the
# table's largest |J| (ngspice's DC solutions agree to about its reltol, 1e-4)
MATCH_REL = 1e-3
TEMPLATES = ("csm_dc_mm.sp",)


@dataclass
class CsmMismatch:
    """One cell's sensitivities: devices[k] is {stage, name, model, instance
    (its netlist parameters), sigma (param -> sd)}; s1, s2 have shape
    (devices, params, nx, ny) on the J grid of the cell's model."""
    cell: str
    corner: dict
    params: tuple
    devices: list
    grid: tuple                # x0, dx, y0, dy of the J tables
    s1: np.ndarray
    s2: np.ndarray
    nominal_match: float = 0.0  # the all-nominal copy against the model's table (share of max |J|)
    source: dict = field(default_factory=dict)

    def save(self, path) -> Path:
        """As .npz (written whole: the arrays and a JSON head)."""
        from ..files import write_with
        head = {"format": FORMAT, "cell": self.cell, "corner": self.corner,
                "params": list(self.params), "devices": self.devices, "grid": list(self.grid),
                "nominal_match": self.nominal_match, "source": self.source}

        def write(tmp):
            with open(tmp, "wb") as f:
                np.savez_compressed(f, head=np.array(json.dumps(head)), s1=self.s1, s2=self.s2)
        return write_with(path, write)

    @classmethod
    def load(cls, path) -> "CsmMismatch":
        with np.load(path, allow_pickle=False) as z:
            head = json.loads(str(z["head"]))
            if head.get("format") != FORMAT:
                raise CsmError(f"{path}: not an OBRIN CSM mismatch file (format {head.get('format')!r})")
            s1, s2 = z["s1"], z["s2"]
        want = (len(head["devices"]), len(head["params"]))
        if s1.shape[:2] != want or s2.shape != s1.shape:
            raise CsmError(f"{path}: sensitivities of shape {s1.shape}, {s2.shape}; "
                           f"{want[0]} devices x {want[1]} parameters expected")
        return cls(head["cell"], head["corner"], tuple(head["params"]), head["devices"],
                   tuple(head["grid"]), s1, s2, head["nominal_match"], head["source"])

    def _check(self, model: CsmModel, deviations: dict = None) -> None:
        if model.cell != self.cell:
            raise CsmError(f"mismatch of {self.cell} applied to a model of {model.cell}")
        unknown = set(deviations or {}) - {d["name"] for d in self.devices}
        if unknown:
            raise CsmError(f"{self.cell}: no device {', '.join(sorted(unknown))}")

    def _stage_devices(self, stage: int) -> list:
        return [k for k, d in enumerate(self.devices) if d["stage"] == stage]

    def basis_model(self, model: CsmModel) -> CsmModel:
        """The model whose stage tables carry, as basis channels, s1 and s2 of
        each of the stage's devices and parameters (in that order): a
        sample is then only weights (weights()), the tables shared."""
        self._check(model)
        stages = []
        for s, st in enumerate(model.stages, 1):
            ch = [a for k in self._stage_devices(s) for p in range(len(self.params))
                  for a in (self.s1[k, p], self.s2[k, p])]
            g = st.current
            basis = Grid2(g.x0, g.dx, g.y0, g.dy, np.stack(ch, axis=-1)) if ch else None
            stages.append(StageTables(st.current, st.caps, basis))
        return replace(model, stages=stages)

    def weights(self, stage: int, deviations: dict) -> np.ndarray:
        """The weights of stage `stage`'s (0-based) basis channels for a draw
        {device: {param: deviation}}: d and d^2 of each device and parameter."""
        out = []
        for k in self._stage_devices(stage + 1):
            got = deviations.get(self.devices[k]["name"], {})
            for name in self.params:
                x = float(got.get(name, 0.0))
                out += [x, x * x]
        return np.array(out)

    def sample(self, model: CsmModel, deviations: dict) -> CsmModel:
        """The model with a draw made into its own J tables: deviations
        {device name: {param: value in the parameter's own unit}} (a device
        or parameter left out: 0). What basis_model and weights give, as
        explicit tables (a check of the two)."""
        self._check(model, deviations)
        add = [np.zeros_like(st.current.values[..., 0]) for st in model.stages]
        for k, d in enumerate(self.devices):
            got = deviations.get(d["name"], {})
            for p, name in enumerate(self.params):
                x = float(got.get(name, 0.0))
                if x:
                    add[d["stage"] - 1] += self.s1[k, p] * x + self.s2[k, p] * x * x
        stages = []
        for st, a in zip(model.stages, add):
            g = st.current
            cur = Grid2(g.x0, g.dx, g.y0, g.dy, g.values + a[..., None])
            stages.append(StageTables(cur, st.caps))
        return replace(model, stages=stages, table_check={}, source={**model.source, "mismatch": True})


def _device_fields(line: str) -> tuple:
    """(name, model, {param: text}) of a netlist device line X.. n1 n2 n3 n4 model k=v..."""
    words = line.split()
    params = dict(re.findall(r"(\w+)=(\S+)", line))
    return words[0], words[5], {k.lower(): v for k, v in params.items()}


def _variant_stage(split, stage: int, device: str, mm_name: str, assign: str, name: str) -> str:
    """A copy of stage `stage` named `name` whose `device` is OBRIN's mismatch
    copy with `assign` (obrin_d_<param>=<value>, or nothing: all 0)."""
    i, o = split.stage_pins(stage)
    lines = []
    for l in split.stages[stage - 1]:
        if l.split()[0] == device:
            w = l.split()
            w[5] = mm_name
            l = " ".join(w) + (f" {assign}" if assign else "")
        lines.append(l)
    return "\n".join([f".subckt {name} {o} {i} {' '.join(split.power)}", *lines, ".ends"])


def _mm_job(kit, corner, split, run_dir, stage: int, device: str, variants: list, v: np.ndarray):
    """One deck: the variants (assignment strings) of one device of one stage,
    each behind its own 0 V source from the swept output; J per variant."""
    run_dir = worker_dir(kit, kit.prepare_run_dir(Path(run_dir)))
    _, model, _ = next(_device_fields(l) for l in split.stages[stage - 1] if l.split()[0] == device)
    mm = mos_mismatch(kit, model)
    subs = [f"* written by OBRIN from the kit's {split.cell} and {mm.source.name} at run time", mm.text]
    inst, currents = [], []
    for n, assign in enumerate(variants):
        name = f"obrin_mmv_{split.cell}_s{stage}_{device}_{n}"
        subs.append(_variant_stage(split, stage, device, mm.name, assign, name))
        inst.append(f"VM{n} o o{n} 0")
        inst.append(f"X{n} {_stage_ports(split, f'o{n}', 'i')} {name}")
        currents.append(f"i(VM{n})")
    sub = run_dir / "csm_mm.sub"
    sub.write_text("\n".join(subs) + "\n")
    step = float(v[1] - v[0])
    table = f"csm_mm_s{stage}_{device}.tbl"
    deck = template("csm_dc_mm.sp").substitute(
        header=deck_header(f"OBRIN CSM mismatch {split.cell} stage {stage} {device}", corner),
        cell=split.cell, stage=f"stage {stage}", subckt_file=sub.name, vdd=f"{corner.vdd:g}",
        instances="\n".join(inst), lo=f"{v[0]:.6g}", hi=f"{v[-1] + step / 4:.6g}",
        step=f"{step:.6g}", table=table, currents=" ".join(currents))
    run_deck(kit, run_dir, f"csm_mm_s{stage}_{device}", deck, tables=[table])
    names, d = _read_table(run_dir / table)
    col = {nm: k for k, nm in enumerate(names)}
    ia = np.rint((d[:, col["v(i)"]] - v[0]) / step).astype(int)
    ib = np.rint((d[:, col["v(o)"]] - v[0]) / step).astype(int)
    out = np.full((len(variants), v.size, v.size), np.nan)
    for n in range(len(variants)):
        # the 0 V source's current runs from o into the copy's output terminal
        out[n, ia, ib] = d[:, col[f"i(vm{n})"]]
    if np.isnan(out).any():
        raise CsmError(f"{run_dir / table}: {int(np.isnan(out).sum())} grid points missing")
    return out


def measure_mismatch(kit, corner, model: CsmModel, run_dir, workers: int | None = None,
                     step: str | None = None) -> CsmMismatch:
    """The sensitivities of `model` (measured at `corner`) to every device's
    draws: one deck per device, on the model's own J grid."""
    split = split_cell(kit, model.cell, model.input, model.output)
    g = model.stages[0].current
    v = g.x0 + g.dx * np.arange(g.nx)
    if (g.y0, g.dy, g.ny) != (g.x0, g.dx, g.nx):
        raise CsmError(f"{model.cell}: a J grid that is not square cannot be measured again")
    devices, jobs = [], []
    params = None
    for k, lines in enumerate(split.stages, 1):
        for line in lines:
            name, dev_model, inst = _device_fields(line)
            mm = mos_mismatch(kit, dev_model)
            sig = mm.sigmas(inst)
            names = tuple(d.param for d in mm.draws)
            if params is None:
                params = names
            elif names != params:
                raise CsmError(f"{model.cell}: devices drawing different parameters ({params}, {names})")
            variants = [""] + [f"{mm.draws[p].deviation}={s * sig[n]:.9g}"
                               for p, n in enumerate(names) for s in (1, -1)]
            devices.append({"stage": k, "name": name, "model": dev_model, "instance": inst,
                            "sigma": sig})
            jobs.append(dict(kit=kit, corner=corner, split=split,
                             run_dir=str(Path(run_dir) / f"s{k}_{name}"), stage=k, device=name,
                             variants=variants, v=v))
    out = run_pool(_mm_job, jobs, workers=workers, step=step, unit="decks")
    n_dev, n_par = len(devices), len(params)
    s1 = np.empty((n_dev, n_par, v.size, v.size))
    s2 = np.empty_like(s1)
    worst = 0.0
    for k, (d, J) in enumerate(zip(devices, out)):
        j0 = model.stages[d["stage"] - 1].current.values[..., 0]
        worst = max(worst, float(np.max(np.abs(J[0] - j0)) / np.max(np.abs(j0))))
        for p, name in enumerate(params):
            sd = d["sigma"][name]
            jp, jm = J[1 + 2 * p], J[2 + 2 * p]
            s1[k, p] = (jp - jm) / (2 * sd)
            s2[k, p] = (jp + jm - 2 * J[0]) / (2 * sd * sd)
    if worst > MATCH_REL:
        raise CsmError(f"{model.cell}: OBRIN's copy of the kit's mismatch subcircuit with every "
                       f"deviation 0 differs from the model's table by {worst:.3g} of its largest "
                       f"current (> {MATCH_REL:g}): the copy is not the kit's device")
    return CsmMismatch(model.cell, dict(model.corner), params, devices, (g.x0, g.dx, g.y0, g.dy),
                       s1, s2, worst, {"runs": len(jobs), "deviations_sd": [1, -1]})
