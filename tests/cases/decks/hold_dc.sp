${header}
* ${title}: a cell's output held at a rail while a source pulls it away
VDD vdd 0 ${vdd}
VA a 0 ${v_a}
VOUT out 0 ${v_rail}
${cell}
.control
set num_threads=1
dc VOUT ${v_rail} ${v_pulled} ${v_step}
set wr_singlescale
set wr_vecnames
wrdata ${table} i(VOUT)
quit
.endc
.end
