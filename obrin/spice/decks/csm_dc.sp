${header}
* ${cell}: DC currents of its two stages, internal node ${internal} forced.
* Sweep 1: stage 1 current into ${internal} over (A, ${internal}).
* Sweep 2: stage 2 current into the output over (${internal}, output).
.include ${subckt_file}
VDD vdd 0 ${vdd}
VA a 0 0
VN n1 0 0
VX x 0 0
X1 ${ports} ${exposed}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc VN ${lo} ${hi} ${step} VA ${lo} ${hi} ${step}
wrdata ${table1} v(a) v(n1) i(VN)
dc VX ${lo} ${hi} ${step} VN ${lo} ${hi} ${step}
wrdata ${table2} v(n1) v(x) i(VX)
quit
.endc
.end
