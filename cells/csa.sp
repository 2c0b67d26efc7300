* OLECS charge amplifier: PMOS-lvt folded cascode with native follower

.subckt olecs_csa vdd vss in out vref_csa ibias

* bias reference, 20 uA
XMref ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=6 ad=2.9 as=2.9 pd=20.58 ps=20.58

* NMOS gate filter to vss, about 1.9 MOhm and 30 pF
* The bench's 1 pF across ibias_csa puts about 3 mV/V on the reference diode at 100 kHz and ten
* times that at 1 MHz. Every sink takes nbias after this filter. The poly sits over substrate and
* the capacitors on vss, so stray capacitance of this net goes to the rail it is referred to.
XRnb1 ibias nb1 vss sky130_fd_pr__res_high_po_0p35 l=250
XRnb2 nb1 nb2 vss sky130_fd_pr__res_high_po_0p35 l=250
XRnb3 nb2 nb3 vss sky130_fd_pr__res_high_po_0p35 l=250
XRnb4 nb3 nb4 vss sky130_fd_pr__res_high_po_0p35 l=250
XRnb5 nb4 nb5 vss sky130_fd_pr__res_high_po_0p35 l=250
XRnb6 nb5 nb6 vss sky130_fd_pr__res_high_po_0p35 l=250
XRnb7 nb6 nb7 vss sky130_fd_pr__res_high_po_0p35 l=250
XRnb8 nb7 nbias vss sky130_fd_pr__res_high_po_0p35 l=250
XCnb1 vss nbias vss vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
XCnb2 vss nbias vss vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58

* tail replica, 60 uA, 1:10 of the tail
* The replica drives the tail gates directly, so pbias follows vdd through 1/gm and not through
* the ratio of its stray capacitance to a filter. Its source unit matches one of the tail's ten.
XMrefp refc nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=30 l=6 ad=8.7 as=8.7 pd=60.58 ps=60.58
* long, because refc's motion with pbias modulates the reference through XMrefp
XMrefc pbias ncasc refc vss sky130_fd_pr__nfet_01v8 w=60 l=3 ad=17.4 as=17.4 pd=120.58 ps=120.58
XMpdiode pbias pbias psrc vdd sky130_fd_pr__pfet_01v8_lvt w=288 l=2 ad=83.52 as=83.52 pd=576.58 ps=576.58
XRpdiode vdd psrc vdd sky130_fd_pr__res_high_po_1p41 l=6.7

* PMOS cascode gate, a load replica and a poly drop below vdd
* The drop sets the loads' Vsd and tracks the load's Vsg over the corners, where a lone diode
* left the reference cascode in triode at ff_hot.
XMpbsink pcasc nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=6 ad=0.73 as=0.73 pd=5.58 ps=5.58
XMpbdiode pbx pbx vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12.3 l=2 ad=3.57 as=3.57 pd=25.18 ps=25.18
XRpb pbx pcasc vdd sky130_fd_pr__res_high_po_0p35 l=46
XCpc vdd pcasc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58

* NMOS cascode gate for the replica sink, the boost bias and the follower, filtered to vss
* Its source mirrors the load replica, which the bench current feeds without waiting for pbias.
XMcnsrc ncdiode pbx vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12.3 l=2 ad=3.57 as=3.57 pd=25.18 ps=25.18
XMcndiode ncdiode ncdiode vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRnc1 ncdiode nc1 vss sky130_fd_pr__res_high_po_0p35 l=250
XRnc2 nc1 nc2 vss sky130_fd_pr__res_high_po_0p35 l=250
XRnc3 nc2 nc3 vss sky130_fd_pr__res_high_po_0p35 l=250
XRnc4 nc3 ncasc vss sky130_fd_pr__res_high_po_0p35 l=250
XCnc vss ncasc vss vss sky130_fd_pr__nfet_01v8 w=200 l=20 ad=58 as=58 pd=400.58 ps=400.58

* boost load bias, 16 uA
* cascoded, because its drain follows vdd and every boost load and the follower source copy it
XMbsinkc bbias ncasc bsc vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMbsink bsc nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMbdiode bbias bbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=76.8 l=4 ad=22.27 as=22.27 pd=154.18 ps=154.18

* tail cascode gate, filtered to vdd
* The diode's source drop moves tcasc down with the tail's degeneration.
XMtcsrc tcdiode tcdiode tcs vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRtcs vdd tcs vdd sky130_fd_pr__res_high_po_0p35 l=12
XMtcsink tcdiode nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=6 ad=0.73 as=0.73 pd=5.58 ps=5.58
XRtc1 tcdiode tc1 vdd sky130_fd_pr__res_high_po_0p35 l=250
XRtc2 tc1 tc2 vdd sky130_fd_pr__res_high_po_0p35 l=250
XRtc3 tc2 tc3 vdd sky130_fd_pr__res_high_po_0p35 l=250
XRtc4 tc3 tcasc vdd sky130_fd_pr__res_high_po_0p35 l=250
* large against the cascode's 0.5 pF of gate-drain capacitance to the common source
XCtc vdd tcasc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=200 l=20 ad=58 as=58 pd=400.58 ps=400.58

* tail, about 600 uA in four quarters, each with its own source units
* The tail is cascoded because ripple on the common source reaches csa_in through the
* input device's gate capacitance and comes out amplified by Cin/Cf. The degeneration divides
* the tail's transconductance, and with it what the replica's noise and pbias's error add.
XRt1 vdd ts1 vdd sky130_fd_pr__res_high_po_1p41 l=6.7
XRt2 vdd ts1 vdd sky130_fd_pr__res_high_po_1p41 l=6.7
XRt3 vdd ts1 vdd sky130_fd_pr__res_high_po_1p41 l=6.7
XRt4 vdd ts1 vdd sky130_fd_pr__res_high_po_1p41 l=6.7
XRt5 vdd ts1 vdd sky130_fd_pr__res_high_po_1p41 l=6.7
XRt6 vdd ts2 vdd sky130_fd_pr__res_high_po_1p41 l=6.7
XRt7 vdd ts2 vdd sky130_fd_pr__res_high_po_1p41 l=6.7
XRt8 vdd ts2 vdd sky130_fd_pr__res_high_po_1p41 l=6.7
XRt9 vdd ts2 vdd sky130_fd_pr__res_high_po_1p41 l=6.7
XRt10 vdd ts2 vdd sky130_fd_pr__res_high_po_1p41 l=6.7
XMtail1 tail_top pbias ts1 vdd sky130_fd_pr__pfet_01v8_lvt w=720 l=2 ad=208.8 as=208.8 pd=1440.58 ps=1440.58
XMtail2 tail_top pbias ts1 vdd sky130_fd_pr__pfet_01v8_lvt w=720 l=2 ad=208.8 as=208.8 pd=1440.58 ps=1440.58
XMtail3 tail_top pbias ts2 vdd sky130_fd_pr__pfet_01v8_lvt w=720 l=2 ad=208.8 as=208.8 pd=1440.58 ps=1440.58
XMtail4 tail_top pbias ts2 vdd sky130_fd_pr__pfet_01v8_lvt w=720 l=2 ad=208.8 as=208.8 pd=1440.58 ps=1440.58
* L = 2 for output resistance, because at ss_cold the stack has under 0.5 V
XMtcasc1 tail tcasc tail_top vdd sky130_fd_pr__pfet_01v8_lvt w=960 l=2 ad=278.4 as=278.4 pd=1920.58 ps=1920.58
XMtcasc2 tail tcasc tail_top vdd sky130_fd_pr__pfet_01v8_lvt w=960 l=2 ad=278.4 as=278.4 pd=1920.58 ps=1920.58

* input pair, n-well on the common source
* 1000 um wide, about 2.3 pF of gate at tt against 20 pF of detector. The extra gm divides the
* fold sinks' noise as well as the pair's own. At L = 0.5 the margin with 20 pF fell to
* about 40 deg, so L stays at 0.8.
XMin fold_out in tail tail sky130_fd_pr__pfet_01v8_lvt w=1000 l=0.8 ad=290 as=290 pd=2000.58 ps=2000.58
XMref_in fold_ref vref_csa tail tail sky130_fd_pr__pfet_01v8_lvt w=1000 l=0.8 ad=290 as=290 pd=2000.58 ps=2000.58

* fold sinks, about 330 uA each
* lvt because its flicker noise is about a quarter of nfet_01v8's at this size and current.
* They leave about 35 uA for each cascode branch. The mirror's error current from vdd scales
* with the loads' output conductance, and with it with that current.
XMsink_out fold_out nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=166 l=6 ad=48.14 as=48.14 pd=332.58 ps=332.58
XMsink_ref fold_ref nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=166 l=6 ad=48.14 as=48.14 pd=332.58 ps=332.58

* regulated NMOS cascodes
* Each fold node holds the gate of its own boost device, so the fold nodes sit one lvt Vgs
* above vss and no longer follow the mirror node, which moves with vdd. Both sides are
* regulated to keep the common-mode ripple on the fold nodes matched.
XMcn_out high gate_out fold_out vss sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMcn_ref mirror gate_ref fold_ref vss sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* cascode boost, 16 uA each
* Four times the current of a plain boost at the same density, because the boost amplifier's
* noise reaches csa_in through the fold node's capacitance.
XMbsrc_out gate_out bbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=76.8 l=4 ad=22.27 as=22.27 pd=154.18 ps=154.18
XMbsrc_ref gate_ref bbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=76.8 l=4 ad=22.27 as=22.27 pd=154.18 ps=154.18
* wide and in weak inversion, so that the fold node stays under 0.5 V at ss_cold
XMboost_out gate_out fold_out vss vss sky130_fd_pr__nfet_01v8_lvt w=160 l=2 ad=46.4 as=46.4 pd=320.58 ps=320.58
XMboost_ref gate_ref fold_ref vss vss sky130_fd_pr__nfet_01v8_lvt w=160 l=2 ad=46.4 as=46.4 pd=320.58 ps=320.58
* boost gate capacitors, about 3.2 pF each
* They put each boost loop's crossing near 10 to 16 MHz, ten times the CSA's own.
XCboost_out vss gate_out vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCboost_ref vss gate_ref vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58

* cascoded PMOS mirror load
* At ff_hot the load's Vsg (0.55 V) has to cover the Vdsat of both the load and the reference
* cascode, so the cascode is wide for a low Vdsat.
XMcp_out high pcasc load_out vdd sky130_fd_pr__pfet_01v8_lvt w=240 l=1.2 ad=69.6 as=69.6 pd=480.58 ps=480.58
XMcp_ref mirror pcasc load_ref vdd sky130_fd_pr__pfet_01v8_lvt w=240 l=1.2 ad=69.6 as=69.6 pd=480.58 ps=480.58
XMload_out load_out mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMload_ref load_ref mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58

* compensation at the high-impedance node, about 5 pF
* six units, because the kit's MIM generator stops at 30 um a side. Five left 43 deg with the
* detector on the extracted core at the slow NMOS, fast PMOS end with high capacitance.
XCcomp1 high vss sky130_fd_pr__cap_mim_m3_1 w=19.93 l=19.93
XCcomp2 high vss sky130_fd_pr__cap_mim_m3_1 w=19.93 l=19.93
XCcomp3 high vss sky130_fd_pr__cap_mim_m3_1 w=19.93 l=19.93
XCcomp4 high vss sky130_fd_pr__cap_mim_m3_1 w=19.93 l=19.93
XCcomp5 high vss sky130_fd_pr__cap_mim_m3_1 w=19.93 l=19.93
XCcomp6 high vss sky130_fd_pr__cap_mim_m3_1 w=19.93 l=19.93

* native source follower, about 17 uA
* small W/L, so that about 0.4 V of Vgs keeps the high node clear of the NMOS cascode
XMfollow fdrain high out vss sky130_fd_pr__nfet_03v3_nvt w=1.5 l=0.9 ad=0.435 as=0.435 pd=3.58 ps=3.58
* native cascode on the follower drain, so its output conductance no longer sees vdd
XMfcasc vdd ncasc fdrain vss sky130_fd_pr__nfet_03v3_nvt w=20 l=0.9 ad=5.8 as=5.8 pd=40.58 ps=40.58
* the sink runs at low overdrive because csa_out swings down to 0.2 V
XMfsrc fbias bbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40.8 l=4 ad=11.83 as=11.83 pd=82.18 ps=82.18
XMfdiode fbias fbias vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMfsink out fbias vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

.ends olecs_csa
