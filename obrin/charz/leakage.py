"""Leakage power per input state from ngspice operating points.

One deck per cell: an instance per input state, each with its own supply and
input sources, so each source's current belongs to one state. The static
power of a state is what every source of its instance delivers, -sum(V x I)
(the supply's share and the gate current the inputs' drivers supply).
cell_leakage_power is the mean over states: each state equally likely.
"""
from __future__ import annotations

import itertools
from pathlib import Path

from ..liberty.model import Leakage
from ..spice.run import header as deck_header
from ..spice.pool import run_pool
from ..spice.run import run_deck, template
from .cells import CharzError, cell_inputs, cell_spec, subckt_ports, when_of


def input_states(kit, cell: str) -> list:
    """Every input state of the cell, binary order of its inputs (subckt order)."""
    inputs = cell_inputs(kit, cell_spec(cell))
    return [dict(zip(inputs, combo)) for combo in itertools.product((0, 1), repeat=len(inputs))]


def run_leakage(kit, corner, cell: str, run_dir: str) -> list:
    """Leakage (one per input state) of `cell` at `corner`."""
    spec = cell_spec(cell)
    ports = subckt_ports(kit, cell)
    states = input_states(kit, cell)
    lines, meas = [], []
    name = f"leakage_{cell}"
    out = f"{name}.meas"
    vdd = corner.vdd
    for k, state in enumerate(states):
        nodes = {spec.output: f"y{k}", "VDD": f"vdd{k}", "VSS": "0"}
        lines.append(f"VDD{k} vdd{k} 0 {vdd:g}")
        terms = [f"{vdd:g}*i(vdd{k})"]
        for p, v in state.items():
            nodes[p] = f"{p.lower()}{k}"
            lines.append(f"VI{k}_{p} {p.lower()}{k} 0 {v * vdd:g}")
            if v:
                terms.append(f"{vdd:g}*i(vi{k}_{p.lower()})")
        lines.append(f"X{k} {' '.join(nodes[p] for p in ports)} {cell}")
        meas += [f"let p{k} = -({' + '.join(terms)})", f'echo "p{k} $&p{k}" >> {out}']
    deck = template("leakage_op.sp").substitute(
        header=deck_header(f"OBRIN leakage {cell}", corner), cell=cell, instances="\n".join(lines),
        n_states=len(states), meas=out, measures="\n".join(meas))
    run = run_deck(kit, Path(run_dir), name, deck, meas=[out])
    m = run.tables[out]
    res = []
    for k, state in enumerate(states):
        p = m.get(f"p{k}")
        if p is None:
            raise CharzError(f"run '{name}' in {run_dir}: no power measured for state {when_of(state)}")
        if p < 0:
            raise CharzError(f"run '{name}' in {run_dir}: state {when_of(state)} delivers power "
                             f"({p:.4g} W): not a leakage")
        res.append(Leakage(when_of(state), float(p)))
    return res


def measure_leakage(kit, corner, cells, run_dir, workers=None) -> dict:
    """cell -> [Leakage per input state]."""
    run_dir = kit.prepare_run_dir(Path(run_dir))
    jobs = [dict(kit=kit, corner=corner, cell=c, run_dir=str(run_dir)) for c in cells]
    return dict(zip(cells, run_pool(run_leakage, jobs, workers)))


def cell_leakage(states: list) -> float:
    """cell_leakage_power: the mean over equally likely input states."""
    if not states:
        raise CharzError("no leakage states to average")
    return sum(s.value for s in states) / len(states)
