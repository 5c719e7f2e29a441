${header}
* ${cell} ${stage}: DC current into the stage's output, both terminals forced, for
* copies of the stage that differ in one device's mismatch draw (obrin.dcalc.csm_mismatch)
.include ${subckt_file}
VDD vdd 0 ${vdd}
VI i 0 0
VO o 0 0
${instances}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc VO ${lo} ${hi} ${step} VI ${lo} ${hi} ${step}
wrdata ${table} v(i) v(o) ${currents}
quit
.endc
.end
