# Real-number model notes

The model (model/olecs_model.sv) follows the channel block by block and steps every 10 ns. A charge Q adds Q/Cf to the CSA's held swing. The Krummenacher pair is a logistic of that swing around its quiescent share p of the tail, where the mirror sinks Ma's quarter finger plus the leakage, so p = (I_tail/4 + I_leak) / (I_tail (M + 1/4)). The quarter of the pair's change discharges csa_in at once, and Mb's change, low-passed with the mirror's time constant, sinks the rest. csa_out follows the held swing through two poles, and the shaper is a differentiator and two integrators with one gain. Each linear stage is updated exactly for an input that is linear over the step, and the pair is updated at its secant conductance. scripts/model_fit.py runs the same updates in Python, and the model bench checks that both give the same peak.

## Fit

benches/model.py fits the parameters at each corner from block benches of that corner, never from the channel run that it compares with:

| Bench | Runs | Parameters |
|---|---|---|
| core alone, loaded by the real shaper and its pin | 5 fC at 0, 5 and 50 nA, -20 fC at 5 nA, to 40 us | Cf, the two rise poles, the tail, the mirror ratio and time constant, tau_f and the gain at each leakage |
| the same core, strobe | a 0.1 V step, and no step | Cinj and the strobe's own charge, from shout against the 5 fC diode run |
| shaper alone, 20 mV step through 10 kOhm, loaded by the comparator and the pin | one step | the three time constants and the gain, fitted from the input pin to shout |
| comparator.sp | the 0.5 mV/us triangle and the 10 mV overdrive | trip offset, hysteresis, delay |
| noise.sp | .noise over the 5 fC gain | ENC and the gain per electron |

The core fit first takes Cf, the rise, the tail, the mirror and tau_f at 5 nA from the +5 fC and -20 fC runs together (the -20 fC run weighs a quarter), then tau_f and the gain at 0 and 50 nA with the rest held. The model interpolates tau_f and the gain linearly in the leakage between 0, 5 and 50 nA.

The fitted tail (about 180 nA at tt, against 100 nA in the circuit) is the value that gives the pair's measured saturation in this logistic form. It should not be read as a current.

## Sign of the charge

csa_out does not answer a negative charge with the mirror image of a positive one: after -20 fC
it returns to its baseline more slowly than after +20 fC. Mb carries about a quarter of the tail
at rest, so it can give up only that much for a rising csa_out while it can take three times as
much for a falling one. The pair's logistic gives the same asymmetry in the model, and the core
fit weighs a -20 fC run beside the +5 fC one for it. A falling strobe edge at 20 fC therefore
gives a positive lobe that crosses the threshold a few microseconds later, in the model as on the
transistors. The sequencer bench sees four such model hits outside the strobe window for four
strobes, and the testmode bench four channel hits while strobe is low (the figures beside the
testmode row in its run log), and neither counts them.

## Agreement

The model reads about 1% low at every corner (model_agreement in the README's results table).
csa_out rises with an S-shaped edge that two real poles fit only roughly, and the fit trades
about 2% of the csa_out peak against the decay that follows it.

## S-curve pile-up

The first model s-curve of `make scurve` fired its charges 12 us apart and put the 50% point
at ss_hot 4.8% above the transistors' (3.63 against 3.47 fC, signoff sim of commit ff268ab). The shaped pulse's negative tail
was still about -6 mV at 12 us there, so each charge landed on the tail of the one before and
needed more to cross. The tail falls below 0.5 mV after about 20 us at every corner, so the
charges are now 25 us apart.

## Use

Instantiated with its defaults, the model is the tt fit:

```systemverilog
olecs_model channel (.strobe, .step_v, .leak_na, .vth_mv, .noise_on, .shout_mv, .hit);
```

The bench writes the fit of its corner to olecs_model_fit.svh in its run folder, as the macro OLECS_MODEL_FIT with the whole parameter override list. A bench that wants that corner includes the file and compiles with `-I` on that folder:

```systemverilog
`include "olecs_model_fit.svh"
olecs_model `OLECS_MODEL_FIT channel (.strobe, .step_v, .leak_na, .vth_mv, .noise_on, .shout_mv, .hit);
```

With noise_on high, white noise from $dist_normal (seeded by SEED) is passed through a copy of the shaper and scaled to ENC times the gain per electron at shout (2.6 mV rms at tt). This is an estimate from .noise with the shaper's own bandwidth, so the width of an s-curve taken with the model is about the ENC in charge. doc/scurve.md gives the counted width at each corner, to be read beside the ENC row of the README's results table.

## S-curve 50% point

With the charges 25 us apart, the model's 50% point in doc/scurve.md lies 2 to 4% below the
threshold that bisection finds on the noiseless transistors. At tt about half of that is the
model's own threshold: a noiseless run of the tt fit of that run trips at 2.98 fC and not at
2.96 fC, against 3.00 fC on the transistors. The rest is the noise, which gives the comparator
more than one chance to trip near the top of the pulse, so the counted 50% point falls below the
noiseless threshold.
