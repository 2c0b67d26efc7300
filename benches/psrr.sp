* Supply rejection from vdd to shout at 100 kHz and its worst from 10 kHz to 1 MHz, detector attached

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
save v(supply) v(shout) v(xdut.csa_out)

* the specified point
ac lin 1 100k 100k
let psrr_db = -db(v(shout) / v(supply))
let csa_out_psrr_db = -db(v(xdut.csa_out) / v(supply))
print psrr_db csa_out_psrr_db

* sweep for the worst point
* Paths of opposite phase can null the ripple at 100 kHz and leave more of it nearby.
* We sweep two decades at 40 points each and count the points, because a failed sweep
* leaves the 100 kHz plot current and a failed let leaves the one-point placeholder.
ac dec 40 10k 1meg
let sweep_db = 0
let sweep_db = -db(v(shout) / v(supply))
if length(sweep_db) < 81
  echo "psrr sweep: no rejection from 10 kHz to 1 MHz"
  quit 1
end
let sweep_khz = real(frequency) / 1000
let psrr_worst_db = vecmin(sweep_db)
let psrr_worst_khz = vecmax(sweep_khz * (sweep_db le psrr_worst_db))
print psrr_worst_db psrr_worst_khz

* rejection against frequency, in kHz and dB
set wr_singlescale
wrdata psrr.txt sweep_khz sweep_db
.endc
.end
