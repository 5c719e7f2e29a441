"""The line's answer: current-source cell models on the reduced ladder nets,
solved in a window that travels with the edge.

Why it is fast, and still the same answer as the full network's:
- the nets are reduced (obrin.reduction.ticer): via stacks, wires and rppd
  ends folded into single resistors of the same DC value, nothing shorted;
  every cell pin and the ladder's spine nodes stay (about 10 rows a tap);
- rows are ordered net by net along the line (Cuthill-McKee inside), so
  G + a0/h C plus the cells' conductances is a band 10 rows wide whose LU
  fills in only about 7 entries a row; each cell's private nodes (a
  buffer's internal node, a tap buffer's output) are folded into it;
- only the nets the edge is passing through are solved (obrin.dcalc.
  banded_kernel): the ones ahead still sit at their initial rail, the ones
  behind have settled at the other, so the time per question grows with
  the line's length, not its square;
- a question stops once every timed node has crossed every threshold; a
  batch of questions shares the set-up, and a question follows the first
  once the line has forgotten their different input edges; the step loop
  is compiled (numba) and uses no BLAS.

The equations are those of obrin.line.csm_line.solve_line_csm (driver_input
"csm", tap buffers as load models), which stays as the full-network check.
"""
from __future__ import annotations

import time
from dataclasses import dataclass, field

import numpy as np

from ..dcalc.csm import EDGES, CsmError
from ..dcalc.csm_integrate import _Stacked
from .csm_line import LineSolution, _driver_fields, check_line_models, check_model_vdd
from ..reduction.ticer import TAU_NODE, reduce_rc

H_STEP = 1e-12           # s
METHODS = {"bdf2": (1.5, 2.0, 0.5, 0.0), "bdf3": (11 / 6, 3.0, 1.5, 1 / 3)}
METHOD = "bdf3"
# the window, chosen on 32 stages against the whole line solved at once:
# 0.002 ps apart; a front at 1e-2 V misses by 0.09 ps, sleeping at 1e-2 V or
# with no guard by 0.4-8 ps (a tap nearly settled is pulled back when the
# next one switches)
EPS_ON = 1e-3            # V: a block wakes when the one before it has moved this much
EPS_OFF = 1e-3           # V: a node sleeps once this close to its final rail ...
GUARD = 3                # ... and this many blocks behind the furthest mid-swing crossing
NEWTON = 12              # iterations a step may take
TOL_V = 1e-4             # V: Newton's last update (its error is about its square)
REC_DT = 1e-12           # s: waves are sampled at this interval
MERGE_TAP = 2            # the first tap (0-based) at which a batch question may follow the first
MERGE_TOL = 1e-5         # V: every awake node that close to the first question's, shifted
MAX_COUPLED = 4          # network rows one private node may touch
SETTLE_RETRIES = 2       # solves to twice the time a charge's tail may take (mos_ss at 1.08 V, 125 C needs one)


@dataclass
class BandedLine:
    """The line's topology, reduced and ordered, ready for any question."""
    rows: list                 # kept node of each network row
    row: dict                  # original node -> row
    block_of_row: np.ndarray
    blk_row0: np.ndarray
    Gb: np.ndarray
    pattern: tuple             # the LU's fill pattern: pat_ptr, pat_col, pat_up, low_ptr, low_row
    gu: np.ndarray
    cap: np.ndarray            # (n,) grounded C of each row, pins' own C not included
    pin_rows: dict             # load pin without a cell model -> row (its C per edge is added)
    Cq: np.ndarray
    q_blk: np.ndarray
    q_rows: np.ndarray
    st_tab: np.ndarray
    st_in: np.ndarray
    st_out: np.ndarray
    st_blo: np.ndarray
    st_bhi: np.ndarray
    st_slot: np.ndarray
    st_w: np.ndarray           # (stages, basis channels): each stage's mismatch weights
    stack: object              # _Stacked tables
    drivers: list
    stats: dict = field(default_factory=dict)
    table_src: list = field(default_factory=list)   # (cell, stage index) of each stacked table

    @property
    def bandwidth(self) -> int:
        return (self.Gb.shape[1] - 1) // 2


def _cm_order(n: int, edges, start: int) -> list:
    """Cuthill-McKee from `start`: breadth first, neighbours by rising degree.
    From the line's input end its level sets follow the line, so the band
    is narrow and every later row sits further along."""
    nb = [[] for _ in range(n)]
    for a, b in edges:
        nb[a].append(b)
        nb[b].append(a)
    deg = [len(x) for x in nb]
    seen = [False] * n
    order = []
    for root in [start] + sorted(range(n), key=lambda i: deg[i]):
        if seen[root]:
            continue
        seen[root] = True
        queue = [root]
        while queue:
            order.extend(queue)
            nxt = []
            for i in queue:
                for j in sorted(nb[i], key=lambda j: deg[j]):
                    if not seen[j]:
                        seen[j] = True
                        nxt.append(j)
            queue = nxt
    return order


def _stacked(tables: list):
    """The tables' coefficients stacked once per set of cell models (kept on
    the first table, which the models keep alive)."""
    key = tuple(id(t) for t in tables)
    cache = tables[0].__dict__.setdefault("_obrin_stacks", {})
    if key not in cache:
        cache[key] = _Stacked(tables)
    return cache[key]


def _lu_pattern(Gb: np.ndarray, q_rows) -> tuple:
    """Where the Jacobian can be non-zero (G, and each pair of rows one
    private node touches) and where its LU fills in: the kernel walks only
    these entries of the band."""
    from .banded_kernel import fill_pattern
    n, w = Gb.shape
    bw = (w - 1) // 2
    pat = Gb != 0.0
    pat[:, bw] = True
    for touch in q_rows:
        rs = [r for r in touch if r >= 0]
        for a in rs:
            for b in rs:
                pat[a, bw + b - a] = True
    pat = fill_pattern(pat)
    cols = [np.nonzero(pat[i])[0] - bw + i for i in range(n)]
    pat_ptr = np.cumsum([0] + [c.size for c in cols]).astype(np.int64)
    pat_col = np.concatenate(cols).astype(np.int64)
    pat_up = np.array([pat_ptr[i] + np.searchsorted(c, i, side="right")
                       for i, c in enumerate(cols)], np.int64)
    lows = [[] for _ in range(n)]
    for i, c in enumerate(cols):
        for j in c[c < i]:
            lows[j].append(i)
    low_ptr = np.cumsum([0] + [len(x) for x in lows]).astype(np.int64)
    low_row = np.array([i for x in lows for i in sorted(x)], np.int64)
    return pat_ptr, pat_col, pat_up, low_ptr, low_row


def build_banded(nets, joins, drivers, input_port: str, models: dict, load_models: dict,
                 extra_pins=(), reduce: bool = True, tau_node: float = TAU_NODE,
                 stage_weights: dict | None = None) -> BandedLine:
    """nets in signal order (each its own block of rows); drivers as for
    solve_line_csm; load_models {pin: (CsmModel, C at its output)};
    extra_pins: nodes that must stay rows (timed pins). reduce=False keeps
    every node of the extracted network (only 0-ohm joins merged): the
    full-network check. stage_weights: {(driver instance or load pin, stage
    index): weights of that stage table's basis channels} (a mismatch
    draw, obrin.dcalc.csm_mismatch); a stage left out has none."""
    drv = [_driver_fields(d) for d in drivers]
    check_line_models(drv, models, load_models)
    res, caps, net_of, loads = [], {}, {}, set()
    for k, net in enumerate(nets):
        for r in net.res:
            res.append((r.n1, r.n2, r.ohms))
        for nd, c in net.caps.items():
            caps[nd] = caps.get(nd, 0.0) + c
        for nd in net.nodes():
            net_of.setdefault(nd, k)
        loads |= set(net.loads)
    res += [(a, b, 0.0) for a, b in joins]
    unmodelled = sorted(loads - set(load_models) - {i for _, _, i, _ in drv})
    pins = [input_port] + [p for _, _, i, o in drv for p in (i, o)] + list(load_models) \
        + unmodelled + list(extra_pins)
    red = reduce_rc(res, caps, pins, tau_node=tau_node if reduce else 0.0)
    kept = [nd for nd in red.nodes if nd != input_port]
    block = {nd: net_of[nd] for nd in kept}
    idx = {nd: i for i, nd in enumerate(kept)}
    # couplings: resistors, and each driver's input to its output through its private node
    edges = [(idx[a], idx[b]) for (a, b) in red.g if a != input_port and b != input_port]
    for _, _, a, x in drv:
        edges.append((idx[red.of[a]], idx[red.of[x]]))
    # rows net by net (a block each, in signal order), Cuthill-McKee from the
    # input end inside: on line16 a band of 10 and 7 LU entries a row, where
    # Cuthill-McKee alone gives 7 and 12 and blocks that mix two taps
    first = next((idx[b if a == input_port else a] for (a, b) in red.g
                  if input_port in (a, b)), 0)
    order = _cm_order(len(kept), edges, first)
    pos = {i: k for k, i in enumerate(order)}
    order = sorted(order, key=lambda i: (block[kept[i]], pos[i]))
    rows = [kept[i] for i in order]
    n = len(rows)
    rix = {nd: i for i, nd in enumerate(rows)}
    bw = max([abs(rix[kept[a]] - rix[kept[b]]) for a, b in edges] + [1])
    Gb = np.zeros((n, 2 * bw + 1))
    gu = np.zeros(n)
    for (a, b), g in red.g.items():
        if a == input_port or b == input_port:
            other = b if a == input_port else a
            i = rix[other]
            gu[i] += g
            Gb[i, bw] += g
            continue
        i, j = rix[a], rix[b]
        Gb[i, bw] += g
        Gb[j, bw] += g
        Gb[i, bw + j - i] -= g
        Gb[j, bw + i - j] -= g
    cap = np.array([red.caps[nd] for nd in rows])
    blocks = np.array([block[nd] for nd in rows])
    nb = len(nets)
    blk_row0 = np.searchsorted(blocks, np.arange(nb + 1), side="left").astype(np.int64)
    row = {nd: rix[red.of[nd]] for nd in red.of if red.of[nd] != input_port}

    tables, tab_id, table_src = [], {}, []

    def tab(m, k):
        st = m.stages[k]
        if id(st) not in tab_id:
            tab_id[id(st)] = len(tables)
            tables.append(st)
            table_src.append((m.cell, k))
        return tab_id[id(st)]

    Cq, q_blk, q_rows = [], [], []
    st = []     # (table, in, out, slot, weights)
    weights = stage_weights or {}
    none = np.zeros(0)

    def private(c, blk, touch):
        q = len(Cq)
        Cq.append(float(c))
        q_blk.append(blk)
        q_rows.append(touch + [-1] * (MAX_COUPLED - len(touch)))
        return n + q

    for inst, cell, a_pin, x_pin in drv:
        m = models[cell]
        ra, rx_ = row[a_pin], row[x_pin]
        q = private(0.0, blocks[rx_], [ra, rx_])
        st.append((tab(m, 0), ra, q, 0, weights.get((inst, 0), none)))
        st.append((tab(m, 1), q, rx_, 1, weights.get((inst, 1), none)))
    for pin, (m, c_out) in load_models.items():
        rp = row[pin]
        q = private(c_out, blocks[rp], [rp])
        st.append((tab(m, 0), rp, q, 0, weights.get((pin, 0), none)))
    stack = _stacked(tables)
    # private nodes and stages in line order: the kernel walks them in ranges
    qo = sorted(range(len(Cq)), key=lambda q: q_blk[q])
    new_q = {q: i for i, q in enumerate(qo)}
    Cq, q_blk, q_rows = [Cq[q] for q in qo], [q_blk[q] for q in qo], [q_rows[q] for q in qo]
    ext = lambda t: t if t < n else n + new_q[t - n]
    st = [(tb, ext(a), ext(b), sl, w) for tb, a, b, sl, w in st]
    blk_of = lambda t: blocks[t] if t < n else q_blk[t - n]
    st.sort(key=lambda z: min(blk_of(z[1]), blk_of(z[2])))
    st_tab = np.array([s[0] for s in st], np.int64)
    st_in = np.array([s[1] for s in st], np.int64)
    st_out = np.array([s[2] for s in st], np.int64)
    st_blo = np.array([min(blk_of(s[1]), blk_of(s[2])) for s in st], np.int64)
    st_bhi = np.array([max(blk_of(s[1]), blk_of(s[2])) for s in st], np.int64)
    st_slot = np.array([s[3] for s in st], np.int64)
    st_w = np.zeros((len(st), stack.basis))
    for k, s in enumerate(st):
        if s[4].size > stack.basis:
            raise CsmError(f"a stage given {s[4].size} mismatch weights; its table has "
                           f"{stack.basis} basis channels")
        st_w[k, :s[4].size] = s[4]
    return BandedLine(rows, row, blocks, blk_row0, Gb, _lu_pattern(Gb, q_rows), gu, cap,
                      {p: row[p] for p in unmodelled},
                      np.array(Cq), np.array(q_blk, np.int64), np.array(q_rows, np.int64),
                      st_tab, st_in, st_out, st_blo, st_bhi, st_slot, st_w, stack, drv,
                      dict(red.stats, rows=n, bandwidth=bw, private_nodes=len(Cq),
                           stages=len(st), blocks=nb), table_src)


def _stuck_error(run, bad: dict, si: int, slew: float, t_ramp_end: float, t_stop: float,
                 nodes: dict, bl: BandedLine, taps):
    """Question si's edges whose nodes did not complete by t_stop (bad: edge
    -> node names) solved again to the end of the extra time (obrin.dcalc.
    jam.late_time) on the whole line, no window, so no sleeping net looks
    settled; the stuck nodes' waves decide between a jam and a slow line.
    Only on the error path: a line that switches never pays for it."""
    from .jam import late_time, stuck_verdict
    t_from, t_to = late_time(t_stop, t_ramp_end)
    names = [n for n in nodes if any(n in b for b in bad.values())]
    rec = np.array([bl.row[nodes[n]] for n in names], np.int64)
    # waves of every stuck node on a long line: a coarser sampling keeps them small
    rec_dt = max(REC_DT, t_to / 4000)
    o = run([(si, e) for e in bad], t_to, False, rec, rec_dt)
    waves = {e: {n: o["waves"][k, :, names.index(n)] for n in bad[e]}
             for k, e in enumerate(bad)}
    return stuck_verdict(o["t"], waves, t_stop, t_from, slew, taps)


def solve_line_banded(nets, joins, pin_caps_by_edge: dict, drivers, input_port: str,
                      input_slews, vdd: float, nodes: dict, models: dict, load_models: dict,
                      h: float = H_STEP, method: str | None = None, tol_v: float = TOL_V,
                      t_stop: float | None = None, slew_probe=(0.2, 0.8),
                      reduce: bool = True, window: bool = True, record=True,
                      edges=EDGES, banded: BandedLine | None = None, taps=None,
                      merge: bool = True, stage_weights: dict | None = None,
                      supply: dict | None = None) -> list:
    """One LineSolution per input slew (s), each with every edge; the
    questions of a batch share the set-up and run one after another.

    record: the node names whose waves are kept (True: every node, False:
    none); waves cost memory and time in nodes x steps, a question's
    arrivals and slews do not need them.

    taps: the tap nodes in order. In a batch (and with record=False), each
    question after the first follows the first one of its edge: once it
    crosses a tap (MERGE_TAP or later) in the same state as the first did,
    every node within MERGE_TOL, its remaining crossings are the first's,
    shifted in time. A line forgets its input edge within a few taps (on
    line16, inputs of 20 and 200 ps arrive 68.388-68.389 ps apart from t2
    to t16), so the rest of the line need not be solved again.

    stage_weights: each stage instance's mismatch weights (build_banded).

    supply: {cell: CsmSupply} of every cell of the line: each question also
    answers the line's VDD charge per edge (options "supply_charge", C:
    every stage's supply current integrated from the input's edge until
    every node sits at its final rail; obrin.dcalc.csm_supply). A question
    then runs past its last crossing and follows no other.

    Same arguments as solve_line_csm (driver_input "csm"); pin_caps_by_edge
    gives the C of load pins without a cell model. A line whose nodes do not
    all complete the edge by t_stop is an error: obrin.line.jam.LineJamError
    when the line does not switch (the stuck nodes hold still), else
    LineSlowError naming the nodes still moving."""
    t_start = time.perf_counter()
    from .banded_kernel import compiler_seconds, integrate
    compile0 = compiler_seconds()
    drv = [_driver_fields(d) for d in drivers]
    check_model_vdd([models[c] for _, c, _, _ in drv if c in models]
                    + [m for m, _ in load_models.values()], vdd)
    pin_list = list(dict.fromkeys([p for _, _, i, o in drv for p in (i, o)]))
    meas = list(nodes.items())
    timed = [p for _, p in meas] + pin_list
    bl = banded or build_banded(nets, joins, drivers, input_port, models, load_models,
                                extra_pins=[p for _, p in meas], reduce=reduce,
                                stage_weights=stage_weights)
    n = len(bl.rows)
    slews = np.atleast_1d(np.asarray(input_slews, float))
    lo, hi = slew_probe
    t_in0 = 10e-12
    K = len(drv)
    ramps = slews / (hi - lo)
    if t_stop is None:
        t_stop = t_in0 + ramps.max() + 250e-12 * (K + 1)
    method = method or METHOD
    if supply is not None:
        from ..dcalc.csm_supply import supply_stack
        lacking = sorted({c for c, _ in bl.table_src} - set(supply))
        if lacking:
            raise CsmError(f"no supply tables for {', '.join(lacking)}: the VDD charge needs every cell's")
        check_model_vdd(list(supply.values()), vdd)
        scoef = supply_stack([supply[c].stages[k] for c, k in bl.table_src], bl.stack)
    else:
        scoef = np.zeros((1, 4, 3))
    timed_rows = np.array([bl.row[p] for p in timed], np.int64)
    by_row = np.argsort(timed_rows, kind="stable")     # the kernel walks timed rows along the line
    meas_row = timed_rows[by_row]
    levels = np.array([lo, 0.5, hi])
    rec_names = [name for name, _ in meas] if record is True else list(record or ())
    unknown = sorted(set(rec_names) - set(nodes))
    if unknown:
        raise CsmError(f"record: no node {', '.join(unknown)} on this line")
    rec_rows = np.array([bl.row[nodes[name]] for name in rec_names], np.int64)
    record = bool(rec_names)
    sk = bl.stack
    grid = np.array([sk.x0, sk.rx, sk.y0, sk.ry, sk.nx, sk.ny, sk.stride], float)
    tap_of = {p: j for j, p in enumerate(nodes[t] for t in (taps or []))}
    meas_tap = np.array([tap_of.get(timed[i], -1) if i < len(meas) else -1 for i in by_row],
                        np.int64)
    unsort = np.empty_like(by_row)
    unsort[by_row] = np.arange(by_row.size)

    def run(inst, t_end, window, rec_rows, rec_dt=REC_DT, merging=False):
        """The kernel on questions inst [(slew index, edge)] to t_end."""
        E = len(inst)
        Cn = np.empty((E, n))
        for k, (_, e) in enumerate(inst):
            Cn[k] = bl.cap
            for p, r in bl.pin_rows.items():
                Cn[k, r] += pin_caps_by_edge[e][p]
        rising = np.array([e == "rise" for _, e in inst])
        S = int(np.ceil(t_end / rec_dt)) + 1 if rec_rows.size else 1
        o = dict(cross=np.full((E, meas_row.size, 3), np.nan), steps=np.zeros(E, np.int64),
                 newton=np.zeros(E, np.int64), work=np.zeros((E, 2), np.int64),
                 waves=np.zeros((E, S, rec_rows.size)), merged=np.full(E, -1, np.int64),
                 solved=np.full((E, rec_rows.size, 2), np.nan),
                 t=np.arange(S) * rec_dt if rec_rows.size else np.zeros(0))
        follow = np.array([(k % len(edges)) if (merging and k >= len(edges)) else -1
                           for k in range(E)], np.int64)
        ref_slot = np.array([k if (merging and k < len(edges)) else -1 for k in range(E)],
                            np.int64)
        snap = np.zeros((len(edges), len(tap_of), 4, n + bl.Cq.size) if merging
                        else (1, 0, 4, 1))
        out_final = np.zeros((E, n + bl.Cq.size))
        o["charge"] = np.full(E, np.nan)
        o["settled"] = np.zeros(E, np.bool_)
        t0, c0 = time.perf_counter(), compiler_seconds()
        integrate(bl.Gb, *bl.pattern, bl.gu, Cn, bl.blk_row0, bl.block_of_row,
                  bl.Cq, bl.q_blk, bl.q_rows, bl.st_tab, bl.st_in, bl.st_out, bl.st_blo,
                  bl.st_bhi, bl.st_slot, bl.st_w, sk.coef, grid, rising, np.full(E, t_in0),
                  np.array([ramps[si] for si, _ in inst]), float(vdd), float(h),
                  np.array(METHODS[method]), float(t_end), NEWTON, float(tol_v), EPS_ON,
                  EPS_OFF, GUARD, bool(window), meas_row, levels, rec_rows, float(rec_dt),
                  meas_tap, follow, ref_slot, MERGE_TAP, MERGE_TOL, snap,
                  o["cross"], o["steps"], o["merged"], o["newton"], o["work"], o["waves"],
                  out_final, o["solved"], scoef, supply is not None, o["charge"], o["settled"])
        # the loop's own time: a first call also compiles it (compile_s)
        o["kernel_s"] = time.perf_counter() - t0 - (compiler_seconds() - c0)
        o["cross"] = o["cross"][:, unsort]
        bad_newton = [(inst[k], -int(s)) for k, s in enumerate(o["steps"]) if s < 0]
        if bad_newton:
            (si, e), k = bad_newton[0]
            raise CsmError(f"{e} edge, input slew {slews[si] * 1e12:.4g} ps: Newton did not "
                           f"converge in {NEWTON} iterations (to {tol_v:g} V) at step {k} "
                           f"(t = {k * h:.4g} s)")
        return o

    inst = [(s, e) for s in range(slews.size) for e in edges]
    merging = merge and taps is not None and not record and slews.size > 1 and supply is None
    o = run(inst, t_stop, window, rec_rows, merging=merging)
    t_kernel = o["kernel_s"]
    # the VDD charge needs the tail too: a line that crossed every level but
    # had not settled by t_stop (a slow corner) is solved again to twice the
    # time, SETTLE_RETRIES times at most (its crossings come out the same)
    t_run = t_stop
    for _ in range(SETTLE_RETRIES if supply is not None else 0):
        crossed = ~np.isnan(o["cross"]).any(axis=(1, 2))
        if o["settled"].all() or not crossed.all():
            break
        t_run *= 2.0
        o = run(inst, t_run, window, rec_rows, merging=False)
        t_kernel += o["kernel_s"]
    out_cross, out_steps, out_newton, out_work, out_waves, out_merged = (
        o["cross"], o["steps"], o["newton"], o["work"], o["waves"], o["merged"])
    stuck = {}
    for k, (si, e) in enumerate(inst):
        bad = [name for (name, _), cc in zip(meas, out_cross[k]) if np.isnan(cc).any()]
        if bad:
            stuck.setdefault(si, {})[e] = bad
    if stuck:
        si = min(stuck)
        raise _stuck_error(run, stuck[si], si, slews[si], t_in0 + ramps[si], t_stop, nodes,
                           bl, taps)
    if supply is not None and not o["settled"].all():
        k = int(np.nonzero(~o["settled"])[0][0])
        si, e = inst[k]
        raise CsmError(f"{e} edge, input slew {slews[si] * 1e12:.4g} ps: the line had not settled "
                       f"at its rails by {t_run * 1e12:.0f} ps, so its VDD charge is not answered")
    sols = []
    for si, s in enumerate(slews):
        t_in = t_in0 + 0.5 * ramps[si]
        arrival, slew, waves, pin_times, solved = {}, {}, {}, {}, {}
        steps = 0
        for ei, e in enumerate(edges):
            k = si * len(edges) + ei
            c = out_cross[k]
            up = e == "rise"
            t50 = c[:, 1]
            sl = c[:, 2] - c[:, 0] if up else c[:, 0] - c[:, 2]
            nm = len(meas)
            arrival[e] = {name: float(t50[i] - t_in) for i, (name, _) in enumerate(meas)}
            slew[e] = {name: float(sl[i]) for i, (name, _) in enumerate(meas)}
            pin_times[e] = {p: (float(t50[nm + i] - t_in), float(sl[nm + i]))
                            for i, p in enumerate(pin_list)}
            if record:
                waves[e] = {name: out_waves[k, :, i] for i, name in enumerate(rec_names)}
                solved[e] = {name: (float(o["solved"][k, i, 0]), float(o["solved"][k, i, 1]))
                             for i, name in enumerate(rec_names)}
            steps = max(steps, int(out_steps[k]))
        tgrid = o["t"]
        ks = slice(si * len(edges), (si + 1) * len(edges))
        sol = LineSolution(arrival, slew, tgrid, waves, {}, {}, t_in, steps, h,
                           int(out_newton[ks].max()),
                           time.perf_counter() - t_start,
                           {"driver_input": "csm", "load_models": sorted(load_models),
                            "t_stop": t_stop, "input_slew": float(s), "solver": "banded",
                            "reduce": reduce, "window": window, "kernel_s": t_kernel,
                            "rows": n, "bandwidth": bl.bandwidth,
                            "row_steps": int(out_work[ks, 0].sum()),
                            "newton_iterations": int(out_work[ks, 1].sum()),
                            "merged_at_tap": [int(v) for v in out_merged[ks]],
                            "supply_charge": ({e: float(o["charge"][si * len(edges) + ei])
                                               for ei, e in enumerate(edges)}
                                              if supply is not None else None),
                            "method": method,
                            "compile_s": compiler_seconds() - compile0,
                            "reduction": bl.stats}, pin_times, solved)
        sols.append(sol)
    return sols
