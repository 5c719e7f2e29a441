# The cells extracted from the kit's layout against its shipped tables

Made 2026-12-18 14:04 UTC at commit f46ff75 by `python -m obrin.charz.extracted --out reports/shipped_extracted.md`, on 8 cores at load 0.4, 2.6, 4.5 (1, 5, 15 min). Wall time 10 s.

**Extracted cells within the gate at all 3 corners (every timing table's median within 10 %, pin capacitances and leakage within 25 %): 8 of 9 cells; missing: sg13g2_mux2_1 (rise_capacitance_range_max 27.22 % at typ, fall_capacitance_range_max 26.21 % at typ, rise_capacitance_range_max 26.43 % at slow, rise_capacitance 25.40 % at fast, rise_capacitance_range_max 27.01 % at fast, fall_capacitance_range_max 25.93 % at fast).**
The worst extracted timing table: 8.81 % (sg13g2_mux2_1 cell_fall at slow).

Each cell extracted from the kit's GDS by Magic with every parasitic capacitance and matched to the kit's CDL by netgen (obrin/kit/extract.py), characterised like the plain (schematic) cell: every arc and state on the same grid, driver-shaped input edges of the same netlist's buf_2. Each shipped library's conditions are its corner.

## typ (sg13g2_stdcell_typ_1p20V_25C)

Worst median |rel| per cell and table type (over arcs, states and pins); the extracted timing tables gated at 10 %, the rest at 25 %:

| cell | table | plain | extracted | extracted passes |
|---|---|---|---|---|
| sg13g2_inv_1 | cell_rise | 1.44 % | 1.89 % | yes |
| sg13g2_inv_1 | cell_fall | 1.33 % | 1.75 % | yes |
| sg13g2_inv_1 | rise_transition | 0.68 % | 0.85 % | yes |
| sg13g2_inv_1 | fall_transition | 0.88 % | 0.87 % | yes |
| sg13g2_inv_1 | capacitance | 3.56 % | 19.99 % | yes |
| sg13g2_inv_1 | rise_capacitance | 3.67 % | 21.90 % | yes |
| sg13g2_inv_1 | fall_capacitance | 3.45 % | 18.00 % | yes |
| sg13g2_inv_1 | rise_capacitance_range_min | 2.84 % | 18.40 % | yes |
| sg13g2_inv_1 | rise_capacitance_range_max | 3.07 % | 22.10 % | yes |
| sg13g2_inv_1 | fall_capacitance_range_min | 3.36 % | 16.24 % | yes |
| sg13g2_inv_1 | fall_capacitance_range_max | 2.81 % | 18.25 % | yes |
| sg13g2_inv_1 | leakage_power | 6.61 % | 13.91 % | yes |
| sg13g2_inv_1 | cell_leakage_power | 4.62 % | 7.94 % | yes |
| sg13g2_inv_4 | cell_rise | 2.71 % | 2.30 % | yes |
| sg13g2_inv_4 | cell_fall | 2.26 % | 2.19 % | yes |
| sg13g2_inv_4 | rise_transition | 1.13 % | 0.92 % | yes |
| sg13g2_inv_4 | fall_transition | 1.85 % | 1.48 % | yes |
| sg13g2_inv_4 | capacitance | 15.24 % | 21.20 % | yes |
| sg13g2_inv_4 | rise_capacitance | 15.01 % | 23.11 % | yes |
| sg13g2_inv_4 | fall_capacitance | 15.48 % | 19.21 % | yes |
| sg13g2_inv_4 | rise_capacitance_range_min | 11.60 % | 19.07 % | yes |
| sg13g2_inv_4 | rise_capacitance_range_max | 16.19 % | 23.80 % | yes |
| sg13g2_inv_4 | fall_capacitance_range_min | 13.17 % | 16.96 % | yes |
| sg13g2_inv_4 | fall_capacitance_range_max | 17.64 % | 20.67 % | yes |
| sg13g2_inv_4 | leakage_power | 7.60 % | 13.91 % | yes |
| sg13g2_inv_4 | cell_leakage_power | 4.52 % | 7.90 % | yes |
| sg13g2_buf_2 | cell_rise | 3.42 % | 1.59 % | yes |
| sg13g2_buf_2 | cell_fall | 4.51 % | 2.80 % | yes |
| sg13g2_buf_2 | rise_transition | 1.56 % | 1.14 % | yes |
| sg13g2_buf_2 | fall_transition | 1.99 % | 0.96 % | yes |
| sg13g2_buf_2 | capacitance | 6.56 % | 17.88 % | yes |
| sg13g2_buf_2 | rise_capacitance | 6.54 % | 19.90 % | yes |
| sg13g2_buf_2 | fall_capacitance | 6.57 % | 15.80 % | yes |
| sg13g2_buf_2 | rise_capacitance_range_min | 6.36 % | 19.49 % | yes |
| sg13g2_buf_2 | rise_capacitance_range_max | 5.16 % | 18.45 % | yes |
| sg13g2_buf_2 | fall_capacitance_range_min | 6.45 % | 16.15 % | yes |
| sg13g2_buf_2 | fall_capacitance_range_max | 4.88 % | 13.44 % | yes |
| sg13g2_buf_2 | leakage_power | 5.75 % | 9.91 % | yes |
| sg13g2_buf_2 | cell_leakage_power | 4.74 % | 8.09 % | yes |
| sg13g2_buf_8 | cell_rise | 5.80 % | 5.12 % | yes |
| sg13g2_buf_8 | cell_fall | 7.47 % | 7.30 % | yes |
| sg13g2_buf_8 | rise_transition | 1.84 % | 1.34 % | yes |
| sg13g2_buf_8 | fall_transition | 3.58 % | 2.70 % | yes |
| sg13g2_buf_8 | capacitance | 14.74 % | 22.11 % | yes |
| sg13g2_buf_8 | rise_capacitance | 14.51 % | 24.02 % | yes |
| sg13g2_buf_8 | fall_capacitance | 14.97 % | 20.15 % | yes |
| sg13g2_buf_8 | rise_capacitance_range_min | 13.72 % | 23.10 % | yes |
| sg13g2_buf_8 | rise_capacitance_range_max | 13.74 % | 23.14 % | yes |
| sg13g2_buf_8 | fall_capacitance_range_min | 14.25 % | 19.90 % | yes |
| sg13g2_buf_8 | fall_capacitance_range_max | 14.05 % | 18.58 % | yes |
| sg13g2_buf_8 | leakage_power | 5.77 % | 10.10 % | yes |
| sg13g2_buf_8 | cell_leakage_power | 4.51 % | 7.90 % | yes |
| sg13g2_nand2_2 | cell_rise | 2.64 % | 2.27 % | yes |
| sg13g2_nand2_2 | cell_fall | 2.10 % | 1.95 % | yes |
| sg13g2_nand2_2 | rise_transition | 1.20 % | 0.94 % | yes |
| sg13g2_nand2_2 | fall_transition | 2.00 % | 1.65 % | yes |
| sg13g2_nand2_2 | capacitance | 12.02 % | 22.62 % | yes |
| sg13g2_nand2_2 | rise_capacitance | 12.19 % | 24.60 % | yes |
| sg13g2_nand2_2 | fall_capacitance | 12.10 % | 20.46 % | yes |
| sg13g2_nand2_2 | rise_capacitance_range_min | 9.99 % | 22.07 % | yes |
| sg13g2_nand2_2 | rise_capacitance_range_max | 11.80 % | 23.21 % | yes |
| sg13g2_nand2_2 | fall_capacitance_range_min | 10.76 % | 19.18 % | yes |
| sg13g2_nand2_2 | fall_capacitance_range_max | 12.85 % | 20.33 % | yes |
| sg13g2_nand2_2 | leakage_power | 12.52 % | 18.94 % | yes |
| sg13g2_nand2_2 | cell_leakage_power | 4.92 % | 9.47 % | yes |
| sg13g2_nor2_1 | cell_rise | 0.39 % | 1.71 % | yes |
| sg13g2_nor2_1 | cell_fall | 0.94 % | 2.03 % | yes |
| sg13g2_nor2_1 | rise_transition | 0.65 % | 0.54 % | yes |
| sg13g2_nor2_1 | fall_transition | 1.02 % | 0.95 % | yes |
| sg13g2_nor2_1 | capacitance | 8.39 % | 22.47 % | yes |
| sg13g2_nor2_1 | rise_capacitance | 7.12 % | 23.26 % | yes |
| sg13g2_nor2_1 | fall_capacitance | 9.64 % | 21.69 % | yes |
| sg13g2_nor2_1 | rise_capacitance_range_min | 6.37 % | 21.71 % | yes |
| sg13g2_nor2_1 | rise_capacitance_range_max | 6.71 % | 22.92 % | yes |
| sg13g2_nor2_1 | fall_capacitance_range_min | 6.52 % | 18.45 % | yes |
| sg13g2_nor2_1 | fall_capacitance_range_max | 9.97 % | 22.83 % | yes |
| sg13g2_nor2_1 | leakage_power | 6.62 % | 13.92 % | yes |
| sg13g2_nor2_1 | cell_leakage_power | 4.69 % | 8.51 % | yes |
| sg13g2_a21oi_1 | cell_rise | 1.25 % | 2.44 % | yes |
| sg13g2_a21oi_1 | cell_fall | 1.25 % | 1.91 % | yes |
| sg13g2_a21oi_1 | rise_transition | 0.75 % | 0.98 % | yes |
| sg13g2_a21oi_1 | fall_transition | 1.16 % | 1.10 % | yes |
| sg13g2_a21oi_1 | capacitance | 8.18 % | 21.34 % | yes |
| sg13g2_a21oi_1 | rise_capacitance | 7.19 % | 22.34 % | yes |
| sg13g2_a21oi_1 | fall_capacitance | 9.16 % | 20.36 % | yes |
| sg13g2_a21oi_1 | rise_capacitance_range_min | 6.56 % | 21.01 % | yes |
| sg13g2_a21oi_1 | rise_capacitance_range_max | 6.63 % | 21.92 % | yes |
| sg13g2_a21oi_1 | fall_capacitance_range_min | 6.30 % | 16.89 % | yes |
| sg13g2_a21oi_1 | fall_capacitance_range_max | 9.57 % | 21.20 % | yes |
| sg13g2_a21oi_1 | leakage_power | 9.15 % | 16.30 % | yes |
| sg13g2_a21oi_1 | cell_leakage_power | 3.98 % | 8.54 % | yes |
| sg13g2_mux2_1 | cell_rise | 3.34 % | 5.54 % | yes |
| sg13g2_mux2_1 | cell_fall | 3.99 % | 6.00 % | yes |
| sg13g2_mux2_1 | rise_transition | 0.98 % | 0.46 % | yes |
| sg13g2_mux2_1 | fall_transition | 1.59 % | 1.34 % | yes |
| sg13g2_mux2_1 | capacitance | 11.88 % | 22.54 % | yes |
| sg13g2_mux2_1 | rise_capacitance | 12.11 % | 23.92 % | yes |
| sg13g2_mux2_1 | fall_capacitance | 11.65 % | 21.13 % | yes |
| sg13g2_mux2_1 | rise_capacitance_range_min | 12.86 % | 18.84 % | yes |
| sg13g2_mux2_1 | rise_capacitance_range_max | 10.66 % | 27.22 % | NO |
| sg13g2_mux2_1 | fall_capacitance_range_min | 10.93 % | 16.07 % | yes |
| sg13g2_mux2_1 | fall_capacitance_range_max | 13.10 % | 26.21 % | NO |
| sg13g2_mux2_1 | leakage_power | 6.22 % | 10.54 % | yes |
| sg13g2_mux2_1 | cell_leakage_power | 4.91 % | 8.86 % | yes |
| sg13g2_dlygate4sd3_1 | cell_rise | 1.99 % | 0.65 % | yes |
| sg13g2_dlygate4sd3_1 | cell_fall | 2.72 % | 0.27 % | yes |
| sg13g2_dlygate4sd3_1 | rise_transition | 0.65 % | 0.56 % | yes |
| sg13g2_dlygate4sd3_1 | fall_transition | 1.47 % | 1.18 % | yes |
| sg13g2_dlygate4sd3_1 | capacitance | 15.86 % | 0.93 % | yes |
| sg13g2_dlygate4sd3_1 | rise_capacitance | 16.12 % | 0.43 % | yes |
| sg13g2_dlygate4sd3_1 | fall_capacitance | 15.59 % | 1.42 % | yes |
| sg13g2_dlygate4sd3_1 | rise_capacitance_range_min | 16.48 % | 1.19 % | yes |
| sg13g2_dlygate4sd3_1 | rise_capacitance_range_max | 14.30 % | 4.33 % | yes |
| sg13g2_dlygate4sd3_1 | fall_capacitance_range_min | 15.77 % | 0.21 % | yes |
| sg13g2_dlygate4sd3_1 | fall_capacitance_range_max | 14.70 % | 3.56 % | yes |
| sg13g2_dlygate4sd3_1 | leakage_power | 2.95 % | 4.78 % | yes |
| sg13g2_dlygate4sd3_1 | cell_leakage_power | 2.88 % | 4.48 % | yes |

plain: on one side only: sg13g2_mux2_1 arc ->X A0 (OBRIN only); sg13g2_mux2_1 arc ->X A0 (OBRIN only); sg13g2_mux2_1 arc ->X A1 (OBRIN only); sg13g2_mux2_1 arc ->X A1 (OBRIN only)

extracted: on one side only: sg13g2_mux2_1 arc ->X A0 (OBRIN only); sg13g2_mux2_1 arc ->X A0 (OBRIN only); sg13g2_mux2_1 arc ->X A1 (OBRIN only); sg13g2_mux2_1 arc ->X A1 (OBRIN only)

## slow (sg13g2_stdcell_slow_1p08V_125C)

Worst median |rel| per cell and table type (over arcs, states and pins); the extracted timing tables gated at 10 %, the rest at 25 %:

| cell | table | plain | extracted | extracted passes |
|---|---|---|---|---|
| sg13g2_inv_1 | cell_rise | 0.80 % | 0.95 % | yes |
| sg13g2_inv_1 | cell_fall | 0.82 % | 1.16 % | yes |
| sg13g2_inv_1 | rise_transition | 0.63 % | 0.78 % | yes |
| sg13g2_inv_1 | fall_transition | 0.73 % | 0.83 % | yes |
| sg13g2_inv_1 | capacitance | 4.21 % | 19.26 % | yes |
| sg13g2_inv_1 | rise_capacitance | 4.25 % | 21.17 % | yes |
| sg13g2_inv_1 | fall_capacitance | 4.18 % | 17.27 % | yes |
| sg13g2_inv_1 | rise_capacitance_range_min | 3.04 % | 16.87 % | yes |
| sg13g2_inv_1 | rise_capacitance_range_max | 3.61 % | 21.37 % | yes |
| sg13g2_inv_1 | fall_capacitance_range_min | 3.82 % | 14.91 % | yes |
| sg13g2_inv_1 | fall_capacitance_range_max | 3.69 % | 17.67 % | yes |
| sg13g2_inv_1 | leakage_power | 1.72 % | 2.49 % | yes |
| sg13g2_inv_1 | cell_leakage_power | 0.77 % | 1.00 % | yes |
| sg13g2_inv_4 | cell_rise | 1.61 % | 1.15 % | yes |
| sg13g2_inv_4 | cell_fall | 1.82 % | 1.58 % | yes |
| sg13g2_inv_4 | rise_transition | 0.84 % | 0.65 % | yes |
| sg13g2_inv_4 | fall_transition | 1.17 % | 1.12 % | yes |
| sg13g2_inv_4 | capacitance | 16.37 % | 20.54 % | yes |
| sg13g2_inv_4 | rise_capacitance | 16.06 % | 22.45 % | yes |
| sg13g2_inv_4 | fall_capacitance | 16.70 % | 18.55 % | yes |
| sg13g2_inv_4 | rise_capacitance_range_min | 11.01 % | 16.68 % | yes |
| sg13g2_inv_4 | rise_capacitance_range_max | 17.05 % | 23.13 % | yes |
| sg13g2_inv_4 | fall_capacitance_range_min | 13.40 % | 15.33 % | yes |
| sg13g2_inv_4 | fall_capacitance_range_max | 18.72 % | 20.14 % | yes |
| sg13g2_inv_4 | leakage_power | 1.81 % | 2.50 % | yes |
| sg13g2_inv_4 | cell_leakage_power | 0.77 % | 0.99 % | yes |
| sg13g2_buf_2 | cell_rise | 3.37 % | 1.29 % | yes |
| sg13g2_buf_2 | cell_fall | 3.98 % | 1.77 % | yes |
| sg13g2_buf_2 | rise_transition | 1.24 % | 0.78 % | yes |
| sg13g2_buf_2 | fall_transition | 1.26 % | 0.67 % | yes |
| sg13g2_buf_2 | capacitance | 7.09 % | 17.12 % | yes |
| sg13g2_buf_2 | rise_capacitance | 7.04 % | 19.09 % | yes |
| sg13g2_buf_2 | fall_capacitance | 7.15 % | 15.06 % | yes |
| sg13g2_buf_2 | rise_capacitance_range_min | 6.71 % | 18.50 % | yes |
| sg13g2_buf_2 | rise_capacitance_range_max | 5.86 % | 17.92 % | yes |
| sg13g2_buf_2 | fall_capacitance_range_min | 7.03 % | 15.26 % | yes |
| sg13g2_buf_2 | fall_capacitance_range_max | 6.02 % | 13.36 % | yes |
| sg13g2_buf_2 | leakage_power | 1.03 % | 1.35 % | yes |
| sg13g2_buf_2 | cell_leakage_power | 0.80 % | 1.03 % | yes |
| sg13g2_buf_8 | cell_rise | 5.83 % | 4.29 % | yes |
| sg13g2_buf_8 | cell_fall | 7.01 % | 5.95 % | yes |
| sg13g2_buf_8 | rise_transition | 1.60 % | 1.00 % | yes |
| sg13g2_buf_8 | fall_transition | 2.78 % | 1.69 % | yes |
| sg13g2_buf_8 | capacitance | 15.61 % | 21.38 % | yes |
| sg13g2_buf_8 | rise_capacitance | 15.28 % | 23.23 % | yes |
| sg13g2_buf_8 | fall_capacitance | 15.94 % | 19.47 % | yes |
| sg13g2_buf_8 | rise_capacitance_range_min | 14.44 % | 22.23 % | yes |
| sg13g2_buf_8 | rise_capacitance_range_max | 14.69 % | 22.60 % | yes |
| sg13g2_buf_8 | fall_capacitance_range_min | 15.09 % | 18.98 % | yes |
| sg13g2_buf_8 | fall_capacitance_range_max | 15.46 % | 18.44 % | yes |
| sg13g2_buf_8 | leakage_power | 1.05 % | 1.40 % | yes |
| sg13g2_buf_8 | cell_leakage_power | 0.77 % | 0.99 % | yes |
| sg13g2_nand2_2 | cell_rise | 1.54 % | 1.23 % | yes |
| sg13g2_nand2_2 | cell_fall | 1.59 % | 1.30 % | yes |
| sg13g2_nand2_2 | rise_transition | 0.86 % | 0.63 % | yes |
| sg13g2_nand2_2 | fall_transition | 1.44 % | 1.11 % | yes |
| sg13g2_nand2_2 | capacitance | 13.00 % | 21.98 % | yes |
| sg13g2_nand2_2 | rise_capacitance | 12.76 % | 23.93 % | yes |
| sg13g2_nand2_2 | fall_capacitance | 13.26 % | 19.88 % | yes |
| sg13g2_nand2_2 | rise_capacitance_range_min | 10.48 % | 20.99 % | yes |
| sg13g2_nand2_2 | rise_capacitance_range_max | 12.67 % | 22.48 % | yes |
| sg13g2_nand2_2 | fall_capacitance_range_min | 11.21 % | 18.05 % | yes |
| sg13g2_nand2_2 | fall_capacitance_range_max | 13.94 % | 19.90 % | yes |
| sg13g2_nand2_2 | leakage_power | 3.91 % | 8.02 % | yes |
| sg13g2_nand2_2 | cell_leakage_power | 1.02 % | 1.40 % | yes |
| sg13g2_nor2_1 | cell_rise | 0.33 % | 1.01 % | yes |
| sg13g2_nor2_1 | cell_fall | 0.66 % | 1.59 % | yes |
| sg13g2_nor2_1 | rise_transition | 0.42 % | 0.44 % | yes |
| sg13g2_nor2_1 | fall_transition | 0.90 % | 0.77 % | yes |
| sg13g2_nor2_1 | capacitance | 8.52 % | 21.31 % | yes |
| sg13g2_nor2_1 | rise_capacitance | 7.75 % | 22.60 % | yes |
| sg13g2_nor2_1 | fall_capacitance | 9.29 % | 20.02 % | yes |
| sg13g2_nor2_1 | rise_capacitance_range_min | 6.37 % | 20.67 % | yes |
| sg13g2_nor2_1 | rise_capacitance_range_max | 7.49 % | 22.56 % | yes |
| sg13g2_nor2_1 | fall_capacitance_range_min | 6.78 % | 17.49 % | yes |
| sg13g2_nor2_1 | fall_capacitance_range_max | 10.11 % | 21.58 % | yes |
| sg13g2_nor2_1 | leakage_power | 1.63 % | 2.50 % | yes |
| sg13g2_nor2_1 | cell_leakage_power | 0.75 % | 1.03 % | yes |
| sg13g2_a21oi_1 | cell_rise | 0.51 % | 1.75 % | yes |
| sg13g2_a21oi_1 | cell_fall | 0.75 % | 1.32 % | yes |
| sg13g2_a21oi_1 | rise_transition | 0.62 % | 0.70 % | yes |
| sg13g2_a21oi_1 | fall_transition | 0.85 % | 0.87 % | yes |
| sg13g2_a21oi_1 | capacitance | 8.46 % | 20.26 % | yes |
| sg13g2_a21oi_1 | rise_capacitance | 7.79 % | 21.62 % | yes |
| sg13g2_a21oi_1 | fall_capacitance | 9.13 % | 18.88 % | yes |
| sg13g2_a21oi_1 | rise_capacitance_range_min | 6.70 % | 19.99 % | yes |
| sg13g2_a21oi_1 | rise_capacitance_range_max | 7.34 % | 21.32 % | yes |
| sg13g2_a21oi_1 | fall_capacitance_range_min | 6.60 % | 15.87 % | yes |
| sg13g2_a21oi_1 | fall_capacitance_range_max | 9.91 % | 20.15 % | yes |
| sg13g2_a21oi_1 | leakage_power | 2.28 % | 3.84 % | yes |
| sg13g2_a21oi_1 | cell_leakage_power | 0.81 % | 1.23 % | yes |
| sg13g2_mux2_1 | cell_rise | 4.12 % | 6.41 % | yes |
| sg13g2_mux2_1 | cell_fall | 5.43 % | 8.81 % | yes |
| sg13g2_mux2_1 | rise_transition | 0.89 % | 0.41 % | yes |
| sg13g2_mux2_1 | fall_transition | 1.23 % | 0.79 % | yes |
| sg13g2_mux2_1 | capacitance | 12.36 % | 20.47 % | yes |
| sg13g2_mux2_1 | rise_capacitance | 12.19 % | 22.19 % | yes |
| sg13g2_mux2_1 | fall_capacitance | 12.52 % | 18.70 % | yes |
| sg13g2_mux2_1 | rise_capacitance_range_min | 13.11 % | 17.46 % | yes |
| sg13g2_mux2_1 | rise_capacitance_range_max | 10.96 % | 26.43 % | NO |
| sg13g2_mux2_1 | fall_capacitance_range_min | 12.94 % | 14.75 % | yes |
| sg13g2_mux2_1 | fall_capacitance_range_max | 11.79 % | 24.06 % | yes |
| sg13g2_mux2_1 | leakage_power | 1.27 % | 1.71 % | yes |
| sg13g2_mux2_1 | cell_leakage_power | 0.91 % | 1.23 % | yes |
| sg13g2_dlygate4sd3_1 | cell_rise | 2.00 % | 1.39 % | yes |
| sg13g2_dlygate4sd3_1 | cell_fall | 2.27 % | 1.08 % | yes |
| sg13g2_dlygate4sd3_1 | rise_transition | 0.54 % | 0.42 % | yes |
| sg13g2_dlygate4sd3_1 | fall_transition | 1.02 % | 0.73 % | yes |
| sg13g2_dlygate4sd3_1 | capacitance | 16.79 % | 2.16 % | yes |
| sg13g2_dlygate4sd3_1 | rise_capacitance | 17.03 % | 1.48 % | yes |
| sg13g2_dlygate4sd3_1 | fall_capacitance | 16.56 % | 2.84 % | yes |
| sg13g2_dlygate4sd3_1 | rise_capacitance_range_min | 17.22 % | 0.19 % | yes |
| sg13g2_dlygate4sd3_1 | rise_capacitance_range_max | 15.79 % | 4.46 % | yes |
| sg13g2_dlygate4sd3_1 | fall_capacitance_range_min | 16.79 % | 1.61 % | yes |
| sg13g2_dlygate4sd3_1 | fall_capacitance_range_max | 15.83 % | 4.85 % | yes |
| sg13g2_dlygate4sd3_1 | leakage_power | 0.55 % | 0.69 % | yes |
| sg13g2_dlygate4sd3_1 | cell_leakage_power | 0.52 % | 0.63 % | yes |

plain: on one side only: sg13g2_mux2_1 arc ->X A0 (OBRIN only); sg13g2_mux2_1 arc ->X A0 (OBRIN only); sg13g2_mux2_1 arc ->X A1 (OBRIN only); sg13g2_mux2_1 arc ->X A1 (OBRIN only)

extracted: on one side only: sg13g2_mux2_1 arc ->X A0 (OBRIN only); sg13g2_mux2_1 arc ->X A0 (OBRIN only); sg13g2_mux2_1 arc ->X A1 (OBRIN only); sg13g2_mux2_1 arc ->X A1 (OBRIN only)

## fast (sg13g2_stdcell_fast_1p32V_m40C)

Worst median |rel| per cell and table type (over arcs, states and pins); the extracted timing tables gated at 10 %, the rest at 25 %:

| cell | table | plain | extracted | extracted passes |
|---|---|---|---|---|
| sg13g2_inv_1 | cell_rise | 1.77 % | 1.90 % | yes |
| sg13g2_inv_1 | cell_fall | 1.18 % | 1.68 % | yes |
| sg13g2_inv_1 | rise_transition | 1.04 % | 0.97 % | yes |
| sg13g2_inv_1 | fall_transition | 1.09 % | 1.03 % | yes |
| sg13g2_inv_1 | capacitance | 2.84 % | 20.63 % | yes |
| sg13g2_inv_1 | rise_capacitance | 3.06 % | 22.52 % | yes |
| sg13g2_inv_1 | fall_capacitance | 2.60 % | 18.68 % | yes |
| sg13g2_inv_1 | rise_capacitance_range_min | 2.63 % | 20.00 % | yes |
| sg13g2_inv_1 | rise_capacitance_range_max | 3.07 % | 23.11 % | yes |
| sg13g2_inv_1 | fall_capacitance_range_min | 2.91 % | 17.59 % | yes |
| sg13g2_inv_1 | fall_capacitance_range_max | 2.32 % | 19.16 % | yes |
| sg13g2_inv_1 | leakage_power | 4.41 % | 16.87 % | yes |
| sg13g2_inv_1 | cell_leakage_power | 2.97 % | 8.47 % | yes |
| sg13g2_inv_4 | cell_rise | 2.77 % | 2.37 % | yes |
| sg13g2_inv_4 | cell_fall | 2.92 % | 2.54 % | yes |
| sg13g2_inv_4 | rise_transition | 1.72 % | 1.44 % | yes |
| sg13g2_inv_4 | fall_transition | 2.23 % | 2.05 % | yes |
| sg13g2_inv_4 | capacitance | 14.08 % | 21.72 % | yes |
| sg13g2_inv_4 | rise_capacitance | 13.98 % | 23.61 % | yes |
| sg13g2_inv_4 | fall_capacitance | 14.19 % | 19.77 % | yes |
| sg13g2_inv_4 | rise_capacitance_range_min | 11.78 % | 21.02 % | yes |
| sg13g2_inv_4 | rise_capacitance_range_max | 15.55 % | 24.42 % | yes |
| sg13g2_inv_4 | fall_capacitance_range_min | 12.99 % | 18.72 % | yes |
| sg13g2_inv_4 | fall_capacitance_range_max | 16.89 % | 21.31 % | yes |
| sg13g2_inv_4 | leakage_power | 6.18 % | 16.87 % | yes |
| sg13g2_inv_4 | cell_leakage_power | 2.45 % | 8.44 % | yes |
| sg13g2_buf_2 | cell_rise | 3.69 % | 2.44 % | yes |
| sg13g2_buf_2 | cell_fall | 4.26 % | 3.34 % | yes |
| sg13g2_buf_2 | rise_transition | 2.05 % | 1.68 % | yes |
| sg13g2_buf_2 | fall_transition | 2.17 % | 1.35 % | yes |
| sg13g2_buf_2 | capacitance | 6.09 % | 18.57 % | yes |
| sg13g2_buf_2 | rise_capacitance | 6.20 % | 20.65 % | yes |
| sg13g2_buf_2 | fall_capacitance | 5.97 % | 16.44 % | yes |
| sg13g2_buf_2 | rise_capacitance_range_min | 5.97 % | 20.36 % | yes |
| sg13g2_buf_2 | rise_capacitance_range_max | 4.86 % | 19.07 % | yes |
| sg13g2_buf_2 | fall_capacitance_range_min | 6.11 % | 17.24 % | yes |
| sg13g2_buf_2 | fall_capacitance_range_max | 3.81 % | 13.37 % | yes |
| sg13g2_buf_2 | leakage_power | 4.23 % | 11.29 % | yes |
| sg13g2_buf_2 | cell_leakage_power | 2.86 % | 8.63 % | yes |
| sg13g2_buf_8 | cell_rise | 5.91 % | 5.86 % | yes |
| sg13g2_buf_8 | cell_fall | 7.47 % | 8.17 % | yes |
| sg13g2_buf_8 | rise_transition | 2.40 % | 1.91 % | yes |
| sg13g2_buf_8 | fall_transition | 4.29 % | 3.47 % | yes |
| sg13g2_buf_8 | capacitance | 14.01 % | 22.83 % | yes |
| sg13g2_buf_8 | rise_capacitance | 13.89 % | 24.74 % | yes |
| sg13g2_buf_8 | fall_capacitance | 14.13 % | 20.86 % | yes |
| sg13g2_buf_8 | rise_capacitance_range_min | 13.05 % | 23.90 % | yes |
| sg13g2_buf_8 | rise_capacitance_range_max | 13.19 % | 23.80 % | yes |
| sg13g2_buf_8 | fall_capacitance_range_min | 13.48 % | 20.86 % | yes |
| sg13g2_buf_8 | fall_capacitance_range_max | 12.99 % | 18.87 % | yes |
| sg13g2_buf_8 | leakage_power | 4.03 % | 11.45 % | yes |
| sg13g2_buf_8 | cell_leakage_power | 2.41 % | 8.44 % | yes |
| sg13g2_nand2_2 | cell_rise | 2.67 % | 2.39 % | yes |
| sg13g2_nand2_2 | cell_fall | 2.40 % | 2.24 % | yes |
| sg13g2_nand2_2 | rise_transition | 1.74 % | 1.58 % | yes |
| sg13g2_nand2_2 | fall_transition | 2.36 % | 1.98 % | yes |
| sg13g2_nand2_2 | capacitance | 11.16 % | 23.07 % | yes |
| sg13g2_nand2_2 | rise_capacitance | 11.57 % | 24.99 % | yes |
| sg13g2_nand2_2 | fall_capacitance | 10.77 % | 20.97 % | yes |
| sg13g2_nand2_2 | rise_capacitance_range_min | 9.35 % | 22.99 % | yes |
| sg13g2_nand2_2 | rise_capacitance_range_max | 11.30 % | 23.89 % | yes |
| sg13g2_nand2_2 | fall_capacitance_range_min | 10.12 % | 20.25 % | yes |
| sg13g2_nand2_2 | fall_capacitance_range_max | 12.35 % | 20.98 % | yes |
| sg13g2_nand2_2 | leakage_power | 8.84 % | 19.49 % | yes |
| sg13g2_nand2_2 | cell_leakage_power | 2.45 % | 9.00 % | yes |
| sg13g2_nor2_1 | cell_rise | 1.01 % | 1.77 % | yes |
| sg13g2_nor2_1 | cell_fall | 1.14 % | 2.22 % | yes |
| sg13g2_nor2_1 | rise_transition | 0.78 % | 0.72 % | yes |
| sg13g2_nor2_1 | fall_transition | 0.93 % | 1.03 % | yes |
| sg13g2_nor2_1 | capacitance | 7.90 % | 23.28 % | yes |
| sg13g2_nor2_1 | rise_capacitance | 6.45 % | 23.78 % | yes |
| sg13g2_nor2_1 | fall_capacitance | 9.29 % | 22.81 % | yes |
| sg13g2_nor2_1 | rise_capacitance_range_min | 6.30 % | 22.67 % | yes |
| sg13g2_nor2_1 | rise_capacitance_range_max | 6.41 % | 23.69 % | yes |
| sg13g2_nor2_1 | fall_capacitance_range_min | 6.22 % | 19.22 % | yes |
| sg13g2_nor2_1 | fall_capacitance_range_max | 8.57 % | 22.93 % | yes |
| sg13g2_nor2_1 | leakage_power | 4.41 % | 16.88 % | yes |
| sg13g2_nor2_1 | cell_leakage_power | 2.37 % | 7.37 % | yes |
| sg13g2_a21oi_1 | cell_rise | 1.36 % | 2.79 % | yes |
| sg13g2_a21oi_1 | cell_fall | 1.62 % | 2.00 % | yes |
| sg13g2_a21oi_1 | rise_transition | 0.99 % | 1.42 % | yes |
| sg13g2_a21oi_1 | fall_transition | 1.30 % | 1.63 % | yes |
| sg13g2_a21oi_1 | capacitance | 7.74 % | 22.22 % | yes |
| sg13g2_a21oi_1 | rise_capacitance | 6.66 % | 22.98 % | yes |
| sg13g2_a21oi_1 | fall_capacitance | 8.77 % | 21.50 % | yes |
| sg13g2_a21oi_1 | rise_capacitance_range_min | 6.41 % | 21.93 % | yes |
| sg13g2_a21oi_1 | rise_capacitance_range_max | 6.38 % | 22.79 % | yes |
| sg13g2_a21oi_1 | fall_capacitance_range_min | 6.04 % | 17.98 % | yes |
| sg13g2_a21oi_1 | fall_capacitance_range_max | 8.04 % | 20.95 % | yes |
| sg13g2_a21oi_1 | leakage_power | 6.04 % | 18.18 % | yes |
| sg13g2_a21oi_1 | cell_leakage_power | 1.90 % | 7.52 % | yes |
| sg13g2_mux2_1 | cell_rise | 2.61 % | 3.67 % | yes |
| sg13g2_mux2_1 | cell_fall | 4.04 % | 5.59 % | yes |
| sg13g2_mux2_1 | rise_transition | 1.03 % | 0.59 % | yes |
| sg13g2_mux2_1 | fall_transition | 2.01 % | 1.84 % | yes |
| sg13g2_mux2_1 | capacitance | 11.37 % | 24.30 % | yes |
| sg13g2_mux2_1 | rise_capacitance | 11.63 % | 25.40 % | NO |
| sg13g2_mux2_1 | fall_capacitance | 11.09 % | 23.20 % | yes |
| sg13g2_mux2_1 | rise_capacitance_range_min | 12.17 % | 20.10 % | yes |
| sg13g2_mux2_1 | rise_capacitance_range_max | 9.46 % | 27.01 % | NO |
| sg13g2_mux2_1 | fall_capacitance_range_min | 10.59 % | 17.27 % | yes |
| sg13g2_mux2_1 | fall_capacitance_range_max | 11.64 % | 25.93 % | NO |
| sg13g2_mux2_1 | leakage_power | 3.44 % | 9.62 % | yes |
| sg13g2_mux2_1 | cell_leakage_power | 2.62 % | 8.08 % | yes |
| sg13g2_dlygate4sd3_1 | cell_rise | 1.98 % | 0.47 % | yes |
| sg13g2_dlygate4sd3_1 | cell_fall | 2.53 % | 0.85 % | yes |
| sg13g2_dlygate4sd3_1 | rise_transition | 0.92 % | 0.83 % | yes |
| sg13g2_dlygate4sd3_1 | fall_transition | 1.90 % | 1.69 % | yes |
| sg13g2_dlygate4sd3_1 | capacitance | 14.99 % | 0.16 % | yes |
| sg13g2_dlygate4sd3_1 | rise_capacitance | 15.32 % | 0.43 % | yes |
| sg13g2_dlygate4sd3_1 | fall_capacitance | 14.66 % | 0.10 % | yes |
| sg13g2_dlygate4sd3_1 | rise_capacitance_range_min | 15.77 % | 2.50 % | yes |
| sg13g2_dlygate4sd3_1 | rise_capacitance_range_max | 13.30 % | 4.22 % | yes |
| sg13g2_dlygate4sd3_1 | fall_capacitance_range_min | 15.00 % | 1.17 % | yes |
| sg13g2_dlygate4sd3_1 | fall_capacitance_range_max | 13.56 % | 2.51 % | yes |
| sg13g2_dlygate4sd3_1 | leakage_power | 1.48 % | 3.84 % | yes |
| sg13g2_dlygate4sd3_1 | cell_leakage_power | 1.46 % | 3.54 % | yes |

plain: on one side only: sg13g2_mux2_1 arc ->X A0 (OBRIN only); sg13g2_mux2_1 arc ->X A0 (OBRIN only); sg13g2_mux2_1 arc ->X A1 (OBRIN only); sg13g2_mux2_1 arc ->X A1 (OBRIN only)

extracted: on one side only: sg13g2_mux2_1 arc ->X A0 (OBRIN only); sg13g2_mux2_1 arc ->X A0 (OBRIN only); sg13g2_mux2_1 arc ->X A1 (OBRIN only); sg13g2_mux2_1 arc ->X A1 (OBRIN only)

Made 2026-12-18 14:04 UTC at commit f46ff75 by `python -m obrin.charz.extracted --out reports/shipped_extracted.md`, on 8 cores at load 0.3, 2.7, 4.5 (1, 5, 15 min).
