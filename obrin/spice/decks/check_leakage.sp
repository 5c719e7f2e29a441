${header}
* OBRIN independent check of a Liberty's leakage: ${cell} in each input state,
* held still; ngspice averages each state's source currents over a quiet
* window of a transient (nothing shared with the characterisation's .op deck).
${instances}
.control
set num_threads=1
tran ${tstep} ${tstop}
echo "tstop ${tstop}" > ${meas}
${measures}
quit
.endc
.end
