* run ${index}: ${label}
${params}
reset
op
let leak = -(${vdd}*i(vpwr) + ${vdd}*i(vpb)${input_power})
echo "GAPEL ${index} leak=$$&leak"
destroy all
