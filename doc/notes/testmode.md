# Test-mode bench

The testmode bench runs the sequencer in Icarus inside ngspice through d_cosim, around the transistor channel with the extracted core. The tester wrapper (benches/testmode_tester.sv) holds the sequencer, its 50 MHz clock, the reset and the register writes. The clock never leaves Icarus, so ngspice only sees the strobe, the tester's status and the hit. The strobe leaves through a dac_bridge, 100 Ohm and a sky130_fd_sc_hd__buf_2 on the channel's vdd. The channel's hit comes back through a second buf_2 and an adc_bridge with one threshold at vdd/2, so that the synchroniser never receives an unknown.

The wrapper holds reset for five cycles, writes 4 strobes and a period of 2000 cycles (40 us, one cycle above the shortest that the sequencer accepts), starts the train and reads the control register at once, so that a refused start shows. When done rises it reads the hit register. The bench prints hits only when busy is low, done is high, the read has finished and the start was not refused. A train that never ends therefore leaves the row with no figure.

## Building the tester

A deck cannot compile Verilog, so the tester must be built before signoff runs:

    iverilog -g2012 -o build/testmode/olecs_testmode.vvp benches/testmode_tester.sv rtl/olecs_sequencer.sv

The sequencer needs -g2012. When the file is missing, signoff fails the row.

## One analysis per run

Icarus can run only once in an ngspice process, and d_cosim starts it at the first analysis. A second analysis (an ac analysis, or a transient after reset) prints "This VVP simulation has already run and can not be reused" and leaves the tester with no ports. The inject bench measures Cinj with an ac analysis of an isolated 5 x 5 um MIM, which this bench cannot do. We read the capacitance of the same isolated MIM from its instance instead (`@c.xmim.c1[capacitance]`) before any analysis has run. The kit's MIM is a plain capacitor, so both give the same value (53.045 fF at tt). The step is then set with alterparam and reset, which is safe only because nothing has run yet.

## Results

From the testmode bench in the signoff run of commit d71977f, on the extracted core. The lobe end is the time from the last falling strobe edge to the fall of the hit that its own pulse gives.

| Corner | Cinj | Step | Hits counted | Channel hits, strobe high and low | Lobe end |
|---|---|---|---|---|---|
| tt | 53.05 fF | 0.377 V | 4 | 4 and 4 | 10.9 us |
| ss_hot | 61.35 fF | 0.326 V | 4 | 4 and 4 | 13.3 us |
| ss_cold | 61.35 fF | 0.326 V | 4 | 4 and 4 | 11.5 us |
| ff_hot | 45.48 fF | 0.440 V | 4 | 4 and 4 | 10.0 us |
| ff_cold | 45.48 fF | 0.440 V | 4 | 4 and 4 | 8.6 us |

At the ff corners 20 fC needs a step of 0.44 V, which is the largest step that the README's pin table allows there. The transient runs to 201 us with a largest step of 100 ns, and each corner takes about 20 s of ngspice.

## The falling edge's own hit

Each falling strobe edge injects -20 fC, and the opposite lobe of its shaped pulse crosses the threshold, so the channel's hit output rises eight times for four strobes. The sequencer counts only while strobe is high, so these hits are never counted, as long as hit has fallen again before the next rising edge. With the shortest period the low half is 20 us, and the latest lobe ends 13.3 us after the falling edge (ss_hot), which leaves 6.7 us.
