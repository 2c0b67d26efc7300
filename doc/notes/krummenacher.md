# Krummenacher network notes

The network is a pfet_01v8_lvt pair with a 100 nA tail. Ma is four equal fingers with one drain on csa_in and three on vss. Mb's current feeds a stacked long nfet_01v8_lvt diode with Ck on its gate, and the matching stack sinks that current from csa_in. These notes record what went wrong on the way to the first cut and where it still falls short of the plan in "OLECS channel architecture".

## Overshoot after a pulse

The slow mirror sees the full pair current, while the fast path sees only one finger of Ma. The slow path is therefore four times stronger than the fast one, and after a pulse the mirror has integrated enough to push csa_out above its baseline by roughly N tau_f / tau_slow of the step. With 11 pF of Ck (20 tau_f at 0 nA, 14 tau_f at 50 nA) a 5 fC pulse overshot by 14%. Ck is now 25 pF of MOS capacitance (3600 um2), and the diode is three 0.42/20 devices in series, which lowers its transconductance to 0.22 uS at 23 nA and 0.42 uS at 63 nA. That gives Ck/gm of 41 tau_f at 0 nA and 28 tau_f at 50 nA, and an overshoot of 8% to 10% of the step. We stopped just short of 30 tau_f at 50 nA. Each further halving of the overshoot costs another doubling of Ck, so the shaper's response to the overshoot should be checked before more area is spent.

## Mb near the edge of saturation

With 5/1 fingers the common source sat only 0.13 V above the slow diode, and with 50 nA of leakage the diode rises to 0.74 V. The fingers are now 0.5/8, which raises the common source by about 0.25 V. Mb keeps 88 mV of margin at tt with 50 nA. At ss_cold the margin is 286 mV. Even when a large pulse pushes Mb into triode, the fixed tail keeps its current, so the gain does not collapse.

## tau_f is longer than planned

The fingers run in moderate inversion, so the pair's transconductance is lower than the weak-inversion estimate. The 1/e decay time at tt is 2.8 us at 0 nA, 2.6 us at 5 nA and 2.2 us at 50 nA (1.8 us and 1.2 us in the plan). The change with leakage is smaller than planned, which helps the leakage gain row.

## Tail gate filter

A plain pseudo-resistor has no defined value and would leave the tail unsettled for tens of milliseconds after power-up. The filter resistor is instead a 0.42/20 lvt PMOS that runs at the gate-source voltage of a 20/1 diode stacked under the tail's replica diode. At tt it measures 203 MOhm, and with the 5.5 pF accumulation capacitor the corner is 144 Hz.

## Baseline moves with leakage

At zero leakage Ma carries four times Mb's current, so csa_out sits 0.10 V above vref_krum (0.551 V at tt). With 50 nA it sits at 0.431 V.

## Supply ripple through the tail

The tail's drain junction and gate overlap give a few fF from vdd-referred nodes to the common source, and the tail has about 3 nS of output conductance. Ma's finger on csa_in passes its share of that ripple current straight into Cf. At 100 kHz this path puts 3.2 mV/V on csa_out at tt, both before and after the CSA's second pass, which is about a third of what is left. A cascode on the tail would not help, because its drain junction would couple in the same way. The fix is left open, since holding the common source with a capacitor would slow the fast return and change tau_f.
