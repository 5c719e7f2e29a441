# The cells extracted from the kit's layout against its shipped tables

Made 2026-12-18 22:28 UTC at commit 525342a (with uncommitted changes) by `python -m obrin.charz.extracted --out reports/shipped_extracted.md`, on 8 cores at load 2.4, 5.3, 6.7 (1, 5, 15 min). Wall time 27 s.

**Extracted cells within the gate at all 3 corners (every timing table's median within 10 %, pin capacitances and leakage within 25 %): 7 of 9 cells; missing: sg13g2_dlygate4sd3_1 (rise_capacitance_range_max 29.13 % at typ, fall_capacitance_range_max 26.93 % at typ, capacitance 25.29 % at slow, rise_capacitance 25.35 % at slow, fall_capacitance 25.23 % at slow, rise_capacitance_range_max 28.69 % at slow, fall_capacitance_range_max 27.51 % at slow, rise_capacitance_range_max 29.20 % at fast, fall_capacitance_range_max 26.64 % at fast); sg13g2_mux2_1 (cell_rise 13.57 % at typ, cell_fall 16.71 % at typ, capacitance 26.67 % at typ, rise_capacitance 25.69 % at typ, fall_capacitance 27.69 % at typ, rise_capacitance_range_min 26.08 % at typ, rise_capacitance_range_max 28.44 % at typ, fall_capacitance_range_min 29.45 % at typ, fall_capacitance_range_max 29.66 % at typ, cell_rise 15.08 % at slow, cell_fall 18.31 % at slow, capacitance 28.16 % at slow, rise_capacitance 27.67 % at slow, fall_capacitance 28.66 % at slow, rise_capacitance_range_min 27.63 % at slow, rise_capacitance_range_max 30.62 % at slow, fall_capacitance_range_min 28.78 % at slow, fall_capacitance_range_max 30.47 % at slow, cell_rise 11.93 % at fast, cell_fall 16.68 % at fast, capacitance 25.30 % at fast, fall_capacitance 26.27 % at fast, rise_capacitance_range_min 25.03 % at fast, rise_capacitance_range_max 27.18 % at fast, fall_capacitance_range_min 27.71 % at fast, fall_capacitance_range_max 28.86 % at fast).**
The worst extracted timing table: 18.31 % (sg13g2_mux2_1 cell_fall at slow).
Written to the extracted Liberty: typ: 7 cells; slow: 7 cells; fast: 7 cells; left out of every corner's file: sg13g2_dlygate4sd3_1, sg13g2_mux2_1.

Each cell extracted from the kit's GDS by Magic with every parasitic capacitance and matched to the kit's CDL by netgen (obrin/kit/extract.py), characterised like the plain (schematic) cell: every arc and state on the same grid, driver-shaped input edges of the same netlist's buf_2. Each shipped library's conditions are its corner.

## typ (sg13g2_stdcell_typ_1p20V_25C)

Worst median |rel| per cell and table type (over arcs, states and pins); the extracted timing tables gated at 10 %, the rest at 25 %:

| cell | table | plain | extracted | extracted passes |
|---|---|---|---|---|
| sg13g2_inv_1 | cell_rise | 1.44 % | 1.43 % | yes |
| sg13g2_inv_1 | cell_fall | 1.33 % | 0.90 % | yes |
| sg13g2_inv_1 | rise_transition | 0.68 % | 1.15 % | yes |
| sg13g2_inv_1 | fall_transition | 0.88 % | 0.98 % | yes |
| sg13g2_inv_1 | capacitance | 3.56 % | 8.94 % | yes |
| sg13g2_inv_1 | rise_capacitance | 3.67 % | 8.61 % | yes |
| sg13g2_inv_1 | fall_capacitance | 3.45 % | 9.29 % | yes |
| sg13g2_inv_1 | rise_capacitance_range_min | 2.84 % | 10.81 % | yes |
| sg13g2_inv_1 | rise_capacitance_range_max | 3.07 % | 8.02 % | yes |
| sg13g2_inv_1 | fall_capacitance_range_min | 3.36 % | 10.25 % | yes |
| sg13g2_inv_1 | fall_capacitance_range_max | 2.81 % | 8.18 % | yes |
| sg13g2_inv_1 | leakage_power | 6.61 % | 6.61 % | yes |
| sg13g2_inv_1 | cell_leakage_power | 4.62 % | 4.62 % | yes |
| sg13g2_inv_4 | cell_rise | 2.71 % | 1.68 % | yes |
| sg13g2_inv_4 | cell_fall | 2.26 % | 1.46 % | yes |
| sg13g2_inv_4 | rise_transition | 1.13 % | 0.84 % | yes |
| sg13g2_inv_4 | fall_transition | 1.85 % | 1.39 % | yes |
| sg13g2_inv_4 | capacitance | 15.24 % | 8.35 % | yes |
| sg13g2_inv_4 | rise_capacitance | 15.01 % | 8.05 % | yes |
| sg13g2_inv_4 | fall_capacitance | 15.48 % | 8.67 % | yes |
| sg13g2_inv_4 | rise_capacitance_range_min | 11.60 % | 10.98 % | yes |
| sg13g2_inv_4 | rise_capacitance_range_max | 16.19 % | 6.38 % | yes |
| sg13g2_inv_4 | fall_capacitance_range_min | 13.17 % | 10.32 % | yes |
| sg13g2_inv_4 | fall_capacitance_range_max | 17.64 % | 5.44 % | yes |
| sg13g2_inv_4 | leakage_power | 7.60 % | 6.61 % | yes |
| sg13g2_inv_4 | cell_leakage_power | 4.52 % | 4.57 % | yes |
| sg13g2_buf_2 | cell_rise | 3.42 % | 5.08 % | yes |
| sg13g2_buf_2 | cell_fall | 4.51 % | 5.72 % | yes |
| sg13g2_buf_2 | rise_transition | 1.56 % | 1.04 % | yes |
| sg13g2_buf_2 | fall_transition | 1.99 % | 1.00 % | yes |
| sg13g2_buf_2 | capacitance | 6.56 % | 9.64 % | yes |
| sg13g2_buf_2 | rise_capacitance | 6.54 % | 9.29 % | yes |
| sg13g2_buf_2 | fall_capacitance | 6.57 % | 10.00 % | yes |
| sg13g2_buf_2 | rise_capacitance_range_min | 6.36 % | 9.99 % | yes |
| sg13g2_buf_2 | rise_capacitance_range_max | 5.16 % | 10.92 % | yes |
| sg13g2_buf_2 | fall_capacitance_range_min | 6.45 % | 10.30 % | yes |
| sg13g2_buf_2 | fall_capacitance_range_max | 4.88 % | 11.83 % | yes |
| sg13g2_buf_2 | leakage_power | 5.75 % | 5.40 % | yes |
| sg13g2_buf_2 | cell_leakage_power | 4.74 % | 4.76 % | yes |
| sg13g2_buf_8 | cell_rise | 5.80 % | 2.14 % | yes |
| sg13g2_buf_8 | cell_fall | 7.47 % | 2.22 % | yes |
| sg13g2_buf_8 | rise_transition | 1.84 % | 0.83 % | yes |
| sg13g2_buf_8 | fall_transition | 3.58 % | 1.68 % | yes |
| sg13g2_buf_8 | capacitance | 14.74 % | 6.61 % | yes |
| sg13g2_buf_8 | rise_capacitance | 14.51 % | 6.37 % | yes |
| sg13g2_buf_8 | fall_capacitance | 14.97 % | 6.86 % | yes |
| sg13g2_buf_8 | rise_capacitance_range_min | 13.72 % | 7.80 % | yes |
| sg13g2_buf_8 | rise_capacitance_range_max | 13.74 % | 7.23 % | yes |
| sg13g2_buf_8 | fall_capacitance_range_min | 14.25 % | 7.84 % | yes |
| sg13g2_buf_8 | fall_capacitance_range_max | 14.05 % | 7.86 % | yes |
| sg13g2_buf_8 | leakage_power | 5.77 % | 5.32 % | yes |
| sg13g2_buf_8 | cell_leakage_power | 4.51 % | 4.57 % | yes |
| sg13g2_nand2_2 | cell_rise | 2.64 % | 1.38 % | yes |
| sg13g2_nand2_2 | cell_fall | 2.10 % | 1.02 % | yes |
| sg13g2_nand2_2 | rise_transition | 1.20 % | 1.10 % | yes |
| sg13g2_nand2_2 | fall_transition | 2.00 % | 1.11 % | yes |
| sg13g2_nand2_2 | capacitance | 12.02 % | 8.47 % | yes |
| sg13g2_nand2_2 | rise_capacitance | 12.19 % | 8.14 % | yes |
| sg13g2_nand2_2 | fall_capacitance | 12.10 % | 8.82 % | yes |
| sg13g2_nand2_2 | rise_capacitance_range_min | 9.99 % | 10.41 % | yes |
| sg13g2_nand2_2 | rise_capacitance_range_max | 11.80 % | 8.13 % | yes |
| sg13g2_nand2_2 | fall_capacitance_range_min | 10.76 % | 11.15 % | yes |
| sg13g2_nand2_2 | fall_capacitance_range_max | 12.85 % | 7.07 % | yes |
| sg13g2_nand2_2 | leakage_power | 12.52 % | 11.85 % | yes |
| sg13g2_nand2_2 | cell_leakage_power | 4.92 % | 4.87 % | yes |
| sg13g2_nor2_1 | cell_rise | 0.39 % | 0.98 % | yes |
| sg13g2_nor2_1 | cell_fall | 0.94 % | 0.79 % | yes |
| sg13g2_nor2_1 | rise_transition | 0.65 % | 1.03 % | yes |
| sg13g2_nor2_1 | fall_transition | 1.02 % | 1.15 % | yes |
| sg13g2_nor2_1 | capacitance | 8.39 % | 6.27 % | yes |
| sg13g2_nor2_1 | rise_capacitance | 7.12 % | 6.13 % | yes |
| sg13g2_nor2_1 | fall_capacitance | 9.64 % | 6.62 % | yes |
| sg13g2_nor2_1 | rise_capacitance_range_min | 6.37 % | 9.28 % | yes |
| sg13g2_nor2_1 | rise_capacitance_range_max | 6.71 % | 6.11 % | yes |
| sg13g2_nor2_1 | fall_capacitance_range_min | 6.52 % | 7.33 % | yes |
| sg13g2_nor2_1 | fall_capacitance_range_max | 9.97 % | 6.79 % | yes |
| sg13g2_nor2_1 | leakage_power | 6.62 % | 6.62 % | yes |
| sg13g2_nor2_1 | cell_leakage_power | 4.69 % | 4.69 % | yes |
| sg13g2_a21oi_1 | cell_rise | 1.25 % | 0.88 % | yes |
| sg13g2_a21oi_1 | cell_fall | 1.25 % | 0.98 % | yes |
| sg13g2_a21oi_1 | rise_transition | 0.75 % | 0.85 % | yes |
| sg13g2_a21oi_1 | fall_transition | 1.16 % | 1.05 % | yes |
| sg13g2_a21oi_1 | capacitance | 8.18 % | 8.96 % | yes |
| sg13g2_a21oi_1 | rise_capacitance | 7.19 % | 8.53 % | yes |
| sg13g2_a21oi_1 | fall_capacitance | 9.16 % | 9.40 % | yes |
| sg13g2_a21oi_1 | rise_capacitance_range_min | 6.56 % | 11.02 % | yes |
| sg13g2_a21oi_1 | rise_capacitance_range_max | 6.63 % | 8.88 % | yes |
| sg13g2_a21oi_1 | fall_capacitance_range_min | 6.30 % | 10.40 % | yes |
| sg13g2_a21oi_1 | fall_capacitance_range_max | 9.57 % | 9.62 % | yes |
| sg13g2_a21oi_1 | leakage_power | 9.15 % | 9.15 % | yes |
| sg13g2_a21oi_1 | cell_leakage_power | 3.98 % | 3.98 % | yes |
| sg13g2_mux2_1 | cell_rise | 3.34 % | 13.57 % | NO |
| sg13g2_mux2_1 | cell_fall | 3.99 % | 16.71 % | NO |
| sg13g2_mux2_1 | rise_transition | 0.98 % | 0.91 % | yes |
| sg13g2_mux2_1 | fall_transition | 1.59 % | 1.41 % | yes |
| sg13g2_mux2_1 | capacitance | 11.88 % | 26.67 % | NO |
| sg13g2_mux2_1 | rise_capacitance | 12.11 % | 25.69 % | NO |
| sg13g2_mux2_1 | fall_capacitance | 11.65 % | 27.69 % | NO |
| sg13g2_mux2_1 | rise_capacitance_range_min | 12.86 % | 26.08 % | NO |
| sg13g2_mux2_1 | rise_capacitance_range_max | 10.66 % | 28.44 % | NO |
| sg13g2_mux2_1 | fall_capacitance_range_min | 10.93 % | 29.45 % | NO |
| sg13g2_mux2_1 | fall_capacitance_range_max | 13.10 % | 29.66 % | NO |
| sg13g2_mux2_1 | leakage_power | 6.22 % | 6.22 % | yes |
| sg13g2_mux2_1 | cell_leakage_power | 4.91 % | 4.91 % | yes |
| sg13g2_dlygate4sd3_1 | cell_rise | 1.99 % | 8.80 % | yes |
| sg13g2_dlygate4sd3_1 | cell_fall | 2.72 % | 8.59 % | yes |
| sg13g2_dlygate4sd3_1 | rise_transition | 0.65 % | 1.00 % | yes |
| sg13g2_dlygate4sd3_1 | fall_transition | 1.47 % | 1.56 % | yes |
| sg13g2_dlygate4sd3_1 | capacitance | 15.86 % | 24.70 % | yes |
| sg13g2_dlygate4sd3_1 | rise_capacitance | 16.12 % | 24.91 % | yes |
| sg13g2_dlygate4sd3_1 | fall_capacitance | 15.59 % | 24.49 % | yes |
| sg13g2_dlygate4sd3_1 | rise_capacitance_range_min | 16.48 % | 23.02 % | yes |
| sg13g2_dlygate4sd3_1 | rise_capacitance_range_max | 14.30 % | 29.13 % | NO |
| sg13g2_dlygate4sd3_1 | fall_capacitance_range_min | 15.77 % | 22.89 % | yes |
| sg13g2_dlygate4sd3_1 | fall_capacitance_range_max | 14.70 % | 26.93 % | NO |
| sg13g2_dlygate4sd3_1 | leakage_power | 2.95 % | 2.95 % | yes |
| sg13g2_dlygate4sd3_1 | cell_leakage_power | 2.88 % | 2.88 % | yes |

plain: on one side only: sg13g2_mux2_1 arc ->X A0 (OBRIN only); sg13g2_mux2_1 arc ->X A0 (OBRIN only); sg13g2_mux2_1 arc ->X A1 (OBRIN only); sg13g2_mux2_1 arc ->X A1 (OBRIN only)

extracted: on one side only: sg13g2_mux2_1 arc ->X A0 (OBRIN only); sg13g2_mux2_1 arc ->X A0 (OBRIN only); sg13g2_mux2_1 arc ->X A1 (OBRIN only); sg13g2_mux2_1 arc ->X A1 (OBRIN only)

## slow (sg13g2_stdcell_slow_1p08V_125C)

Worst median |rel| per cell and table type (over arcs, states and pins); the extracted timing tables gated at 10 %, the rest at 25 %:

| cell | table | plain | extracted | extracted passes |
|---|---|---|---|---|
| sg13g2_inv_1 | cell_rise | 0.73 % | 0.75 % | yes |
| sg13g2_inv_1 | cell_fall | 0.75 % | 0.63 % | yes |
| sg13g2_inv_1 | rise_transition | 0.63 % | 1.06 % | yes |
| sg13g2_inv_1 | fall_transition | 0.73 % | 0.99 % | yes |
| sg13g2_inv_1 | capacitance | 4.21 % | 9.03 % | yes |
| sg13g2_inv_1 | rise_capacitance | 4.25 % | 8.70 % | yes |
| sg13g2_inv_1 | fall_capacitance | 4.17 % | 9.38 % | yes |
| sg13g2_inv_1 | rise_capacitance_range_min | 3.01 % | 11.60 % | yes |
| sg13g2_inv_1 | rise_capacitance_range_max | 3.61 % | 8.27 % | yes |
| sg13g2_inv_1 | fall_capacitance_range_min | 3.82 % | 10.82 % | yes |
| sg13g2_inv_1 | fall_capacitance_range_max | 3.69 % | 8.29 % | yes |
| sg13g2_inv_1 | leakage_power | 1.72 % | 1.72 % | yes |
| sg13g2_inv_1 | cell_leakage_power | 0.77 % | 0.77 % | yes |
| sg13g2_inv_4 | cell_rise | 1.60 % | 0.50 % | yes |
| sg13g2_inv_4 | cell_fall | 1.82 % | 0.83 % | yes |
| sg13g2_inv_4 | rise_transition | 0.84 % | 0.78 % | yes |
| sg13g2_inv_4 | fall_transition | 1.17 % | 1.04 % | yes |
| sg13g2_inv_4 | capacitance | 16.37 % | 8.39 % | yes |
| sg13g2_inv_4 | rise_capacitance | 16.06 % | 8.10 % | yes |
| sg13g2_inv_4 | fall_capacitance | 16.70 % | 8.70 % | yes |
| sg13g2_inv_4 | rise_capacitance_range_min | 10.99 % | 12.93 % | yes |
| sg13g2_inv_4 | rise_capacitance_range_max | 17.05 % | 6.65 % | yes |
| sg13g2_inv_4 | fall_capacitance_range_min | 13.39 % | 11.32 % | yes |
| sg13g2_inv_4 | fall_capacitance_range_max | 18.72 % | 5.60 % | yes |
| sg13g2_inv_4 | leakage_power | 1.81 % | 1.72 % | yes |
| sg13g2_inv_4 | cell_leakage_power | 0.77 % | 0.76 % | yes |
| sg13g2_buf_2 | cell_rise | 3.37 % | 5.13 % | yes |
| sg13g2_buf_2 | cell_fall | 3.98 % | 5.46 % | yes |
| sg13g2_buf_2 | rise_transition | 1.24 % | 0.77 % | yes |
| sg13g2_buf_2 | fall_transition | 1.26 % | 0.75 % | yes |
| sg13g2_buf_2 | capacitance | 7.09 % | 9.98 % | yes |
| sg13g2_buf_2 | rise_capacitance | 7.04 % | 9.63 % | yes |
| sg13g2_buf_2 | fall_capacitance | 7.15 % | 10.34 % | yes |
| sg13g2_buf_2 | rise_capacitance_range_min | 6.68 % | 10.57 % | yes |
| sg13g2_buf_2 | rise_capacitance_range_max | 5.86 % | 10.93 % | yes |
| sg13g2_buf_2 | fall_capacitance_range_min | 7.01 % | 10.79 % | yes |
| sg13g2_buf_2 | fall_capacitance_range_max | 6.02 % | 11.50 % | yes |
| sg13g2_buf_2 | leakage_power | 1.03 % | 1.01 % | yes |
| sg13g2_buf_2 | cell_leakage_power | 0.80 % | 0.79 % | yes |
| sg13g2_buf_8 | cell_rise | 5.83 % | 2.29 % | yes |
| sg13g2_buf_8 | cell_fall | 7.01 % | 2.36 % | yes |
| sg13g2_buf_8 | rise_transition | 1.60 % | 0.70 % | yes |
| sg13g2_buf_8 | fall_transition | 2.78 % | 1.21 % | yes |
| sg13g2_buf_8 | capacitance | 15.61 % | 6.97 % | yes |
| sg13g2_buf_8 | rise_capacitance | 15.28 % | 6.77 % | yes |
| sg13g2_buf_8 | fall_capacitance | 15.94 % | 7.18 % | yes |
| sg13g2_buf_8 | rise_capacitance_range_min | 14.42 % | 8.33 % | yes |
| sg13g2_buf_8 | rise_capacitance_range_max | 14.69 % | 7.34 % | yes |
| sg13g2_buf_8 | fall_capacitance_range_min | 15.08 % | 8.46 % | yes |
| sg13g2_buf_8 | fall_capacitance_range_max | 15.46 % | 7.61 % | yes |
| sg13g2_buf_8 | leakage_power | 1.05 % | 1.02 % | yes |
| sg13g2_buf_8 | cell_leakage_power | 0.77 % | 0.76 % | yes |
| sg13g2_nand2_2 | cell_rise | 1.54 % | 0.72 % | yes |
| sg13g2_nand2_2 | cell_fall | 1.57 % | 0.64 % | yes |
| sg13g2_nand2_2 | rise_transition | 0.86 % | 0.95 % | yes |
| sg13g2_nand2_2 | fall_transition | 1.44 % | 0.92 % | yes |
| sg13g2_nand2_2 | capacitance | 13.00 % | 8.45 % | yes |
| sg13g2_nand2_2 | rise_capacitance | 12.75 % | 8.19 % | yes |
| sg13g2_nand2_2 | fall_capacitance | 13.26 % | 8.72 % | yes |
| sg13g2_nand2_2 | rise_capacitance_range_min | 10.47 % | 11.58 % | yes |
| sg13g2_nand2_2 | rise_capacitance_range_max | 12.67 % | 8.17 % | yes |
| sg13g2_nand2_2 | fall_capacitance_range_min | 11.21 % | 12.70 % | yes |
| sg13g2_nand2_2 | fall_capacitance_range_max | 13.94 % | 7.19 % | yes |
| sg13g2_nand2_2 | leakage_power | 3.91 % | 3.56 % | yes |
| sg13g2_nand2_2 | cell_leakage_power | 1.02 % | 1.01 % | yes |
| sg13g2_nor2_1 | cell_rise | 0.33 % | 0.52 % | yes |
| sg13g2_nor2_1 | cell_fall | 0.66 % | 0.68 % | yes |
| sg13g2_nor2_1 | rise_transition | 0.42 % | 0.80 % | yes |
| sg13g2_nor2_1 | fall_transition | 0.90 % | 0.92 % | yes |
| sg13g2_nor2_1 | capacitance | 8.52 % | 6.18 % | yes |
| sg13g2_nor2_1 | rise_capacitance | 7.75 % | 6.14 % | yes |
| sg13g2_nor2_1 | fall_capacitance | 9.29 % | 6.56 % | yes |
| sg13g2_nor2_1 | rise_capacitance_range_min | 6.35 % | 10.15 % | yes |
| sg13g2_nor2_1 | rise_capacitance_range_max | 7.49 % | 6.08 % | yes |
| sg13g2_nor2_1 | fall_capacitance_range_min | 6.78 % | 7.71 % | yes |
| sg13g2_nor2_1 | fall_capacitance_range_max | 10.11 % | 6.69 % | yes |
| sg13g2_nor2_1 | leakage_power | 1.63 % | 1.73 % | yes |
| sg13g2_nor2_1 | cell_leakage_power | 0.75 % | 0.77 % | yes |
| sg13g2_a21oi_1 | cell_rise | 0.50 % | 0.38 % | yes |
| sg13g2_a21oi_1 | cell_fall | 0.71 % | 0.57 % | yes |
| sg13g2_a21oi_1 | rise_transition | 0.62 % | 0.67 % | yes |
| sg13g2_a21oi_1 | fall_transition | 0.85 % | 0.84 % | yes |
| sg13g2_a21oi_1 | capacitance | 8.46 % | 8.97 % | yes |
| sg13g2_a21oi_1 | rise_capacitance | 7.79 % | 8.52 % | yes |
| sg13g2_a21oi_1 | fall_capacitance | 9.13 % | 9.44 % | yes |
| sg13g2_a21oi_1 | rise_capacitance_range_min | 6.68 % | 11.82 % | yes |
| sg13g2_a21oi_1 | rise_capacitance_range_max | 7.34 % | 8.78 % | yes |
| sg13g2_a21oi_1 | fall_capacitance_range_min | 6.60 % | 10.81 % | yes |
| sg13g2_a21oi_1 | fall_capacitance_range_max | 9.91 % | 9.53 % | yes |
| sg13g2_a21oi_1 | leakage_power | 2.28 % | 2.47 % | yes |
| sg13g2_a21oi_1 | cell_leakage_power | 0.81 % | 0.84 % | yes |
| sg13g2_mux2_1 | cell_rise | 4.12 % | 15.08 % | NO |
| sg13g2_mux2_1 | cell_fall | 5.43 % | 18.31 % | NO |
| sg13g2_mux2_1 | rise_transition | 0.89 % | 0.82 % | yes |
| sg13g2_mux2_1 | fall_transition | 1.23 % | 1.52 % | yes |
| sg13g2_mux2_1 | capacitance | 12.35 % | 28.16 % | NO |
| sg13g2_mux2_1 | rise_capacitance | 12.19 % | 27.67 % | NO |
| sg13g2_mux2_1 | fall_capacitance | 12.52 % | 28.66 % | NO |
| sg13g2_mux2_1 | rise_capacitance_range_min | 13.07 % | 27.63 % | NO |
| sg13g2_mux2_1 | rise_capacitance_range_max | 10.96 % | 30.62 % | NO |
| sg13g2_mux2_1 | fall_capacitance_range_min | 12.90 % | 28.78 % | NO |
| sg13g2_mux2_1 | fall_capacitance_range_max | 11.79 % | 30.47 % | NO |
| sg13g2_mux2_1 | leakage_power | 1.27 % | 1.33 % | yes |
| sg13g2_mux2_1 | cell_leakage_power | 0.91 % | 0.93 % | yes |
| sg13g2_dlygate4sd3_1 | cell_rise | 2.00 % | 9.74 % | yes |
| sg13g2_dlygate4sd3_1 | cell_fall | 2.27 % | 9.92 % | yes |
| sg13g2_dlygate4sd3_1 | rise_transition | 0.54 % | 1.31 % | yes |
| sg13g2_dlygate4sd3_1 | fall_transition | 1.02 % | 1.87 % | yes |
| sg13g2_dlygate4sd3_1 | capacitance | 16.79 % | 25.29 % | NO |
| sg13g2_dlygate4sd3_1 | rise_capacitance | 17.03 % | 25.35 % | NO |
| sg13g2_dlygate4sd3_1 | fall_capacitance | 16.56 % | 25.23 % | NO |
| sg13g2_dlygate4sd3_1 | rise_capacitance_range_min | 17.21 % | 23.82 % | yes |
| sg13g2_dlygate4sd3_1 | rise_capacitance_range_max | 15.79 % | 28.69 % | NO |
| sg13g2_dlygate4sd3_1 | fall_capacitance_range_min | 16.76 % | 23.66 % | yes |
| sg13g2_dlygate4sd3_1 | fall_capacitance_range_max | 15.83 % | 27.51 % | NO |
| sg13g2_dlygate4sd3_1 | leakage_power | 0.55 % | 0.55 % | yes |
| sg13g2_dlygate4sd3_1 | cell_leakage_power | 0.52 % | 0.52 % | yes |

plain: on one side only: sg13g2_mux2_1 arc ->X A0 (OBRIN only); sg13g2_mux2_1 arc ->X A0 (OBRIN only); sg13g2_mux2_1 arc ->X A1 (OBRIN only); sg13g2_mux2_1 arc ->X A1 (OBRIN only)

extracted: on one side only: sg13g2_mux2_1 arc ->X A0 (OBRIN only); sg13g2_mux2_1 arc ->X A0 (OBRIN only); sg13g2_mux2_1 arc ->X A1 (OBRIN only); sg13g2_mux2_1 arc ->X A1 (OBRIN only)

## fast (sg13g2_stdcell_fast_1p32V_m40C)

Worst median |rel| per cell and table type (over arcs, states and pins); the extracted timing tables gated at 10 %, the rest at 25 %:

| cell | table | plain | extracted | extracted passes |
|---|---|---|---|---|
| sg13g2_inv_1 | cell_rise | 1.77 % | 1.50 % | yes |
| sg13g2_inv_1 | cell_fall | 1.18 % | 0.99 % | yes |
| sg13g2_inv_1 | rise_transition | 1.04 % | 1.09 % | yes |
| sg13g2_inv_1 | fall_transition | 1.09 % | 0.95 % | yes |
| sg13g2_inv_1 | capacitance | 2.84 % | 8.94 % | yes |
| sg13g2_inv_1 | rise_capacitance | 3.06 % | 8.55 % | yes |
| sg13g2_inv_1 | fall_capacitance | 2.60 % | 9.34 % | yes |
| sg13g2_inv_1 | rise_capacitance_range_min | 2.63 % | 9.88 % | yes |
| sg13g2_inv_1 | rise_capacitance_range_max | 3.07 % | 7.31 % | yes |
| sg13g2_inv_1 | fall_capacitance_range_min | 2.91 % | 9.67 % | yes |
| sg13g2_inv_1 | fall_capacitance_range_max | 2.32 % | 7.67 % | yes |
| sg13g2_inv_1 | leakage_power | 4.41 % | 4.41 % | yes |
| sg13g2_inv_1 | cell_leakage_power | 2.97 % | 2.97 % | yes |
| sg13g2_inv_4 | cell_rise | 2.77 % | 1.72 % | yes |
| sg13g2_inv_4 | cell_fall | 2.92 % | 1.81 % | yes |
| sg13g2_inv_4 | rise_transition | 1.72 % | 1.25 % | yes |
| sg13g2_inv_4 | fall_transition | 2.23 % | 1.98 % | yes |
| sg13g2_inv_4 | capacitance | 14.08 % | 8.45 % | yes |
| sg13g2_inv_4 | rise_capacitance | 13.98 % | 8.08 % | yes |
| sg13g2_inv_4 | fall_capacitance | 14.19 % | 8.83 % | yes |
| sg13g2_inv_4 | rise_capacitance_range_min | 11.78 % | 9.55 % | yes |
| sg13g2_inv_4 | rise_capacitance_range_max | 15.55 % | 6.11 % | yes |
| sg13g2_inv_4 | fall_capacitance_range_min | 12.99 % | 9.13 % | yes |
| sg13g2_inv_4 | fall_capacitance_range_max | 16.89 % | 5.15 % | yes |
| sg13g2_inv_4 | leakage_power | 6.18 % | 4.41 % | yes |
| sg13g2_inv_4 | cell_leakage_power | 2.45 % | 2.94 % | yes |
| sg13g2_buf_2 | cell_rise | 3.69 % | 4.78 % | yes |
| sg13g2_buf_2 | cell_fall | 4.26 % | 5.42 % | yes |
| sg13g2_buf_2 | rise_transition | 2.05 % | 1.57 % | yes |
| sg13g2_buf_2 | fall_transition | 2.17 % | 1.35 % | yes |
| sg13g2_buf_2 | capacitance | 6.09 % | 9.28 % | yes |
| sg13g2_buf_2 | rise_capacitance | 6.20 % | 8.86 % | yes |
| sg13g2_buf_2 | fall_capacitance | 5.97 % | 9.70 % | yes |
| sg13g2_buf_2 | rise_capacitance_range_min | 5.97 % | 9.42 % | yes |
| sg13g2_buf_2 | rise_capacitance_range_max | 4.86 % | 10.61 % | yes |
| sg13g2_buf_2 | fall_capacitance_range_min | 6.11 % | 9.74 % | yes |
| sg13g2_buf_2 | fall_capacitance_range_max | 3.81 % | 12.13 % | yes |
| sg13g2_buf_2 | leakage_power | 4.23 % | 3.59 % | yes |
| sg13g2_buf_2 | cell_leakage_power | 2.86 % | 3.09 % | yes |
| sg13g2_buf_8 | cell_rise | 5.91 % | 1.95 % | yes |
| sg13g2_buf_8 | cell_fall | 7.47 % | 1.97 % | yes |
| sg13g2_buf_8 | rise_transition | 2.40 % | 1.37 % | yes |
| sg13g2_buf_8 | fall_transition | 4.29 % | 2.55 % | yes |
| sg13g2_buf_8 | capacitance | 14.01 % | 6.16 % | yes |
| sg13g2_buf_8 | rise_capacitance | 13.89 % | 5.89 % | yes |
| sg13g2_buf_8 | fall_capacitance | 14.13 % | 6.43 % | yes |
| sg13g2_buf_8 | rise_capacitance_range_min | 13.05 % | 7.22 % | yes |
| sg13g2_buf_8 | rise_capacitance_range_max | 13.19 % | 6.81 % | yes |
| sg13g2_buf_8 | fall_capacitance_range_min | 13.48 % | 7.38 % | yes |
| sg13g2_buf_8 | fall_capacitance_range_max | 12.99 % | 7.75 % | yes |
| sg13g2_buf_8 | leakage_power | 4.03 % | 3.46 % | yes |
| sg13g2_buf_8 | cell_leakage_power | 2.41 % | 2.94 % | yes |
| sg13g2_nand2_2 | cell_rise | 2.67 % | 1.60 % | yes |
| sg13g2_nand2_2 | cell_fall | 2.40 % | 1.57 % | yes |
| sg13g2_nand2_2 | rise_transition | 1.74 % | 1.17 % | yes |
| sg13g2_nand2_2 | fall_transition | 2.36 % | 1.87 % | yes |
| sg13g2_nand2_2 | capacitance | 11.16 % | 8.63 % | yes |
| sg13g2_nand2_2 | rise_capacitance | 11.57 % | 8.11 % | yes |
| sg13g2_nand2_2 | fall_capacitance | 10.77 % | 9.16 % | yes |
| sg13g2_nand2_2 | rise_capacitance_range_min | 9.35 % | 9.63 % | yes |
| sg13g2_nand2_2 | rise_capacitance_range_max | 11.30 % | 7.87 % | yes |
| sg13g2_nand2_2 | fall_capacitance_range_min | 10.12 % | 10.18 % | yes |
| sg13g2_nand2_2 | fall_capacitance_range_max | 12.35 % | 6.38 % | yes |
| sg13g2_nand2_2 | leakage_power | 8.84 % | 7.67 % | yes |
| sg13g2_nand2_2 | cell_leakage_power | 2.45 % | 2.63 % | yes |
| sg13g2_nor2_1 | cell_rise | 1.01 % | 0.76 % | yes |
| sg13g2_nor2_1 | cell_fall | 1.14 % | 1.09 % | yes |
| sg13g2_nor2_1 | rise_transition | 0.78 % | 1.03 % | yes |
| sg13g2_nor2_1 | fall_transition | 0.93 % | 1.03 % | yes |
| sg13g2_nor2_1 | capacitance | 7.90 % | 6.48 % | yes |
| sg13g2_nor2_1 | rise_capacitance | 6.45 % | 6.23 % | yes |
| sg13g2_nor2_1 | fall_capacitance | 9.29 % | 6.74 % | yes |
| sg13g2_nor2_1 | rise_capacitance_range_min | 6.30 % | 8.27 % | yes |
| sg13g2_nor2_1 | rise_capacitance_range_max | 6.41 % | 5.62 % | yes |
| sg13g2_nor2_1 | fall_capacitance_range_min | 6.22 % | 7.01 % | yes |
| sg13g2_nor2_1 | fall_capacitance_range_max | 8.57 % | 6.62 % | yes |
| sg13g2_nor2_1 | leakage_power | 4.41 % | 4.41 % | yes |
| sg13g2_nor2_1 | cell_leakage_power | 2.37 % | 2.37 % | yes |
| sg13g2_a21oi_1 | cell_rise | 1.36 % | 1.14 % | yes |
| sg13g2_a21oi_1 | cell_fall | 1.62 % | 1.37 % | yes |
| sg13g2_a21oi_1 | rise_transition | 0.99 % | 1.05 % | yes |
| sg13g2_a21oi_1 | fall_transition | 1.30 % | 1.26 % | yes |
| sg13g2_a21oi_1 | capacitance | 7.74 % | 9.08 % | yes |
| sg13g2_a21oi_1 | rise_capacitance | 6.66 % | 8.74 % | yes |
| sg13g2_a21oi_1 | fall_capacitance | 8.77 % | 9.44 % | yes |
| sg13g2_a21oi_1 | rise_capacitance_range_min | 6.41 % | 10.25 % | yes |
| sg13g2_a21oi_1 | rise_capacitance_range_max | 6.38 % | 8.15 % | yes |
| sg13g2_a21oi_1 | fall_capacitance_range_min | 6.04 % | 9.89 % | yes |
| sg13g2_a21oi_1 | fall_capacitance_range_max | 8.04 % | 9.42 % | yes |
| sg13g2_a21oi_1 | leakage_power | 6.04 % | 6.04 % | yes |
| sg13g2_a21oi_1 | cell_leakage_power | 1.90 % | 1.90 % | yes |
| sg13g2_mux2_1 | cell_rise | 2.61 % | 11.93 % | NO |
| sg13g2_mux2_1 | cell_fall | 4.04 % | 16.68 % | NO |
| sg13g2_mux2_1 | rise_transition | 1.03 % | 1.06 % | yes |
| sg13g2_mux2_1 | fall_transition | 2.01 % | 1.61 % | yes |
| sg13g2_mux2_1 | capacitance | 11.37 % | 25.30 % | NO |
| sg13g2_mux2_1 | rise_capacitance | 11.63 % | 24.35 % | yes |
| sg13g2_mux2_1 | fall_capacitance | 11.09 % | 26.27 % | NO |
| sg13g2_mux2_1 | rise_capacitance_range_min | 12.17 % | 25.03 % | NO |
| sg13g2_mux2_1 | rise_capacitance_range_max | 9.46 % | 27.18 % | NO |
| sg13g2_mux2_1 | fall_capacitance_range_min | 10.59 % | 27.71 % | NO |
| sg13g2_mux2_1 | fall_capacitance_range_max | 11.64 % | 28.86 % | NO |
| sg13g2_mux2_1 | leakage_power | 3.44 % | 3.44 % | yes |
| sg13g2_mux2_1 | cell_leakage_power | 2.62 % | 2.62 % | yes |
| sg13g2_dlygate4sd3_1 | cell_rise | 1.98 % | 8.74 % | yes |
| sg13g2_dlygate4sd3_1 | cell_fall | 2.53 % | 8.41 % | yes |
| sg13g2_dlygate4sd3_1 | rise_transition | 0.92 % | 0.83 % | yes |
| sg13g2_dlygate4sd3_1 | fall_transition | 1.90 % | 1.53 % | yes |
| sg13g2_dlygate4sd3_1 | capacitance | 14.99 % | 24.16 % | yes |
| sg13g2_dlygate4sd3_1 | rise_capacitance | 15.32 % | 24.47 % | yes |
| sg13g2_dlygate4sd3_1 | fall_capacitance | 14.66 % | 23.84 % | yes |
| sg13g2_dlygate4sd3_1 | rise_capacitance_range_min | 15.77 % | 22.24 % | yes |
| sg13g2_dlygate4sd3_1 | rise_capacitance_range_max | 13.30 % | 29.20 % | NO |
| sg13g2_dlygate4sd3_1 | fall_capacitance_range_min | 15.00 % | 22.11 % | yes |
| sg13g2_dlygate4sd3_1 | fall_capacitance_range_max | 13.56 % | 26.64 % | NO |
| sg13g2_dlygate4sd3_1 | leakage_power | 1.48 % | 1.48 % | yes |
| sg13g2_dlygate4sd3_1 | cell_leakage_power | 1.46 % | 1.46 % | yes |

plain: on one side only: sg13g2_mux2_1 arc ->X A0 (OBRIN only); sg13g2_mux2_1 arc ->X A0 (OBRIN only); sg13g2_mux2_1 arc ->X A1 (OBRIN only); sg13g2_mux2_1 arc ->X A1 (OBRIN only)

extracted: on one side only: sg13g2_mux2_1 arc ->X A0 (OBRIN only); sg13g2_mux2_1 arc ->X A0 (OBRIN only); sg13g2_mux2_1 arc ->X A1 (OBRIN only); sg13g2_mux2_1 arc ->X A1 (OBRIN only)

## Where each extracted pin's capacitance comes from (typ)

Each input pin measured in ngspice on five netlists of its cell (obrin/charz/pincap_origin.py): the kit's schematic; the extracted cell as characterised (Magic's capacitors, pre_layout=1); the same with pre_layout=0; Magic's devices alone with pre_layout 1 and 0. Full-swing charge over VDD (80 ps ramps, 3 fF on the output, side inputs in the pin's first sensitising state), fF; "pre_layout's part" is devices minus devices pl0 (the kit's gate overlap lov and C-V length dlq, which Magic's rules do not extract), "Magic's part" extracted minus devices; then Magic's capacitors on the pin by the node at their other end (static, fF), and the shipped Liberty's pin capacitance (charge to the delay threshold, a smaller measure than the full swing) for reference.

| cell | pin | schematic | extracted (used) | extracted pl0 | devices | devices pl0 | pre_layout's part | Magic's part | Magic to VSS / VDD / output / other inputs / internal | shipped |
|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | A | 3.749 | 4.182 | 3.095 | 3.749 | 2.662 | +1.087 | +0.433 | 0.178 / 0.110 / 0.072 / 0.000 / 0.000 | 2.867 |
| sg13g2_inv_4 | A | 12.661 | 16.565 | 12.217 | 14.996 | 10.648 | +4.348 | +1.569 | 0.353 / 0.273 / 0.471 / 0.000 / 0.000 | 11.221 |
| sg13g2_buf_2 | A | 3.300 | 3.995 | 3.035 | 3.300 | 2.341 | +0.959 | +0.695 | 0.108 / 0.065 / 0.000 / 0.000 / 0.261 | 2.619 |
| sg13g2_buf_8 | A | 9.690 | 12.448 | 9.186 | 11.247 | 7.986 | +3.261 | +1.201 | 0.238 / 0.186 / 0.001 / 0.000 / 0.388 | 8.566 |
| sg13g2_nand2_2 | A | 6.642 | 8.346 | 6.193 | 7.408 | 5.255 | +2.153 | +0.938 | 0.152 / 0.143 / 0.291 / 0.036 / 0.025 | 5.592 |
| sg13g2_nand2_2 | B | 6.492 | 7.938 | 5.822 | 7.223 | 5.107 | +2.116 | +0.714 | 0.169 / 0.124 / 0.130 / 0.036 / 0.073 | 5.713 |
| sg13g2_nor2_1 | A | 3.594 | 4.083 | 3.038 | 3.598 | 2.552 | +1.045 | +0.485 | 0.154 / 0.104 / 0.086 / 0.056 / 0.000 | 3.041 |
| sg13g2_nor2_1 | B | 3.749 | 4.263 | 3.176 | 3.749 | 2.662 | +1.087 | +0.514 | 0.141 / 0.068 / 0.124 / 0.056 / 0.000 | 2.919 |
| sg13g2_a21oi_1 | A1 | 3.588 | 4.134 | 3.091 | 3.590 | 2.546 | +1.044 | +0.544 | 0.077 / 0.059 / 0.098 / 0.155 / 0.040 | 3.014 |
| sg13g2_a21oi_1 | A2 | 3.492 | 3.986 | 2.963 | 3.495 | 2.471 | +1.024 | +0.491 | 0.174 / 0.069 / 0.004 / 0.123 / 0.074 | 3.049 |
| sg13g2_a21oi_1 | B1 | 3.749 | 4.334 | 3.247 | 3.749 | 2.662 | +1.087 | +0.585 | 0.144 / 0.067 / 0.169 / 0.032 / 0.004 | 2.878 |
| sg13g2_mux2_1 | A0 | 3.524 | 4.128 | 3.117 | 3.524 | 2.513 | +1.011 | +0.604 | 0.069 / 0.058 / 0.000 / 0.335 / 0.078 | 2.781 |
| sg13g2_mux2_1 | A1 | 3.524 | 5.145 | 4.134 | 3.524 | 2.513 | +1.011 | +1.621 | 0.103 / 0.067 / 0.000 / 0.358 / 0.613 | 2.885 |
| sg13g2_mux2_1 | S | 6.088 | 6.958 | 5.193 | 6.089 | 4.324 | +1.766 | +0.869 | 0.200 / 0.127 / 0.000 / 0.041 / 0.251 | 5.050 |
| sg13g2_dlygate4sd3_1 | A | 1.720 | 2.722 | 2.243 | 1.720 | 1.242 | +0.479 | +1.001 | 0.148 / 0.091 / 0.000 / 0.000 / 0.381 | 1.502 |

Made 2026-12-18 22:28 UTC at commit 525342a (with uncommitted changes) by `python -m obrin.charz.extracted --out reports/shipped_extracted.md`, on 8 cores at load 2.4, 5.3, 6.7 (1, 5, 15 min).
