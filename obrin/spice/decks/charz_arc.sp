${header}
* ${cell}: arc ${pin} -> ${output}, side inputs ${state}; input edge: driver
* waveform ${waves} at 20-80 % slew ${slew_ps} ps, rising then falling;
* one instance per load (fF): ${loads_ff}
VDD vdd 0 ${vdd}
VSS vss 0 0
VIN in 0 pwl(${pwl})
${side_sources}
${instances}
.control
set num_threads=1
tran ${tstep} ${tstop} 0 ${tmax}
set wr_singlescale
set wr_vecnames
wrdata ${table} v(in) ${vectors}
quit
.endc
.end
