"""CharLib 1.0.0 run by OBRIN: its own Python environment, its
configuration written from OBRIN's cell list and the library's thresholds,
and the run itself, a subprocess.

What it takes on this machine (facts.md): a venv of its own (it pins numpy
below 2); PyPI's PySpice 1.5, mended by venv_scripts/charlib_main where it
breaks CharLib; the kit's .spiceinit (with one ngspice thread) in the
folder CharLib runs in, since the shared ngspice reads it only from there;
a fixed PYTHONHASHSEED (its test vectors come from a set); function strings
with every negation in parentheses; and its input edge, a linear ramp whose
0-100 % time is the slew it is given: a Liberty 20-80 % slew s is CharLib's
s / 0.6.
"""
from __future__ import annotations

import fcntl
import json
import os
import re
import shutil
import subprocess
import sys
import time
from contextlib import contextmanager
from pathlib import Path

from .. import ObrinError

# what the environment is made of, pinned: CharLib and the PySpice it runs
# on; numpy held where CharLib's own pin lets pip choose
PINS = ("charlib==1.0.0", "PySpice==1.5", "numpy==1.26.4")
STAMP = "obrin-peer.json"
MAKING = ".obrin-making"
RUNNER = Path(__file__).parent / "venv_scripts" / "charlib_main"
HASH_SEED = "0"
RAMP_PER_SLEW = 1 / 0.6      # CharLib's 0-100 % ramp per Liberty 20-80 % slew


class PeerError(ObrinError):
    pass


def default_venv() -> Path:
    from ..spec import runs_root
    return runs_root() / "venv" / "charlib-1.0.0"


@contextmanager
def _held(path: Path):
    path.parent.mkdir(parents=True, exist_ok=True)
    fd = os.open(path.parent / f".{path.name}.lock", os.O_CREAT | os.O_RDWR, 0o644)
    try:
        fcntl.flock(fd, fcntl.LOCK_EX)
        yield
    finally:
        os.close(fd)


def peer_python(venv: Path | None = None, log=print) -> Path:
    """The peer environment's python, made first if missing (pip from the
    package index, the versions of PINS). A folder OBRIN did not make (no
    stamp, no mark of a build in progress) is refused, never replaced."""
    venv = Path(venv or default_venv())
    py = venv / "bin" / "python"
    with _held(venv):
        stamp = venv / STAMP
        if stamp.exists():
            got = json.loads(stamp.read_text())
            if tuple(got.get("pins", ())) == PINS and py.exists():
                return py
        if venv.exists() and any(venv.iterdir()) and not (venv / MAKING).exists() and not stamp.exists():
            raise PeerError(f"{venv}: a folder OBRIN did not make a peer environment in; "
                            f"give --venv another folder")
        if venv.exists():
            shutil.rmtree(venv)           # OBRIN's own: half-made, or of other pins
        venv.mkdir(parents=True)
        (venv / MAKING).write_text("a peer environment being made by OBRIN\n")
        log(f"obrin: making CharLib's environment in {venv} (pip: {' '.join(PINS)})")
        t0 = time.perf_counter()
        for argv in ([sys.executable, "-m", "venv", "--clear", str(venv)],
                     [str(py), "-m", "pip", "install", "-q", "--disable-pip-version-check", *PINS]):
            p = subprocess.run(argv, capture_output=True, text=True)
            if p.returncode != 0:
                raise PeerError(f"making CharLib's environment in {venv}: {' '.join(argv[:4])} ... "
                                f"exited {p.returncode}:\n{(p.stdout + p.stderr)[-1500:]}")
        (venv / MAKING).write_text("a peer environment being made by OBRIN\n")   # --clear took it
        freeze = subprocess.run([str(py), "-m", "pip", "freeze"], capture_output=True, text=True).stdout
        stamp.write_text(json.dumps({"pins": list(PINS), "freeze": freeze.split(),
                                     "seconds": round(time.perf_counter() - t0, 1)}, indent=1) + "\n")
        (venv / MAKING).unlink()
        return py


def charlib_function(function: str, output: str) -> str:
    """A Liberty function as CharLib reads it: `X=...`, `!` as it is, each
    negated operand or group in parentheses (`!S` -> `(!S)`), `&` and `|`."""
    f = re.sub(r"!\s*([A-Za-z_]\w*)", r"(!\1)", function.replace(" ", ""))
    return f"{output}={f}"


def _yaml_list(values) -> str:
    return "[" + ", ".join(f"{v:.10g}" for v in values) + "]"


def config_text(kit, corner, cells: dict, results: Path) -> str:
    """CharLib's YAML: `cells` {name: (inputs, output, function, area,
    slews (Liberty 20-80 %, s), loads (F))} at the corner, units ns and pF,
    the thresholds OBRIN measures with (50 % delay, 20-80 % slew)."""
    lines = ["# written by OBRIN (obrin peer charlib): CharLib 1.0.0's configuration",
             "settings:",
             "  lib_name: charlib_peer",
             "  units: {time: ns, voltage: V, current: uA, pulling_resistance: kOhm, "
             "capacitive_load: pF, leakage_power: nW, energy: fJ}",
             f"  named_nodes: {{vdd: {{name: VDD, voltage: {corner.vdd:g}}}, vss: {{name: VSS, voltage: 0}}}}",
             "  logic_thresholds: {low: 0.2, high: 0.8, high_to_low: 0.5, low_to_high: 0.5}",
             f"  temperature: {corner.temp_c:g}",
             f"  results_dir: {json.dumps(str(results))}",
             "  cell_defaults:",
             f"    models: [{json.dumps(str(kit.models_dir / 'cornerMOSlv.lib') + ' ' + corner.mos)}]",
             f"    netlist: {json.dumps(str(kit.stdcell_spice))}",
             "    plots: none",
             "cells:"]
    for name, (inputs, output, function, area, slews, loads) in cells.items():
        lines += [f"  {name}:",
                  f"    inputs: [{', '.join(inputs)}]",
                  f"    outputs: [{output}]",
                  f"    functions: [{json.dumps(charlib_function(function, output))}]",
                  f"    area: {area:.6g}",
                  # CharLib's ramp, 0-100 %, in ns; loads in pF
                  f"    slews: {_yaml_list([s * RAMP_PER_SLEW * 1e9 for s in slews])}",
                  f"    loads: {_yaml_list([c * 1e12 for c in loads])}"]
    return "\n".join(lines) + "\n"


def run_charlib(kit, corner, cells: dict, folder: Path, workers: int, venv=None, log=print) -> dict:
    """CharLib on `cells` (config_text's) in folder: its configuration,
    .spiceinit, logs and results there. Returns {"liberty": path, "seconds":
    wall time of CharLib alone, "python": the environment's python}."""
    py = peer_python(venv, log)
    folder = Path(folder)
    cfg = folder / "config"
    cfg.mkdir(parents=True, exist_ok=True)
    results = folder / "results"
    (cfg / "charlib.yml").write_text(config_text(kit, corner, cells, results))
    init = folder / ".spiceinit"
    init.write_text(kit.spiceinit.read_text() + "\n* one thread per ngspice (OBRIN)\nset num_threads=1\n")
    mpl = folder / "mpl"
    mpl.mkdir(exist_ok=True)
    env = {**kit.env(), "PYTHONHASHSEED": HASH_SEED, "MPLCONFIGDIR": str(mpl),
           "OMP_NUM_THREADS": "1", "OPENBLAS_NUM_THREADS": "1"}
    env.pop("PYTHONPATH", None)
    out, err = folder / "charlib.out", folder / "charlib.err"
    t0 = time.perf_counter()
    with open(out, "w") as o, open(err, "w") as e:
        rc = subprocess.run([str(py), str(RUNNER), str(cfg), str(workers)], cwd=folder, env=env,
                            stdout=o, stderr=e).returncode
    seconds = time.perf_counter() - t0
    lib = results / "charlib_peer.lib"
    if rc != 0 or not lib.exists():
        tail = err.read_text(errors="replace")[-1500:]
        raise PeerError(f"CharLib exited {rc} in {folder}{'' if lib.exists() else ', writing no Liberty'}; "
                        f"see {err}:\n{tail}")
    return {"liberty": lib, "seconds": seconds, "python": str(py)}
