# Slave integrators against the drawn master

## Problem

With the drawn core's extraction in the whole-circuit benches, the slave's cutoff after calibration rose from 998.2 kHz on the schematic to 1082.5 kHz at ss_hot (bench `tuned`, run build/lead/tuned_ss_hot), against a limit of 1060 kHz. At ff_hot it rose from 949.8 kHz to 1007.3 kHz (run build/lead/tuned_ff_hot).

## Cause

The master's two integrators and the first slave integrator are drawn, and their nodes carry the extracted wiring, about 700 fF a side, with the comb that matches the slave to the master. The slave's other integrators are not drawn and carried a wire estimate of 30 fF a side. The master therefore ran with more capacitance than most of the slave, and the loop, which sets the master to 1 MHz, set the slave about 8 % fast.

## Fix

Each undrawn integrator carries the drawn slave integrator's wiring as a load of 1.22 pF a side to VSS in `circuits/integrator.sp`. The value makes a schematic integrator's unity-gain frequency equal the extracted one. Bench `core_match` at tt gave 1035.3 kHz for the slave integrator with no wiring (run build/lead/cms_a, schematic core), 996.6 kHz with 600 fF a side added to VSS (run build/lead/cms_b), and 959.3 kHz on the extracted core (run build/lead/cm2_tt). 1/f is linear in the added load, which puts the extracted wiring at 1224 fF a side. It is larger than the 700 fF of wiring per net because the coupling between the two nodes of a pair counts twice in the differential mode.

The estimate also loads the drawn integrators when the core runs as a schematic (crossings, `--schematic`), where it stands for the same wiring.

## Result

In the clean-clone CI run with the load in place, ff_hot locked and gave a cutoff of 919.5 kHz against 1007.3 kHz before, 2.2 % below the limit, with the master 0.39 % slow. This is the slave's own error at ff_hot, which the 30 fF estimate had hidden. At ss_hot the master stopped after DONE (doc/notes/master-common-mode-top-hot.md). The other corners stopped in the lock transient.
