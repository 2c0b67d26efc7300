# Core layout

The core (olecs_core: the CSA, the Krummenacher network, Cf and the injection circuit) is drawn by the Magic scripts in layout/, one for each block and one for the core. `make layout` runs them in batch Magic with the PDK's magicrc and writes build/layout/olecs_core.gds. Every device comes from the PDK's generators, and the wiring is painted by the scripts. The core script finds each block's ports by their labels, so a block can change size without touching the core script.

## Floorplan

| Block | Cell | Size (um) | Placed at (um) |
|---|---|---|---|
| Charge amplifier | olecs_csa | 323.5 x 417.3 | (0, 0) |
| Krummenacher network | olecs_krummenacher | 143.1 x 141.6 | (346.2, 226.5) |
| Injection | olecs_inject | 13.0 x 18.1 | (327.5, 320.8) |
| Cf, 10 x 10 um MIM | in the core cell | | between the CSA and the injection cell |

The CSA is built in rows. From the bottom up there are the six compensation MIMs, the bias resistors (the tcasc, ncasc and nbias filters as snaked res_high_po_0p35, the pcasc drop, and the tail's and the replica's degeneration as banks of parallel res_high_po_1p41 legs), the NMOS filter capacitors of nbias and ncasc, the PMOS filter capacitors of pcasc and tcasc, the boost loads with their diode and the follower's source, the tail replica with the cascode bias diodes, the PMOS cascodes and the loads, the native follower, the NMOS references and bias sinks, the regulated cascodes with their boost devices and gate capacitors, the fold sinks, the input pair, the tail cascode and, at the top, the tail in two halves. Nets between rows run on met3 in a channel on the west side, with vss shields between the high-impedance tracks. in and out leave on the east edge, next to the Krummenacher network, Cf and Cinj. The core grew from 1.09e5 to 2.03e5 um2 with the new bias, mostly in the tail (2880/2 in place of 1440/2) and its cascode.

## Matching and isolation

- The input pair is one row of 25 um x 2-finger units in ABBA order (ten groups) with a dummy unit at each end, inside one guard ring on one n-well tied to the common source (net tail).
- The fold sinks, the mirror loads, the PMOS cascodes, the regulated cascodes and their boost and bias devices are interdigitated pairs (ABBA), all in one orientation. Only the input pair has end dummies.
- The ten Krummenacher fingers (2/8 each) sit in one row in the order a2 b1 b2 a1 a3 b3 b4 a4 a5 b5, on one n-well tied to the pair's common source, with the 1/20 tail beside them. The slow mirror (XMd, XMm and their degeneration snakes) sits between the two halves of Ck.
- Cf and Cinj are side by side, and both top plates land on one met4 bar that carries in from the CSA to the Krummenacher network. strobe, vinj_hi and vinj_lo enter the injection cell from the north, a met4 vss shield and the NMOS vss rail lie between Cinj and the switches, and no switching line crosses in.
- The resistors whose bodies the schematic puts on vdd (tcasc's filter, the pcasc drop, the tail's and the replica's degeneration) sit over n-wells tied to vdd, and the NMOS gate filters (nbias, ncasc) over the substrate. LVS does not compare resistor bodies, so this is kept by the script alone.
- A resistor from vdd is drawn as parallel legs whose top contacts join its n-well ring, so that no bend adds to a short resistor's length. Magic extracts a snake about 4 um shorter than its legs and 0.12 um longer for each bend, so the 46 um pcasc drop is two legs of 25 um (45.97 um extracted).

## What the extraction found

The first extraction met every row but two. The charge gain, ENC, the gain change with leakage and both phase margins moved by a few percent at most, and the CSA loop taken from the core's ports agreed with the break inside the schematic core to within about 3 deg. Supply rejection and the injection match did not survive.

### Supply rejection: filtered gates pulled off vdd

The rejection at 100 kHz fell from 40.2 dB on the schematic to 13.0 dB on the extracted core at tt. Deleting every wiring capacitor from a copy of the extracted netlist gave 45.0 dB, so the devices were fine and the wiring was not. Adding the wiring capacitors back one at a time pointed at two nets, the gates of the two tails. Both are filtered to vdd, so that their gate-source voltage carries no supply ripple. Any capacitance from such a gate to a net that does not follow vdd pulls it off the supply by the ratio of that capacitance to the filter's. The tail current then carries ripple, and it reaches csa_in, where it is multiplied by Cin/Cf (about 100).

- The Krummenacher tail gate had 107 fF to vss against its 5.5 pF filter. That was the n-well of the filter capacitors themselves, two PMOS devices in accumulation with their well on the filtered node, against the substrate. Alone it took the rejection to 14.8 dB. The filter is now three MIMs to vdd, and the node has 2.6 fF to other nets.
- The CSA's pbias had about 60 fF to quiet nets against its 13 pF filter, from the bias wiring (20 fF to vss, 21 fF to the tail node, and several fF each to the boost and bias nodes).

Figures of the channel's psrr bench on the extracted core (signoff sim of the working tree at each step, no mismatch):

| Attempt | Change | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| first extraction | | 13.0 | 14.2 | 12.8 | 12.5 | 13.0 |
| 1 | Krummenacher filter on MIM; 23.6 pF of MIM added on pbias; bias tracks over vdd wells and beside vdd; narrow MIM contacts | 24.8 | 31.6 | 27.3 | 22.7 | 26.4 |
| 2 | the ripple trim MIM (15 um a side) swept from 8 to 24 um in the extracted netlist of attempt 1; the best single size, 17 um, is shown and was not drawn | 24.9 | 31.1 | 28.4 | 22.9 | 26.9 |
| 3 | the pbias MIMs replaced by 2400 um of PMOS capacitor at l = 5 in the same area, 84 pF on pbias in all (45 pF before) | 29.8 | 50.8 | 31.1 | 27.7 | 31.0 |
| 4 | a 20/1 cascode on the pbias reference sink, its gate ncasc fed from tcdiode; boost gate capacitors | 32.6 | 39.2 | 33.1 | 28.7 | 33.2 |
| 5 | boost loads and follower sink gated from the pbias diode; Krummenacher slow-mirror degeneration 3.9 MOhm | 36.8 | 34.0 | 35.3 | 31.7 | 34.6 |

The 50.8 dB at ss_hot comes from paths of opposite phase cancelling there, and is no margin. Attempt 3's figures come from the signoff run of commit 9201074, attempt 4's from the signoff run of commit 81bc26d and attempt 5's from signoff sim of commit 9edf657. Over 16 mismatch samples at tt it gives 28.3 to 32.7 dB (23.1 to 25.9 dB after attempt 1). The specification's 30 dB is missed at tt and ff_hot and in 12 of the 16 samples, so after attempt 3 the row stood in signoff/pending with that best figure.

Where attempt 3 stood:

- With every wiring capacitor of pbias deleted from the netlist of attempt 1, the rejection would have been 36.2, 33.4, 33.0, 31.8 and 32.0 dB at the five corners, so the rest of the core alone leaves little room at ff_hot.
- In attempt 3, pbias still has 27.6 fF to vss. About 10 fF of it is the bias wiring, and the rest is what the extraction gives each row of filter capacitors against the substrate (about 6 fF for a 130 um row), even inside its own vdd well. The MIMs of attempt 1 had cost about as much through their met4 strips.
- Deleting every pbias coupling from the netlist of attempt 3 gives 38.8 dB at tt, so the wiring still costs about 9 dB there.

The next step would change the bias scheme rather than the filter: a tail gate that follows vdd through a low impedance (for example a replica diode on a current that carries no supply ripple) would stop depending on the ratio of its stray capacitance to its filter. That is a new circuit and needs its own review.

### Fourth and fifth attempts

The next step named above turned out to need a clean reference current first, because the bench's own 1 pF on ibias_csa puts 5.2 mV/V on the reference diode (doc/notes/supply_rejection.md, "The tail reference on the drawn core"). The reviewed scheme with a replica that drives the tail directly was not drawn. What changed in layout/csa.tcl is small:

- The NMOS reference row gained the 20/1 cascode (two 10 um fingers, gate on ncasc from below, drain on the pdiode rail, source on a local met2 stripe to XMrefp's drain).
- XMcnsrc became a single 2.6/4 finger gated from tcdiode.
- The regulated cascode row gained the two 10/10 boost gate capacitors.
- In the bias row the boost loads and the follower sink's source moved from the pbias rail to the pdiode rail, and a 9.6/5 PMOS capacitor at the row's east end keeps the pbias rail that the filter banks' met3 trunk lands on. The lower bank now starts east of whichever of the load and bias rows ends further east.
- The Krummenacher's two degeneration snakes keep their 63 legs, now 61.6 um each (8 x 485 um), so the network is 20.4 um taller and sits 20.8 um lower, with its in pin still level with the in bar.

The longer cascode row left less free area for the pbias filter banks, so the lower and upper banks came out 338.0 and 1357.2 um wide, and cells/csa.sp follows them (XCpbf4 to XCpbf6). DRC is clean and LVS matches. With attempt 5 the row is met at every corner and in every mismatch sample. The figures are in the table above and in doc/notes/supply_rejection.md, which also says how little of it is margin.

### Injection match: MIM plates counted twice

On the first extraction the gain through injection came out 5.4% above the gain through the diode at tt, against a 3% limit. Magic adds met4-to-met3 overlap and fringe capacitance over the area of each MIM on top of the MIM device itself. The generator covers the whole top plate with met4, so Cinj grew by 2.9 fF (5.4%) and Cf by 10.1 fF (4.9%). Physically the top plate lies between that met4 and the met3 bottom plate and is tied to the met4, so this capacitance is counted twice. Every MIM of the core is now drawn with a narrow top contact strip (the generator's ccov parameter), which leaves the capacitor as it was and shrinks the counted surplus to 0.63 fF on Cinj and 1.5 fF on Cf. The injection match is now 0.9 to 1.4% over the corners.

The same extraction counts about 1 fF from each MIM's met4 strip to the substrate, even over the solid met3 plate. That is also shielded in the real structure, and it is part of pbias's capacitance to vss.

## The supply rejection change

The bias of the CSA was redrawn for the change in doc/notes/supply_rejection.md, "Supply rejection by structure": the pbias filter banks, the ripple trim and the pcasc diode are gone, and the replica, the NMOS gate filters, the cascode biases and the degenerated tail are new. The Krummenacher network keeps its floorplan with five wide fingers a side, a 1/20 tail and 8 x 323 um of degeneration (63 legs of 41.0 um). A sixth compensation MIM (doc/notes/csa.md, "Compensation") lengthens the MIM row and leaves the cell's size as it was. DRC is clean and LVS matches (signoff run of commit 1b94179).

The extracted netlist keeps the schematic's net names except for the tail's two degenerated sources, which are alike, so the extraction leaves them unnamed. The family split (benches/psrr_split.py) now places a net that no pattern names by the first device on it that a pattern places, and the tail's resistors go with the tail.

Figures of the psrr bench on the extracted core at each step (psrr_db, signoff sim of the working tree at each step, no mismatch; the schematic's figures are 33.2, 34.4, 33.1, 33.0 and 32.6 dB):

| Step | Change | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| first drawing | the rows above, high's stripe between load_ref and mirror in the load row | 29.6 | 28.7 | 28.6 | 28.5 | 30.5 |
| 1 | high's stripe at the edge of the cascodes' wider diffusion between two vss shields, the cascodes at the channel end of the load row | 30.4 | 29.3 | 29.0 | 29.2 | 31.1 |
| 2 | the cascodes' drains (high, mirror) on the middle column of each unit, in the load row and in the regulated cascode row | 32.5 | 31.2 | 30.3 | 31.1 | 32.8 |
| 3 | vss shields between the channel's high-impedance tracks; the boost outputs side by side between two vdd stripes | 32.7 | 31.2 | 30.4 | 31.3 | 32.9 |
| 4 | the Krummenacher gate buses above the wider pair's ring, and the filter MIMs' met3 apron 0.4 um further from the pair | 32.9 | 31.6 | 30.6 | 31.5 | 33.0 |

What each step traced, on copies of the extracted deck of the family split (not kept in the project):

- First drawing: deleting high's couplings to vdd-following nets (17 fF to vdd, 24 fF to mirror, 18 fF to load_out, 12 fF to load_ref, 16 fF to pcasc) gave 32.3 dB at tt against 29.6 dB. A current into high is referred to in through the pair's transconductance, so every femtofarad from a net that follows vdd counts. Step 1 took high to mirror from 24 to 14 fF; the rest came from drain columns of the two sides standing beside each other at unit boundaries, which step 2 removed (3 fF left).
- The tail's 52 fF of wiring to vdd and 165 fF to tcasc cost the tail family about 1 dB, but the tail lies 160 to 175 deg from the mirror, so deleting them lowered the channel's figure. They were left as drawn.
- The Krummenacher's common source had 1.54 fF to vdd. Deleting it raised the network's family by 2.6 dB at tt and 0.9 dB at ss_cold. Step 4 took it to 1.21 fF; moving the apron off altogether gave 0.82 fF but uncovers the tail gate's drops, which the apron keeps off the substrate, so it stays.
- The boost family is 4 to 6 dB worse than on the schematic. Neither the channel's shields nor the symmetric stripes of step 3 moved it, so its cause is not found.

