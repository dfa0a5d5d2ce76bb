* GAPEL ${kind} deck: ${cell} at ${corner}, ${count} runs
.lib "${models}" ${process}
.include "${netlist}"
.temp ${temp}
.param vdd=${vdd} ramp=10p t1=0.1n t2=1n
.param ${level_params}

Vpwr vpwr 0 {vdd}
Vpb vpb 0 {vdd}
Vgnd vgnd 0 0
Vnb vnb 0 0
${input_sources}
Xdut ${ports} ${cell}
${loads}

.control
set num_threads=1
${runs}
.endc
.end
