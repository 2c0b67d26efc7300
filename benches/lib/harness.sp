* Channel harness: references, detector, strobe and pin loads around the channel

* Each deck brings its own supply source and sets the parameters leak_na, cdet,
* charge_fc, tcharge, step, threshold, strobe_on, tstrobe and strobe_width.

Xbias vdd vref_csa vref_krum vref_sh vth vinj_lo vinj_hi ibias_csa ibias_krum ibias_sh ibias_cmp
+ olecs_bench_bias step={step} threshold={threshold}

* detector on the input pin
Vdet vdet 0 dc 5 ac 0
Xdetector in vdet olecs_detector ileak={leak_na*1n} cdet={cdet} charge={charge_fc*1f} tcharge={tcharge}

* strobe from the sequencer, 2 ns edges
Vstrobe strobe_source 0 pulse(0 {strobe_on*vdd} {tstrobe} 2n 2n {strobe_width} 1)
Rstrobe strobe_source strobe 100

Xdut vdd 0 in shout hit vref_csa vref_krum vref_sh vth ibias_csa ibias_krum ibias_sh ibias_cmp
+ strobe vinj_lo vinj_hi olecs

* pin loads
Cshout shout 0 5p
Chit hit 0 10f
