"""The gates of one point of a Monte Carlo over the grid, on the samples
ngspice ran there: every node's arrival and every gap within node_rel or
node_abs_ps sample for sample (obrin.mc.figures.arrival_gate); the sigma of
every tap spacing when the point has the spec's count of checked samples
(obrin.mc.figures.sigma_gate); and a jam on one side only (the answer
jams and ngspice switches, or the other way) named as a disagreement."""
from __future__ import annotations

from ..spec import limits
from . import figures


def judge_point(r, nodes: list, taps: list, samples_spec: int, sigma_min: int) -> None:
    """Fill r.gates, r.disagree and r.not_judged of a PointMc."""
    lim = limits()
    both = []
    for s in r.samples:
        if not s.get("checked"):
            continue
        jam, switched = s.get("jam") is not None, s.get("spice_switched", True)
        if jam and switched:
            r.disagree.append(f"sample {s['index']}: the answer does not switch ({', '.join(s.get('jam_edges', []))}), "
                              f"ngspice switches every node")
        elif not jam and not switched:
            left = "; ".join(f"{e}: {', '.join(v)}" for e, v in s.get("spice_unsettled", {}).items())
            r.disagree.append(f"sample {s['index']}: ngspice leaves nodes unsettled ({left}), the answer "
                              f"switches them")
        elif not jam:
            both.append(s)
    if both:
        r.gates["arrival"] = figures.arrival_gate(both, nodes, lim)
    elif not r.disagree:
        r.not_judged["arrival"] = "no checked sample switches on both sides"
    every = len(both) == len(r.samples)
    need = sigma_min if every else samples_spec
    if len(both) >= max(need, 2):
        table = figures.spacing_table(both, nodes, taps, lim)
        r.gates = {"sigma": figures.sigma_gate(table), **r.gates}
    else:
        r.not_judged["sigma"] = (
            f"{len(both)} samples checked against ngspice here; the sigma gate is judged on at least {need} "
            + ("when every sample is checked (spec.toml [mc] sigma_samples_min)" if every
               else "checked of a run that checks some (spec.toml [mc] samples)"))
