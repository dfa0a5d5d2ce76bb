${params}
tran ${tstep} ${tstop} 0 ${tmax}
meas tran delay_a trig v(clk) val=${vin} td=${c1} rise=1 targ v(q) val=${vout_rise} td=${c1} rise=1
meas tran slew_a trig v(q) val=${rise_from} td=${c1} rise=1 targ v(q) val=${rise_to} td=${c1} rise=1
meas tran delay_b trig v(clk) val=${vin} td=${c2} rise=1 targ v(q) val=${vout_fall} td=${c2} fall=1
meas tran slew_b trig v(q) val=${fall_from} td=${c2} fall=1 targ v(q) val=${fall_to} td=${c2} fall=1
meas tran qpwr_a integ i(vpwr) from=${wa0} to=${wa1}
meas tran qpb_a integ i(vpb) from=${wa0} to=${wa1}
meas tran qpwr_b integ i(vpwr) from=${wb0} to=${wb1}
meas tran qpb_b integ i(vpb) from=${wb0} to=${wb1}
meas tran vend_a find v(q) at=${wa1}
meas tran vend_b find v(q) at=${wb1}
