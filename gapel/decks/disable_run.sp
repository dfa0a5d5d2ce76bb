${params_a}
tran ${tstep} ${tstop} 0 ${tmax}
meas tran ihold_a find i(vhold_${out}) at=${w0}
meas tran iend_a find i(vhold_${out}) at=${w1}
let ithreshold = ${share}*ihold_a
if abs(iend_a) <= abs(ithreshold)
  let passed_a = 1
  if ihold_a > 0
    meas tran delay_a trig v(${pin}) val=${vin_a} td=${w0} rise=1 targ i(vhold_${out}) val=$$&ithreshold td=${w0} fall=1
  else
    meas tran delay_a trig v(${pin}) val=${vin_a} td=${w0} rise=1 targ i(vhold_${out}) val=$$&ithreshold td=${w0} rise=1
  end
else
  let passed_a = 0
  * a result line filler, never read
  let delay_a = 0
end
