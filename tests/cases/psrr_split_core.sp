* Small flat core for the family split, net names as in the extracted core
.subckt olecs_core vdd vss in csa_out ibias_csa
* vdd on drain, source and body
XMcap vdd xcsa_pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=5
XMtail xcsa_tail_top xcsa_pbias xcsa_ts1 vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=2
XRt xcsa_ts1 vdd vdd sky130_fd_pr__res_high_po_1p41 l=6.7
* the other half, its source net left unnamed by the extraction
XMtail2 xcsa_tail_top xcsa_pbias net_90_04_47_04 vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=2
XRt2 vdd net_90_04_47_04 vdd sky130_fd_pr__res_high_po_1p41 l=6.7
* boost load gated from its own diode
XMbsrc xcsa_gate_out xcsa_bbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=19.2 l=4
* cascode of the mirror load and its bias drop, gated from pcasc
XMcp xcsa_high xcsa_pcasc xcsa_load_out vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1.2
XRpb xcsa_pbx xcsa_pcasc vdd sky130_fd_pr__res_high_po_0p35 l=46
* wiring of the filtered NMOS gate
Cw5 xcsa_nbias vdd 1e-15
* on vdd alone, and a MOS capacitor with its gate on vdd
XMdummy vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1
XMgate vss vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
* wiring
Cw1 csa_out vdd 1.5e-14
Cw2 xnew_net vdd 2e-15
Cw3 vdd vss 4e-12
Cw4 in csa_out 1e-15
XMsink xcsa_fold_out xcsa_nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=15 l=6
.ends olecs_core
