"""One Monte Carlo sample, twice: its whole line in one ngspice deck with the
draws written in, and OBRIN's answer fed the same draws.

The deck: every cell instance is a copy of its kit cell whose transistors
are OBRIN's copies of the kit's mismatch subcircuits with the instance's
deviations as parameters; every ladder rppd is OBRIN's copy of the kit's
mismatch rppd with its own. Everything else is the nominal line's deck.

The answer: the corner library's current-source models with the cells'
mismatch channels (obrin.dcalc.csm_mismatch), each stage instance weighted
by its own draws, on the line's nets with each rppd's R and body C at its
draws (obrin.rcnet.rppd_mismatch).
"""
from __future__ import annotations

import dataclasses
from dataclasses import dataclass
from pathlib import Path

from ..kit.mismatch import mos_mismatch, rppd_mismatch
from ..spice.deck import kit_subckt
from .draws import SampleDraws

PREFIX = "obrin_mc_"


def _assign(deviations: dict, draws) -> str:
    return " ".join(f"{d.deviation}={deviations.get(d.param, 0.0):.9g}" for d in draws)


def reference_subckts(kit, line, draws: SampleDraws) -> tuple:
    """(subcircuit text, {instance: its subcircuit}, {(net, resistor): (subcircuit,
    parameters)}) that make the nominal line's deck this sample's."""
    mms = {m: mos_mismatch(kit, m) for m in ("sg13_lv_nmos", "sg13_lv_pmos")}
    rm = rppd_mismatch(kit)
    text = [f"* OBRIN's copies of the kit's mismatch subcircuits ({mms['sg13_lv_nmos'].source.name}, "
            f"{rm.source.name}), each draw an instance parameter",
            *(m.text for m in mms.values()), rm.text,
            f"* sample {draws.index} (seed {draws.seed}): every cell instance with its own draws"]
    cells = {}
    for name in sorted(line.cells):
        inst = line.cells[name]
        lines = kit_subckt(kit, inst.cell).splitlines()
        sub = PREFIX + name
        out = [lines[0].replace(f".subckt {inst.cell} ", f".subckt {sub} ", 1)]
        dev = draws.cells.get(name, {})
        for l in lines[1:]:
            w = l.split()
            if w and w[0] in dev:
                mm = mms[w[5]]
                w[5] = mm.name
                l = " ".join(w) + " " + _assign(dev[w[0]], mm.draws)
            out.append(l)
        text += out
        cells[name] = sub
    rppd = {key: (rm.name, _assign(dev, rm.draws)) for key, dev in draws.rppd.items()}
    return "\n".join(text) + "\n", cells, rppd


def reference_job(kit, line, draws: SampleDraws, run_dir: str, tstep: float, half=None,
                  fallback=None):
    """The sample's ngspice run: (arrival, slew) per edge and node (s); each
    edge given `half` seconds, and `fallback` if a node ends it unsettled
    (obrin.line.spice_ref.run_line_waves_sized)."""
    from ..line.spice_ref import line_timing, run_line_waves_sized
    subckts, cells, rppd = reference_subckts(kit, line, draws)
    name = f"mc{draws.index}"
    w, ran = run_line_waves_sized(kit, line, Path(run_dir), name, tstep, cells, subckts, half=half,
                                  fallback=fallback, rppd_subckt=rppd)
    t = line_timing(line, w, name, half=ran)
    return t.arrival, t.slew


@dataclass
class MismatchModels:
    """What the answer needs for any sample: each cell's model with its
    mismatch channels, and each rppd size's response to its draws."""
    models: dict          # cell -> CsmModel with basis channels
    mismatch: dict        # cell -> CsmMismatch
    rppd: dict            # (w_um, l_um) -> RppdMismatch of each rppd size of the line


def check_mismatch_entries(library, case) -> None:
    """The library holds the mismatch entries of the case's cells and rppd
    sizes, or an error names what it lacks."""
    missing = sorted(c for c in set(case.line_cells) if c not in library.mismatch)
    lacking = [s for s in case.rppd_size_set if s not in library.rppd_mismatch]
    if missing or lacking:
        from ..library import LibraryError
        raise LibraryError(f"library {library.path}: no mismatch entries for "
                           f"{', '.join(missing + [f'the rppd {w:g}/{l:g} um' for w, l in lacking])}: "
                           f"obrin mc builds them")


def mismatch_models(library, line) -> MismatchModels:
    case = line.case
    cells = set(case.line_cells)
    sizes = case.rppd_size_set
    check_mismatch_entries(library, case)
    return MismatchModels({c: library.mismatch[c].basis_model(library.csm[c]) for c in cells},
                          {c: library.mismatch[c] for c in cells}, {s: library.rppd_mismatch[s] for s in sizes})


def sample_nets(line, mm: MismatchModels, draws: SampleDraws) -> list:
    """The line's ladder nets with each rppd at its draws: R replaced, the
    change of its body C added at its two ends (each net a copy with its
    own resistor list and C map; the line's are not touched)."""
    from ..line.answer import ladder_nets
    nets = [dataclasses.replace(n, res=list(n.res), caps=dict(n.caps)) for n in ladder_nets(line)]
    by_name = {n.name: n for n in nets}
    ends = {(net, r): (a, b) for net, r, a, b in line.rppd_devices}
    index = {(n.name, r.name): k for n in nets for k, r in enumerate(n.res)}
    for (net, rname), dev in draws.rppd.items():
        n = by_name.get(net)
        if n is None:
            continue
        rp = line.rppd_at[(net, rname)]
        c_nom = rp.c_body
        r_ohm, c_body = mm.rppd[(float(rp.w_um), float(rp.l_um))].values(dev)
        k = index[(net, rname)]
        n.res[k] = dataclasses.replace(n.res[k], ohms=r_ohm)
        dc = 0.5 * (c_body - c_nom)
        if dc:
            for node in ends[(net, rname)]:
                if node in n.caps:
                    n.caps[node] += dc
    return nets


def stage_weights(line, mm: MismatchModels, draws: SampleDraws) -> dict:
    """{(driver instance, stage): weights} of the driver and every stage.
    The tap buffers' draws are left out: the answer reads a tap buffer's
    input as a linear pin C (its model's input draws no current,
    obrin.line.csm_line._input_blind), so its stage cannot move a timed
    node; in ngspice their draws move the input charge by well under a
    percent, which the check against ngspice measures."""
    from ..line.answer import line_drivers_csm
    out = {}
    for inst, cell, _, _ in line_drivers_csm(line):
        m = mm.mismatch[cell]
        for s in range(len(mm.models[cell].stages)):
            out[(inst, s)] = m.weights(s, draws.cells.get(inst, {}))
    return out


def answer_sample(line, mm: MismatchModels, draws: SampleDraws) -> tuple:
    """OBRIN's answer for the sample: (arrival, slew) per edge and node (s)."""
    from ..line.answer import answer_line
    a, = answer_line(line, mm.models, line.case.corner.vdd, nets=sample_nets(line, mm, draws),
                     stage_weights=stage_weights(line, mm, draws))
    return a.arrival, a.slew


def reference_settled(kit, line, draws: SampleDraws, run_dir: str, tstep: float, half=None,
                      fallback=None) -> tuple:
    """The sample's ngspice run as a check of a point that may jam:
    (arrival per edge and node (s), {}) when every node settles, ({},
    {edge: [node]}) when a node ends its window unsettled (the line does not
    switch there)."""
    from ..line.spice_ref import line_timing, run_line_waves_sized, unsettled_nodes
    subckts, cells, rppd = reference_subckts(kit, line, draws)
    name = f"mc{draws.index}"
    w, ran = run_line_waves_sized(kit, line, Path(run_dir), name, tstep, cells, subckts, half=half,
                                  fallback=fallback, rppd_subckt=rppd)
    bad = unsettled_nodes(line, w, ran)
    if bad:
        return {}, bad
    return line_timing(line, w, name, half=ran).arrival, {}
