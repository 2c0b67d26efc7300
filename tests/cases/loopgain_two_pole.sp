* Two-pole loops with known phase margins, for the loop-gain measurement

* Each loop is two transconductors (1 mS) into RC loads, and each break sees
* 10 kOhm on both sides, so T = 500 / ((1 + s R1 C1)(1 + s 5k C2)).
* Loop fast: C1 1 pF, C2 10 pF, crossover 50.3 MHz, margin 5.44 degrees.
* Loop slow: C1 100 pF, C2 10 pF, crossover 4.56 MHz, margin 35.1 degrees.

G1fast 0 n1fast fb_fast 0 1m
R1fast n1fast 0 100k
C1fast n1fast 0 1p
G2fast amp_fast 0 n1fast 0 1m
R2fast amp_fast 0 10k
C2fast amp_fast 0 10p
Vbreak_fast fb_fast amp_fast dc 0 ac 0
Ibreak_fast 0 fb_fast dc 0 ac 0
Rloadfast fb_fast 0 10k

G1slow 0 n1slow fb_slow 0 1m
R1slow n1slow 0 100k
C1slow n1slow 0 100p
G2slow amp_slow 0 n1slow 0 1m
R2slow amp_slow 0 10k
C2slow amp_slow 0 10p
Vbreak_slow fb_slow amp_slow dc 0 ac 0
Ibreak_slow 0 fb_slow dc 0 ac 0
Rloadslow fb_slow 0 10k

.control
set num_threads=1
set loops = ( fast slow )
set names = ( fast_pm_deg slow_pm_deg )
.endc
.include ../../benches/lib/loopgain.sp
.end
