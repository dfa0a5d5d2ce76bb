${params_a}
tran ${tstep} ${tstop} 0 ${tmax}
meas tran qpwr_a integ i(vpwr) from=${w0} to=${w1}
meas tran qpb_a integ i(vpb) from=${w0} to=${w1}
meas tran ipwr_a find i(vpwr) at=${w0}
meas tran ipb_a find i(vpb) at=${w0}
meas tran qpwr_third_a integ i(vpwr) from=${wh} to=${wq}
meas tran qpb_third_a integ i(vpb) from=${wh} to=${wq}
meas tran qpwr_last_a integ i(vpwr) from=${wq} to=${w1}
meas tran qpb_last_a integ i(vpb) from=${wq} to=${w1}
meas tran qin_a integ i(vin_${pin}) from=${w0} to=${w1}
meas tran vbefore_a find v(${out}) at=${w0}
meas tran vend_a find v(${out}) at=${w1}
${keep}
${params_b}
tran ${tstep} ${tstop} 0 ${tmax}
${restore}
meas tran vbefore_b find v(${out}) at=${w0}
meas tran vend_b find v(${out}) at=${w1}
if abs(vend_b - ${rail_b}) <= ${passed}
  let passed_b = 1
  meas tran delay_b trig v(${pin}) val=${vin_b} td=${w0} fall=1 targ v(${out}) val=${vout_b} td=${w0} ${dir_b}=1
  meas tran slew_b trig v(${out}) val=${slew_from_b} td=${w0} ${dir_b}=1 targ v(${out}) val=${slew_to_b} td=${w0} ${dir_b}=1
else
  let passed_b = 0
  * result line fillers, never read
  let delay_b = 0
  let slew_b = 0
end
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
meas tran qin_b integ i(vin_${pin}) from=${w0} to=${w1}
