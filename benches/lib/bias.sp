* Bench references for the channel: voltages and bias currents

* Voltage references come through 2 kOhm with 10 nF at the pin. Bias currents
* are pushed from vdd into each block's NMOS diode, with 100 MOhm and 1 pF
* across the source.
.subckt olecs_bench_bias vdd vref_csa vref_krum vref_sh vth vinj_lo vinj_hi
+ ibias_csa ibias_krum ibias_sh ibias_cmp step=0 threshold=0.05

* reference voltages
Vcsa ref_csa 0 0.35
Rcsa ref_csa vref_csa 2k
Ccsa vref_csa 0 10n
Vkrum ref_krum 0 0.45
Rkrum ref_krum vref_krum 2k
Ckrum vref_krum 0 10n
Vsh ref_sh 0 0.60
Rsh ref_sh vref_sh 2k
Csh vref_sh 0 10n
Vth ref_th 0 {0.60 + threshold}
Rth ref_th vth 2k
Cth vth 0 10n

* injection levels
Vinjlo ref_injlo 0 0.20
Rinjlo ref_injlo vinj_lo 2k
Cinjlo vinj_lo 0 10n
Vinjhi ref_injhi 0 {0.20 + step}
Rinjhi ref_injhi vinj_hi 2k
Cinjhi vinj_hi 0 10n

* bias currents
Icsa vdd ibias_csa 20u
Rcsapar vdd ibias_csa 100meg
Ccsapar vdd ibias_csa 1p
Ikrum vdd ibias_krum 100n
Rkrumpar vdd ibias_krum 100meg
Ckrumpar vdd ibias_krum 1p
Ish vdd ibias_sh 10u
Rshpar vdd ibias_sh 100meg
Cshpar vdd ibias_sh 1p
Icmp vdd ibias_cmp 5u
Rcmppar vdd ibias_cmp 100meg
Ccmppar vdd ibias_cmp 1p
.ends
