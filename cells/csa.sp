* OLECS charge amplifier: PMOS-lvt folded cascode with native follower

.subckt olecs_csa vdd vss in out vref_csa ibias

* bias reference, 20 uA
XMref ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMrefp pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMpdiode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* cascode gate bias
XMcnsrc ncasc pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcndiode ncasc ncasc vss vss sky130_fd_pr__nfet_01v8 w=1 l=7.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcpsink pcasc fbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMcpdiode pcasc pcasc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input pair, n-well on the common source
* tail 30:1 from the reference, wide for a low saturation voltage at the slow cold corner
XMtail tail pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=240 l=1 ad=69.6 as=69.6 pd=480.58 ps=480.58
* 400 um wide for series noise against 20 pF. L is 0.8 rather than 0.5 because the input
* device's output resistance sets the fold node and, with it, the open-loop gain.
XMin fold_out in tail tail sky130_fd_pr__pfet_01v8_lvt w=400 l=0.8 ad=116 as=116 pd=800.58 ps=800.58
XMref_in fold_ref vref_csa tail tail sky130_fd_pr__pfet_01v8_lvt w=400 l=0.8 ad=116 as=116 pd=800.58 ps=800.58

* fold sinks, 360 uA each (18:1), long channel for low noise
XMsink_out fold_out ibias vss vss sky130_fd_pr__nfet_01v8 w=90 l=2 ad=26.1 as=26.1 pd=180.58 ps=180.58
XMsink_ref fold_ref ibias vss vss sky130_fd_pr__nfet_01v8 w=90 l=2 ad=26.1 as=26.1 pd=180.58 ps=180.58

* NMOS cascodes
XMcn_out high ncasc fold_out vss sky130_fd_pr__nfet_01v8 w=60 l=1.5 ad=17.4 as=17.4 pd=120.6 ps=120.6
XMcn_ref mirror ncasc fold_ref vss sky130_fd_pr__nfet_01v8 w=60 l=1.5 ad=17.4 as=17.4 pd=120.6 ps=120.6

* cascoded PMOS mirror load, 60 uA per branch
XMcp_out high pcasc load_out vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.6 ps=160.6
XMcp_ref mirror pcasc load_ref vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.6 ps=160.6
XMload_out load_out mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMload_ref load_ref mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58

* compensation at the high-impedance node, 3.3 pF for the loop without a detector
XCcomp high vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* native source follower, 20 uA
* small W/L, so that about 0.4 V of Vgs keeps the high node clear of the NMOS cascode
XMfollow vdd high out vss sky130_fd_pr__nfet_03v3_nvt w=1.5 l=0.9 ad=0.435 as=0.435 pd=3.58 ps=3.58
* the sink runs at low overdrive because csa_out swings down to 0.2 V
XMfsrc fbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMfdiode fbias fbias vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMfsink out fbias vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

.ends olecs_csa
