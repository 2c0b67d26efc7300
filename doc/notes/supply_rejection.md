# Supply rejection by block

The channel's rejection row takes vdd to shout at 100 kHz with the detector attached, so every path from the supply ends up in one number. The block testbench psrr_blocks splits that number by block. Each of its three groups puts one block on a rippled vdd, while the block's loads and its bench references run from a quiet copy of the supply.

| Group | On the ripple | Quiet | Figures |
|---|---|---|---|
| CSA | olecs_core, instantiated by its ports, with the detector (20 pF, 5 nA) | shaper and comparator as its load, bench references | csa_psrr_db at csa_out, csa_in_ripple_na_per_v and csa_in_ripple_fc_per_v referred to in, csa_shout_psrr_db at shout |
| Krummenacher | olecs_krummenacher alone, in and out held through 2 kOhm and 10 nF at the CSA group's operating point | its 100 nA bias | krum_ripple_na_per_v into in, krum_shout_psrr_db for that current at shout |
| Shaper | olecs_shaper, driven by a quiet core | core, comparator, bench references | shaper_psrr_db at shout, opamp_psrr_db referred to the op-amp input, noise_gain_100k |

We refer the CSA's ripple to its input by dividing the csa_out ripple by the transimpedance from a test current into in. Per volt of supply at 100 kHz, a charge in fC/V is the same number as a capacitance from vdd to in in fF, and 1 fF gives 0.63 nA/V. The Krummenacher current is taken to shout through the transimpedance from in to shout of the CSA group, so krum_shout_psrr_db compares directly with csa_shout_psrr_db. The op-amp's noise gain is shout over its non-inverting input, driven from vref_sh with the real core on the input arm, and opamp_psrr_db is shaper_psrr_db plus that gain in dB. Phases are taken against vdd.

The budgets come from "OLECS channel architecture", section Budgets. Every path must stay under -39 dB at shout, with csa_out at -55 dB, the Krummenacher tail under 0.8 nA/V and the op-amp at 56 dB. No row reads these figures. If a gain that a figure divides by comes out at zero, the run stops without printing.

## Results

The figures below come from signoff sim of the working tree after commit 3c386a1, at the five corners with no mismatch samples. The channel's own figures come from the psrr bench in the same tree. All rejections are in dB.

| Corner | csa_psrr_db (55) | CSA at in, nA/V (fC/V) | krum_ripple_na_per_v (0.8) | shaper_psrr_db | opamp_psrr_db (56) | noise_gain_100k |
|---|---|---|---|---|---|---|
| tt | 58.1 | 0.18 (0.28) | 0.46 | 49.8 | 70.6 | 10.9 |
| ss_hot | 49.9 | 0.50 (0.79) | 0.48 | 48.2 | 69.8 | 12.1 |
| ss_cold | 53.5 | 0.34 (0.55) | 0.82 | 47.8 | 69.2 | 11.8 |
| ff_hot | 51.6 | 0.33 (0.52) | 0.38 | 50.2 | 70.0 | 9.7 |
| ff_cold | 56.8 | 0.19 (0.31) | 0.51 | 51.5 | 70.9 | 9.3 |

At shout, where each path is budgeted at 39 dB:

| Corner | CSA path | Krummenacher alone | Shaper path | Channel psrr_db | Channel csa_out_psrr_db |
|---|---|---|---|---|---|
| tt | 42.8 | 34.4 | 49.8 | 40.2 | 53.8 |
| ss_hot | 33.7 | 34.1 | 48.2 | 36.4 | 53.3 |
| ss_cold | 37.5 | 30.0 | 47.8 | 35.7 | 51.4 |
| ff_hot | 37.3 | 36.0 | 50.2 | 35.4 | 48.6 |
| ff_cold | 42.9 | 34.6 | 51.5 | 35.1 | 48.8 |

The op-amp clears its 56 dB by at least 13 dB, and the shaper path stays above 47.8 dB at shout. Its noise gain is 9.3 to 12.1 rather than the 7 of the plan, which that margin covers.

The CSA misses its 55 dB at csa_out at ss_hot, ss_cold and ff_hot, and its path at shout misses 39 dB at the same corners (33.7 dB at ss_hot). The Krummenacher tail stays under 0.8 nA/V except at ss_cold (0.82 nA/V). Its 0.46 nA/V at tt is the 3.2 mV/V at csa_out described in "Krummenacher network notes", section "Supply ripple through the tail".

Note that the tail's budget is looser than the path it belongs to. The transimpedance from in is about 6 to 8 MOhm to csa_out and 37 to 42 MOhm to shout, so 0.8 nA/V alone gives about -45 dB at csa_out and -30 dB at shout. For 39 dB at shout the whole CSA must stay under about 0.27 to 0.30 nA/V at in, and the network alone is above that at every corner. Its current is within 12 deg of vdd. Subtracting it from the CSA's input-referred ripple leaves 0.3 to 0.9 nA/V for the rest of the CSA (the ripple trim MIM included), between 147 and 172 deg away from the network's current. The two therefore partly cancel, which is why the whole CSA sits below its own network at tt and ff_cold.

## What sets the channel's figure

The channel's worst corner in these runs is ff_cold, at 35.1 dB. There the CSA path reaches shout at 42.9 dB and the shaper path at 51.5 dB, so the CSA is the larger of the block paths, and inside it the Krummenacher tail (34.6 dB on its own, largely cancelled). The block paths alone do not come to 35.1 dB, though. The channel's csa_out is at 48.8 dB against 56.8 dB with the references quiet, so most of the rest enters through the bench references.

To find which, we used a trace deck that is not kept in the project. It ran the whole channel with the bench references on a quiet supply and rippled a 1 pF from vdd into each bias pin on its own (signoff sim of the working tree). The bench's own 1 pF then stays on each pin to the quiet supply, so the shares are approximate. With everything rippled at once the deck gave 35.9 dB at ff_cold against the row's 35.1 dB.

| Corner | vdd, bias pins quiet | ibias_csa | ibias_krum | ibias_sh | ibias_cmp |
|---|---|---|---|---|---|
| ff_cold | 43.9 | 42.6 | 43.4 | 62.1 | over 130 |
| tt | 46.6 | 42.1 | 45.2 | 59.3 | over 130 |

At ff_cold the two core bias pins each weigh as much as the three blocks' own paths together, so a miss of the row at the fast cold corner should be looked for there first. At ss_hot the CSA path alone (33.7 dB) is worse than the channel's 36.4 dB, so there the bias pins partly cancel it.

On the drawn core the rejection is set by the wiring of the filtered tail gates rather than by these block paths. The layout note (doc/notes/layout.md) has the extracted figures and the three attempts to recover them.
