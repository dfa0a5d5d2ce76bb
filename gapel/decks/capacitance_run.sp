${params}
tran ${tstep} ${tstop} 0 ${tmax}
meas tran qin_a integ i(vin_${pin}) from=${wa0} to=${wa1}
meas tran qin_b integ i(vin_${pin}) from=${wb0} to=${wb1}
meas tran iin_a find i(vin_${pin}) at=${wa1}
meas tran iin_b find i(vin_${pin}) at=${wb1}
