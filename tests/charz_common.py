"""What the characterisation tests share: the check run with characterisation's
measurement code out of reach, planted-fault copies of a Liberty, and the
one-line report of what a planted fault made fail."""
import copy
import importlib

import pytest

from obrin.charz import check, check_judge
from obrin.charz.check import simulate_checks
from obrin.liberty.reader import read_liberty_tables
from obrin.liberty.writer import write_liberty

# the modules themselves (obrin.charz's own `characterise` is the function)
charz_module = importlib.import_module("obrin.charz.characterise")
check_module = importlib.import_module("obrin.charz.check")
waveform_module = importlib.import_module("obrin.charz.waveform")
leakage_module = importlib.import_module("obrin.charz.leakage")
spice_measure = importlib.import_module("obrin.spice.measure")

# Characterisation's measurement, stimulus and crossing code: the check's
# runs are made with each of these replaced by a function that raises, so the
# check cannot reach them at run time (pool workers fork with the patch).
CHARZ_MEASUREMENT = ((charz_module, "measure_edge"), (charz_module, "ramp_0_100"),
                     (charz_module, "edge_windows"), (charz_module, "max_step"),
                     (charz_module, "run_point"), (waveform_module, "run_slew"),
                     (waveform_module, "pwl_points"), (leakage_module, "run_leakage"),
                     (spice_measure, "crossing"), (spice_measure, "edge_times"))


def _forbidden(name):
    def call(*a, **k):
        raise AssertionError(f"the independent check called characterisation's {name}")
    return call


def independent_checks(*args, **kw):
    """simulate_checks with characterisation's measurement code out of reach."""
    with pytest.MonkeyPatch.context() as mp:
        for mod, name in CHARZ_MEASUREMENT:
            mp.setattr(mod, name, _forbidden(name))
        return simulate_checks(*args, **kw)


def fails(results):
    return [r for r in results if not r.passed]


def faulty_copy(lib_read, tmp_path, plant):
    """Plant a fault in a copy, write it as a Liberty file and read it back."""
    bad = copy.deepcopy(lib_read)
    plant(bad)
    return read_liberty_tables(write_liberty(bad, tmp_path / "faulty.lib"))


def seen(plant, f):
    """One line per planted fault: how many values failed, by how much."""
    ex = [r.excess for r in f]
    print(f"\nplanted {plant}: {len(f)} values fail on {len({(r.cell, r.where) for r in f})} "
          f"edges, entries {sorted({r.entry for r in f})}, excess "
          f"{min(ex, default=0):.2f}-{max(ex, default=0):.2f}")


# --- planted faults in a Liberty's data -------------------------------------------

def swap_rise_fall(lib, cell: str, pin: str, what=("cell", "transition")) -> None:
    """A planted fault in a Liberty's data (made here, never by OBRIN):
    exchange cell_rise/cell_fall ('cell') and/or rise/fall_transition
    ('transition') of every arc from `pin`."""
    for t in (a.tables for a in lib.cells[cell].arcs(pin)):
        if "cell" in what:
            t["cell_rise"], t["cell_fall"] = t["cell_fall"], t["cell_rise"]
        if "transition" in what:
            t["rise_transition"], t["fall_transition"] = t["fall_transition"], t["rise_transition"]


def swap_visibility(lib, sims: list, what=("cell", "transition"),
                    tolerances=None) -> dict:
    """For each timing point and edge, (cell, pin, when, where) -> the largest
    excess among its delay and transition values once that pin's rise and
    fall tables (`what`) are swapped: above 1 the check catches the swap there."""
    out = {}
    for sim in sims:
        p = sim.point
        if not isinstance(p, (check.CheckPoint, check.RampPoint)) or p.kind not in (*check.TIMED_KINDS, ""):
            continue
        swapped = copy.deepcopy(lib)
        swap_rise_fall(swapped, p.cell, p.pin, what)
        for r in check_judge._timing_results(swapped.cells[p.cell], p, sim, tolerances):
            if r.entry == "timing_sense":
                continue
            key = (r.cell, r.related_pin, p.when, r.where)
            out[key] = max(out.get(key, 0.0), r.excess)
    return out
