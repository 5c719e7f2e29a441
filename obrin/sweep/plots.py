"""The sweep's plots: DNL of every bin at every point (a heat map per edge:
bins across, points down) and the worst |DNL| against supply and
temperature per pair of cornerMOSlv and cornerRES sections. An extrapolated point (temperature outside the
kit's qualified range) is marked in both: its label ends in "(extrap.)" and
its markers are hollow; a jammed point's row is grey and labelled so."""
from __future__ import annotations

from pathlib import Path

import numpy as np

from ..files import save_figure
from ..line.metrics import bin_labels, linearity
from ..spec import goal_lsb

EDGES = ("rise", "fall")
EXTRAP = " (extrap.)"
CLIP_GOALS = 4.0
TEMP_COLOURS = ("tab:blue", "tab:green", "tab:red", "tab:purple", "tab:orange", "tab:brown")


def _save(fig, path: Path) -> Path:
    """A pyplot figure written whole, then closed."""
    import matplotlib.pyplot as plt
    try:
        return save_figure(fig, path)
    finally:
        plt.close(fig)


def point_label(p, jammed: bool = False, withheld: bool = False) -> str:
    return p.name + (EXTRAP if p.extrapolated else "") + (" jammed" if jammed else "") + \
        (" withheld" if withheld else "")


def plot_heatmap(run, path: Path) -> Path:
    return _save(heatmap_figure(run), path)


def plot_worst(rows, path: Path) -> Path:
    return _save(worst_figure(rows), path)


def heatmap_figure(run):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    nodes = run.case.node_names
    bins = bin_labels(nodes)
    goal = goal_lsb()
    n = len(run.answers)
    # a row a point: past the spec's 45 points (--pairs all) the rows and
    # their labels are drawn half as tall, so the figure stays a page or two
    row, label_pt = (0.26, 7) if n <= 45 else (0.13, 5)
    size = (min(max(10.0, 4 + 0.14 * len(bins)), 22), 2.8 + row * n)
    fig, axes = plt.subplots(1, 2, figsize=size, squeeze=False, constrained_layout=True)
    # a box the size of a cell (in points^2, from the panels' rough size)
    cell = min((size[0] - 2.5) / 2 * 72 / len(bins), (size[1] - 1.6) * 72 / max(n, 1))
    box = (0.9 * cell) ** 2
    dnl = {e: np.full((n, len(bins)), np.nan) for e in EDGES}
    for i, a in enumerate(run.answers):
        if a.jam is None and not a.withheld:
            for e in EDGES:
                dnl[e][i] = linearity(a.arrival[e], nodes).dnl
    # the colours span +-4 x the goal: the interior's pattern shows, and a
    # first bin of several LSB saturates (the colour bar's ends say so)
    lim = CLIP_GOALS * goal
    cmap = plt.get_cmap("RdBu_r").with_extremes(bad="0.6")
    labels = [point_label(a.point, a.jam is not None, bool(a.withheld)) for a in run.answers]
    for ax, e in zip(axes[0], EDGES):
        im = ax.imshow(np.ma.masked_invalid(dnl[e]), aspect="auto", cmap=cmap, vmin=-lim, vmax=lim,
                       interpolation="nearest")
        # the user's limit: every cell at or past it outlined
        over = np.abs(np.nan_to_num(dnl[e])) >= goal
        ys, xs = np.nonzero(over)
        ax.scatter(xs, ys, s=box, marker="s", facecolors="none", edgecolors="k", linewidths=0.8)
        # past the colour scale's ends the colour says nothing more: the value is written
        for y, x in zip(*np.nonzero(np.abs(np.nan_to_num(dnl[e])) > lim)):
            ax.text(x, y, f"{dnl[e][y, x]:+.1f}", ha="center", va="center", fontsize=5,
                    color="w", gid="past_scale")
        ax.set_yticks(range(n), labels, fontsize=label_pt)
        step = max(1, len(bins) // 16)
        ax.set_xticks(range(0, len(bins), step), [bins[k] for k in range(0, len(bins), step)],
                      rotation=90, fontsize=6)
        # a short title a panel: the two long ones ran into each other
        ax.set_title(f"{e} edge", fontsize=9)
        ax.set_xlabel("bin")
    fig.colorbar(im, ax=axes[0].tolist(), label="DNL (LSB)", shrink=0.8, extend="both")
    fig.suptitle(f"{run.case.name}: DNL per bin at every point (boxed: |DNL| >= {goal:g} LSB; past "
                 f"+-{lim:g} LSB the value written)", fontsize=10)
    return fig


def worst_figure(rows):
    """rows: point_rows' table. One panel per pair (cornerMOSlv with
    cornerRES section) and edge: worst |DNL| against supply, a line per
    temperature, a jammed point an x at the top. Columns are the MOS
    sections; a MOS section swept with several RES sections has a row of
    panels per RES section (its paired one first), per edge."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    goal = goal_lsb()
    pairs = list(dict.fromkeys(zip(rows["mos"], rows["res"])))
    corners = list(dict.fromkeys(m for m, _ in pairs))
    rank = {}
    for m, r in pairs:
        rank[(m, r)] = sum(1 for q in rank if q[0] == m)
    per = max(rank.values()) + 1 if rank else 1
    temps = sorted(set(rows["temp_c"]))
    colors = [TEMP_COLOURS[k % len(TEMP_COLOURS)] for k in range(len(temps))]
    fig, axes = plt.subplots(2 * per, len(corners), figsize=(2.6 * len(corners) + 1.5, 2.6 * 2 * per),
                             squeeze=False, sharey=True, constrained_layout=True)
    top = np.nanmax(rows["max_abs_dnl_lsb"].to_numpy(float)) if rows["max_abs_dnl_lsb"].notna().any() else goal
    used = set()
    for i, e in enumerate(EDGES):
        for (m, r), k_res in rank.items():
            row, j = i * per + k_res, corners.index(m)
            ax = axes[row][j]
            used.add((row, j))
            ax.axhline(goal, color="k", lw=0.8, ls="--")
            sub = rows[(rows["edge"] == e) & (rows["mos"] == m) & (rows["res"] == r)]
            for k, t in enumerate(temps):
                s = sub[sub["temp_c"] == t].sort_values("vdd")
                if s.empty:
                    continue
                extrap = bool(s["extrapolated"].any())
                ax.plot(s["vdd"], s["max_abs_dnl_lsb"], color=colors[k], lw=1,
                        marker="o", mfc="none" if extrap else colors[k],
                        label=f"{t:g} C" + (EXTRAP if extrap else ""))
                jam = s[s["status"].str.startswith("jammed")]
                ax.plot(jam["vdd"], [top * 1.05] * len(jam), "x", color=colors[k])
            ax.set_title(f"{m} / {r}, {e}", fontsize=8)
            ax.grid(alpha=0.3)
            if row == 2 * per - 1:
                ax.set_xlabel("supply (V)")
            if j == 0:
                ax.set_ylabel("worst |DNL| (LSB)")
    for row in range(2 * per):
        for j in range(len(corners)):
            if (row, j) not in used:
                axes[row][j].set_visible(False)
    axes[0][0].set_ylim(0, max(top, goal) * 1.1)       # shared by every panel
    # one key for every panel: each temperature of the sweep, not only those
    # the panel it sits in happens to hold
    from matplotlib.lines import Line2D
    key = []
    for k, t in enumerate(temps):
        extrap = bool(rows[rows["temp_c"] == t]["extrapolated"].any())
        key.append(Line2D([], [], color=colors[k], lw=1, marker="o", mfc="none" if extrap else colors[k],
                          label=f"{t:g} C" + (EXTRAP if extrap else "")))
    # beside the panels, never over a point
    axes[0][-1].legend(handles=key, fontsize=7, title=f"dashed: {goal:g} LSB; x: jammed", title_fontsize=6,
                       loc="upper left", bbox_to_anchor=(1.02, 1.0), borderaxespad=0.0)
    fig.suptitle("worst |DNL| against supply and temperature, per pair (cornerMOSlv / cornerRES)",
                 fontsize=10)
    return fig
