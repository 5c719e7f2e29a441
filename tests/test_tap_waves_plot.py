"""tap_waveforms.png's data (issue 46, item 6): the fall panel was drawn from
the default window's edge times while the reference ran in the answer's
window, so every ngspice trace there was flat at 0 V. Each panel's ngspice
trace of every node drawn is read back from the figure and must cross 50 %
of VDD within 1 ps of the node's measured arrival, on both edges."""
import numpy as np
import pytest

EDGES = ("rise", "fall")


@pytest.mark.parametrize("which", ("line_run", "line16_run"))
def test_every_trace_crosses_half_vdd_at_its_arrival(which, request):
    from obrin.report.plots import waves_figure
    run = request.getfixturevalue(which)
    fig = waves_figure(run)
    vdd = run.case.corner.vdd
    try:
        axes = [ax for ax in fig.axes if ax.get_title().startswith(EDGES)]
        assert [ax.get_title().split(":")[0] for ax in axes] == list(EDGES)
        for ax, e in zip(axes, EDGES):
            traces = {ln.get_gid().split(":", 1)[1]: ln for ln in ax.get_lines()
                      if (ln.get_gid() or "").startswith("ngspice:")}
            assert traces, f"{e}: no ngspice trace drawn"
            for n, ln in traces.items():
                t, v = np.asarray(ln.get_xdata(), float), np.asarray(ln.get_ydata(), float)
                up = e == "rise"
                d = v - 0.5 * vdd
                k = np.nonzero((d[:-1] < 0) & (d[1:] >= 0) if up else (d[:-1] > 0) & (d[1:] <= 0))[0]
                assert k.size, f"{e} {n}: the trace never crosses 50 % (v {v.min():.3g} to {v.max():.3g} V)"
                i = k[0]
                t50 = t[i] + (0.5 * vdd - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])
                assert abs(t50 - run.spice.arrival[e][n] * 1e12) <= 1.0, (e, n, t50, run.spice.arrival[e][n])
    finally:
        import matplotlib.pyplot as plt
        plt.close(fig)
