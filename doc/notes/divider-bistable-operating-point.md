# Operating point lost between the divider's two states

## Problem

In bench `matching` at tt (schematic, 16 samples), the operating point of the small-signal deck failed in samples 3, 6, 8, 10 and 12, and that of the held deck in sample 11. Gmin stepping and source stepping both gave up, and ngspice went on from a transient op without an error. The bench used to take the figures of such a run, so two samples read slaves at 780 and 805 kHz. The held deck's VTUNE also started 0.18 V from its hold in one sample, because it was held through 1 Mohm against 62 pF.

## Cause

The small-signal deck holds EN, DONE and HOLD high with the clock stopped. The detector's flip-flops are reset while HOLD is high, but the divider's two flip-flops were reset only by EN. With EN high and the clock stopped, each of their latches has two stable states at DC, and the solver failed between them. The same deck with EN low, or with a 1 Tohm shunt on every node, solved at once by gmin stepping.

## Fix

The divider is now reset whenever the pump is off, that is while EN or DONE is low or HOLD is high, so every operating point has one solution. The pump itself now also needs EN high, not only DONE. Each command bench reads its own deck's log and fails on "source stepping failed", "Transient op started" or "Transient op failed". The held and small-signal decks hold VTUNE through 10 kohm, and each prints VTUNE at its operating point, which must lie within 1 mV of the hold.

## Still open

With the divider reset, the small-signal decks of every sample solve, but the held deck's operating point still fails in samples 10 and 11 at tt (bench `matching`, schematic). The transient op then leaves the off bottom plates of the banks at 0.16 to 0.31 V and C1 up to 0.1 V from VTUNE, because their only DC path is the off switch's leakage. The solver's failure itself does not come from those plates. A 1 Tohm shunt on every node (`rshunt`, now in the configuration) let sample 5 solve, but 10 Gohm shunts, a gmin of 1e-10 and node sets on the comparator's latch did not help samples 10 and 11. These samples fail the bench, as they must.
