* Small hierarchical core for the flattening
.subckt inner a b
+ vdd
R1 a mid 1k
XM1 mid b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 $ on the inner supply
.ends inner

.subckt amp vdd vss in out
XMin out in tail vdd sky130_fd_pr__pfet_01v8_lvt w = 2 l=1
Xbias tail vss vdd inner
C1 out 0 1p
.ends amp

.subckt olecs_core vdd vss in csa_out
Xcsa vdd vss in csa_out amp
Xkrum vdd vss csa_out in amp
XCf in csa_out sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends olecs_core
