${params}
tran ${tstep} ${tstop} 0 ${tmax}
meas tran qpwr_a integ i(vpwr) from=${wa0} to=${wa1}
meas tran qpb_a integ i(vpb) from=${wa0} to=${wa1}
meas tran qpwr_b integ i(vpwr) from=${wb0} to=${wb1}
meas tran qpb_b integ i(vpb) from=${wb0} to=${wb1}
meas tran ipwr_a find i(vpwr) at=${wa0}
meas tran ipb_a find i(vpb) at=${wa0}
meas tran ipwr_b find i(vpwr) at=${wb0}
meas tran ipb_b find i(vpb) at=${wb0}
meas tran qin_a integ i(vin_${pin}) from=${wa0} to=${wa1}
meas tran qin_b integ i(vin_${pin}) from=${wb0} to=${wb1}
meas tran vmax max v(${out}) from=${wa0} to=${wb1}
meas tran vmin min v(${out}) from=${wa0} to=${wb1}
