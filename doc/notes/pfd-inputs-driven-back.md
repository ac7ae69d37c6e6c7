# Detector inputs driven back by their own buffers

## Problem

In bench `pfd_cp` at ff_cold, VTUNE sat at 0.861 V and C1 at 0.485 V at 5.5 us, while DONE was low and the preset should have held both at VMID (0.66 V). At the other four corners the preset held within 6 mV. The DONE source through its 1 kohm drew 0.72 mA at the operating point, where it should carry only gate leakage.

## Cause

The subcircuit `pfd_cp` named two inner nodes like its ports in lower case. ngspice folds case, so `done`, the output of the DONE buffer, was the DONE port itself, and so was `osc`, the gated master edge, with the OSC port. Each input therefore drove itself back through two gates. On DONE the two inverters formed a latch that the driver had to overpower, and at ff_cold its 1 kohm could not, so the preset gates saw a DONE between the rails. On OSC, the gate drove the comparator's output low through the whole search, and once the pump ran it formed a latch that the comparator had to flip at every edge. Every version of the block since its first had both faults.

## Fix

The inner nodes are now `done_in` and `osc_gated`. A test in `tests/test_netlists.py` fails any subcircuit under circuits/ that spells a node in two cases, and it fails the old `pfd_cp`.
