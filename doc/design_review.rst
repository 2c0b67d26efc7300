Design review of the channel
============================

The plan was reviewed before any circuit was drawn. Each finding below gives the
case that failed on paper, how serious it is, what was changed, and the bench or
run that now covers it. Runs named "signoff run" are the CI run of the commit
that carries this table; their figures are in the README.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ss_cold (1.62 V, -40 C) a standard-threshold PMOS input pair at 300 uA needs about
       1.2 V of source-gate voltage, so its tail has no headroom.
     - Serious
     - Both input pairs are pfet_01v8_lvt, vref_csa is 0.35 V, and the Krummenacher pair runs in
       moderate inversion on a long single tail device.
     - ``make optable`` prints the saturation margin of every transistor at tt and ss_cold
       (doc/operating_points.rst); the hit and gain rows run at ss_cold in signoff run.
   * - R2
     - The falling strobe edge injects negative charge, and the opposite lobe of its shaped
       pulse crosses vth above about 6 fC, so a 20 fC strobe train counts two hits a strobe.
     - Serious
     - The sequencer counts at most one hit a strobe, inside the high half of the strobe, and
       holds strobe low for one period after reset.
     - Pending: the testmode row and the sequencer bench case come with the sequencer.
   * - R3
     - The supply rejection budget added the CSA and op-amp paths as if alone, missed the
       Krummenacher tail ripple, and gave 27.7 dB against 30 dB.
     - Serious
     - Each path is budgeted at -39 dB at shout, bench currents enter NMOS diodes, the
       Krummenacher tail gate is filtered to vdd, the pair n-wells sit on their common sources.
     - The psrr bench (detector attached, vdet filtered) at every corner, with the csa_out
       share printed beside it, and over 16 mismatch samples. Separate block benches for the
       CSA, the Krummenacher tail current and the op-amp are not written yet (pending).
   * - R4
     - With the peak set to 1 us at tt, the kit's Cf spread (180 to 234 fF) and the peaking-time
       spread take ss_cold down to about 14 mV/fC.
     - Serious
     - The shaper poles are set from the measured peaking time at tt, C1/C2 is raised, and the
       gain is budgeted from the kit's spreads.
     - The gain bench prints gain_mv_fc for 1 to 20 fC with the peaking time beside it, at
       every corner.
   * - R5
     - A standard NMOS slow mirror leaves saturation at 50 nA and 85 C, and its Ck/g_m is close
       to tau_f.
     - Moderate
     - nfet_01v8_lvt mirror sized for a long Ck/g_m.
     - The leakage row at ss_hot and ff_hot; the channel bench runs 20 fC at 50 nA. The first
       cut's stacked diode still failed at ff_hot (65% gain change); the degenerated diode
       that replaced it keeps the change under 3.1% at every corner.
   * - R6
     - A 0.8 V injection step is 49 fC at ss, clips the shaper and pushes the cascode node out
       of range on the falling edge.
     - Moderate
     - Steps stay at or under 0.4 V.
     - The inject bench's 0.4 V step, with the lowest csa_out printed, at every corner.
   * - R7
     - 5 mV of hysteresis is 1.4 to 2.7 sigma of the noise at shout, so the comparator can
       chatter near threshold.
     - Moderate
     - About 15 mV of hysteresis.
     - The comparator bench (hysteresis at least 14.8 mV, delay at most 200 ns) at every corner.
   * - R8
     - With pfet_01v8 the series 1/f term is 250 to 300 e, and the fold sinks add about 60% to
       the white series noise.
     - Moderate
     - pfet_01v8_lvt input pair, and the fold sinks in the budget.
     - The noise bench prints the ENC share and flicker share of each block.
   * - R9
     - The sequencer's period limit was stated as 40 us where the reason needs a low time of
       at least 20 us.
     - Moderate
     - The limit is a low time of at least 20 us.
     - Pending: a sequencer bench case at the shortest legal and the first illegal period.
   * - R10
     - The CI estimate left out the extracted reruns of the analog configuration.
     - Moderate
     - About 20 minutes on 8 cores.
     - .ci/run prints its own wall time.
   * - R11
     - The op-amp drives 5 pF at near-unity feedback and needs a second stage of at least
       1.2 mS and a nulling resistor for 60 degrees.
     - Moderate
     - In the op-amp.
     - The shaper_phase_margin row at every corner, ff_cold and ss_hot among them.

Findings of a second reading
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - After 20 fC the slow mirror keeps sinking too much as csa_out regains its baseline, and
       the overshoot comes through the shaper as a third lobe above vth, a second hit.
     - Serious
     - The slow mirror is a source-degenerated lvt diode with 26 pF of Ck, so Ck/g_m is 36 to
       40 tau_f at tt over 0 to 50 nA (from the network's own design runs). The highest point of shout after
       the opposite lobe of a 20 fC pulse is 2.3 to 3.6 mV above the baseline at every corner
       (signoff run of commit 7a28572), against a 50 mV threshold.
     - Own rows hit_20fc_no_leakage and hit_20fc_full_leakage on the channel bench, at every
       corner, which also prints that late lobe (late_lobe_mv_0na, late_lobe_mv_50na).
   * - S2
     - The tester sees hit counts only, so a constant parasitic strobe charge (0.18 fC for
       0.1 fF of stray from a 1.8 V strobe) shifts the threshold it finds by about 7%.
     - Moderate
     - The tester's figure is the change in vth over the change in Cinj x step between the 50%
       points at two vth settings, which drops any constant charge.
     - Pending: make scurve comes with the sequencer and the model. The inject bench prints the
       strobe's own charge (q_parasitic_fc) from a strobe with no step.
   * - S3
     - The CSA tail carries all vdd ripple; a 1% imbalance between the pair halves turns it
       into csa_out ripple that matched runs never show.
     - Moderate
     - The CSA tail is cascoded and its gate is filtered to vdd, and both NMOS cascodes are
       regulated, so little tail ripple is left for an imbalance to convert. An earlier version
       with 32 dB nominal gave 29.4 dB in one of 16 samples; the present one gives 34.9 to
       50.0 dB over the samples (signoff run of commit 7a28572).
     - Own row supply_rejection_mismatch: the psrr bench over 16 fixed-seed mismatch samples.
