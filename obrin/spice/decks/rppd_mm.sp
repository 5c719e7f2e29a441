${header}
* OBRIN's copy of the kit's rppd (its mismatch draws as instance parameters),
* w=${w_um}u l=${l_um}u ${assign}: R from a 1 V DC op, body C from AC current at 1 MHz
.include ${subckt_file}
VA a 0 dc 1 ac 1
VB b 0 dc 0 ac 1
VBN bn 0 dc 0
XR a b bn ${subckt} w=${w_um}u l=${l_um}u ${assign}
.control
set num_threads=1
op
let r_ohm = 1/abs(i(VB))
echo "r_ohm $$&r_ohm" > ${meas}
ac lin 1 1e6 1e6
let c_body = abs(imag(i(VBN)))/(2*pi*1e6)
echo "c_body $$&c_body" >> ${meas}
quit
.endc
.end
