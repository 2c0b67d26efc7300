* OLECS shaper op-amp: two-stage Miller amplifier with PMOS-lvt input pair and nulling resistor

.subckt olecs_opamp vdd vss inp inn out ibias

* bias from the bench current
XMN0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMN1 pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMP0 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* tail, 40 uA
* Wide so that it stays saturated with the 0.35 V left to it at ss, 1.62 V, -40 C.
XMP1 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=1 ad=46.4 as=46.4 pd=320.58 ps=320.58

* input pair, n-well on the common source
* L = 1 um because at 0.5 um the pair's output conductance held the first stage
* to a gain of about 15. The width keeps it near weak inversion for gm and 1/f noise.
XMP2 mirror inn tail tail sky130_fd_pr__pfet_01v8_lvt w=200 l=1 ad=58 as=58 pd=400.58 ps=400.58
XMP3 first inp tail tail sky130_fd_pr__pfet_01v8_lvt w=200 l=1 ad=58 as=58 pd=400.58 ps=400.58

* mirror load
* lvt devices, so the low gate voltage leaves the pair about 0.5 V of drain-source room
XMN2 mirror mirror vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMN3 first mirror vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.8 ad=4.64 as=4.64 pd=32.58 ps=32.58

* second stage, 100 uA
* XMN4 is five times the mirror device, so its gate sits at the mirror voltage
* with no systematic offset, and it gives about 1.7 mS into the 5 pF pin.
XMN4 out first vss vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.8 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMP4 out pbias vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=1 ad=116 as=116 pd=800.58 ps=800.58

* Miller compensation, 0.8 pF with 4.9 kOhm
* The nulling resistor puts the zero near the output pole (gm of XMN4 over the pin load).
XRZ first zero vss sky130_fd_pr__res_high_po_1p41 l=20
XCC zero out sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85

.ends olecs_opamp
