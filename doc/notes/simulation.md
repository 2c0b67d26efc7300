# Simulation notes

## Operating points at ss_cold that need true gmin stepping

With the supply rejection change (doc/notes/supply_rejection.md, "Supply rejection by structure"), the flattened decks of the psrr_split and boost_break benches stopped at ss_cold: ngspice's dynamic gmin stepping failed there, and the benches' runner (benches/model.py) stops on any line with "failed". ngspice then tries true gmin stepping, which completed every time. The psrr bench, which places the core as one subcircuit, found the same operating point by dynamic gmin stepping. It appeared between two drawings that changed only wiring capacitance, so it depends on how the matrix is ordered, not on the circuit's DC solution.

We compared the two solutions at ss_cold on the extracted core (the psrr_split deck of commit 4cb2d11, solved once with the default solver, which needs true gmin stepping, and once with KLU, on which dynamic gmin stepping completes): no node voltage differed by more than 3 uV, and the Krummenacher tail's gate by 3 uV of 0.699 V. KLU was not kept, because moving the .options line inside the deck was enough to make dynamic gmin stepping fail on it too.

Fix: the runner takes out the exact three lines that ngspice prints when dynamic gmin stepping fails and true gmin stepping then completes, and searches the rest as before. A fallback that fails, source stepping after a failed dynamic gmin stepping, and every other failure still stop the run (tests/test_ngspice_failure.py).

The circuit's own part in this is not found. The Krummenacher network runs at 100 nA through a 1/20 tail and a 200 MOhm filter, and its nodes are the slowest to settle in the operating point, which makes it the first place to look.
