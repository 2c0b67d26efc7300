# OLECS charge-input channel

OLECS reads the charge of one external silicon PIN diode (20 pF) for a radiation-monitoring
microcontroller on SKY130. A positive charge on the input gives a shaped pulse at about 20 mV/fC,
peaking 1 us after the charge arrives, and a digital hit while the pulse is above a threshold set
by the bench. The channel runs from the MCU's own 1.62 to 1.98 V core supply, from -40 to 85 C,
and a production tester checks it through an on-chip charge-injection circuit.

The circuits are hand-written SPICE on sky130A. The charge amplifier (CSA) is a PMOS-input
folded cascode with a native follower, reset continuously by a Krummenacher network that also
sinks up to 50 nA of detector leakage. A CR-RC² shaper around a two-stage Miller op-amp and a
continuous-time comparator with about 18 mV of hysteresis follow. Bias currents, reference
voltages and the threshold come from the MCU side.

```
 vdet (filtered)                          strobe ──► inject ──┐
      │                                                       │ Cinj 53 fF
   detector (20 pF, leakage)                                  ▼
      └───────── in ──► CSA (folded cascode + follower) ── csa_out ──► shaper (CR-RC²) ── shout ──► comparator ── hit
                   ▲     Cf 206 fF and Krummenacher reset from csa_out                 │ 5 pF pin       ▲ vth
                   └───────────────────────────────────────────────┘
```

## Results

<!-- results -->
<!-- /results -->

Not built yet, and listed in signoff/pending: the drawn and extracted core, the test-mode
sequencer with its bench and flow, the real-number model, `make scurve`, `make pex`,
`make datasheet` and the planted faults. The rows that wait for them are not measured.

## Use

| Command | What it does |
|---|---|
| `make typ` | the channel bench at tt: 5 fC through the detector with 5 nA of leakage must give one hit |
| `make test` | what CI runs: the project's own tests, `signoff run signoff/olecs.toml` whole, and the list of open items |
| `make corners`, `make mc` | the channel bench at the five corners, and over 16 fixed-seed mismatch samples at tt |
| `make optable` | the operating point of every transistor at tt and ss_cold, written to doc/operating_points.rst |
| `make results` | a whole sign-off run of the working tree, written into the results table above |

The project needs `signoff`, the sign-off command installed on the design machines, with ngspice
and the sky130A kit under `$PDK_ROOT`. Its last line is the verdict, and only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that every failing item is on the list of open items in
signoff/pending, which CI prints.

## Pins

| Pin | Kind | Nominal | Notes |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | the MCU's core supply, with its digital ripple |
| in | analog input | 0.35 V | detector anode; the cathode sits on a filtered 5 V (vdet) through 1 MOhm and 100 nF |
| vref_csa | bench voltage | 0.35 V | reference side of the CSA input pair, sets the level of in |
| vref_krum | bench voltage | 0.45 V | Krummenacher reference, sets the csa_out baseline |
| vref_sh | bench voltage | 0.60 V | shaper baseline |
| vth | bench voltage | vref_sh + 50 mV | comparator threshold, about 2.5 fC |
| vinj_lo, vinj_hi | bench voltages | 0.20 V, 0.20 V + step | injection levels, step at most 0.4 V (about 21 fC) |
| ibias_csa, ibias_krum | bench currents | 20 uA, 100 nA | into NMOS diodes in the core |
| ibias_sh, ibias_cmp | bench currents | 10 uA, 5 uA | into NMOS diodes in the shaper and the comparator |
| strobe | digital input | 0 or vdd | a rising edge injects Cinj x step, the falling edge the opposite charge |
| shout | analog output | vref_sh | shaped pulse, rising, into a 5 pF pin |
| hit | digital output | 0 or vdd | high while shout is above vth, with about 18 mV of hysteresis |

The falling strobe edge injects a negative charge whose shaped pulse has a positive opposite
lobe a few microseconds later, so a tester counts hits only while strobe is high. For about 1 ms after
vdd comes up the bias filters settle, and hit can pulse during that time (the startup bench
counts two such pulses at tt, the last at 0.75 ms), so hit is valid only after that.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | the circuits, one block a file: csa.sp, krummenacher.sp, inject.sp and olecs_core.sp (the core that will be drawn), opamp.sp and shaper.sp, comparator.sp, and olecs.sp, the channel with its estimated wire loads |
| benches/ | one ngspice deck for each figure group, with the detector, the bench references and the shared measures in benches/lib |
| signoff/ | olecs.limits.toml (the locked rows), olecs.toml (cells, benches and the project's own rows) and pending |
| scripts/ | the operating-point table |
| tests/ | known-answer tests for every measure that the project computes itself, with their inputs in tests/cases |
| doc/ | the design review table, the operating points and a note for each design problem met (doc/notes) |
