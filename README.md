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

## Use

| Command | What it does |
|---|---|
| `make typ` | the channel bench at tt: 5 fC through the detector with 5 nA of leakage must give one hit |
| `make test` | what CI runs: the project's own tests, `signoff run signoff/olecs.toml` whole, and the list of open items |
| `make corners`, `make mc` | the channel bench at the five corners, and over 16 fixed-seed mismatch samples at tt |
| `make optable` | the operating point of every transistor at tt and ss_cold, written to doc/operating_points.rst |

The project needs `signoff`, the sign-off command installed on the design machines, with ngspice
and the sky130A kit under `$PDK_ROOT`. Its last line is the verdict, and only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that every failing item is on the list of open items in
signoff/pending, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | the circuits, one block a file: csa.sp, krummenacher.sp, inject.sp and olecs_core.sp (the core that will be drawn), opamp.sp and shaper.sp, comparator.sp, and olecs.sp, the channel with its estimated wire loads |
| benches/ | one ngspice deck for each figure group, with the detector, the bench references and the shared measures in benches/lib |
| signoff/ | olecs.limits.toml (the locked rows), olecs.toml (cells, benches and the project's own rows) and pending |
| scripts/ | the operating-point table |
| tests/ | known-answer tests for every measure that the project computes itself, with their inputs in tests/cases |
| doc/ | the design review table, the operating points and a note for each design problem met (doc/notes) |
