* OLECS Krummenacher continuous reset with slow leakage mirror

.subckt olecs_krummenacher vdd vss in out vref_krum ibias

* bias reference, 100 nA
XMref ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsink stack ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail replica diode and filter bias
XMtail_diode pdiode pdiode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMstack stack stack pdiode pdiode sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* tail gate filter
* The resistor runs in weak inversion at the stack diode's gate-source voltage with 1/950 of
* its W/L. That gives about 200 MOhm, where a plain pseudo-resistor is undefined and would
* leave the tail unsettled for tens of milliseconds after power-up.
XMfilter tail_gate stack pdiode pdiode sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 5.45 pF of MIM to vdd, top plate on the filtered node
* A PMOS capacitor would put its n-well on tail_gate, and the well's 0.1 pF to the substrate
* pulls the tail's gate off vdd. The MIM leaves nothing on tail_gate but vdd and its wiring.
XCfilter1 tail_gate vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCfilter2 tail_gate vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCfilter3 tail_gate vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* tail, long for low output conductance to vdd
* Its drain current follows vdd through that conductance, and a tenth of it reaches in, so L is
* the kit's longest. A cascode was tried and dropped: its gate-drain capacitance from a gate that
* follows vdd put more ripple on the common source than it took off.
XMtail source tail_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pair, n-well on the common source
* Ma is five equal fingers with one drain on csa_in, so the fast feedback is a fifth of the pair's.
* The fingers are wide for weak inversion, which lowers the common source and leaves the tail
* room at ss_cold.
XMa1 in vref_krum source source sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMa2 vss vref_krum source source sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMa3 vss vref_krum source source sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMa4 vss vref_krum source source sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMa5 vss vref_krum source source sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Mb, five fingers to match Ma
XMb1 slow out source source sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMb2 slow out source source sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMb3 slow out source source sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMb4 slow out source source sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMb5 slow out source source sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* slow mirror, source-degenerated
* A long diode would need 0.7 V of gate at 64 nA and 85 C, which leaves Mb in triode.
* About 2.6 MOhm under a wide device keeps gm as low with the gate lower. The resistor's
* thermal noise goes straight into in, but 3.9 MOhm left the sink unable to take 50 nA with the
* slow NMOS, fast PMOS process at 85 C and high resistance (a 96% gain change).
XMd slow slow diode_source vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRd1 diode_source diode_source1 vss sky130_fd_pr__res_high_po_0p35 l=323
XRd2 diode_source1 diode_source2 vss sky130_fd_pr__res_high_po_0p35 l=323
XRd3 diode_source2 diode_source3 vss sky130_fd_pr__res_high_po_0p35 l=323
XRd4 diode_source3 diode_source4 vss sky130_fd_pr__res_high_po_0p35 l=323
XRd5 diode_source4 diode_source5 vss sky130_fd_pr__res_high_po_0p35 l=323
XRd6 diode_source5 diode_source6 vss sky130_fd_pr__res_high_po_0p35 l=323
XRd7 diode_source6 diode_source7 vss sky130_fd_pr__res_high_po_0p35 l=323
XRd8 diode_source7 vss vss sky130_fd_pr__res_high_po_0p35 l=323
XMm in slow sink_source vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRm1 sink_source sink_source1 vss sky130_fd_pr__res_high_po_0p35 l=323
XRm2 sink_source1 sink_source2 vss sky130_fd_pr__res_high_po_0p35 l=323
XRm3 sink_source2 sink_source3 vss sky130_fd_pr__res_high_po_0p35 l=323
XRm4 sink_source3 sink_source4 vss sky130_fd_pr__res_high_po_0p35 l=323
XRm5 sink_source4 sink_source5 vss sky130_fd_pr__res_high_po_0p35 l=323
XRm6 sink_source5 sink_source6 vss sky130_fd_pr__res_high_po_0p35 l=323
XRm7 sink_source6 sink_source7 vss sky130_fd_pr__res_high_po_0p35 l=323
XRm8 sink_source7 vss vss sky130_fd_pr__res_high_po_0p35 l=323

* Ck, about 26 pF
* PMOS in accumulation with its well on vss. The slow node sits at 0.30 to 0.65 V, where an
* NMOS inversion capacitor would lose up to 30% of its value.
XCk1 vss slow vss vss sky130_fd_pr__pfet_01v8 w=90 l=20 ad=26.1 as=26.1 pd=180.6 ps=180.6
XCk2 vss slow vss vss sky130_fd_pr__pfet_01v8 w=90 l=20 ad=26.1 as=26.1 pd=180.6 ps=180.6
.ends olecs_krummenacher
