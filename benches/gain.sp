* Charge gain for 1 to 20 fC through the detector, and the peaking time

.include ../cells/olecs.sp
.include lib/detector.sp
.include lib/bias.sp
.include lib/harness.sp

Vsupply supply 0 {vdd}
Rsupply supply vdd 1

.param leak_na=5 cdet=20p charge_fc=5 tcharge=2u
.param step=0 threshold=0.05 strobe_on=0 tstrobe=2u strobe_width=20u

.control
set num_threads=1

foreach q 1 2 5 10 20
  alterparam charge_fc=$q
  reset
  tran 5n 8u 0 5n
  meas tran base avg v(shout) from=1u to=1.9u
  meas tran top max v(shout) from=2u to=6u
  meas tran top_time max_at v(shout) from=2u to=6u
  let gain_mv_fc = (top - base) * 1000 / $q
  let peaking_time_us = (top_time - 2u) * 1e6
  let charge_fc = $q
  print charge_fc gain_mv_fc peaking_time_us
end
.endc
.end
