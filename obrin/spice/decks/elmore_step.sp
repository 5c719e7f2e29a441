* ${title}
* OBRIN Elmore check: one linear RC net (resistors and grounded capacitors
* only, load pin capacitances included) driven at its driver pin ${driver}
* by an ideal voltage source: 0 V until ${t_start} s, 1 V from ${t_end} s.
VSTEP ${driver} 0 PWL(0 0 ${t_start} 0 ${t_end} 1 ${t_stop} 1)
${body}
.options reltol=1e-6 abstol=1e-15 vntol=1e-9 chgtol=1e-20
.control
set num_threads=1
tran ${tstep} ${t_stop} 0 ${tmax}
set wr_singlescale
set wr_vecnames
wrdata ${table} ${vectors}
quit
.endc
.end
