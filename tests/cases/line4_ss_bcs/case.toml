# line4_ss_bcs: line4 at a crossed corner, slow transistors against the low-resistance
# ladder (mos_ss with res_bcs, 125 C, 1.08 V), where the user's 16-stage line stops
# switching in an independent ngspice run (issue 21). Otherwise line4:
# 4 x sg13g2_buf_2 in series (taps t1..t4) behind one more buf_2 driven by a
# linear ramp; 4 equal rppd between consecutive taps; an inv_1 with 5 fF on
# every tap and interpolated node.

[case]
name = "line4_ss_bcs"
kit = "sg13g2"

[corner]
mos = "mos_ss"
res = "res_bcs"
temp_c = 125.0
vdd = 1.08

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

[wires]
stage_to_ladder = { layer = "Metal1", length_um = 1.5 }     # buf X pin to the ladder's tap point
ladder_link = { layer = "Metal1", length_um = 0.8 }         # rppd head to next rppd head
node_to_tap_buffer = { layer = "Metal2", length_um = 3.0 }  # ladder node to inv_1 A pin
input_to_driver = { layer = "Metal1", length_um = 1.0 }     # input port to the first buf_2 A pin
tap_buffer_out = { layer = "Metal1", length_um = 1.0 }      # inv_1 Y pin to its 5 fF load
