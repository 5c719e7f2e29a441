"""The run's plots: error_hist.png, dnl_inl.png and tap_waveforms.png.

Each figure is built by a function of its own and returned unsaved (a
matplotlib Figure without pyplot's global state), so a test reads what
was drawn from its Axes rather than from pixels."""
from __future__ import annotations

from pathlib import Path

import numpy as np

from ..files import save_figure
from ..line.methods import METHODS, split_method
from ..line.metrics import linearity
from ..spec import goal_lsb, limits

EDGES = ("rise", "fall")
PS = 1e12
GOAL_GID = "goal"              # the gid of the goal's lines on a DNL panel
EDGE_COLOURS = {"rise": "C0", "fall": "C3"}
INTERPOLATED_COLOUR = "0.35"   # every interpolated node's trace on the tap waves
HALF_GID = "half_vdd"          # the 50 % line on the tap waves


def _figure(w: float, h: float):
    from matplotlib.figure import Figure
    return Figure(figsize=(w, h))


HIST_GID = "gate"              # the gid of the gates' lines on a histogram panel


def _error_bins(worst: float, floor: float) -> np.ndarray:
    """Bin edges shared by every panel: linear within +-floor, then a
    factor of 2 apart outward past the largest error, symmetric about 0."""
    lin = np.linspace(-floor, floor, 9)
    out = [floor]
    while out[-1] < worst:
        out.append(out[-1] * 2)
    out = np.array(out[1:])
    return np.concatenate([-out[::-1], lin, out])


def error_hist_figure(run):
    """Arrival error against ngspice, every node and edge: a row per driver
    model, a column per net model, every panel on the same axes (a
    symmetric log scale, linear within the answer's gate) so they compare;
    the answer's gate (spec.toml answer_node_abs_ps) and the line gate's
    absolute floor (node_abs_ps) drawn on each."""
    lim = limits()
    gate, floor = lim["answer_node_abs_ps"], lim["node_abs_ps"]
    nodes = run.case.node_names
    ms = [m for m in METHODS if m in run.predictions]
    nets_ = list(dict.fromkeys(split_method(m)[0] for m in ms))
    drivers_ = list(dict.fromkeys(split_method(m)[1] for m in ms))
    errs = {m: {e: np.array([(run.predictions[m].arrival[e][n] - run.spice.arrival[e][n]) * PS
                             for n in nodes]) for e in EDGES} for m in ms}
    worst = max(float(np.abs(v).max()) for d in errs.values() for v in d.values())
    bins = _error_bins(max(worst, gate), gate)
    fig = _figure(3.6 * len(nets_), 2.8 * len(drivers_))
    axes = fig.subplots(len(drivers_), len(nets_), squeeze=False, sharex=True, sharey=True)
    for ax in axes.ravel():
        ax.set_visible(False)
    for m in ms:
        net_m, drv_m = split_method(m)
        ax = axes[drivers_.index(drv_m)][nets_.index(net_m)]
        ax.set_visible(True)
        for e in EDGES:
            ax.hist(errs[m][e], bins=bins, alpha=0.6, color=EDGE_COLOURS[e], label=e)
        for x, style, what in ((gate, "-", f"answer gate +-{gate:g} ps"),
                               (floor, ":", f"line gate floor +-{floor:g} ps")):
            for sign in (1, -1):
                ax.axvline(sign * x, color="k", ls=style, lw=0.9, gid=HIST_GID,
                           label=what if sign > 0 else "_" + what)
        ax.set_xscale("symlog", linthresh=gate, linscale=0.5)
        ticks = [0.0, gate, floor] + [10.0 ** k for k in range(1, 6) if 10.0 ** k < 2 * bins[-1]]
        ticks = sorted({-t for t in ticks if t} | set(ticks))
        ax.set_xticks(ticks)
        ax.set_xticklabels([f"{t:g}" for t in ticks], fontsize=6)
        w = max(float(np.abs(errs[m][e]).max()) for e in EDGES)
        ax.set_title(f"{m}{' (answer)' if m == run.answer else ''}: worst {w:.3g} ps", fontsize=9)
        ax.set_xlabel("arrival error vs ngspice (ps, symmetric log)", fontsize=8)
        ax.set_ylabel("nodes", fontsize=8)
        ax.grid(axis="x", alpha=0.3)
    axes[0][0].legend(fontsize=6)
    fig.tight_layout()
    return fig


def _node_axis(ax, nodes: list, taps: list) -> None:
    """Node k at x = k, bin k (node k to k + 1) at x = k + 0.5; ticks at the taps."""
    ax.set_xticks([nodes.index(t) for t in taps])
    ax.set_xticklabels(taps, fontsize=7 if len(taps) <= 16 else 5)
    ax.set_xlim(-0.5, len(nodes) - 0.5)
    ax.grid(axis="x", alpha=0.3)


def linearity_figure(run, goal: float | None = None):
    """DNL and INL per bin for each edge (a column each): ngspice against the
    answer with the goal at +-goal LSB on the DNL; INL end-point and best-fit
    of both; and the answer's error (answer - ngspice) in DNL per bin and in
    INL per node against the gate's limit."""
    goal = goal_lsb() if goal is None else goal
    gate = limits()["dnl_inl_abs_lsb"]
    nodes, taps = run.case.node_names, run.case.taps
    pred = run.predictions[run.answer]
    fig = _figure(12, 8.5)
    axes = fig.subplots(3, 2, sharex="col")
    for col, e in enumerate(EDGES):
        ls, lp = linearity(run.spice.arrival[e], nodes), linearity(pred.arrival[e], nodes)
        kb = np.arange(len(lp.dnl)) + 0.5          # bins between the nodes they join
        kn = np.arange(len(nodes))
        ax = axes[0][col]
        ax.bar(kb - 0.2, ls.dnl, 0.4, color="0.55", label="ngspice")
        ax.bar(kb + 0.2, lp.dnl, 0.4, color=EDGE_COLOURS[e], label=run.answer)
        for sign in (1, -1):
            ax.axhline(sign * goal, color="k", ls="--", lw=1, gid=GOAL_GID,
                       label=f"goal |DNL| < {goal:g} LSB" if sign > 0 else "_goal")
        w = int(np.argmax(np.abs(lp.dnl)))
        ax.margins(y=0.15)                      # room for the worst bin's label
        ax.annotate(f"{lp.bins[w]}: {lp.dnl[w]:+.3f}", (kb[w], lp.dnl[w]), fontsize=7,
                    xytext=(4, 4 if lp.dnl[w] >= 0 else -10), textcoords="offset points")
        verdict = "pass" if np.max(np.abs(lp.dnl)) < goal else "FAIL"
        ax.set_title(f"DNL per bin ({e}): max |DNL| {abs(lp.dnl[w]):.3f} LSB, {verdict}", fontsize=9)
        ax = axes[1][col]
        # ngspice wide and pale, the answer on top: where they agree both show
        ax.plot(kn, ls.inl_endpoint, "-", color="0.55", lw=3, alpha=0.5, label="ngspice end-point")
        ax.plot(kn, ls.inl_bestfit, ":", color="0.55", lw=3, alpha=0.5, label="ngspice best-fit")
        ax.plot(kn, lp.inl_endpoint, "s-", color=EDGE_COLOURS[e], ms=3,
                label=f"{run.answer} end-point")
        ax.plot(kn, lp.inl_bestfit, "s:", color=EDGE_COLOURS[e], ms=3, label=f"{run.answer} best-fit")
        ax.set_title(f"INL per node ({e})", fontsize=9)
        ax = axes[2][col]
        ax.bar(kb, lp.dnl - ls.dnl, 0.6, color=EDGE_COLOURS[e], alpha=0.6, label="DNL error per bin")
        ax.plot(kn, lp.inl_endpoint - ls.inl_endpoint, "s-", color="k", ms=3, lw=1,
                label="INL end-point error")
        ax.plot(kn, lp.inl_bestfit - ls.inl_bestfit, "s:", color="k", ms=3, lw=1,
                label="INL best-fit error")
        for sign in (1, -1):
            ax.axhline(sign * gate, color="r", ls="--", lw=0.8,
                       label=f"gate +-{gate:g} LSB" if sign > 0 else "_gate")
        ax.set_title(f"{run.answer} - ngspice ({e})", fontsize=9)
        ax.set_xlabel("node (ticks at taps); bin k drawn between nodes k and k+1")
        for ax in axes[:, col]:
            _node_axis(ax, nodes, taps)
    for r in range(3):
        axes[r][0].set_ylabel("LSB")
        axes[r][0].legend(fontsize=7)
    fig.tight_layout()
    return fig


def _solved(sol, e: str, n: str, span: float):
    """The answer's wave of node n as far as the solver solved it: times (s
    from the input's mid crossing) and volts, nothing it held unsolved."""
    t = sol.time - sol.t_in
    first, last = sol.solved[e][n]
    keep = (sol.time >= first) & (sol.time <= last) & (t <= span)
    return t[keep], sol.waves[e][n][keep]


def waves_figure(run):
    """Where the answer's tap waves depart from ngspice's: ngspice solid, the
    answer dashed as far as it was solved (its end marked), the Thevenin
    ramp through the two-pole ladder dotted; a colour per node from a map,
    each ngspice trace named where it crosses."""
    from matplotlib import colormaps
    from matplotlib.lines import Line2D
    from ..line.spice_ref import line_stimulus
    from ..spice.deck import spice_node
    sol = run.csm
    show = list(sol.waves["rise"])               # what the answer kept (obrin.line.methods)
    ramp = _thevenin_waves(run, show)
    w = run.spice.waves
    t = w["time"]
    # the edges' times in the window the reference ran in (the answer's, or
    # its fallback), not the default's: the fall edge moves with the window
    st = line_stimulus(run.case, getattr(run.spice, "half", None))
    vdd = run.case.corner.vdd
    # a colour per tap from a map, in line order: no two alike however many
    # taps; an interpolated node in grey, drawn thin, apart from the taps
    cmap = colormaps["turbo"]
    taps = [n for n in run.case.taps if n in show]
    tap_colour = dict(zip(taps, (cmap(x) for x in np.linspace(0.05, 0.95, len(taps)))))
    colours = [tap_colour.get(n, INTERPOLATED_COLOUR) for n in show]
    widths = [2.6 if n in tap_colour else 1.3 for n in show]
    fig = _figure(13, 5.5)
    axes = fig.subplots(1, 2)
    for ax, e in zip(axes, EDGES):
        t_in = (st["t_rise0"] + st["t_rise1"]) / 2 if e == "rise" else (st["t_fall0"] + st["t_fall1"]) / 2
        span = 1.3 * max(run.spice.arrival[e].values()) + 0.1e-9
        sel = (t >= t_in - 0.05e-9) & (t <= t_in + span)
        # names at one of four heights in turn along the line, so neighbours do not collide
        along = sorted(show, key=lambda n: run.spice.arrival[e][n])
        for i, n in enumerate(show):
            pin = run.line.measure_pin(n)
            ts, vs = (t[sel] - t_in) * PS, w[f"v({spice_node(pin)})"][sel]
            # ngspice wide and pale, the answer dashed on top: where they agree both show
            ax.plot(ts, vs, color=colours[i], lw=widths[i], alpha=0.45 if n in tap_colour else 0.8,
                    gid=f"ngspice:{n}")
            level = vdd * (0.15 + 0.2 * (along.index(n) % 4))
            cross = np.nonzero((vs >= level) if e == "rise" else (vs <= level))[0]
            if cross.size:
                ax.text(ts[cross[0]], level, f" {n}", color=colours[i], fontsize=7, va="center",
                        ha="left", fontweight="bold", zorder=6)
            tc, vc = _solved(sol, e, n, span)
            ax.plot(tc * PS, vc, "--", color=colours[i], lw=1.2, gid=f"answer:{n}", zorder=4)
            if tc.size:
                ax.plot(tc[-1] * PS, vc[-1], "o", color=colours[i], mfc="white", ms=5, mew=1.3,
                        gid=f"answer_end:{n}", zorder=5)
            if ramp is not None:
                tr, pw = ramp
                ax.plot(tr * PS, pw[e][pin], ":", color=colours[i], lw=1)
        ax.axhline(0.5 * vdd, color="k", ls="-.", lw=0.8, gid=HALF_GID)
        ax.text(ax.get_xlim()[0], 0.5 * vdd, " 50 %", fontsize=7, va="bottom")
        ax.set_title(f"{e}: tap waves, a colour per tap, interpolated nodes grey", fontsize=9)
        ax.set_xlabel("time from input 50 % (ps)")
        ax.grid(alpha=0.3)
    axes[0].set_ylabel("V")
    key = [Line2D([], [], color="k", lw=2.6, alpha=0.45, label="ngspice"),
           Line2D([], [], color="k", ls="--", lw=1.2, label=f"{run.answer}, as far as it was solved"),
           Line2D([], [], color="k", ls="", marker="o", mfc="white", ms=5, mew=1.3,
                  label=f"{run.answer} stops solving the node (asleep at its rail, or every node timed)"),
           Line2D([], [], color="k", ls=":", lw=1, label="Thevenin ramp, two-pole ladder"),
           Line2D([], [], color=INTERPOLATED_COLOUR, lw=1.3, label="an interpolated node (ngspice)"),
           Line2D([], [], color="k", ls="-.", lw=0.8, label="50 % of VDD (where t50 is read)")]
    fig.legend(handles=key, fontsize=8, loc="lower center", ncol=3, frameon=False)
    fig.tight_layout(rect=(0, 0.09, 1, 1))
    return fig


def _thevenin_waves(run, show):
    from ..line.predict import node_waves
    if "two_pole/thevenin_ramp" not in run.predictions:
        return None
    pred = run.predictions["two_pole/thevenin_ramp"]
    nets = [run.nets[n] for n in ["in", "d0"] + [p for _, p in run.case.stage_points]]
    t = np.linspace(-0.05e-9, 1.3 * max(run.spice.arrival["rise"].values()) + 0.1e-9, 600)
    pins = [run.line.measure_pin(n) for n in show]
    return t, node_waves(pred.sources, nets, run.line.joins, run.pin_caps, run.drivers, "in",
                         run.case.input_slew_ps * 1e-12, run.case.corner.vdd, pins, t, method="two_pole")


PLOTS = (("hist", "error_hist.png", error_hist_figure), ("linearity", "dnl_inl.png", linearity_figure),
         ("waves", "tap_waveforms.png", waves_figure))


def write_plots(run, out_dir: Path) -> dict:
    """Every plot saved into out_dir: key -> path."""
    files = {}
    for key, name, build in PLOTS:
        files[key] = save_figure(build(run), Path(out_dir) / name)
    return files
