* OLECS comparator: PMOS-lvt pair with cross-coupled hysteresis load, output stage and inverter

.subckt olecs_comparator vdd vss in vth out ibias

* bias, 5 uA in, 2.5 uA reference, 7.5 uA tail
XMbias1 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbias2 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsink pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpref pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* tail, wide so that it stays saturated with about 0.2 V at ss_cold
XMtail1 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMtail2 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMtail3 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* input pair, n-well on the common source
* Sized 20/2 to hold the offset near 1.5 mV rms. Its gate capacitance is small
* against the 5 pF on shout, so the kickback stays well under a millivolt.
XMinp left in tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMinn right vth tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* hysteresis load
* The cross to diode ratio of 2.3:2 sets the hysteresis. The trip points are
* where the pair's current ratio equals it, so the width depends only on the
* pair's inversion level. Long loads run in strong inversion, which keeps the
* ratio's mismatch, and with it the hysteresis spread, near 1 mV.
XMdl left left vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdr right right vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMxl left right vss vss sky130_fd_pr__nfet_01v8 w=2.3 l=4 ad=0.667 as=0.667 pd=5.18 ps=5.18
XMxr right left vss vss sky130_fd_pr__nfet_01v8 w=2.3 l=4 ad=0.667 as=0.667 pd=5.18 ps=5.18

* output stage, half the diode current
XMol mirror left vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMor stage right vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMpm mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMps stage mirror vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* inverter
XMin out stage vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XMip out stage vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18

.ends olecs_comparator
