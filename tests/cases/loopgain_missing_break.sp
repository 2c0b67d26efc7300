* A loop named with no break in the circuit, which must fail

G1 0 n1 fb_only 0 1m
R1 n1 0 100k
C1 n1 0 1p
G2 amp_only 0 n1 0 1m
R2 amp_only 0 10k
C2 amp_only 0 10p
Vbreak_only fb_only amp_only dc 0 ac 0
Ibreak_only 0 fb_only dc 0 ac 0
Rload fb_only 0 10k

.control
set num_threads=1
set loops = ( only absent )
set names = ( only_pm_deg absent_pm_deg )
.endc
.include ../../benches/lib/loopgain.sp
.end
