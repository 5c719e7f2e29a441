"""Current-source models (CSM) of buffer and inverter cells, measured in
ngspice stage by stage (the integrator that solves circuits of them:
obrin.dcalc.csm_integrate; the coupled line itself: obrin.line.csm_line).

Why: a Thevenin ramp behind a linear rd cannot hold its output when the ladder
pulls on it (the ladder current is many times the pin-load charge), and a
one-stage current source misses the first stage's own slew-dependent delay.
A buffer is two inverters joined at one internal node; each stage is a
voltage-controlled current source with its own charges, so the model keeps
that node:

    stage 1 (input A -> internal n1):   J1(vA, vn1)  and C1[2x2](vA, vn1)
    stage 2 (n1 -> output X):           J2(vn1, vX)  and C2[2x2](vn1, vX)

J is the DC current from the node into the stage's output terminal, with both
terminals forced. C is the stage's matrix of transcapacitances dQ_t/dv_t'
(not symmetric for a MOSFET), from the imaginary part of small-signal source
currents on a bias grid, every terminal forced. The stages are cut from the
kit's own device lines at run time (the cell copied into the run folder with
its internal node added to the ports, and each stage as a cell of its own):
the only link between the stages is the internal node, so nothing is lost by
measuring them apart, and each table stays two-dimensional. With
quasi-static charges this is the whole cell: no parameter is fitted to the
delay tables; they check the model (`table_errors`, `fit_csm`).

KCL at the internal node and at the output (i_X = current from the net into X):

    0   = J1 + C1oi vA' + (C1oo + C2ii) vn1' + C2io vX'
    i_X = J2 + C2oi vn1' + C2oo vX'

and the input pin takes C1ii vA' + C1io vn1' (used only with
driver_input="csm"; by default the input pin is the linear pin C of the net).

Time integration (obrin.dcalc.csm_integrate): BDF2 at a fixed step; Newton
on the cells' nodes only: the linear network is eliminated once per run (its
matrix G + 3/(2h) C is constant), so each step is one dense mat-vec plus a
small Newton system. The check against the cell's NLDM tables and fit_csm:
obrin.dcalc.csm_check.
"""
from __future__ import annotations

import json
from dataclasses import dataclass, field
from functools import cached_property
from pathlib import Path

import numpy as np

from .. import ObrinError
from ..spice.deck import kit_subckt
from ..spice.run import header as deck_header, worker_dir
from ..spice.pool import run_pool
from ..spice.run import run_deck, template

EDGES = ("rise", "fall")
AC_FREQ = 1e6            # Hz: far below any pole of a forced terminal, so Im(Y)/w = C
_J, _CII, _CIO, _COI, _COO = range(5)   # channels of a merged stage table


class CsmError(ObrinError):
    pass


# ----------------------------------------------------------------------------
# the cell cut into stages, from the kit's subckt text
# ----------------------------------------------------------------------------

@dataclass
class CellSplit:
    cell: str
    ports: list          # subckt ports, kit order
    input: str
    output: str
    internal: str | None  # None: a single stage (an inverter)
    stages: list         # device lines per stage, input side first

    @property
    def exposed_name(self) -> str:
        return f"obrin_csm_{self.cell}"

    def stage_name(self, k: int) -> str:
        return f"{self.exposed_name}_s{k}"

    def stage_pins(self, k: int) -> tuple:
        """(input, output) node of stage k (1-based) inside the cell."""
        if self.internal is None:
            return self.input, self.output
        return (self.input, self.internal) if k == 1 else (self.internal, self.output)

    @property
    def power(self) -> list:
        return [p for p in self.ports if p not in (self.input, self.output)]

    def subckt_text(self) -> str:
        """The kit cell with its internal node added to the ports, and each
        stage as a cell of its own with ports (out in <power pins>)."""
        def block(name, ports, lines):
            return "\n".join([f".subckt {name} {' '.join(ports)}", *lines, ".ends"])
        out = [f"* written by OBRIN from the kit's {self.cell} at run time"]
        if self.internal:
            out.append(block(self.exposed_name, [*self.ports, self.internal],
                             [l for st in self.stages for l in st]))
        for k, lines in enumerate(self.stages, 1):
            i, o = self.stage_pins(k)
            out.append(block(self.stage_name(k), [o, i, *self.power], lines))
        return "\n".join(out) + "\n"


def _logical_lines(text: str) -> list:
    lines, cur = [], ""
    for raw in text.splitlines():
        s = raw.strip()
        if s.startswith("+"):
            cur += " " + s[1:]
            continue
        if cur:
            lines.append(cur)
        cur = s
    if cur:
        lines.append(cur)
    return lines


def split_cell(kit, cell: str, input_pin: str = "A", output_pin: str | None = None) -> CellSplit:
    """Stages of a buffer (two) or an inverter (one) from the kit's netlist:
    stage 1 is every device gated by the input; if those drive an internal
    node, stage 2 is every device gated by it."""
    lines = _logical_lines(kit_subckt(kit, cell))
    ports = lines[0].split()[2:]
    if output_pin is None:
        output_pin = ports[0]
    if input_pin not in ports or output_pin not in ports:
        raise CsmError(f"{cell}: pins {input_pin}/{output_pin} not in subckt ports {ports}")
    devs = [l for l in lines[1:] if l and l[0].lower() in "xm"]
    st1 = [d for d in devs if d.split()[2] == input_pin]
    drains = {d.split()[1] for d in st1}
    if drains == {output_pin}:
        if len(st1) != len(devs):
            raise CsmError(f"{cell}: devices not gated by {input_pin}: not a single-stage inverter")
        return CellSplit(cell, ports, input_pin, output_pin, None, [st1])
    if len(drains) != 1 or next(iter(drains)) in ports:
        raise CsmError(f"{cell}: devices gated by {input_pin} drive {sorted(drains)}, "
                       f"not one internal node: not a two-stage buffer")
    internal = drains.pop()
    st2 = [d for d in devs if d.split()[2] == internal]
    if {d.split()[1] for d in st2} != {output_pin} or len(st1) + len(st2) != len(devs):
        raise CsmError(f"{cell}: devices gated by {internal} do not all drive {output_pin}, "
                       f"or some devices belong to neither stage: not a two-stage buffer")
    return CellSplit(cell, ports, input_pin, output_pin, internal, [st1, st2])


# ----------------------------------------------------------------------------
# tables on uniform 2-D grids, bilinear
# ----------------------------------------------------------------------------

@dataclass
class Grid2:
    """values[i, j, c] at (x0 + i dx, y0 + j dy); outside, the edge cells extend linearly."""
    x0: float
    dx: float
    y0: float
    dy: float
    values: np.ndarray

    def __post_init__(self):
        self.values = np.asarray(self.values, float)
        if self.values.ndim == 2:
            self.values = self.values[..., None]
        self.nx, self.ny = self.values.shape[:2]
        v = self.values
        self._a = v[:-1, :-1]
        self._bx = v[1:, :-1] - v[:-1, :-1]
        self._by = v[:-1, 1:] - v[:-1, :-1]
        self._bxy = v[1:, 1:] - v[1:, :-1] - v[:-1, 1:] + v[:-1, :-1]

    def axes(self):
        return self.x0 + self.dx * np.arange(self.nx), self.y0 + self.dy * np.arange(self.ny)

    def __call__(self, x, y):
        """(f, df/dx, df/dy), each of shape x.shape + (channels,)."""
        u = (np.asarray(x, float) - self.x0) * (1.0 / self.dx)
        w = (np.asarray(y, float) - self.y0) * (1.0 / self.dy)
        i = np.clip(u.astype(np.intp), 0, self.nx - 2)      # u >= 0 inside the grid
        j = np.clip(w.astype(np.intp), 0, self.ny - 2)
        fu = (u - i)[..., None]
        fw = (w - j)[..., None]
        a, bx, by, bxy = self._a[i, j], self._bx[i, j], self._by[i, j], self._bxy[i, j]
        return (a + bx * fu + (by + bxy * fu) * fw, (bx + bxy * fw) * (1.0 / self.dx),
                (by + bxy * fu) * (1.0 / self.dy))

    def to_json(self) -> dict:
        return {"x0": self.x0, "dx": self.dx, "y0": self.y0, "dy": self.dy,
                "shape": list(self.values.shape),
                "values": [float(f"{v:.7g}") for v in self.values.ravel()]}

    @classmethod
    def from_json(cls, d: dict) -> "Grid2":
        return cls(d["x0"], d["dx"], d["y0"], d["dy"],
                   np.asarray(d["values"], float).reshape(d["shape"]))


@dataclass
class StageTables:
    """One stage (in -> out) over (v_in, v_out): the DC current into its
    output terminal (A) and its transcapacitances Cii, Cio, Coi, Coo (F).
    basis: channels on the current's grid whose weighted sum each instance
    adds to J (mismatch draws, obrin.dcalc.csm_mismatch); None: none."""
    current: Grid2
    caps: Grid2
    basis: Grid2 | None = None

    @cached_property
    def merged(self) -> Grid2:
        """J, the four C and the basis channels on the current's grid (one
        lookup per evaluation)."""
        xs, ys = self.current.axes()
        X, Y = np.meshgrid(xs, ys, indexing="ij")
        c = self.caps(X, Y)[0]
        parts = [self.current.values[..., :1], c]
        if self.basis is not None:
            parts.append(self.basis.values)
        return Grid2(self.current.x0, self.current.dx, self.current.y0, self.current.dy,
                     np.concatenate(parts, axis=-1))


@dataclass
class CsmModel:
    cell: str
    input: str
    output: str
    internal: str | None
    corner: dict
    vdd: float
    stages: list                                   # StageTables, input side first
    params: dict = field(default_factory=dict)     # fitted parameters: none (see the module doc)
    table_check: dict = field(default_factory=dict)  # worst errors against the tables
    source: dict = field(default_factory=dict)     # grids and runs it came from

    @property
    def inverting(self) -> bool:
        return len(self.stages) % 2 == 1

    def to_json(self, path) -> Path:
        d = {"format": "obrin-csm-1", "cell": self.cell, "input": self.input,
             "output": self.output, "internal": self.internal, "corner": self.corner,
             "vdd": self.vdd, "params": self.params, "table_check": self.table_check,
             "source": self.source,
             "stages": [{"current": s.current.to_json(), "caps": s.caps.to_json()}
                        for s in self.stages]}
        from ..files import write_whole
        return write_whole(path, json.dumps(d))

    @classmethod
    def from_json(cls, path) -> "CsmModel":
        path = Path(path)
        d = json.loads(path.read_text())
        if d.get("format") != "obrin-csm-1":
            raise CsmError(f"{path}: not an OBRIN CSM file (format {d.get('format')!r})")
        st = [StageTables(Grid2.from_json(s["current"]), Grid2.from_json(s["caps"]))
              for s in d["stages"]]
        return cls(d["cell"], d["input"], d["output"], d["internal"], d["corner"], d["vdd"],
                   st, d["params"], d["table_check"], d["source"])


# ----------------------------------------------------------------------------
# measuring the tables in ngspice
# ----------------------------------------------------------------------------

def _grid(lo: float, hi: float, step: float) -> np.ndarray:
    n = int(round((hi - lo) / step))
    return lo + step * np.arange(n + 1)


def _read_table(path: Path) -> tuple:
    with open(path) as f:
        names = [n.lower() for n in f.readline().split()]
        data = np.loadtxt(f, ndmin=2)
    if data.shape[1] != len(names) or data.shape[0] < 1:
        raise CsmError(f"{path}: {data.shape} values for {len(names)} names")
    return names, data


def _stage_ports(split: CellSplit, out: str, inp: str) -> str:
    power = ["vdd" if p.upper().startswith("VDD") or p.upper() == "VPWR" else "0"
             for p in split.power]
    return " ".join([out, inp, *power])


def _dc_run(kit, corner, split: CellSplit, run_dir: Path, stage: int, v: np.ndarray) -> np.ndarray:
    """J[i, j]: DC current into the stage's output at (v_in = v[i], v_out = v[j])."""
    run_dir = worker_dir(kit, run_dir)
    sub = run_dir / "csm_cell.sub"
    sub.write_text(split.subckt_text())
    step = float(v[1] - v[0])
    table = f"csm_dc{stage}.tbl"
    deck = template("csm_dc.sp").substitute(
        header=deck_header(f"OBRIN CSM DC {split.cell} stage {stage}", corner), cell=split.cell,
        stage=f"stage {stage}", subckt_file=sub.name, vdd=f"{corner.vdd:g}",
        ports=_stage_ports(split, "o", "i"), stage_cell=split.stage_name(stage),
        lo=f"{v[0]:.6g}", hi=f"{v[-1] + step / 4:.6g}", step=f"{step:.6g}", table=table)
    run_deck(kit, run_dir, f"csm_dc{stage}", deck, tables=[table])
    names, d = _read_table(run_dir / table)
    col = {n: i for i, n in enumerate(names)}
    ia = np.rint((d[:, col["v(i)"]] - v[0]) / step).astype(int)
    ib = np.rint((d[:, col["v(o)"]] - v[0]) / step).astype(int)
    J = np.full((v.size, v.size), np.nan)
    J[ia, ib] = -d[:, col["i(vo)"]]        # the source's current leaves the node into the stage
    if np.isnan(J).any():
        raise CsmError(f"{run_dir / table}: {int(np.isnan(J).sum())} grid points missing")
    return J


def _ac_run(kit, corner, split: CellSplit, run_dir: Path, stage: int, v: np.ndarray,
            vin: np.ndarray) -> np.ndarray:
    """C[i, j, (Cii, Cio, Coi, Coo)] of one stage at (v_in = vin[i], v_out = v[j]):
    Cxy = charge into terminal x per volt at terminal y. One deck: its
    control loop visits the bias points in row order, one table row each."""
    run_dir = worker_dir(kit, run_dir)
    sub = run_dir / "csm_cell.sub"
    sub.write_text(split.subckt_text())
    table = f"csm_ac{stage}.tbl"
    (run_dir / table).unlink(missing_ok=True)      # the deck appends
    deck = template("csm_ac.sp").substitute(
        header=deck_header(f"OBRIN CSM AC {split.cell} stage {stage}", corner), cell=split.cell,
        stage=f"stage {stage}", subckt_file=sub.name, vdd=f"{corner.vdd:g}",
        ports_i=_stage_ports(split, "oi", "ii"), ports_o=_stage_ports(split, "oo", "io"),
        stage_cell=split.stage_name(stage), freq=f"{AC_FREQ:g}", table=table,
        vin_list=" ".join(f"{a:.6g}" for a in vin), vout_list=" ".join(f"{b:.6g}" for b in v))
    run_deck(kit, run_dir, f"csm_ac{stage}", deck)
    path = run_dir / table
    if not path.exists():
        raise CsmError(f"ngspice run csm_ac{stage} in {run_dir} wrote no {table}")
    try:
        d = np.loadtxt(path, ndmin=2)
    except ValueError as e:
        raise CsmError(f"{path}: does not parse ({e})") from None
    # columns: frequency, v_in, v_out, Im i(VIi), Im i(VOi), Im i(VIo), Im i(VOo)
    want_in, want_out = np.repeat(vin, v.size), np.tile(v, vin.size)
    if d.shape != (vin.size * v.size, 7):
        raise CsmError(f"{path}: {d.shape[0]} rows of {d.shape[1]} values, not "
                       f"{vin.size * v.size} bias points of 7")
    if np.abs(d[:, 1] - want_in).max() > 1e-6 or np.abs(d[:, 2] - want_out).max() > 1e-6:
        raise CsmError(f"{path}: its bias points are not the grid's, in row order")
    w = 2 * np.pi * AC_FREQ
    # into the stage's terminal: minus the source's current
    C = -d[:, 3:7].reshape(vin.size, v.size, 4) / w
    # (Cii, Coi) from the input-excited pair, (Cio, Coo) from the output-excited one
    return C[:, :, [0, 2, 1, 3]]


def _measure_job(kind, kit, corner, split, run_dir, stage, v, vin=None):
    run_dir = kit.prepare_run_dir(Path(run_dir))
    if kind == "dc":
        return _dc_run(kit, corner, split, run_dir, stage, v)
    return _ac_run(kit, corner, split, run_dir, stage, v, vin)


def measure_csm(kit, corner, cell: str, run_dir, dc_step: float = 0.01, cap_step: float = 0.05,
                margin: float = 0.2, input_pin: str = "A", output_pin: str | None = None,
                workers: int | None = None, step: str | None = None) -> CsmModel:
    """DC and small-signal ngspice runs of the cell's stages (all in parallel);
    grids from -margin to VDD + margin. Nothing is fitted. step: the name a
    terminal shows the runs' count under (run_pool)."""
    split = split_cell(kit, cell, input_pin, output_pin)
    run_dir = Path(run_dir)
    vdd = corner.vdd
    vdc = _grid(-margin, vdd + margin, dc_step)
    vac = _grid(-margin, vdd + margin, cap_step)
    # per stage one DC sweep and one small-signal deck that visits the whole
    # bias grid in its control loop
    jobs = []
    for k in range(1, len(split.stages) + 1):
        jobs.append(dict(kind="dc", kit=kit, corner=corner, split=split,
                         run_dir=str(run_dir / f"dc{k}"), stage=k, v=vdc))
        jobs.append(dict(kind="ac", kit=kit, corner=corner, split=split,
                         run_dir=str(run_dir / f"ac{k}"), stage=k, v=vac, vin=vac))
    out = run_pool(_measure_job, jobs, workers=workers, step=step)
    stages = [StageTables(Grid2(vdc[0], dc_step, vdc[0], dc_step, out[2 * k]),
                          Grid2(vac[0], cap_step, vac[0], cap_step, out[2 * k + 1]))
              for k in range(len(split.stages))]
    return CsmModel(cell, input_pin, split.output, split.internal,
                    {"mos": corner.mos, "res": corner.res, "temp_c": corner.temp_c, "vdd": vdd},
                    vdd, stages,
                    source={"dc_step_v": dc_step, "cap_step_v": cap_step,
                            "range_v": [float(vdc[0]), float(vdc[-1])], "ac_freq_hz": AC_FREQ,
                            "run_dir": str(run_dir),
                            "stage_devices": [[l.split()[0] for l in st] for st in split.stages]})
