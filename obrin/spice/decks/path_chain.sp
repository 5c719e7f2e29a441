${header}
* OBRIN whole-path check: ${what}
* a chain of kit cells, each net loaded with ${net_ff} fF beyond its pins, the
* output port with ${out_ff} fF; the input a trapezoid of ${slew_note}.
* Measured by ngspice itself (meas in .control): every net's 50 % crossing
* after the input's rise (cross=1) and after its fall (cross=2).
VDD vdd 0 ${vdd}
VIN a 0 PWL(${pwl})
${cells}
${caps}
.control
set num_threads=1
tran ${tstep} ${tstop}
${measures}
quit
.endc
.end
