${header}
* ${cell} ${stage}: small-signal transcapacitances on a bias grid.
* Two instances, every terminal held by a source: one excited at its input,
* one at its output. The control loop moves both to each bias point and
* runs one AC point there; the imaginary part of each source current at
* ${freq} Hz gives C. One small circuit swept, not one instance per point:
* ngspice's subcircuit expansion grows faster than the instance count.
.include ${subckt_file}
VDD vdd 0 ${vdd}
VIi ii 0 dc 0 ac 1
VOi oi 0 dc 0 ac 0
Xi ${ports_i} ${stage_cell}
VIo io 0 dc 0 ac 0
VOo oo 0 dc 0 ac 1
Xo ${ports_o} ${stage_cell}
.control
set num_threads=1
set wr_singlescale
set appendwrite
foreach vin ${vin_list}
  alter VIi dc = $$vin
  alter VIo dc = $$vin
  foreach vout ${vout_list}
    alter VOi dc = $$vout
    alter VOo dc = $$vout
    ac lin 1 ${freq} ${freq}
    let v_in = $$vin
    let v_out = $$vout
    wrdata ${table} v_in v_out imag(i(VIi)) imag(i(VOi)) imag(i(VIo)) imag(i(VOo))
    destroy all
  end
end
quit
.endc
.end
