# line16_chosen: the sizing `obrin size tests/cases/line16` chose (reports/size_line16/case.toml,
# made by `obrin reports size_line16`), copied here as a test input under its own name.
# line16 with its ladder sized by `obrin size` (w 0.6/0.8/0.6/0.5 um, 3 dummies, first buf_8); the rest is tests/cases/line16/case.toml as it was.
# line16: the user's 16-stage line (otherwise line4).
# 16 x sg13g2_buf_2 in series (taps t1..t16) behind one more buf_2 driven by a
# linear ramp; 4 equal rppd between consecutive taps; an inv_1 with 5 fF on
# every tap and interpolated node.

[case]
name = "line16_chosen"
kit = "sg13g2"

[corner]
mos = "mos_tt"
res = "res_typ"
temp_c = 27.0
vdd = 1.2

[line]
stages = 16
stage_cell = "sg13g2_buf_2"
driver_cell = "sg13g2_buf_2"
input_slew_ps = 50.0            # 20-80 % of the linear input ramp
dummies = 3
first_cell = "sg13g2_buf_8"

[ladder]
interpolation = 4               # rppd resistors in series between two taps
rppd_w_um = [0.6, 0.8, 0.6, 0.5]
rppd_l_um = 0.5

[tap_buffer]
cell = "sg13g2_inv_1"
load_ff = 5.0

[geometry]
cell_pitch_um = 9.6             # stage X pin to next stage A pin
stage_wire_layer = "Metal2"
wire_rc_source = "tech_lef"

[wires]
stage_to_ladder = { layer = "Metal1", length_um = 1.5 }     # buf X pin to the ladder's tap point
ladder_link = { layer = "Metal1", length_um = 0.8 }         # rppd head to next rppd head
node_to_tap_buffer = { layer = "Metal2", length_um = 3.0 }  # ladder node to inv_1 A pin
input_to_driver = { layer = "Metal1", length_um = 1.0 }     # input port to the first buf_2 A pin
tap_buffer_out = { layer = "Metal1", length_um = 1.0 }      # inv_1 Y pin to its 5 fF load
