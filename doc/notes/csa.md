# Charge amplifier notes

The charge amplifier is a folded cascode with a pfet_01v8_lvt input pair, NMOS fold sinks at 360 uA, regulated NMOS cascodes, a cascoded lvt PMOS mirror at 60 uA per branch and a native follower that drives csa_out. These notes record what went wrong on the way to the first cut and where it still falls short of the plan in "OLECS channel architecture".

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

With the regulated cascodes, ff_hot improved to 1109 e, but it still misses, and so does ss_hot (1037 e). At ff_hot the fold sinks are the largest terms (about 2.0 mV at shout each, mostly thermal), ahead of the input pair (1.6 and 1.5 mV). The sinks run at a Vdsat of 0.32 V there and sit only 51 mV from triode under the 0.37 V fold node. The boost devices add about 0.63 mV each, because their noise moves the fold node against the conductance of the input device and the near-triode sink. To reach 1000 e the sinks' noise power at ff_hot must roughly halve. Raising the fold node at ff_hot without raising it at ss_cold (where the reference cascode keeps only 96 mV) would help both terms. A lower-Vdsat sink would do the same but costs transconductance, which is what the present sizing avoids.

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

The rejection at shout now clears the specification's 30 dB at every corner, with little margin at ff_hot. At csa_out what remains is mostly outside the CSA (the Krummenacher tail and the bias pins). Inside the CSA the next steps would be to take pbias and the other vdd-referenced filters off the substrate (resistor body on vdd) together with a larger pbias capacitor, and to retune the ripple trim MIM, which was sized against the old balance. These interact, and the resistor change alone made tt worse by removing a path that was cancelling another one.

## Headroom

The cascodes take room from the slow corner. At ss_cold the tail keeps 0.14 V of margin and its cascode 0.10 V, the fold sinks 0.15 V, and the PMOS loads only 0.03 V. At ff_hot the reference-side PMOS cascode sits 20 mV inside triode, because the lvt threshold there (0.25 V) is barely above the load's saturation voltage.

The regulated cascodes set the fold nodes from the boost device's Vgs, which moves the tightest margins. At ss_cold the reference cascode keeps 96 mV (mirror node 0.70 V over a 0.50 V fold node), the boost load 137 mV, the fold sinks 0.28 V and the PMOS loads still only 21 mV. At ff_hot the fold sinks keep 51 mV, the input device 0.22 V, and the reference PMOS cascode is still 34 mV inside triode.

## Supply current

The channel draws 1.77 mW at tt (1.80 mW before the second pass, 1.75 mW before the cascode boost) and at most 1.94 mW at ff_cold. The tail runs at 589 uA and the fold sinks at 359 uA.
