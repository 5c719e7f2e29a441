"""Current-source models (CSM) of buffer and inverter cells, measured in
ngspice stage by stage, and the integrator that solves circuits of them
(the coupled line itself: obrin.dcalc.csm_line).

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

Time integration: BDF2 at a fixed step; Newton on the cells' nodes only: the
linear network is eliminated once per run (its matrix G + 3/(2h) C is
constant), so each step is one dense mat-vec plus a small Newton system.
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
from ..spice.run import run_deck, run_pool, template

EDGES = ("rise", "fall")
AC_FREQ = 1e6            # Hz: far below any pole of a forced terminal, so Im(Y)/w = C
TABLE_REL = 0.03         # fit_csm's check against the characterisation tables ...
TABLE_ABS = 1e-12        # ... or this, whichever is larger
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


# ----------------------------------------------------------------------------
# the integrator: a linear network (eliminated) and stage instances (Newton)
# ----------------------------------------------------------------------------

def _bdf2():
    """v'(t_k+1) ~ (a0 v_k+1 - a1 v_k + a2 v_k-1) / h with a fixed step."""
    return 1.5, 2.0, 0.5


@dataclass
class _Circuit:
    """E independent copies (a batch) of one topology.

    Network: n unknown nodes, (G + a0/h C) precomputed as Ainv (E, n, n), the
    port's conductance column bu (E, n), grounded C Cd (E, n) or, for a
    reduced network, its full C matrix (E, n, n). Device nodes:
    the network nodes P (rows into the network) where stage currents enter,
    then internal nodes Q (with a linear grounded C Cq (E, NQ), maybe 0), then
    one slot for the port itself. groups: (StageTables, in_idx, out_idx) with
    indices into that node list (index N = len(P) + NQ is the port)."""
    Ainv: np.ndarray
    bu: np.ndarray
    Cd: np.ndarray
    P: np.ndarray
    Cq: np.ndarray
    groups: list


class _Stacked:
    """Several merged stage tables on one grid, looked up together: one gather
    per Newton iteration for every stage terminal of the circuit."""

    def __init__(self, tables: list):
        grids = [t.merged for t in tables]
        g0 = grids[0]
        for g in grids[1:]:
            if (g.x0, g.dx, g.y0, g.dy, g.values.shape) != (g0.x0, g0.dx, g0.y0, g0.dy,
                                                              g0.values.shape):
                raise CsmError("CSM tables on different grids cannot be solved together; "
                               "measure them with the same dc_step and margin")
        self.x0, self.y0, self.rx, self.ry = g0.x0, g0.y0, 1.0 / g0.dx, 1.0 / g0.dy
        self.nx, self.ny = g0.nx, g0.ny
        # every table padded with zero channels to the most basis channels of any
        width = max(g.values.shape[-1] for g in grids)
        self.basis = width - 5

        def padded(a):
            return np.pad(a, [(0, 0)] * (a.ndim - 1) + [(0, width - a.shape[-1])])
        # (table, i, j, 4 coefficients, channel) flattened over (table, i, j)
        coef = np.stack([np.stack([padded(g._a), padded(g._bx), padded(g._by), padded(g._bxy)],
                                  axis=-2) for g in grids])
        self.coef = coef.reshape(-1, 4, coef.shape[-1])
        self.stride = (self.nx - 1) * (self.ny - 1)

    def __call__(self, tab, x, y):
        """f, df/dx, df/dy at (x, y) of table tab (each broadcast alike): (..., channels)."""
        u = (x - self.x0) * self.rx
        w = (y - self.y0) * self.ry
        i = np.minimum(np.maximum(u.astype(np.intp), 0), self.nx - 2)
        j = np.minimum(np.maximum(w.astype(np.intp), 0), self.ny - 2)
        fu = (u - i)[..., None]
        fw = (w - j)[..., None]
        c = self.coef[tab * self.stride + i * (self.ny - 1) + j]
        a, bx, by, bxy = c[..., 0, :], c[..., 1, :], c[..., 2, :], c[..., 3, :]
        dy = by + bxy * fu
        return a + bx * fu + dy * fw, (bx + bxy * fw) * self.rx, dy * self.ry


def _integrate(c: _Circuit, u_of, h: float, n_steps: int, x_init, V_init, rec_net, rec_dev,
               newton: int = 12, tol_v: float = 1e-7, done=None, check_every: int = 200):
    """BDF2 at step h from a quiet start (x_init, V_init held since t = -inf).
    rec_net: network rows to record (-1: the port); rec_dev: device-node
    indices to record. done(out_net so far): every check_every steps, whether
    everything wanted has happened; the solve then ends there (what it
    recorded is what the full n_steps would have recorded up to that step).
    Returns t, rec_net waves (steps, E, k), rec_dev waves, the most Newton
    iterations any step took."""
    a0, a1, a2 = (a / h for a in _bdf2())
    E, n = c.Cd.shape[:2]
    NP = c.P.size
    NQ = c.Cq.shape[1]
    N = NP + NQ
    Zpp = c.Ainv[:, c.P][:, :, c.P]          # (E, NP, NP): volts at P per amp drawn at P
    Zxp = c.Ainv[:, :, c.P]                  # (E, n, NP)
    tables = list({id(g[0]): g[0] for g in c.groups}.values())
    if any(t.basis is not None for t in tables):
        raise CsmError("stage tables with mismatch channels are solved by the banded answer "
                       "(obrin.dcalc.csm_banded) alone")
    slot = {id(tb): k for k, tb in enumerate(tables)}
    stack = _Stacked(tables)
    tab = np.concatenate([np.full(g[1].size, slot[id(g[0])]) for g in c.groups])
    tin = np.concatenate([g[1] for g in c.groups])
    tout = np.concatenate([g[2] for g in c.groups])
    T = tin.size
    # currents: [into inputs | into outputs] (E, 2T) -> nodes (E, N); the port column dropped
    S_cur = np.zeros((2 * T, N + 1))
    S_cur[np.arange(T), tin] = 1.0
    S_cur[T + np.arange(T), tout] = 1.0
    S_cur = S_cur[:, :N]
    # derivatives: [dIin/dvin | dIin/dvout | dIout/dvin | dIout/dvout] (E, 4T) -> Jacobian entries
    rows = np.concatenate([tin, tin, tout, tout])
    cols = np.concatenate([tin, tout, tin, tout])
    keep = (rows < N) & (cols < N)
    flat = rows * N + cols
    upos, inv = np.unique(flat[keep], return_inverse=True)
    S_jac = np.zeros((4 * T, upos.size))
    S_jac[np.nonzero(keep)[0], inv] = 1.0
    eyeP = np.eye(NP)
    dq = a0 * c.Cq                                           # (E, NQ)
    qdiag = (NP + np.arange(NQ)) * N + NP + np.arange(NQ)

    t = np.arange(n_steps + 1) * h
    x, x_p = x_init.copy(), x_init.copy()
    V, V_p = V_init.copy(), V_init.copy()
    u = u_of(t[0])
    u_p = u.copy()
    rec_net = np.asarray(rec_net)
    net_rows = np.clip(rec_net, 0, None)
    on_port = rec_net < 0
    out_net = np.empty((n_steps + 1, E, rec_net.size))
    out_dev = np.empty((n_steps + 1, E, len(rec_dev)))
    out_net[0] = np.where(on_port, u[:, None], x[:, net_rows])
    out_dev[0] = V[:, rec_dev]
    most = 0
    cur = np.empty((E, 2 * T))
    dcur = np.empty((E, 4 * T))
    dI = np.zeros((E, N * N))
    for k in range(1, n_steps + 1):
        u_n = u_of(t[k])
        hist = a1 * x - a2 * x_p
        hist = np.matmul(c.Cd, hist[..., None])[..., 0] if c.Cd.ndim == 3 else c.Cd * hist
        x0 = np.matmul(c.Ainv, (c.bu * u_n[:, None] + hist)[..., None])[..., 0]
        hV = np.concatenate([a1 * V - a2 * V_p, (a1 * u - a2 * u_p)[:, None]], axis=1)
        x0P = x0[:, c.P]
        Vn = 2.0 * V - V_p
        for it in range(newton):
            Ve = np.concatenate([Vn, u_n[:, None]], axis=1)
            D = a0 * Ve - hV
            vi, vo, Di, Do = Ve[:, tin], Ve[:, tout], D[:, tin], D[:, tout]
            f, fi, fo = stack(tab, vi, vo)
            cii, cio, coi, coo = f[..., _CII], f[..., _CIO], f[..., _COI], f[..., _COO]
            cur[:, :T] = cii * Di + cio * Do
            cur[:, T:] = f[..., _J] + coi * Di + coo * Do
            dcur[:, :T] = a0 * cii
            dcur[:, T:2 * T] = a0 * cio
            dcur[:, 2 * T:3 * T] = fi[..., _J] + a0 * coi
            dcur[:, 3 * T:] = fo[..., _J] + a0 * coo
            I = cur @ S_cur                                   # (E, N) into the devices
            dI[:, upos] = dcur @ S_jac
            dI[:, qdiag] += dq
            dIm = dI.reshape(E, N, N)
            IP = I[:, :NP]
            R = np.concatenate([Vn[:, :NP] - x0P + np.matmul(Zpp, IP[..., None])[..., 0],
                                I[:, NP:] + c.Cq * D[:, NP:N]], axis=1)
            Jac = np.concatenate([np.matmul(Zpp, dIm[:, :NP, :]), dIm[:, NP:, :]], axis=1)
            Jac[:, :NP, :NP] += eyeP
            step = np.linalg.solve(Jac, R[..., None])[..., 0]
            Vn = Vn - step
            worst = np.abs(step).max()
            if worst < tol_v:
                break
        else:
            raise CsmError(f"step {k} (t = {t[k]:.4g} s): Newton did not converge in {newton} "
                           f"iterations (last update {worst:.3g} V)")
        most = max(most, it + 1)
        IP = IP - np.matmul(dIm[:, :NP, :], step[..., None])[..., 0]   # currents at the final Vn
        x_p, x = x, x0 - np.matmul(Zxp, IP[..., None])[..., 0]
        V_p, V = V, Vn
        u_p, u = u, u_n
        out_net[k] = np.where(on_port, u[:, None], x[:, net_rows])
        out_dev[k] = V[:, rec_dev]
        if done is not None and k % check_every == 0 and done(out_net[:k + 1]):
            return t[:k + 1], out_net[:k + 1], out_dev[:k + 1], most
    return t, out_net, out_dev, most


def _crossings(t, w, level, rising):
    """First crossing of `level` in each column of w (steps, k), linear
    between samples; rising: bool per column. NaN where none."""
    d = w - level
    rising = np.broadcast_to(np.asarray(rising), d.shape[1:])
    up = (d[:-1] < 0) & (d[1:] >= 0)
    dn = (d[:-1] > 0) & (d[1:] <= 0)
    hit = np.where(rising, up, dn)
    any_ = hit.any(axis=0)
    i = np.argmax(hit, axis=0)
    k = np.arange(w.shape[1])
    w0, w1 = w[i, k], w[i + 1, k]
    with np.errstate(invalid="ignore", divide="ignore"):
        out = t[i] + (level - w0) / (w1 - w0) * (t[i + 1] - t[i])
    return np.where(any_, out, np.nan)


def edge_measure(t, w, vdd, rising, thresholds=(0.5, 0.2, 0.8)):
    """(t_mid, slew lo-hi) of every column of w; rising: bool or one per column."""
    mid, lo, hi = thresholds
    r = np.asarray(rising)
    t50 = _crossings(t, w, mid * vdd, r)
    a = _crossings(t, w, np.where(r, lo, hi) * vdd, r)
    b = _crossings(t, w, np.where(r, hi, lo) * vdd, r)
    return t50, b - a


# ----------------------------------------------------------------------------
# the cell on a capacitive load (the characterisation set-up), batched
# ----------------------------------------------------------------------------

def input_edge(slew, in_edge: str, vdd: float, thresholds, wave=None, t0: float = 5e-12):
    """The input edge of each batch entry (lo-hi time slew[e]) from t0: an
    ideal linear ramp (wave None), or the driver waveform a Liberty declares
    (obrin.liberty.model.DriverWaveform: its times at slew[e], its
    normalized voltages, piecewise linear between them as the
    characterisation's pwl source). Returns u_of(t) -> (E,) input volts, the
    time each entry crosses the input threshold, and the edge's full length."""
    slew = np.asarray(slew, float)
    mid, lo, hi = thresholds
    rising = in_edge == "rise"
    v_in0 = 0.0 if rising else vdd
    sign = 1.0 if rising else -1.0
    f_mid = mid if rising else 1.0 - mid        # the fraction of the swing covered at mid
    if wave is None:
        ramp = slew / (hi - lo)
        u_of = lambda tt: v_in0 + sign * vdd * np.clip((tt - t0) / ramp, 0.0, 1.0)
        return u_of, t0 + ramp * f_mid, ramp
    frac = np.asarray(wave.index_2, float)
    if np.any(np.diff(frac) <= 0) or frac[0] != 0.0 or frac[-1] != 1.0:
        raise CsmError(f"driver waveform {wave.name}: normalized voltages must rise from 0 to 1")
    times = np.stack([wave.times(float(x)) for x in slew]) + t0      # (E, L)
    if np.any(np.diff(times, axis=1) < 0):
        raise CsmError(f"driver waveform {wave.name}: times fall with the voltage")
    rows = np.arange(slew.size)
    L = frac.size

    def u_of(tt):
        k = np.clip(np.sum(times <= tt, axis=1) - 1, 0, L - 2)
        ta, tb = times[rows, k], times[rows, k + 1]
        u = np.where(tb > ta, (tt - ta) / np.where(tb > ta, tb - ta, 1.0), 1.0)
        f = np.where(tt <= times[:, 0], 0.0, np.where(tt >= times[:, -1], 1.0,
                     frac[k] + np.clip(u, 0.0, 1.0) * (frac[k + 1] - frac[k])))
        return v_in0 + sign * vdd * f

    t_mid = np.array([np.interp(f_mid, frac, row) for row in times])
    return u_of, t_mid, times[:, -1] - t0


def simulate_load(model: CsmModel, slew, load, in_edge: str, h: float = 0.25e-12,
                  thresholds=(0.5, 0.2, 0.8), t_end: float | None = None, waves: bool = False,
                  input_wave=None):
    """The cell driven by an input edge (lo-hi time = slew; an ideal linear
    ramp, or the DriverWaveform input_wave) into a grounded C, as in
    characterisation: arrays of delay (output mid minus input mid) and output
    slew over the broadcast shape of slew and load. With waves=True also
    (t, v_out (steps, k), v_internal or None)."""
    slew, load = np.broadcast_arrays(np.asarray(slew, float), np.asarray(load, float))
    shape = slew.shape
    slew, load = slew.ravel(), load.ravel()
    if t_end is None:
        _, _, length = input_edge(slew, in_edge, model.vdd, thresholds, input_wave)
        t_end = 5e-12 + float(np.max(length)) + 150e-12 + 12e3 * (load.max() + 3e-15)
    d, s, t, out, internal = drive_network(model, slew, np.zeros((slew.size, 1, 1)), load[:, None],
                                           in_edge, h, thresholds, t_end, what="output",
                                           input_wave=input_wave, whole=waves)
    res = d.reshape(shape), s.reshape(shape)
    if waves:
        return res + (t, out, internal)
    return res


def drive_network(model: CsmModel, slew, G, C, in_edge: str, h: float, thresholds, t_end: float,
                  what: str = "driver pin", input_wave=None, whole: bool = False):
    """The cell driven by an input edge (lo-hi time slew[e]; an ideal linear
    ramp by default, the DriverWaveform input_wave if given) into a linear
    network of its own per batch entry e: conductances G (E, n, n) and
    grounded C (E, n), node 0 the cell's output pin. Returns delay (output
    mid minus input mid) and output slew per entry, then t, the output waves
    (steps, E) and the internal node's (or None): up to t_end if whole, else
    until every output has passed its last slew threshold (t_end at most)."""
    slew = np.asarray(slew, float)
    E, n = C.shape
    vdd = model.vdd
    rising = in_edge == "rise"
    n_steps = int(np.ceil(t_end / h))
    a0 = _bdf2()[0] / h
    v_in0 = 0.0 if rising else vdd
    u_of, t_in, _ = input_edge(slew, in_edge, vdd, thresholds, input_wave)
    ns = len(model.stages)
    # node list: P = [out], Q = [internal] (two stages), then the port (the input)
    NQ = ns - 1
    N = 1 + NQ
    # one instance per stage; the batch axis carries the E copies
    if ns == 2:
        groups = [(model.stages[0], np.array([N]), np.array([1])),
                  (model.stages[1], np.array([1]), np.array([0]))]
    else:
        groups = [(model.stages[0], np.array([N]), np.array([0]))]
    A = G + a0 * C[:, :, None] * np.eye(n)[None]
    c = _Circuit(Ainv=np.linalg.inv(A), bu=np.zeros((E, n)), Cd=C, P=np.array([0]),
                 Cq=np.zeros((E, NQ)), groups=groups)
    out_start = vdd - v_in0 if model.inverting else v_in0
    x_init = np.full((E, n), out_start)
    V_init = np.full((E, N), out_start)
    if NQ:
        V_init[:, 1] = vdd - out_start
    out_rising = (not rising) if model.inverting else rising
    mid, lo, hi = thresholds
    last = (hi if out_rising else lo) * vdd        # the output's last threshold to cross
    # every output past its last threshold: its crossings are all known
    done = lambda w: bool(((w[-1, :, 0] >= last) if out_rising else (w[-1, :, 0] <= last)).all())
    t, w, wd, _ = _integrate(c, u_of, h, n_steps, x_init, V_init, [0], list(range(N)),
                             done=None if whole else done)
    out = w[:, :, 0]
    t_out, s = edge_measure(t, out, vdd, out_rising, thresholds)
    if np.isnan(t_out).any() or np.isnan(s).any():
        raise CsmError(f"{model.cell}: {what} did not cross its thresholds within {t_end:.3g} s")
    return t_out - t_in, s, t, out, (wd[:, :, 1] if NQ else None)


def _library_thresholds(tables) -> tuple:
    hdr = getattr(tables, "header", None)
    if hdr is None:
        return (0.5, 0.2, 0.8)
    mids = {hdr.input_threshold(e) for e in EDGES} | {hdr.output_threshold(e) for e in EDGES}
    los = {hdr.slew_thresholds(e) for e in EDGES}
    if len(mids) != 1 or len(los) != 1 or hdr.slew_derate_from_library != 1.0:
        raise CsmError(f"library {getattr(tables, 'name', '')}: thresholds differ by edge or "
                       f"slew derate != 1; not supported by the CSM check")
    (lo, hi), = los
    return (mids.pop(), lo, hi)


def _arc_tables(tables, cell: str, pin: str) -> dict:
    if hasattr(tables, "cells"):
        return tables.cells[cell].arc(pin).tables
    if hasattr(tables, "arc"):
        return tables.arc(pin).tables
    return dict(tables)


def library_input_waves(tables, cell: str) -> dict:
    """{input edge: DriverWaveform or None} the tables were made with: the
    library's driver_waveform_rise/fall of the cell where it declares them
    (LibraryData), None (an ideal linear ramp, Liberty's default) otherwise."""
    if hasattr(tables, "input_waveform") and cell in getattr(tables, "cells", {}):
        return {e: tables.input_waveform(cell, e) for e in EDGES}
    return {e: None for e in EDGES}


# the check's own step: at 0.5 ps its delays and slews move by at most
# 0.012 ps against 0.25 ps (buf_2, inv_1, every table point at tt), a
# hundredth of the check's 1 ps floor, in half the time
CHECK_STEP = 0.5e-12


def table_errors(model: CsmModel, tables, h: float = CHECK_STEP, thresholds=None,
                 input_waves: dict | None = None) -> dict:
    """Model against every point of the cell's NLDM tables (LibraryData, Cell
    or {table type: Table}); per table type the model values, errors (s) and
    relative errors, and the worst point against max(3 %, 1 ps). The model is
    driven as the tables were made: input_waves {input edge: DriverWaveform
    or None}, by default the driver waveforms a LibraryData declares for the
    cell (an ideal ramp where none is declared)."""
    arc = _arc_tables(tables, model.cell, model.input)
    thresholds = thresholds or _library_thresholds(tables)
    if input_waves is None:
        input_waves = library_input_waves(tables, model.cell)
    out = {}
    for in_edge in EDGES:
        out_edge = ("fall" if in_edge == "rise" else "rise") if model.inverting else in_edge
        T, S = arc[f"cell_{out_edge}"], arc[f"{out_edge}_transition"]
        sl, ld = np.meshgrid(T.index_1, T.index_2, indexing="ij")
        d, s = simulate_load(model, sl, ld, in_edge, h=h, thresholds=thresholds,
                             input_wave=input_waves.get(in_edge))
        for name, val, ref in ((f"cell_{out_edge}", d, T.values),
                               (f"{out_edge}_transition", s, S.values)):
            err = val - ref
            tol = np.maximum(TABLE_REL * np.abs(ref), TABLE_ABS)
            out[name] = {"model": val, "ref": ref, "err": err, "rel": err / ref,
                         "ratio": np.abs(err) / tol, "index_1": T.index_1, "index_2": T.index_2,
                         "input": (input_waves.get(in_edge).name if input_waves.get(in_edge)
                                   is not None else "ramp")}
    tabs = [k for k in out]
    worst = max(tabs, key=lambda k: out[k]["ratio"].max())
    w = out[worst]
    i, j = np.unravel_index(np.argmax(w["ratio"]), w["ratio"].shape)
    out["worst"] = {"table": worst, "ratio": float(w["ratio"].max()),
                    "slew_s": float(w["index_1"][i]), "load_f": float(w["index_2"][j]),
                    "model_s": float(w["model"][i, j]), "table_s": float(w["ref"][i, j]),
                    "input": w["input"],
                    "max_abs_err_s": float(max(np.abs(out[k]["err"]).max() for k in tabs)),
                    "max_rel_err": float(max(np.abs(out[k]["rel"]).max() for k in tabs))}
    return out


def check_csm(model: CsmModel, tables, check: bool = True) -> CsmModel:
    """Store the model's worst error against its cell's NLDM tables (driven
    by the input edge the tables declare, table_errors); with
    check=True every table point must be within max(3 %, 1 ps), or this
    raises naming the worst point."""
    err = table_errors(model, tables)
    model.table_check = err["worst"]
    if check and err["worst"]["ratio"] > 1.0:
        w = err["worst"]
        raise CsmError(f"{model.cell}: CSM misses {w['table']} at slew {w['slew_s']:.3g} s, "
                       f"load {w['load_f']:.3g} F ({w['input']} input): {w['model_s']:.4g} s "
                       f"vs {w['table_s']:.4g} s, {w['ratio']:.2f} x the limit "
                       f"max({TABLE_REL:.0%}, {TABLE_ABS * 1e12:g} ps)")
    return model


def fit_csm(kit, corner, cell: str, run_dir, tables, input_pin: str = "A", check: bool = True,
            workers: int | None = None, step: str | None = None, **measure) -> CsmModel:
    """Measure the cell's CSM (workers bounds its pool) and check it against
    its characterisation tables (check_csm; tables=None: measure only). Free
    parameters: none: the tables are a check, not a target."""
    model = measure_csm(kit, corner, cell, run_dir, input_pin=input_pin, workers=workers, step=step,
                        **measure)
    if tables is not None:
        check_csm(model, tables, check)
    return model
