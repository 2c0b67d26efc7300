* Loop phase margins of the CSA (20 pF and no detector) and of the shaper op-amp

* The CSA loop is taken from the core's ports, so it holds for the drawn core as
* well: a test current into in and the transimpedance to csa_out give the loop
* gain. The shaper loop is broken at the op-amp output, driven by the real core.
* Each copy has its own supply and bench references, so the injections of one
* copy cannot reach another.

.include ../cells/olecs.sp
.include lib/detector.sp
.include lib/bias.sp

* isolated Cf-sized MIM, measured at this corner
Vmim mim 0 dc 0 ac 1
Xmim mim 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* CSA with the detector (csa20) and without it (csa0)
Vsupply_csa20 supply_csa20 0 {vdd}
Rsupply_csa20 supply_csa20 vdd_csa20 1
Xbias_csa20 vdd_csa20 vref_csa_csa20 vref_krum_csa20 vref_sh_csa20 vth_csa20 vinj_lo_csa20 vinj_hi_csa20
+ ibias_csa_csa20 ibias_krum_csa20 ibias_sh_csa20 ibias_cmp_csa20 olecs_bench_bias
Vdet_csa20 vdet_csa20 0 5
Xdetector_csa20 in_csa20 vdet_csa20 olecs_detector ileak=5n cdet=20p
Itest_csa20 0 in_csa20 dc 0 ac 0
Xcore_csa20 vdd_csa20 0 in_csa20 out_csa20 vref_csa_csa20 vref_krum_csa20 ibias_csa_csa20 ibias_krum_csa20
+ strobe_csa20 vinj_lo_csa20 vinj_hi_csa20 olecs_core
Rstrobe_csa20 strobe_csa20 0 100
Xshaper_csa20 vdd_csa20 0 out_csa20 shout_csa20 vref_sh_csa20 ibias_sh_csa20 olecs_shaper
Xcomparator_csa20 vdd_csa20 0 shout_csa20 vth_csa20 hit_csa20 ibias_cmp_csa20 olecs_comparator
Cshout_csa20 shout_csa20 0 5.04p
Chit_csa20 hit_csa20 0 25f

Vsupply_csa0 supply_csa0 0 {vdd}
Rsupply_csa0 supply_csa0 vdd_csa0 1
Xbias_csa0 vdd_csa0 vref_csa_csa0 vref_krum_csa0 vref_sh_csa0 vth_csa0 vinj_lo_csa0 vinj_hi_csa0
+ ibias_csa_csa0 ibias_krum_csa0 ibias_sh_csa0 ibias_cmp_csa0 olecs_bench_bias
Vdet_csa0 vdet_csa0 0 5
Xdetector_csa0 in_csa0 vdet_csa0 olecs_detector ileak=5n cdet=1f
Itest_csa0 0 in_csa0 dc 0 ac 0
Xcore_csa0 vdd_csa0 0 in_csa0 out_csa0 vref_csa_csa0 vref_krum_csa0 ibias_csa_csa0 ibias_krum_csa0
+ strobe_csa0 vinj_lo_csa0 vinj_hi_csa0 olecs_core
Rstrobe_csa0 strobe_csa0 0 100
Xshaper_csa0 vdd_csa0 0 out_csa0 shout_csa0 vref_sh_csa0 ibias_sh_csa0 olecs_shaper
Xcomparator_csa0 vdd_csa0 0 shout_csa0 vth_csa0 hit_csa0 ibias_cmp_csa0 olecs_comparator
Cshout_csa0 shout_csa0 0 5.04p
Chit_csa0 hit_csa0 0 25f

* shaper loop, driven by the real core
Vsupply_shaper supply_shaper 0 {vdd}
Rsupply_shaper supply_shaper vdd_shaper 1
Xbias_shaper vdd_shaper vref_csa_shaper vref_krum_shaper vref_sh_shaper vth_shaper vinj_lo_shaper vinj_hi_shaper
+ ibias_csa_shaper ibias_krum_shaper ibias_sh_shaper ibias_cmp_shaper olecs_bench_bias
Vdet_shaper vdet_shaper 0 5
Xdetector_shaper in_shaper vdet_shaper olecs_detector ileak=5n cdet=20p
Xcore_shaper vdd_shaper 0 in_shaper csa_out_shaper vref_csa_shaper vref_krum_shaper ibias_csa_shaper ibias_krum_shaper
+ strobe_shaper vinj_lo_shaper vinj_hi_shaper olecs_core
Rstrobe_shaper strobe_shaper 0 100
Xopamp_shaper vdd_shaper 0 vref_sh_shaper inn_shaper amp_shaper ibias_sh_shaper olecs_opamp
Vbreak_shaper fb_shaper amp_shaper dc 0 ac 0
Ibreak_shaper 0 fb_shaper dc 0 ac 0
Xnetwork_shaper csa_out_shaper inn_shaper fb_shaper 0 olecs_shaper_network
Xcomparator_shaper vdd_shaper 0 fb_shaper vth_shaper hit_shaper ibias_cmp_shaper olecs_comparator
Cshout_shaper fb_shaper 0 5.04p
Chit_shaper hit_shaper 0 25f

.control
set num_threads=1

* kit capacitance of Cf
ac lin 1 100k 100k
let cf_farad = abs(imag(i(vmim))) / (2 * pi * 100k)
print cf_farad
set amplifiers = ( csa20 csa0 )
set names = ( csa_pm_deg csa_pm_deg )
set feedback = ( $&cf_farad $&cf_farad )
.endc
.include lib/transimpedance.sp

.control
set loops = ( shaper )
set names = ( shaper_pm_deg )
.endc
.include lib/loopgain.sp
.end
