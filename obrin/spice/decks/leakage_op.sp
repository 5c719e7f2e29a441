${header}
* OBRIN leakage of ${cell}: one instance per input state, each with a supply
* and input sources of its own, at the DC operating point.
${instances}
.control
set num_threads=1
op
echo "states ${n_states}" > ${meas}
${measures}
quit
.endc
.end
