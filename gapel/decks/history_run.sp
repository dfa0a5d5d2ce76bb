${params_a}
tran ${tstep} ${tstop} 0 ${tmax}
meas tran vbefore_a find v(${out}) at=${w0}
meas tran qpwr_a integ i(vpwr) from=${w0} to=${w1}
meas tran qpb_a integ i(vpb) from=${w0} to=${w1}
meas tran ipwr_a find i(vpwr) at=${w0}
meas tran ipb_a find i(vpb) at=${w0}
meas tran qpwr_third_a integ i(vpwr) from=${wh} to=${wq}
meas tran qpb_third_a integ i(vpb) from=${wh} to=${wq}
meas tran qpwr_last_a integ i(vpwr) from=${wq} to=${w1}
meas tran qpb_last_a integ i(vpb) from=${wq} to=${w1}
meas tran vhalf_a find v(${out}) at=${wh}
meas tran vquarter_a find v(${out}) at=${wq}
meas tran vend_a find v(${out}) at=${w1}
meas tran qin_a integ i(vin_${pin}) from=${w0} to=${w1}
meas tran vmax_a max v(${out}) from=${w0} to=${w1}
meas tran vmin_a min v(${out}) from=${w0} to=${w1}
${keep}
${params_b}
tran ${tstep} ${tstop} 0 ${tmax}
${restore}
meas tran vbefore_b find v(${out}) at=${w0}
meas tran qpwr_b integ i(vpwr) from=${w0} to=${w1}
meas tran qpb_b integ i(vpb) from=${w0} to=${w1}
meas tran ipwr_b find i(vpwr) at=${w0}
meas tran ipb_b find i(vpb) at=${w0}
meas tran qpwr_third_b integ i(vpwr) from=${wh} to=${wq}
meas tran qpb_third_b integ i(vpb) from=${wh} to=${wq}
meas tran qpwr_last_b integ i(vpwr) from=${wq} to=${w1}
meas tran qpb_last_b integ i(vpb) from=${wq} to=${w1}
meas tran vhalf_b find v(${out}) at=${wh}
meas tran vquarter_b find v(${out}) at=${wq}
meas tran vend_b find v(${out}) at=${w1}
meas tran qin_b integ i(vin_${pin}) from=${w0} to=${w1}
meas tran vmax_b max v(${out}) from=${w0} to=${w1}
meas tran vmin_b min v(${out}) from=${w0} to=${w1}
