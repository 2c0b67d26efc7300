* Test mode: the sequencer in d_cosim fires four strobes at 20 fC through the channel and counts its hits

.include ../cells/olecs.sp
.include lib/detector.sp
.include lib/bias.sp
.include lib/measures.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

Vsupply supply 0 {vdd}
Rsupply supply vdd 1

* set from the kit's Cinj before the transient
.param step=0

* references, detector with 5 nA and no charge of its own, channel and shaper pin load
Xbias vdd vref_csa vref_krum vref_sh vth vinj_lo vinj_hi ibias_csa ibias_krum ibias_sh ibias_cmp
+ olecs_bench_bias step={step} threshold=0.05
Vdet vdet 0 dc 5 ac 0
Xdetector in vdet olecs_detector ileak=5n cdet=20p charge=0
Xdut vdd 0 in shout hit vref_csa vref_krum vref_sh vth ibias_csa ibias_krum ibias_sh ibias_cmp
+ strobe vinj_lo vinj_hi olecs
Cshout shout 0 5p

* an isolated Cinj-sized MIM, read at this corner
Vmim mim 0 0
Xmim mim 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* tester: the sequencer with its clock, reset and register writes, in Icarus
* The first node of each vector is the highest bit of the wrapper's port.
atester [hit_digital] [strobe_digital busy done finished refused
+ count9 count8 count7 count6 count5 count4 count3 count2 count1 count0] null tester
.model tester d_cosim simulation="ivlng" sim_args=["$ROOT/build/testmode/olecs_testmode.vvp"]

* strobe out through a kit buffer on the channel's supply
astrobe [strobe_digital] [strobe_drive] strobe_bridge
.model strobe_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=2n t_fall=2n
Rstrobe strobe_drive strobe_buffered 100
Xstrobe_buffer strobe_buffered 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2

* hit back through a kit buffer, into the tester's pin
Xhit_buffer hit 0 0 vdd vdd hit_pin sky130_fd_sc_hd__buf_2
Chit_pin hit_pin 0 10f
ahit [hit_pin] [hit_digital] hit_bridge
* one threshold, so that a slow edge never hands the synchroniser an unknown
.model hit_bridge adc_bridge in_low={vdd/2} in_high={vdd/2}

* tester state as 0/1 levels for the measures
astatus [busy done finished refused count9 count8 count7 count6 count5 count4 count3 count2 count1 count0]
+ [busy_level done_level finished_level refused_level
+ count9_level count8_level count7_level count6_level count5_level
+ count4_level count3_level count2_level count1_level count0_level] status_bridge
.model status_bridge dac_bridge out_low=0 out_high=1 out_undef=0.5

.control
set num_threads=1

* kit capacitance of Cinj, and the step that makes 20 fC of it
* The MIM is read from its instance, which holds the kit's value at this corner. An ac
* analysis would start the Icarus simulation, which can run only once in an ngspice process.
let cinj_ff = @c.xmim.c1[capacitance] * 1e15
let step_v = 20 / cinj_ff
print cinj_ff step_v
alterparam step=$&step_v
reset

* reset, the first low period and four periods of 40 us
save v(vdd) v(strobe) v(hit) v(vinj_hi) v(vinj_lo) v(busy_level) v(done_level) v(finished_level)
+ v(refused_level) v(count9_level) v(count8_level) v(count7_level) v(count6_level) v(count5_level)
+ v(count4_level) v(count3_level) v(count2_level) v(count1_level) v(count0_level)
tran 10n 201u 0 100n

* step across Cinj, strobes at the strobe pin and hits at the channel's output
* The falling strobe edge gives a hit of its own a few microseconds later, from the opposite
* lobe of its negative pulse, so the channel's hits are split by the strobe level. The time
* from the last falling edge to the end of its hit must stay well inside the 20 us low half.
let step_applied_v = v(vinj_hi)[0] - v(vinj_lo)[0]
let half_supply = v(vdd)[0] / 2
let high = v(strobe) gt half_supply
let strobes = risingedges(v(strobe), half_supply)
let channel_hits_high = risingedges(v(hit) * high, half_supply)
let channel_hits_low = risingedges(v(hit) * (1 - high), half_supply)
let strobe_fall = lastrise(v(vdd) - v(strobe), half_supply, time)
let hit_fall = lastrise(v(vdd) - v(hit), half_supply, time)
print step_applied_v strobes channel_hits_high channel_hits_low

* tester state at the end, and the count it read from the hit register
let last = length(time) - 1
let busy_end = v(busy_level)[last]
let done_end = v(done_level)[last]
let finished_end = v(finished_level)[last]
let refused_end = v(refused_level)[last]
print busy_end done_end finished_end refused_end
if busy_end < 0.5 and done_end > 0.5 and finished_end > 0.5 and refused_end < 0.5
  let bits = v(count0_level)[last] + 2 * v(count1_level)[last] + 4 * v(count2_level)[last]
  let bits = bits + 8 * v(count3_level)[last] + 16 * v(count4_level)[last] + 32 * v(count5_level)[last]
  let bits = bits + 64 * v(count6_level)[last] + 128 * v(count7_level)[last]
  let hits = bits + 256 * v(count8_level)[last] + 512 * v(count9_level)[last]
  let done_us = lastrise(v(done_level), 0.5, time) * 1e6
  let lobe_end_us = (hit_fall - strobe_fall) * 1e6
  print hits done_us lobe_end_us
else
  echo testmode: the strobe train did not finish, so no hit count was read
end
.endc
.end
