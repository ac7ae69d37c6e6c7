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

## Starts from converged held decks

In the clean-clone CI run with the drawn core (run build/lead/matching4), the held deck of sample 14 failed its operating point at its second trim step even from a node set, and in sample 15 the master stopped at 0.734 V of VTUNE. Bench `matching` now starts its decks from the solutions of held decks that converged, not from a fresh schematic operating point.

| Deck | Starts from |
|---|---|
| first held deck of the trim | the schematic core's operating point, as before |
| each later held deck | the operating point of the last held deck, written by `wrnodev` before its transient, or the schematic's if that fails |
| small-signal deck | the operating point of the last held deck, at the trimmed VTUNE |

The held deck's operating point holds EN low, as the small-signal deck does, so it is the same DC circuit. Two other starts were tried first (runs build/lock/matching_first and build/lock/matching_second, both stopped early). From the node voltages at the end of the last held transient, where EN is high and the master runs, the second held deck of sample 2 failed its operating point, and in the next trial so did its small-signal deck. From the held deck's operating point the same small-signal deck converged at once (build/lock/s2).

## Result

Bench `matching` at tt with the extracted core (run build/lock/matching) gives figures in 15 of the 16 samples. No deck went on from a transient op. Sample 14 now trims in two steps to 0.6294 V and gives a cutoff of 995.6 kHz.

| Figure | Over the 15 samples |
|---|---|
| Trimmed VTUNE | 0.6294 to 0.6738 V |
| Master against 1 MHz | -0.185 to +0.186 % |
| Cutoff | 968.3 to 996.0 kHz |
| DC gain | -0.214 to +0.004 dB |
| Supply rejection | 56.8 to 74.8 dB |

Sample 15 still gives none. At the idle code 6 its master runs at 883.75 kHz with VTUNE at 0.600 V, so the trim's next step asks for 0.7336 V, and there the master stops. Its held deck converged with VTUNE on its hold, and the master's output stays at 0.965 V from 3 us on. A power-up start of the same deck at 0.7336 V, with the supply ramped from zero and no operating point, also left the master stopped after a burst of 3 us (build/lock/s15, by hand). So this is the master's stop at high VTUNE, which the note on the master's common mode at the top of the range finds at 125 C above about 0.86 V, here reached at 27 C by this sample's mismatch. The bench trims at the fixed idle code, where the search would have picked a lower code and a VTUNE near VMID.
