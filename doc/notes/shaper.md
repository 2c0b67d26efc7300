# Shaper: problems met and open points

The shaper is an inverting CR-RC^2 around one two-stage Miller op-amp. The input arm is C1 (12.7 pF) in series with R1a (38 kOhm), a T shunt of 8.9 pF and R1b (44 kOhm) into the summing node. The feedback is R2 (1.0 MOhm) in parallel with C2 (0.59 pF). The figures below are schematic simulations of the whole channel, 20 pF of detector and 5 nA of leakage, with the core as it stood at each step.

Figures in this note come from ngspice runs of the schematic made while each change was designed (block testbenches with the kit's models, or `signoff sim` of the project's benches), so they describe the design as it stood at that step. The README gives the figures of the current design and the run that made them.

After the CSA's input pair was widened for noise, its step rose by about 2% and the channel peaked at 0.96 us with 20.5 mV/fC. R1a and R1b were lengthened by 6.6%, R2 by 4.8% and C2 raised by 1.7%, which scales the three time constants by 6.6% and gives 20.0 mV/fC and 1.00 us at tt in the gain bench.

The gain bench of the whole channel (signoff run of commit 7a28572) gives:

| Corner | Gain, 1 to 20 fC (mV/fC) | Peaking time at 5 fC (us) | Shaper phase margin (deg) |
|---|---|---|---|
| tt | 19.78 to 20.10 (20.01 at 5 fC) | 1.00 | 66.1 |
| ss_hot | 17.32 to 17.54 | 1.25 | 68.1 |
| ss_cold | 16.53 to 16.91 | 1.11 | 66.0 |
| ff_hot | 23.40 to 23.67 | 0.88 | 62.1 |
| ff_cold | 22.51 to 22.90 | 0.77 | 62.2 |

Earlier tuning runs against the first CSA gave an opposite lobe of -32% of the peak 4.6 us after the charge, a loop crossover of 35.6 MHz, a gain of 10.8 from vref_sh to shout at 100 kHz and a shaper share of the ENC of 128 e (0.41 mV rms at shout).

## Retune with the real CSA

The first cut was tuned against a stand-in CSA whose output returned with 1.8 us. The real core returns with about 2.6 us at 5 nA and steps 4.2 mV/fC, so the channel peaked at 1.21 us with 22.6 mV/fC. A slower return adds its own low-pass tail to the pulse, so we had to shorten the network's time constants by about 25% rather than the 17% that the peaking time alone suggests. The resistors of the arm and R2 were shortened for this and the capacitors kept, because shrinking C1 instead raised the shaper noise to 154 e. The gain was then brought down by making C2 about 4% larger.

With the time constants fixed, R1b and the T shunt can trade against each other. A larger R1b with a smaller shunt lowers the noise current that R1b sends into C2, so the shaper share fell from 140 e to 128 e while the shunt shrank from 15.2 to 8.9 pF. The pole spread grew (the first cut had 0.23, 0.73 and 1.26 us), which moved the opposite lobe earlier and made it slightly smaller. The noise gain from the op-amp input and from vref_sh fell from 17.5 to 10.8 at 100 kHz, which helps the op-amp's part of the supply rejection.

## Input pair at L = 0.5 um

With the pair at 0.5 um and standard NMOS in the mirror, the pair had only 0.33 V across it and an output conductance of about 17 uS, so the first stage gained about 15 and the op-amp 59 dB. We moved the mirror and the second-stage driver to nfet_01v8_lvt, which lowers the first-stage node to 0.55 V, and lengthened the pair to 1 um. The open-loop gain is now 68 dB. The in-band loop gain is set by the gain-bandwidth product, not by this figure, so we went no further.

## Open points

The shaper's own noise is 128 e against the 100 e allowed for the shaper in the channel architecture (Budgets). R1b gives 81 e, each mirror device about 49 e and the input pair 35 e and 26 e. One more step in the same direction (R1b near 54 kOhm, a 6.5 pF shunt) gave 126 e, but its peaking time stayed at 0.95 us in our tuning runs, so we kept the present values. Beyond that we expect the noise to fall only with larger capacitors throughout the network, which costs area. A longer, narrower mirror (4/2 um) barely reduced the noise in the first cut and made the supply rejection worse.

The gain at tt scales directly with the CSA step, and the 0.3 mV/fC window is 1.5%. A change in the core that moves the step or tau_f by a few percent will need the network to be retuned again. The corner spread (16.7 to 22.9 mV/fC) is inside the specification's 15 to 25 mV/fC with 1.7 mV/fC to spare at ss_cold, where Cf and the shaper capacitors are high and the peaking time is long.

Mismatch samples and the psrr row with the shaper alone are not covered yet. The whole-channel supply rejection is 9.6 dB at tt, and it is set by the core, not the shaper (csa_out alone is at 24.8 dB).
