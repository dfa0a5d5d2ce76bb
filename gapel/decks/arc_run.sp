${params}
tran ${tstep} ${tstop} 0 ${tmax}
meas tran delay_a trig v(${pin}) val=${vin_a} td=${t1} rise=1 targ v(${out}) val=${vout_a} td=${t1} ${dir_a}=1
meas tran slew_a trig v(${out}) val=${slew_from_a} td=${t1} ${dir_a}=1 targ v(${out}) val=${slew_to_a} td=${t1} ${dir_a}=1
meas tran delay_b trig v(${pin}) val=${vin_b} td=${t2} fall=1 targ v(${out}) val=${vout_b} td=${t2} ${dir_b}=1
meas tran slew_b trig v(${out}) val=${slew_from_b} td=${t2} ${dir_b}=1 targ v(${out}) val=${slew_to_b} td=${t2} ${dir_b}=1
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
meas tran vend_a find v(${out}) at=${wa1}
meas tran vend_b find v(${out}) at=${wb1}
