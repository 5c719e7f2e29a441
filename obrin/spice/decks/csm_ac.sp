${header}
* ${cell} ${stage}: small-signal transcapacitances on a bias grid.
* One instance per (bias point, excited terminal), every terminal held by a
* source; the imaginary part of each source current at ${freq} Hz gives C.
.include ${subckt_file}
VDD vdd 0 ${vdd}
${instances}
.control
set num_threads=1
ac lin 3 ${freq} ${freq2}
set wr_singlescale
set wr_vecnames
${writes}
quit
.endc
.end
