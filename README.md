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
Figures from signoff run of commit e9f3231. Every figure comes from the schematic with estimated wire loads; none is from an extracted layout yet.

| Row | Limit | At tt | Worst | Where | Status |
|---|---|---|---|---|---|
| One hit for 5 fC through the diode model with 5 nA leakage, typical (hit_typical) | exactly 1 | 1 | 1 | tt | met on the schematic |
| One hit for 5 fC through the diode model with 5 nA leakage, every corner (hit_corners) | exactly 1 | 1 | 1 | tt | met on the schematic |
| One hit for 5 fC, fixed-seed mismatch samples at typical (hit_mismatch) | exactly 1 | 1 | 1 | tt sample 1 | met on the schematic |
| Hits counted by the sequencer for four strobes at 20 fC (testmode_hits) | exactly 4 | not measured |  |  | not measured |
| Charge gain for 1 to 20 fC (extracted core) (charge_gain) | 15 to 25 mV/fC | 19.78 to 20.1 | 23.672 mV/fC | ff_hot | met on the schematic |
| ENC with 20 pF and 5 nA at 1 us peaking (.noise estimate, extracted core) (enc) | at most 1000 e- | 801.3 | 902.94 e- | ff_hot | met on the schematic |
| Gain change from 0 to 50 nA of detector leakage (leakage_gain_change) | at most 15 % | 2.362 | 3.0457 % | ss_cold | met on the schematic |
| VDD to shaper output rejection at 100 kHz (supply_rejection) | at least 30 dB | 40.05 | 33.769 dB | ff_cold | met on the schematic |
| Gain through injection against gain through the diode model (injection_match) | -3 to 3 % | -0.04725 | -0.1715 % | ss_hot | met on the schematic |
| Gain through injection against the diode model, fixed-seed mismatch samples at typical (injection_match_mismatch) | -3 to 3 % | -0.2155 to 0.2303 | 0.23033 % | tt sample 6 | met on the schematic |
| Supply power, bench bias currents included (supply_power) | at most 2.2 mW | 1.767 | 1.7667 mW | tt | met on the schematic |
| Model peak amplitude against the transistors for 5 fC (model_agreement) | -5 to 5 % | not measured |  |  | not measured |
| ENC at most 600 electrons at typical (enc_stretch) | at most 600 e- | 801.3 | 801.34 e- | tt | missed on the schematic (stretch) |
| VDD to shaper output rejection at 100 kHz, stretch (supply_rejection_stretch) | at least 40 dB | 40.05 | 33.769 dB | ff_cold | missed on the schematic (stretch) |
| CSA loop phase margin, detector attached and detached (csa_phase_margin) | at least 45 deg | 60.04 to 81.12 | 56.785 deg | ss_cold | met on the schematic |
| Shaper op-amp loop phase margin (shaper_phase_margin) | at least 45 deg | 66.12 | 62.086 deg | ff_hot | met on the schematic |
| One hit for 5 fC after VDD ramps up from zero (startup_hit) | exactly 1 | 1 | 1 | tt | met on the schematic |
| Self-checking sequencer bench failures (sequencer_bench) | exactly 0 | not measured |  |  | not measured |
| Outputs unknown after reset (sequencer_reset) | exactly 0 | not measured |  |  | not measured |
| Detailed-route violations of the sequencer (sequencer_route) | exactly 0 | not measured |  |  | not measured |
| Worst setup slack at slow and fast corners (sequencer_setup_slack) | at least 0 ns | not measured |  |  | not measured |
| Worst hold slack at slow and fast corners (sequencer_hold_slack) | at least 0 ns | not measured |  |  | not measured |
| One hit for 20 fC through the diode model with no leakage (hit_20fc_no_leakage) | exactly 1 | 1 | 1 | tt | met on the schematic |
| One hit for 20 fC through the diode model with 50 nA of leakage (hit_20fc_full_leakage) | exactly 1 | 1 | 1 | tt | met on the schematic |
| VDD to shaper output rejection at 100 kHz, fixed-seed mismatch samples at typical (supply_rejection_mismatch) | at least 30 dB | 34.87 to 50.04 | 34.874 dB | tt sample 7 | met on the schematic |
| Comparator hysteresis, at least four times the noise at shout (comparator_hysteresis) | at least 14.8 mV | 18.97 | 16.876 mV | ff_cold | met on the schematic |
| Comparator delay at 10 mV of overdrive (comparator_delay) | at most 200 ns | 134.6 | 145.3 ns | ss_hot | met on the schematic |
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
| scripts/ | the operating-point table (make optable) and the README's results table (make results) |
| tests/ | known-answer tests for every measure that the project computes itself, with their inputs in tests/cases |
| doc/ | the design review table, the operating points and a note for each design problem met (doc/notes) |
