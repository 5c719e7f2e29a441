${header}
* ${cell} ${stage}: DC current the stage draws from its VDD pin, both signal
* terminals forced (the CSM's own DC sweep measures the output terminal only)
.include ${subckt_file}
VDD vdd 0 ${vdd}
VI i 0 0
VO o 0 0
X1 ${ports} ${stage_cell}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc VO ${lo} ${hi} ${step} VI ${lo} ${hi} ${step}
wrdata ${table} v(i) v(o) i(VDD) i(VO)
quit
.endc
.end
