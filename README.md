# OBRIN

Times the fine stage of a time-to-digital converter — a chain of IHP sg13g2
buffers whose taps are interpolated by a ladder of the kit's rppd resistors —
as interconnect: geometry -> RC networks -> SPEF -> reduction (Elmore,
two-pole, three-moment pi) -> driver models (Ceff + Thevenin ramp) -> every
node's arrival, LSB, DNL and INL, checked against a direct ngspice run of the
whole line, OpenSTA (Liberty, Verilog, SPEF, SDF) and Yosys.

Needs this machine's tools: ngspice, OpenSTA (`sta`), yosys, and the IHP
kit under `$PDK_ROOT/ihp-sg13g2` (OBRIN sets `PDK=ihp-sg13g2` for its runs).

## Two commands

Run the main job on the built-in example (`tests/cases/line4`, written to `runs/line4/`):

    ./setup.sh && .venv/bin/obrin line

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
memory, plus thread and core counts and which targets are met. Cell models
are made before timing and are in no time; no test asserts a speed.

## The flow, folder by folder

| step | package | what |
|---|---|---|
| kit | `obrin/kit` | paths under `$PDK_ROOT`, corners, wire R/C per layer from `sg13g2_tech.lef` |
| geometry | `obrin/geometry` | the case file (TOML; errors name file, line and value) |
| RC network | `obrin/rcnet` | nets from geometry; rppd R and C measured by ngspice at the corner; the ladder split per tap driver |
| SPEF | `obrin/parasitics` | IEEE 1481 writer and strict reader; connectivity, sign, unit and pin-C checks |
| reduction | `obrin/reduction` | MNA moments, Elmore, two-pole ([1/2] fallback counted), O'Brien-Savarino pi |
| cells | `obrin/charz`, `obrin/liberty` | NLDM characterisation by ngspice; Liberty writer/reader; checks against the shipped tables and an independent deck |
| driver model | `obrin/dcalc` | Thevenin ramp fits; two-Ceff + Thevenin on a pi; playback in ngspice |
| line prediction | `obrin/line` | coupled solve of all tap drivers through the reduced ladder; LSB, DNL, INL; the ngspice reference |
| STA, SDF | `obrin/sta`, `obrin/sdf` | Verilog, SDC, SDF, OpenSTA runs that fail on any warning |
| synthesis | `obrin/synth` | Yosys read and map onto buf_2, inv_1, nor2_1, equivalence proven |
| checks | `obrin/checks` | gates (relative or absolute, whichever larger) |
| report | `obrin/report` | report.md, nodes.csv, metrics.json, plots |

Limits, derates, SDC values and corner-RC pairs live in `spec.toml`. Figures
not yet met live in `unmet.toml`; their tests are strict expected failures.
A run folder holds everything a run writes; nothing there is committed.
