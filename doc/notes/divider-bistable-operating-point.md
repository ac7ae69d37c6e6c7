# Operating point lost between the divider's two states

## Problem

In bench `matching` at tt (schematic, 16 samples), the operating point of the small-signal deck failed in samples 3, 6, 8, 10 and 12, and that of the held deck in sample 11. Gmin stepping and source stepping both gave up, and ngspice went on from a transient op without an error. The bench used to take the figures of such a run, so two samples read slaves at 780 and 805 kHz. The held deck's VTUNE also started 0.18 V from its hold in one sample, because it was held through 1 Mohm against 62 pF.

## Cause

The small-signal deck holds EN, DONE and HOLD high with the clock stopped. The detector's flip-flops are reset while HOLD is high, but the divider's two flip-flops were reset only by EN. With EN high and the clock stopped, each of their latches has two stable states at DC, and the solver failed between them. The same deck with EN low, or with a 1 Tohm shunt on every node, solved at once by gmin stepping.

## Fix

The divider is now reset whenever the pump is off, that is while EN or DONE is low or HOLD is high, so every operating point has one solution. The pump itself now also needs EN high, not only DONE. Each command bench reads its own deck's log and fails on "source stepping failed", "Transient op started" or "Transient op failed". The held and small-signal decks hold VTUNE through 10 kohm, and each prints VTUNE at its operating point, which must lie within 1 mV of the hold.
