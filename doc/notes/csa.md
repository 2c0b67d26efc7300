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

## Supply current

The core draws 804 uA at tt, without the bench's own 20 uA. The plan allows 780 uA. The tail runs at 618 uA instead of 600 uA because its mirror from the 20 uA reference works at a different drain voltage.
