# Charge amplifier notes

The charge amplifier is a folded cascode with a 1000/0.8 pfet_01v8_lvt input pair, nfet_01v8_lvt fold sinks at 360 uA, regulated NMOS cascodes, a cascoded lvt PMOS mirror at 60 uA per branch and a native follower that drives csa_out. These notes record what went wrong on the way to the first cut and where it still falls short of the plan in "OLECS channel architecture".

Figures in this note come from ngspice runs of the schematic made while each change was designed (block testbenches with the kit's models, or `signoff sim` of the project's benches), so they describe the design as it stood at that step. The README gives the figures of the current design and the run that made them.

## Standard PMOS left no room at the slow corner

We first used pfet_01v8 for the tail, the mirror load and the bias diodes. At L = 2 um its threshold is about 1.05 V at tt, so the mirror node sat at 0.52 V and the reference-side NMOS cascode had 57 mV of margin. At ss_cold the threshold rises further, and the cascode would have been crushed. Every PMOS in the amplifier is now pfet_01v8_lvt. The mirror node moved to 1.10 V at tt and 0.70 V at ss_cold.

## Follower Vgs was negative

A wide native follower (4/0.5) ran at a Vgs of -0.1 V. That put the high node at 0.41 V, which left 37 mV across the output NMOS cascode at baseline and nothing once csa_out swings down. We now use 1.5/0.9, which gives about 0.39 V of Vgs and puts the high node at 0.94 V at tt.

## Open-loop gain is 70 dB, not 80 dB

With 400/0.5 input devices the gain from csa_in to csa_out was 61.5 dB. The input device's output resistance (5 kOhm at 310 uA) sets the fold node, and a 0.5 um NMOS cascode multiplies it by only 90. The input pair is now 400/0.8 and the NMOS cascodes are 60/1.5, which gives 70.4 dB at tt. The NMOS side still limits (about 1.3 MOhm against 5.5 MOhm on the PMOS side). At 70 dB the charge lost to the finite gain is about 3% with 20 pF of detector. The regulated cascodes described under supply rejection later removed that limit, and the charge gain at tt rose by about 2.4% (20.31 to 20.62 mV/fC from 1 to 20 fC, against 19.84 to 20.16 before).

## Peak step is 4.2 mV/fC

The closed-loop transimpedance gives 214 fF of effective feedback capacitance (Cf is 206 fF). The peak of a 5 fC step is 4.2 mV/fC rather than 4.9 mV/fC. Most of the difference is the rise of about 95 ns against the 2.6 us decay, which takes about 11% off the peak. The shaper integrates the charge, so this is not a loss of signal. It matters only when csa_out itself is compared with Q/Cf.

## Noise from the fold sinks

The first cut gave an ENC of 1516 e at tt. The 90/2 fold sinks made 3.2 mV of the 5.4 mV rms at shout, mostly flicker, and the 20 uA reference diodes added about 0.7 mV each. The sinks are now 180/6 and the references 10/6. Their flicker falls as 1/L^2 at fixed current, and the narrower sink also lowers its transconductance and thermal noise. The pbias filter (below) keeps the reference noise off the tail. ENC is now 989 e at tt, 875 e at ss_cold and 1145 e at ff_hot. The sinks' thermal noise and the input pair are now the largest CSA terms, and ff_hot still misses the specification's 1000 e.

With the regulated cascodes, ff_hot improved to 1109 e but still missed, and so did ss_hot (1037 e). At ff_hot the fold sinks were the largest terms (about 2.0 mV rms at shout each, mostly thermal), ahead of the input pair (1.6 and 1.5 mV) and the boost devices (0.63 mV each). The boost devices count because their noise moves the fold node against the conductance of the input device and the sink.

### Wider input pair and lvt sinks

The sinks sat only 51 mV from triode at ff_hot, so we first suspected the fold node. A single 180/6 sink in a testbench at 360 uA (ff, 85 C) shows otherwise. Its current noise at 1 MHz stays between 8.8 and 10 pA/rtHz for drain voltages from 0.30 to 0.80 V, so a higher fold node would not have helped. In the PDK's model its white noise is about 2.1 times 4kT gm, and flicker gave 271 of each sink's 512 e at ff_hot (in quadrature).

Two changes did help. First, every current noise at the fold nodes (sinks, boost devices, loads) reaches csa_in divided by the pair's gm, and the 400/0.8 pair gave only 2.9 mS at ff_hot. At 1000/0.8 it gives 3.7 mS at ff_hot and 4.1 mS at tt, while its gate capacitance at tt grows only from 1.2 to 2.3 pF against about 22 pF at csa_in, and its own flicker falls with its area. An L of 0.5 gave no lower ENC at ff_hot and took the margin with 20 pF down to 37 to 40 deg, so L stays at 0.8. Second, nfet_01v8_lvt has about a quarter of the flicker noise power of nfet_01v8 at the same size and current, and a little less white noise. The sinks are now lvt at the same 180/6. The 20 uA reference diode and the two other devices on ibias (XMrefp and XMtcsink) moved to lvt with them, to keep the mirror ratios.

ENC (e) with the sinks in lvt, against the width of each input device. The first column is a rerun of the design before these changes, which comes out a few electrons above the table under supply rejection.

| Corner | Before (400, nfet_01v8 sinks) | 400 | 600 | 800 | 1000 |
|---|---|---|---|---|---|
| tt | 994 | 891 | 841 | 815 | 799 |
| ss_hot | 1046 | 959 | 911 | 886 | 871 |
| ss_cold | 882 | 779 | 739 | 719 | 707 |
| ff_hot | 1118 | 1017 | 956 | 924 | 905 |
| ff_cold | 923 | 804 | 752 | 725 | 708 |

With the 1000 um pair the output noise at ff_hot is 3.50 mV rms at 3.86 uV per electron. The largest terms are now the input pair (361 and 322 e), the sinks (329 e each), Ma1 and the slow sink of the Krummenacher network (249 and 228 e), the detector's shot noise (193 e) and the boost devices (158 and 144 e). At ss_hot the Krummenacher network (559 e) is almost as large as the whole CSA (604 e).

The charge gain at tt is unchanged (20.31 to 20.61 mV/fC from 1 to 20 fC). The csa_out step for 5 fC rose from 4.40 to 4.47 mV/fC and tau_f at tt fell from 3.16 to 3.10 us (2.48 to 2.44 us with 50 nA), both because the faster rise loses less charge to the Krummenacher network. The peaking time at tt moved from 0.98 to 0.96 us.

## Supply rejection

The first cut had 7.5 dB of rejection at shout, with 58 mV/V of ripple on csa_out. We found the paths by splitting the vdd connections of the core onto separate sources and adding up their shares at 100 kHz. Four of them were in the bias network and the tail:

- pbias sat on a PMOS diode and tracked vdd at only 0.993, and the unscreened 240/1 tail had 59 uS of output conductance. Together they put about 90 uA/V of ripple into the tail, and the common source moved 15 mV/V. That node couples into csa_in through the 1.2 pF gate capacitance of the input device, and the ripple comes out multiplied by Cin/Cf.
- ncasc came from a PMOS source into an NMOS diode and moved 67 mV/V, and the fold nodes followed it.
- The follower's drain sat on vdd.
- The capacitance of the mirror node to vss and of the high node to vdd draws ripple current into the high node.

The fixes are a 1 MOhm poly filter from pbias to vdd, a 960/1 cascode between the tail (two 720/2 halves) and the common source, with its gate filtered to vdd, filters from ncasc to vss and from pcasc to vdd, a native cascode on the follower's drain with its gate on ncasc, and a 206 fF MIM from fold_ref to vdd that cancels the capacitive part through the mirror. Every filter settles within about 0.1 ms. The rejection is now 22.9 dB at tt (38.5 dB at csa_out), 19.2 dB at ss_cold and 15.1 dB at ff_hot. The specification's 30 dB is still missed at every corner.

What remains in the CSA (11.5 mV/V at csa_out at tt) is mostly structural. The mirror node follows vdd, while the high node is held to ground by the loop. The finite output resistance of the reference-side NMOS cascode and of the output-side PMOS cascode therefore turns vdd ripple into a current of about 0.5 uA/V at the high node. Seen from the input, that is this current over gm, so with a noise gain of about 100 it needs to fall to about 60 nA/V. In a trial, longer cascodes and loads cut it by about half. Their gate capacitance on the fold and mirror nodes pulled the phase margin with 20 pF below 45 deg, though (41 deg at tt with 160/4 loads, 45 deg at ss_cold with 120/3 NMOS cascodes), so only the 160/2 PMOS cascodes were kept. A PMOS cascode under each input device did remove it at tt and ss_cold, but at ff_hot the fold node (0.53 V) leaves no room under the tail (0.78 V). The Krummenacher tail (3.2 mV/V) and the bench's bias pins with the shaper (2.7 mV/V) are the other remaining paths.

### Regulated NMOS cascodes

Splitting the core's vdd pins again showed that the CSA's own share of the ripple at csa_out was 11.6 mV/V at tt, 17.6 mV/V at ss_cold and 34 mV/V at ff_hot, while everything outside the CSA added 5 to 8.5 mV/V partly out of phase. Three effects made up the CSA share, and they partly cancelled each other:

- The reference-side NMOS cascode looks down into a fold node of only about 10 kOhm, because the input device's output resistance is low. At ff_hot the input device sat 74 mV from triode (fold node 0.52 V under a 0.78 V tail), so its output conductance tripled and the path was three times worse than at tt.
- ncasc moved by about 9 mV/V at 100 kHz. We think most of it comes through the gate-drain capacitance of the reference cascode, whose drain is the mirror node. Both fold nodes followed it. That is common mode, but it only cancels as well as the two sides match.
- The tail carried 9 uA/V of common-mode ripple, because the poly filter resistors' substrate capacitance pulls pbias 1.2 mV/V away from vdd. The ripple on the common source reaches csa_in through the input device's gate capacitance.

We tried ideal amplifiers on the cascode gates before building anything. A boost on the reference side alone made things worse, because fold_ref was then held while fold_out still followed ncasc. Boosting both NMOS cascodes cut the CSA share to 2.1 mV/V at tt and 3.5 mV/V at ff_hot. Each cascode now has a single-transistor boost: a 40/2 nfet_01v8_lvt with its gate on the fold node drives the cascode gate, and its load is a 19.2/4 PMOS on pbias at 4 uA. The fold nodes sit one lvt Vgs above vss (0.43 V at tt, 0.50 V at ss_cold, 0.37 V at ff_hot), so they no longer depend on ncasc, which now biases only the follower's cascode.

With the 60/1.5 cascodes kept, the phase margin with 20 pF fell to 43 deg at ss_cold with 4 uA in the boost and to 46 deg with 8 uA, because the boost loop's doublet sits close to the CSA crossover. With 40/1 cascodes and 4 uA the gate capacitance is less than half, and the margin with 20 pF is 50.5 deg or more at every corner. Note that a 40/1 cascode with an 8 uA boost rang at ss_cold (35 deg), so the boost current should not simply be raised.

The whole channel now gives the following (five corners, detector attached):

| Corner | psrr_db | csa_out_psrr_db | enc_e | csa_pm_deg, 20 pF / none |
|---|---|---|---|---|
| tt | 33.5 | 48.5 | 989 | 53.7 / 80.7 |
| ss_hot | 33.9 | 51.9 | 1037 | 52.5 / 81.5 |
| ss_cold | 31.1 | 48.2 | 885 | 50.5 / 82.8 |
| ff_hot | 30.8 | 44.6 | 1109 | 51.6 / 79.0 |
| ff_cold | 31.9 | 45.5 | 923 | 53.3 / 80.5 |

The rejection at shout then cleared the specification's 30 dB at every corner, with little margin at ff_hot. In the 16 mismatch samples at tt it ranged from 29.4 to 37.7 dB.

### Wider input pair

The wider pair for noise reopened the tail path, because the common-source ripple reaches csa_in through a larger gate capacitance. With 800 um devices alone, psrr_db fell to 26.9 dB at ff_hot and 28.3 dB at tt. Two changes restored it. The bodies of the pbias, pcasc and tcasc filter resistors now sit on vdd, which brings pbias from 1.1 to 0.4 mV/V off vdd at ff_hot and the ripple on the common source from 1.2 to 0.6 mV/V. The ripple trim MIM was then retuned over all five corners, because the residual at shout is a sum of paths of different phase and none of them dominates. We tried 14.1, 15, 16 and 17 um a side with the 1000 um pair. 15 x 15 um balances ff_hot against ss_hot, while a larger MIM helps the cold corners and costs ss_hot.

| Corner | psrr_db | csa_out_psrr_db | enc_e | csa_pm_deg, 20 pF / none |
|---|---|---|---|---|
| tt | 36.9 | 50.9 | 799 | 60.4 / 80.8 |
| ss_hot | 34.9 | 51.7 | 871 | 59.7 / 81.5 |
| ss_cold | 35.8 | 53.9 | 707 | 57.0 / 82.8 |
| ff_hot | 34.3 | 47.5 | 905 | 59.3 / 78.9 |
| ff_cold | 34.8 | 48.1 | 708 | 59.5 / 80.6 |

The 16 mismatch samples at tt now give 35.1 to 59.8 dB. The phase margin with 20 pF rose by about 6 deg, although its crossover at tt moved up from 1.05 to 1.26 MHz. We have not traced why.

### Boost loop stability

The boost loops were first checked only through the CSA loop, whose margin they hardly touch. The boost_break bench breaks each of them at the boost's output (the cascode gate, gate_out or gate_ref) inside the closed CSA loop with 20 pF of detector, and it found both nearly unstable: 2.3 to 26.9 deg on the output side and 11.1 to 23.2 deg on the reference side, worst at the cold corners. Each loop has about 38 dB of gain, a first pole near 700 kHz at the gate node and a second one at the fold node, where the 1000 um input device's drain and the 180/6 sink hang, and it crossed between 53 and 121 MHz, right on that second pole. A test current into gate_out showed a 27 dB peak near 119 MHz at ff_cold, and the fold node rang there for about seven cycles after a kick. Our transient benches step at 5 to 20 ns and never saw it.

Each gate node now carries a 10/10 nfet_01v8 capacitor to vss (about 0.8 pF at the gate's 1 V), which brings the crossing down to 9.5 to 14.6 MHz and the margin up to 79.1 to 82.0 deg at the five corners (signoff run of commit 9edf657). The CSA's own margin with 20 pF, taken from the extracted core's ports, is 55.2 to 59.6 deg in the same run, a few degrees below the figures before. The capacitors hang between vss and nodes that are held to vss, so they add no supply path.

## Headroom

The cascodes take room from the slow corner. At ss_cold the tail keeps 0.14 V of margin and its cascode 0.10 V, the fold sinks 0.15 V, and the PMOS loads only 0.03 V. At ff_hot the reference-side PMOS cascode sits 20 mV inside triode, because the lvt threshold there (0.25 V) is barely above the load's saturation voltage.

The regulated cascodes set the fold nodes from the boost device's Vgs, which moves the tightest margins. At ss_cold the reference cascode keeps 96 mV (mirror node 0.70 V over a 0.50 V fold node), the boost load 137 mV, the fold sinks 0.28 V and the PMOS loads still only 21 mV. At ff_hot the fold sinks keep 51 mV, the input device 0.22 V, and the reference PMOS cascode is still 34 mV inside triode.

The wider pair needs less Vsg, so the common source sits lower (1.07 V at ss_cold, 0.69 V at ff_hot), and the lvt sinks need less Vdsat. At ss_cold the tail cascode now keeps 0.15 V, the reference cascode 0.10 V and the PMOS loads 27 mV. At ff_hot the fold sinks keep 68 mV and the input device 0.19 V, and the reference PMOS cascode is 41 mV inside triode.

### Mirror loads

The PMOS mirror loads were then the analog devices closest to triode: 26 mV of margin at ss_cold, 64 mV at ff_cold and 75 mV at tt, while the reference cascode sat 43 mV inside triode at ff_hot. On the reference side both devices share the load's own Vsg. The load gets the difference between the pcasc diode's Vsg and the cascode's Vsg, and the cascode gets the rest. At ff_hot that Vsg is only 0.53 V, so the two margins add up to 77 mV there, against 563 mV at ss_cold. Lowering pcasc at every corner, or widening the loads, would only have pushed the reference cascode further into triode at ff_hot. What was needed is a pcasc that moves more with the corner than the cascode's gate-source voltage does.

Two changes give that.

- The pcasc diode is now a 0.42/1.05 lvt device instead of 1/2. A narrow, short lvt diode at 4 uA spreads more over the corners than the wide cascodes. In a lone diode at 4 to 4.7 uA, at about the same level at ss_cold, its Vsg falls by about 0.27 V from ss_cold to ff_hot, against 0.21 V for the 1/2 diode. pcasc therefore drops by about 50 mV at ss_cold and stays where it was at ff_hot. Note that this does not help ff_cold.
- The cascodes are now 160/1.2 instead of 160/2. Their lower Vdsat raises the sum of the two margins by about 35 mV at every corner, which brings ff_cold up and keeps the reference cascode at ff_hot where it was.

Saturation margins (mV) from the operating point with 5 nA of leakage (optable bench, signoff sim of the working tree at commit f169218, before and after the change):

| Corner | XMload_ref before | XMload_ref after | XMcp_ref before | XMcp_ref after | XMcp_out before | XMcp_out after |
|---|---|---|---|---|---|---|
| tt | 75 | 130 | 237 | 219 | 388 | 372 |
| ss_hot | 86 | 162 | 185 | 147 | 134 | 98 |
| ss_cold | 27 | 111 | 536 | 486 | 278 | 233 |
| ff_hot | 119 | 152 | -43 | -40 | 520 | 522 |
| ff_cold | 64 | 102 | 313 | 309 | 657 | 655 |
| ff at 1.62 V and 85 C | 98 | 132 | -20 | -17 | 181 | 183 |

XMload_out keeps 105 to 174 mV over the same corners. The price is the output cascode at ss_hot, which now keeps 98 mV instead of 134 mV.

The short cascodes did not cost supply rejection or stability. With the detector attached, psrr_db went from 40.1, 34.9, 35.7, 34.0 and 33.8 dB to 40.2, 36.4, 35.7, 35.4 and 35.1 dB (tt, ss_hot, ss_cold, ff_hot, ff_cold), and the least CSA phase margin from 55.6 to 57.5 deg (ss_cold, 20 pF). The break inside the core gives 56.8 deg before and 58.6 deg after. Over the 16 mismatch samples at tt the rejection is 36.1 to 50.1 dB. ENC and the charge gain moved by less than 0.5%, and the leakage gain change by less than 0.1 percentage point. These figures come from signoff sim of the same working tree at the five corners, with the row benches.

We also tried 240/2 cascodes with a 0.42/1.1 diode. They gave the loads about the same room, but psrr_db fell to 31.1 dB at ss_cold and 33.0 dB at tt. We think the larger gate-drain capacitance from the high node to pcasc, which is held to vdd, is the cause.

## Supply current

The channel draws 1.77 mW at tt (1.80 mW before the second pass, 1.75 mW before the cascode boost) and at most 1.95 mW at ff_hot. The tail runs at 589 uA and the fold sinks at 359 uA.

## After the supply rejection change

The bias of the CSA is now the one in doc/notes/supply_rejection.md, "Supply rejection by structure": the tail from a degenerated 1:10 replica, every NMOS sink on an nbias filtered to vss, a pcasc that a load replica and a poly drop set, the boost loads on a cascoded diode of their own, and no ripple trim. The filters, the trim and the pcasc diode described above are gone.

### Compensation

With five compensation MIMs (about 4.2 pF) the CSA kept 47.7 to 50.6 deg with the detector on the schematic, but the first drawing gave 45.6 deg at ss_cold (signoff run of commit 4cb2d11) and 43.4 to 44.7 deg at the four crossings of the slow NMOS, fast PMOS process with high capacitance (make crossings of the same commit). A sixth MIM (about 5 pF) gives 49.2 deg at the worst of all 32 crossings on the extracted core (make crossings of commit 1b94179) and 51.3 deg at ss_cold (signoff run of commit 1b94179), where the crossover with the detector is 1.1 MHz. ENC at ff_hot is 857 e and the charge gain 16.7 to 22.7 mV/fC in the same run; the rejection moved by under 0.1 dB.

### Headroom

At the five corners every analog device of the core keeps at least 50 mV of saturation margin (doc/operating_points.rst). At the crossings with 1.62 V and high resistance it does not (the optable bench at six such crossings on the schematic, signoff sim of commit 1b94179):

- XMcp_ref, the reference side's PMOS cascode, is 20 mV inside triode at fs_hot (fast PMOS, 85 C) and keeps 19 mV at ff_hot. There the load's Vsg is 0.42 V and the cascode's Vgs 0.35 V, and pcasc's drop (46 um of poly at high resistance) leaves the load 96 mV of margin that the cascode lacks. At the cold crossings the cascode keeps 530 mV and the load 86 to 107 mV, so a fixed shift of pcasc cannot serve both; the drop tracks the load's Vsg over process but not enough over temperature.
- The tail cascode keeps 51 mV at sf_cold (slow NMOS, fast PMOS, -40 C), with the tail at 109 mV.
- In the Krummenacher network the replica sink XMsink keeps 1 mV at sf_cold and the stack diode XMstack 10 mV at fs_hot, because the 1/20 replica diode alone takes 0.96 V of the 1.62 V at sf_cold.

The crossings in doc/crossings.rst show what these cost.
