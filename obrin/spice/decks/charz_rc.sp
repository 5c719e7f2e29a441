${header}
* OBRIN independent pin capacitance: a step through ${r_kohm} kOhm into ${cell} pin ${pin};
* C from the RC time to the delay threshold; ${output} loaded with ${load_ff} fF
VDD vdd 0 ${vdd}
VSS vss 0 0
VSRC src 0 pwl(${pwl})
RDRV src in ${r}
${side_sources}
XDUT ${ports} ${cell}
CLOAD out 0 ${load}
.control
set num_threads=1
tran ${tstep} ${tstop} 0 ${tmax}
set wr_singlescale
set wr_vecnames
wrdata ${table} v(src) v(in) v(out)
quit
.endc
.end
