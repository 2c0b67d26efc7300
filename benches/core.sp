* Core alone: csa_out step for 5 fC at 0 and 50 nA of leakage, into the real shaper

.include ../cells/olecs_core.sp
.include ../cells/shaper.sp
.include ../cells/opamp.sp
.include lib/detector.sp
.include lib/bias.sp

Vsupply supply 0 {vdd}
Rsupply supply vdd 1

.param leak_na=0

* references, detector and strobe held low
Xbias vdd vref_csa vref_krum vref_sh vth vinj_lo vinj_hi ibias_csa ibias_krum ibias_sh ibias_cmp
+ olecs_bench_bias
Vdet vdet 0 5
Xdetector in vdet olecs_detector ileak={leak_na*1n} cdet=20p charge=5f tcharge=2u
Rstrobe strobe 0 100

Xcore vdd 0 in csa_out vref_csa vref_krum ibias_csa ibias_krum strobe vinj_lo vinj_hi olecs_core

* shaper load with its pin
Xshaper vdd 0 csa_out shout vref_sh ibias_sh olecs_shaper
Cshout shout 0 5p

.control
set num_threads=1
save v(csa_out) v(shout)

* no leakage
tran 5n 8u 0 20n
meas tran base avg v(csa_out) from=1u to=1.9u
meas tran bottom min v(csa_out) from=2u to=6u
let step_0na_mv_fc = (base - bottom) * 1000 / 5
set step_0na_mv_fc = $&step_0na_mv_fc
set baseline_0na = $&base

* 50 nA
alterparam leak_na=50
reset
tran 5n 8u 0 20n
meas tran base avg v(csa_out) from=1u to=1.9u
meas tran bottom min v(csa_out) from=2u to=6u
let step_50na_mv_fc = (base - bottom) * 1000 / 5
let step_0na_mv_fc = $step_0na_mv_fc
let baseline_shift_mv = ($baseline_0na - base) * 1000

let gain_change_pct = abs(step_50na_mv_fc / step_0na_mv_fc - 1) * 100
print step_0na_mv_fc step_50na_mv_fc baseline_shift_mv gain_change_pct
.endc
.end
