${header}
* ${cell} ${stage}: charge into the stage's VDD pin per volt at its input and
* at its output, on a bias grid. As the CSM's small-signal deck, but each
* instance has a supply source of its own, so the imaginary part of that
* source's current at ${freq} Hz belongs to one excitation.
.include ${subckt_file}
VDDi vddi 0 dc ${vdd} ac 0
VDDo vddo 0 dc ${vdd} ac 0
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
    wrdata ${table} v_in v_out imag(i(VDDi)) imag(i(VDDo))
    destroy all
  end
end
quit
.endc
.end
