# Shaper first cut: problems met and open points

The shaper is an inverting CR-RC^2 around one two-stage Miller op-amp. The input arm is C1 (12.7 pF) in series with R1a (47 kOhm), a T shunt of 15.2 pF and R1b (32 kOhm) into the summing node. The feedback is R2 (1.31 MOhm) in parallel with C2 (0.56 pF). The figures below are schematic simulations at tt (1.8 V, 27 C) with a 3 kOhm source standing in for the CSA follower and 5.02 pF on shout.

| Figure | tt |
|---|---|
| Peak for a 24.5 mV step with 1.8 us return (5 fC) | 100.4 mV, 20.1 mV/fC |
| Peaking time from the step | 1.00 us |
| Opposite lobe | -35% of the peak, 4.5 us after the step |
| Loop crossover and phase margin | 35 MHz, 70 deg |
| Supply rejection, vdd to shout, 100 kHz | -47 dB |
| Output noise, 100 Hz to 100 MHz | 0.50 mV rms (155 e at 20.1 mV/fC) |

## Input pair at L = 0.5 um

With the pair at 0.5 um and standard NMOS in the mirror, the pair had only 0.33 V across it and an output conductance of about 17 uS, so the first stage gained about 15 and the op-amp 59 dB. We moved the mirror and the second-stage driver to nfet_01v8_lvt, which lowers the first-stage node to 0.55 V, and lengthened the pair to 1 um. The open-loop gain is now 68 dB. The in-band loop gain is set by the gain-bandwidth product, not by this figure, so we went no further.

## Noise of the resistor at the summing node

The first network (R1b = 24 kOhm, T shunt 20 pF) gave 0.67 mV rms at shout, and R1b alone gave 0.45 mV of it. A resistor next to the summing node has its noise current integrated on C2 with only the feedback pole after it. Above that pole its noise reaches shout with a gain of about 1/(2 pi f C2 R1b), so it falls as R1b and C2 grow. We raised R1b and C2, made C1 larger and the T shunt smaller, and re-placed the poles for the same peaking time and gain. The T network can't give three equal poles (the time constants are now 0.24, 0.74 and 1.29 us), which is why the opposite lobe comes at 4.5 us rather than near 3 us as estimated in the channel architecture (Shaper).

## Open points

The shaper's own noise is 0.50 mV rms at shout, about 155 e against the 100 e allowed for the shaper in the channel architecture (Budgets). R1b gives 0.33 mV and each mirror device about 0.19 mV, mostly channel thermal noise because the mirror's gm is close to the pair's. A longer, narrower mirror (4/2 um) barely reduced the noise in simulation. It also made the supply rejection worse (-38 dB), because the mirror's gate then sits well above the second-stage gate, so the two mirror sides run at different drain voltages and the tail ripple no longer cancels.

The noise gain from vref_sh (and from the op-amp input) to shout is 17 at 100 kHz, not the 7 assumed in the channel architecture (Shaper). The op-amp path is still at -47 dB at shout, which is 72 dB of input-referred rejection. Ripple or noise on vref_sh reaches shout with 25 dB of gain at 100 kHz, so the vref_sh filter at the bench matters more than expected.

Beyond tt, the simulations cover ss at 1.62 V and -40 C (operating point, pulse, loop gain, supply rejection) and ff at 1.98 V and -40 C (loop gain only), both with nominal resistors and capacitors. Every device stays in saturation at ss, 1.62 V, -40 C, and the tail has the least room (0.35 V across it). The corners with high or low resistance and capacitance, and mismatch, are not covered yet.
