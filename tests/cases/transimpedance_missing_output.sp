* An amplifier named with no output node in the circuit, which must fail

Itest_only 0 in_only dc 0 ac 0
Cin_only in_only 0 20p
Cf_only in_only out_only 200f
Rdc_only in_only out_only 1g
E1_only n1_only 0 in_only 0 -1e5
R1_only n1_only p1_only 1k
C1_only p1_only 0 {1 / (6.283185307 * 1k * 1k)}
E2_only out_only 0 p1_only 0 1

.control
set num_threads=1
set amplifiers = ( only absent )
set names = ( only_pm_deg absent_pm_deg )
set feedback = ( 200e-15 200e-15 )
.endc
.include ../../benches/lib/transimpedance.sp
.end
