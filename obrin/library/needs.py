"""What a corner library is asked for and what each entry is made from: the
needs of a case (a line, `obrin char`, a Monte Carlo), split by part; the
recipes an entry is stamped with (a changed recipe remakes the entry); the
ngspice runs a build of some entries takes. Nothing here runs ngspice: the
plan's side of a build (obrin.library.build executes it)."""
from __future__ import annotations

import hashlib
from dataclasses import dataclass
from pathlib import Path

from ..charz.cells import CELLS, SLEW_INDEX, cell_inputs, cell_spec
from ..kit.pdk import HEADER_LIB
from .stamps import sha256_file

# the CSM measurement grid: stored with each entry, so a change rebuilds it
CSM_RECIPE = {"dc_step": 0.01, "cap_step": 0.05, "margin": 0.2}


@dataclass(frozen=True)
class Needs:
    nldm: tuple = ()      # cells characterised into the Liberty
    csm: tuple = ()       # cells with a current-source model
    rppd: tuple = ()      # (w_um, l_um) sizes
    mismatch: tuple = ()  # cells whose current-source model carries mismatch draws
    rppd_mismatch: tuple = ()   # (w_um, l_um) sizes whose R carries mismatch draws
    supply: tuple = ()    # cells whose current-source model has its supply tables


def needs_of(case) -> Needs:
    """Every characterised cell (obrin/charz/cells.py CELLS, the case's
    driver, stage and tap buffer among them) in the Liberty; current-source
    models of those three; the case's rppd size."""
    own = case.line_cells
    return Needs(tuple(dict.fromkeys([*CELLS, *own])), tuple(own), case.rppd_size_set, supply=tuple(own))


def line_needs(case) -> Needs:
    """Only what the case's line is answered from: its driver, stage and tap
    buffer cells (NLDM, which their current-source models are checked
    against, the models and their supply tables, for the line's VDD charge)
    and its rppd size. A sweep builds this much at each point; `obrin line`
    or `obrin char` at that corner adds the rest."""
    own = case.line_cells
    return Needs(own, own, case.rppd_size_set, supply=own)


def mc_needs(case) -> Needs:
    """A Monte Carlo of the case's line: line_needs without the supply tables
    (it answers timing only), and the mismatch sensitivities of its cells'
    current-source models and of its rppd."""
    n = line_needs(case)
    return Needs(n.nldm, n.csm, n.rppd, n.csm, n.rppd)


def mismatch_recipe(kit, templates) -> dict:
    """What a mismatch entry is made from: its deck templates and the kit's
    mismatch files (obrin.kit.mismatch reads them at run time)."""
    from ..kit.mismatch import FILES
    from ..spice.run import DECK_DIR
    return {"templates": {t: sha256_file(DECK_DIR / t) for t in templates},
            "kit_files": {f: sha256_file(kit.models_dir / f) for f in FILES}}


def default_lib_dir(kit=None, corner=None) -> Path:
    """The library folder: runs/lib, holding the parts of every corner built
    (kit and corner are not needed: kept for callers that name them)."""
    from ..spec import runs_root
    return runs_root() / "lib"


def part_needs(needs: Needs, part: str) -> Needs:
    """What of `needs` a part holds."""
    if part == "cells":
        return Needs(nldm=needs.nldm, csm=needs.csm, mismatch=needs.mismatch, supply=needs.supply)
    return Needs(rppd=needs.rppd, rppd_mismatch=needs.rppd_mismatch)


def _needs_any(needs: Needs) -> bool:
    return any((needs.nldm, needs.csm, needs.rppd, needs.mismatch, needs.rppd_mismatch, needs.supply))


def waveform_recipe() -> dict:
    """What the driver-shaped input edge is made from (obrin/charz/waveform.py):
    the reference cell, the normalised levels and clip of its tables, and the
    loads tried around each slew (they pick the two interpolated between)."""
    from ..charz import waveform as wf
    return {"ref_driver": wf.REF_DRIVER, "levels": [float(x) for x in wf.LEVELS],
            "clip": float(wf.CLIP), "slew_per_f": float(wf.SLEW_PER_F),
            "slew_min_s": float(wf.SLEW_MIN), "load_factors": [float(x) for x in wf.LOAD_FACTORS],
            "light_retry_scale": float(wf.LIGHT_RETRY_SCALE)}


def nldm_recipe(kit, cell: str) -> dict:
    """Everything that sets what a cell's tables mean: its index (slews,
    loads), its inputs and the sensitising side-input states of every arc,
    the header, the driver waveform recipe and the rules comment. An entry
    whose recipe differs is remade."""
    from ..charz.characterise import METHOD_VERSION, arc_states, rules_comment
    from ..charz.cells import when_of
    spec = cell_spec(cell)
    arcs = arc_states(kit, cell)
    return {"slews_s": [float(s) for s in SLEW_INDEX], "loads_f": [float(x) for x in spec.loads],
            "inputs": list(cell_inputs(kit, spec)),
            "arcs": [[p, when_of(s)] for p, s in arcs], "header": HEADER_LIB,
            "driver_waveform": waveform_recipe(), "method_version": METHOD_VERSION,
            "rules_sha256": hashlib.sha256(rules_comment().encode()).hexdigest()}


def planned_runs(kit, todo: list, corner) -> int:
    """The ngspice runs that making the entries `todo` (plan()'s keys) takes,
    counted as their builders make jobs: a characterisation's driver
    waveforms (one per slew, when any cell is characterised), per arc and
    state one run per slew and load group, one leakage run per cell; per CSM
    stage one DC run and one small-signal run, and as many for its supply
    tables; one run per rppd size; a cell's mismatch entry one deck per transistor
    (obrin.dcalc.csm_mismatch), an rppd's one run nominal and two per kit
    draw (obrin.rcnet.rppd_mismatch). Retries of short driver-waveform loads
    are not counted."""
    from ..charz.characterise import arc_states, load_groups
    from ..dcalc.csm import split_cell
    n = 0
    cells = [k.split("/", 1)[1] for k in todo if k.startswith("nldm/")]
    if cells:
        n += len(SLEW_INDEX)
    for c in cells:
        groups = len(load_groups(cell_spec(c).load_index()))
        n += len(arc_states(kit, c)) * len(SLEW_INDEX) * groups + 1
    for k in todo:
        if k.startswith("csm/"):
            n += 2 * len(split_cell(kit, k.split("/", 1)[1]).stages)
        elif k.startswith("rppd/"):
            n += 1
        elif k.startswith("mm/"):
            n += sum(len(st) for st in split_cell(kit, k.split("/", 1)[1]).stages)
        elif k.startswith("supply/"):
            n += 2 * len(split_cell(kit, k.split("/", 1)[1]).stages)
        elif k.startswith("rppd_mm/"):
            from ..kit.mismatch import rppd_mismatch
            n += 1 + 2 * len(rppd_mismatch(kit).draws)
    return n
