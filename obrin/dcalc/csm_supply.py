"""What a current-source model's stage draws from its VDD pin: the supply
tables beside the CSM (obrin.dcalc.csm), measured in ngspice stage by stage.

Why: the CSM's tables hold the current into a stage's output terminal, the
PMOS current less the NMOS one. What the supply delivers is the PMOS side
alone: a stage holding its node high against the ladder draws from VDD what
it sends into the ladder, a switching one its crowbar current too, and the
charges of the PMOS gate and drain, which sit between a signal node and the
VDD rail, go to the rail, not to ground. Per stage, over (v_in, v_out):

    I_VDD = Jsup(v_in, v_out) + Cvi(v_in, v_out) v_in' + Cvo(v_in, v_out) v_out'

Jsup is the DC current into the stage's VDD pin (both signal terminals
forced), Cvi and Cvo the charge into the VDD pin per volt at the input and
the output (the imaginary part of the supply source's current at a low
frequency, each instance with a supply of its own). The line's VDD charge
over an edge is the integral of the sum over its stages (the banded solver
accumulates it, obrin.line.banded_kernel).

Measured on the CSM's own grids, so a stage's supply and CSM tables are
looked up at the same bias; checked at build against the CSM's DC table
(`check_supply`): where one device is off, KCL leaves the supply current
equal to minus the output current (NMOS off) or zero (PMOS off).
"""
from __future__ import annotations

import json
from dataclasses import dataclass, field
from functools import cached_property
from pathlib import Path

import numpy as np

from .csm import (AC_FREQ, CsmError, CsmModel, Grid2, _grid, _read_table, split_cell)
from ..spice.pool import run_pool
from ..spice.run import header as deck_header, run_deck, template, worker_dir

FORMAT = "obrin-supply-1"
TEMPLATES = ("csm_supply_dc.sp", "csm_supply_ac.sp")
# the KCL check at build: where one device is off (gate 0.2 V past the
# rail), |Jsup + J| (NMOS off) and |Jsup| (PMOS off) within this share of
# the largest output current on the row, or this many amperes
KCL_REL = 0.01
KCL_ABS = 1e-9


@dataclass
class SupplyTables:
    """One stage's supply current Jsup (A, into its VDD pin) and Cvi, Cvo (F)."""
    current: Grid2
    caps: Grid2

    @cached_property
    def merged(self) -> Grid2:
        """Jsup, Cvi, Cvo on the current's grid (one lookup per evaluation)."""
        xs, ys = self.current.axes()
        X, Y = np.meshgrid(xs, ys, indexing="ij")
        c = self.caps(X, Y)[0]
        return Grid2(self.current.x0, self.current.dx, self.current.y0, self.current.dy,
                     np.concatenate([self.current.values[..., :1], c], axis=-1))


@dataclass
class CsmSupply:
    cell: str
    corner: dict
    vdd: float
    stages: list                                   # SupplyTables, input side first
    kcl_check: dict = field(default_factory=dict)  # the build's check against the CSM
    source: dict = field(default_factory=dict)

    def to_json(self, path) -> Path:
        from ..files import write_whole
        d = {"format": FORMAT, "cell": self.cell, "corner": self.corner, "vdd": self.vdd,
             "kcl_check": self.kcl_check, "source": self.source,
             "stages": [{"current": s.current.to_json(), "caps": s.caps.to_json()}
                        for s in self.stages]}
        return write_whole(path, json.dumps(d))

    @classmethod
    def from_json(cls, path) -> "CsmSupply":
        path = Path(path)
        d = json.loads(path.read_text())
        if d.get("format") != FORMAT:
            raise CsmError(f"{path}: not an OBRIN supply table file (format {d.get('format')!r})")
        st = [SupplyTables(Grid2.from_json(s["current"]), Grid2.from_json(s["caps"]))
              for s in d["stages"]]
        return cls(d["cell"], d["corner"], d["vdd"], st, d.get("kcl_check", {}), d.get("source", {}))


def _ports(split, out: str, inp: str, vdd: str) -> str:
    power = [vdd if p.upper().startswith("VDD") or p.upper() == "VPWR" else "0" for p in split.power]
    return " ".join([out, inp, *power])


def _dc_run(kit, corner, split, run_dir: Path, stage: int, v: np.ndarray) -> np.ndarray:
    """Jsup[i, j] at (v_in = v[i], v_out = v[j])."""
    run_dir = worker_dir(kit, run_dir)
    sub = run_dir / "csm_cell.sub"
    sub.write_text(split.subckt_text())
    step = float(v[1] - v[0])
    table = f"supply_dc{stage}.tbl"
    deck = template("csm_supply_dc.sp").substitute(
        header=deck_header(f"OBRIN supply DC {split.cell} stage {stage}", corner), cell=split.cell,
        stage=f"stage {stage}", subckt_file=sub.name, vdd=f"{corner.vdd:g}",
        ports=_ports(split, "o", "i", "vdd"), stage_cell=split.stage_name(stage),
        lo=f"{v[0]:.6g}", hi=f"{v[-1] + step / 4:.6g}", step=f"{step:.6g}", table=table)
    run_deck(kit, run_dir, f"supply_dc{stage}", deck, tables=[table])
    names, d = _read_table(run_dir / table)
    col = {n: i for i, n in enumerate(names)}
    if "i(vdd)" not in col:
        raise CsmError(f"{run_dir / table}: no i(vdd) column (columns {names})")
    ia = np.rint((d[:, col["v(i)"]] - v[0]) / step).astype(int)
    ib = np.rint((d[:, col["v(o)"]] - v[0]) / step).astype(int)
    J = np.full((v.size, v.size), np.nan)
    # the source's current flows into its + terminal: the stage's VDD pin takes minus it
    J[ia, ib] = -d[:, col["i(vdd)"]]
    if np.isnan(J).any():
        raise CsmError(f"{run_dir / table}: {int(np.isnan(J).sum())} grid points missing")
    return J


def _ac_run(kit, corner, split, run_dir: Path, stage: int, v: np.ndarray) -> np.ndarray:
    """C[i, j, (Cvi, Cvo)] at (v_in = v[i], v_out = v[j])."""
    run_dir = worker_dir(kit, run_dir)
    sub = run_dir / "csm_cell.sub"
    sub.write_text(split.subckt_text())
    table = f"supply_ac{stage}.tbl"
    (run_dir / table).unlink(missing_ok=True)      # the deck appends
    deck = template("csm_supply_ac.sp").substitute(
        header=deck_header(f"OBRIN supply AC {split.cell} stage {stage}", corner), cell=split.cell,
        stage=f"stage {stage}", subckt_file=sub.name, vdd=f"{corner.vdd:g}",
        ports_i=_ports(split, "oi", "ii", "vddi"), ports_o=_ports(split, "oo", "io", "vddo"),
        stage_cell=split.stage_name(stage), freq=f"{AC_FREQ:g}", table=table,
        vin_list=" ".join(f"{a:.6g}" for a in v), vout_list=" ".join(f"{b:.6g}" for b in v))
    run_deck(kit, run_dir, f"supply_ac{stage}", deck)
    path = run_dir / table
    if not path.exists():
        raise CsmError(f"ngspice run supply_ac{stage} in {run_dir} wrote no {table}")
    try:
        d = np.loadtxt(path, ndmin=2)
    except ValueError as e:
        raise CsmError(f"{path}: does not parse ({e})") from None
    # columns: frequency, v_in, v_out, Im i(VDDi), Im i(VDDo)
    if d.shape != (v.size * v.size, 5):
        raise CsmError(f"{path}: {d.shape[0]} rows of {d.shape[1]} values, not "
                       f"{v.size * v.size} bias points of 5")
    if (np.abs(d[:, 1] - np.repeat(v, v.size)).max() > 1e-6
            or np.abs(d[:, 2] - np.tile(v, v.size)).max() > 1e-6):
        raise CsmError(f"{path}: its bias points are not the grid's, in row order")
    w = 2 * np.pi * AC_FREQ
    return -d[:, 3:5].reshape(v.size, v.size, 2) / w


def _job(kind, kit, corner, split, run_dir, stage, v):
    run_dir = kit.prepare_run_dir(Path(run_dir))
    return (_dc_run if kind == "dc" else _ac_run)(kit, corner, split, run_dir, stage, v)


def check_supply(model: CsmModel, stages: list, vdd: float) -> dict:
    """KCL against the CSM's DC table on the rows where one device is off
    (v_in 0.2 V past a rail): NMOS off (v_in = -margin), the supply current
    is minus the output current; PMOS off (v_in = vdd + margin), none. The
    worst of each over v_out in the rails, as a share of the row's largest
    output current; a miss raises naming cell, stage and row."""
    out = {}
    for k, (cs, sup) in enumerate(zip(model.stages, stages), 1):
        xs, ys = cs.current.axes()
        inside = (ys >= -1e-9) & (ys <= vdd + 1e-9)
        J = cs.current.values[..., 0]
        S = sup.current.values[..., 0]
        for name, i, want in (("nmos_off", 0, -J[0]), ("pmos_off", xs.size - 1, np.zeros_like(J[-1]))):
            err = np.abs(S[i] - want)[inside]
            scale = np.abs(J[i][inside]).max()
            lim = max(KCL_REL * scale, KCL_ABS)
            worst = float(err.max())
            out[f"stage{k}_{name}"] = {"worst_a": worst, "limit_a": float(lim), "v_in": float(xs[i])}
            if not worst <= lim:
                raise CsmError(f"{model.cell} stage {k}: the supply current at v_in = {xs[i]:.3g} V "
                               f"({name.replace('_', ' ')}) is {worst:.3g} A off KCL with the CSM's "
                               f"output current (limit {lim:.3g} A)")
    return out


def measure_supply(kit, corner, model: CsmModel, run_dir, workers: int | None = None,
                   step: str | None = None) -> CsmSupply:
    """The supply tables of every stage of `model`, on its own grids (the
    CSM's source names them), checked against it (check_supply)."""
    src = model.source
    dc_step, cap_step = float(src["dc_step_v"]), float(src["cap_step_v"])
    lo, hi = (float(x) for x in src["range_v"])
    split = split_cell(kit, model.cell, model.input, model.output)
    vdc = _grid(lo, hi, dc_step)
    vac = _grid(lo, hi, cap_step)
    run_dir = Path(run_dir)
    jobs = []
    for k in range(1, len(split.stages) + 1):
        jobs.append(dict(kind="dc", kit=kit, corner=corner, split=split, run_dir=str(run_dir / f"dc{k}"),
                         stage=k, v=vdc))
        jobs.append(dict(kind="ac", kit=kit, corner=corner, split=split, run_dir=str(run_dir / f"ac{k}"),
                         stage=k, v=vac))
    out = run_pool(_job, jobs, workers=workers, step=step)
    stages = [SupplyTables(Grid2(vdc[0], dc_step, vdc[0], dc_step, out[2 * k]),
                           Grid2(vac[0], cap_step, vac[0], cap_step, out[2 * k + 1]))
              for k in range(len(split.stages))]
    kcl = check_supply(model, stages, corner.vdd)
    return CsmSupply(model.cell, dict(model.corner), corner.vdd, stages, kcl,
                     {"dc_step_v": dc_step, "cap_step_v": cap_step, "range_v": [lo, hi],
                      "ac_freq_hz": AC_FREQ})


def supply_stack(tables: list, grid) -> np.ndarray:
    """The banded kernel's supply coefficients: (tables x cells, 4, 3) in the
    order and on the grid of its stage tables (obrin.dcalc.csm_integrate._Stacked),
    bilinear like them: Jsup, Cvi, Cvo."""
    merged = [t.merged for t in tables]
    for g in merged:
        same = (g.nx, g.ny) == (grid.nx, grid.ny) and np.allclose(
            [g.x0, g.y0, 1.0 / g.dx, 1.0 / g.dy], [grid.x0, grid.y0, grid.rx, grid.ry], rtol=1e-9, atol=1e-12)
        if not same:
            raise CsmError("supply tables on another grid than their stages' CSM tables")
    coef = np.stack([np.stack([g._a, g._bx, g._by, g._bxy], axis=-2) for g in merged])
    return np.ascontiguousarray(coef.reshape(-1, 4, 3))
