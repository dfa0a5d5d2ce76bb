${params_a}
tran ${tstep} ${tstop} 0 ${tmax}
meas tran qout_a integ i(vhold_${out}) from=${w0} to=${w1}
meas tran iout_a find i(vhold_${out}) at=${w1}
${keep}
${params_b}
tran ${tstep} ${tstop} 0 ${tmax}
${restore}
meas tran qout_b integ i(vhold_${out}) from=${w0} to=${w1}
meas tran iout_b find i(vhold_${out}) at=${w1}
