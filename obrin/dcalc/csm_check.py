"""A current-source model against its cell's NLDM tables: driven as the
tables were made (the library's thresholds and driver waveforms), every
table point within max(3 %, 1 ps); fit_csm measures a model and checks it.
Free parameters: none: the tables are a check, not a target."""
from __future__ import annotations

import numpy as np

from .csm import EDGES, CsmError, CsmModel, measure_csm
from .csm_integrate import simulate_load

TABLE_REL = 0.03         # fit_csm's check against the characterisation tables ...
TABLE_ABS = 1e-12        # ... or this, whichever is larger


def _library_thresholds(tables) -> tuple:
    hdr = getattr(tables, "header", None)
    if hdr is None:
        return (0.5, 0.2, 0.8)
    mids = {hdr.input_threshold(e) for e in EDGES} | {hdr.output_threshold(e) for e in EDGES}
    los = {hdr.slew_thresholds(e) for e in EDGES}
    if len(mids) != 1 or len(los) != 1 or hdr.slew_derate_from_library != 1.0:
        raise CsmError(f"library {getattr(tables, 'name', '')}: thresholds differ by edge or "
                       f"slew derate != 1; not supported by the CSM check")
    (lo, hi), = los
    return (mids.pop(), lo, hi)


def _arc_tables(tables, cell: str, pin: str) -> dict:
    if hasattr(tables, "cells"):
        return tables.cells[cell].arc(pin).tables
    if hasattr(tables, "arc"):
        return tables.arc(pin).tables
    return dict(tables)


def library_input_waves(tables, cell: str) -> dict:
    """{input edge: DriverWaveform or None} the tables were made with: the
    library's driver_waveform_rise/fall of the cell where it declares them
    (LibraryData), None (an ideal linear ramp, Liberty's default) otherwise."""
    if hasattr(tables, "input_waveform") and cell in getattr(tables, "cells", {}):
        return {e: tables.input_waveform(cell, e) for e in EDGES}
    return {e: None for e in EDGES}


# the check's own step: at 0.5 ps its delays and slews move by at most
# 0.012 ps against 0.25 ps (buf_2, inv_1, every table point at tt), a
# hundredth of the check's 1 ps floor, in half the time
CHECK_STEP = 0.5e-12


def table_errors(model: CsmModel, tables, h: float = CHECK_STEP, thresholds=None,
                 input_waves: dict | None = None) -> dict:
    """Model against every point of the cell's NLDM tables (LibraryData, Cell
    or {table type: Table}); per table type the model values, errors (s) and
    relative errors, and the worst point against max(3 %, 1 ps). The model is
    driven as the tables were made: input_waves {input edge: DriverWaveform
    or None}, by default the driver waveforms a LibraryData declares for the
    cell (an ideal ramp where none is declared)."""
    arc = _arc_tables(tables, model.cell, model.input)
    thresholds = thresholds or _library_thresholds(tables)
    if input_waves is None:
        input_waves = library_input_waves(tables, model.cell)
    out = {}
    for in_edge in EDGES:
        out_edge = ("fall" if in_edge == "rise" else "rise") if model.inverting else in_edge
        T, S = arc[f"cell_{out_edge}"], arc[f"{out_edge}_transition"]
        sl, ld = np.meshgrid(T.index_1, T.index_2, indexing="ij")
        d, s = simulate_load(model, sl, ld, in_edge, h=h, thresholds=thresholds,
                             input_wave=input_waves.get(in_edge))
        for name, val, ref in ((f"cell_{out_edge}", d, T.values),
                               (f"{out_edge}_transition", s, S.values)):
            err = val - ref
            tol = np.maximum(TABLE_REL * np.abs(ref), TABLE_ABS)
            out[name] = {"model": val, "ref": ref, "err": err, "rel": err / ref,
                         "ratio": np.abs(err) / tol, "index_1": T.index_1, "index_2": T.index_2,
                         "input": (input_waves.get(in_edge).name if input_waves.get(in_edge)
                                   is not None else "ramp")}
    tabs = [k for k in out]
    worst = max(tabs, key=lambda k: out[k]["ratio"].max())
    w = out[worst]
    i, j = np.unravel_index(np.argmax(w["ratio"]), w["ratio"].shape)
    out["worst"] = {"table": worst, "ratio": float(w["ratio"].max()),
                    "slew_s": float(w["index_1"][i]), "load_f": float(w["index_2"][j]),
                    "model_s": float(w["model"][i, j]), "table_s": float(w["ref"][i, j]),
                    "input": w["input"],
                    "max_abs_err_s": float(max(np.abs(out[k]["err"]).max() for k in tabs)),
                    "max_rel_err": float(max(np.abs(out[k]["rel"]).max() for k in tabs))}
    return out


def check_csm(model: CsmModel, tables, check: bool = True) -> CsmModel:
    """Store the model's worst error against its cell's NLDM tables (driven
    by the input edge the tables declare, table_errors); with
    check=True every table point must be within max(3 %, 1 ps), or this
    raises naming the worst point."""
    err = table_errors(model, tables)
    model.table_check = err["worst"]
    if check and err["worst"]["ratio"] > 1.0:
        w = err["worst"]
        raise CsmError(f"{model.cell}: CSM misses {w['table']} at slew {w['slew_s']:.3g} s, "
                       f"load {w['load_f']:.3g} F ({w['input']} input): {w['model_s']:.4g} s "
                       f"vs {w['table_s']:.4g} s, {w['ratio']:.2f} x the limit "
                       f"max({TABLE_REL:.0%}, {TABLE_ABS * 1e12:g} ps)")
    return model


def fit_csm(kit, corner, cell: str, run_dir, tables, input_pin: str = "A", check: bool = True,
            workers: int | None = None, step: str | None = None, **measure) -> CsmModel:
    """Measure the cell's CSM (workers bounds its pool) and check it against
    its characterisation tables (check_csm; tables=None: measure only). Free
    parameters: none: the tables are a check, not a target."""
    model = measure_csm(kit, corner, cell, run_dir, input_pin=input_pin, workers=workers, step=step,
                        **measure)
    if tables is not None:
        check_csm(model, tables, check)
    return model
