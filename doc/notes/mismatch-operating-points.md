# Operating points of the mismatch samples

## Problem

In bench `matching` at tt on the schematic, the operating point of the held deck failed in samples 9, 11, 14, 15 and 16 and that of the small-signal deck in samples 3, 6 and 8. Gmin and source stepping gave up and ngspice went on from a transient op, which the benches refuse. A 1 Tohm shunt on every node and a node set on the amplitude loop's hold did not remove it.

## Cause

The held deck of sample 9 was solved by hand with node sets taken from its own transient op solution. With every node set, Newton's method converged at once and gave VTUNE 0.6000 V on its hold, where the transient op had left it at 0.593 V. Node sets on any one part (the pump, the core, the slave, the bias, the top-level nets) or on two of them did not converge. The failure is therefore no single bistable node but the path that gmin and source stepping take through the whole circuit.

The small-signal deck held EN high. With EN high the master's DC state is the unstable centre of an oscillator, and the deck of sample 3 failed there while its held deck, which starts with EN low, converged at the same VTUNE.

## Fix

- The small-signal deck holds EN low, so the master rests in its preset. Sample 3's small-signal deck then converged by dynamic gmin stepping and gave a gain of 0.9967 at 100 kHz. The slave sees the same bias lines either way.
- A command bench whose deck fails its operating point solves that operating point alone, writes the transient op solution as a node set beside the deck, and runs the deck once more with it (`spice.run_solved`). The second run must converge without stepping failures, or the bench fails as before. Sample 9's held deck converged this way with VTUNE at 0.6000 V.

## Result

In the clean-clone CI run of this design, bench `matching` gave figures in 12 of the 16 samples, against 9 before. The held decks of samples 14 and 15 still failed their operating point when run again from the node set. The op-only deck of sample 7 left no solution to take a node set from, and the small-signal deck of sample 10 failed its operating point from the node set too, its transient op stopping with a time step too small. Bench `master_matching` took up the same retry and gave figures in 10 of 16 samples.
