${header}
* ${title}: the whole line in one deck, transistor cells, kit rppd, extracted wires
${subckts}
VDD vdd 0 ${vdd}
VIN in 0 PWL(0 0 ${t_rise0} 0 ${t_rise1} ${vdd} ${t_fall0} ${vdd} ${t_fall1} 0)
${body}
.control
set num_threads=1
tran ${tstep} ${tstop}
linearize
set wr_singlescale
set wr_vecnames
wrdata ${table} ${vectors}
quit
.endc
.end
