* OLECS Krummenacher continuous reset with slow leakage mirror

.subckt olecs_krummenacher vdd vss in out vref_krum ibias

* bias reference, 100 nA
XMref ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsink stack ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail replica diode and filter bias
XMtail_diode pdiode pdiode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMstack stack stack pdiode pdiode sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* tail gate filter
* The resistor runs in weak inversion at the stack diode's gate-source voltage with 1/950 of
* its W/L. That gives about 200 MOhm, where a plain pseudo-resistor is undefined and would
* leave the tail unsettled for tens of milliseconds after power-up.
XMfilter tail_gate stack pdiode pdiode sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 5.5 pF to vdd in accumulation: gate on vdd, well on the filtered node
XCfilter1 tail_gate vdd tail_gate tail_gate sky130_fd_pr__pfet_01v8 w=20 l=18 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCfilter2 tail_gate vdd tail_gate tail_gate sky130_fd_pr__pfet_01v8 w=20 l=18 ad=5.8 as=5.8 pd=40.58 ps=40.58

* tail, long for low output conductance to vdd
XMtail source tail_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pair, n-well on the common source
* Ma is four equal fingers with one drain on csa_in, so the fast feedback is a quarter of the pair's
XMa1 in vref_krum source source sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMa2 vss vref_krum source source sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMa3 vss vref_krum source source sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMa4 vss vref_krum source source sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
* Mb, four fingers to match Ma
XMb1 slow out source source sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMb2 slow out source source sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMb3 slow out source source sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMb4 slow out source source sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58

* slow mirror, stacked long devices for low transconductance
XMd1 slow slow slow1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMd2 slow1 slow slow2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMd3 slow2 slow vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMm1 in slow mirror1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMm2 mirror1 slow mirror2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMm3 mirror2 slow vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
* Ck, about 25 pF, so that Ck/gm is near 30 tau_f
XCk1 vss slow vss vss sky130_fd_pr__nfet_01v8_lvt w=90 l=20 ad=26.1 as=26.1 pd=180.6 ps=180.6
XCk2 vss slow vss vss sky130_fd_pr__nfet_01v8_lvt w=90 l=20 ad=26.1 as=26.1 pd=180.6 ps=180.6
.ends olecs_krummenacher
