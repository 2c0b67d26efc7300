* Charge amplifiers with known loops, for the loop gain from the transimpedance

* Each is an ideal two-pole inverting amplifier A0 / ((1 + s/p1)(1 + s/p2)) with
* Cin at the input and Cf = 200 fF around it, so T = A0 Cf/(Cin + Cf) / ((1 + s/p1)(1 + s/p2))
* and H = T/(1+T) holds exactly. 1 GOhm across Cf sets the DC level only.
* Amplifier slow: A0 1e5, p1 1 kHz, p2 1 MHz, Cin 20 pF: crossover 780.5 kHz, margin 52.10 degrees.
* Amplifier fast: A0 1e5, p1 1 kHz, p2 2 MHz, Cin 2 pF: crossover 4.036 MHz, margin 26.37 degrees.

Itest_slow 0 in_slow dc 0 ac 0
Cin_slow in_slow 0 20p
Cf_slow in_slow out_slow 200f
Rdc_slow in_slow out_slow 1g
E1_slow n1_slow 0 in_slow 0 -1e5
R1_slow n1_slow p1_slow 1k
C1_slow p1_slow 0 {1 / (6.283185307 * 1k * 1k)}
E2_slow n2_slow 0 p1_slow 0 1
R2_slow n2_slow p2_slow 1k
C2_slow p2_slow 0 {1 / (6.283185307 * 1k * 1meg)}
E3_slow out_slow 0 p2_slow 0 1

Itest_fast 0 in_fast dc 0 ac 0
Cin_fast in_fast 0 2p
Cf_fast in_fast out_fast 200f
Rdc_fast in_fast out_fast 1g
E1_fast n1_fast 0 in_fast 0 -1e5
R1_fast n1_fast p1_fast 1k
C1_fast p1_fast 0 {1 / (6.283185307 * 1k * 1k)}
E2_fast n2_fast 0 p1_fast 0 1
R2_fast n2_fast p2_fast 1k
C2_fast p2_fast 0 {1 / (6.283185307 * 1k * 2meg)}
E3_fast out_fast 0 p2_fast 0 1

.control
set num_threads=1
set amplifiers = ( slow fast )
set names = ( slow_pm_deg fast_pm_deg )
set feedback = ( 200e-15 200e-15 )
.endc
.include ../../benches/lib/transimpedance.sp
.end
