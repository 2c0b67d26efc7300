* Comparator trip points, hysteresis and delay at 10 mV of overdrive

.include ../cells/olecs.sp

Vsupply supply 0 {vdd}
Rsupply supply vdd 1

* threshold and bias current as the channel bench gives them
Vth threshold_source 0 0.65
Rth threshold_source vth 2k
Cth vth 0 10n
Ibias vdd ibias_cmp 5u
Rbias vdd ibias_cmp 100meg
Cbias vdd ibias_cmp 1p

* shaper output through its pin load; a 0.5 mV/us triangle by default
.param rise_start=10u rise_end=210u top=0.70 end_time=410u end_level=0.60
Vin in_source 0 pwl(0 0.60 {rise_start} 0.60 {rise_end} {top} {end_time} {end_level})
Rin in_source in 2k
Cin in 0 5p
Xcomparator vdd 0 in vth hit ibias_cmp olecs_comparator
Chit hit 0 25f

.control
set num_threads=1

* trip points on the triangle
tran 20n 410u
let half = v(vdd)[0] / 2
meas tran rising_at when v(hit)=$&half rise=1
meas tran falling_at when v(hit)=$&half fall=1
meas tran rising_trip find v(in) at=rising_at
meas tran falling_trip find v(in) at=falling_at
meas tran threshold avg v(vth) from=10u to=400u
let hysteresis_mv = (rising_trip - falling_trip) * 1000
let offset_mv = ((rising_trip + falling_trip) / 2 - threshold) * 1000
print hysteresis_mv offset_mv

* 2 ns step from the baseline to 10 mV past the rising trip point
let overdriven = rising_trip + 0.01
alterparam rise_start=2u
alterparam rise_end=2.002u
alterparam top=$&overdriven
alterparam end_time=6u
alterparam end_level=$&overdriven
reset
tran 1n 6u
let half = v(vdd)[0] / 2
meas tran hit_at when v(hit)=$&half rise=1
let delay_ns = (hit_at - 2u) * 1e9
print delay_ns
.endc
.end
