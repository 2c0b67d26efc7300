# Krummenacher network notes

The network is a pfet_01v8_lvt pair with a 100 nA tail. Ma is four equal fingers with one drain on csa_in and three on vss. Mb's current feeds a source-degenerated nfet_01v8_lvt diode with Ck on its gate, and a matching degenerated device sinks that current from csa_in. These notes record what went wrong on the way and where the network still falls short of the plan in "OLECS channel architecture".

Figures in this note come from ngspice runs of the schematic made while each change was designed (block testbenches with the kit's models, or `signoff sim` of the project's benches), so they describe the design as it stood at that step. The README gives the figures of the current design and the run that made them.

## Slow mirror

The diode and the sink are each an 8/4 nfet_01v8_lvt in weak inversion over 2.58 MOhm of res_high_po_0p35, eight 323 um segments in series. The resistor sets the transconductance, so the diode gives 0.22 to 0.27 uS at tt over the whole leakage range with its gate at only 0.38 to 0.54 V. The first trial used one 350 um res_xhigh_po segment of the same value, which is about an eighth of the length, but that resistor loses its temperature coefficient in ngspice and can give a false operating point, so the kit's res_high_po is used instead. The two have the same value at tt, so the tt figures below hold for both. The ff_hot and ss_cold figures in the tables below were taken with the res_xhigh_po trial, whose larger temperature coefficient gave 2.19 MOhm at ff_hot, and have not been repeated with res_high_po. The channel benches were rerun with it (signoff run of commit e9f3231).

Ck is two 90/20 pfet_01v8 in accumulation, gate on the slow node and source, drain and well on vss, about 26 pF at tt. An NMOS inversion capacitor would lose up to 30% of its value over the 0.30 to 0.65 V where the slow node now sits.

Ck/gm against tau_f, with tau_f taken from the charge's arrival to the point where csa_out has recovered all but 1/e of its step:

| Leakage (nA) | Diode current at tt (nA) | tau_f at tt (us) | Ck/gm at tt (tau_f) | tau_f at ff_hot (us) | Ck/gm at ff_hot (tau_f) |
|---|---|---|---|---|---|
| 0 | 23 | 3.26 | 36.4 | 3.39 | 28.1 |
| 5 | 27 | 3.03 | 37.5 | 3.19 | 29.1 |
| 10 | 31 | 2.87 | 38.3 | 3.05 | 29.8 |
| 20 | 39 | 2.67 | 39.3 | 2.88 | 30.5 |
| 30 | 47 | 2.58 | 39.5 | 2.83 | 30.4 |
| 40 | 55 | 2.56 | 39.0 | 2.87 | 29.4 |
| 50 | 63 | 2.59 | 37.8 | 3.05 | 27.2 |

After a 5 fC pulse csa_out overshoots its baseline by 6.1% to 7.6% of the step at tt and ss_cold and by about 9% at ff_hot.

## Gain collapse with 50 nA at 85 C

The first cut used a diode of three stacked 0.42/20 devices and the same stack as the sink. At ff_hot with 50 nA the diode carries 64 nA and needs 0.70 V of gate, while the pair's common source sat only 0.75 V above vss. Mb was left with 50 mV of Vds against 0.20 V of Vdsat, and the 5 fC gain fell from 21.8 to 7.7 mV/fC (65%). A stack behaves like one long device, so its gate rises by about 2I/gm above threshold, while a resistor-degenerated device needs only about I/gm above its weak-inversion Vgs for the same gm. The degenerated diode therefore sits 0.14 to 0.27 V lower than the stack did at tt, ss_cold and ff_hot. Its gm is the same as the stack's at 23 nA and a third lower at 63 nA.

Operating point at 0 and 50 nA, with the margin taken as Vds minus the model's Vdsat:

| Corner | Leakage (nA) | csa_out (V) | Common source (V) | Slow node (V) | Mb margin (V) | Sink Vds (V) | Tail margin (V) |
|---|---|---|---|---|---|---|---|
| tt | 0 | 0.552 | 0.995 | 0.380 | 0.54 | 0.29 | 0.67 |
| tt | 50 | 0.433 | 0.948 | 0.542 | 0.29 | 0.19 | 0.72 |
| ss_cold | 0 | 0.532 | 1.201 | 0.467 | 0.67 | 0.29 | 0.31 |
| ss_cold | 50 | 0.429 | 1.160 | 0.643 | 0.43 | 0.17 | 0.36 |
| ff_hot | 0 | 0.568 | 0.802 | 0.301 | 0.40 | 0.30 | 1.01 |
| ff_hot | 50 | 0.438 | 0.751 | 0.449 | 0.16 | 0.21 | 1.06 |

The sink's Vdsat is 30 to 50 mV in weak inversion, so 0.17 V of Vds leaves it well in saturation. At ff_hot with 50 nA a 20 fC pulse takes csa_out down by 65 mV and the common source by 38 mV, and Mb keeps at least 0.11 V of margin.

## Gain change that remains at ff_hot

With the network saturated, the leakage gain change is 2.3% to 3.6% at four corners and 13.7% at ff_hot. The csa_out step itself is 14% smaller with 50 nA at ff_hot, while tau_f changes less than it does at tt. At csa_out of 0.44 V the CSA's high node sits at 0.74 V, which leaves its NMOS output cascode with 0.22 V of Vds, and the cascode's output conductance rises from 6.7 to 17 uS. The CSA's open-loop gain drops, and its charge gain with it. Raising vref_krum in a test deck, so that csa_out returns to 0.57 V with 50 nA, brings the change at ff_hot down to 1.8%. The remaining margin therefore has to come from the CSA's headroom at low csa_out. The regulated NMOS cascodes that the CSA later gained for supply rejection did that, and the gain change is now 1.6% at ff_hot and at most 3.0% at every corner (signoff run of commit e9f3231).

## Baseline moves with leakage

At zero leakage Ma carries four times Mb's current, so csa_out sits 0.10 V above vref_krum (0.552 V at tt). With 50 nA it sits at 0.433 V.

## tau_f is longer than planned

The fingers run in moderate inversion, so the pair's transconductance is lower than the weak-inversion estimate. Measured as in the table above, tau_f at tt is 3.3 us at 0 nA and 2.6 us at 50 nA (1.8 us and 1.2 us in the plan). The measure includes the rise of the step. The change with leakage is smaller than planned, which helps the leakage gain row.

## Noise

The network adds parallel noise at csa_in. At 5 nA of leakage Ma1 carries about 23 nA into csa_in and the slow sink about 28 nA out of it, so the network's share of the ENC is 478 e at tt, 477 e at ff_hot and 559 e at ss_hot, well above the detector's own shot noise (190 to 240 e). At ff_hot the largest terms are Ma1 (249 e), the sink XMm (228 e), its eight resistor segments (104 e each, 294 e together) and the tail (120 e). With the CSA's wider input pair this is now the largest block at ss_hot.

The degeneration cannot simply be made longer. At ff_hot with 50 nA the sink carries about 64 nA, so doubling the 2.2 MOhm there would lift its source by another 0.14 V against only 0.21 V of Vds, and the slow node by the same amount against Mb's 0.16 V of margin. The currents themselves follow from N = 4 and the 100 nA tail, because Ma1 carries a quarter of what Mb leaves over. A smaller Ma1 current at the same tau_f needs more fingers on vss and wider fingers in weak inversion. Six 4/8 fingers do that and lower the ENC at ff_hot from 903 to 872 e, but they cost 5 deg of CSA phase margin and some of Mb's headroom, so they were not kept (see the note "ENC pass toward the stretch row").

## Tail gate filter

A plain pseudo-resistor has no defined value and would leave the tail unsettled for tens of milliseconds after power-up. The filter resistor is instead a 0.42/20 lvt PMOS that runs at the gate-source voltage of a 20/1 diode stacked under the tail's replica diode. At tt it measures 203 MOhm, and with 5.45 pF to vdd the corner is 144 Hz.

The 5.5 pF was first two 20/18 pfet_01v8 in accumulation, with the gate on vdd and the well on the filtered node. The extracted core showed why that is wrong: the n-well of those devices has about 0.1 pF to the substrate, which the schematic cannot show, and it pulled the tail's gate off vdd by about 2%. The tail then carried enough supply ripple to take the channel's rejection at 100 kHz from 40 dB to 15 dB. The capacitor is now three 30 x 30 um MIMs (1.82 pF each at tt) with the top plate on the filtered node and the bottom plate on vdd, so nothing but vdd and its own short wiring loads that node (2.6 fF to other nets in the extraction, against 112 fF before). The layout note has the rest of that story.

## Supply ripple through the tail

The tail's drain junction and gate overlap give a few fF from vdd-referred nodes to the common source, and the tail has about 3 nS of output conductance. Ma's finger on csa_in passes its share of that ripple current straight into Cf. At 100 kHz this path puts 3.2 mV/V on csa_out at tt, both before and after the CSA's second pass, which is about a third of what is left. A cascode on the tail would not help, because its drain junction would couple in the same way. The fix is left open, since holding the common source with a capacitor would slow the fast return and change tau_f.

## Longer degeneration

The slow mirror's degeneration is now eight 485 um segments (3.9 MOhm) on each side, because its thermal noise was the largest single ENC term at ff_hot. The gain change from 0 to 50 nA stays at or under 2.4% at the five corners and at or under 2.8% at the four crossings on the extracted core (signoff sim of commit 9edf657), where ff at 1.62 V, 85 C and high poly resistance is the worst. Twice the original length left Mb out of saturation at ss_hot. The supply rejection notes, section "Fifth attempt: the boost loads off pbias", have the figures.
