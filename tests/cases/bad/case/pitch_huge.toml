# bad case: a 1 m cell pitch (line4 otherwise).
# expect: :30: geometry\.cell_pitch_um = 1000000\.0: outside 0\.48-100 um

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
cell_pitch_um = 1e6             # stage X pin to next stage A pin
stage_wire_layer = "Metal2"
wire_rc_source = "tech_lef"

[wires]
stage_to_ladder = { layer = "Metal1", length_um = 1.5 }     # buf X pin to the ladder's tap point
ladder_link = { layer = "Metal1", length_um = 0.8 }         # rppd head to next rppd head
node_to_tap_buffer = { layer = "Metal2", length_um = 3.0 }  # ladder node to inv_1 A pin
input_to_driver = { layer = "Metal1", length_um = 1.0 }     # input port to the first buf_2 A pin
tap_buffer_out = { layer = "Metal1", length_um = 1.0 }      # inv_1 Y pin to its 5 fF load
