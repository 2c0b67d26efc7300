* Channel response to 5 fC through the detector with 5 nA of leakage

.include ../cells/olecs.sp
.include lib/detector.sp
.include lib/bias.sp
.include lib/harness.sp
.include lib/measures.sp

Vsupply supply 0 {vdd}
Rsupply supply vdd 1

.param leak_na=5 cdet=20p charge_fc=5 tcharge=2u
.param step=0 threshold=0.05 strobe_on=0 tstrobe=2u strobe_width=20u

.control
set num_threads=1

* 5 fC with 5 nA
tran 5n 40u 0 20n
meas tran base avg v(shout) from=1u to=1.9u
meas tran top max v(shout) from=2u to=6u
let hits = risingedges(v(hit), v(vdd)[0] / 2)
let peak_mv = (top - base) * 1000
print hits peak_mv

* 20 fC with no leakage, and the highest point of shout after its opposite lobe
alterparam charge_fc=20
alterparam leak_na=0
reset
tran 5n 40u 0 20n
meas tran base avg v(shout) from=1u to=1.9u
meas tran late max v(shout) from=6u to=40u
let hits_20fc_0na = risingedges(v(hit), v(vdd)[0] / 2)
let late_lobe_mv_0na = (late - base) * 1000
print hits_20fc_0na late_lobe_mv_0na

* 20 fC with 50 nA
alterparam leak_na=50
reset
tran 5n 40u 0 20n
meas tran base avg v(shout) from=1u to=1.9u
meas tran late max v(shout) from=6u to=40u
let hits_20fc_50na = risingedges(v(hit), v(vdd)[0] / 2)
let late_lobe_mv_50na = (late - base) * 1000
print hits_20fc_50na late_lobe_mv_50na
.endc
.end
