* OLECS channel: core, shaper and comparator

.subckt olecs vdd vss in shout hit vref_csa vref_krum vref_sh vth ibias_csa ibias_krum ibias_sh ibias_cmp
+ strobe vinj_lo vinj_hi
Xcore vdd vss in csa_out vref_csa vref_krum ibias_csa ibias_krum strobe vinj_lo vinj_hi olecs_core
Xshaper vdd vss csa_out shout vref_sh ibias_sh olecs_shaper
Xcomparator vdd vss shout vth hit ibias_cmp olecs_comparator

* estimated wire loads between the blocks; the drawn core carries its own
Cwire_shout shout vss 40f
Cwire_hit hit vss 15f
.ends
