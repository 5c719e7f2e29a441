"""A current-source model as a behavioural netlist that ngspice reads: the
model played back in the simulator against the transistor cell (neither
OpenSTA nor Yosys reads it, so it is checked where it can be run).

Each stage becomes a subcircuit of the template csm_stage.sp: its DC current
J(v_in, v_out) and its four transcapacitances, each a table of XSPICE's
table2d (the file format of ngspice's manual, 2D table model: column and row
counts, the x and y address values, then one row of values per y), the
charge currents as behavioural sources. A buffer is its two stages joined
at the internal node, as in OBRIN's own integrator (obrin.dcalc.csm).
"""
from __future__ import annotations

from ..spice.run import template
from .csm import _CII, _CIO, _COI, _COO, _J, CsmModel, Grid2

CAP_UNIT = 1e-15       # the capacitance tables are written in fF (the template's 1 fF sensors)
_CAPS = (("cii", _CII), ("cio", _CIO), ("coi", _COI), ("coo", _COO))


def table2d_text(grid: Grid2, values, what: str) -> str:
    """values[i, j] at (x_i, y_j) of grid's axes in table2d's layout: x
    (the stage's input voltage) across, y (its output voltage) down."""
    xs, ys = grid.axes()
    lines = [f"* OBRIN: {what}", "* columns (x: v_in)", str(xs.size), "* rows (y: v_out)",
             str(ys.size), "* x values (V)", " ".join(f"{x:.6g}" for x in xs), "* y values (V)",
             " ".join(f"{y:.6g}" for y in ys), "* values, one row per y"]
    lines += [" ".join(f"{values[i, j]:.7g}" for i in range(xs.size)) for j in range(ys.size)]
    return "\n".join(lines) + "\n"


def subckt_name(model: CsmModel) -> str:
    return f"obrin_csm_{model.cell}"


def stage_files(model: CsmModel, k: int) -> dict:
    """{file name: text} of stage k's (1-based) five tables."""
    st = model.stages[k - 1]
    base = f"{subckt_name(model)}_s{k}"
    caps = st.caps
    out = {f"{base}_j.tbl": table2d_text(st.current, st.current.values[..., _J],
                                         f"{model.cell} stage {k}: J (A) into the output")}
    for name, ch in _CAPS:
        # on their own (coarser) grid: the measured points, which the
        # integrator interpolates bilinearly as table2d does
        out[f"{base}_{name}.tbl"] = table2d_text(caps, caps.values[..., ch - 1] / CAP_UNIT,
                                                 f"{model.cell} stage {k}: {name[1:]} (fF)")
    return out


def netlist_files(model: CsmModel) -> tuple:
    """(subcircuit name, {file name: text}): the model's subcircuit
    `<name> out in` in <name>.sub and its tables, to be written beside the
    deck that includes it (table2d opens its files from the run's folder)."""
    name = subckt_name(model)
    n = len(model.stages)
    if n not in (1, 2):
        raise ValueError(f"{model.cell}: a CSM of {n} stages has no netlist")
    files = {}
    parts = [f"* OBRIN current-source model of {model.cell} at {model.corner}, for playback",
             f"* {n} stage(s); subcircuit pins: out ({model.output}), in ({model.input})"]
    nodes = ["in", "n1", "out"] if n == 2 else ["in", "out"]
    body = []
    for k in range(1, n + 1):
        files.update(stage_files(model, k))
        parts.append(template("csm_stage.sp").substitute(
            title=f"{model.cell} stage {k}", stage_in=nodes[k - 1], stage_out=nodes[k],
            cell=model.cell, name=f"{name}_s{k}",
            **{f"{c}_file": f"{name}_s{k}_{c}.tbl" for c in ("j", "cii", "cio", "coi", "coo")}))
        body.append(f"X{k} {nodes[k]} {nodes[k - 1]} {name}_s{k}")
    parts += [f".subckt {name} out in", *body, ".ends"]
    files[f"{name}.sub"] = "\n".join(parts) + "\n"
    return name, files
