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
     - ``make optable`` prints the saturation margin of every transistor at the five corners
       and lists the analog devices under 50 mV first (doc/operating_points.rst); the hit and
       gain rows run at ss_cold in signoff run.
   * - R2
     - The falling strobe edge injects negative charge, and the opposite lobe of its shaped
       pulse crosses vth above about 6 fC, so a 20 fC strobe train counts two hits a strobe.
     - Serious
     - The sequencer counts at most one hit a strobe, inside the high half of the strobe, and
       holds strobe low for one period after each start.
     - The testmode row: four 20 fC strobes through the channel with the extracted core count
       four hits at every corner, while the channel's own hit rises eight times. The sequencer
       bench's 20 fC case, in which the model's lobe gives a hit outside every window, and its
       case of detector charges in the low half.
   * - R3
     - The supply rejection budget added the CSA and op-amp paths as if alone, missed the
       Krummenacher tail ripple, and gave 27.7 dB against 30 dB.
     - Serious
     - Each path is budgeted at -39 dB at shout, bench currents enter NMOS diodes, the
       Krummenacher tail gate is filtered to vdd, the pair n-wells sit on their common sources.
     - The psrr bench (detector attached, vdet filtered) at every corner, with the csa_out
       share printed beside it, and over 16 mismatch samples. The psrr_blocks bench prints the
       CSA's input-referred ripple, the Krummenacher network's ripple current and the op-amp's
       own rejection at 100 kHz (doc/notes/supply_rejection.md).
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
     - Steps stay at or under 0.4 V, or 20 fC where the kit's Cinj is low.
     - The inject bench's 0.4 V step, with the lowest csa_out printed, at every corner. The
       testmode bench sets its step for 20 fC from the kit's Cinj at each corner (0.44 V at
       ff).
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
     - The sequencer bench refuses a period of 1998 cycles (a low half of 999) and runs one of
       1999.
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
     - ``make scurve`` finds both 50% points by bisection on the transistors at every corner
       and prints the tester's gain beside the threshold (doc/scurve.md). The inject bench
       prints the strobe's own charge (q_parasitic_fc) from a strobe with no step.
   * - S3
     - The CSA tail carries all vdd ripple; a 1% imbalance between the pair halves turns it
       into csa_out ripple that matched runs never show.
     - Moderate
     - The CSA tail is cascoded and its gate is filtered to vdd, and both NMOS cascodes are
       regulated, so little tail ripple is left for an imbalance to convert. An earlier version
       with 32 dB nominal gave 29.4 dB in one of 16 samples; signoff sim of the schematic of commit 571793b
       gives 36.1 to 50.1 dB over the samples. On the extracted core 12 of the 16 samples miss
       (finding E1).
     - Own row supply_rejection_mismatch: the psrr bench over 16 fixed-seed mismatch samples.

Findings on the first channel
-----------------------------

The netlists, the operating-point table and the channel's waveforms at tt, ss_cold and ff_hot
of the first whole channel were read before the core was drawn. The rows from E1 on were
found by the first extraction of the drawn core.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The fold mirror loads (XMload_out, XMload_ref) kept only 26 mV of saturation margin at
       ss_cold, the least of every analog device, and the crossings of the supply and
       temperature ranges could take it away.
     - Moderate
     - The pcasc diode is a 0.42/1.05 lvt device, whose Vsg moves more over the corners than
       the cascodes', and the PMOS cascodes are 160/1.2. The loads keep 102 to 162 mV at the
       five corners and 132 mV at ff, 1.62 V and 85 C (doc/notes/csa.md, "Mirror loads").
     - ``make optable`` (doc/operating_points.rst) and ``make crossings`` (doc/crossings.rst).
   * - F2
     - ENC was 801 e at tt and 903 e at ff_hot on the schematic, 10% inside the limit, and the
       binding row is judged on the extracted core, whose input net adds capacitance.
     - Moderate
     - One pass at the stretch row was taken and not kept: the best candidate bought 31 e at
       ff_hot for 5 deg of CSA phase margin (doc/notes/enc_pass.md). On the extracted core
       ENC is at most 907 e (ff_hot).
     - The enc row on the extracted core at every corner, and at the crossings.
   * - F3
     - The stability bench rebuilt the core from its schematic parts and broke the loop
       inside it, so it could never see the drawn core.
     - Serious
     - The CSA loop is taken from the core's ports: a test current into in and the
       transimpedance to csa_out give H = T/(1+T) with the PDK's Cf at that corner
       (benches/lib/transimpedance.sp). The break inside the schematic core stays as a
       cross-check.
     - The csa_phase_margin row on the extracted core, the own row csa_phase_margin_break,
       and the known-answer tests of the transimpedance measure (tests/test_measures.py).
   * - F4
     - On the schematic the strobe's own charge was 0.00003 fC, because nothing coupled the
       strobe wiring to csa_in, so the figure said nothing about the drawn core.
     - Moderate
     - The strobe, select and plate wiring stays off the in net, with a vss shield between
       Cinj and the switches (doc/notes/layout.md).
     - The inject bench prints q_parasitic_fc on the extracted core; the figure is in the
       README.
   * - F5
     - The start-up bench counts two or three hits in the first millisecond after vdd rises,
       while the bias filters settle.
     - Minor
     - None in the circuit. The start-up bench prints powerup_hits and the time of the last
       one, and the README's pin notes tell the tester to wait for the filters.
     - The startup_hit row, and the figures printed beside it.
   * - F6
     - The corners were judged only at the five corners of the lock, never at the crossings
       of the supply, temperature and passive ranges.
     - Moderate
     - ``make crossings`` runs the block benches at every process (ss, ff, sf, fs), supply end
       and temperature end, each with low and with high passives, 32 crossings in all. The
       first run, of four of these crossings, is what doc/crossings.rst holds until the grid
       is run on the redesigned core.
     - doc/crossings.rst, written by the target.
   * - E1
     - On the first extraction the supply rejection at 100 kHz fell from 40.2 to 13.0 dB at
       tt. The Krummenacher tail gate had 107 fF to vss through the n-well of its PMOS filter
       capacitors, and the CSA's pbias about 60 fF to quiet nets through its wiring, against
       filters of 5.5 and 13 pF.
     - Serious
     - The Krummenacher filter is on MIM to vdd, pbias has 84 pF of filter in all and its
       tracks run over vdd wells. Three attempts are recorded in doc/notes/layout.md. The row
       is not met on the extracted core (27.7 dB at ff_hot, 29.8 dB at tt, signoff run of
       commit 9201074) and stands in signoff/pending with its best figure.
     - The supply_rejection row and the own row supply_rejection_mismatch on the extracted
       core.
   * - E2
     - On the first extraction the injection match was +5.4% at tt, because the extraction
       counts met4 over each MIM against its bottom plate on top of the MIM itself.
     - Moderate
     - Every MIM of the core has a narrow top contact strip, which leaves the capacitor as
       it is and shrinks the counted surplus (doc/notes/layout.md).
     - The injection_match rows on the extracted core, at every corner and over mismatch.

Findings on the test logic
--------------------------

The sequencer's RTL was read while it was taken through the flow and into the test-mode
bench, and the sequences below were worked through it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - rst_n drove every flop's asynchronous clear. A power-on reset released between clock
       edges can let some flops leave reset a cycle before others, for example the phase
       register before the strobe count.
     - Serious
     - A two-flop reset synchroniser: reset is asserted at once and released on the second
       clock edge after rst_n rises.
     - The flow times the synchronised reset as recovery and removal at the slow and fast
       corners (flow.setup_slack_ns, flow.hold_slack_ns), and rst_n itself is a false path.
       The reset test and the sequencer bench's reset in the middle of a run.
   * - T2
     - A refused start left done high from the train before, so a tester that polls done
       after each start reads the old count as the new one.
     - Moderate
     - A refused start clears done, and the status register shows refused.
     - The sequencer bench's refused period case reads refused set and done clear.
   * - T3
     - With MIN_LOW_CYCLES at 0 or 1, a period of 0 or 1 is taken, the high half is zero
       cycles and its counter wraps to 65,535.
     - Minor
     - A high half of zero cycles is refused as well.
     - None with the default parameter, where any period under 1999 cycles is refused first.

Findings on the tail reference change
-------------------------------------

The extracted core missed the supply rejection row, so a change of the tail reference was
written up on one page and reviewed against the specification and the plan alone, before
anything was drawn. The proposal filtered the NMOS reference gate to vss, cascoded a 60 uA
reference sink, drove the tail gate straight from a 10:1 replica, put a cascode and
degeneration on the Krummenacher tail, and compensated the boost loops. The reviewer worked the
cases by hand and with small ngspice decks on the kit's models. At first only the cascoded
reference sink and the boost compensation were built. The supply rejection change (the next
table) then built the replica that drives the tail, with the faults below mended, and the
"Covered by" cells give the runs that cover each finding in the design as it now stands. The
history is in doc/notes/supply_rejection.md.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The new reference cascode took its gate from ncasc, whose current source hangs on
       pbias, so the reference could stay at zero current: after a 10 us vdd ramp at ss_cold it
       was still off at 1 ms, with pbias at 1.603 V and only the bench's 20 uA flowing.
     - Serious
     - ncasc's source (XMcnsrc) is gated from pbx, the diode of the pcasc bias, which XMpbsink
       feeds from nbias, so nothing on the reference's path waits for pbias.
     - The startup row (one hit 5 ms after a 10 us vdd ramp) at every corner on the extracted
       core in signoff run.
   * - V2
     - The tail and its 960/1 cascode still turn vdd into tail current, because the common
       source is held by the pair: 0.36 nA/V at csa_in at the slow, cold crossing, against a
       budget of 0.45 nA/V for every path together.
     - Serious
     - The tail is degenerated (ten 1p41 resistors of 6.7 um), which divides its
       transconductance, and its cascode is 1920/2.
     - The supply_rejection and supply_rejection_mismatch rows and the psrr_split bench (the
       tail family at 100 kHz and 1 MHz at each corner) in signoff run, and the psrr bench at the
       32 crossings of ``make crossings``.
   * - V3
     - The proposed nbias filter (about 1 MOhm on the fold sinks' 6.6 pF gates each) had its
       corner at 5.3 kHz, so it let about three times more of the bench's 1 pF ripple through
       to the tail than the pbias filter it replaced (0.15 against 0.048 nA/V at csa_in).
     - Serious
     - The NMOS reference gate is filtered to vss by 8 x 250 um of res_high_po_0p35 and two
       40/20 nfet_01v8 capacitors, and every sink takes nbias after it.
     - The supply_rejection rows and the psrr_split bench (the reference and bench_csa families)
       in signoff run.
   * - V4
     - A Krummenacher tail cascode biased from the replica stack leaves the tail out of
       saturation at ss_cold: with 0.42 V across the stack the tail fell to 78 to 94 nA.
     - Serious
     - Not built. The Krummenacher tail is a single 1/20 device, with no cascode.
     - ``make optable`` (doc/operating_points.rst) shows the tail's margin at the five corners.
   * - V5
     - The start-up bench counts one hit at 5 ms and would pass a zero-current state that
       leakage happens to release before then.
     - Serious
     - With V1 fixed no bias on the reference path depends on pbias, which the netlist shows
       (XMrefc's gate ncasc, XMcnsrc's gate pbx, XMpbsink's and XMtcsink's gate nbias). No
       second ramp rate was added.
     - The startup row in signoff run.
   * - V6
     - 1 MOhm of Krummenacher tail degeneration divides the tail's transconductance by 2.0 to
       2.4, not by 4.
     - Moderate
     - Not built.
     - None.
   * - V7
     - The replica and reference sink add 5.5 nV/rtHz at the common source against 2.2 today,
       so ENC at ff_hot would rise from 907 to about 909 e.
     - Moderate
     - Built. The tail's degeneration divides what the replica's noise adds.
     - The enc row at every corner in signoff run and the noise bench at the 32 crossings.
   * - V8
     - Tail degeneration would take the tail's margin at ss_cold from 145 to about 48 mV unless
       tcasc moves.
     - Minor
     - tcasc's diode (XMtcsrc) has its own source drop (XRtcs), so tcasc moves down with the
       tail's degeneration.
     - ``make optable`` (doc/operating_points.rst), every device under 50 mV of margin at any of
       the five corners.
   * - V9
     - With 1 pF on each boost gate the boost loops cross at 14 MHz or less, not near 20 MHz.
     - Minor
     - The capacitors are 20/20 nfet_01v8 (about 3.2 pF), and the crossing is stated as
       simulated.
     - The boost_out_phase_margin and boost_ref_phase_margin rows at every corner in signoff
       run, and the boost_capacitor_missing fault.
   * - V10
     - Found by the boost_break bench before the review: both regulated-cascode boost loops
       crossed at 53 to 121 MHz on the fold node's pole and kept 2.3 to 27 deg of margin.
     - Serious
     - A 20/20 nfet_01v8 capacitor from each boost gate to vss (doc/notes/csa.md, "Boost loop
       stability").
     - The boost rows at every corner in signoff run and at the 32 crossings of
       ``make crossings`` (doc/crossings.rst), and the boost_capacitor_missing fault, which
       leaves the output side's capacitor out and must fail boost_out_phase_margin.

Findings on the supply rejection change
---------------------------------------

The rejection row rested on a fitted ripple-trim capacitor, so the CSA's bias was changed to
cut each supply path at its source: the tail driven by a degenerated low-impedance replica fed
from an NMOS reference whose gate is filtered to vss, every NMOS sink on that filtered gate, a
cascode bias for the mirror load that tracks the load, a cascoded diode for the boost loads,
and no trim. One page on the change was reviewed against the specification and the plan alone,
before anything was drawn, by a reviewer who worked the cases with small ngspice decks on the
kit's models and stopped at five serious faults. The page proposed a 0.25 V vref_csa, a wider
follower and a second output cascode, which were dropped (W1, W2). Rows from X1 on were found
while the change was designed and drawn. doc/notes/supply_rejection.md gives every step with
its figures.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - With vref_csa at 0.25 V the input pair leaves saturation at the fast NMOS, slow PMOS
       process at 85 C.
     - Serious
     - vref_csa stays at 0.35 V.
     - ``make optable`` (doc/operating_points.rst) at the five corners, and the gain, noise and
       stability benches at the 32 crossings of ``make crossings``.
   * - W2
     - A 6/0.9 follower and a second output cascode leave no window for csa_out between 0.2 and
       0.55 V at 1.62 V.
     - Serious
     - Both dropped. The mirror's share of the ripple was cut instead by halving the current of
       each cascode branch (fold sinks 166/6).
     - The channel and gain rows at every corner in signoff run and at the 1.62 V crossings.
   * - W3
     - The proposal as written gave 29 to 30 dB on the schematic, under the specification's
       30 dB.
     - Serious
     - The boost-load bias sink cascoded, 1.9 MOhm on nbias, five wide Krummenacher fingers and a
       tail cascode at L = 2: 32.6 to 34.5 dB on the schematic.
     - The supply_rejection, supply_rejection_mismatch and supply_rejection_by_structure rows
       and the psrr_split bench in signoff run, and the psrr bench at the 32 crossings.
   * - W4
     - A 1/20 Krummenacher tail was feared to lose headroom and output resistance against the
       0.42/20 pair the page assumed.
     - Serious
     - The wide pair (five 2/8 fingers a side) lowers the common source, and the tail keeps
       291 mV of margin at ss_cold on the schematic. 5/20 was tried and gave 30.8 to 36.5 dB
       against the 1/20's figures, so 1/20 stays.
     - ``make optable`` at the five corners, and the leakage rows in signoff run and at the
       crossings.
   * - W5
     - The pcasc bias could leave the cascodes with little margin at the fast, hot end with high
       resistance.
     - Serious
     - The drop resistor (XRpb, 46 um) and its sink were sized for the load's Vsg at the five
       corners.
     - ``make optable`` and the gain and stability benches at the 32 crossings.
   * - W6
     - The five-MIM compensation leaves 49.7 deg with the detector.
     - Moderate
     - Kept: 47.7 to 50.6 deg with 20 pF and 81.6 to 84.9 deg with none on the schematic.
     - The csa_phase_margin rows in signoff run and the stability bench at the crossings.
   * - W7
     - The plan still names the old vref_csa and the "vref + 1.0 V" cascode bias.
     - Minor
     - The plan is not a project file. doc/notes/csa.md and the cell's comments give the new
       bias.
     - None.
   * - X1
     - The bias sinks' drains follow vdd, so each sink's output conductance turns ripple into
       current on the boost loads' diode.
     - Serious
     - The boost-load bias sink is cascoded (XMbsinkc on ncasc).
     - The boost family of the psrr_split bench in signoff run.
   * - X2
     - A cascode on the Krummenacher tail made its ripple worse: its gate follows vdd, and its
       gate-drain capacitance put more on the common source than the cascode took off.
     - Moderate
     - Not built.
     - The krummenacher family of the psrr_split bench in signoff run.
   * - X3
     - Degeneration on the mirror loads left XMcn_ref in triode at ss_cold.
     - Moderate
     - Not built.
     - ``make optable``.
   * - X4
     - On the first drawing the extracted rejection fell to 28.5 to 30.5 dB: 24 fF from high to
       mirror and 12 fF to load_ref beside it in the load row, and the tail's two degenerated
       sources left unnamed by the extraction so that the family split put the tail's resistors
       in the rest.
     - Serious
     - high on the cascodes' middle columns between two vss shields, vss shields between the
       channel's high-impedance tracks, and the split places an unnamed net by the devices on
       it (doc/notes/layout.md).
     - The supply_rejection rows and the psrr_split bench on the extracted core in signoff run.
   * - X5
     - With five compensation MIMs the extracted CSA kept 45.6 deg with the detector at ss_cold
       and 43.4 deg at the slow NMOS, fast PMOS crossings with high capacitance.
     - Serious
     - A sixth MIM: 51.3 deg at ss_cold and 49.2 deg at the worst of those crossings
       (doc/notes/csa.md, "Compensation").
     - The csa_phase_margin rows in signoff run and the stability bench at the 32 crossings.
   * - X6
     - At 1.62 V with high resistance, XMcp_ref is 20 mV inside triode at the fast PMOS, hot
       crossing, the tail cascode keeps 51 mV and the Krummenacher's replica sink 1 mV at the slow
       NMOS, fast PMOS, cold crossing.
     - Moderate
     - Not fixed: pcasc's drop tracks the load over process but not enough over temperature, and
       a fixed shift cannot serve the hot and the cold ends (doc/notes/csa.md, "Headroom").
     - ``make crossings`` (doc/crossings.rst) for what it costs; the misses stand in
       signoff/pending.
   * - X7
     - At ss_cold the flattened decks of psrr_split and boost_break found their operating point
       only after dynamic gmin stepping failed, and the runner stopped on that line.
     - Moderate
     - The runner accepts the exact sequence in which true gmin stepping then completes; the two
       solutions agree to 3 uV (doc/notes/simulation.md).
     - tests/test_ngspice_failure.py, and both benches at ss_cold in signoff run.
