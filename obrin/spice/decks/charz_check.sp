${header}
* OBRIN independent check of a Liberty: ${what}
* ${cell} ${output} loaded with ${load_ff} fF; stimulus: ${stimulus_note}
* Measured by ngspice itself (meas in .control, thresholds from the Liberty
* header): nothing here is shared with the characterisation deck charz_arc.sp.
VDD vdd 0 ${vdd}
VSS vss 0 0
${stimulus}
${side_sources}
XDUT ${ports} ${cell}
CLOAD out 0 ${load}
.control
set num_threads=1
tran ${tstep} ${tstop} 0 ${tmax}
set wr_singlescale
set wr_vecnames
wrdata ${table} v(src) v(in) v(out)
echo "tstop ${tstop}" > ${meas}
${measures}
quit
.endc
.end
