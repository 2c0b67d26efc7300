# Charge amplifier notes

The charge amplifier is a folded cascode with a pfet_01v8_lvt input pair, NMOS fold sinks at 365 uA, a cascoded lvt PMOS mirror at 60 uA per branch and a native follower that drives csa_out. These notes record what went wrong on the way to the first cut and where it still falls short of the plan in "OLECS channel architecture".

## Standard PMOS left no room at the slow corner

We first used pfet_01v8 for the tail, the mirror load and the bias diodes. At L = 2 um its threshold is about 1.05 V at tt, so the mirror node sat at 0.52 V and the reference-side NMOS cascode had 57 mV of margin. At ss_cold the threshold rises further, and the cascode would have been crushed. Every PMOS in the amplifier is now pfet_01v8_lvt. The mirror node moved to 1.10 V at tt and 0.70 V at ss_cold.

## Follower Vgs was negative

A wide native follower (4/0.5) ran at a Vgs of -0.1 V. That put the high node at 0.41 V, which left 37 mV across the output NMOS cascode at baseline and nothing once csa_out swings down. We now use 1.5/0.9, which gives about 0.39 V of Vgs and puts the high node at 0.94 V at tt.

## Open-loop gain is 70 dB, not 80 dB

With 400/0.5 input devices the gain from csa_in to csa_out was 61.5 dB. The input device's output resistance (5 kOhm at 310 uA) sets the fold node, and a 0.5 um NMOS cascode multiplies it by only 90. The input pair is now 400/0.8 and the NMOS cascodes are 60/1.5, which gives 70.4 dB at tt. The NMOS side still limits (about 1.3 MOhm against 5.5 MOhm on the PMOS side). Reaching 80 dB will take a gain-boosted NMOS cascode or much longer fold sinks. At 70 dB the charge lost to the finite gain is about 3% with 20 pF of detector.

## Peak step is 4.2 mV/fC

The closed-loop transimpedance gives 214 fF of effective feedback capacitance (Cf is 206 fF). The peak of a 5 fC step is 4.2 mV/fC rather than 4.9 mV/fC. Most of the difference is the rise of about 95 ns against the 2.6 us decay, which takes about 11% off the peak. The shaper integrates the charge, so this is not a loss of signal. It matters only when csa_out itself is compared with Q/Cf.

## Noise from the fold sinks

The first cut gave an ENC of 1516 e at tt. The 90/2 fold sinks made 3.2 mV of the 5.4 mV rms at shout, mostly flicker, and the 20 uA reference diodes added about 0.7 mV each. The sinks are now 180/6 and the references 10/6. Their flicker falls as 1/L^2 at fixed current, and the narrower sink also lowers its transconductance and thermal noise. The pbias filter (below) keeps the reference noise off the tail. ENC is now 989 e at tt, 875 e at ss_cold and 1145 e at ff_hot. The sinks' thermal noise and the input pair are now the largest CSA terms, and ff_hot still misses the specification's 1000 e.

## Supply rejection

The first cut had 7.5 dB of rejection at shout, with 58 mV/V of ripple on csa_out. We found the paths by splitting the vdd connections of the core onto separate sources and adding up their shares at 100 kHz. Four of them were in the bias network and the tail:

- pbias sat on a PMOS diode and tracked vdd at only 0.993, and the unscreened 240/1 tail had 59 uS of output conductance. Together they put about 90 uA/V of ripple into the tail, and the common source moved 15 mV/V. That node couples into csa_in through the 1.2 pF gate capacitance of the input device, and the ripple comes out multiplied by Cin/Cf.
- ncasc came from a PMOS source into an NMOS diode and moved 67 mV/V, and the fold nodes followed it.
- The follower's drain sat on vdd.
- The capacitance of the mirror node to vss and of the high node to vdd draws ripple current into the high node.

The fixes are a 1 MOhm poly filter from pbias to vdd, a 960/1 cascode between the tail (two 720/2 halves) and the common source, with its gate filtered to vdd, filters from ncasc to vss and from pcasc to vdd, a native cascode on the follower's drain with its gate on ncasc, and a 206 fF MIM from fold_ref to vdd that cancels the capacitive part through the mirror. Every filter settles within about 0.1 ms. The rejection is now 22.9 dB at tt (38.5 dB at csa_out), 19.2 dB at ss_cold and 15.1 dB at ff_hot. The specification's 30 dB is still missed at every corner.

What remains in the CSA (11.5 mV/V at csa_out at tt) is mostly structural. The mirror node follows vdd, while the high node is held to ground by the loop. The finite output resistance of the reference-side NMOS cascode and of the output-side PMOS cascode therefore turns vdd ripple into a current of about 0.5 uA/V at the high node. Seen from the input, that is this current over gm, so with a noise gain of about 100 it needs to fall to about 60 nA/V. In a trial, longer cascodes and loads cut it by about half. Their gate capacitance on the fold and mirror nodes pulled the phase margin with 20 pF below 45 deg, though (41 deg at tt with 160/4 loads, 45 deg at ss_cold with 120/3 NMOS cascodes), so only the 160/2 PMOS cascodes were kept. A PMOS cascode under each input device did remove it at tt and ss_cold, but at ff_hot the fold node (0.53 V) leaves no room under the tail (0.78 V). Closing the row will need one of these with a fold-node bias that tracks the tail, or a gain-boosted reference-side cascode. The Krummenacher tail (3.2 mV/V) and the bench's bias pins with the shaper (2.7 mV/V) are the other remaining paths.

## Headroom

The cascodes take room from the slow corner. At ss_cold the tail keeps 0.14 V of margin and its cascode 0.10 V, the fold sinks 0.15 V, and the PMOS loads only 0.03 V. At ff_hot the reference-side PMOS cascode sits 20 mV inside triode, because the lvt threshold there (0.25 V) is barely above the load's saturation voltage.

## Supply current

The channel draws 1.75 mW at tt (1.80 mW before the second pass). The tail runs at 589 uA and the fold sinks at 359 uA.
