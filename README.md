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

The core (the CSA with its Krummenacher network, Cf and the injection circuit) is drawn in Magic
from the PDK's device generators by the scripts in layout/, and every channel bench simulates its
extracted netlist. The shaper and the comparator stay schematic, with estimated wire loads between
the blocks.

![Core layout, 362 x 301 um](doc/olecs_core_layout.png)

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
Figures from signoff run of commit 1b94179. The netlist column says where a row's figures come from: the extracted core, the schematic with estimated wire loads, the real-number model beside the extracted core, or the sequencer's RTL or routed netlist. The shaper and the comparator are schematic throughout.

| Row | Limit | At tt | Worst | Where | Status | Netlist |
|---|---|---|---|---|---|---|
| One hit for 5 fC through the diode model with 5 nA leakage, typical (hit_typical) | exactly 1 | 1 | 1 | tt | met | extracted core |
| One hit for 5 fC through the diode model with 5 nA leakage, every corner (hit_corners) | exactly 1 | 1 | 1 | tt | met | extracted core |
| One hit for 5 fC, fixed-seed mismatch samples at typical (hit_mismatch) | exactly 1 | 1 | 1 | tt sample 1 | met | extracted core |
| Hits counted by the sequencer for four strobes at 20 fC (testmode_hits) | exactly 4 | 4 | 4 | tt | met | extracted core |
| Charge gain for 1 to 20 fC (extracted core) (charge_gain) | 15 to 25 mV/fC | 19.56 to 19.66 | 16.721 mV/fC | ss_cold | met | extracted core |
| ENC with 20 pF and 5 nA at 1 us peaking (.noise estimate, extracted core) (enc) | at most 1000 e- | 768.7 | 856.67 e- | ff_hot | met | extracted core |
| Gain change from 0 to 50 nA of detector leakage (leakage_gain_change) | at most 15 % | 0.3265 | 1.1974 % | ss_cold | met | extracted core |
| VDD to shaper output rejection at 100 kHz (supply_rejection) | at least 30 dB | 32.89 | 30.606 dB | ss_cold | met | extracted core |
| Gain through injection against gain through the diode model (injection_match) | -3 to 3 % | 1.297 | 1.4039 % | ss_cold | met | extracted core |
| VDD to shaper output rejection at 100 kHz, fixed-seed mismatch samples at typical (supply_rejection_mismatch) | at least 30 dB | 32.07 to 33.35 | 32.067 dB | tt sample 15 | met | extracted core |
| Gain through injection against the diode model, fixed-seed mismatch samples at typical (injection_match_mismatch) | -3 to 3 % | 1.074 to 1.56 | 1.5601 % | tt sample 1 | met | extracted core |
| Supply power, bench bias currents included (supply_power) | at most 2.2 mW | 1.801 | 1.8015 mW | tt | met | extracted core |
| Model peak amplitude against the transistors for 5 fC (model_agreement) | -5 to 5 % | -2.424 | -3.3612 % | ff_cold | met | model beside the extracted core |
| ENC at most 600 electrons at typical (enc_stretch) | at most 600 e- | 768.7 | 768.7 e- | tt | missed (stretch) | extracted core |
| VDD to shaper output rejection at 100 kHz, stretch (supply_rejection_stretch) | at least 40 dB | 32.89 | 30.606 dB | ss_cold | missed (stretch) | extracted core |
| CSA loop phase margin, detector attached and detached (csa_phase_margin) | at least 45 deg | 53.72 to 83.71 | 51.334 deg | ss_cold | met | extracted core |
| Shaper op-amp loop phase margin (shaper_phase_margin) | at least 45 deg | 66.12 | 62.086 deg | ff_hot | met | extracted core |
| Phase margin of the output-side cascode boost loop, detector attached (boost_out_phase_margin) | at least 45 deg | 73.69 | 73.689 deg | tt | met | schematic |
| Phase margin of the reference-side cascode boost loop, detector attached (boost_ref_phase_margin) | at least 45 deg | 73.17 | 73.168 deg | tt | met | schematic |
| One hit for 5 fC after VDD ramps up from zero (startup_hit) | exactly 1 | 1 | 1 | tt | met | extracted core |
| Self-checking sequencer bench failures (sequencer_bench) | exactly 0 | 0 | 0 | tt | met | RTL in Icarus |
| Outputs unknown after reset (sequencer_reset) | exactly 0 | 0 | 0 | tt | met | RTL in Icarus |
| Detailed-route violations of the sequencer (sequencer_route) | exactly 0 | 0 | 0 | tt | met | routed netlist |
| Worst setup slack at slow and fast corners (sequencer_setup_slack) | at least 0 ns | 1.375 | 1.3748 ns | tt | met | routed netlist |
| Worst hold slack at slow and fast corners (sequencer_hold_slack) | at least 0 ns | 0.142 | 0.142 ns | tt | met | routed netlist |
| One hit for 20 fC through the diode model with no leakage (hit_20fc_no_leakage) | exactly 1 | 1 | 1 | tt | met | extracted core |
| One hit for 20 fC through the diode model with 50 nA of leakage (hit_20fc_full_leakage) | exactly 1 | 1 | 1 | tt | met | extracted core |
| Hits that no pulse explains, under 100 mV of random supply steps (supply_noise_false_hits) | exactly 0 | 0 | 0 | tt | met | extracted core |
| Four 5 fC pulses each counted as one hit, under 100 mV of random supply steps (supply_noise_pulses_counted) | exactly 4 | 4 | 4 | tt | met | extracted core |
| Comparator hysteresis, at least four times the noise at shout (comparator_hysteresis) | at least 14.8 mV | 18.97 | 16.876 mV | ff_cold | met | schematic |
| Comparator delay at 10 mV of overdrive (comparator_delay) | at most 200 ns | 134.6 | 145.3 ns | ss_hot | met | schematic |
| CSA loop phase margin by a break inside the schematic core, detector attached and detached (csa_phase_margin_break) | at least 45 deg | 57.05 to 78.4 | 54.723 deg | ss_cold | met | schematic |
| VDD to shaper output rejection at 100 kHz against its largest bias family (supply_rejection_by_structure) | at most 3 dB | 1.089 | 1.0893 dB | tt | met | extracted core |
| Core gain change at csa_out from 0 to 50 nA of detector leakage (core_leakage_gain_change) | at most 15 % | 1.091 | 1.304 % | ss_cold | met | extracted core |
<!-- /results -->

Every part of the specification is built and every binding row is met at the five corners and
in every mismatch sample, the supply rejection at 100 kHz with least room (30.6 dB at ss_cold,
32.1 dB in the worst sample). It no longer rests on a fitted element: the tail is driven by a
degenerated replica on a reference filtered to vss, and the psrr_split bench shows the channel at
most 1.1 dB better than its largest supply path, the mirror load (doc/notes/supply_rejection.md).
The aim of 33 dB at every corner is not reached. At the 32 crossings of the specification's
ranges the rejection misses 30 dB at five, all at 1.62 V with high resistance (28.3 dB at worst),
and the comparator's hysteresis misses 14.8 mV at the four fs_hot crossings (11.3 mV); both stand
in signoff/pending, and every other binding row holds at every crossing (doc/crossings.rst). At 1 MHz the rejection is
31.7 to 35.9 dB, with paths partly cancelling there, and the worst point from 10 kHz to 1 MHz is
26.8 dB. Under 100 mV of random supply steps the channel counts every 5 fC pulse and gives no false
hit at every corner (supply_noise). Neither stretch row is met.

signoff words every row of this configuration "on the schematic", because the shaper and the
comparator are schematic. The netlist column above says which rows simulate the extracted core,
which come from the real-number model beside it, and which from the sequencer's RTL or its
routed netlist. doc/datasheet.md has the main curves.

## Use

| Command | What it does |
|---|---|
| `make typ` | the core's layout, then the channel bench at tt: 5 fC through the detector with 5 nA of leakage must give one hit |
| `make test` | what CI runs after `make typ`: the project's own tests, the core's layout, `signoff run` whole on signoff/olecs.toml and signoff/olecs_core.toml, and the list of open items |
| `make corners`, `make mc` | the channel bench at the five corners, and over 16 fixed-seed mismatch samples at tt |
| `make optable` | the operating point of every transistor at the five corners, written to doc/operating_points.rst, which begins with the analog devices under 50 mV of saturation margin |
| `make results` | a whole sign-off run of the working tree, written into the results table above |
| `make layout` | the core's GDS from layout/olecs_core.tcl in batch Magic, into build/layout; a Magic error fails it |
| `make layout_png` | the picture of the core above, from the GDS, by scripts/layout_png.py |
| `make pex` | `signoff extract` on the core, then the channel benches at the five corners on the schematic and on the extracted core, side by side |
| `make crossings` | the block benches once at the 32 crossings of the process, supply, temperature and passive ranges, written to doc/crossings.rst |
| `make scurve` | the 50% points by bisection of the injection step at two thresholds on the transistors, the tester's gain and the model's s-curve width at the five corners, written to doc/scurve.md, failures too |
| `make datasheet` | doc/datasheet.md and its plots, from the runs of `make results` (or CI's, with CHANNEL_RUN and CORE_RUN) and `make scurve`, and the pulse and noise curves at the five corners |

The project needs `signoff`, the sign-off command installed on the design machines, with ngspice,
Magic, Netgen, KLayout, Icarus Verilog, Yosys, OpenROAD with its flow scripts under `$FLOW_HOME`,
and the sky130A kit under `$PDK_ROOT`. CI installs pytest and matplotlib into a venv of its own
(build/venv). The last line of `signoff` is the verdict, and only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that every failing item is on the list of open items in
signoff/pending, which CI prints.

Every generated document names the run that it comes from by the last commit that changed the
sources, with -dirty when the working tree's sources differ from that commit
(scripts/run_commit.sh says which folders count). doc/ and README.md are not sources, so a
document written by one target never makes the next target's run dirty. Generated files are
committed with their generator and are never edited by hand.

## Pins

| Pin | Kind | Nominal | Notes |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | the MCU's core supply, with its digital ripple |
| in | analog input | 0.35 V | detector anode; the cathode sits on a filtered 5 V (vdet) through 1 MOhm and 100 nF |
| vref_csa | bench voltage | 0.35 V | reference side of the CSA input pair, sets the level of in. Its noise and ripple reach shout as the input's own, so vref_csa, vref_krum, vref_sh and vth must be referred to vss and decoupled at the pin as in the benches (2 kOhm and 10 nF to vss). A plain resistive source with no capacitor at the pin (a divider or an unbuffered DAC output) fails the ENC row, and a reference taken from vdd cannot meet the supply rejection row |
| vref_krum | bench voltage | 0.45 V | Krummenacher reference, sets the csa_out baseline, decoupled as vref_csa |
| vref_sh | bench voltage | 0.60 V | shaper baseline, decoupled as vref_csa |
| vth | bench voltage | vref_sh + 50 mV | comparator threshold, decoupled as vref_csa; shout trips half the hysteresis above it, so a hit needs about 3 fC at tt (doc/scurve.md) |
| vinj_lo, vinj_hi | bench voltages | 0.20 V, 0.20 V + step | injection levels, with a step of at most 0.4 V, or up to 0.44 V at ff, where 20 fC needs it |
| ibias_csa, ibias_krum | bench currents | 20 uA, 100 nA | into NMOS diodes in the core |
| ibias_sh, ibias_cmp | bench currents | 10 uA, 5 uA | into NMOS diodes in the shaper and the comparator |
| strobe | digital input | 0 or vdd | a rising edge injects Cinj x step, the falling edge the opposite charge |
| shout | analog output | vref_sh | shaped pulse, rising, into a 5 pF pin |
| hit | digital output | 0 or vdd | high while shout is above vth, with about 18 mV of hysteresis |

The falling strobe edge injects a negative charge whose shaped pulse has a positive opposite
lobe a few microseconds later, so a tester counts hits only while strobe is high. The strobe's
own charge, measured with a zero step on the extracted core, is under 0.001 fC at every corner
(at most 5.4e-4 fC, at ss_cold, signoff run of commit 9201074), as on the schematic, because the
extraction finds no capacitance from the strobe or select wiring to in.

For about 1 ms after the channel is powered and biased the bias filters settle, and hit can
pulse during that time. The startup bench, whose references and bias currents are on while vdd
ramps up, counts three such pulses at tt, the last at 0.78 ms (signoff run of commit 9201074),
so hit is valid only after that. The tester must wait at least 2 ms before it starts a strobe
train or counts hits, counted from the moment when vdd, the references and the bias currents
are all up. The Krummenacher network's bias filter starts to settle only when ibias_krum and the
references arrive, and an MCU often enables those some time after its core rail, so a hit can
come after the wait when it is counted from vdd alone. The sequencer does not time this itself,
because its clock and reset come from the MCU, which knows when vdd, the references and the
bias currents came up.

## Test mode

The test-mode sequencer (rtl/olecs_sequencer.sv) runs on the MCU's 50 MHz clock. The tester
writes a strobe count and a period, sets the injection step on vinj_hi and writes start. The
sequencer then holds strobe low for one whole period, so that the channel sees a clean baseline,
fires the strobes with strobe high for the first half of each period, and asserts done with the
hit count. A hit is counted at most once per strobe, from a two-flop synchroniser on hit, and
only while strobe is high. The falling edge injects the opposite charge, and at 20 fC the
positive lobe of its pulse, a few microseconds later, crosses the threshold too (the testmode
bench sees one such hit after every strobe, at every corner).

A period whose low half is shorter than 20 us (1000 cycles) is refused, so that the channel
settles between strobes: busy never rises and the refused bit is set. A start while busy is
ignored, and so are writes to the strobe count and the period. The hit count saturates at 1023,
which only a run of 1024 strobes (a count of zero) can reach.

| Port | Direction | Width | Description |
|---|---|---|---|
| clk | input | 1 | 50 MHz clock |
| rst_n | input | 1 | asynchronous reset, active low |
| write | input | 1 | register write, one cycle, synchronous to clk |
| address | input | 2 | register address |
| write_data | input | 16 | register write data |
| read_data | output | 16 | register read data, from address without a clock |
| hit | input | 1 | the channel's hit, asynchronous |
| strobe | output | 1 | to the channel's strobe pin |
| busy | output | 1 | a strobe train is running |
| done | output | 1 | the last train has finished and its count is in HITS |

| Address | Register | Bits | Reset | Description |
|---|---|---|---|---|
| 0 | CONTROL | write bit 0 | 0 | writing 1 to bit 0 starts a train |
| 0 | CONTROL | read bits 2 to 0 | 0 | refused, done, busy |
| 1 | STROBES | 9 to 0 | 4 | strobes in a train, 0 meaning 1024 |
| 2 | PERIOD | 15 to 0 | 2500 (50 us) | strobe period in clock cycles, at least 1999 |
| 3 | HITS | 9 to 0, read only | 0 | hits counted in the last train |

A threshold scan by the tester uses trains of a fixed count at each step and finds the 50% point
by bisection (`make scurve` does this on the transistors). Its gain is the change in vth over the
change in Cinj x step between the 50% points at two vth settings, because the strobe's own
charge and the comparator's offset are the same at both points and drop out.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | the circuits, one block a file: csa.sp, krummenacher.sp, inject.sp and olecs_core.sp (the drawn core), opamp.sp and shaper.sp, comparator.sp, and olecs.sp, the channel with its estimated wire loads between the blocks |
| layout/ | the Magic scripts of the core, one for each block and olecs_core.tcl, which places and wires them |
| benches/ | one ngspice deck for each figure group, with the detector, the bench references and the shared measures in benches/lib; the model's bench (model.py), the s-curve (scurve.py), the test-mode deck with its tester (testmode.sp, testmode_tester.sv) and the sequencer's testbenches |
| rtl/ | the test-mode sequencer, olecs_sequencer.sv |
| model/ | the real-number model of the channel, olecs_model.sv, whose defaults are a tt fit |
| flow/ | the sequencer's stock OpenROAD flow on sky130_fd_sc_hd: run.sh, config.mk, constraint.sdc and the timing script |
| signoff/ | olecs.limits.toml and olecs_core.limits.toml (the locked rows), olecs.toml (the channel's cells, benches, own rows and faults), olecs_core.toml (the drawn core, its bench and its layout fault) and pending |
| crossings/ | the configurations of the 32 crossings, which CI does not run |
| scripts/ | the name of a run in the documents (run_commit.sh), the operating-point table (make optable), the README's results table (make results), the crossings table (make crossings), the extracted-against-schematic table (make pex), the layout picture (make layout_png), the model's fit, the s-curve figures and table, the flow's report reader and the datasheet (make datasheet) |
| tests/ | known-answer tests for every measure and table that the project computes itself, with their inputs in tests/cases, and the planted faults in tests/faults |
| doc/ | the datasheet with its plots, the design review table, the operating points, the crossings, the s-curve table, the layout picture and a note for each design problem met (doc/notes) |
