"""The Monte Carlo's report: mc.md (the verdicts first: the user's yield, then
the two gates against ngspice), the sigma of every interval per edge as a
plot (ngspice and the answer, tap spacings marked), and the distribution of
max |DNL| over the samples against the goal."""
from __future__ import annotations

from pathlib import Path

import numpy as np

from ..files import save_figure, shown_path
from ..spec import goal_lsb

EDGES = ("rise", "fall")


def _save(fig, path: Path) -> Path:
    import matplotlib.pyplot as plt
    try:
        return save_figure(fig, path)
    finally:
        plt.close(fig)


def plots(run, table, per, out: Path) -> dict:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    n = len(run.samples)
    fig, axes = plt.subplots(2, 1, figsize=(11, 7), sharex=False)
    for ax, e in zip(axes, EDGES):
        g = table[(table["edge"] == e) & (table["kind"] == "gap")]
        x = np.arange(len(g))
        ax.plot(x, g["sigma_spice_ps"], "o-", color="tab:blue", label="ngspice")
        ax.plot(x, g["sigma_pred_ps"], "x--", color="tab:orange", label="OBRIN's answer")
        taps = [k for k, lab in enumerate(g["interval"]) if "_" not in lab.split("-")[1]]
        ax.plot(x[taps], g["sigma_spice_ps"].to_numpy()[taps], "s", mfc="none", color="k",
                label="gap into a tap")
        ax.set_ylabel(f"{e}: sigma of gap (ps)")
        ax.set_xticks(x[::max(1, len(x) // 16)])
        ax.set_xticklabels(list(g["interval"])[::max(1, len(x) // 16)], rotation=45, ha="right",
                           fontsize=7)
        ax.grid(alpha=0.3)
        ax.legend(fontsize=8)
    axes[0].set_title(f"{run.case.name}: sigma of every gap over {n} samples, sample for sample")
    fig.tight_layout()
    files = {"sigma": _save(fig, out / "sigma_per_gap.png")}
    goal = goal_lsb()
    fig, axes = plt.subplots(1, 2, figsize=(11, 4))
    for ax, e in zip(axes, EDGES):
        for who, colour, label in (("spice", "tab:blue", "ngspice"), ("pred", "tab:orange", "answer")):
            v = per[(per["edge"] == e) & (per["who"] == who)]["max_abs_dnl_lsb"]
            ax.hist(v, bins=20, alpha=0.5, color=colour, label=label)
        ax.axvline(goal, color="k", ls="--", label=f"goal {goal:g} LSB")
        ax.set_xlabel(f"{e}: max |DNL| of a sample (LSB)")
        ax.set_ylabel("samples")
        ax.legend(fontsize=8)
    fig.tight_layout()
    files["hist"] = _save(fig, out / "max_dnl_hist.png")
    return files


def markdown(run, doc: dict, table, files: dict) -> str:
    s = doc["summary"]
    case = run.case
    L = [f"# OBRIN Monte Carlo: {case.name}", "",
         f"Corner {doc['corner']}; {s['samples']} samples, seed {doc['seed']} (each sample's own "
         f"seed in mc.json); each sample's whole line in one ngspice deck at a "
         f"{doc['tstep_ps']:g} ps step with OBRIN's draws of the kit's mismatch written in "
         f"(every transistor's w, l, delvto, factuo; every rppd's nsmm_rsh, nsmm_w, nsmm_l, "
         f"drawn about the kit's own mean, one sigma high for the rppd); OBRIN's answer fed the "
         f"same draws. Library: {shown_path(doc['library'])}.", "",
         "## The user's question over the samples", "",
         f"| edge | yield (max abs DNL < {s['goal_max_abs_dnl_lsb']:g} LSB), answer | ngspice | "
         f"max abs DNL median / p95 / worst, answer | ngspice | LSB mean (sigma), ps |",
         "|---|---|---|---|---|---|"]
    for e in EDGES:
        p, q = s[e]["pred"], s[e]["spice"]
        f = lambda d: (f"{d['max_abs_dnl_lsb']['median']:.3f} / {d['max_abs_dnl_lsb']['p95']:.3f} / "
                       f"{d['max_abs_dnl_lsb']['worst']:.3f}")
        L.append(f"| {e} | {p['yield']:.0%} | {q['yield']:.0%} | {f(p)} | {f(q)} | "
                 f"{q['lsb_ps']['mean']:.3f} ({q['lsb_ps']['sigma']:.3f}) |")
    L.append("")
    ci = lambda d, key: f"{100 * d[key][0]:.1f}-{100 * d[key][1]:.1f} %"
    for e in EDGES:
        p, q = s[e]["pred"], s[e]["spice"]
        L.append(f"Yield interval {e} ({s['yield_interval']}): answer {ci(p, 'yield_ci95')} of {p['of']} "
                 f"samples, ngspice {ci(q, 'yield_ci95')} of {q['of']}; the answer's max abs DNL mean "
                 f"{p['max_abs_dnl_lsb']['mean']:.3f} LSB (sigma {p['max_abs_dnl_lsb']['sigma']:.3f}), its "
                 f"worst sample {p['worst_sample']} at {p['worst_bin']}.")
    a, b = s["yield_both_edges_pred"], s["yield_both_edges_spice"]
    L.append(f"Yield of both edges together: answer {a['yield']:.1%} ({100 * a['ci95'][0]:.1f}-"
             f"{100 * a['ci95'][1]:.1f} %) of {a['of']} samples, ngspice {b['yield']:.1%} "
             f"({100 * b['ci95'][0]:.1f}-{100 * b['ci95'][1]:.1f} %) of {b['of']}.")
    L += ["", "## Against ngspice, sample for sample", ""]
    if s["checked"] < s["samples"]:
        L += [f"ngspice ran {s['checked']} of the {s['samples']} samples (`--check {s['checked']}`): the "
              f"answer's largest and smallest max abs DNL, then picks seeded by the run's seed; samples "
              f"{', '.join(str(k) for k in doc['checked'])}. Each is gated sample for sample; the answer's "
              f"figures above are over every sample, ngspice's over those it ran.", ""]
    for k, g in run.gates.items():
        verdict = "pass" if g.ok else f"FAIL ({len(g.failures)} of {len(g.rows)})"
        w = g.worst()
        L.append(f"- {g.name}: {verdict}; worst {g.describe(w)}")
    for k, why in doc.get("not_judged", {}).items():
        L.append(f"- {k} gate not judged: {why}.")
    L += ["", "| edge | interval | sigma ngspice (ps) | sigma answer (ps) | error (ps) | tolerance (ps) | "
              "worst sample error (ps) |", "|---|---|---|---|---|---|---|"]
    for r in table[table["kind"] == "tap"].itertuples():
        L.append(f"| {r.edge} | {r.interval} | {r.sigma_spice_ps:.3f} | {r.sigma_pred_ps:.3f} | "
                 f"{r.sigma_err_ps:+.3f} | {r.tol_ps:.3f} | {r.max_abs_sample_err_ps:.3f} |")
    for e in EDGES:
        w = s[e]["gap_sigma_worst"]
        L.append("")
        L.append(f"Every gap, {e}: the sigma missed most is {w['interval']}'s, {w['sigma_pred_ps']:.3f} "
                 f"against {w['sigma_spice_ps']:.3f} ps ({w['sigma_rel_err']:+.1%}); the largest "
                 f"error of one gap in one sample {s[e]['gap_worst_sample_err_ps']:.3f} ps.")
    sec = doc["seconds"]
    L += ["", "## Time", "",
          f"Answers {sec['answers']:.2f} s ({sec['answer_per_sample'] * 1e3:.1f} ms a sample); the "
          f"ngspice samples {sec['ngspice']:.1f} s in the pool; the library, the line and the draws {sec['library']:.1f} s "
          f"(`obrin bench --mc` times both on one core each).", "",
          "## Files", "",
          "| file | what |", "|---|---|",
          "| mc.json | every sample's seed and arrivals (ngspice's and the answer's), the summary, the gates |",
          "| samples.csv | per sample and edge: LSB, max abs DNL and its bin, INL, both sides |",
          "| spacings.csv | per edge and interval: mean and sigma of both, the error, the tolerance |",
          f"| {Path(files['sigma']).name} | sigma of every gap, ngspice and the answer |",
          f"| {Path(files['hist']).name} | max abs DNL over the samples, both, with the goal |",
          "| spice/ | each sample's deck and log (its waves are not kept) |"]
    if doc.get("made"):
        L += ["", doc["made"]]
    return "\n".join(L) + "\n"
