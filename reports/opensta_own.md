# OpenSTA's own delay calculation from OBRIN's SPEF (issue 7, section 2)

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
  driver side) and `*RC` = OBRIN's Elmore delay to each load
  (`obrin/parasitics/spef_reduced.py`; the input net stays `*D_NET`).
- `fitted`: the split `*D_NET` plus a grounded C at each cut ladder end, one
  SPEF per edge, fitted tap by tap (C >= 0) so that arnoldi meets OBRIN's
  answer at the taps (`obrin/sta/fitted_view.py`). Its tap figures are a fit
  to OBRIN's answer, its node figures OpenSTA's own; it is never gated.

Cells: worst relative arrival error against ngspice, over max and min
arrivals (the node where it occurs); "node" means interpolated node.

### line4 (13 nodes)

| view | calculator | rise tap | rise node | fall tap | fall node |
|---|---|---|---|---|---|
| detailed | dmp_ceff_elmore | -37.0 % (t2) | -56.3 % (t1_3) | -14.9 % (t2) | -39.4 % (t1_3) |
| detailed | dmp_ceff_two_pole | -37.0 % (t2) | -56.2 % (t1_3) | -14.9 % (t2) | -39.3 % (t1_3) |
| detailed | arnoldi | -36.6 % (t2) | -56.3 % (t1_3) | -14.3 % (t2) | -39.3 % (t1_3) |
| detailed | prima | -37.0 % (t2) | -56.3 % (t1_3) | -14.9 % (t2) | -39.4 % (t1_3) |
| detailed | ccs_ceff | -37.0 % (t2) | -56.3 % (t1_3) | -14.9 % (t2) | -39.4 % (t1_3) |
| reduced | dmp_ceff_elmore | -37.3 % (t2), max only | -56.5 % (t1_3), max only | refused (RC dropped) | refused |
| reduced | dmp_ceff_two_pole | refused (RC dropped) | refused | refused (RC dropped) | refused |
| reduced | arnoldi | refused (unannotated drivers) | refused | refused (unannotated drivers) | refused |
| reduced | prima | refused (unannotated drivers) | refused | refused (unannotated drivers) | refused |
| reduced | ccs_ceff | -37.3 % (t2), max only | -56.5 % (t1_3), max only | refused (RC dropped) | refused |
| fitted | arnoldi | +35.0 % (t3) | +89.3 % (t2_3) | +3.3 % (t4) | -19.1 % (t2_3) |

Best pair (fitted view excluded): `detailed/dmp_ceff_two_pole`, worst 56.2 % over taps, nodes, edges, max and min.
Fitted far-end C (fF), rise: t1 74.65, t2 329.68, t3 0; fall: t1 45.88, t2 0, t3 6.6. Fitted taps against OBRIN's answer: worst 166.9 ps.

### line16 (61 nodes)

| view | calculator | rise tap | rise node | fall tap | fall node |
|---|---|---|---|---|---|
| detailed | dmp_ceff_elmore | -37.1 % (t2) | -56.3 % (t1_3) | -14.9 % (t2) | -39.4 % (t1_3) |
| detailed | dmp_ceff_two_pole | -37.1 % (t2) | -56.3 % (t1_3) | -14.9 % (t2) | -39.3 % (t1_3) |
| detailed | arnoldi | -36.6 % (t2) | -56.3 % (t1_3) | -14.3 % (t2) | -39.4 % (t1_3) |
| detailed | prima | -37.1 % (t2) | -56.3 % (t1_3) | -14.9 % (t2) | -39.4 % (t1_3) |
| detailed | ccs_ceff | -37.1 % (t2) | -56.3 % (t1_3) | -14.9 % (t2) | -39.4 % (t1_3) |
| reduced | dmp_ceff_elmore | -37.3 % (t2), max only | -56.5 % (t1_3), max only | refused (RC dropped) | refused |
| reduced | dmp_ceff_two_pole | refused (RC dropped) | refused | refused (RC dropped) | refused |
| reduced | arnoldi | refused (unannotated drivers) | refused | refused (unannotated drivers) | refused |
| reduced | prima | refused (unannotated drivers) | refused | refused (unannotated drivers) | refused |
| reduced | ccs_ceff | -37.3 % (t2), max only | -56.5 % (t1_3), max only | refused (RC dropped) | refused |
| fitted | arnoldi | +34.4 % (t3) | +88.8 % (t2_3) | +1.8 % (t2) | -19.8 % (t2_3) |

Best pair (fitted view excluded): `detailed/dmp_ceff_two_pole`, worst 56.3 % over taps, nodes, edges, max and min.
Fitted far-end C (fF), rise: t1 74.66, t2 330.43, t3 0, t4 0, t5 0, t6 0, t7 0, t8 0.22, t9 241.68, t10 0, t11 0, t12 0, t13 0, t14 17.54, t15 35.12; fall: t1 45.88, t2 0, t3 19.36, t4 0, t5 11.57, t6 2.13, t7 29.59, t8 0, t9 0, t10 32.24, t11 0, t12 0, t13 21.7, t14 0, t15 1.03. Fitted taps against OBRIN's answer: worst 162.1 ps.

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
split views the calculators agree within half a percentage point and misses t2 by -37 %
rising; interpolated nodes hang on their earlier tap's dangling segment and
arrive up to 56 % early. Fitting a far-end C to OBRIN's own answer shows the
limit from the other side: rising, t2 needs 330 fF behind the ladder, whose
slow edge then makes t3 35 % late with no C at all; falling, the taps fit
within 3.3 % and the interpolated nodes are still up to 20 % off.

A view that hangs each interpolated node behind an RC chosen to give OBRIN's
answer (possible in `*D_NET`, one SPEF per edge) was not tried: it would be
the SDF round trip in another file format, not OpenSTA timing the line.

## Unmet

`unmet.toml` `opensta_own_delay_calculation`: best pair
`detailed/dmp_ceff_two_pole`, worst 56.3 % (line16; 56.2 % line4) at t1_3
rising; taps alone 36.6 % rising / 14.3 % falling at t2 (detailed/arnoldi).
Held by `tests/test_sta_own.py::test_opensta_own_delay_calculation_within_gate`
(strict expected failure on the gate's assertion).

## The SDF run

OpenSTA given OBRIN's SDF is a round trip of OBRIN's answer, not OpenSTA
timing the line: gated separately (`sta_sdf_max`, `sta_sdf_min`, every node
within 0.1 ps of the answer; measured 0.0001 ps on line4, 0.0003 ps on
line16).
