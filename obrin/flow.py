"""The main job: one case through every step into one run folder.

kit -> geometry -> RC network -> SPEF -> reduction -> driver model ->
line prediction -> checks against ngspice and OpenSTA -> report.
"""
from __future__ import annotations

import hashlib
import json
import time
from dataclasses import dataclass, field
from pathlib import Path


from .dcalc.ceff import fit_arc_driver
from .dcalc.thevenin import fit_driver
from .geometry.case import builtin_case, check_spec_sdc, load_case
from .kit.layers import read_tech_lef
from .kit.pdk import load_kit
from .line.methods import in_order, predict_method
from .line.predict import Driver
from .files import matplotlib_config, write_whole
from .library import ensure_library, line_needs
from .liberty.lookup import lookup
from .liberty.model import edge_pin_caps, pin_cap_table
from .parasitics.checks import check_spef
from .parasitics.spef import read_spef, write_spef
from .progress import note
from .rcnet.build import build_line
from .reduction import reduce_net
from .runfolder import RunFolder
from .spec import load_spec, runs_root, sdf_ocv

EDGES = ("rise", "fall")
# loads the per-slew Thevenin fit of the coupled solve sees: a tap's own C is
# under 20 fF; heavier points (buf_2: 100 fF and up) would pull rd toward
# heavy loads
COUPLED_FIT_MAX_LOAD = 40e-15
# the answer: current-source cell models on the extracted network; every
# other pair of net model and driver model is predicted beside it
from .line.methods import ANSWER, METHODS  # noqa: E402


@dataclass
class LineRun:
    case: object
    run_dir: Path
    kit: object = None
    library: object = None                          # CornerLibrary the cells came from
    lib: object = None                              # its Liberty (LibraryData)
    lib_path: Path = None                           # the run folder's copy of it
    line: object = None
    spef_path: Path = None
    nets: dict = field(default_factory=dict)        # read back from the SPEF
    reductions: dict = field(default_factory=dict)  # net -> NetReduction
    pin_caps: dict = field(default_factory=dict)    # edge -> {pin node: F}
    drivers: list = field(default_factory=list)     # Driver, in signal order
    arc_drivers: dict = field(default_factory=dict)  # cell -> edge -> ArcDriver (Ceff)
    csm_models: dict = field(default_factory=dict)   # cell -> CsmModel
    csm: object = None                               # LineSolution of the csm method
    predictions: dict = field(default_factory=dict)  # method -> Prediction
    answer: str = ANSWER
    spice: object = None                             # LineTiming
    sta: object = None                               # StaRun with OBRIN's SDF
    sta_own: object = None                           # StaRun, OpenSTA's own delays from the SPEF (gated pair)
    sta_views: dict = field(default_factory=dict)    # (view, calculator) -> sta.views.ViewTiming
    files: dict = field(default_factory=dict)
    seconds: dict = field(default_factory=dict)     # wall time: library, answer, total
    method_seconds: dict = field(default_factory=dict)  # method -> wall time of its prediction
    command: str = ""                                # the command line the run was made by
    driver_check: object = None                      # checks.driver_models.DriverModelCheck
    method_failed: dict = field(default_factory=dict)  # comparison method -> why it made no prediction


@dataclass
class MethodFailed:
    """A comparison method that could not predict this line (its row in
    report.md says why); the answer, the reference and the gates go on."""
    why: str


def line_drivers(line, lib, fit_max_load=COUPLED_FIT_MAX_LOAD) -> list:
    models = {}
    drivers = []
    for name in ["drv"] + [i for i, _ in line.case.stage_points]:
        inst = line.cells[name]
        cell = lib.cells[inst.cell]
        arc = cell.arc("A")
        if inst.cell not in models:
            per_edge = {}
            for edge in EDGES:
                d = arc.tables[f"cell_{edge}"]
                s = arc.tables[f"{edge}_transition"]
                keep = d.index_2 <= fit_max_load * (1 + 1e-9)
                per_edge[edge] = fit_driver(inst.cell, "A->X", edge, d.index_1, d.index_2[keep],
                                            d.values[:, keep], s.values[:, keep])
            models[inst.cell] = per_edge
        out_pin = inst.outputs[0]
        drivers.append(Driver(name, inst.cell, inst.pins["A"], inst.pins[out_pin], models[inst.cell],
                              arc.timing_sense))
    return drivers


def arc_drivers_for(lib, cells) -> dict:
    out = {}
    for c in cells:
        arc = lib.cells[c].arc("A")
        out[c] = {}
        for edge in EDGES:
            d, s = arc.tables[f"cell_{edge}"], arc.tables[f"{edge}_transition"]
            out[c][edge] = fit_arc_driver(c, "A->X", edge, d.index_1, d.index_2, d.values, s.values)
    return out


def tap_buffer_delays(run: LineRun, pred) -> dict:
    """IOPATH of each distributional buffer from OBRIN's Liberty at the node's
    predicted slew and its output net's load, keyed by output edge."""
    case, line, lib = run.case, run.line, run.lib
    arc = lib.cells[case.tap_buffer_cell].arc("A")
    out = {}
    for node in case.ladder_nodes:
        inst = f"tb_{node}"
        onet = line.nets[f"o_{node}"]
        c_load = onet.wire_cap() + line.port_loads[f"o_{node}"]
        out[inst] = {}
        for in_edge in EDGES:
            o = arc.output_edge(in_edge)
            out[inst][o] = lookup(arc.tables[f"cell_{o}"], pred.slew[in_edge][node], c_load)
    return out


def sdf_arrivals(run: LineRun, pred) -> dict:
    arr = {}
    for edge in EDGES:
        for pin, (t50, _) in pred.pins[edge].items():
            arr.setdefault(pin, {})[edge] = t50
        for node, t in pred.arrival[edge].items():
            arr.setdefault(run.line.measure_pin(node), {})[edge] = t
    return arr


# what the pool's forked workers read (set before the pool starts, so they
# inherit it instead of unpickling the whole run)
_SHARED: dict = {}


def _comparison_job(what: str):
    """One job of the comparison pool: a method's prediction, or the direct
    ngspice run of the whole line; (result, seconds)."""
    s = _SHARED
    t = time.perf_counter()
    if what == "reference":
        from .line.spice_ref import run_line_spice
        run = s["run"]
        out = run_line_spice(run.kit, run.line, run.run_dir / "spice",
                             answer=run.predictions.get(run.answer))
    else:
        from . import ObrinError
        try:
            out = predict_method(s["run"], what, s["nets"], s["nodes"], s["slew_in"])
        except ObrinError as e:
            # a comparison method, not the answer: its failure is its row's, not
            # the run's (the full-line Thevenin ramp at mos_ss/125 C/1.08 V on
            # line16 did not finish its edge in its window)
            out = MethodFailed(f"{type(e).__name__}: {e}")
    return out, time.perf_counter() - t


# longest first (line16 on one core: two_pole and elmore behind ramps 40-46 s,
# ngspice 30 s, the ramps on the full line 30 s, each port model 24 s)
_JOB_ORDER = ("two_pole/thevenin_ramp", "elmore/thevenin_ramp", "reference", "full/thevenin_ramp",
              "two_pole/csm", "elmore/csm", "pi/csm", "pi/thevenin_ramp")


def compare(run: LineRun, methods, nets, nodes, slew_in, spice: bool, workers) -> None:
    """Every method but the answer, and the ngspice reference, in one process
    pool (at most `workers`): they are independent of each other."""
    from .spice.pool import run_pool
    jobs = [m for m in methods if m != run.answer] + (["reference"] if spice else [])
    jobs.sort(key=lambda j: _JOB_ORDER.index(j) if j in _JOB_ORDER else len(_JOB_ORDER))
    _SHARED.update(run=run, nets=nets, nodes=nodes, slew_in=slew_in)
    try:
        out = run_pool(_comparison_job, [{"what": j} for j in jobs], workers,
                       step=f"{run.case.name}: ngspice reference and other net x driver models",
                       unit="jobs")
    finally:
        _SHARED.clear()
    for j, (res, sec) in zip(jobs, out):
        if j == "reference":
            run.spice = res
        elif isinstance(res, MethodFailed):
            run.method_failed[j] = res.why
        else:
            run.predictions[j] = res
        run.method_seconds[j] = sec


def check_drivers(run: LineRun, workers):
    """The driver models played back in ngspice against the transistor cells
    (obrin.checks.driver_models): the current-source models of the cells the
    line uses, and the Thevenin fit of every arc of every cell of the run's
    Liberty, on the case's first tap nets."""
    from .checks.driver_models import TAP_NETS, check_driver_models
    case, lib = run.case, run.library
    used = dict.fromkeys(case.line_cells)
    models = {c: lib.csm[c] for c in used if c in lib.csm}
    nets = [run.nets[n] for n in case.taps[:TAP_NETS]]
    return check_driver_models(run.kit, case.corner, run.lib, models, nets, run.pin_caps,
                               run.run_dir / "drivers", load_spec()["limits"], workers,
                               step=f"{case.name}: driver models played back in ngspice")


def copy_liberty(library, run_dir: Path) -> Path:
    """The library's Liberty copied whole into the run folder (OpenSTA reads
    a path; the run keeps what it was timed with if the library is rebuilt)."""
    dst = run_dir / library.liberty_path.name
    write_whole(dst, library.liberty_path.read_text())
    return dst


# what an `obrin line` may write into its folder: a name of these that the
# folder holds and no finished run there listed is refused (the run would
# write over it); run.json lists what a run did write
RUN_OUTPUTS = ("report.md", "metrics.json", "nodes.csv", "error_hist.png", "dnl_inl.png",
               "tap_waveforms.png", "library.json", "spice", "sta", "sta_own", "drivers", "bins.csv")


def run_output(name: str, case) -> bool:
    """Whether `name` in a run folder is a file an `obrin line` of `case` writes."""
    return (name in RUN_OUTPUTS or name in (f"{case.name}.spef", f"{case.name}.sdf")
            or (name.startswith("obrin_") and name.endswith(".lib")))


def default_run_dir(case, check: bool = True) -> Path:
    """runs/line/<case> for a checked run, runs/answer/<case> for an answer
    alone: a quick answer never replaces a checked run's result, and no
    command's default folder lies inside another's (runs/sweep, runs/lib,
    runs/bench)."""
    return runs_root() / ("line" if check else "answer") / case.name


def run_line(case_path=None, run_dir=None, workers: int | None = None, spice: bool = True,
             sta: bool = True, report: bool = True, methods=METHODS, lib_dir=None,
             check: bool = True, rebuild: bool = False, command: str | None = None) -> LineRun:
    """One case through the flow. Cells and rppd come from the corner library
    (built or completed first if needed; lib_dir default runs/lib/<corner>).
    check=False answers only: no ngspice reference, no OpenSTA, no other
    method; metrics.json holds the answer.

    The tools and kit are looked for first; the run folder is held (a second
    run into it is refused), cleared of the previous run's outputs and given
    a manifest (run.json, incomplete) before anything is written, and marked
    complete after the report. A run that fails or is stopped leaves no
    outputs; one killed outright leaves its manifest saying incomplete."""
    from .environment import require
    from .files import writes_to
    from .spice.run import stopping
    t0 = time.perf_counter()
    case = load_case(case_path or builtin_case())
    require("line" if check and sta else "line --no-check", case.kit)
    kit = load_kit(case.kit)         # load_case has checked its corner sections and pair
    if check and sta:
        check_spec_sdc(case, load_spec().get("sdc", {}))
    run_dir = Path(run_dir or default_run_dir(case, check))
    with stopping(), RunFolder(run_dir, "obrin line", case.name, lambda n: run_output(n, case),
                               case_path=str(case.path), check=check,
                               case_sha256=hashlib.sha256(case.path.read_bytes()).hexdigest()) as folder:
        folder.begin()
        library = ensure_library(case, lib_dir=lib_dir, workers=workers, rebuild=rebuild, kit=kit,
                                 needs=line_needs(case))
        left_out(library, case.line_cells)
        t_lib = time.perf_counter() - t0
        matplotlib_config()
        # the run is made in the folder's stage and swapped in whole at the end
        run = LineRun(case=case, run_dir=folder.work, kit=kit, library=library,
                      command=command or f"obrin line {case.path}" + ("" if check else " --no-check"))
        with writes_to(run_dir):
            _fill_run(run, t0, t_lib, spice, sta, report, methods, check, workers)
            # the report is the last output; the manifest says the run finished
            folder.complete(run.files, library=str(library.path), seconds=run.seconds)
        _moved(run, folder)
        return run


def left_out(library, cells) -> None:
    """A cell a judge left out of the library's Liberty at this corner (its
    model missed its gate there: obrin.library.build.withhold) is not used:
    an error naming it and why."""
    from .library.store import LibraryError
    why = library.left_out(cells)
    if why:
        raise LibraryError(why)


def _moved(run: LineRun, folder) -> None:
    """The run's paths where the swap put them (they were made in the stage)."""
    run.run_dir = folder.path
    run.files = {k: folder.final(v) for k, v in run.files.items()}
    run.lib_path, run.spef_path = folder.final(run.lib_path), folder.final(run.spef_path)
    for v in run.sta_views.values():
        v.spef = folder.final(v.spef)
    stas = {id(s): s for s in [run.sta, run.sta_own, *(v.run for v in run.sta_views.values())] if s}
    for s in stas.values():
        s.run_dir, s.script = folder.final(s.run_dir), folder.final(s.script)
        s.log, s.arrivals_file = folder.final(s.log), folder.final(s.arrivals_file)


def _fill_run(run: LineRun, t0: float, t_lib: float, spice: bool, sta: bool, report: bool,
              methods, check: bool, workers: int | None) -> LineRun:
    """run_line's steps after the corner library, into run.run_dir."""
    case, kit, library, run_dir = run.case, run.kit, run.library, run.run_dir

    # cells: the corner library's Liberty, copied into the run folder
    run.lib = library.liberty
    run.lib_path = copy_liberty(library, run_dir)
    run.files["library"] = write_whole(run_dir / "library.json",
                                       json.dumps(library.reference(), indent=1) + "\n")
    # geometry -> RC network -> SPEF, read back and checked
    rppd = library.rppd_of(case)
    layers = read_tech_lef(kit.tech_lef)
    run.line = build_line(case, layers, rppd, pin_cap_table(run.lib))
    run.spef_path = write_spef(run.line, run_dir / f"{case.name}.spef")
    run.nets = read_spef(run.spef_path)
    check_spef(run.nets, run.line, rel=load_spec()["limits"]["spef_rel"])
    ladder_nets = ["in", "d0"] + [p for _, p in case.stage_points]
    nets = [run.nets[n] for n in ladder_nets]
    run.pin_caps = edge_pin_caps(run.lib, nets)
    nodes = {n: run.line.measure_pin(n) for n in case.ladder_nodes}
    slew_in = case.input_slew_ps * 1e-12
    if not check:
        t1 = time.perf_counter()
        run.predictions[ANSWER] = predict_method(run, ANSWER, nets, nodes, slew_in)
        run.seconds = {"library": t_lib, "answer": time.perf_counter() - t1,
                       "total": time.perf_counter() - t0}
        if report:
            from .report.report import write_answer_metrics
            run.files.update(write_answer_metrics(run))
        return run
    # reduction of every net that carries a tap or a stage
    run.reductions = {n: reduce_net(run.nets[n]) for n in ladder_nets}
    # driver models: the Thevenin fits are derived from the stored Liberty
    # (least squares from a fixed start: the same Liberty, the same fits)
    run.drivers = line_drivers(run.line, run.lib)
    run.arc_drivers = arc_drivers_for(run.lib, {case.driver_cell, *case.stage_cells})
    methods = in_order([ANSWER, *methods])
    t_m = time.perf_counter()
    run.predictions[ANSWER] = predict_method(run, ANSWER, nets, nodes, slew_in)
    run.method_seconds[ANSWER] = time.perf_counter() - t_m
    compare(run, methods, nets, nodes, slew_in, spice, workers)
    if spice:
        run.driver_check = check_drivers(run, workers)
    if sta:
        from .sdf.writer import write_sdf
        from .sta.opensta import StaError, time_line
        pred = run.predictions[run.answer]
        sdf = write_sdf(run.line, sdf_arrivals(run, pred), run_dir / f"{case.name}.sdf",
                        cell_delays=tap_buffer_delays(run, pred), ocv=sdf_ocv())
        run.files["sdf"] = sdf
        note(f"OpenSTA on {case.name} with OBRIN's SDF (1 run)")
        run.sta = time_line(run.line, load_spec(), run.lib_path, run.spef_path, run_dir / "sta", sdf=sdf)
        # OpenSTA's own delay calculation from the SPEF alone: every view x
        # calculator (a tenth of a second each); the gated pair must run clean
        from .sta import views
        note(f"OpenSTA on {case.name}, its own delays ({len(views.VIEWS) * len(views.CALCULATORS)} runs)")
        spefs = views.write_views(run.line, run_dir / "sta_own", run.spef_path, run.lib)
        run.sta_views = views.time_views(run.line, load_spec(), run.lib_path, spefs, run_dir / "sta_own")
        gated = run.sta_views[views.GATED]
        if not gated.clean:
            raise StaError(f"OpenSTA's own timing of {case.name} ({gated.name}) failed: "
                           + "; ".join(f"{e}: {why}" for e, why in gated.refused.items()))
        run.sta_own = gated.run
    run.seconds = {"library": t_lib, "total": time.perf_counter() - t0}
    if report:
        from .report.report import write_report
        run.files.update(write_report(run))
    return run
