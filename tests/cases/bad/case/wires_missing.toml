# bad case: no [wires] table (line4 otherwise).
# expect: :1: missing key wires\.input_to_driver\.layer

[case]
name = "line4"
kit = "sg13g2"

[corner]
mos = "mos_tt"
res = "res_typ"
temp_c = 27.0
vdd = 1.2

[line]
stages = 4
stage_cell = "sg13g2_buf_2"
driver_cell = "sg13g2_buf_2"
input_slew_ps = 50.0            # 20-80 % of the linear input ramp

[ladder]
interpolation = 4               # rppd resistors in series between two taps
rppd_w_um = 0.5
rppd_l_um = 0.5

[tap_buffer]
cell = "sg13g2_inv_1"
load_ff = 5.0

[geometry]
cell_pitch_um = 9.6             # stage X pin to next stage A pin
stage_wire_layer = "Metal2"
wire_rc_source = "tech_lef"
