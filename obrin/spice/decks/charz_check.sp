${header}
* OBRIN independent check: ${driver} (ramp ${src_slew_ps} ps 20-80 %) drives ${cell}
* pin ${pin} with ${c_net_ff} fF more on that net; ${cell} ${output} loaded with ${load_ff} fF
VDD vdd 0 ${vdd}
VSS vss 0 0
VSRC src 0 pwl(${pwl})
XDRV ${driver_ports} ${driver}
CNET in 0 ${c_net}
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
