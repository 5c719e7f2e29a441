${header}
* OBRIN driver waveform: the edge a real ${driver} makes, for Liberty slew ${slew_ps} ps.
* Each chain: an ideal ramp (20-80 % ${slew_ps} ps) into a ${driver} loaded with
* C, which drives a second ${driver} loaded with the same C: the second's
* output is an edge a driving cell makes when its own input is as slow.
* C per chain: ${loads_ff} fF
VDD vdd 0 ${vdd}
VSS vss 0 0
VSRC src 0 pwl(${pwl})
${chains}
.control
set num_threads=1
tran ${tstep} ${tstop} 0 ${tmax}
set wr_singlescale
set wr_vecnames
wrdata ${table} ${vectors}
quit
.endc
.end
