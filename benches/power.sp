* Supply power at idle, bench bias currents included

.include ../cells/olecs.sp
.include lib/detector.sp
.include lib/bias.sp
.include lib/harness.sp

Vsupply supply 0 {vdd}
Rsupply supply vdd 1

.param leak_na=5 cdet=20p charge_fc=0 tcharge=2u
.param step=0 threshold=0.05 strobe_on=0 tstrobe=2u strobe_width=20u

.control
set num_threads=1
tran 10n 5u
meas tran supply_current avg i(vsupply) from=2u to=5u
meas tran supply_volts avg v(supply) from=2u to=5u
let power_mw = -supply_current * supply_volts * 1000
print power_mw
.endc
.end
