* Start-up: vdd ramps from zero in 10 us, then 5 fC arrives 5 ms later

.include ../cells/olecs.sp
.include lib/detector.sp
.include lib/bias.sp
.include lib/harness.sp
.include lib/measures.sp

Vsupply supply 0 pwl(0 0 10u {vdd})
Rsupply supply vdd 1

.param leak_na=5 cdet=20p charge_fc=5 tcharge=5m
.param step=0 threshold=0.05 strobe_on=0 tstrobe=2u strobe_width=20u

.control
set num_threads=1
tran 10n 5.015m 0 1u
meas tran base avg v(shout) from=4.99m to=5m
meas tran top max v(shout) from=5m to=5.004m
let peak_mv = (top - base) * 1000

* hits of the pulse, and any edge while the supply and biases settle
let late = time gt 4.9m
let half_supply = v(vdd)[length(time) - 1] / 2
let hits = risingedges(v(hit) * late, half_supply)
let powerup_hits = risingedges(v(hit) * (1 - late), half_supply)
let last_powerup_hit_ms = lastrise(v(hit) * (1 - late), half_supply, time) * 1000
print hits powerup_hits last_powerup_hit_ms peak_mv
.endc
.end
