"""Where an extracted cell's input pin capacitance comes from: the same pin
measured in ngspice on five netlists of its cell, and Magic's capacitors on
it summed by what they join (issue 43).

  schematic             the kit's spice view (its devices' pre_layout=1:
                        the kit's estimate of the overlap a layout brings)
  extracted             what OBRIN characterises: Magic's netlist, every
                        parasitic capacitance, pre_layout=1
  extracted pl0         the same with pre_layout=0 (the kit's estimate off)
  devices               Magic's devices alone (no capacitor), pre_layout=1
  devices pl0           Magic's devices alone, pre_layout=0

Measured as charge: the pin driven by a ramp from VSS to VDD and back
(RAMP each way), its side inputs held in the pin's first sensitising state,
the output on LOAD; C = the mean of the charge drawn on the rising and on the
falling ramp, over VDD (a full-swing capacitance, not the Liberty's charge
to its delay threshold: the two move alike, the full swing is the simpler
to read). What pre_layout switches in the kit's MOS model is the overlap
length lov and the C-V length offset dlq (sg13g2_moslv_parm.lib); Magic's
IHP rules hold no gate-to-diffusion term, so the extraction carries that
overlap only with pre_layout=1.

    python -m obrin.charz.pincap_origin [--cells C,...] [--out FILE]
"""
from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

import numpy as np
import pandas as pd

from .cells import CELLS, cell_inputs, cell_spec, side_values

VARIANTS = ("schematic", "extracted", "extracted pl0", "devices", "devices pl0")
RAMP = 80e-12          # each ramp's 0-100 % time
LOAD = 3e-15           # on the output
T_RISE = 50e-12        # the rising ramp starts here ...
T_FALL = 1.0e-9        # ... the falling one here; the run ends T_FALL + 1 ns
CLASSES = ("VSS", "VDD", "output", "other inputs", "internal")


def variant_subckt(text: str, cell: str, name: str, pre_layout: int, caps: bool) -> str:
    """The extracted cell's subcircuit renamed `name`, each device's
    pre_layout set, its capacitors kept or dropped."""
    out = []
    for line in text.splitlines():
        tok = line.split()
        if not tok:
            continue
        if tok[0].lower() == ".subckt":
            out.append(line.replace(f".subckt {cell} ", f".subckt {name} ", 1))
        elif tok[0].lower() == ".ends":
            out.append(".ends")
        elif tok[0].upper().startswith("C"):
            if caps:
                out.append(line)
        elif tok[0].upper().startswith("X"):
            new, n = re.subn(r"\bpre_layout=\S+", f"pre_layout={pre_layout}", line)
            if n != 1:
                raise ValueError(f"{cell}: device line without one pre_layout: {line!r}")
            out.append(new)
        else:
            out.append(line)
    return "\n".join(out) + "\n"


def cap_classes(ex, pin: str, output: str, inputs: list) -> dict:
    """Magic's capacitance on `pin` (F) by the node at its other end."""
    out = dict.fromkeys(CLASSES, 0.0)
    for a, b, c in ex.caps:
        if pin not in (a, b) or a == b:
            continue
        other = b if a == pin else a
        key = ("VSS" if other.upper() in ("VSS", "GND", "0") else "VDD" if other.upper() == "VDD"
               else "output" if other == output else "other inputs" if other in inputs else "internal")
        out[key] += c
    return out


def _deck_body(kit, cell: str, vdd: float) -> tuple:
    """(instance lines, [(pin, variant, source name)]) of one cell's deck."""
    spec = cell_spec(cell)
    inputs = cell_inputs(kit, spec)
    lines, probes = [], []
    k = 0
    for pin in inputs:
        held = side_values(spec, inputs, pin)
        for variant in VARIANTS:
            sub = cell if variant == "schematic" else f"{cell}__{variant.replace(' ', '_')}"
            nodes = {pin: f"in{k}", spec.output: f"out{k}"}
            nodes.update({p: ("vdd" if v else "0") for p, v in held.items()})
            from ..spice.deck import cell_line
            lines.append(cell_line(f"c{k}", cell, nodes, sub))
            lines.append(f"C{k} out{k} 0 {LOAD:g}")
            lines.append(f"V{k} in{k} 0 PWL(0 0 {T_RISE:g} 0 {T_RISE + RAMP:g} {vdd:g} "
                         f"{T_FALL:g} {vdd:g} {T_FALL + RAMP:g} 0)")
            probes.append((pin, variant, f"v{k}"))
            k += 1
    return lines, probes


def measure_cell(kit, corner, ex, run_dir: Path) -> pd.DataFrame:
    """One deck of every input pin of the extracted cell `ex` on the five
    netlists: a row per pin and variant, C in F."""
    from ..spice.run import header, run_deck, worker_dir
    cell = ex.cell
    text = ex.path.read_text()
    subs = "".join(variant_subckt(text, cell, f"{cell}__{v.replace(' ', '_')}", 0 if v.endswith("pl0") else 1,
                                  v.startswith("extracted"))
                   for v in VARIANTS[1:])
    run_dir = worker_dir(kit, kit.prepare_run_dir(Path(run_dir)))    # where run_deck runs it
    (run_dir / f"{cell}_variants.sub").write_text(subs)
    vdd = corner.vdd
    lines, probes = _deck_body(kit, cell, vdd)
    table = f"{cell}_pincap.tbl"
    t_stop = T_FALL + 1e-9
    deck = "\n".join([header(f"{cell}: input pin capacitance, five netlists", corner),
                      f".include {cell}_variants.sub", f"VDD vdd 0 {vdd:g}", *lines, ".control",
                      "set num_threads=1", f"tran 0.2p {t_stop:g}", "set wr_singlescale",
                      "set wr_vecnames", f"wrdata {table} " + " ".join(f"i({s})" for _, _, s in probes),
                      "quit", ".endc", ".end", ""])
    run = run_deck(kit, run_dir, f"{cell}_pincap", deck, tables=[table])
    w = run.tables[table]
    t = w["time"]
    rows = []
    spec = cell_spec(cell)
    inputs = cell_inputs(kit, spec)
    for pin, variant, src in probes:
        i = w[f"i({src})"]
        rise, fall = t < T_FALL, t >= T_FALL
        # the source's current leaves its + node into the pin: charge into the pin is -integral
        q_r = -np.trapezoid(i[rise], t[rise])
        q_f = -np.trapezoid(i[fall], t[fall])
        rows.append({"cell": cell, "pin": pin, "variant": variant, "c_f": 0.5 * (q_r - q_f) / vdd,
                     "q_rise_c": q_r, "q_fall_c": q_f})
    df = pd.DataFrame(rows)
    for pin in inputs:
        for key, c in cap_classes(ex, pin, spec.output, inputs).items():
            df.loc[df.pin == pin, f"magic_{key}_f"] = c
    return df


def measure(kit, corner, cells, run_dir, workers=None) -> pd.DataFrame:
    """Every input pin of `cells`, extracted afresh (LVS left to the
    library build that uses them), one deck per cell in a pool."""
    from ..layout.extract import extract_cells
    from ..spice.pool import run_pool
    run_dir = Path(run_dir)
    ex = extract_cells(kit, cells, run_dir / "cells", lvs=False)
    jobs = [dict(kit=kit, corner=corner, ex=ex[c], run_dir=str(run_dir / c)) for c in cells]
    return pd.concat(run_pool(measure_cell, jobs, workers), ignore_index=True)


def origin_md(df: pd.DataFrame, shipped: dict | None = None) -> list:
    """Markdown lines: a row per pin, the five netlists' capacitance and
    Magic's capacitors by class (fF); shipped: (cell, pin) -> the shipped
    Liberty's pin capacitance (F), a reference column."""
    L = ["| cell | pin | schematic | extracted (used) | extracted pl0 | devices | devices pl0 | "
         "pre_layout's part | Magic's part | Magic to VSS / VDD / output / other inputs / internal | "
         + ("shipped |" if shipped else ""),
         "|---|---|---|---|---|---|---|---|---|---|" + ("---|" if shipped else "")]
    for (cell, pin), g in df.groupby(["cell", "pin"], sort=False):
        c = {r.variant: r.c_f * 1e15 for r in g.itertuples()}
        mag = " / ".join(f"{g.iloc[0][f'magic_{k}_f'] * 1e15:.3f}" for k in CLASSES)
        row = (f"| {cell} | {pin} | {c['schematic']:.3f} | {c['extracted']:.3f} | {c['extracted pl0']:.3f} | "
               f"{c['devices']:.3f} | {c['devices pl0']:.3f} | {c['devices'] - c['devices pl0']:+.3f} | "
               f"{c['extracted'] - c['devices']:+.3f} | {mag} |")
        if shipped:
            s = shipped.get((cell, pin))
            row += f" {s * 1e15:.3f} |" if s is not None else " |"
        L.append(row)
    return L


def main(argv=None) -> int:
    from ..files import write_whole
    from ..kit.pdk import load_kit
    from .shipped_libs import shipped_corner
    ap = argparse.ArgumentParser(prog="python -m obrin.charz.pincap_origin", description=__doc__.split("\n\n")[0])
    ap.add_argument("--cells", default=None, help="cells, comma-separated (default: the nine)")
    ap.add_argument("--run-dir", default="runs/pincap_origin")
    ap.add_argument("--out", default=None, help="a markdown table (default: stdout)")
    ap.add_argument("--workers", type=int, default=None)
    a = ap.parse_args(argv)
    kit = load_kit()
    cells = a.cells.split(",") if a.cells else list(CELLS)
    df = measure(kit, shipped_corner(kit, "typ"), cells, a.run_dir, a.workers)
    text = "\n".join(origin_md(df)) + "\n"
    if a.out:
        write_whole(Path(a.out), text)
    else:
        sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
