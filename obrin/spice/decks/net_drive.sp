${header}
* ${title}: one driver alone on one extracted net
VDD vdd 0 ${vdd}
VIN in 0 PWL(${pwl})
${driver}
${net}
.control
set num_threads=1
tran ${tstep} ${t_stop}
linearize
set wr_singlescale
set wr_vecnames
wrdata ${table} v(in) ${vectors}
quit
.endc
.end
