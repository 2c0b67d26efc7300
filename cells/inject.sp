* OLECS charge injection: switched MIM capacitor on csa_in

.subckt olecs_inject vdd vss in strobe vinj_lo vinj_hi

* local strobe buffer, so the strobe line ends here and never runs near csa_in
XMinv1n strobe_b strobe vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMinv1p strobe_b strobe vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMinv2n select strobe_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMinv2p select strobe_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* bottom plate switches, one of the two is always on
XMhin plate select vinj_hi vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMhip plate strobe_b vinj_hi vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlon plate strobe_b vinj_lo vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlop plate select vinj_lo vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* injection capacitor, 53 fF at tt
XCinj in plate sky130_fd_pr__cap_mim_m3_1 w=5 l=5

.ends olecs_inject
