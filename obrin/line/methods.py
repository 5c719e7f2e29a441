"""Every pair of net model and driver model, predicting the same line.

net models:    full      every extracted node (TICER-reduced for the answer)
               two_pole  four moments: per transfer function with a linear
                         driver, the nets' port models (obrin.reduction.ports)
                         with a cell model
               elmore    two moments, likewise (every Elmore delay kept)
               pi        each net alone as the three-moment pi of its driving
                         point, load pins by Elmore: no coupling between taps
driver models: csm            the corner library's current-source cell models
               thevenin_ramp  a saturated ramp behind rd fitted to the Liberty

A method is named "<net model>/<driver model>"; "full/csm" is the answer.
Against the same ngspice reference, a row with the same driver shows what
the net model costs, a row with the same net model what the driver costs.
"""
from __future__ import annotations

from .. import ObrinError
from .predict import EDGES, Prediction

NET_MODELS = ("full", "two_pole", "elmore", "pi")
DRIVER_MODELS = ("csm", "thevenin_ramp")
ANSWER = "full/csm"
METHODS = tuple(f"{n}/{d}" for d in DRIVER_MODELS for n in NET_MODELS)


def split_method(method: str) -> tuple:
    net, _, driver = method.partition("/")
    if net not in NET_MODELS or driver not in DRIVER_MODELS:
        raise ObrinError(f"method {method!r}: not '<net model>/<driver model>' with a net model in "
                         f"{', '.join(NET_MODELS)} and a driver model in {', '.join(DRIVER_MODELS)}")
    return net, driver


def in_order(methods) -> list:
    for m in methods:
        split_method(m)
    return sorted(dict.fromkeys(methods), key=METHODS.index)


def shown_waves(case) -> list:
    """The nodes whose waves the answer keeps (and the tap plot shows): the
    taps and the interpolated node midway between the first two (none when
    the taps are one rppd apart). The line layer chooses them; the report
    draws what it is handed."""
    mid = case.interpolation // 2
    return case.taps + ([f"{case.taps[0]}_{mid}"] if mid else [])


def predict_answer(run, nets, nodes: dict, slew_in: float) -> Prediction:
    """The answer: every buffer a two-stage current-source model (the corner
    library's), its input pin drawing its own first stage's charge, and each
    distributional buffer's input its cell's (the Miller charge a fixed
    Liberty C leaves out), on the SPEF's nets reduced; solved by
    answer_line, as `--no-check` does."""
    from .answer import answer_line
    case = run.case
    for cell in case.line_cells:
        run.csm_models[cell] = run.library.csm[cell]
    # the VDD charge of the line's edge too (the supply tables of its cells)
    supply = {c: run.library.supply[c] for c in case.line_cells}
    ans, = answer_line(run.line, run.csm_models, case.corner.vdd, [slew_in], nets=nets,
                       pin_caps=run.pin_caps, record=shown_waves(case), supply=supply)
    sol = ans.solution
    run.csm = sol
    pred = Prediction(ANSWER, ans.arrival, ans.slew, {}, {}, {e: sol.steps for e in EDGES},
                      supply_charge=sol.options["supply_charge"])
    pred.pins = sol.pin_times
    return pred


def predict_method(run, method: str, nets: list, nodes: dict, slew_in: float) -> Prediction:
    """One method on a LineRun that has its SPEF nets, reductions, Thevenin
    drivers, Ceff arc drivers and corner library (obrin.flow.run_line)."""
    net_model, driver = split_method(method)
    case = run.case
    if method == ANSWER:
        return predict_answer(run, nets, nodes, slew_in)
    by_name = {n: run.nets[n] for n in ["in", "d0"] + [p for _, p in case.stage_points]}
    if driver == "csm":
        models = {c: run.library.csm[c] for c in
                  case.line_cells}
        if net_model == "pi":
            from .csm_pi import solve_uncoupled_csm
            pred = solve_uncoupled_csm(by_name, run.reductions, run.drivers, models, "in", slew_in,
                                       nodes)
        else:
            from .csm_line import line_load_models, solve_line_csm
            from .answer import line_drivers_csm
            loads = line_load_models(run.line, {case.tap_buffer_cell: models[case.tap_buffer_cell]},
                                     list(nodes.values()))
            sol = solve_line_csm(nets, run.line.joins, run.pin_caps, line_drivers_csm(run.line), "in",
                                 slew_in, case.corner.vdd, nodes, models, driver_input="csm",
                                 load_models=loads, net_model=net_model)
            pred = Prediction(method, sol.arrival, sol.slew, {}, {}, {})
    elif net_model == "pi":
        from .predict import solve_uncoupled
        pred = solve_uncoupled(by_name, run.reductions, run.drivers, run.arc_drivers, "in", slew_in,
                               nodes)
    elif net_model == "full":
        from .thevenin_line import solve_thevenin_line
        pred = solve_thevenin_line(nets, run.line.joins, run.pin_caps, run.drivers, "in", slew_in,
                                   case.corner.vdd, nodes)
    else:
        from .predict import solve_coupled
        pred = solve_coupled(nets, run.line.joins, run.pin_caps, run.drivers, "in", slew_in,
                             case.corner.vdd, nodes, method=net_model)
    pred.method = method
    return pred
