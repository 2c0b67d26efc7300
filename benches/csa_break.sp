* CSA loop phase margin by a break inside the core (schematic cross-check)

* The loop is rebuilt from the core's schematic parts with a break at the native
* follower's output, so this deck never sees the drawn core. Each copy has its
* own supply and bench references, so the injections of one copy cannot reach
* another. The copies repeat olecs_core's four parts and its Cf.

.include ../cells/csa.sp
.include ../cells/krummenacher.sp
.include ../cells/inject.sp
.include ../cells/shaper.sp
.include ../cells/opamp.sp
.include ../cells/comparator.sp
.include lib/detector.sp
.include lib/bias.sp

.param cf_width=10

* CSA loop with the detector (csa20) and without it (csa0)
Vsupply_csa20 supply_csa20 0 {vdd}
Rsupply_csa20 supply_csa20 vdd_csa20 1
Xbias_csa20 vdd_csa20 vref_csa_csa20 vref_krum_csa20 vref_sh_csa20 vth_csa20 vinj_lo_csa20 vinj_hi_csa20
+ ibias_csa_csa20 ibias_krum_csa20 ibias_sh_csa20 ibias_cmp_csa20 olecs_bench_bias
Vdet_csa20 vdet_csa20 0 5
Xdetector_csa20 in_csa20 vdet_csa20 olecs_detector ileak=5n cdet=20p
Xcsa_csa20 vdd_csa20 0 in_csa20 amp_csa20 vref_csa_csa20 ibias_csa_csa20 olecs_csa
Vbreak_csa20 fb_csa20 amp_csa20 dc 0 ac 0
Ibreak_csa20 0 fb_csa20 dc 0 ac 0
Xkrummenacher_csa20 vdd_csa20 0 in_csa20 fb_csa20 vref_krum_csa20 ibias_krum_csa20 olecs_krummenacher
Xinject_csa20 vdd_csa20 0 in_csa20 strobe_csa20 vinj_lo_csa20 vinj_hi_csa20 olecs_inject
Rstrobe_csa20 strobe_csa20 0 100
XCf_csa20 in_csa20 fb_csa20 sky130_fd_pr__cap_mim_m3_1 w={cf_width} l={cf_width}
Xshaper_csa20 vdd_csa20 0 fb_csa20 shout_csa20 vref_sh_csa20 ibias_sh_csa20 olecs_shaper
Xcomparator_csa20 vdd_csa20 0 shout_csa20 vth_csa20 hit_csa20 ibias_cmp_csa20 olecs_comparator
Cwire_in_csa20 in_csa20 0 20f
Cwire_csa_out_csa20 fb_csa20 0 40f
Cshout_csa20 shout_csa20 0 5.04p
Chit_csa20 hit_csa20 0 25f

Vsupply_csa0 supply_csa0 0 {vdd}
Rsupply_csa0 supply_csa0 vdd_csa0 1
Xbias_csa0 vdd_csa0 vref_csa_csa0 vref_krum_csa0 vref_sh_csa0 vth_csa0 vinj_lo_csa0 vinj_hi_csa0
+ ibias_csa_csa0 ibias_krum_csa0 ibias_sh_csa0 ibias_cmp_csa0 olecs_bench_bias
Vdet_csa0 vdet_csa0 0 5
Xdetector_csa0 in_csa0 vdet_csa0 olecs_detector ileak=5n cdet=1f
Xcsa_csa0 vdd_csa0 0 in_csa0 amp_csa0 vref_csa_csa0 ibias_csa_csa0 olecs_csa
Vbreak_csa0 fb_csa0 amp_csa0 dc 0 ac 0
Ibreak_csa0 0 fb_csa0 dc 0 ac 0
Xkrummenacher_csa0 vdd_csa0 0 in_csa0 fb_csa0 vref_krum_csa0 ibias_krum_csa0 olecs_krummenacher
Xinject_csa0 vdd_csa0 0 in_csa0 strobe_csa0 vinj_lo_csa0 vinj_hi_csa0 olecs_inject
Rstrobe_csa0 strobe_csa0 0 100
XCf_csa0 in_csa0 fb_csa0 sky130_fd_pr__cap_mim_m3_1 w={cf_width} l={cf_width}
Xshaper_csa0 vdd_csa0 0 fb_csa0 shout_csa0 vref_sh_csa0 ibias_sh_csa0 olecs_shaper
Xcomparator_csa0 vdd_csa0 0 shout_csa0 vth_csa0 hit_csa0 ibias_cmp_csa0 olecs_comparator
Cwire_in_csa0 in_csa0 0 20f
Cwire_csa_out_csa0 fb_csa0 0 40f
Cshout_csa0 shout_csa0 0 5.04p
Chit_csa0 hit_csa0 0 25f

.control
set num_threads=1
set loops = ( csa20 csa0 )
set names = ( csa_break_pm_deg csa_break_pm_deg )
.endc
.include lib/loopgain.sp
.end
