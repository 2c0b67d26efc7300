* Supply rejection from vdd to shout at 100 kHz, detector attached

.include ../cells/olecs.sp
.include lib/detector.sp
.include lib/bias.sp
.include lib/harness.sp

Vsupply supply 0 dc {vdd} ac 1
Rsupply supply vdd 1

.param leak_na=5 cdet=20p charge_fc=0 tcharge=2u
.param step=0 threshold=0.05 strobe_on=0 tstrobe=2u strobe_width=20u

.control
set num_threads=1
ac lin 1 100k 100k
let psrr_db = -db(v(shout) / v(supply))
let csa_out_psrr_db = -db(v(xdut.csa_out) / v(supply))
print psrr_db csa_out_psrr_db
.endc
.end
