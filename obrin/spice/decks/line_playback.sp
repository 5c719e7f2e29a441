${header}
* ${title}: driver models played back as sources on the line's linear network
VIN in 0 PWL(0 ${v0} ${t_in0} ${v0} ${t_in1} ${v1} ${t_stop} ${v1})
${sources}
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
