* ${title}
* written by OBRIN; corner ${corner}
${models}
.temp ${temp_c}
.options reltol=1e-4 abstol=1e-13 vntol=1e-7 ${options}
