* ${title}
* written by OBRIN; corner ${mos} / ${res}, ${temp_c} C, VDD ${vdd} V
.lib cornerMOSlv.lib ${mos}
.lib cornerRES.lib ${res}
.include sg13g2_stdcell.spice
.temp ${temp_c}
.options reltol=1e-4 abstol=1e-13 vntol=1e-7 ${options}
