${params}
op
let leak = -(${vdd}*i(vpwr) + ${vdd}*i(vpb)${input_power})
