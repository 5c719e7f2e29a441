# OBRIN

Times the fine stage of a time-to-digital converter — a chain of IHP sg13g2
buffers whose taps are interpolated by a ladder of the kit's rppd resistors —
as interconnect: geometry -> RC networks -> SPEF -> reduction (Elmore,
two-pole, three-moment pi) -> driver models (current-source models; Ceff +
Thevenin ramp) -> every node's arrival, LSB, DNL and INL, checked against a
direct ngspice run of the whole line, OpenSTA (Liberty, Verilog, SPEF, SDF)
and Yosys.

Needs this machine's tools: ngspice, OpenSTA (`sta`), yosys, and the IHP
kit under `$PDK_ROOT/ihp-sg13g2` (OBRIN sets `PDK=ihp-sg13g2` for its runs).

## Two commands

Run the main job on the built-in example, the user's 16-stage line
(`tests/cases/line16`, written to `runs/line16/`; `tests/cases/line4` is the
same line with 4 stages, the quick case):

    ./setup.sh && .venv/bin/obrin line

It writes `report.md`, `metrics.json` and `nodes.csv`: every node's arrival
from OBRIN's answer against the direct ngspice run, LSB, DNL and INL, the
gates, and the net model x driver model table (`method_errors` in
metrics.json): each pair of net model (full, two-pole, Elmore, pi) and driver
model (current-source, Thevenin ramp) predicting the same line, its worst and
mean node error per edge, with error histograms. On line16 (tt, 27 C, 1.2 V)
the answer (`full/csm`) is within 0.32 ps of ngspice at every node; the
two-pole and Elmore port models with the same cell models within 0.33 ps;
the Thevenin ramp 360-780 ps off on every net model (the report gives the
measured reason); the pi, with no current between taps, 240-670 ps. About 45
s on 8 cores once the corner library exists: the ngspice reference and the
comparison methods run side by side in one pool.

OpenSTA is judged on the SPEF alone: its own delay calculation (no SDF) is
gated at every tap and interpolated node against ngspice within 10 %, and
misses it (56 % at best, on every calculator and SPEF view: unmet.toml; the
report tables the views and calculators). OpenSTA reading OBRIN's SDF is a
round trip of the answer, gated on its own; its SDF carries (min:typ:max)
triples with the margin of spec.toml `[sdf_ocv]`, so min and max arrivals
differ and a swap of the two is caught.

The first run at a corner builds its corner library (below); later runs at
that corner reuse it without characterising. `obrin line CASE --no-check`
answers from the library alone (every node's arrival, LSB, DNL and INL in
`metrics.json`; no ngspice reference, no OpenSTA).

A line that does not switch is an error, not an answer: `obrin line
tests/cases/jam2` (2 rppd between taps) stops with `obrin: error: case jam2
(...): the line does not switch on the rise edge`, the stuck taps and their
voltages, and what to change in the case (more rppd per tap gap, a longer or
narrower rppd, a stronger stage cell); the run folder is left without
outputs. Nodes still moving at the solve's end are named as a slow line
instead (`obrin/dcalc/jam.py`).

Pass the tests:

    ./setup.sh && .venv/bin/python -m pytest -q -p no:cacheprovider

`.ci/run` does the second, after printing the unmet list (`unmet.toml`), and
then runs `obrin bench --stages 4`.

## How fast, measured

`obrin bench [--stages 4,8,16,32,64] [--repeats N] [--batch N]` stretches line4
to N stages and times, one thing at a time, the full-line ngspice run (1 ps
and 5 ps steps, up to 32 stages) against OBRIN's in-process answer (build from
geometry + `answer_line`; warm-up call, then a median) and a batch of 20 input
slews in one call. `runs/bench/bench.json` holds per length the times, the
ratios to ngspice, the answer's worst node error against the 1 ps run and peak
memory, plus thread and core counts and which targets are met. The corner
library is read (built if missing) before timing and is in no time; no test
asserts a speed. Every process runs one BLAS thread (`obrin/threads.py`).

On this machine (8 cores, Dec 2026), 16 stages: ngspice 30 s at 1 ps, the
answer 43 ms (700x), 8 ms a question in a batch of 20 (3700x), within 0.32 ps
of ngspice at every node. 64 stages take 4.9x the 16-stage time (unmet.toml:
the awake window, about 10 stages, fills during the first ones). On long
lines the 1 ps ngspice run is itself off: at 32 stages the answer is 0.82 ps
from it but 0.38 ps from ngspice at 0.25 ps.

## The flow, folder by folder

| step | package | what |
|---|---|---|
| kit | `obrin/kit` | paths under `$PDK_ROOT`, corners, wire R/C per layer from `sg13g2_tech.lef` |
| corner library | `obrin/library` | what a case needs at its corner (Liberty, current-source models, rppd R and C), built once by ngspice into `runs/lib/<kit>_<corner>/` with a manifest of sha256 stamps; reused while kit, deck templates and ngspice match, rebuilt when stale, refused when damaged |
| geometry | `obrin/geometry` | the case file (TOML; errors name file, line and value) |
| RC network | `obrin/rcnet` | nets from geometry; rppd R and C measured by ngspice at the corner; the ladder split per tap driver |
| SPEF | `obrin/parasitics` | IEEE 1481 writer and strict reader; connectivity, sign, unit and pin-C checks |
| reduction | `obrin/reduction` | MNA moments, Elmore, two-pole ([1/2] fallback counted), O'Brien-Savarino pi; port models for cell-model drivers (`ports.py`: a congruence keeping every pin, two or four admittance moments); for the answer, TICER-style elimination of quick series nodes (`ticer.py`: time constant below 10 fs, nothing shorted) |
| cells | `obrin/charz`, `obrin/liberty` | NLDM characterisation by ngspice; Liberty writer/reader; checks against the shipped tables and an independent deck |
| driver model | `obrin/dcalc` | current-source models (`csm.py`); Thevenin ramp fits; two-Ceff + Thevenin on a pi; a cell model on a pi (`csm_pi.py`); playback in ngspice |
| line prediction | `obrin/line`, `obrin/dcalc/csm_banded.py` | the answer (`answer_line`): every tap driver's current-source model on the reduced ladder nets, one banded BDF3 solve compiled by numba (first use compiles about 10 s, cached; `obrin char` does it) that wakes only the nets the edge passes through; a batch of input slews in one call; LSB, DNL, INL; the ngspice reference; every net model x driver model (`line/methods.py`: the dense cell-model solve `dcalc/csm_line.py`, Thevenin ramps on the full line `dcalc/thevenin_line.py`, on moment-reduced transfer functions `line/predict.py`) |
| STA, SDF | `obrin/sta`, `obrin/sdf` | Verilog, SDC, SDF, OpenSTA runs that fail on any warning; OpenSTA's own delay calculation from the SPEF alone on each view (split `*D_NET`, reduced `*R_NET` from OBRIN's pi and Elmore delays) with each calculator, gated against ngspice (unmet: `reports/opensta_own.md`, `python -m obrin.sta.study`); the SDF run gated as a round trip of the answer |
| synthesis | `obrin/synth` | Yosys read and map onto buf_2, inv_1, nor2_1, equivalence proven |
| checks | `obrin/checks` | gates (relative or absolute, whichever larger) |
| report | `obrin/report` | report.md, nodes.csv, metrics.json, plots |

`obrin char CASE [--lib-dir DIR] [--workers N] [--rebuild]` builds or
completes the corner library a case needs, and nothing else. `--workers`
(default `$OBRIN_WORKERS`, else the core count) bounds every pool of ngspice
runs; with `OBRIN_SPICE_LOG=FILE` each ngspice run appends its start and end.
On a terminal, `obrin char` and `obrin line` show each long step on stderr
(`obrin: characterise sg13g2_buf_2, ...: 12/147 runs`, counted in place); piped
or in CI they print nothing of it. `OBRIN_PROGRESS=0` turns it off, `=1` on.

A case's values are bounded when it is read (`obrin/geometry/case.py` gives
each bound and its reason: temperature, supply, input slew, wire and rppd
sizes, loads, cells OBRIN characterises, a plain case name, a corner pair of
spec.toml), so a bad one stops before any ngspice run.

`obrin check FILE... [--lib-dir DIR]` reads case, SPEF and Liberty files as the
flow does and prints `FILE:LINE: message` per problem (exit 1; 0 and one ok
line per clean file; 2 if a check could not run); a SPEF given with a case is
also checked against the case's extraction, from the corner library as it is
(`obrin char CASE` builds it; the bad-input corpus is `tests/cases/bad/`).

Each command looks for what it needs before any simulation starts
(`obrin/environment.py`): ngspice on PATH (OBRIN runs the one PATH names),
the kit's files under `$PDK_ROOT/ihp-sg13g2`, and OpenSTA (`sta`) for a
checked `obrin line`; only the tests run Yosys. A missing one, a run folder
that cannot be made or written, or a full disk is one sentence naming it,
exit 1. A run folder holds `run.json` (`obrin/runfolder.py`): written first
(state `incomplete`: command, case, start, pid), marked `complete` after the
report; the previous run's outputs go before it is written, and a second run
into a folder a live run holds is refused. SIGTERM, SIGINT or SIGHUP stops a
run: its pool workers and ngspice runs are killed, its outputs cleared, exit
128 + the signal. Workers and ngspice runs also die with a killed `obrin`
(PR_SET_PDEATHSIG), so a SIGKILL leaves `run.json` saying incomplete and
nothing running. A cut or garbled ngspice table is an error naming its file,
line, run and deck.

Limits, derates, SDC values and corner-RC pairs live in `spec.toml`. Figures
not yet met live in `unmet.toml`; their tests are strict expected failures.
A run folder holds everything a run writes; nothing there is committed.
