${header}
* ${cell}: arc ${pin} -> ${output}; ideal ramp, 20-80 % slew ${slew_ps} ps
* (${ramp_ps} ps 0-100 %), rising then falling; load ${load_ff} fF
VDD vdd 0 ${vdd}
VSS vss 0 0
VIN in 0 pwl(${pwl})
${side_sources}
XDUT ${ports} ${cell}
CLOAD out 0 ${load}
.control
set num_threads=1
tran ${tstep} ${tstop} 0 ${tmax}
set wr_singlescale
set wr_vecnames
wrdata ${table} v(in) v(out) i(VIN)
quit
.endc
.end
