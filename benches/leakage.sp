* Gain change for 5 fC between no leakage and 50 nA

.include ../cells/olecs.sp
.include lib/detector.sp
.include lib/bias.sp
.include lib/harness.sp

Vsupply supply 0 {vdd}
Rsupply supply vdd 1

.param leak_na=0 cdet=20p charge_fc=5 tcharge=2u
.param step=0 threshold=0.05 strobe_on=0 tstrobe=2u strobe_width=20u

.control
set num_threads=1

* no leakage
tran 5n 8u 0 20n
meas tran base avg v(shout) from=1u to=1.9u
meas tran top max v(shout) from=2u to=6u
let gain_0na = (top - base) * 1000 / 5
set gain_0na = $&gain_0na

* 50 nA
alterparam leak_na=50
reset
tran 5n 8u 0 20n
meas tran base avg v(shout) from=1u to=1.9u
meas tran top max v(shout) from=2u to=6u
let gain_50na = (top - base) * 1000 / 5
let gain_0na = $gain_0na

let gain_change_pct = abs(gain_50na / gain_0na - 1) * 100
print gain_0na gain_50na gain_change_pct
.endc
.end
