* ${title}
* One stage (${stage_in} -> ${stage_out}) of OBRIN's current-source model of
* ${cell}, as ngspice reads it: XSPICE table2d code models look up the tables
* (bilinear values, as OBRIN's own integrator; the derivatives its Newton
* needs from the model's ENO fit), behavioural sources add the charges.
.subckt ${name} out in
* J(v_in, v_out): DC current from the net into the output terminal (A)
A_j %vd(in 0) %vd(out 0) %id(out 0) ${name}_j
.model ${name}_j table2d (order=2 file="${j_file}")
* the transcapacitances (fF) over the same two voltages, each the voltage of
* its own node across 1 ohm
A_cii %vd(in 0) %vd(out 0) %id(0 cii) ${name}_cii
.model ${name}_cii table2d (order=2 file="${cii_file}")
R_cii cii 0 1
A_cio %vd(in 0) %vd(out 0) %id(0 cio) ${name}_cio
.model ${name}_cio table2d (order=2 file="${cio_file}")
R_cio cio 0 1
A_coi %vd(in 0) %vd(out 0) %id(0 coi) ${name}_coi
.model ${name}_coi table2d (order=2 file="${coi_file}")
R_coi coi 0 1
A_coo %vd(in 0) %vd(out 0) %id(0 coo) ${name}_coo
.model ${name}_coo table2d (order=2 file="${coo_file}")
R_coo coo 0 1
* dv/dt of each terminal as the current of a 1 fF capacitor fed by a copy of
* it: the simulator's own integration, with its Jacobian (a behavioural ddt()
* left the internal node's matrix singular). 1 fF, the size of the stage's own
* capacitances: a 1 pF sensor's branch current, 1000 times the charge current
* it stands for, failed Newton at the first steps of a batch of 24 cases at
* mos_ss/125 C/1.08 V (issue 48: time step too small at 13 fs)
E_in ein 0 in 0 1
C_in ein din 1f
V_din din 0 0
E_out eout 0 out 0 1
C_out eout dout 1f
V_dout dout 0 0
* charge currents into each terminal: C (fF) x dv/dt (1e15 x i(V_d)) = v(c) x i(V_d)
B_in in 0 I = v(cii) * i(V_din) + v(cio) * i(V_dout)
B_out out 0 I = v(coi) * i(V_din) + v(coo) * i(V_dout)
.ends
