${header}
* ${title}: ${count} cases, each a driver alone on its own copy of a net,
* with its own input source; they share nothing but VDD and ground
VDD vdd 0 ${vdd}
${body}
.control
set num_threads=1
tran ${tstep} ${t_stop} 0 ${tmax}
linearize
set wr_singlescale
set wr_vecnames
wrdata ${table} ${vectors}
quit
.endc
.end
