# Comparator first cut

The comparator (olecs_comparator) is a PMOS-lvt pair on a 7.5 uA tail with an NMOS load of two diodes and two cross-coupled devices, a mirror output stage and one inverter. The output rises when in passes vth by half the hysteresis and falls when in drops the same amount below it. The trip happens where the pair's current ratio equals the cross-to-diode ratio (2.3:2), so the width is set by the pair's inversion level and hardly moves with process or supply. The bench current (5 uA into ibias) lands on two unit NMOS diodes, and every bias mirror repeats one unit device.

Figures in this note come from ngspice runs of the schematic made while each change was designed (block testbenches with the kit's models, or `signoff sim` of the project's benches), so they describe the design as it stood at that step. The README gives the figures of the current design and the run that made them.

## Figures at tt

| Figure | Value | Testbench |
|---|---|---|
| Static trip points (DC sweep up and down) | vth +9.0 mV, vth -9.0 mV | DC trip |
| Static hysteresis, offset | 18.0 mV, under 0.1 mV | DC trip |
| Trip points on a 0.5 mV/us triangle | vth +9.5 mV, vth -9.5 mV | triangle |
| Delay at 10 mV past the trip point, rising and falling | 119 ns, 117 ns | delay |
| Delay for a 0.60 to 1.2 V pulse, rising and falling | 11 ns, 46 ns | delay |
| Supply current with the 5 uA bench current, hit low and high | 16.8 uA, 14.9 uA | triangle |
| Output levels into 10 fF | 0 V and vdd, within 1 uV | triangle |
| Mismatch, 8 fixed seeds (tt_mm) | hysteresis 15.4 to 18.7 mV, offset sd 1.3 mV | DC trip |
| Extra charge on in when the comparator switches | about 2 fC, 0.13 mV peak with 2 kOhm and 5 pF | kickback |

## Figures at other corners

| Corner | Static hysteresis | Delay at 10 mV, rise and fall |
|---|---|---|
| ss_cold | 16.0 mV | 105 ns, 103 ns |
| ss_hot | 19.2 mV | 131 ns, 129 ns |
| ff_hot | 17.0 mV | 131 ns, 125 ns |
| ff_cold | 16.0 mV | not run |

At ss_cold every device that carries current is saturated, except the cross-coupled device that holds the off-side node low, which is in triode by design. The tail has the least margin. Its drain-source voltage exceeds vdsat by 130 mV with in at 0.60 V, 97 mV at the trip point and 51 mV with in at 1.2 V.

## Design problems met

The first load ratio of 5:4 gave 22 mV of hysteresis instead of 15 mV, because the pair runs in moderate inversion, where the trip shift is about 53 mV times the log of the ratio rather than 33 mV. The ratio was reduced.

Bias mirrors built from one device of double width gave 2.1 uA instead of 2.5 uA at ss_cold, because the two widths fall under different narrow-width corrections. Every bias mirror now repeats one unit device.

With short, wide loads in weak inversion the hysteresis spread from 10.8 to 19.3 mV over 8 mismatch seeds, because the load mismatch enters the cross-to-diode ratio at the full weak-inversion gm/Id. The loads are now 4 um long and run in strong inversion, and the input pair went from 10/1 to 20/2. The hysteresis spread fell to about 1.2 mV rms and the offset to about 1.3 mV rms.

The larger devices raised the delay at 10 mV to 169 ns at tt and 178 ns at ff_hot. The tail went from 5 to 7.5 uA and the output-stage mirror was shrunk, which brought the delay back to 117 to 131 ns at every corner run.

## Open points

The threshold common mode reaches 1.2 V at tt, but at ss_cold with 1.62 V the tail keeps its full current only up to vth of about 0.75 V. Above that the tail starves, although the decision stays correct (hysteresis 6.9 mV at vth = 1.2 V). A PMOS pair cannot reach 1.2 V there, since the lvt source-gate voltage is about 0.77 V. The working threshold is 0.65 V, and an input (in) up to 1.2 V only turns its own device off and is handled at every corner run.

The supply current is 16.8 uA with the bench current, slightly above the 15 uA aimed at, after the tail increase above.

The hysteresis is 16 to 19 mV rather than 15 mV, kept on purpose so that the lowest mismatch sample at ss_cold should stay above 14.8 mV (four times 3.7 mV). Mismatch was run at tt only.

At ff_hot the input device that carries the larger share of the tail at rest (XMinp, with in at the baseline below vth) keeps 47 mV between its Vds and its Vdsat, 3 mV under the 50 mV that the operating-point table asks of an analog device (signoff sim of the schematic at the five corners, `make optable`). It is saturated, and its drain is the gate of the hysteresis load's diode, whose Vgs is lowest at ff_hot. We left it as it is. The hysteresis and delay rows are met at ff_hot, and a lower diode Vgs would need a wider or shorter load, which moves the hysteresis that the load ratio and its inversion level set.

## The fast NMOS, slow PMOS crossings

`make crossings` first ran the skewed processes with the supply rejection change (make crossings of commit 1b94179, doc/crossings.rst). At the four fs_hot crossings (fast NMOS, slow PMOS, 85 C) the hysteresis is 11.3 to 11.7 mV against the 14.8 mV that the specification's row asks, while the 28 other crossings give 15.2 to 20.3 mV. The optable bench at fs_hot with 1.62 V and high resistance (signoff sim of commit 1b94179, schematic) puts XMinp 49 mV inside triode, the same device as the ff_hot margin above: with the NMOS fast the load's diode holds XMinp's drain low, and the slow PMOS pair needs more Vsg. We take that to be the cause, since the trip is set by the pair's current ratio only while the pair is saturated, but it was not traced further. The comparator was not changed in this round, and the miss stands in signoff/pending. A load that holds XMinp's drain higher at the fast NMOS end (a longer diode, or a level shift in the load) is where to start.
