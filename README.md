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
(`tests/cases/line16`, written to `runs/line/line16/`; `tests/cases/line4` is the
same line with 4 stages, the quick case):

    ./setup.sh && .venv/bin/obrin line

It answers the user's question first, on the terminal and at the top of
`report.md`: per edge the LSB, max |DNL| and the bin where it lies against
the goal (spec.toml `[goal] max_abs_dnl_lsb = 0.5`), max |INL| end-point and
best-fit, pass or fail, from the answer with ngspice's figures beside it
(`design` in metrics.json). A temperature outside -40 to 125 C is named
there as an extrapolation (and by `obrin check` as a note).
It writes `report.md`, `metrics.json`, `nodes.csv` (every node's arrival
from OBRIN's answer against the direct ngspice run, each method's, OpenSTA's)
and `bins.csv` (every bin per edge, labelled by its two nodes and its segment:
gap, DNL and INL end-point and best-fit at its end node, answer and ngspice;
LSB = (t_last - t_first) / bins), report.md's "Where the DNL lies" (the first
and last segments apart from the interior ones, with the tap slews and
spacings ngspice measured there), the gates, and the net model x driver model table (`method_errors` in
metrics.json): each pair of net model (full, two-pole, Elmore, pi) and driver
model (current-source, Thevenin ramp) predicting the same line, its worst and
mean node error per edge, with error histograms; the DNL and INL per bin
with the goal drawn and the answer's error per bin; the tap waveforms, the
answer drawn only as far as it was solved. The answer's solve time is
reported apart from numba's making its compiled loop ready (compiled on the
first run after its source changes, then loaded from numba's disk cache).

The user's line16 at tt, 27 C, 1.2 V (`obrin line tests/cases/line16`, made
again by `obrin reports line16`: `reports/line16/`) misses the goal: 1.94 LSB
rising at t1-t1_1 (LSB 29.8 ps), 1.01 LSB falling at t1_1-t1_2 (LSB 23.1 ps);
ngspice says 1.944 and 1.006 LSB. The answer (`full/csm`) is within 0.32 ps
of ngspice at every node; the two-pole and Elmore port models with the same
cell models within 0.33 ps; the Thevenin ramp 515-907 ps off on every net
model (the report gives the measured reason); the pi, with no current between
taps, 206-645 ps. Its VDD charge per edge (report.md, What the line costs):
894.27 fC rising and 1080.21 fC falling, ngspice 895.25 and 1077.52 fC. The
answer's solve, the charge integrated with it, took 1559 ms after 785 ms of
loading its compiled loop, on 8 cores at a load of 21 (two long report runs
beside it). The checked run took 304 s on that machine once the corner
library existed: the ngspice reference and the comparison methods
run side by side in one pool. From an empty library folder and an empty
numba cache, as on a fresh machine, the same command took 52 s on 8 cores,
17 s of it building the line's cells and 8.2 s compiling the answer's loop
(`obrin reports first_run`: `reports/first_run.md`).

Neither OpenSTA nor Yosys reads the driver models, so `obrin line` plays
them back in ngspice against the kit's transistor cells (report.md "Driver
models played back in ngspice", `driver_models` and the gates
`csm_playback` and `thevenin_arcs` in metrics.json; the decks in
`drivers/`): each current-source model the line uses, written as a
behavioural netlist (`obrin/dcalc/csm_netlist.py`, the template
`csm_stage.sp`: XSPICE table2d tables of its current and four
transcapacitances), on 4 and 30 fF and on the case's tap nets t1, t2, input
slews 35, 170 and 700 ps, both edges, gated within 5 % or 2 ps; and the Ceff +
Thevenin ramp of every arc of every cell of the run's Liberty (each input
pin under each sensitising state, the side inputs held as its `when` says),
on the same nets at 35 and 170 ps. On line4 at tt, 27 C, 1.2 V with the
nine-cell library (`obrin char tests/cases/line4`, then `obrin line
tests/cases/line4`; `obrin reports line4`: `reports/line4/`): buf_2's and
inv_1's models within 0.028 and 0.010 ps of their transistor cells; 15 of
the 20 Thevenin arcs within 5 % or 2 ps, the other five on unmet.toml by
name with their figures (a21oi_1 A1->Y fits no ramp, so the report's table
has 19 rows).

The playback holds at the two ends of the sweep's grid too (spec.toml
`[sweep] extremes` with their `[corners]` pairs). There the behavioural
netlist first never switched: its dv/dt sensors were 1 pF capacitors, whose
branch currents (a thousand times the charge current they stand for) failed
Newton at the first steps of a 24-case deck, ngspice aborted the transient
with exit 0, and `linearize` stretched its first point over the whole run.
The sensors are 1 fF now (the stage's own size), and a run ngspice aborts
is an error (`obrin/spice/run.py`). A case whose pin makes no edge, or a
deck whose run fails, is a FAIL row of its gate naming the cell, net, edge
and the voltages reached ("not measured" in report.md and metrics.json),
and the run still writes everything. `obrin line` then exits 1: it does so
whenever a gate fails that unmet.toml does not hold, naming each failed
gate on stderr (a gate unmet.toml holds is named as a listed miss).
`obrin reports playback_corners` runs line4 and line16 checked at
mos_ss/res_wcs/125 C/1.08 V and mos_ff/res_bcs/-40 C/1.32 V
(`reports/playback_corners/`): every playback row measured, buf_2's and
inv_1's models within 0.039 and 0.013 ps of their transistor cells at the
slow end and 0.040 and 0.008 ps at the fast end, on both lines; CI runs
line4 at both (`tests/test_playback_corners.py`). A comparison method that
cannot predict the line is a row saying why, not a lost run: the full-line
Thevenin ramp does not finish line16's rising edge in its window at the
slow end.

OpenSTA is judged on the SPEF alone: its own delay calculation (no SDF) is
gated at every tap and interpolated node against ngspice within 10 %, and
misses it (54 % at best on line16, on every calculator and SPEF view: unmet.toml;
`obrin line tests/cases/line16`, `reports/line16/report.md` tables the views
and calculators). OpenSTA reading OBRIN's SDF is a
round trip of the answer, gated on its own; its SDF carries (min:typ:max)
triples with the margin of spec.toml `[sdf_ocv]`, so min and max arrivals
differ and a swap of the two is caught.

The first run at a corner builds what its corner library lacks of the cells
the line uses (below), saying on stderr what it builds before it does; later
runs at that corner reuse it without characterising. `obrin line CASE
--no-check` answers from the library alone (every node's arrival, LSB, DNL
and INL in `metrics.json`; no ngspice reference, no OpenSTA) into
`runs/answer/<case>/`, so a quick answer never replaces a checked run's
result in `runs/line/<case>/`.

A line that does not switch is an error, not an answer: `obrin line
tests/cases/jam2` (2 rppd between taps) stops with `obrin: error: case jam2
(...): the line does not switch on the rise edge`, the stuck taps and their
voltages, and what to change in the case (more rppd per tap gap, a longer or
narrower rppd, a stronger stage cell); the run folder is left without
outputs. Nodes still moving at the solve's end are named as a slow line
instead (`obrin/line/jam.py`).

Pass the tests:

    ./setup.sh && .venv/bin/python -m pytest -q -p no:cacheprovider

`.ci/run` does the second, after printing the unmet list (`unmet.toml`), and
then runs `obrin bench --stages 4`.

## The committed reports: `obrin reports`

    .venv/bin/obrin reports [NAME...] [--all] [--list]

makes the named reports under `reports/` again (`--all`: every one, in
order; with neither it makes nothing and says how long their last makings
took together), by the commands that make them (`--list` prints them with
each one's last wall time; `obrin/report/committed.py`): line4, line16,
the first run from an empty library, the 45-point sweep, 100 Monte Carlo
samples, the bench, CharLib on the 7 x 7 grid, the Liberty check at a slow
and a fast corner, the shipped comparison, the timed path, OpenSTA's own
delay calculation. Each runs in its own folder under `runs/reports/` and its
small outputs are copied (never waveforms, decks or bulk tables); each
report says when, at which commit (and whether the code, spec or cases
differed from it), by which command, on how many cores, at what load and in
how long it was made. Every figure below names its report and command, and
`tests/test_readme_figures.py` holds each figure of this file to the report
it cites. `reports/ci_time.md` is the suite's own timing, made by the pytest
runs it records. The wall times the reports state add up to about an hour on
4 to 8 cores, most of it the sweep's 45 libraries and CharLib.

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

On this machine (8 cores, Dec 2026; `obrin bench --sweep --library --mc 10
--peer 3x3`, made again by `obrin reports bench`: `reports/bench/bench.txt`),
16 stages: ngspice 23.0 s at 1 ps, the answer 51.3 ms (449x), 10.2 ms a
question in a batch of 20 (2260x), within 0.32 ps of ngspice at every node.
64 stages take 4.5x the 16-stage time and 4.7x its row-steps (unmet.toml:
the awake window, about 10 stages, fills during the first ones). On long
lines the 1 ps ngspice run is itself off: at 32 stages the answer is 0.818
ps from it and the 5 ps run 0.989 ps.

## The question over corners: `obrin sweep`

    .venv/bin/obrin sweep [CASE] [--mos L] [--vdd L] [--temp L] [--pairs spec|all]
                          [--point MOS[/RES]/VDD/TEMP]... [--check N] [--seed S]
                          [--lib-root DIR] [--scheduler ADDR]

answers the user's question, max |DNL| < 0.5 LSB (spec.toml `[goal]`), at
every point of spec.toml's grid: the five cornerMOSlv sections with their
paired cornerRES sections (`[corners]`) x supply 1.08 / 1.2 / 1.32 V x
temperature -40 / 27 / 125 C (`[sweep]`), 45 points; `--mos`, `--vdd` and
`--temp` (comma lists, `--temp -40,125`; each option once) pick a subset,
`--point` names points one by one (`--point mos_sf/1.08/-40`, or with a
crossed pair `--point mos_ss/res_bcs/1.08/125`; repeatable). `--pairs all`
takes every cornerMOSlv section with every cornerRES section (spec.toml
`[corners]` pairs and cross: 15 pairs, 135 points); a crossed point's name
carries its res (`mos_ss_res_bcs_1.08V_125C`). Each point's corner library is
built once with the line's cells only (its driver, stage and tap buffer:
NLDM, current-source models, rppd) and reused by every later sweep and line;
the answers come from the libraries, a few tens of ms a point. A corner's
library is two parts of the library folder (`runs/lib`, `--lib-root`), split
where the physics splits: the cells' part `runs/lib/<kit>_<mos>_<T>C_<V>V/`
(made with no resistor section loaded) serves every corner of its MOS
section, temperature and supply, the rppd's part `runs/lib/<kit>_<res>_<T>C/`
(no MOS section) every corner of its RES section and temperature; each
part's manifest.json says so. 135 points take 45 cell parts and 9 rppd parts
(`tests/test_sweep_edges.py` counts the builds of a 15-pair sweep). It writes
`runs/sweep/<case>/`: `sweep.csv` and `sweep.json` (a row per point and edge:
mos, res, vdd, temp_c, extrapolated, status, lsb_ps, max_abs_dnl_lsb,
worst_bin, max_abs_inl_endpoint_lsb, max_abs_inl_bestfit_lsb, dnl_ok),
`arrivals.csv` (every node's arrival, what the figures are made from),
`sweep.md` (the verdict first), `dnl_heatmap.png` (DNL per bin x point, one
panel per edge, the bins past the goal boxed) and `worst_dnl.png` (worst
|DNL| against supply, a line per temperature, a panel per pair and edge);
sweep.md gives per pair the worst |DNL| at each supply and temperature, `jam`
where the line stops switching.
A temperature outside -40..125 C is marked `(extrap.)` in every row and plot;
a line that does not switch at a point is a row marked `jammed`, not a crash.

`--check N` runs the whole line directly in ngspice at the spec's two
extremes (mos_ss/res_wcs/1.08 V/125 C and mos_ff/res_bcs/1.32 V/-40 C) and the
four crossed ones (mos_ss/res_bcs and mos_ff/res_wcs at 1.08 V/125 C and
1.32 V/-40 C, `[sweep] cross_extremes`) when the sweep holds them and at N more points chosen with `--seed` (round the
corners, the skewed mos_sf and mos_fs first), and gates each as `obrin line`
does: every node and gap within 5 % or 2 ps, DNL and INL within 0.1 LSB
(`check.csv`; exit 1 on a miss). At a jammed point ngspice must jam too.
With `--scheduler tcp://HOST:PORT` the libraries' ngspice runs (and the
checks) go to that Dask cluster, each job in its own folder, one thread:
the same decks and results as the local pool, bit for bit (the workers must
see the same files at the same paths). An address that is not one, or a
listener that does not send a Dask scheduler's handshake within 10 s, is one
sentence and exit 1 before anything runs.

The 45-point sweep of line16 with eight points checked (`obrin sweep
tests/cases/line16 --check 6`, made again by `obrin reports sweep_line16`:
`reports/sweep_line16/`): the user's goal is met at none of the 45 points.
The worst |DNL| is 8.31 LSB at mos_ss/1.08 V/-40 C, always in the first
segment (between t1 and t2, rising or falling), the one with no tap before
it; the interior shows the every-fourth-bin pattern, 0.42-0.93 LSB at its
worst bin away from the ends (the worse edge of each point), so the first
segment alone does not decide the verdict anywhere. LSB runs from 14.73 ps
(mos_ff, 1.32 V, -40 C, falling) to 79.67 ps (mos_ss, 1.08 V, -40 C,
rising). The eight checked points (the extremes, two of mos_sf, one each of
mos_fs, mos_tt, mos_ss and mos_ff) pass every gate: DNL and INL within
0.008 LSB of ngspice. The answer's worst node error is 0.04-0.44 ps at 1.2
and 1.32 V but grows at 1.08 V: 1.47 ps at mos_fs, 27 C, and 10.06 ps at
mos_ss, 27 C, rising, at t1 itself (inside its 5 % of 41.58 ps) and carried
down the line, so the gaps hold; `obrin line`'s 0.5 ps for the answer is
thus unmet at low supply (`unmet.toml`). The libraries it lacked took
1013.2 s to build on 4 cores of a loaded machine, the 45 answers 5.52 s, the
eight checks 42.3 s. A mos_ss line at 1.08 V and -40 C is slower than the
solver's first time span (a fixed span a stage) and is solved again with twice
the time.
The 45 answers from built libraries take 6.37 s, 142 ms a point including
reading its library; 45 full-line ngspice runs at 1 ps, measured on two
points and scaled by count, take 1054 s: 165x. A point's library with the
line's cells is built in 12.9 s on 8 cores and 25.7 s on 2; all nine cells
in 50.2 s on 8 cores and 169.8 s on 2, the nine extracted from the layout in
52.3 s and 194.2 s (extraction and LVS 1.5 s of it), each build in a child
pinned to that many cores (`obrin bench --sweep --library`,
`reports/bench/bench.txt`).

Over every pair of cornerMOSlv and cornerRES sections (`obrin sweep
tests/cases/line16 --pairs all --check 2`, made again by `obrin reports
sweep_pairs_line16`: `reports/sweep_pairs_line16/sweep.md`), 135 points from
54 library parts (45 cells', 9 rppd's): the goal is met at none. The line
does not switch at mos_ss/res_bcs at 1.08 V at all three temperatures (slow
cells against the low-resistance ladder); at 1.2 V that pair's worst is
5.111 LSB, worse than the paired mos_ss/res_wcs's 3.572 LSB at 27 C, while the
worst of all stays the paired 8.310 LSB at mos_ss/res_wcs, 1.08 V, -40 C. The
six extremes (among them the crossed jam at 1.08 V, 125 C, where ngspice
too leaves nodes unsettled) and two seeded points pass every gate against
ngspice.

Every full-line reference (`obrin line`, the sweep's checked points, each
Monte Carlo sample) runs first in the answer's window: the latest node's
arrival plus its slew, a quarter more and 0.3 ns, where the default is 0.5 ns
and 0.3 ns a stage (past the last node ngspice still steps a line that sits
at its rails). A node that ends that window more than 2 % of VDD from its rail
gets the run again in a longer window (the default, or twice the latest
node's arrival plus its slew at a slow point), so a wrong answer costs one
more run, never a wrong reference (`obrin/line/spice_ref.py`). Its step is
spec.toml `[reference] tstep_ps`, 0.5 ps: at 1 ps the reference of
line16_sized (20 physical stages, tt) put t15_3 rising 0.207 ps early against
a 0.25 ps run, 40 % of the answer's own 0.5 ps gate; at 0.5 ps 0.041 ps late
(`spec.toml` `[reference]`, where the measurement is written).

## Monte Carlo, sample for sample: `obrin mc`

    .venv/bin/obrin mc [CASE] [--samples N] [--seed S] [--check N] [--run-dir DIR] [--lib-dir DIR] [--workers N]

answers the user's question over local mismatch: N samples (spec.toml `[mc]`:
100, seed 1), each with its own seed derived from S. OBRIN draws every
transistor's w, l, delvto and factuo and every rppd's nsmm_rsh, nsmm_w and
nsmm_l from the kit's own mismatch definitions, read at run time from
sg13g2_moslv_mod_mismatch.lib, sg13g2_moslv_mismatch.lib and
resistors_mod_mismatch.lib (`obrin/kit/mismatch.py`: each `agauss`/`gauss`
call found in the kit's text, its mean and sigma evaluated per instance,
OBRIN's copy of the subcircuit taking the deviation as an instance
parameter). The kit centres its rppd draws one sigma high (gauss(1, 1, ...));
OBRIN draws what the kit defines. Each sample's whole line runs in one
ngspice deck with the draws written in (5 ps step, `[mc] tstep_ps`); OBRIN
answers the same sample from the corner library's current-source models,
whose DC current tables carry each device's draws as basis channels measured
once per corner at +-1 sigma (slope and curvature per device and parameter,
`obrin/dcalc/csm_mismatch.py`, library entries `mm/<cell>`), and from each
rppd's R at its draws (`rppd_mm/<size>`). The transcapacitances and the tap
buffers' own draws are kept nominal (the answer reads a tap buffer's input as
a linear pin C); the check against ngspice measures what that leaves out.

It writes `runs/mc/<case>/`: `mc.json` (per sample its `seed` and, per edge,
`spice_ps` and `pred_ps` keyed by node; the summary; the gates), `samples.csv`
(per sample and edge: LSB, max |DNL| and its bin, INL, both sides),
`spacings.csv` (per edge and interval, tap spacings and every gap: mean and
sigma of both, the error, the tolerance, the worst sample), `mc.md` (the
user's yield first), `sigma_per_gap.png` and `max_dnl_hist.png`; each sample's
deck and log under `spice/` (its waves are not kept). Gates: the sigma of
every tap spacing within 10 % or 0.3 ps of ngspice's (`[limits]
mc_sigma_rel`, `mc_sigma_abs_ps`), every sample's node arrivals and gaps
within 5 % or 2 ps; exit 1 on a miss.

By default every sample runs in ngspice too, sample for sample, as a user
asking for a Monte Carlo against the simulator expects. `--check N` answers
every sample from the library and runs ngspice on N of them, chosen by a
fixed rule (the answers' largest and smallest max |DNL|, then picks seeded
by the run's seed; `obrin/mc/figures.py` `check_picks`): the answer's
yields and spreads are over every sample, ngspice's over the N, each sample
checked is gated sample for sample, and the sigma gate is judged only on at
least spec.toml `[mc] samples` checked (with every sample checked, on at
least `[mc] sigma_samples_min`, ten; else mc.md says it was not judged, and
why). The sample count and the seed are bounded from both sides (`[mc]
samples_min`, `samples_max`, `seed_max`, each with its reason), and the run
says before it starts how many answers and ngspice runs it will make. Each yield, per edge and of both edges together, carries its
Wilson score interval at 0.95 confidence, with the answer's mean and sigma of max |DNL| and its
worst sample and bin.

On this machine (Dec 2026), `obrin mc tests/cases/line16` (100 samples,
seed 1; tt, 27 C, 1.2 V; 111 s on 4 cores of a loaded machine, made again by
`obrin reports mc_line16`: `reports/mc_line16/`): every tap spacing's sigma
within 0.17 ps of ngspice's (rising 3.1-14.05 ps, falling 1.2-3.4 ps; the
first segment widest), every gap's sigma within 3.6 %, one gap of one sample
at most 1.95 ps off; the user's yield is 0 % on both edges (max |DNL| median
1.76 LSB rising, 0.98 falling; ngspice 1.76 and 0.97), as ngspice says.
A sample's answer takes 52.4 ms against 5.36 s of its ngspice run at 5 ps in
`obrin line`'s default window, the run a user without the answer makes: 102x
(spec.toml `[speed] mc_ratio_16` 100x); `obrin mc` runs each sample in its
answer's window, 3.59 s (`obrin bench --mc 10`, `reports/bench/bench.txt`).

CI runs the 100
samples of line16 and 30 of line4 with `--check 5` (`tests/test_mc.py`),
checks that OBRIN's draws have the kit's statistics against the kit's own
mismatch run (`tests/test_mc_draws.py`, and device by device in one
operating point, `tests/test_mc_kit_draws.py`),
and holds both gates just past and just inside their limits on made-up
samples, one interval or node of one sample failing alone
(`tests/test_mc_gates.py`).

### The whole question: `obrin mc` over the sweep's points

    .venv/bin/obrin mc [CASE] --pairs all [--mos L] [--vdd L] [--temp L] [--point P]...
                       [--samples N] [--seed S] [--check N] [--run-dir DIR] [--lib-dir DIR] [--workers N]

With any of the sweep's point options, `obrin mc` answers the user's whole
question: max |DNL| < 0.5 LSB over corners, supplies and temperatures under
local mismatch. The case's own corner comes first, then the points asked for
(`--pairs all`: the 135 of every cornerMOSlv x cornerRES pair). Every point
answers the same samples (common random numbers: each sample's draws made
once from the case's line, since the kit's mismatch deviations do not depend
on its corner sections), so points compare sample for sample. Every sample
of every point is answered from the point's corner library (its mismatch
entries built once per library part and shared with the sweep's parts; the
plan, parts and ngspice runs counted, is printed before building); ngspice
runs `--check N` samples a point (default spec.toml `[mc] points_check`, 5)
chosen by the rule above, each gated sample for sample; a point checked on
at least `[mc] samples` keeps the sigma gate. A point whose library leaves a
line cell out is named and not answered (`withheld`). It writes `mc.json`,
`points.csv` (a row per point, side and edge: yield with its Wilson score
interval, mean, sigma and worst of max |DNL|, the worst sample and bin, the
rank), `samples/<point>.csv`, `yield_heatmap.png` (the answer's yield of
both edges over pairs x supply and temperature) and `mc.md`, the worst point
first (the least yield of both edges, then the largest mean max |DNL|).
CI runs line4 at its corner and one crossed extreme (mos_ss/res_bcs/1.32 V/
-40 C), 30 samples, 5 checked (`tests/test_mc_points.py`).

The user's whole question on line16 (`obrin mc tests/cases/line16 --pairs all
--samples 100 --check 10`, made again by `obrin reports mc_pairs_line16`:
`reports/mc_pairs_line16/`, on 8 cores of a loaded machine): the goal holds
in every sample at 0 of 135 points. The worst point is mos_ss at 1.08 V and
-40 C (mean max |DNL| 8.676 LSB rising, 1.788 falling); at every point the
worst sample's worst bin lies on the rising edge in the first segment
(t1-t1_1 at 80 points, t1_1-t1_2 at 55; points.csv). ngspice
ran 1357 samples (10 or 11 a point): the answer passes its sample-for-sample
gate at 130 points and fails at 5 of 135, each mos_ss at 1.08 V with the
res_typ or res_bcs section, where the first tap barely switches and some
samples do not switch at all: there the answer's t1 arrival is 0.46-1.75 ns
off ngspice's (it arrives 2.2 to 7.8 ns after the input), and one sample
ngspice leaves unsettled is switched by the answer (`unmet.toml`
`mc_near_a_jam`). Answers took 898 s in the pool (66.5 ms a sample a point),
the libraries 3972.5 s, ngspice 3846.8 s for its 1357 samples; ngspice for
all 13500 would take about 38270 s in the same pool.

## A sized ladder as a case

A case may describe a line sized beyond the user's equal ladder
(`tests/cases/line4_sized`, `tests/cases/line16_sized`; the user's line16
stays as it was):

    [line]
    dummies = 2                     # extra stages at the head and at the tail
    first_cell = "sg13g2_buf_8"     # the first physical stage (default: stage_cell)
    last_cell = "sg13g2_buf_2"      # the last physical stage (default: stage_cell)
    [ladder]
    rppd_w_um = [0.6, 0.9, 0.7, 0.5]   # one a position within a tap gap, from the earlier tap
    rppd_l_um = 0.5                     # one number, or a list the same way

The dummies (`h1..hD` at the head, `z1..zD` at the tail, instances `sh1..`,
`sz1..`) carry the ladder and the tap buffers and their loads like the taps,
but are neither taps nor in LSB, DNL or INL: the timed nodes stay t1..tN and
the nodes between them. `obrin check` bounds every new field with its
reason (`dummies` 0 to 8; a width list of one entry a position, each
0.5-10 um; the end cells from the cells OBRIN can model as a stage). Every
step takes such a case: the corner library measures one rppd entry per size,
the SPEF gives each resistor its own R and body C (its header lists the
sizes), the reductions, the answer (every ladder node, the dummies' too, so
the SDF times their tap buffers), the direct ngspice reference (each rppd at
its w and l), OpenSTA, the report, `obrin sweep` and `obrin mc`. CI runs
line4_sized through `obrin line` at tt (every gate of the line against
ngspice) and `obrin sweep` at the spec's two extremes, both checked
(`tests/test_sized_case.py`).

What a ladder costs (the delay-line thesis, section 4.2, Local passive
interpolation: a lower-ohm ladder draws more current) is in report.md's "What
the line costs", metrics.json (`cost`, and per edge `supply_charge_fc`), the
sweep's tables (`supply_charge_fc` in sweep.csv and sweep.json, a column of
sweep.md) and `obrin size`'s trade-off: per edge the charge the VDD supply
delivers over the line's edge (every cell of the line, from the input's edge
until every node sits at its rail; the input ramp's source not included),
the LSB and the ladder's R from tap to tap. The answer integrates each
stage's supply current, I_VDD = Jsup(v_in, v_out) + Cvi v_in' + Cvo v_out',
from supply tables the corner library measures beside each current-source
model (entry `supply/<cell>`: one DC sweep of the VDD pin's current and one
small-signal deck of its charges a stage, on the model's own grids, checked
at build by KCL against the model where one device is off). ngspice's figure
is its supply source's current integrated over each edge's window of the
direct run; the gate holds the answer within 5 % of it (spec.toml `[limits]`
`supply_charge_rel`), and a checked sweep point gates it too. Tested against
ngspice's own `meas ... integ` of the same deck (`tests/test_supply.py`).

## Sizing the ladder: `obrin size`

    .venv/bin/obrin size [CASE] [--pairs spec|all] [--mos L] [--vdd L] [--temp L] [--point P]...
                         [--budget N] [--samples N] [--seed S] [--run-dir DIR] [--lib-dir DIR]

searches, at the case's one rppd length (equal length, the user's rule), a
width for each position within a tap gap on spec.toml `[size]`'s grid (0.5
to 2 um in 0.1 um), the number of extra stages at each end (0 to 3) and the
first stage's cell (buf_2, buf_8), for the least worst max |DNL| over both
edges and every point (the sweep's points: spec.toml's 45 by default). Every
start (the case's widths with each number of dummies and each first cell) is
answered first; from each, best first, a coordinate descent tries every
position one grid step wider and narrower and the whole ladder one step
either way (its scale) and moves to the best that lowers the worst; a sizing
that jams anywhere is out, and a move is made only to a sizing that still
switches with every rppd's R 20 % lower (`[size] switch_margin`). The budget
is a count of answers (a sizing at a point is one), never seconds; the
search is deterministic. The best three (`finalists`) are then answered over
30 Monte Carlo samples at their three worst points each; the chosen one has
the highest least yield (both edges under the goal), the worse max |DNL|
breaking ties. It is written as `case.toml` (run it with `obrin line` or
`obrin sweep`) and checked by ngspice: an `obrin sweep` of it at its three
worst points and the spec's extremes the points hold, each run directly and
gated as `obrin line` gates, and an `obrin mc` at its worst point with samples
checked by the rule; a sizing that passes OBRIN and fails ngspice is a failed
search, exit 1. `size.md` gives the verdict first (met or not at every point,
the worst point and bin, the mismatch yield, the check), the finalists and
the trade-off against the case's own ladder (max |DNL|, LSB, the ladder's R
from tap to tap, the VDD charge per edge); `search.csv` every
sizing tried; `tradeoff.csv`. CI runs a search of line4 at two points on a
budget of 160 answers and checks its choice in ngspice (`tests/test_size.py`,
which also holds the search to a known best on a made-up score, its budget
and its switching margin).

On line16 over the spec's 45 points (`obrin size tests/cases/line16`, made
again by `obrin reports size_line16`: `reports/size_line16/size.md`, on 8
cores of a loaded machine): 129 sizings tried, 6975 answers (6.1 a
second in the pool). The choice, w 0.6/0.8/0.6/0.5 um with 3 dummies at each
end and a buf_8 first stage, meets the goal with nominal devices at every
point, worst 0.493 LSB (mos_fs, 1.32 V, -40 C, falling), where the user's
equal ladder reaches 8.31 LSB; ngspice agrees at its worst and extreme
points (every line gate passes). Under local mismatch it does not: at its
three worst points none of 30 samples keeps both edges under the goal (the
95th percentile of max |DNL| 0.67-0.73 LSB), and no finalist did better, so
the user's whole question stays unmet (`unmet.toml` `ladder_sizing_flat_dnl`).
It costs 1367 / 1599 fC of VDD charge per rising / falling edge at tt against
894 / 1080 fC, and coarsens the LSB from 29.81 / 23.13 ps to 30.81 / 23.96 ps.

## The nine cells' Liberty

OBRIN characterises sg13g2_inv_1, inv_4, buf_2, buf_8, nand2_2, nor2_1,
a21oi_1, mux2_1 and dlygate4sd3_1 at the corner library's corner, from its own
ngspice runs of the kit's stdcell spice view. The rules below are stated in
the opening comment of the committed sample, whose index values hold the
grid's figures (`obrin/liberty/samples/obrin_mos_tt_res_typ_27C_1p2V.lib`,
written by `python -m obrin.charz.sample`):

- a 7 x 7 grid of OBRIN's own points: input slews 20 ps to 2.5 ns, loads 1 to
  300 fF per drive unit (buf_8: 8 to 2400 fF; the index values of
  `obrin/liberty/samples/obrin_mos_tt_res_typ_27C_1p2V.lib`, `python -m
  obrin.charz.sample`); every input pin under each of
  its sensitising side-input states, an arc per state (`when`, `sdf_cond`)
  and a default arc of the states' worst where there are several (a21oi_1 B1;
  mux2_1 A0, A1 and S, whose default is non_unate);
- the input edge a real sg13g2_buf_2 makes (a ramp into a buf_2 loaded to give
  the slew, driving a second one loaded alike), normalised, scaled to each
  index slew and declared as `normalized_driver_waveform` with
  `driver_waveform_rise/fall` on every cell (ideal ramps made the tables
  optimistic, by as much as the check's bounds when it was introduced;
  `obrin/charz/gates.py` says by how much);
- `max_transition` (the top slew), `max_capacitance` (the load where a
  transition reaches it, within the table), `min_capacitance` (the lightest
  load); `rise/fall_capacitance` as the mean charge to the delay threshold,
  `*_capacitance_range` its least and largest over the grid; `leakage_power`
  per input state from operating points, `cell_leakage_power` their mean;
  area and `cell_footprint`; units, thresholds and derate from the shipped
  header.

One characterisation takes 315 transient runs of a few loads each plus 7 for
the driver waveform and 9 for leakage: 43.0 s on 8 cores (`obrin bench` times
it afresh, runs and seconds per cell: `reports/bench/bench.txt`). On the same
8 cores CharLib made the nine cells at 3 x 3 in 29.5 s and OBRIN the same
grid in 13.0 s (`obrin bench --peer 3x3`). OpenSTA and Yosys read the file
without a warning.

The independent check (`obrin/charz/check.py`, its own decks and ngspice's
own measurement) drives every arc and state with real cells (inv_1, buf_2,
inv_4, buf_8, rotated; some behind a pre-driver) at six kinds of off-grid
point: sharp and slow edges into 2 fF per drive unit, a mid point, a slow edge
into 200 fF per drive unit, and the pin's charge beyond both ends of the slew
axis. It judges cell_rise/fall, rise/fall_transition, timing_sense,
rise/fall_capacitance and their ranges, leakage_power, cell_leakage_power
and max_capacitance, run at that load with the file's own input edge.
Buffers are held to 5 % or 2 ps; one-stage gates to 9 % and mux2_1 to 8 %
(`obrin/charz/gates.py`, as `reports/liberty_corners.md` states them; `python
-m obrin.checks.check_report`), each with its measured reason (a sharp edge
from a weak inverter carries a tail and the receiver's Miller kick that the
declared waveform cannot): the brief's 5 % for those two classes is in
`unmet.toml`, and the wider bounds are the project's own, not spec.toml's.
Planted in the Liberty, a factor of 2 on any entry, a rise/fall swap of the
delays alone or of the transitions alone on any arc, a wrong sense, a range's
min written as its max, a doubled leakage and a max_capacitance x2 or x0.5
each fail on a value. OpenSTA reads the ranges: on a three-cell chain its min
and max arrivals differ by 3-10 % (the same without ranges).

The same check at the kit's slow and fast corner (`python -m
obrin.checks.check_report LIB_DIR ...` on the libraries `obrin char` builds
there, made again by `obrin reports liberty_corners`:
`reports/liberty_corners.md`, which records its commit, command, cores and
load), each point's net set at the corner so that its driver makes the
edge it makes at tt (`obrin/charz/placement.py`; set for tt alone, 20 timed
points at ss and 6 at ff fell off the tables and the capacitance points
stopped short of the ranges' ends): every point kind judged at both. At
mos_ss 125 C 1.08 V median 0.68 %, 4 of 717 records past the class bounds;
at mos_ff -40 C 1.32 V 0.91 %, 1 of 717. A cell with a record past its class
bound is left out of that corner's Liberty: at ss inv_1 (fall_transition
-10.9 %), inv_4 (-11.8 %) and nand2_2 (-11.0 %), at ff nor2_1
(fall_capacitance -5.1 %) (unmet.toml `liberty_cells_left_out_at_corners`);
while inv_1 is out of the ss file, `obrin line` refuses that library at ss.
CI checks buf_2 and inv_1 at both ends on the sweep's libraries
(`tests/test_charz_corners.py`).

Against the shipped typ tables (`python -m obrin.charz.shipped`, report
`reports/shipped_tt.md`; a comparison, never a source) every table's median
is within 0.3-7.5 % for delays and transitions, leakage within 0.4-2.1 % per
cell; input capacitances run 3-18 % below the shipped ones (charge to the
delay threshold).

`obrin char --netlist extracted` characterises the nine cells from their
layout instead: Magic extracts each from the kit's GDS with every parasitic
capacitance, netgen matches it to the kit's CDL with the kit's set-up
(devices, connections, w and l; `obrin/layout/extract.py`, which says why Magic
and why no resistance), each device keeps the kit's `pre_layout=1` (written
out), and the decks include that netlist in place of the schematic one, into
a cells' part of its own. `pre_layout` sets the gate overlap in the kit's
MOS model, a capacitance Magic's IHP rules do not extract; with
`pre_layout=0` the extracted pins came out short by that overlap (inv_1 A
3.095 fF full swing against 4.182 fF with it). Where each extracted pin's
capacitance comes from, the same pin on five netlists (schematic; extracted
with `pre_layout` 1 and 0; Magic's devices alone with 1 and 0) and Magic's
capacitors on it by what they join, is the last table of
`reports/shipped_extracted.md` (`python -m obrin.charz.pincap_origin`, run
by `python -m obrin.checks.extracted`, made again by `obrin reports
shipped_extracted`). Against the shipped tables at typ, slow and fast in
that report, 7 of 9 cells pass the whole gate: every timing table's median
within 5.72 % (the gate 10 %, spec.toml), pin capacitances within
6.16-9.98 %. mux2_1 misses (cell_fall
16.71 % at typ and 18.31 % at slow, capacitance ranges to 30.62 %) and so
does dlygate4sd3_1 (capacitance ranges to 29.20 %): both carry large Magic
capacitance on internal nodes (mux2_1 A1 0.613 fF), and `python -m
obrin.checks.extracted` leaves them out of every corner's extracted Liberty
(the part's manifest says why; `obrin line` refuses a line that needs a cell
left out; unmet.toml `shipped_median_extracted_cells`). CI extracts all nine
and gates three (inv_1, nand2_2, buf_2) at typ (`tests/test_extracted.py`).
The extracted Liberty against the independent real-driver check (whose
decks drive the extracted cells too; `python -m obrin.checks.check_report`,
made again by `obrin reports liberty_extracted`:
`reports/liberty_extracted.md`), its points placed at each corner: median
0.77 % at typ, 0.73 % at slow, 0.83 % at fast; past the check's class bounds
1 of 717 records at typ, 5 at slow, 1 at fast, and each cell with such a
record left out of that corner's file too (nand2_2 at typ; inv_1, inv_4 and
nand2_2 at slow; nor2_1 at fast).

## The flow, folder by folder

| step | package | what |
|---|---|---|
| kit | `obrin/kit`, `obrin/tomlfile.py` | the kit's files read, nothing run: paths under `$PDK_ROOT`, corners, wire R/C per layer from `sg13g2_tech.lef`, the mismatch files; a case's corner named at its line in the file by the TOML reader below the kit (`obrin/tomlfile.py`) |
| ngspice | `obrin/spice` | decks from templates, one run in one folder and its tables read strictly (`run.py`); many runs at once in a pool of workers that die with their parent, or on a Dask cluster (`pool.py`) |
| layout | `obrin/layout` | the cells extracted from the kit's GDS and matched to its CDL (`extract.py`, Magic and netgen) |
| corner library | `obrin/library` | what a case needs at its corner (Liberty, current-source models, rppd R and C), built once by ngspice into two parts of `runs/lib` (the cells' per MOS section, temperature and supply, the rppd's per RES section and temperature; a folder of the older one-folder layout is refused, or cleared with `--rebuild`), each with a manifest of sha256 stamps; reused while kit, deck templates and ngspice match, rebuilt when stale; a damaged or missing entry is named and remade alone; what a case needs and each entry's recipe (`needs.py`), the builder of each entry (`builder.py`), a part planned, locked and remade (`build.py`) |
| geometry | `obrin/geometry` | the case file (`case.py`, read by `obrin/tomlfile.py`: errors name file, line and value) |
| RC network | `obrin/rcnet` | nets from geometry; rppd R and C measured by ngspice at the corner; the ladder split per tap driver |
| SPEF | `obrin/parasitics` | IEEE 1481 writer and strict reader; connectivity, sign, unit and pin-C checks |
| reduction | `obrin/reduction` | MNA moments, Elmore, two-pole ([1/2] fallback counted), O'Brien-Savarino pi; port models for cell-model drivers (`ports.py`: a congruence keeping every pin, two or four admittance moments); for the answer, TICER-style elimination of quick series nodes (`ticer.py`: time constant below 10 fs, nothing shorted) |
| cells | `obrin/charz`, `obrin/liberty` | the nine cells' Liberty (below): NLDM by ngspice with a driver-shaped input edge, every arc and sensitising state, limits, ranges, leakage (`characterise.py`, `waveform.py`, `leakage.py`); Liberty writer/reader; the independent check with real drivers (`check.py` its points and runs, `check_judge.py` its judging, `gates.py` its bounds); the comparison with the shipped tables (`shipped.py`, a report) |
| driver model | `obrin/dcalc` | cell-level delay calculation, one calculator a file: current-source models measured by ngspice (`csm.py`), their integrator (`csm_integrate.py`: a cell on a load or a network of its own) and their check against the NLDM tables (`csm_check.py`), their supply tables (`csm_supply.py`: what each stage draws from VDD) and their behavioural netlist for ngspice (`csm_netlist.py`); Thevenin ramp fits (`thevenin.py`); two-Ceff + Thevenin on a pi (`ceff.py`); playback in ngspice, one driver per deck or many side by side (`playback.py`) |
| line prediction | `obrin/line` | the answer (`answer_line`): every tap driver's current-source model on the reduced ladder nets, one banded BDF3 solve (`csm_banded.py`) compiled by numba (`banded_kernel.py`; on first use, 8.2 s in `reports/first_run.md`, then cached; `obrin char` does it) that wakes only the nets the edge passes through; a line that does not switch named jammed or slow (`jam.py`); a batch of input slews in one call; LSB, DNL, INL; the ngspice reference; every net model x driver model (`line/methods.py`: the dense cell-model solve `line/csm_line.py`, Thevenin ramps on the full line `line/thevenin_line.py`, on moment-reduced transfer functions `line/predict.py`, a cell model on each tap's own pi `line/csm_pi.py`), all on the joined line's flat network (`obrin/rcnet/flat.py`) |
| Monte Carlo | `obrin/mc`, `obrin/kit/mismatch.py`, `obrin/dcalc/csm_mismatch.py`, `obrin/rcnet/rppd_mismatch.py` | the kit's mismatch read at run time; each sample's draws (`draws.py`), its ngspice deck and its answer (`sample.py`), the figures and gates (`figures.py`), mc.json and the report (`run.py`, `report.py`), its bench (`speed.py`); over the sweep's points (`points.py`: common draws, every point answered in the pool; `point_figures.py`: per-point yield, the worst point and sample, the check's picks; `point_gates.py`; `points_report.py`) |
| sizing | `obrin/size`, `obrin/library/points.py` | `obrin size`: the search space and a sizing as a case (`space.py`), every sizing answered at every point (`evaluate.py`), the descent (`search.py`), the mismatch margin and the ngspice check (`run.py`), case.toml, size.md and the tables (`report.py`); the libraries of many points with their plan (`library/points.py`, shared with the sweep and the Monte Carlo) |
| sweep | `obrin/sweep` | the question over the spec's grid of corners, supplies and temperatures: the points and `--check`'s choice (`grid.py`), a point answered from its library (`answer.py`), the ngspice check (`check.py`), tables, report, plots; its bench (`speed.py`) |
| STA, SDF | `obrin/sta`, `obrin/sdf` | Verilog, SDC, SDF, OpenSTA runs that fail on any warning; OpenSTA's own delay calculation from the SPEF alone on each view (split `*D_NET`, reduced `*R_NET` from OBRIN's pi and Elmore delays) with each calculator, gated against ngspice (unmet: `reports/opensta_own.md`, `python -m obrin.sta.study`); the SDF run gated as a round trip of the answer |
| synthesis | `obrin/synth` | Yosys reads the nine-cell Liberty with and without `-lib` (warnings as errors), proves each cell's function, maps a 4-bit adder and a 4:1 mux tree onto the nine cells (five kinds used, the adder alone four), equivalence proven by SAT |
| peer | `obrin/peer` | CharLib run in its own environment (`charlib.py`), its Liberty dialect read (`charlib_liberty.py`), the comparison (`compare.py`), the real-driver referee (`referee.py`), the report, the bench (`speed.py`) |
| checks | `obrin/checks` | gates (relative or absolute, whichever larger); the dense line solve against ngspice (`line_compare.py`); comparisons of built libraries: the corner check's report (`check_report.py`) and the extracted cells against the shipped tables (`extracted.py`); the driver models played back against the transistor cells (`driver_models.py`); whole timed paths (`paths.py`: a chain of the nine cells timed by OpenSTA from OBRIN's Liberty against ngspice of the same chain) |
| report | `obrin/report` | report.md, nodes.csv, metrics.json, plots |

`obrin char CASE [--lib-dir DIR] [--workers N] [--rebuild] [--keep-runs DIR]
[--netlist schematic|extracted] [--cells C,...]` builds or completes the
corner library of a case's corner with all nine cells (or `--cells`), and
nothing else (`--keep-runs` keeps the characterisation's ngspice
runs, raw tables and waveforms in DIR). A library entry whose file is
missing, cut or changed (its sha256 in manifest.json) is named on stderr and
remade alone, the rest kept; a missing or unreadable manifest.json is
refused with the advice to `--rebuild`, which makes the library again and
clears only the library's own files. Before any ngspice run a build says
what it will make and tries every folder it will write into. One process
at a time builds or reads a library part (a lock file in its folder); a run
that has to wait says on stderr whose lock it is (pid and command) and since
when, again each minute it waits, and when it has it. `--workers`
(default `$OBRIN_WORKERS`, else the core count; from 1 to spec.toml `[run]
workers_max`, each with its reason) bounds every pool of ngspice runs; a
sweep takes at most `[sweep] points_max` points; with `OBRIN_SPICE_LOG=FILE` each ngspice run appends its start and end.
On a terminal, `obrin char` and `obrin line` show each long step on stderr
(`obrin: characterise sg13g2_buf_2, ...: 12/147 runs`, counted in place); piped
or in CI they print nothing of it. `OBRIN_PROGRESS=0` turns it off, `=1` on.

A case's values are bounded when it is read (`obrin/geometry/case.py` gives
each bound and its reason: temperature, supply, input slew, wire and rppd
sizes, loads, cells OBRIN characterises, a plain case name, a corner pair of
spec.toml), so a bad one stops before any ngspice run. A case may name any
cornerMOSlv section with any cornerRES section: spec.toml `[corners]` gives
the delay pairs (slow transistors with high resistance, the sweep's grid)
and the crossed ones beside them with the reason (for the ladder's DNL and a
jam the two work against each other). `tests/cases/line4_ss_bcs`, line4 at
mos_ss with res_bcs, 125 C, 1.08 V, does not switch: `obrin line` names the
jam, and its stuck voltages are held against the project's ngspice deck of
the same line (`tests/test_jam.py`).

`obrin peer charlib [CASE] [--cells C,...] [--grid NxM] [--run-dir DIR]
[--lib-dir DIR] [--venv DIR] [--workers N]` runs CharLib 1.0.0 beside OBRIN
on the nine cells (or `--cells`) at the case's corner, N of OBRIN's slews by M
of each cell's loads (default 3x3; 7x7 is OBRIN's whole grid), into
`runs/peer/<case>/`. CharLib runs as a subprocess in an environment of its
own, made once by pip from the package index with its versions pinned
(`runs/venv/charlib-1.0.0`; `obrin/peer/charlib.py` lists what it takes:
PyPI's PySpice 1.5 mended at two places by `obrin/peer/venv_scripts/charlib_main`,
the kit's .spiceinit in its folder, a fixed hash seed, its 0-100 % ramp as the
Liberty slew / 0.6); OBRIN imports nothing of it. Every delay and transition
table both write is compared at CharLib's index points (OBRIN's value bilinear
where its index differs, marked), per cell and table the median and worst of
OBRIN / CharLib - 1, the input capacitances too (`compare.md`,
`compare.json`, `points.csv`); where they differ by more than 5 %, the
project's independent real-driver check is run at that slew and load
(`obrin/peer/referee.py`: a real sg13g2 cell driving the pin, its net's C
searched until the pin's slew is within 3 % of the point's, and an ideal
ramp at the pin beside it) and says which table the cell agrees with, and
when CharLib's ideal ramp is the reason (`referee.csv`). A report, not a gate
on CharLib; the tests recompute its figures from both Liberty files with
their own reading. The nine cells on OBRIN's whole 7 x 7 grid are in
`reports/charlib.md`. `obrin bench --peer [CELLS@]NxM` times CharLib and
OBRIN's characterisation of the same cells and grid on the same cores.

`obrin check FILE... [--lib-dir DIR]` reads case, SPEF and Liberty files as the
flow does and prints `FILE:LINE: message` per problem (exit 1; 0 and one ok
line per clean file; 2 if a check could not run); a SPEF given with a case is
also checked against the case's extraction, from the corner library as it is
(`obrin char CASE` builds it; the bad-input corpus is `tests/cases/bad/`).
A check that cannot run says why, exit 2, never ok: ngspice not on PATH,
PDK_ROOT unset or without ihp-sg13g2, no complete library; a complete library
is read without its lock file, so a read-only one is checked, and one that
would need building there is refused naming its folder as read-only.

Each command looks for what it needs before any simulation starts
(`obrin/environment.py`): ngspice on PATH (OBRIN runs the one PATH names),
the kit's files under `$PDK_ROOT/ihp-sg13g2`, and OpenSTA (`sta`) for a
checked `obrin line`; only the tests run Yosys. A missing one, a run folder
that cannot be made or written, or a full disk is one sentence naming it,
exit 1.

Run folders keep the user's work (`obrin/runfolder.py`). Each command has
its own default folder under `runs/`, none inside another: `runs/line/<case>`,
`runs/answer/<case>` (`--no-check`), `runs/sweep/<case>`, `runs/mc/<case>`,
`runs/lib` (the libraries' parts), `runs/bench`. A run is made in a stage inside its folder
(`.obrin-stage-<pid>`, its `run.json` saying incomplete) while the previous
result stays whole; at the end the previous run's outputs, the names its
`run.json` lists and nothing else, are swapped for the stage's, and `run.json`
is rewritten complete (the swap is journalled there, so a kill during it is
finished by the next run). Whatever else is in the folder, the user's notes,
a sweep or libraries laid inside it, is never touched; a run that would
write over a name no finished run there lists (a `report.md` of the user's)
is refused before it starts, naming it, and so is a folder holding another
command's result, a result of a case of the same name from another file (a
run folder records the case file's path and sha256), a checked result that
an answer only would replace, a file a user put inside one of the last
run's output folders (run.json lists every file those hold), and a corner
library's folder. A second run into a folder a live run holds is refused.
SIGTERM, SIGINT or SIGHUP stops a run: its pool workers and ngspice runs are
killed, its stage removed, exit 128 + the signal, the last good result left
as it was. Workers and ngspice runs also die with a killed `obrin`
(PR_SET_PDEATHSIG), so a SIGKILL leaves the last good result, a stage the
next run removes, and nothing running (`tests/test_user_data.py` runs a
sweep, a checked line, an answer and a sweep again with the user's files in
every folder and finds them all). A cut or garbled ngspice table is an error
naming its file, line, run and deck.

Limits, derates, SDC values and corner-RC pairs live in `spec.toml`. What is
not met yet lives in `unmet.toml`, one row each with its measured value: the
figures missed (answer scaling, OpenSTA's own delay calculation, the one-stage
gates' 5 %, the answer's 0.5 ps at slow corners, the pi with the cell models,
five Thevenin arcs of the nine cells), the cells left out of a written
Liberty until they pass (two extracted cells against the shipped tables,
four plain cells at the slow and fast corner), and every part of the brief
not built (current-source models and their ngspice playback for the seven
cells the line does not use, their CCS Liberty, ladder sizing, jitter,
supply sensitivity, layout and sign-off). Each row's
test is a strict expected failure of the assertion that will hold it once
built; CI prints the list.

Planted bugs live in the tests, never in the product: a fault in data (a
SPEF in the wrong unit, a Liberty with rise and fall swapped, a netlist with
one length doubled) is made by test code; a fault in OBRIN's code is a patch
under `tests/faults/` (62 today: the sweep's verdict, rows, arrivals.csv,
sweep.md and heat map, --check's choice and window, the line's verdict and
terminal lines, the shipped comparison's headline, the whole path's min
arrivals, the Liberty writer's sdf_cond and templates, the check's default
arc, the NLDM lookup below its grid; the line's gates as the flow calls
them, each limit inclusive at its edge, the SDC's 20-80 % guard,
metrics.json and nodes.csv, the tap buffers' IOPATH edges, a view's worst
min, the CSM netlist's current doubled or its two edges exchanged, the
full-line reference's first window, an ngspice run that aborted taken as
finished, a playback case not measured counted as within, the playback's
tolerance from the model's value, the Thevenin fit one slew short; the
Monte Carlo's first gap skipped, a sample at the goal in the yield, mc.md's
columns exchanged or its pass with a failing item, the transistors drawn at
twice the kit's sigma or the rppd at half, the copy's check loosened, the
curvature doubled, the rppd body-C slope doubled; the interior spacing over
all; the Liberty reader's implied AND, bus bits without capacitance, a
several-pin arc's sense; the referee's slew check and ramp reason, the
extracted report's worst, its gate at the limit, the corner check's median;
a user's .part file, a file that appeared while running, the old output not
moved aside, the fallback window under the default), whose first lines say it is a
deliberate test bug and name the tests that catch it. `tests/test_planted_code.py`
applies each to a copy of `obrin/` and runs those tests there: each must
fail on an assertion, and pass on the unpatched copy (`tests/test_verdicts.py`
, `tests/test_readback.py` and `tests/test_line_gates_flow.py` read back what
the sweep, the verdict, the line's gates and the Liberty writer write,
against their own arithmetic on made-up data).

A test that sends a stop signal sets the child's disposition itself: a suite
started in the background of a script (`bash -c 'pytest ... & wait'`)
inherits SIGINT ignored, and OBRIN keeps an ignored signal ignored, as a
shell's `cmd &` asks (`tests/test_runs.py` runs the stop test both ways).

### The ladder's layout (first step of issue 33)

`python -m obrin.layout.ladder CASE --run-dir DIR` draws the case's rppd
ladder as a layout macro with KLayout from the kit's own rppd PCell
(`obrin/layout/ladder.py`; its KLayout script `obrin/layout/ladder_klayout.py`
runs under the kit's Python, `$PYTHON_EXE`, since OBRIN's venv has no
klayout module): one device per resistor of the line's netlist, (physical
stages - 1) x interpolation of them, each with the case's w and l for its
position, in one row spaced by the kit's own space rules, consecutive ones
joined in Metal1 head to head, alternately at top and foot, as the kit's
segmented rppd joins its segments. Every ladder node gets a Metal1 pin and
label named as the case names it (t1, t1_1, ...), and the LEF abstract
(SIZE, a PIN per node, OBS on Metal1 for the rest) is written from the drawn
geometry. The GDS is read back from its layers and compared with the case
(bodies, w, l, pins) before anything uses it. The drawn links are longer
than the case's hand-stated `ladder_link`: the extraction of issue 33's
next step has to use what is drawn.

The kit's DRC deck (`run_drc.py`) then runs on the GDS with every rule set
it has: the main tables, the extra rules (where Rppd, Sal, pSD and EXTB
live), density, and antenna, which the deck leaves off by default. It is
given the macro's top cell and runs in its default deep mode, in one part
(the deck's parallel runner merges the parts that finished and only logs
one that raised). Its report database is read into markers per rule. The
gate is zero violations with one listed miss: a macro alone carries no
fill, so the chip's global minimum densities (AFil.g, GFil.g, M1.j to M5.j,
TM1.c, TM2.c) fail on it. Those markers are counted in the run's drc.json
and named in the unmet row `layout_signoff`, never dropped; any other
marker fails, and so does a DRC that cannot run or whose report cannot be
read whole. `tests/test_layout_ladder.py` builds line4's ladder, reads it
back with a reader of its own (the PCell parameters the GDS stores, the
PolyRes bodies), reads the LEF with OpenROAD, and plants a Metal1 spacing
fault, a shortened body, a missing GDS and a garbled report in copies. Not
built yet: the line placed and routed by OpenROAD around the macro, LVS,
the pictures.

## Packages

OBRIN imports numpy, scipy, pandas (the tables it writes and reads: nodes.csv,
the sweep's, the shipped and path comparisons), matplotlib, numba (the
answer's banded solve), threadpoolctl (one BLAS thread a process) and Dask's
`distributed` (`--scheduler`), and pytest for the tests; pyproject.toml
declares exactly these. spicelib is not used: its runner (1.6.4) starts
ngspice with no way to make the child die with its parent, so a killed
`obrin` would leave ngspice running; OBRIN starts ngspice itself with the
switches spicelib used (`-b -o LOG -r RAW`, `obrin/spice/run.py`).

## Whole timed paths

`tests/test_paths.py` times a chain of the nine cells (a buf_2 driving inv_1,
inv_4, buf_8, nand2_2, nor2_1, a21oi_1, mux2_1, dlygate4sd3_1 and inv_1, 10 fF
on every net, side inputs held by case analysis) with OpenSTA from the corner
library's Liberty, against an ngspice run of the same chain measured by
ngspice's own `meas` (`obrin/checks/paths.py`, `obrin/spice/decks/path_chain.sp`):
every net's arrival from the driver's output and every cell's own delay,
within 10 % (spec.toml `[limits] path_rel`). At tt, 27 C, 1.2 V from the
committed sample (`python -m obrin.checks.paths`, made again by `obrin
reports paths`: `reports/paths.md`) the max arrivals are within 0.43 % and
0.51 % at the path's end (1.20 ns rising, 1.09 ns falling in ngspice) and
6.74 % at worst (inv_1 into inv_4, the first cell); each cell's own delay
within 6.74 %. OpenSTA's min arrivals are a bound from below: there it takes
the fastest of a pin's `when` states (mux2_1 A0 is faster in another state
than in the path's), so the min is held only to be no later than 10 % past
ngspice's. A factor of 2 on one cell, a rise/fall swap (nor2_1, a21oi_1) or a
wrong timing sense fails the path from that cell's output on.
A run folder holds everything a run writes; nothing there is committed.
