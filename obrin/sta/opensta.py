"""Run OpenSTA on the line and read back arrivals, failing on anything it only whispers.

OpenSTA accepts a lot silently or with a mere warning (see the tcl template).
A run here is clean or it raises StaError naming the file and the message:

* any output line starting with `Warning`, `Error` or `Critical` (each
  step's output is captured with sta::redirect_string_begin/end and
  appended to `sta.log`; a Critical message exits OpenSTA inside the
  capture, so on a crash the script is run once more uncaptured to recover
  the message);
* any unannotated or partially unannotated driver in
  report_parasitic_annotation (a broken ladder or a missing *D_NET drops the
  net's RC without a warning);
* any edge in report_disabled_edges (a loop OpenSTA cut);
* any output of check_setup;
* with an SDF: any cell arc, internal net arc or net arc from an input port
  left unannotated (arcs to output ports may be calculated from the SPEF);
* an arrival that is not finite at a requested pin.

Without an SDF the delays are OpenSTA's own, from the Liberty and the SPEF,
with the delay calculator given (`arnoldi` by default). The SPEF is split
per driver (obrin/sta/views.py has the views tried and what each holds):
each interpolated node sits on a dangling ladder and arrives a few ps after
its earlier tap. arnoldi exits (Critical 204) on a net with two drivers; the
loop check names the cause first. arnoldi and prima read no *R_NET (every
driver unannotated); dmp_ceff_two_pole reads its pi but drops its *RC
Elmore delays silently (views.py checks that).
"""
from __future__ import annotations

import math
import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from .. import ObrinError
from ..files import portable_path
from ..liberty.reader import check_liberty_file
from .sdc import write_sdc
from .verilog import write_verilog

TEMPLATE = Path(__file__).resolve().parent / "tcl" / "line.tcl"
DELAY_CALCULATORS = ("dmp_ceff_elmore", "dmp_ceff_two_pole", "arnoldi", "ccs_ceff", "prima",
                     "lumped_cap", "unit")
PROPS = [f"{q}_{m}_{e}" for q in ("arrival", "slew") for m in ("max", "min") for e in ("rise", "fall")]
# report_annotated_delay rows that an SDF from obrin.sdf.writer must cover
SDF_ROWS = ("cell arcs", "internal net arcs", "net arcs from primary inputs")


class StaError(ObrinError):
    pass


@dataclass
class StaRun:
    run_dir: Path
    script: Path
    log: Path
    arrivals_file: Path
    arrivals: dict = field(default_factory=dict)   # pin node -> edge -> "max"/"min" -> s
    slews: dict = field(default_factory=dict)      # pin node -> edge -> "max"/"min" -> s (20-80 %)
    sections: dict = field(default_factory=dict)   # report name -> its text
    annotated_delay: dict = field(default_factory=dict)  # row -> (total, annotated, not annotated)
    port_loads: dict = field(default_factory=dict)  # output port -> pin C OpenSTA put on it (F)
    delay_calculator: str = ""                      # OpenSTA's, when no SDF replaces it
    view: str = ""                                  # which SPEF view was read (views.py)

    def arrival(self, node: str, edge: str, which: str = "max") -> float:
        return self.arrivals[node][edge][which]


def _tcl_word(value) -> str:
    s = str(value)
    if any(ch in s for ch in "{}\\\n"):
        raise StaError(f"'{s}' cannot be passed to Tcl in braces")
    return "{" + s + "}"


def _node_to_pin(node: str) -> str:
    return node.replace(":", "/")


def _pin_to_node(pin: str) -> str:
    return pin.replace("/", ":")


def _sections(text: str) -> dict:
    out, name = {}, None
    for line in text.splitlines():
        m = re.match(r"@@obrin (\S+)$", line)
        if m:
            name = m.group(1)
            out[name] = []
        elif name:
            out[name].append(line)
    return {k: "\n".join(v).strip() for k, v in out.items()}


def _fail_on_messages(text: str, where: Path) -> None:
    bad = [ln for ln in text.splitlines() if re.match(r"(Warning|Error|Critical)\b", ln)]
    if bad:
        more = f" (and {len(bad) - 1} more)" if len(bad) > 1 else ""
        raise StaError(f"{where}: OpenSTA: {bad[0].strip()}{more}")


def _check_annotation(text: str, log: Path) -> None:
    counts = {}
    for m in re.finditer(r"Found (\d+) (unannotated|partially unannotated) drivers", text):
        counts[m.group(2)] = int(m.group(1))
    if set(counts) != {"unannotated", "partially unannotated"}:
        raise StaError(f"{log}: report_parasitic_annotation output not understood:\n{text}")
    if counts["unannotated"] or counts["partially unannotated"]:
        raise StaError(f"{log}: OpenSTA found {counts['unannotated']} unannotated and "
                       f"{counts['partially unannotated']} partially unannotated drivers (their RC is "
                       f"dropped):\n{text}")


def _annotated_delay_rows(text: str) -> dict:
    rows = {}
    for m in re.finditer(r"^(\S.*?)\s+(\d+)\s+(\d+)\s+(\d+)\s*$", text, flags=re.M):
        rows[m.group(1).strip()] = tuple(int(m.group(i)) for i in (2, 3, 4))
    return rows


def _read_arrivals(path: Path, log: Path) -> tuple:
    arrivals, slews = {}, {}
    lines = path.read_text().splitlines()
    for ln in lines[1:]:
        pin, prop, value = ln.split("\t")
        try:
            v = float(value) * 1e-12
        except ValueError:
            v = math.nan
        if not math.isfinite(v):
            raise StaError(f"{log}: {prop} at {pin} is '{value}' (not reached from the input?)")
        q, which, edge = prop.split("_")
        dest = arrivals if q == "arrival" else slews
        dest.setdefault(_pin_to_node(pin), {}).setdefault(edge, {})[which] = v
    return arrivals, slews


def _script_arg(script: Path, run_dir: Path) -> str:
    """The script as OpenSTA's command line takes it: relative to the run
    folder it runs in. OpenSTA 3.1.0 hands that argument to Tcl unquoted
    (sta::include_file), so a path with a space in it broke the run after
    all its ngspice work ("wrong # args"); OBRIN's own script names have none."""
    rel = os.path.relpath(script, run_dir)
    if any(c.isspace() for c in rel):
        raise StaError(f"{script}: OpenSTA cannot take a script whose name relative to {run_dir} "
                       f"holds a space")
    return rel


def _run(sta: str, script: Path, run_dir: Path, timeout: float, capture: bool = True):
    cmd = [sta, "-no_init", "-no_splash", "-exit", _script_arg(script, run_dir)]
    if not capture:
        # rerun the same script with OpenSTA's output left on stdout
        wrapper = run_dir / "run_uncaptured.tcl"
        wrapper.write_text(f"set obrin(capture) 0\nsource {_tcl_word(script)}\n")
        cmd[-1] = _script_arg(wrapper, run_dir)
    try:
        return subprocess.run(cmd, cwd=run_dir, capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise StaError(f"OpenSTA executable '{sta}' not found") from None
    except subprocess.TimeoutExpired:
        raise StaError(f"{script}: OpenSTA did not finish in {timeout:g} s") from None


def _uncaptured(sta: str, script: Path, run_dir: Path, timeout: float) -> str:
    log = run_dir / "sta.log"
    kept = log.read_text() if log.exists() else ""
    log.unlink(missing_ok=True)
    proc = _run(sta, script, run_dir, timeout, capture=False)
    (run_dir / "sta_uncaptured.stdout").write_text(proc.stdout + proc.stderr)
    log.write_text(kept)
    lines = [ln for ln in (proc.stdout + proc.stderr).splitlines() if ln.strip()]
    return "\n".join(lines[-5:]) or "(nothing)"


def _read_port_loads(text: str, ports) -> dict:
    out = {}
    for m in re.finditer(r"^\s*(\S+) output port pin ([0-9.]+)(?:-([0-9.]+))?\s*$", text, flags=re.M):
        out[m.group(1)] = float(m.group(3) or m.group(2)) * 1e-15
    return {p: out[p] for p in ports if p in out}


def run_opensta(run_dir, *, liberty, verilog, top: str, sdc, spef, pins, sdf=None,
                delay_calculator: str = "arnoldi", ports=(), sta: str = "sta",
                timeout: float = 120) -> StaRun:
    """Run OpenSTA in `run_dir` and return arrivals and slews (s) at `pins`.

    pins: pin nodes (`tb_t1:A`) or OpenSTA pin names (`tb_t1/A`).
    ports: output ports whose load (pin C, as OpenSTA read the SDC) is
    reported in StaRun.port_loads.
    """
    if delay_calculator not in DELAY_CALCULATORS:
        raise StaError(f"delay calculator '{delay_calculator}' is not one of {', '.join(DELAY_CALCULATORS)}")
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    files = {"liberty": liberty, "verilog": verilog, "sdc": sdc, "spef": spef, "sdf": sdf}
    for what, p in files.items():
        if p is not None and not Path(p).is_file():
            raise StaError(f"{what} file {p} not found")
    check_liberty_file(liberty)     # OpenSTA crashes on some Liberty faults and takes others silently
    log, arr_file = run_dir / "sta.log", run_dir / "arrivals.tsv"
    for stale in (log, arr_file):
        stale.unlink(missing_ok=True)
    pin_names = [_node_to_pin(p) for p in pins]
    if not pin_names:
        raise StaError("no pins to report")
    # paths inside a run's stage are written relative to the script's folder
    # (the run folder's swap moves them; OpenSTA runs with cwd = run_dir)
    where = {k: portable_path(p, run_dir) if p else ""
             for k, p in (("liberty", liberty), ("verilog", verilog), ("sdc", sdc), ("spef", spef),
                          ("sdf", sdf), ("arrivals", arr_file), ("log", log))}
    params = {**where, "top": top, "dcalc": delay_calculator}
    script = run_dir / "run.tcl"
    body = [f"set obrin({k}) {_tcl_word(v)}" for k, v in params.items()]
    body.append("set obrin(pins) [list " + " ".join(_tcl_word(p) for p in pin_names) + "]")
    body.append("set obrin(ports) [list " + " ".join(_tcl_word(p) for p in ports) + "]")
    body.append("if {![info exists obrin(capture)]} {set obrin(capture) 1}")
    body.append(f"source {_tcl_word(TEMPLATE)}")
    script.write_text("\n".join(body) + "\n")

    proc = _run(sta, script, run_dir, timeout)
    (run_dir / "sta.stdout").write_text(proc.stdout + proc.stderr)
    if not log.exists():
        raise StaError(f"{script}: OpenSTA exited {proc.returncode} without writing {log.name}:\n"
                       f"{(proc.stdout + proc.stderr)[-2000:]}")
    text = log.read_text()
    sec = _sections(text)
    # findings first: a crash is often their consequence (arnoldi on a loop)
    _fail_on_messages(text, log)
    _fail_on_messages(proc.stdout + proc.stderr, run_dir / "sta.stdout")
    if spef and "parasitic_annotation" in sec and "disabled_edges" in sec:
        _check_annotation(sec["parasitic_annotation"], log)
    if sec.get("disabled_edges"):
        raise StaError(f"{log}: OpenSTA disabled timing edges (a loop it cut?):\n{sec['disabled_edges']}")
    if proc.returncode != 0 or "end" not in sec:
        step = list(sec)[-1] if sec else "start"
        raise StaError(f"{log}: OpenSTA exited {proc.returncode} in step '{step}'; its message, which "
                       f"the capture lost, was:\n{_uncaptured(sta, script, run_dir, timeout)}")
    if sec["check_setup"]:
        raise StaError(f"{log}: check_setup reported:\n{sec['check_setup']}")
    rows = _annotated_delay_rows(sec["annotated_delay"])
    if sdf:
        for row in SDF_ROWS:
            if row not in rows:
                raise StaError(f"{log}: report_annotated_delay has no row '{row}'")
            if rows[row][2]:
                raise StaError(f"{log}: {rows[row][2]} of {rows[row][0]} {row} not annotated by {sdf}:\n"
                               f"{sec['annotated_delay']}")
    if not arr_file.exists():
        raise StaError(f"{log}: OpenSTA wrote no {arr_file.name}")
    arrivals, slews = _read_arrivals(arr_file, log)
    loads = _read_port_loads(sec["port_loads"], ports)
    if set(loads) != set(ports):
        raise StaError(f"{log}: no load reported for ports {sorted(set(ports) - set(loads))}")
    return StaRun(run_dir=run_dir, script=script, log=log, arrivals_file=arr_file, arrivals=arrivals,
                  slews=slews, sections=sec, annotated_delay=rows, port_loads=loads,
                  delay_calculator="" if sdf else delay_calculator)


def arrival_mismatches(run: StaRun, expected: dict, tol: float = 0.1e-12) -> list:
    """(pin node, edge, "max"/"min", OpenSTA s, expected s) wherever they differ by more than tol.

    expected: {pin node: {"rise": s, "fall": s}} as given to obrin.sdf.writer;
    max and min are both compared with the one expected value.
    """
    out = []
    for node, edges in expected.items():
        if node not in run.arrivals:
            raise StaError(f"{run.log}: no arrival reported at '{node}'")
        for edge, want in edges.items():
            for which in ("max", "min"):
                got = run.arrivals[node][edge][which]
                if abs(got - want) > tol:
                    out.append((node, edge, which, got, want))
    return out


def line_pins(line) -> list:
    """Every cell pin of the line as a pin node: tap drivers, stage inputs, measure pins."""
    return [node for inst in line.cells.values() for node in inst.pins.values()]


def time_line(line, spec: dict, liberty, spef, run_dir, *, sdf=None, delay_calculator: str = "arnoldi",
              pins=None, sta: str = "sta", view: str = "detailed") -> StaRun:
    """Write the line's Verilog and SDC into run_dir and time it with OpenSTA.

    liberty is OBRIN's Liberty (a parameter: nothing here picks a library);
    spef the line's parasitics; sdf, if given, OBRIN's predicted delays,
    which then replace OpenSTA's own delay calculation; view names the
    SPEF's view (views.py) in the StaRun.
    """
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    top = line.case.name
    v = write_verilog(line, run_dir / f"{top}.v", top)
    s = write_sdc(line, spec, liberty, run_dir / f"{top}.sdc")
    run = run_opensta(run_dir, liberty=liberty, verilog=v, top=top, sdc=s, spef=spef, sdf=sdf,
                      pins=pins or line_pins(line), delay_calculator=delay_calculator,
                      sta=sta,
                      ports=[p for p, d in line.ports.items() if d == "output"])
    run.view = view
    return run
