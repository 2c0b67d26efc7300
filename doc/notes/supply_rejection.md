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

## The tail reference on the drawn core

The pbias filter holds the tail's gate to vdd only as well as its 84 pF outweighs the gate's stray capacitance to quiet nets, and on the drawn core that left 27.7 dB at ff_hot. Before changing the bias scheme we traced on copies of the extracted netlist of commit 2e47ada what reaches pbias. The trace decks are not kept in the project. Each ran the psrr bench's deck at one corner with one change to the netlist.

The largest finding was the bench itself. Every bias current source has 1 pF across it to vdd, which at 100 kHz is 0.63 uA/V of ripple into its pin. On the 20 uA reference diode (ibias_csa) that is 5.2 mV/V, and on the Krummenacher's 100 nA diode 0.31 V/V. XMrefp mirrors the CSA's share into the pbias diode, and its own output conductance adds more, because its drain sits on a diode that follows vdd. Only the pbias filter kept this off the tail.

| Trace (extracted netlist of commit 2e47ada) | tt | ff_hot |
|---|---|---|
| as drawn | 29.8 | 27.6 |
| pbias filter shorted, so the diode drives the tail directly | 14.0 | 12.5 |
| the same with an NMOS cascode on XMrefp, gate held at 1.0 V | 18.8 | 16.9 |
| filter kept, cascode on XMrefp with its gate held at 1.0 V | 43.3 | 31.5 |
| filter kept, cascode on XMrefp with its gate on ncasc | 32.5 | 28.7 |

A replica that drives the tail directly therefore needs a clean current first. We worked out such a scheme (the NMOS reference gate filtered to vss, where the substrate's stray capacitance does no harm, a cascoded 60 uA reference sink and a 10:1 replica with no filter) and had it reviewed before drawing it. The review (doc/design_review.rst, "Findings on the tail reference change") found five serious faults in it: a zero-current state after power-up, because the new cascode's bias came from pbias itself, a filter corner that let three times more of the bench's ripple through than today's, the tail stack's own output conductance (0.36 nA/V at the slow, cold crossing against a budget of 0.45 nA/V for every path together), no headroom for a Krummenacher tail cascode biased from its replica, and a start-up bench that could not see the first fault. A schematic trial of the scheme gave 51.5 dB at tt and 37.1 dB at ff_hot with the ripple trim, but 27.9 dB at ss_hot, and 918 e of ENC at ff_hot against 901 e (the reference sink and replica add 0.41 mV rms at shout). That scheme was not drawn.

A longer Krummenacher tail (1/20 in place of 2/8, with its replica diode) was also tried on the schematic. The network alone then pushes 0.19, 0.15 and 0.64 nA/V into csa_in at tt, ff_hot and ss_cold, against 0.46, 0.38 and 0.82 nA/V, but the channel's figure fell at ss_hot, where the ripple trim then over-cancels. It was not kept.

### Fourth attempt: a cascoded reference sink

What was drawn first is the part of the scheme that the review did not fault. XMrefp now feeds the pbias diode through a 20/1 NMOS cascode whose gate is ncasc, and ncasc's current source (XMcnsrc, 2.6/4) is gated from the tail cascode's diode (tcdiode) instead of pbias, so that no bias on the reference's path waits for pbias at power-up. The pbias filter, its PMOS capacitors and the ripple trim stay. On the extracted core the row came to 32.6, 39.2, 33.1, 28.7 and 33.2 dB at tt, ss_hot, ss_cold, ff_hot and ff_cold, and the 16 samples to 29.1 to 40.5 dB (signoff run of commit 81bc26d). The cascode also took about 1.5% off the tail current, which the unscreened XMrefp used to add, and ENC at ff_hot rose from 907 to 916 e.

### Fifth attempt: the boost loads off pbias

Traces on the netlist of the fourth attempt split the supply paths by block (the vdd pins of each group of devices on their own source, everything else quiet). At ff_hot the tail and its bias, the mirror load, the ripple trim and the Krummenacher network each came out between 24 and 33 dB at shout, and they partly cancel. Of what still pulled pbias off vdd, the gate-drain capacitance of the boost loads and of the follower sink's source (6.3 and 2.7 fF to gate_out, gate_ref and fbias) was the part that could go without a new circuit. Those three devices now take their gate from the diode (pdiode), which carries the cascoded reference current and needs no filter for them. One small PMOS capacitor (9.6/5) keeps a pbias rail in the bias row, where the filter banks take pbias from.

The ENC that the fourth attempt lost was bought back in the Krummenacher network. The slow mirror's degeneration resistors made the largest single term of the ENC at ff_hot (300 e), because their thermal noise modulates the sink on csa_in directly. They are now 8 x 485 um (3.9 MOhm) in place of 8 x 323 um. On the schematic at ff_hot that took ENC from 911 to 890 e, and the gain change with 50 nA at ss_hot went from 2.5 to 3.0%. Twice the length (5.2 MOhm) gave 879 e but a 9.8% gain change at ss_hot, because Mb then leaves saturation.

Figures of the extracted core (signoff sim of commit 9edf657, no mismatch; the row's own figures are in the README):

| Corner | psrr_db | with the trim removed | CSA group at shout | Krummenacher alone at shout | Shaper at shout | enc_e |
|---|---|---|---|---|---|---|
| tt | 36.8 | 26.8 | 34.2 | 34.5 | 49.8 | 793 |
| ss_hot | 34.0 | 26.5 | 37.0 | 34.2 | 48.2 | 855 |
| ss_cold | 35.3 | 25.2 | 33.8 | 30.1 | 47.8 | 707 |
| ff_hot | 31.7 | 25.2 | 29.8 | 36.0 | 50.2 | 897 |
| ff_cold | 34.6 | 26.7 | 41.3 | 34.7 | 51.5 | 716 |

The 16 mismatch samples at tt give 33.9 to 40.5 dB. The specification's 30 dB is met at every corner and in every sample, with 1.7 dB to spare at ff_hot. The stretch row's 40 dB is not, with 36.8 dB at tt.

### What this does not give

The aim was 33 dB at the worst corner without paths that cancel, and that is not reached. ff_hot has 31.7 dB. The ripple trim is still the fitted 15 x 15 um MIM, not a computed value, and without it the rejection is 25 to 27 dB at every corner, so the trim cancels a path of about the same size as the limit. That path is the mirror load. Its output side sees the whole of vdd across a cascoded PMOS stack while csa_out holds the high node, and its reference side does not, so its share is partly resistive and cannot be balanced by a capacitor at every corner. The Krummenacher tail's output conductance is the next path (30.1 dB on its own at ss_cold), and pbias still has about 30 fF to quiet nets. Removing those couplings from the netlist raises ff_hot to 38.9 dB but lowers ss_hot to 28.6 dB, which shows how much the present figure relies on the paths cancelling. A design with margin needs the mirror load's output resistance raised (or the output stage referred to vdd), a Krummenacher tail whose output conductance does not reach csa_in, and a tail gate that follows vdd through a low impedance with a clean reference current (the scheme reviewed above, with its five faults mended).

The rejection also falls with frequency. The psrr bench now prints the worst point from 10 kHz to 1 MHz beside the row, and it lies at or near 1 MHz at every corner, where the capacitive paths are ten times larger than at 100 kHz. The datasheet plots rejection against frequency at the five corners.

## Supply rejection by structure

The figures above rested on the fitted trim. This change took the trim out and cut the paths at their source, one family at a time, and judged each path by its own size. The psrr_split bench (benches/psrr_split.py) moves every vdd connection of the extracted core, of the blocks and of the bench's current sources onto one source per family, so that a bias chain and the devices that it biases ripple together, and prints each family's rejection at 100 kHz and 1 MHz with the channel's figure, the largest family, how much better the channel is than that family, and the error of the families' sum against the whole. The supply_rejection_by_structure row holds the channel to at most 3 dB better than its largest family at each corner. The base is the extracted core of commit 9edf657 with the trim removed: 25.2 to 26.8 dB at every corner (the table above).

### What changed

- Tail. A 1:10 replica (XMpdiode, 288/2 lvt, on one of the tail's ten 1p41 degeneration resistors) drives the tail's gates directly, fed from an NMOS reference whose gate is filtered to vss (8 x 250 um and two 40/20 nfet_01v8, about 1.9 MOhm). pbias then follows vdd through 1/gm, not through the ratio of its stray capacitance to a filter, and the degeneration divides the tail's transconductance and with it what pbias's error and the replica's noise add. The tail is 2880/2 in two halves, each on five resistors, under a 1920/2 cascode whose gate is filtered to vdd from a diode with its own source drop.
- Mirror load. The small pcasc diode is replaced by a load replica with a poly drop (XMpbdiode 12.3/2 and 46 um of res_high_po_0p35), which tracks the load's Vsg over the corners. The fold sinks carry 166/6 each, which leaves about 35 uA in each cascode branch; the mirror's error current from vdd scales with the loads' output conductance, and with it with that current. The reference-side cascode is 240/1.2.
- Bias inputs. Every NMOS sink takes nbias after the vss filter, so the bench's 1 pF on ibias_csa no longer reaches the fold sinks at 1 MHz. The boost loads and the follower's source take their gate from their own diode (bbias), whose sink is cascoded because its drain follows vdd.
- Krummenacher network. The tail is 1/20, the pair five 2/8 fingers a side, and the slow mirror's degeneration 8 x 323 um (2.6 MOhm).
- The trim is gone, and no element is sized against the channel's figure.

### Attempts

| Attempt | What | Figures (psrr_db at tt, ss_hot, ss_cold, ff_hot, ff_cold) | Run |
|---|---|---|---|
| 1 | the reviewed page as written (doc/design_review.rst, "Findings on the supply rejection change") | 29 to 30 dB on the schematic | the review's decks |
| 2 | the review's faults mended (W1 to W5), on the schematic | 33.2, 34.4, 33.1, 33.0, 32.6 | signoff sim --schematic of commit c33ee4b |
| 3 | drawn, first extraction | 29.6, 28.7, 28.6, 28.5, 30.5 | signoff sim of the working tree before commit c33ee4b |
| 4 | the drawing mended in four steps (doc/notes/layout.md, "The supply rejection change") | 32.9, 31.6, 30.6, 31.5, 33.0 | signoff sim of commit c33ee4b |

Tried on the schematic and not kept: a 0.25 V vref_csa (the input pair leaves saturation at fs_hot), a wider follower and a second output cascode (no csa_out window at 1.62 V), degeneration on the mirror loads (XMcn_ref in triode at ss_cold), a cascode on the Krummenacher tail (its gate follows vdd, and its gate-drain capacitance put more ripple on the common source than it took off), degeneration on the Krummenacher tail (nothing at ss_cold, where its output conductance rises as its Vds falls), a 5/20 Krummenacher tail (30.8 to 36.5 dB), and 3.9 MOhm of Krummenacher degeneration (the sink could not take 50 nA at fs_hot with high resistance, a 96% gain change).

### Where it stands

The design as it stands adds a sixth compensation MIM to attempt 4 (doc/notes/csa.md, "Compensation after the supply rejection change"), which moved no rejection figure by more than 0.1 dB. Families on the extracted core at 100 kHz, rejection in dB (signoff run of commit 1b94179, no mismatch; the families' sum matches the split's whole at every corner):

| Family | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| tail | 37.2 | 34.0 | 33.1 | 36.7 | 38.6 |
| reference | 54.2 | 54.5 | 55.7 | 53.5 | 54.9 |
| mirror | 31.8 | 31.1 | 30.2 | 32.9 | 32.2 |
| boost | 42.2 | 38.5 | 35.5 | 41.6 | 44.8 |
| follower | 56.3 | 52.6 | 57.0 | 56.6 | 61.9 |
| krummenacher | 38.7 | 38.6 | 35.7 | 39.3 | 38.7 |
| shaper | 49.8 | 48.2 | 47.8 | 50.2 | 51.5 |
| bench_csa | 47.1 | 47.2 | 50.9 | 44.4 | 48.3 |
| bench_krum | 45.3 | 49.9 | 49.2 | 40.4 | 42.5 |
| bench_sh | 59.3 | 57.7 | 61.4 | 58.2 | 62.1 |
| channel | 32.9 | 31.6 | 30.3 | 31.5 | 33.0 |

At 1 MHz:

| Family | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| tail | 33.9 | 35.8 | 36.3 | 29.6 | 30.8 |
| mirror | 29.1 | 32.4 | 32.2 | 25.1 | 25.7 |
| boost | 38.3 | 40.1 | 43.1 | 34.6 | 37.1 |
| shaper | 42.5 | 42.6 | 42.3 | 41.1 | 42.0 |
| bench_csa | 61.0 | 66.1 | 66.6 | 55.7 | 56.1 |
| bench_sh | 31.8 | 31.9 | 35.2 | 29.2 | 32.5 |
| channel | 35.1 | 33.2 | 35.9 | 31.7 | 34.5 |

The psrr bench in the same run gives 32.9, 31.6, 30.6, 31.5 and 33.0 dB at tt, ss_hot, ss_cold, ff_hot and ff_cold. At ss_cold the split's whole comes to 30.3 dB, 0.3 dB under the psrr bench. The psrr bench finds its operating point there by dynamic gmin stepping, while the split's flattened deck needs ngspice's fallback, true gmin stepping (doc/notes/simulation.md), and the two solve a little differently.

The mirror load is the largest family at every corner at 100 kHz, and at 1 MHz at every corner but ss_hot, where the shaper's bias source is 0.5 dB larger. At 100 kHz the channel is at most 1.1 dB better than the mirror (at tt, the supply_rejection_by_structure row), and at ff_hot 1.4 dB worse. The tail, which lies 169 to 180 deg from the mirror, is the next path at the slow corners, so part of it still cancels. At 1 MHz the cancelling is larger: the channel is 1.3 to 8.8 dB better than its largest family (8.8 dB at ff_cold), because the tail and the shaper's bias source lie against the mirror there. No row reads the 1 MHz figures; they are recorded here. The bench's 1 pF on ibias_csa, which set the channel at 1 MHz before (14.4 dB at ff_hot), is now 55.7 dB or more. The 16 mismatch samples at tt give 32.1 to 33.4 dB, and the worst point from 10 kHz to 1 MHz is 26.8 to 30.3 dB over the corners (26.8 dB at ff_hot, near 376 kHz), above the 20 dB aimed at.

The specification's 30 dB is met at the five corners and in every sample, but the aim of 33 dB at each corner is not: the extracted core gives 30.6 dB at ss_cold. On the schematic the same circuit gives 32.6 to 34.4 dB, and the mirror family there is 30.8 to 33.6 dB, so the mirror load itself leaves little more room. What the drawing still costs is in the Krummenacher's common source (about 1.2 fF to vdd), the boost family (4 to 6 dB worse than on the schematic, cause not found) and the tail's wiring to tcasc. The stretch row's 40 dB is tried at tt and missed, with 32.9 dB.

### The crossings

`make crossings` ran the psrr bench on the extracted core at the 32 crossings of process (ss, ff, sf, fs), supply (1.62 and 1.98 V), temperature (-40 and 85 C) and passives (both low, both high) (make crossings of commit 1b94179, doc/crossings.rst). The rejection is 28.3 to 34.7 dB, and it misses 30 dB at five crossings, all at 1.62 V with high resistance and capacitance: 28.3 dB at sf_cold, 29.3 dB at fs_hot, 29.5 dB at fs_cold, 29.7 dB at sf_hot and 30.0 dB (29.97) at ff_hot. The split at three of them (signoff sim of the working tree of commit 1b94179) shows why:

| Crossing | channel | tail | mirror | boost | krummenacher |
|---|---|---|---|---|---|
| sf_cold, 1.62 V, high | 28.3 | 28.9 | 32.5 | 40.2 | 34.6 |
| sf_cold, 1.98 V, high | 33.0 | 39.1 | 34.8 | 44.0 | 37.9 |
| fs_hot, 1.62 V, high | 29.3 | 35.7 | 29.4 | 31.5 | 39.8 |

At sf_cold the tail family is 10 dB worse at 1.62 V than at 1.98 V, because the tail cascode keeps only 51 mV of margin there; at fs_hot the mirror and the boost loads lead, with the reference cascode XMcp_ref 20 mV inside triode (doc/notes/csa.md, "Headroom"). Both come from bias voltages that track the devices over process but not over temperature and supply together. Mending them needs another change of the bias (a tail cascode and a pcasc that follow the tail's and the load's own Vds at 1.62 V), with its own review; it was not tried in this round, and the five misses stand in signoff/pending with these figures.
