# ENC pass toward the stretch row

The channel gives 802 e of ENC at tt and 903 e at ff_hot, against the specification's stretch row of 600 e at tt and its binding limit of 1000 e at every corner. The binding figure will be judged on the extracted core, whose input net adds capacitance, so we made one pass at lowering it. The pass was not kept. This note gives what was tried, the figures, and why.

Unless a line says otherwise, the figures come from signoff sim of the working tree at commit f169218 with the mirror-load change described in the charge amplifier notes (section "Mirror loads"), with the Krummenacher network edited in a copy of its schematic. The noise and gain benches ran at tt and ff_hot, the stability bench at ss_cold, and the headroom was taken from an operating point with 50 nA of leakage at ff, 1.62 V, 85 C with high resistors and capacitors, which is the crossing where the slow mirror has the least room.

## Where the noise is

The noise bench's shares at tt, in electrons, each device on its own:

| Source | ENC (e) |
|---|---|
| Input pair, XMin and XMref_in | 295 and 265 |
| Fold sinks, XMsink_out and XMsink_ref | 271 each |
| Krummenacher Ma1 | 267 |
| Detector leakage | 218 |
| Slow mirror sink XMm | 213 |
| Slow mirror degeneration, XRm1 to XRm8 | 108 each |
| Krummenacher tail | 127 |
| Shaper, whole block | 127 |

The Krummenacher network makes 491 e of the 802 e. Even with that share at zero the channel would give about 635 e at tt, so the stretch row cannot be reached through the network alone. The input pair and the fold sinks would have to give up noise as well.

## What was tried

**More Ma fingers.** With no leakage the network carries Ik/(N+1) into csa_in through Ma1 and the same out through the slow sink, where N is the number of Ma fingers, so more fingers on vss lower the DC current at csa_in. In weak inversion the fast feedback falls as 1/(N+1)² at the same tail, though, and tau_f grows with it. A longer tau_f loses less of the step to ballistic deficit, so the gain rises and crowds the 25 mV/fC limit at ff_hot. With 0.5/8 fingers, five fingers gave 24.40 mV/fC and six gave 24.94 mV/fC there. Wider fingers run deeper in weak inversion and have more transconductance at the same current. Six 4/8 fingers (Mb four fingers of 4/8 as well) give the same gain as today's four 0.5/8 fingers, and that is the best candidate.

**More degeneration of the slow mirror.** Most of the sink's noise is the resistor's own (4kT/R), which at 2.58 MOhm equals the shot noise of 20 nA, so only a longer resistor helps. With six 4/8 fingers, 400, 480 and 560 um segments (323 um at the time; the segments were later made 485 um with the narrow fingers, see the supply rejection notes, section "Fifth attempt: the boost loads off pbias") gave 862, 854 and 848 e at ff_hot. At the crossing the sink carries 59 nA with 50 nA of leakage, and the gain change from 0 to 50 nA there rose from 0.07% (323 um) to 1.2% (400 um), 9.4% (480 um) and 100% (560 um, the network no longer sinks the leakage). Mb keeps 69 mV of saturation margin with 323 um segments and 14 mV with 400 um, so the resistor cannot grow with wide fingers. Wide fingers need less Vsg, which lowers the common source and takes room from Mb.

**Less transconductance in the fold sinks.** Not tried. At 360 uA a lower gm needs a higher overdrive, and the sinks keep only 68 mV of margin at ff_hot (fold node 0.37 V). Raising the fold node alone would not help, because the sinks' noise does not depend on their drain voltage (charge amplifier notes, section "Wider input pair and lvt sinks").

## Figures

| Krummenacher network | ENC tt (e) | ENC ff_hot (e) | Gain at ff_hot, most (mV/fC) | CSA phase margin, ss_cold (deg) | Mb margin at the crossing (mV) |
|---|---|---|---|---|---|
| Today: N = 4, 0.5/8 fingers | 802 | 903 | 23.65 | 57.5 | 89 |
| N = 5, 0.5/8 | 787 | 884 | 24.40 | 57.5 | not measured |
| N = 6, 0.5/8 | 775 | 868 | 24.94 | not measured | not measured |
| N = 5, 2/8 | 792 | 896 | 23.28 | not measured | 87 |
| N = 5, 4/8 | 785 | 890 | 22.96 | not measured | 70 |
| N = 6, 2/4 | 777 | 879 | 24.09 | 56.9 | 42 |
| N = 6, 2/8 | 778 | 878 | 24.00 | 55.2 | 85 |
| N = 6, 4/8 | 771 | 872 | 23.68 | 52.5 | 69 |
| N = 7, 4/8 | 759 | 858 | 24.23 | not measured | not measured |
| N = 8, 4/8 | 749 | 847 | 24.67 | not measured | not measured |

N is the number of Ma fingers, and Mb's four fingers have the same size as Ma's. The phase margin is the least of the CSA loop with the detector attached.

The candidate with six 4/8 fingers went through the row benches at the five corners (channel, gain, leakage, noise, psrr, inject, stability, startup and comparator). Every met row stayed met. ENC fell to 677 to 872 e, the gain change with leakage to at most 1.35%, and psrr_db rose to 37.8 dB or more. The power and csa_break benches at the five corners and the mismatch rows with 16 samples at tt were run afterwards. Power stayed at 1.95 mW at ff_hot, the break inside the core gave 53.8 deg at ss_cold (58.6 deg today), every sample gave one hit, the injection match stayed within -0.09 to 0.32%, and the rejection within 37.3 to 49.3 dB.

## Why the pass was not kept

The best candidate buys 31 e at ff_hot (903 to 872 e, about 3%) and costs about 5 deg of CSA phase margin at every corner (57.5 to 52.5 deg at ss_cold), 20 mV of Mb's margin at the crossing, and a redraw of the Krummenacher pair with two more fingers. The lost phase margin is worth more than the ENC, because the extracted core is likely to take margin from both. The variants that keep more phase margin buy less ENC or spend part of the gain margin at ff_hot (six 2/8 fingers give 24.00 mV/fC there).

The stretch row needs at least 150 e more than any of these, and it stays missed (802 e at tt). Reaching it would take a lower series noise from the input pair and the fold sinks, which needs more headroom at ff_hot than the 1.62 V stack leaves, on top of a quieter reset.
