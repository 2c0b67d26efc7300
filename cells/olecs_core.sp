* OLECS core: charge amplifier, Krummenacher reset, feedback and injection capacitors

.subckt olecs_core vdd vss in csa_out vref_csa vref_krum ibias_csa ibias_krum strobe vinj_lo vinj_hi
Xcsa vdd vss in csa_out vref_csa ibias_csa olecs_csa
Xkrum vdd vss in csa_out vref_krum ibias_krum olecs_krummenacher
Xinject vdd vss in strobe vinj_lo vinj_hi olecs_inject
* feedback capacitor, 206 fF at tt
XCf in csa_out sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends olecs_core
