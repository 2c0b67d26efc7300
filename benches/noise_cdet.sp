* ENC against detector capacitance at 5 nA: .noise over the transient's gain, for the datasheet

.include ../cells/olecs.sp
.include lib/detector.sp
.include lib/bias.sp
.include lib/harness.sp

Vsupply supply 0 {vdd}
Rsupply supply vdd 1

.param leak_na=5 cdet=20p charge_fc=5 tcharge=2u
.param step=0 threshold=0.05 strobe_on=0 tstrobe=2u strobe_width=20u

.control
set num_threads=1
save v(shout)

foreach capacitance 5 10 20 30 40
  alterparam cdet={$capacitance}p
  reset

  * gain per electron from 5 fC
  tran 5n 8u 0 20n
  meas tran base avg v(shout) from=1u to=1.9u
  meas tran top max v(shout) from=2u to=6u
  let volts_per_electron = (top - base) / (5e-15 / 1.602177e-19)
  set volts_per_electron = $&volts_per_electron

  noise v(shout) vdet dec 20 100 100meg 1
  let cdet_pf = $capacitance
  let enc_e = onoise_total / $volts_per_electron
  print cdet_pf enc_e
end
.endc
.end
