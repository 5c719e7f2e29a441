"""Driver models played back in ngspice against the transistor cell.

Neither OpenSTA nor Yosys reads OBRIN's driver model, so it is checked where
it is used: the Thevenin ramp (a PWL source behind rd) drives an extracted net
in one deck, the kit's transistor cell drives the same net in another, with
the same input edge, and the driver pin's t50 and slew_20_80 are compared.
The input edge is an ideal linear ramp, or the driver waveform a Liberty
declares (the edge its tables, and the models fitted to them, assume).
Loads are the pins' Liberty capacitances in both decks.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..spice.deck import cell_line, spice_node
from ..spice.measure import MeasureError, edge_times
from ..spice.run import header, run_deck, template


@dataclass
class PinTiming:
    t50: float    # from the input's 50 % crossing
    slew: float   # slew_20_80
    why: str = ""  # a case that could not be measured: why (t50 and slew NaN)

    @property
    def measured(self) -> bool:
        return not self.why


def not_measured(why: str) -> PinTiming:
    return PinTiming(float("nan"), float("nan"), why)


def net_elements(net, pin_caps: dict | None = None, node=spice_node, tag: str = "") -> str:
    """R and C of an RCNet (linear), with load pin caps as grounded C
    (pin_caps: pin -> C; None: the net's own loads). node: the netlist's
    name of a node; tag: added to element names (several copies in a deck)."""
    caps = pin_caps if pin_caps is not None else net.loads
    out = [f"* net {net.name}"]
    for r in net.res:
        out.append(f"R{tag}_{r.name} {node(r.n1)} {node(r.n2)} {r.ohms:.6g}")
    for i, (n, c) in enumerate(net.node_caps(with_pins=False).items()):
        c += caps.get(n, 0.0)
        if c > 0:
            out.append(f"C{tag}_{i} {node(n)} 0 {c:.6g}")
    return "\n".join(out)


def input_pwl(vdd: float, slew: float, in_edge: str, t_in0: float, t_stop: float,
              input_wave=None, mid: float = 0.5) -> tuple:
    """(pwl text, time of the input's `mid` crossing) of one input edge from
    t_in0: an ideal 0-100 % ramp of slew / 0.6, or the DriverWaveform
    input_wave at `slew` (its normalized voltages, linear between them)."""
    v0, v1 = (0.0, vdd) if in_edge == "rise" else (vdd, 0.0)
    if input_wave is None:
        ramp = slew / 0.6
        pts = [(0.0, v0), (t_in0, v0), (t_in0 + ramp, v1), (t_stop, v1)]
        return " ".join(f"{t:.6g} {v:g}" for t, v in pts), t_in0 + ramp * mid
    from ..charz.waveform import pwl_points
    edge = list(pwl_points(input_wave, slew, vdd, in_edge, t_in0))
    if edge[-1][0] >= t_stop:
        raise ValueError(f"driver waveform {input_wave.name} at slew {slew:.4g} s lasts past "
                         f"the run's end {t_stop:.4g} s")
    pts = [(0.0, v0), *edge, (t_stop, v1)]
    f_mid = mid if in_edge == "rise" else 1.0 - mid
    times = input_wave.times(slew) + t_in0
    return (" ".join(f"{t:.9g} {v:.6g}" for t, v in pts),
            float(np.interp(f_mid, input_wave.index_2, times)))


def _deck(corner, title, driver, net, slew, in_edge, table, pin_caps, t_stop, input_wave=None):
    pwl, t_in50 = input_pwl(corner.vdd, slew, in_edge, 50e-12, t_stop, input_wave)
    return template("net_drive.sp").substitute(
        header=header(title, corner), title=title, vdd=f"{corner.vdd:g}", pwl=pwl,
        t_stop=f"{t_stop:g}", driver=driver, net=net_elements(net, pin_caps), tstep="0.5p",
        table=table, vectors=f"v({spice_node(net.driver)})"), t_in50


def _measure(run, table, net, vdd, out_edge, t_in50):
    w = run.tables[table]
    t50, s = edge_times(w["time"], w[f"v({spice_node(net.driver)})"], vdd, out_edge == "rise",
                        what=f"run {run.name} pin {net.driver}")
    return PinTiming(t50 - t_in50, s)


def transistor_on_net(kit, corner, cell: str, in_pin: str, net, slew: float, in_edge: str,
                      out_edge: str, run_dir: Path, name: str, pin_caps=None,
                      t_stop: float = 2e-9, input_wave=None) -> PinTiming:
    """The kit's cell on the net, its input driven by an ideal ramp of `slew`
    or by the DriverWaveform input_wave at `slew`."""
    inst, out_pin = net.driver.split(":")
    driver = cell_line("drv", cell, {in_pin: "in", out_pin: net.driver})
    table = f"{name}.tbl"
    deck, t_in50 = _deck(corner, f"{cell} on net {net.name}", driver, net, slew, in_edge, table,
                         pin_caps, t_stop, input_wave)
    run = run_deck(kit, run_dir, name, deck, tables=[table])
    return _measure(run, table, net, corner.vdd, out_edge, t_in50)


def thevenin_on_net(kit, corner, th, net, slew: float, in_edge: str, out_edge: str,
                    run_dir: Path, name: str, pin_caps=None, t_stop: float = 2e-9,
                    input_wave=None) -> PinTiming:
    """The Thevenin ramp th (its start from the input's 50 % crossing) on the
    net; the input edge as transistor_on_net's, which sets that crossing."""
    vdd = corner.vdd
    _, t_in50 = input_pwl(vdd, slew, in_edge, 50e-12, t_stop, input_wave)
    a0, a1 = (0.0, vdd) if out_edge == "rise" else (vdd, 0.0)
    s0 = t_in50 + th.t0
    driver = (f"VTH th 0 PWL(0 {a0:g} {max(s0, 1e-15):.6g} {a0:g} {max(s0, 1e-15) + th.dt:.6g} {a1:g} "
              f"{t_stop:g} {a1:g})\nRD th {spice_node(net.driver)} {th.rd:.6g}")
    table = f"{name}.tbl"
    deck, _ = _deck(corner, f"Thevenin ramp on net {net.name}", driver, net, slew, in_edge, table,
                    pin_caps, t_stop, input_wave)
    run = run_deck(kit, run_dir, name, deck, tables=[table])
    return _measure(run, table, net, vdd, out_edge, t_in50)


def thevenin_line_playback(kit, corner, nets, joins, pin_caps: dict, sources: dict, drivers,
                           input_slew: float, nodes: dict, edge: str, run_dir: Path,
                           name: str, tstep: float = 0.1e-12) -> dict:
    """A line's Thevenin ramps (sources: inst -> (start from the input's 50 %
    crossing, 0-100 % time, rd), as obrin.line.thevenin_line gives them)
    played back in ngspice on the linear network of `nets` joined at the
    split, load pins as their `pin_caps` (pin -> C). Node t50 from the
    input's 50 % crossing, measured on ngspice's waves: node name -> s."""
    vdd = corner.vdd
    join = {a: b for a, b in joins}
    node = lambda n: spice_node(join.get(n, n))
    rising = edge == "rise"
    v0, v1 = (0.0, vdd) if rising else (vdd, 0.0)
    ramp = input_slew / 0.6
    t_in0 = 20e-12
    t_in50 = t_in0 + ramp / 2
    t_stop = t_in0 + ramp + 250e-12 * (len(drivers) + 1)
    src = []
    for d in drivers:
        start, dt, rd = sources[d.inst]
        s = t_in50 + start
        src.append(f"VTH_{d.inst} th_{d.inst} 0 PWL(0 {v0:g} {s:.9g} {v0:g} {s + dt:.9g} {v1:g} "
                   f"{t_stop:g} {v1:g})")
        src.append(f"RD_{d.inst} th_{d.inst} {node(d.out_pin)} {rd:.9g}")
    net = []
    for n_ in nets:
        net.append(f"* net {n_.name}")
        for r in n_.res:
            net.append(f"R_{n_.name}_{r.name} {node(r.n1)} {node(r.n2)} {r.ohms:.9g}")
        for k, (nd, c) in enumerate(n_.node_caps(with_pins=False).items()):
            c += pin_caps.get(nd, 0.0)
            if c > 0:
                net.append(f"C_{n_.name}_{k} {node(nd)} 0 {c:.9g}")
    table = f"{name}.tbl"
    pins = list(nodes.values())
    deck = template("line_playback.sp").substitute(
        header=header(f"{name} playback", corner), title=name, v0=f"{v0:g}", v1=f"{v1:g}",
        t_in0=f"{t_in0:g}", t_in1=f"{t_in0 + ramp:g}", t_stop=f"{t_stop:g}",
        sources="\n".join(src), net="\n".join(net), tstep=f"{tstep:g}", table=table,
        vectors=" ".join(f"v({node(p)})" for p in pins))
    run = run_deck(kit, run_dir, name, deck, tables=[table])
    w = run.tables[table]
    t = w["time"]
    t_in = edge_times(t, w["v(in)"], vdd, rising, what=f"run {name} in")[0]
    return {n_: edge_times(t, w[f"v({node(p)})"], vdd, rising, what=f"run {name} node {n_}")[0] - t_in
            for n_, p in nodes.items()}


# ----------------------------------------------------------------------------
# many single-driver cases in one deck: each its own input source, driver and
# copy of its net (ngspice's start-up, 0.4 s, is most of a small run)
# ----------------------------------------------------------------------------

T_IN0 = 50e-12       # the input edge starts here in every case


@dataclass
class PlayCase:
    """One driver alone on one net. driver: netlist lines with $in (the
    driver's input node), $out (the net's driver pin) and $k (the case's
    number, for unique names); pin_caps: load pin -> C (None: the net's own)."""
    net: object
    slew: float
    in_edge: str
    out_edge: str
    driver: str
    input_wave: object = None
    pin_caps: dict | None = None


def _case_text(k: int, c: PlayCase, vdd: float, t_stop: float) -> tuple:
    from string import Template
    node = lambda n: "0" if n == "0" else f"{spice_node(n)}_{k}"
    pwl, t_in50 = input_pwl(vdd, c.slew, c.in_edge, T_IN0, t_stop, c.input_wave)
    out = [f"* case {k}: net {c.net.name}, input {c.in_edge} slew {c.slew * 1e12:.4g} ps",
           f"VIN_{k} in_{k} 0 PWL({pwl})",
           Template(c.driver).substitute(k=str(k), **{"in": f"in_{k}", "out": node(c.net.driver)}),
           net_elements(c.net, c.pin_caps, node, str(k))]
    return "\n".join(out), node(c.net.driver), t_in50


# the batch's largest step: 2 ps moved no t50 or slew by more than 0.02 ps
# against 0.5 ps (8 mux2_1 cases on line4's tap nets) in 40 % of the time
TMAX = 2e-12


def play(kit, corner, cases: list, run_dir: Path, name: str, includes: dict | None = None,
         t_stop: float = 2e-9, tstep: float = 0.5e-12, tmax: float = TMAX) -> list:
    """Every case in one ngspice run; includes: {file name: text} written
    beside the deck first (a model's netlist and tables) and .include'd where
    they end in .sub. The driver pin's t50 (from the input's 50 % crossing)
    and slew_20_80 per case, as PinTiming; a case whose pin makes no edge
    comes back not measured (PinTiming.why), the run's table kept beside the
    deck for it. A run that fails is an error (SpiceRunError)."""
    from ..spice.run import worker_dir
    vdd = corner.vdd
    folder = worker_dir(kit, run_dir)
    inc = []
    for f, text in (includes or {}).items():
        (folder / f).write_text(text)
        if f.endswith(".sub"):
            inc.append(f".include {f}")
    body, pins, t_in = [*inc], [], []
    for k, c in enumerate(cases):
        text, pin, t50 = _case_text(k, c, vdd, t_stop)
        body.append(text)
        pins.append(pin)
        t_in.append(t50)
    table = f"{name}.tbl"
    deck = template("drivers_batch.sp").substitute(
        header=header(f"{name}: {len(cases)} drivers", corner), title=name, count=str(len(cases)),
        vdd=f"{vdd:g}", body="\n".join(body), tstep=f"{tstep:g}", t_stop=f"{t_stop:g}", tmax=f"{tmax:g}",
        table=table, vectors=" ".join(f"v({p})" for p in pins))
    run = run_deck(kit, folder, name, deck, tables=[table])
    w = run.tables[table]
    out = []
    for c, p, t50_in in zip(cases, pins, t_in):
        # a case whose pin never makes its edge is that case's failure, named
        # with its net, edge and the voltages reached; the others are measured
        try:
            t50, s = edge_times(w["time"], w[f"v({p})"], vdd, c.out_edge == "rise",
                                what=f"run {name} ({run.deck}) pin {c.net.driver} of net {c.net.name}, "
                                     f"output {c.out_edge}")
        except MeasureError as e:
            out.append(not_measured(str(e)))
            continue
        out.append(PinTiming(t50 - t50_in, s))
    # the waves are measured: the deck beside the log makes them again
    if all(p.measured for p in out):
        (folder / table).unlink()
    return out


def transistor_driver(cell: str, in_pin: str, out_pin: str, held: dict | None = None) -> str:
    """PlayCase.driver of the kit's cell: in_pin driven, side inputs held
    (pin -> 0 or 1: at VSS or VDD)."""
    from ..spice.deck import CELL_PINS
    pins = {in_pin: "$in", out_pin: "$out"}
    pins.update({p: ("vdd" if v else "0") for p, v in (held or {}).items()})
    loose = [p for p in CELL_PINS.get(cell, ()) if p not in pins]
    if loose:       # cell_line would tie them low: say which state, never assume one
        raise ValueError(f"{cell}: input {', '.join(loose)} neither driven nor held "
                         f"(driven {in_pin}, held {held or {}})")
    return cell_line("drv_$k", cell, pins)


def thevenin_driver(th, vdd: float, out_edge: str, t_in50: float, t_stop: float) -> str:
    """PlayCase.driver of a Thevenin ramp th, started th.t0 after the
    input's 50 % crossing t_in50 (input_pwl's, from T_IN0)."""
    a0, a1 = (0.0, vdd) if out_edge == "rise" else (vdd, 0.0)
    s0 = max(t_in50 + th.t0, 1e-15)
    return (f"VTH_$k th_$k 0 PWL(0 {a0:g} {s0:.9g} {a0:g} {s0 + th.dt:.9g} {a1:g} {t_stop:g} {a1:g})\n"
            f"RD_$k th_$k $out {th.rd:.6g}")


def csm_driver(subckt: str) -> str:
    """PlayCase.driver of a current-source model's netlist (csm_netlist)."""
    return f"XCSM_$k $out $in {subckt}"


def csm_on_net(kit, corner, model, net, slew: float, in_edge: str, run_dir: Path, name: str,
               pin_caps=None, t_stop: float = 2e-9, input_wave=None) -> PinTiming:
    """The current-source model, as a behavioural netlist, on the net: the
    counterpart of transistor_on_net."""
    from .csm_netlist import netlist_files
    out_edge = ({"rise": "fall", "fall": "rise"}[in_edge] if model.inverting else in_edge)
    sub, files = netlist_files(model)
    case = PlayCase(net, slew, in_edge, out_edge, csm_driver(sub), input_wave, pin_caps)
    got = play(kit, corner, [case], run_dir, name, files, t_stop)[0]
    if not got.measured:
        raise MeasureError(got.why)
    return got
