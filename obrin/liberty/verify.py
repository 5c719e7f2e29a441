"""Does a Liberty file read cleanly in OpenSTA and Yosys?

OpenSTA has no warnings-as-errors switch: its read_liberty output is
captured with sta::redirect_string_begin/end and any line starting with
Warning or Error counts. Yosys runs with `-e '.*'` (every warning an error).
"""
from __future__ import annotations

import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from .. import ObrinError
from ..environment import tool_path
from ..files import tool_word

PROBLEM = re.compile(r"^\s*(Warning|Error|ERROR)\b", re.M)


class ToolError(ObrinError):
    pass


@dataclass
class ToolRead:
    tool: str
    rc: int
    output: str        # everything the tool printed
    captured: str      # OpenSTA: read_liberty's own output; Yosys: same as output
    problems: list     # lines that are warnings or errors

    @property
    def clean(self) -> bool:
        return self.rc == 0 and not self.problems


def _run(cmd: list, cwd: Path) -> tuple:
    p = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True)
    return p.returncode, p.stdout + p.stderr


def _tcl_path(path: Path) -> str:
    return "{" + str(Path(path).resolve()) + "}"


def run_sta(script: str, run_dir, name: str = "sta") -> tuple:
    """Run an OpenSTA Tcl script (`sta -no_init -exit`); (rc, output)."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    tcl = run_dir / f"{name}.tcl"
    tcl.write_text(script)
    return _run([tool_path("sta"), "-no_init", "-exit", str(tcl)], run_dir)


def sta_read_liberty(lib_path, run_dir) -> ToolRead:
    script = (
        "sta::redirect_string_begin\n"
        f"set obrin_rc [catch {{read_liberty {_tcl_path(lib_path)}}} obrin_msg]\n"
        "set obrin_out [sta::redirect_string_end]\n"
        "puts \"OBRIN_BEGIN\"\n"
        "puts -nonewline $obrin_out\n"
        "if {$obrin_rc} { puts \"Error: read_liberty: $obrin_msg\" }\n"
        "puts \"OBRIN_END\"\n"
        "if {$obrin_rc} { exit 1 }\n")
    rc, out = run_sta(script, run_dir, "libcheck_sta_read")
    m = re.search(r"OBRIN_BEGIN\n(.*?)OBRIN_END", out, re.S)
    captured = m.group(1) if m else out
    problems = [l for l in captured.splitlines() if PROBLEM.match(l)]
    if m is None:
        problems.append(f"OpenSTA stopped before the read finished (rc {rc})")
    return ToolRead("sta", rc, out, captured, problems)


def yosys_read_liberty(lib_path, run_dir, lib_only: bool = True) -> ToolRead:
    """`read_liberty -lib` (cells as black boxes) or plain `read_liberty`
    (which builds cells from `function` and needs `direction` on every pin)."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    flag = "-lib " if lib_only else ""
    rc, out = _run([tool_path("yosys"), "-e", ".*", "-p",
                    f"read_liberty {flag}{tool_word(lib_path, run_dir)}"], run_dir)
    problems = [l for l in out.splitlines() if PROBLEM.match(l)]
    return ToolRead("yosys", rc, out, out, problems)


def sta_pin_properties(setup: list, pins: list, props: tuple, run_dir, name: str) -> dict:
    """OpenSTA on `setup` (Tcl lines that read, link and constrain a design),
    then each property in `props` of each instance pin, as OpenSTA prints it
    (in the command units the setup chose): pin -> {property: value}."""
    lines = [*setup, "sta::find_timing 1"]
    for p in pins:
        vals = " ".join(f"[get_property [get_pins {p}] {k}]" for k in props)
        lines.append(f'puts "OBRIN_PIN {p} {vals}"')
    rc, out = run_sta("\n".join(lines) + "\n", run_dir, name)
    if rc != 0:
        raise ToolError(f"OpenSTA run {name} in {run_dir} failed (rc {rc}):\n{out[-2000:]}")
    pattern = r"^OBRIN_PIN (\S+)" + r" (\S+)" * len(props) + "$"
    res = {m.group(1): dict(zip(props, map(float, m.groups()[1:])))
           for m in re.finditer(pattern, out, re.M)}
    missing = [p for p in pins if p not in res]
    if missing:
        raise ToolError(f"OpenSTA run {name} in {run_dir} reported no timing for {missing}:\n"
                        f"{out[-2000:]}")
    return res


def sta_pin_timing(lib_path, run_dir, verilog: str, top: str, input_transition: float,
                   loads: dict, pins: list) -> dict:
    """Arrival and slew (s) at instance pins of a small netlist, inputs at
    time 0 with one input transition (s), port loads in F: pin ->
    {arrival_rise, arrival_fall, slew_rise, slew_fall}."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    v = run_dir / "libcheck_netlist.v"
    v.write_text(verilog)
    setup = [f"read_liberty {_tcl_path(lib_path)}", f"read_verilog {_tcl_path(v)}",
             f"link_design {top}", "set_cmd_units -time ns -capacitance pF",
             f"set_input_transition {input_transition * 1e9:.9g} [all_inputs]"]
    setup += [f"set_load {c * 1e12:.9g} [get_ports {p}]" for p, c in loads.items()]
    props = ("arrival_max_rise", "arrival_max_fall", "slew_max_rise", "slew_max_fall")
    got = sta_pin_properties(setup, pins, props, run_dir, "libcheck_sta_timing")
    names = ("arrival_rise", "arrival_fall", "slew_rise", "slew_fall")
    return {p: {n: got[p][k] * 1e-9 for n, k in zip(names, props)}    # set_cmd_units: ns
            for p in pins}
