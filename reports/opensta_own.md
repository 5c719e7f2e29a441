# OpenSTA's own delay calculation from OBRIN's SPEF (issue 7, section 2)

Made 2026-12-18 09:13 UTC at commit 0c5b135 by `python -m obrin.sta.study line4 line16 --runs runs/reports`, on 8 cores at load 4.2, 3.1, 2.1 (1, 5, 15 min). Wall time 16 s.

The user's criterion: "OpenSTA, given the SPEF, times the line within 10 % of
SPICE" (spec.toml `sta_rel`). OpenSTA 3.1.0 reads OBRIN's Liberty, Verilog,
SDC and a SPEF view, no SDF, and calculates every delay itself; each tap and
interpolated node, both edges, max and min, is compared with the direct
ngspice run of the same line (tt, 27 C, 1.2 V; 8 cores, Dec 2026). The flow
runs the two SPEF views with the five calculators on every `obrin line`
(about 0.1 s of OpenSTA a run) and gates `detailed/arnoldi`; the tables below
come from `python -m obrin.sta.study` on the runs of line4 and line16, which
adds the fitted view (tens of OpenSTA runs per edge).

Views (every number from OBRIN's extraction, reductions or answer; none from
ngspice):

- `detailed`: the split `*D_NET` SPEF the flow writes: each tap driver owns
  its downstream ladder segment, the far rppd end cut.
- `reduced`: SPEF's reduced form, `*R_NET` per cell-driven net with
  `*C2_R1_C1` = OBRIN's O'Brien-Savarino pi of the split net (SPEF's C2 the
  driver side) and `*RC` = OBRIN's Elmore delay to each load, each load pin
  at the C OpenSTA gives it where it reads `*R_NET` (rising max: the top of
  its `rise_capacitance_range`) (`obrin/parasitics/spef_reduced.py`,
  `obrin/sta/views.py`; the input net stays `*D_NET`).
- `fitted`: the split `*D_NET` plus a grounded C at each cut ladder end, one
  SPEF per edge, fitted tap by tap (C >= 0) so that arnoldi meets OBRIN's
  answer at the taps (`obrin/sta/fitted_view.py`). Its tap figures are a fit
  to OBRIN's answer, its node figures OpenSTA's own; it is never gated.

Cells: worst relative arrival error against ngspice, over max and min
arrivals (the node where it occurs); "node" means interpolated node. Max and
min differ: the Liberty's input pins declare capacitance ranges, and OpenSTA
loads a net with the top of each range for max arrivals, the bottom for min.

The tables between this line and the next section are `python -m obrin.sta.study`'s output of the run named above; the sections after them record what was measured when the views were built and are not made again by it.

### line4 (13 nodes)

| view | calculator | rise tap | rise node | fall tap | fall node |
|---|---|---|---|---|---|
| detailed | dmp_ceff_elmore | -33.9 % (t2) | -54.1 % (t1_3) | -12.5 % (t2) | -37.8 % (t1_3) |
| detailed | dmp_ceff_two_pole | -33.9 % (t2) | -54.1 % (t1_3) | -12.5 % (t2) | -37.7 % (t1_3) |
| detailed | arnoldi | -33.3 % (t2) | -54.1 % (t1_3) | -12.0 % (t2) | -37.7 % (t1_3) |
| detailed | prima | -33.9 % (t2) | -54.1 % (t1_3) | -12.5 % (t2) | -37.8 % (t1_3) |
| detailed | ccs_ceff | -33.9 % (t2) | -54.1 % (t1_3) | -12.5 % (t2) | -37.8 % (t1_3) |
| reduced | dmp_ceff_elmore | -30.4 % (t2), max only | -52.1 % (t1_3), max only | refused (RC dropped) | refused |
| reduced | dmp_ceff_two_pole | refused (RC dropped) | refused | refused (RC dropped) | refused |
| reduced | arnoldi | refused (unannotated drivers) | refused | refused (unannotated drivers) | refused |
| reduced | prima | refused (unannotated drivers) | refused | refused (unannotated drivers) | refused |
| reduced | ccs_ceff | -30.4 % (t2), max only | -52.1 % (t1_3), max only | refused (RC dropped) | refused |
| fitted | arnoldi | +59.7 % (t3) | +311.9 % (t2_3) | +29.8 % (t4) | +66.7 % (t2_3) |

Best pair (fitted view excluded): `detailed/dmp_ceff_two_pole`, worst 54.1 % over taps, nodes, edges, max and min.
Fitted far-end C (fF), rise: t1 13.49, t2 966.12, t3 0; fall: t1 3.39, t2 219.49, t3 0. Fitted taps against OBRIN's answer: worst 305.0 ps. No far C fits fall t2: its arrival jumps from -0.93 ps to +92.70 ps of the answer between 219.487 and 219.634 fF.

### line16 (61 nodes)

| view | calculator | rise tap | rise node | fall tap | fall node |
|---|---|---|---|---|---|
| detailed | dmp_ceff_elmore | -33.9 % (t2) | -54.2 % (t1_3) | -12.6 % (t3) | -37.8 % (t1_3) |
| detailed | dmp_ceff_two_pole | -33.9 % (t2) | -54.1 % (t1_3) | -12.6 % (t3) | -37.8 % (t1_3) |
| detailed | arnoldi | -33.4 % (t2) | -54.1 % (t1_3) | -12.0 % (t2) | -37.8 % (t1_3) |
| detailed | prima | -33.9 % (t2) | -54.2 % (t1_3) | -12.6 % (t3) | -37.8 % (t1_3) |
| detailed | ccs_ceff | -33.9 % (t2) | -54.2 % (t1_3) | -12.6 % (t3) | -37.8 % (t1_3) |
| reduced | dmp_ceff_elmore | -30.4 % (t2), max only | -52.2 % (t1_3), max only | refused (RC dropped) | refused |
| reduced | dmp_ceff_two_pole | refused (RC dropped) | refused | refused (RC dropped) | refused |
| reduced | arnoldi | refused (unannotated drivers) | refused | refused (unannotated drivers) | refused |
| reduced | prima | refused (unannotated drivers) | refused | refused (unannotated drivers) | refused |
| reduced | ccs_ceff | -30.4 % (t2), max only | -52.2 % (t1_3), max only | refused (RC dropped) | refused |
| fitted | arnoldi | +59.0 % (t3) | +310.9 % (t2_3) | +27.6 % (t3) | +65.3 % (t2_3) |

Best pair (fitted view excluded): `detailed/dmp_ceff_two_pole`, worst 54.1 % over taps, nodes, edges, max and min.
Fitted far-end C (fF), rise: t1 13.5, t2 968.48, t3 0, t4 0, t5 0, t6 0, t7 0, t8 0, t9 0, t10 0, t11 0, t12 0, t13 0, t14 0, t15 0; fall: t1 3.39, t2 219.41, t3 0, t4 0, t5 0, t6 0, t7 0, t8 0, t9 0, t10 0, t11 0, t12 0, t13 0, t14 0, t15 0. Fitted taps against OBRIN's answer: worst 280.2 ps. No far C fits fall t2: its arrival jumps from -1.17 ps to +92.43 ps of the answer between 219.411 and 219.559 fF.

## What OpenSTA 3.1.0 does with `*R_NET`

It reads the file without a message and keeps the pi and the `*RC` values
for rising outputs in max analysis only (its reader stores one pi-Elmore
model "under rise transition"): falling outputs and min arrivals get neither
wire C nor wire delay. Measured by planting values: the far C x10 moves
rising arrivals (t2 217 -> 481 ps on line4) and leaves falling ones where
they were; `*RC` x10 moves rising interpolated nodes only. On rising max,
dmp_ceff_elmore and ccs_ceff (without CCS tables the same calculator) use
pi and `*RC`; dmp_ceff_two_pole uses the pi and drops every `*RC` (it wants
poles and residues, which the reader parses and drops); arnoldi and prima
read no reduced net at all (every driver unannotated). Nothing of this is
printed: OBRIN's runner refuses unannotated drivers, and a wire-delay check
(`obrin/sta/views.py`: a load whose Elmore delay is 1 ps or more must arrive
after its driver) refuses each edge and max/min on which the RC was dropped.

## Why no single-driver RC view holds the line

In the line each tap's buffer drives a ladder whose far end the next buffer
still holds at the old rail; the current between them (about +-270 uA, twelve
times the pins' own charge) first loads the tap and then feeds it. Any view
per driver gives the buffer a passive load that only draws charge. On the
split views the calculators agree within half a percentage point and miss t2 by -34 %
rising; interpolated nodes hang on their earlier tap's dangling segment and
arrive up to 54 % early. Fitting a far-end C to OBRIN's own answer shows the
limit from the other side: rising, t2 needs 966 fF behind the ladder, whose
slow edge then makes t3 60 % late with no C at all; falling, no far C fits
t2: as the C grows its arrival jumps from 0.9 ps early to 93 ps late at
219.5 fF (the 50 % point leaves the edge's fast part for the far C's slow
tail), so t3 and t4 land 28-30 % late and the interpolated nodes up to 67 %
off.

A view that hangs each interpolated node behind an RC chosen to give OBRIN's
answer (possible in `*D_NET`, one SPEF per edge) was not tried: it would be
the SDF round trip in another file format, not OpenSTA timing the line.

## Unmet

`unmet.toml` `opensta_own_delay_calculation`: best pair
`detailed/dmp_ceff_two_pole`, worst 54.1 % (line4 and line16) at t1_3
rising (min arrivals; max 52.1 %); taps alone 33.3 % rising / 12.0 % falling
at t2 (detailed/arnoldi).
Held by `tests/test_sta_own.py::test_opensta_own_delay_calculation_within_gate`
(strict expected failure on the gate's assertion).

## The SDF run

OpenSTA given OBRIN's SDF is a round trip of OBRIN's answer, not OpenSTA
timing the line: gated separately (`sta_sdf_max`, `sta_sdf_min`, every node
within 0.1 ps of the answer; measured 0.0001 ps on line4, 0.0003 ps on
line16).
