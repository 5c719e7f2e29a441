# line16_sized: line16 with its ladder sized (issue 28): the rppd widths
# graded at equal length, one width a position within a tap gap (from the
# earlier tap on), two extra stages at each end that carry the ladder and the
# tap loads but are not taps (not in LSB, DNL or INL), and a buf_8 first stage
# (a lower-ohm ladder holds back a buf_2's first tap). The widths are a
# starting point of OBRIN's own, not a sized optimum.

[case]
name = "line16_sized"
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
dummies = 2                     # extra stages at the head and at the tail
first_cell = "sg13g2_buf_8"     # the first physical stage (the first head dummy)

[ladder]
interpolation = 4               # rppd resistors in series between two taps
rppd_w_um = [0.6, 0.9, 0.7, 0.5]   # per position within a tap gap
rppd_l_um = 0.5                     # equal length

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
