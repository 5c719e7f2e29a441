# OBRIN against the shipped sg13g2 typ Liberty

Made 2026-12-18 09:13 UTC at commit 0c5b135 by `python -m obrin.charz.shipped --out reports/shipped_tt.md`, on 8 cores at load 5.0, 3.1, 2.2 (1, 5, 15 min). Wall time 1 s.

**PASS**: 228 tables and values (80 NLDM tables, 4068 points), all medians within 25.0 % (spec [limits] shipped_median_rel); worst median 17.6 % (sg13g2_inv_4 A fall_capacitance_range_max), of an NLDM table 7.5 % (sg13g2_buf_8 A cell_fall); max |rel| 37.2 % (sg13g2_mux2_1 S cell_rise, 0.0186 ns, 0.001 pF, extrapolated); 1220 of 4068 points extrapolated; 4 items on one side only.

- OBRIN: `obrin_mos_tt_res_typ_27C_1p2V.lib` (obrin_sg13g2_mos_tt_res_typ_27C_1p2V: 27 C, 1.2 V, process 1), its own ngspice runs (tt models, res_typ, schematic netlists, driver-shaped input edge).
- Shipped: `sg13g2_stdcell_typ_1p20V_25C.lib` (sg13g2_stdcell_typ_1p20V_25C: 25 C, 1.2 V, process 1), the kit's typical library. Only a reference to compare with: none of its values is used by OBRIN. The conditions differ by 2 C; OBRIN simulates the kit's schematic spice view (no layout parasitics), and the shipped file does not say how its tables were made.
- Every point of every shipped table, OBRIN's table looked up there (bilinear; outside OBRIN's grid extended linearly and marked *). rel = OBRIN / shipped - 1. Gate: median |rel| per table or value <= 25.0 %; maxima include extrapolated points.
- Each cell: timing tables as median / max |rel| (max marked * where it lies outside OBRIN's grid); capacitances and leakage as rel.

## sg13g2_inv_1

| arc | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|
| A | 1.4 % / 3.9 % | 1.2 % / 3.3 %* | 0.8 % / 4.5 % | 0.9 % / 5.8 %* |

| pin | cap | rise_cap | fall_cap | rise_cap min | rise_cap max | fall_cap min | fall_cap max |
|---|---|---|---|---|---|---|---|
| A | -3.5 % | -3.7 % | -3.4 % | -2.8 % | -3.0 % | -3.3 % | -2.8 % |

Leakage: A +3.6 %, !A -1.4 %, cell_leakage_power +1.9 %.

## sg13g2_inv_4

| arc | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|
| A | 2.7 % / 6.8 %* | 2.2 % / 7.0 %* | 1.0 % / 10.2 %* | 1.7 % / 7.8 %* |

| pin | cap | rise_cap | fall_cap | rise_cap min | rise_cap max | fall_cap min | fall_cap max |
|---|---|---|---|---|---|---|---|
| A | -15.2 % | -15.0 % | -15.5 % | -11.6 % | -16.1 % | -13.2 % | -17.6 % |

Leakage: A +4.3 %, !A -2.4 %, cell_leakage_power +2.0 %.

## sg13g2_buf_2

| arc | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|
| A | 3.4 % / 8.2 %* | 4.5 % / 8.6 %* | 1.4 % / 11.7 %* | 1.8 % / 11.8 %* |

| pin | cap | rise_cap | fall_cap | rise_cap min | rise_cap max | fall_cap min | fall_cap max |
|---|---|---|---|---|---|---|---|
| A | -6.5 % | -6.5 % | -6.5 % | -6.4 % | -5.1 % | -6.4 % | -4.8 % |

Leakage: !A +2.8 %, A +0.4 %, cell_leakage_power +1.8 %.

## sg13g2_buf_8

| arc | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|
| A | 5.8 % / 13.7 %* | 7.5 % / 14.0 %* | 1.7 % / 20.0 %* | 3.4 % / 19.5 %* |

| pin | cap | rise_cap | fall_cap | rise_cap min | rise_cap max | fall_cap min | fall_cap max |
|---|---|---|---|---|---|---|---|
| A | -14.7 % | -14.5 % | -15.0 % | -13.7 % | -13.7 % | -14.2 % | -14.0 % |

Leakage: A +0.3 %, !A +3.3 %, cell_leakage_power +2.0 %.

## sg13g2_nand2_2

| arc | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|
| A | 2.6 % / 7.3 %* | 2.0 % / 8.2 %* | 1.0 % / 8.8 %* | 1.9 % / 8.6 %* |
| B | 2.6 % / 7.3 %* | 2.1 % / 9.0 %* | 1.1 % / 8.6 %* | 1.7 % / 8.9 %* |

| pin | cap | rise_cap | fall_cap | rise_cap min | rise_cap max | fall_cap min | fall_cap max |
|---|---|---|---|---|---|---|---|
| A | -12.0 % | -11.9 % | -12.1 % | -9.4 % | -11.8 % | -9.4 % | -12.8 % |
| B | -12.0 % | -12.2 % | -11.8 % | -10.0 % | -11.6 % | -10.8 % | -12.1 % |

Leakage: !A&!B -3.3 %, !A&B -0.6 %, A&!B -7.9 %, A&B +4.1 %, cell_leakage_power +0.4 %.

## sg13g2_nor2_1

| arc | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|
| A | 0.4 % / 8.3 %* | 0.9 % / 11.2 %* | 0.6 % / 6.6 %* | 1.2 % / 7.4 %* |
| B | 0.4 % / 7.1 %* | 0.8 % / 6.8 %* | 0.7 % / 5.9 %* | 0.9 % / 7.2 %* |

| pin | cap | rise_cap | fall_cap | rise_cap min | rise_cap max | fall_cap min | fall_cap max |
|---|---|---|---|---|---|---|---|
| A | -8.4 % | -7.1 % | -9.6 % | -6.4 % | -6.6 % | -5.7 % | -9.9 % |
| B | -6.9 % | -6.9 % | -7.0 % | -5.0 % | -5.7 % | -6.5 % | -6.3 % |

Leakage: A&!B +0.1 %, !A&!B -1.4 %, !A&B +3.1 %, A&B +0.3 %, cell_leakage_power +0.7 %.

## sg13g2_a21oi_1

| arc | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|
| A1 | 0.7 % / 6.9 %* | 0.5 % / 8.1 %* | 0.4 % / 7.2 % | 0.8 % / 6.5 %* |
| A2 | 0.6 % / 7.4 %* | 0.4 % / 8.3 %* | 0.5 % / 6.1 %* | 0.6 % / 6.7 %* |
| B1 when A1&!A2 | 0.6 % / 7.0 %* | 1.2 % / 6.3 %* | 0.7 % / 6.0 %* | 0.9 % / 8.2 %* |
| B1 when !A1&A2 | 0.6 % / 6.7 %* | 1.2 % / 6.4 %* | 0.4 % / 4.6 %* | 1.1 % / 7.3 %* |
| B1 when !A1&!A2 | 1.2 % / 6.9 %* | 1.2 % / 6.8 %* | 0.7 % / 4.0 %* | 1.0 % / 7.5 %* |
| B1 | 0.6 % / 7.0 %* | 1.2 % / 6.3 %* | 0.7 % / 6.0 %* | 0.9 % / 8.2 %* |

| pin | cap | rise_cap | fall_cap | rise_cap min | rise_cap max | fall_cap min | fall_cap max |
|---|---|---|---|---|---|---|---|
| A1 | -8.2 % | -7.2 % | -9.1 % | -6.6 % | -6.6 % | -6.3 % | -9.5 % |
| A2 | -7.2 % | -6.6 % | -7.8 % | -4.9 % | -4.7 % | -5.1 % | -8.6 % |
| B1 | -5.4 % | -5.4 % | -5.4 % | -3.5 % | -4.4 % | -5.0 % | -4.7 % |

Leakage: !A1&!A2&!B1 -1.7 %, !A1&!A2&B1 +2.8 %, !A1&A2&!B1 -0.9 %, !A1&A2&B1 +2.8 %, A1&!A2&!B1 -4.2 %, A1&!A2&B1 +2.8 %, A1&A2&!B1 +1.9 %, A1&A2&B1 +1.2 %, cell_leakage_power +0.9 %.

## sg13g2_mux2_1

| arc | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|
| A0 | 0.4 % / 4.2 %* | 0.9 % / 5.6 % | 0.6 % / 28.5 %* | 1.2 % / 10.9 % |
| A1 | 0.3 % / 11.4 %* | 0.9 % / 5.8 %* | 0.6 % / 7.5 % | 1.3 % / 11.3 % |
| S when !A0&A1 | 0.2 % / 3.8 %* | 0.5 % / 2.1 %* | 0.7 % / 6.6 % | 1.3 % / 5.9 % |
| S | 3.3 % / 37.2 %* | 4.1 % / 26.1 %* | 0.7 % / 6.6 % | 1.3 % / 5.9 % |
| S when A0&!A1 | 1.7 % / 4.3 % | 1.1 % / 2.4 % | 0.8 % / 7.3 % | 1.4 % / 5.8 % |

| pin | cap | rise_cap | fall_cap | rise_cap min | rise_cap max | fall_cap min | fall_cap max |
|---|---|---|---|---|---|---|---|
| A0 | -8.6 % | -8.9 % | -8.3 % | -9.1 % | -6.6 % | -7.0 % | -6.8 % |
| A1 | -11.9 % | -12.1 % | -11.6 % | -12.9 % | -9.6 % | -10.9 % | -10.1 % |
| S | -7.3 % | -7.0 % | -7.6 % | -2.2 % | -10.6 % | -2.4 % | -13.0 % |

Leakage: !A0&!A1&!S +0.1 %, A0&!A1&!S +0.2 %, !A0&A1&!S -0.8 %, A0&A1&!S +0.4 %, !A0&!A1&S +1.3 %, A0&!A1&S +0.6 %, !A0&A1&S +1.3 %, A0&A1&S +1.5 %, cell_leakage_power +0.6 %.

## sg13g2_dlygate4sd3_1

| arc | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|
| A | 1.8 % / 2.7 % | 2.5 % / 3.2 % | 0.5 % / 3.2 % | 1.3 % / 2.8 %* |

| pin | cap | rise_cap | fall_cap | rise_cap min | rise_cap max | fall_cap min | fall_cap max |
|---|---|---|---|---|---|---|---|
| A | -15.8 % | -16.1 % | -15.6 % | -16.5 % | -14.2 % | -15.8 % | -14.7 % |

Leakage: !A +2.3 %, A +1.9 %, cell_leakage_power +2.1 %.

Extrapolated: 1220 points; 1120 outside OBRIN's slew index (the shipped 0.0186 ns row below OBRIN's first slew, the 2.507 ns row above its last), 140 outside its load index (40 of them both): the shipped first load lies below OBRIN's on sg13g2_buf_2, sg13g2_buf_8, sg13g2_inv_4, sg13g2_nand2_2, farthest 1 fF against 8 fF (sg13g2_buf_8).

## The 10 worst points

| cell | arc | table | slew, load | OBRIN | shipped | rel |
|---|---|---|---|---|---|---|
| sg13g2_mux2_1 | S | cell_rise | 0.0186 ns, 0.001 pF | 110.97 ps | 80.87 ps | +37.2 % * (7.5 % outside) |
| sg13g2_mux2_1 | A0 | rise_transition | 2.507 ns, 0.001 pF | 93.15 ps | 72.48 ps | +28.5 % * (0.3 % outside) |
| sg13g2_mux2_1 | A0 | rise_transition | 1.263 ns, 0.001 pF | 66.54 ps | 52.67 ps | +26.3 % |
| sg13g2_mux2_1 | S | cell_fall | 0.0186 ns, 0.001 pF | 136.44 ps | 108.23 ps | +26.1 % * (7.5 % outside) |
| sg13g2_mux2_1 | S | cell_rise | 0.0966 ns, 0.001 pF | 142.53 ps | 113.41 ps | +25.7 % |
| sg13g2_mux2_1 | A0 | rise_transition | 0.6408 ns, 0.001 pF | 48.83 ps | 39.15 ps | +24.7 % |
| sg13g2_mux2_1 | A0 | rise_transition | 0.3294 ns, 0.001 pF | 37.32 ps | 30.06 ps | +24.2 % |
| sg13g2_mux2_1 | S | cell_fall | 0.0966 ns, 0.001 pF | 168.42 ps | 138.72 ps | +21.4 % |
| sg13g2_mux2_1 | A0 | rise_transition | 0.174 ns, 0.001 pF | 30.21 ps | 25.04 ps | +20.7 % |
| sg13g2_mux2_1 | S | cell_rise | 0.0186 ns, 0.0234 pF | 180.96 ps | 150.15 ps | +20.5 % * (7.5 % outside) |

## On one side only

| cell | what | pin | when | side | fails | why |
|---|---|---|---|---|---|---|
| sg13g2_mux2_1 | arc ->X | A0 | !A1&!S | OBRIN only | no | the shipped file has no combinational arc from A0 in that state (2 input state(s)); not compared |
| sg13g2_mux2_1 | arc ->X | A0 | A1&!S | OBRIN only | no | the shipped file has no combinational arc from A0 in that state (2 input state(s)); not compared |
| sg13g2_mux2_1 | arc ->X | A1 | !A0&S | OBRIN only | no | the shipped file has no combinational arc from A1 in that state (2 input state(s)); not compared |
| sg13g2_mux2_1 | arc ->X | A1 | A0&S | OBRIN only | no | the shipped file has no combinational arc from A1 in that state (2 input state(s)); not compared |

Made by `python -m obrin.charz.shipped`.
