* Gain through injection against gain through the detector, and the strobe's own charge

.include ../cells/olecs.sp
.include lib/detector.sp
.include lib/bias.sp
.include lib/harness.sp

Vsupply supply 0 {vdd}
Rsupply supply vdd 1

* an isolated Cinj-sized MIM, measured at this corner
Vmim mim 0 dc 0 ac 1
Xmim mim 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5

.param leak_na=5 cdet=20p charge_fc=10 tcharge=2u
.param step=0 threshold=0.05 strobe_on=0 tstrobe=2u strobe_width=20u

.control
set num_threads=1

* kit capacitance of Cinj
ac lin 1 100k 100k
let cinj_ff = abs(imag(i(vmim))) / (2 * pi * 100k) * 1e15
print cinj_ff
set cinj_ff = $&cinj_ff

* slope through the detector, 10 and 20 fC
tran 5n 8u 0 20n
meas tran base avg v(shout) from=1u to=1.9u
meas tran top max v(shout) from=2u to=6u
let amplitude = top - base
set diode_low = $&amplitude
alterparam charge_fc=20
reset
tran 5n 8u 0 20n
meas tran base avg v(shout) from=1u to=1.9u
meas tran top max v(shout) from=2u to=6u
let diode_mv_fc = (top - base - $diode_low) * 1000 / 10
set diode_mv_fc = $&diode_mv_fc

* slope through injection, steps of 0.2 and 0.4 V
alterparam charge_fc=0
alterparam strobe_on=1
alterparam step=0.2
reset
tran 5n 8u 0 20n
meas tran base avg v(shout) from=1u to=1.9u
meas tran top max v(shout) from=2u to=6u
let amplitude = top - base
set inject_low = $&amplitude
alterparam step=0.4
reset
tran 5n 8u 0 20n
meas tran base avg v(shout) from=1u to=1.9u
meas tran top max v(shout) from=2u to=6u
meas tran csa_out_low min v(xdut.csa_out) from=2u to=6u
let inject_mv_fc = (top - base - $inject_low) * 1000 / ($cinj_ff * 0.2)
let diode_mv_fc = $diode_mv_fc
let gain_error_pct = (inject_mv_fc / diode_mv_fc - 1) * 100
print diode_mv_fc inject_mv_fc gain_error_pct

* strobe with no step
alterparam step=0
reset
tran 5n 8u 0 20n
meas tran base avg v(shout) from=1u to=1.9u
meas tran top max v(shout) from=2u to=6u
meas tran bottom min v(shout) from=2u to=6u
let q_parasitic_fc = (top - base) * 1000 / $diode_mv_fc
if abs(bottom - base) > abs(top - base)
  let q_parasitic_fc = (bottom - base) * 1000 / $diode_mv_fc
end
print q_parasitic_fc
.endc
.end
