"""The line's SDC: the same boundary conditions as the SPICE run.

* `in` is driven by an ideal ramp: `set_input_transition` with the case's
  20-80 % slew. That equals the Liberty transition only if the library's
  slew thresholds are 20/80 % with slew_derate_from_library 1; anything else
  is refused rather than converted.
* Arrivals count from the input's 50 % crossing: a virtual clock `vclk` with
  its rising edge at 0 and `set_input_delay 0` on `in`.
* Every output port has `set_output_delay 0` on `vclk`, so no endpoint is
  unconstrained (check_setup warns otherwise), and `set_load` with the
  distributional buffer's external load.
* SDC numbers are in the library's units; `set_units` states them and
  OpenSTA warns (Warning 345) if they differ from the library's. The runner
  reads the SDC before `set_cmd_units`, which would rescale them.

Values come from the spec's [sdc] table; they are checked against the case
and the LineNetwork so STA and SPICE cannot silently disagree.
"""
from __future__ import annotations

from pathlib import Path

from .. import ObrinError
from .libhead import read_header
from ..files import write_whole

CLOCK = "vclk"


class SdcError(ObrinError):
    pass


def _spec_value(spec: dict, key: str) -> float:
    table = spec.get("sdc") if isinstance(spec, dict) else None
    if not isinstance(table, dict) or key not in table:
        raise SdcError(f"spec: [sdc] {key} missing")
    try:
        v = float(table[key])
    except (TypeError, ValueError):
        raise SdcError(f"spec: [sdc] {key} = {table[key]!r} is not a number") from None
    if not v > 0:
        raise SdcError(f"spec: [sdc] {key} = {v} must be > 0")
    return v


def _close(a: float, b: float) -> bool:
    return abs(a - b) <= 1e-9 * max(abs(a), abs(b))


def sdc_values(line, spec: dict) -> dict:
    """{"input_transition": s, "loads": {port: F}} from the spec, checked against the line."""
    slew = _spec_value(spec, "input_transition_ps") * 1e-12
    load = _spec_value(spec, "tap_buffer_load_ff") * 1e-15
    case_slew = line.case.input_slew_ps * 1e-12
    if not _close(slew, case_slew):
        raise SdcError(f"spec [sdc] input_transition_ps {slew * 1e12:g} differs from case "
                       f"'{line.case.name}' input_slew_ps {case_slew * 1e12:g}")
    outputs = [p for p, d in line.ports.items() if d == "output"]
    for p in outputs:
        if not _close(line.port_loads.get(p, 0.0), load):
            raise SdcError(f"spec [sdc] tap_buffer_load_ff {load * 1e15:g} differs from the line's load "
                           f"on port '{p}' ({line.port_loads.get(p, 0.0) * 1e15:g} fF)")
    inputs = [p for p, d in line.ports.items() if d == "input"]
    return {"input_transition": slew, "inputs": inputs, "loads": {p: load for p in outputs}}


def sdc_text(line, spec: dict, liberty, clock_period_s: float = 100e-9) -> str:
    lib = read_header(liberty)
    if not lib.slew_is_20_80():
        raise SdcError(f"{lib.path}: slew thresholds {lib.slew_lower_pct}/{lib.slew_upper_pct} % with "
                       f"derate {lib.slew_derate}; the case's input slew is 20-80 % and is not converted")
    v = sdc_values(line, spec)
    t = lambda s: f"{s / lib.time_unit:.9g}"
    c = lambda f: f"{f / lib.cap_unit:.9g}"
    out = [f"# {line.case.name}: constraints from the spec's [sdc] table (obrin.sta.sdc)",
           f"# numbers in the units of library {lib.name}",
           f"set_units -time {lib.time_unit_name} -capacitance {lib.cap_unit_name}",
           "# arrivals from the 50 % crossing of the input: a virtual clock edge at 0",
           f"create_clock -name {CLOCK} -period {t(clock_period_s)}"]
    for p in v["inputs"]:
        out.append(f"set_input_delay 0 -clock {CLOCK} [get_ports {{{p}}}]")
    for p in v["inputs"]:
        out.append(f"set_input_transition {t(v['input_transition'])} [get_ports {{{p}}}]")
    for p, load in v["loads"].items():
        out.append(f"set_output_delay 0 -clock {CLOCK} [get_ports {{{p}}}]")
        out.append(f"set_load {c(load)} [get_ports {{{p}}}]")
    return "\n".join(out) + "\n"


def write_sdc(line, spec: dict, liberty, path, clock_period_s: float = 100e-9) -> Path:
    """Write the SDC; `liberty` is the library the run reads (its units and thresholds)."""
    path = Path(path)
    write_whole(path, sdc_text(line, spec, liberty, clock_period_s))
    return path
