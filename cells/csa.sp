* OLECS charge amplifier: PMOS-lvt folded cascode with native follower

.subckt olecs_csa vdd vss in out vref_csa ibias

* bias reference, 20 uA
* lvt to match the fold sinks, which share this gate
XMref ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMrefp refc ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
* The diode's drain follows vdd, so without this cascode the reference's own output
* conductance put vdd ripple on pbias ahead of its filter.
XMrefc pdiode ncasc refc vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMpdiode pdiode pdiode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58

* PMOS gate filter, about 1 MOhm and 84 pF to vdd at tt
* Every source gated by pbias sits on vdd, and the filter holds their gate-source voltage
* free of supply ripple. Its time constant is about 84 us. The resistor bodies
* sit on vdd (n-well under the poly), because their capacitance to vss pulled pbias about
* 1 mV/V off vdd and put common-mode ripple into the tail. The same holds for the pcasc and
* tcasc filters.
XRpb1 pdiode pb1 vdd sky130_fd_pr__res_high_po_0p35 l=250
XRpb2 pb1 pb2 vdd sky130_fd_pr__res_high_po_0p35 l=250
XRpb3 pb2 pb3 vdd sky130_fd_pr__res_high_po_0p35 l=250
XRpb4 pb3 pbias vdd sky130_fd_pr__res_high_po_0p35 l=250
XCpb1 vdd pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
XCpb2 vdd pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
* in the bias row, where the filter banks take pbias from
XCpb3 vdd pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.6 l=5 ad=2.78 as=2.78 pd=19.78 ps=19.78
* PMOS capacitors in the free area of the layout
* Any wiring from pbias to a net that does not follow vdd pulls the gate off vdd by its share
* of the filter capacitance, so these add about 63 pF at tt to dilute what the extraction
* finds. Near the tail's Vgs they are only moderately inverted, at about 5 fF/um2.
XCpbf1 vdd pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=364 l=5 ad=105.56 as=105.56 pd=728.58 ps=728.58
XCpbf2 vdd pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=208.6 l=5 ad=60.49 as=60.49 pd=417.78 ps=417.78
XCpbf3 vdd pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=86.2 l=5 ad=25.00 as=25.00 pd=172.98 ps=172.98
XCpbf4 vdd pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=338 l=5 ad=98.02 as=98.02 pd=676.58 ps=676.58
* the largest area in two halves, because the models stop at W = 1010 um
XCpbf5 vdd pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=678.6 l=5 ad=196.79 as=196.79 pd=1357.78 ps=1357.78
XCpbf6 vdd pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=678.6 l=5 ad=196.79 as=196.79 pd=1357.78 ps=1357.78

* cascode gate for the follower and the reference, filtered to vss
* fed from the tail cascode's diode, not from pbias, because the reference cascode needs
* ncasc before pbias can carry current
XMcnsrc ncdiode tcdiode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.6 l=4 ad=0.75 as=0.75 pd=5.78 ps=5.78
XMcndiode ncdiode ncdiode vss vss sky130_fd_pr__nfet_01v8 w=1 l=7.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRnc1 ncdiode nc1 vss sky130_fd_pr__res_high_po_0p35 l=250
XRnc2 nc1 nc2 vss sky130_fd_pr__res_high_po_0p35 l=250
XRnc3 nc2 nc3 vss sky130_fd_pr__res_high_po_0p35 l=250
XRnc4 nc3 ncasc vss sky130_fd_pr__res_high_po_0p35 l=250
XCnc vss ncasc vss vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58

* PMOS cascode gate, filtered to vdd
XMcpsink pcdiode fbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* A narrow, short diode moves more over the corners than the wide cascodes. pcasc then sits
* lower at the cold corners, where the loads need room, and no lower at ff_hot, where the
* reference cascode has none.
XMcpdiode pcdiode pcdiode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.05 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRpc1 pcdiode pc1 vdd sky130_fd_pr__res_high_po_0p35 l=250
XRpc2 pc1 pc2 vdd sky130_fd_pr__res_high_po_0p35 l=250
XRpc3 pc2 pc3 vdd sky130_fd_pr__res_high_po_0p35 l=250
XRpc4 pc3 pcasc vdd sky130_fd_pr__res_high_po_0p35 l=250
XCpc vdd pcasc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58

* tail cascode gate
XMtcsrc tcdiode tcdiode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtcsink tcdiode ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=6 ad=0.73 as=0.73 pd=5.58 ps=5.58
XRtc1 tcdiode tc1 vdd sky130_fd_pr__res_high_po_0p35 l=250
XRtc2 tc1 tc2 vdd sky130_fd_pr__res_high_po_0p35 l=250
XRtc3 tc2 tc3 vdd sky130_fd_pr__res_high_po_0p35 l=250
XRtc4 tc3 tcasc vdd sky130_fd_pr__res_high_po_0p35 l=250
XCtc vdd tcasc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58

* tail, 30:1 from the reference in two halves
* The tail is cascoded because ripple on the common source reaches csa_in through the
* input device's gate capacitance and comes out amplified by Cin/Cf.
XMtail1 tail_top pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=720 l=2 ad=208.8 as=208.8 pd=1440.58 ps=1440.58
XMtail2 tail_top pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=720 l=2 ad=208.8 as=208.8 pd=1440.58 ps=1440.58
XMtcasc tail tcasc tail_top vdd sky130_fd_pr__pfet_01v8_lvt w=960 l=1 ad=278.4 as=278.4 pd=1920.58 ps=1920.58

* input pair, n-well on the common source
* 1000 um wide, about 2.3 pF of gate at tt against 20 pF of detector. The extra gm divides the
* fold sinks' noise as well as the pair's own. At L = 0.5 the margin with 20 pF fell to
* about 40 deg, so L stays at 0.8.
XMin fold_out in tail tail sky130_fd_pr__pfet_01v8_lvt w=1000 l=0.8 ad=290 as=290 pd=2000.58 ps=2000.58
XMref_in fold_ref vref_csa tail tail sky130_fd_pr__pfet_01v8_lvt w=1000 l=0.8 ad=290 as=290 pd=2000.58 ps=2000.58

* fold sinks, 360 uA each (18:1)
* lvt because its flicker noise is about a quarter of nfet_01v8's at this size and current.
* W is held low so that their transconductance, and with it their thermal noise, stays small.
XMsink_out fold_out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=180 l=6 ad=52.2 as=52.2 pd=360.58 ps=360.58
XMsink_ref fold_ref ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=180 l=6 ad=52.2 as=52.2 pd=360.58 ps=360.58

* ripple trim
* The mirror node follows vdd while the high node stays put, so the capacitance of each to
* the other rail pushes a ripple current into the high node. This MIM draws about the same
* current from the reference branch, which cancels it through the mirror. Its value is
* trimmed against the whole channel's rejection at the corners, not computed.
XCtrim fold_ref vdd sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* regulated NMOS cascodes
* Each fold node holds the gate of its own boost device, so the fold nodes sit one lvt Vgs
* above vss and no longer follow the mirror node, which moves with vdd. Both sides are
* regulated to keep the common-mode ripple on the fold nodes matched. 40/1 keeps the gate
* capacitance low, so the boost loop stays well above the CSA crossover.
XMcn_out high gate_out fold_out vss sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMcn_ref mirror gate_ref fold_ref vss sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* cascode boost, 4 uA each
* The boost loads and the follower sink take their gate from the diode, not from the filtered
* pbias. Their gate-drain capacitance to quiet nets pulled pbias off vdd, and the diode now
* carries a cascoded reference current with little ripple of its own.
XMbsrc_out gate_out pdiode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=19.2 l=4 ad=5.57 as=5.57 pd=39 ps=39
XMbsrc_ref gate_ref pdiode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=19.2 l=4 ad=5.57 as=5.57 pd=39 ps=39
* wide and in weak inversion, so that the fold node stays under 0.5 V at ss_cold
XMboost_out gate_out fold_out vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMboost_ref gate_ref fold_ref vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
* boost gate capacitors, about 0.8 pF each
* Without them each boost loop crossed near 60 to 120 MHz, where the fold node's own pole sits,
* and kept only 2 to 27 deg of margin. They put the crossing near 12 MHz, still ten times the
* CSA's own.
XCboost_out vss gate_out vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCboost_ref vss gate_ref vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* cascoded PMOS mirror load, 60 uA per branch
* L = 1.2 for a low Vdsat. At ff_hot the load's Vsg (0.53 V) has to cover the Vdsat of both
* the load and the reference cascode.
XMcp_out high pcasc load_out vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=1.2 ad=46.4 as=46.4 pd=320.58 ps=320.58
XMcp_ref mirror pcasc load_ref vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=1.2 ad=46.4 as=46.4 pd=320.58 ps=320.58
XMload_out load_out mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMload_ref load_ref mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58

* compensation at the high-impedance node, 3.3 pF for the loop without a detector
* four units, because the kit's MIM generator stops at 30 um a side
XCcomp1 high vss sky130_fd_pr__cap_mim_m3_1 w=19.93 l=19.93
XCcomp2 high vss sky130_fd_pr__cap_mim_m3_1 w=19.93 l=19.93
XCcomp3 high vss sky130_fd_pr__cap_mim_m3_1 w=19.93 l=19.93
XCcomp4 high vss sky130_fd_pr__cap_mim_m3_1 w=19.93 l=19.93

* native source follower, 20 uA
* small W/L, so that about 0.4 V of Vgs keeps the high node clear of the NMOS cascode
XMfollow fdrain high out vss sky130_fd_pr__nfet_03v3_nvt w=1.5 l=0.9 ad=0.435 as=0.435 pd=3.58 ps=3.58
* native cascode on the follower drain, so its output conductance no longer sees vdd
XMfcasc vdd ncasc fdrain vss sky130_fd_pr__nfet_03v3_nvt w=20 l=0.9 ad=5.8 as=5.8 pd=40.58 ps=40.58
* the sink runs at low overdrive because csa_out swings down to 0.2 V
XMfsrc fbias pdiode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMfdiode fbias fbias vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMfsink out fbias vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

.ends olecs_csa
