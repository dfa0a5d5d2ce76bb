${params_a}
tran ${tstep} ${tstop} 0 ${tmax}
meas tran qin_a integ i(vin_${pin}) from=${w0} to=${w1}
meas tran iin_a find i(vin_${pin}) at=${w1}
${keep}
${params_b}
tran ${tstep} ${tstop} 0 ${tmax}
${restore}
meas tran qin_b integ i(vin_${pin}) from=${w0} to=${w1}
meas tran iin_b find i(vin_${pin}) at=${w1}
