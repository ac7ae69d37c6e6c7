# Master against slave on the extracted core

## Problem

Bench `core_match` on the extracted core (run build/lead/core3, `signoff run signoff/core.toml`, with tune_bias feeding IREF through its filter resistor, a change since taken out) gave the master against the slave integrator's unity-gain frequency as -0.57 % at tt, -2.84 % at ff_hot and +0.05 % at ss_hot, against a limit of 2 %. At ss_cold and ff_cold the transient deck's operating point failed, and so did its second run from a node set of its own transient op solution, so those corners gave no figure.

In the clean-clone CI run of the design as committed it gave -0.57 % at tt and +0.10 % at ss_hot. The transient deck's operating point failed at ss_cold and ff_cold, and the small-signal deck's at ff_hot, each also from a node set.

## Cause

The extraction puts 675 fF of wiring on each of X1P and X1N against 478 fF on S1P and S1N, because the master's nodes also run to the limiter and the comparator. That slows the master against the slave. The schematic's 120 fF less floor on the master (cload in `circuits/core.sp`) cancels the device loads of the limiter and comparator, not this wiring. On the schematic, bench `master` gave -1.34 % at ff_hot, where each 120 fF of cload moved every corner by about +0.77 %.

## Fix

Not made yet. The next step is to carry the extracted wiring difference into the slave's extra floor and the schematic's wire estimates on the master nodes together, so that LVS still matches, and to find why the operating point of the extracted core fails at the cold corners.
