* OLECS shaper: inverting CR-RC^2 around one Miller op-amp, baseline at vref_sh

* MIM capacitors are split into units of at most 25 um because the PDK's MIM generator stops at 30 um.

.subckt olecs_shaper_network in inn out vss

* input arm, C1 = 12.7 pF, R1a = 38 kOhm
XC1_0 arm in sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC1_1 arm in sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC1_2 arm in sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC1_3 arm in sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC1_4 arm in sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC1_5 arm in sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC1_6 arm in sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC1_7 arm in sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC1_8 arm in sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC1_9 arm in sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XR1A arm tee vss sky130_fd_pr__res_high_po_0p35 l=37.36

* T shunt for the third pole, 8.9 pF
XCG_0 tee vss sky130_fd_pr__cap_mim_m3_1 w=23.48 l=23.48
XCG_1 tee vss sky130_fd_pr__cap_mim_m3_1 w=23.48 l=23.48
XCG_2 tee vss sky130_fd_pr__cap_mim_m3_1 w=23.48 l=23.48
XCG_3 tee vss sky130_fd_pr__cap_mim_m3_1 w=23.48 l=23.48
XCG_4 tee vss sky130_fd_pr__cap_mim_m3_1 w=23.48 l=23.48
XCG_5 tee vss sky130_fd_pr__cap_mim_m3_1 w=23.48 l=23.48
XCG_6 tee vss sky130_fd_pr__cap_mim_m3_1 w=23.48 l=23.48
XCG_7 tee vss sky130_fd_pr__cap_mim_m3_1 w=23.48 l=23.48

* R1b = 44 kOhm
* Its noise current is integrated on C2 with only the feedback pole to filter it,
* so R1b is kept large and the T shunt small for the same pole placement.
XR1B tee inn vss sky130_fd_pr__res_high_po_0p35 l=42.80

* feedback, R2 = 1.0 MOhm in eight segments, C2 = 0.59 pF
XR2_0 out feedback1 vss sky130_fd_pr__res_high_po_0p35 l=125.05
XR2_1 feedback1 feedback2 vss sky130_fd_pr__res_high_po_0p35 l=125.05
XR2_2 feedback2 feedback3 vss sky130_fd_pr__res_high_po_0p35 l=125.05
XR2_3 feedback3 feedback4 vss sky130_fd_pr__res_high_po_0p35 l=125.05
XR2_4 feedback4 feedback5 vss sky130_fd_pr__res_high_po_0p35 l=125.05
XR2_5 feedback5 feedback6 vss sky130_fd_pr__res_high_po_0p35 l=125.05
XR2_6 feedback6 feedback7 vss sky130_fd_pr__res_high_po_0p35 l=125.05
XR2_7 feedback7 inn vss sky130_fd_pr__res_high_po_0p35 l=125.05
XC2 inn out sky130_fd_pr__cap_mim_m3_1 w=17.08 l=17.08

.ends olecs_shaper_network

.subckt olecs_shaper vdd vss in out vref_sh ibias
XAMP vdd vss vref_sh inn out ibias olecs_opamp
XNET in inn out vss olecs_shaper_network
.ends olecs_shaper
