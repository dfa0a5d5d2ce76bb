* GAPEL deck: ${cell} at ${corner}
.lib "${models}" ${process}
.include "${netlist}"
.temp ${temp}
.options ${options}
.param vdd=${vdd}

Vpwr vpwr 0 {vdd}
Vpb vpb 0 {vdd}
Vgnd vgnd 0 0
Vnb vnb 0 0
${input_sources}
Xdut ${ports} ${cell}
${loads}
