* Shaped pulse for 5 fC through the detector with 5 nA of leakage, written for the datasheet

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
save v(shout)
tran 10n 12u 0 20n
meas tran base avg v(shout) from=1u to=1.9u
meas tran top max v(shout) from=2u to=6u
meas tran top_time max_at v(shout) from=2u to=6u
meas tran bottom min v(shout) from=2u to=12u
let peak_mv = (top - base) * 1000
let peaking_time_us = (top_time - 2u) * 1e6
let undershoot_mv = (bottom - base) * 1000
print peak_mv peaking_time_us undershoot_mv

* shout above its baseline against the time since the charge, in us and mV
let since_us = (time - 2u) * 1e6
let above_mv = (v(shout) - base) * 1000
set wr_singlescale
wrdata pulse.txt since_us above_mv
.endc
.end
