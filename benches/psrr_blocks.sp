* Supply rejection of each block at 100 kHz: CSA, Krummenacher network and shaper op-amp

* Only the block under test sits on a rippled supply (supply_X, ac 1 through 1 Ohm).
* Its loads and bench references run from a quiet copy of vdd (quiet_X), so each group
* shows one path of the channel's rejection on its own.

.include ../cells/olecs_core.sp
.include ../cells/krummenacher.sp
.include ../cells/shaper.sp
.include ../cells/opamp.sp
.include ../cells/comparator.sp
.include lib/detector.sp
.include lib/bias.sp

* CSA: core on the ripple, detector attached, shaper and comparator as its load
Vsupply_csa supply_csa 0 dc {vdd} ac 1
Rsupply_csa supply_csa vdd_csa 1
Vquiet_csa quiet_supply_csa 0 dc {vdd}
Rquiet_csa quiet_supply_csa quiet_csa 1
Xbias_csa quiet_csa vref_csa_csa vref_krum_csa vref_sh_csa vth_csa vinj_lo_csa vinj_hi_csa
+ ibias_csa_csa ibias_krum_csa ibias_sh_csa ibias_cmp_csa olecs_bench_bias
Vdet_csa vdet_csa 0 dc 5 ac 0
Xdetector_csa in_csa vdet_csa olecs_detector ileak=5n cdet=20p
Itest_csa 0 in_csa dc 0 ac 0
Rstrobe_csa strobe_csa 0 100
Xcore_csa vdd_csa 0 in_csa csa_out_csa vref_csa_csa vref_krum_csa ibias_csa_csa ibias_krum_csa
+ strobe_csa vinj_lo_csa vinj_hi_csa olecs_core
Xshaper_csa quiet_csa 0 csa_out_csa shout_csa vref_sh_csa ibias_sh_csa olecs_shaper
Xcomparator_csa quiet_csa 0 shout_csa vth_csa hit_csa ibias_cmp_csa olecs_comparator
Cshout_csa shout_csa 0 5.04p
Chit_csa hit_csa 0 25f

* Krummenacher network alone on the ripple
* in and out are held through 2 kOhm and 10 nF at the CSA copy's own operating
* point (set in the control block), and Vsense_krum reads the current into in.
Vsupply_krum supply_krum 0 dc {vdd} ac 1
Rsupply_krum supply_krum vdd_krum 1
Vquiet_krum quiet_supply_krum 0 dc {vdd}
Rquiet_krum quiet_supply_krum quiet_krum 1
Vref_krum ref_krum_krum 0 dc 0.45
Rref_krum ref_krum_krum vref_krum_krum 2k
Cref_krum vref_krum_krum 0 10n
Ibias_krum quiet_krum ibias_krum 100n
Rbias_krum quiet_krum ibias_krum 100meg
Cbias_krum quiet_krum ibias_krum 1p
Vhold_in_krum hold_in_krum 0 dc 0.35
Rhold_in_krum hold_in_krum held_in_krum 2k
Chold_in_krum held_in_krum 0 10n
Vsense_krum held_in_krum in_krum dc 0
Vhold_out_krum hold_out_krum 0 dc 0.45
Rhold_out_krum hold_out_krum out_krum 2k
Chold_out_krum out_krum 0 10n
Xkrum vdd_krum 0 in_krum out_krum vref_krum_krum ibias_krum olecs_krummenacher

* shaper on the ripple, driven by a quiet core with its detector
Vsupply_shaper supply_shaper 0 dc {vdd} ac 1
Rsupply_shaper supply_shaper vdd_shaper 1
Vquiet_shaper quiet_supply_shaper 0 dc {vdd}
Rquiet_shaper quiet_supply_shaper quiet_shaper 1
Xbias_shaper quiet_shaper vref_csa_shaper vref_krum_shaper unused_vref_sh_shaper vth_shaper
+ vinj_lo_shaper vinj_hi_shaper ibias_csa_shaper ibias_krum_shaper ibias_sh_shaper ibias_cmp_shaper
+ olecs_bench_bias
* vref_sh has its own source here, so that the noise gain can be driven from it
Vsh_shaper ref_sh_shaper 0 dc 0.6 ac 0
Rsh_shaper ref_sh_shaper vref_sh_shaper 2k
Csh_shaper vref_sh_shaper 0 10n
Vdet_shaper vdet_shaper 0 dc 5 ac 0
Xdetector_shaper in_shaper vdet_shaper olecs_detector ileak=5n cdet=20p
Rstrobe_shaper strobe_shaper 0 100
Xcore_shaper quiet_shaper 0 in_shaper csa_out_shaper vref_csa_shaper vref_krum_shaper ibias_csa_shaper
+ ibias_krum_shaper strobe_shaper vinj_lo_shaper vinj_hi_shaper olecs_core
Xshaper vdd_shaper 0 csa_out_shaper shout_shaper vref_sh_shaper ibias_sh_shaper olecs_shaper
Xcomparator_shaper quiet_shaper 0 shout_shaper vth_shaper hit_shaper ibias_cmp_shaper olecs_comparator
Cshout_shaper shout_shaper 0 5.04p
Chit_shaper hit_shaper 0 25f

.control
set num_threads=1
save v(vdd_csa) v(in_csa) v(csa_out_csa) v(shout_csa) v(vdd_krum) i(vsense_krum) v(vdd_shaper) v(shout_shaper)
+ v(vref_sh_shaper)

* holding levels from the CSA copy
op
let level_in = v(in_csa)
let level_out = v(csa_out_csa)
alter vhold_in_krum dc = level_in
alter vhold_out_krum dc = level_out
echo "krum_in_level_v = $&level_in"
echo "krum_out_level_v = $&level_out"

* ripple on the three blocks
ac lin 1 100k 100k
let csa_ripple = v(csa_out_csa) / v(vdd_csa)
let csa_shout_ripple = v(shout_csa) / v(vdd_csa)
let krum_current = -i(vsense_krum) / v(vdd_krum)
let shaper_ripple = v(shout_shaper) / v(vdd_shaper)

* test current into in and test voltage on vref_sh, ripple off
alter vsupply_csa acmag = 0
alter vsupply_krum acmag = 0
alter vsupply_shaper acmag = 0
alter itest_csa acmag = 1
alter vsh_shaper acmag = 1
ac lin 1 100k 100k
let transimpedance = v(csa_out_csa)
let shout_transimpedance = v(shout_csa)
* The noise gain is shout over the op-amp's non-inverting input (the vref_sh pin),
* with the core's output impedance on the input arm and the real loads on shout.
let noise_gain = mag(v(shout_shaper) / v(vref_sh_shaper))

* Every ratio below divides by a measured gain, and a source that the alters
* missed would leave it at zero. Stop on that instead of printing a figure.
if mag(transimpedance) < 1k
  echo "transimpedance from in to csa_out too small"
  quit 1
end
if noise_gain < 1
  echo "noise gain too small"
  quit 1
end

* CSA, ripple referred to in as a current (nA per volt of vdd) and as a charge
* per volt at 100 kHz (fC/V, which reads as fF from vdd to in), phases against vdd
let csa_psrr_db = -db(ac1.csa_ripple)
let csa_in_current = ac1.csa_ripple / transimpedance
let csa_in_ripple_na_per_v = mag(csa_in_current) * 1e9
let csa_in_ripple_fc_per_v = csa_in_ripple_na_per_v / (2 * pi * 100k) * 1e6
let csa_in_ripple_phase_deg = cph(csa_in_current) * 180 / pi
let csa_shout_psrr_db = -db(ac1.csa_shout_ripple)

* Krummenacher, current pushed into in, and the same current at shout
let krum_ripple_na_per_v = mag(ac1.krum_current) * 1e9
let krum_ripple_phase_deg = cph(ac1.krum_current) * 180 / pi
let krum_shout_psrr_db = -db(ac1.krum_current * shout_transimpedance)

* shaper, and the op-amp referred to its input
let shaper_psrr_db = -db(ac1.shaper_ripple)
let opamp_psrr_db = shaper_psrr_db + db(noise_gain)
let noise_gain_100k = noise_gain

print csa_psrr_db csa_in_ripple_na_per_v csa_in_ripple_fc_per_v csa_in_ripple_phase_deg
print csa_shout_psrr_db krum_ripple_na_per_v krum_ripple_phase_deg krum_shout_psrr_db
print shaper_psrr_db opamp_psrr_db noise_gain_100k
.endc
.end
