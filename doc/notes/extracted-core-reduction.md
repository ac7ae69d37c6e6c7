# Reduced netlist of the extracted core

## Problem

With the drawn core listed in `signoff/lpf.toml` and Magic's extraction in every whole-circuit bench, the held deck of bench `matching` (sample 1, tt) had run 12 CPU minutes without reaching its end, where the same deck on the schematic core took 2.1 CPU minutes (run build/lead/speed). Its operating point failed in samples 1, 2 and 3 (run build/lead/core_matching). The lock deck at tt had run 13.6 CPU minutes and was stopped by hand. At that speed bench `matching` alone would take over two hours of CI.

## Cause

Magic extracts each finger of a multi-finger device as a device of its own, and each straight segment of a bent rsil resistor as a resistor of its own. The core's extraction holds 679 MOS devices and 286 rsil segments, against 184 and 7 once joined. Every rsil carries the kit's thermal node, and every MOS is a PSP instance that ngspice evaluates at each Newton step.

## Fix

`layout/reduce.py` joins the extraction before the benches use it (`make layout-reduced`).

- Devices with the same gate, bulk, length and pair of diffusion nets become one device with the summed width, areas and perimeters and one finger each. The kit's mismatch model scales with the summed area, as it does for fingers drawn apart.
- rsil segments in series, through nodes that nothing else touches, become one rsil of the summed length. The joined resistor loses the two contact heads that each joint had, about 1.29 um of rsil a joint by rzspec over rshspec of the kit's model, which is 1.3 % of the degeneration resistor in 8 segments and 0.6 % of the limiter's resistors. Master and slave lose the same share. Each inner node's wiring capacitance moves to the nearer end of its chain.
- Capacitances between the same two nets are summed. No capacitance is dropped except one across the two ends of a single chain.
- Magic leaves the body of each rsil segment as a net that only capacitances touch, 286 of them. Each is removed exactly by the star to mesh rule, which joins each pair of its neighbours by Ci Cj / sum(C). The kit's rsil model carries the body's own capacitance to the substrate.
- Coupling capacitances under 0.3 fF move to VSS at both of their nets, which keeps each net's total.

Of the 16.52 pF of wiring that Magic extracts from the drawn core, 13.24 pF remains in 952 capacitances. The difference is the series connection through the resistor bodies. `signoff/lpf.toml` names it as the core's `extracted` netlist, so signoff matches it against the schematic before it is simulated.

## Result

The held deck of sample 1 took 2.7 CPU minutes on the reduced core against 2.1 on the schematic, and its operating point converged by dynamic gmin stepping with VTUNE at 0.6000 V (run build/lead/speed). With the resistor bodies kept as nets, the same deck on the later layout failed its operating point. With them removed and the small couplings grounded it took 2.2 CPU minutes against 1.9 on the schematic in the same run, and its operating point converged.

Bench `core_match` on the first reduced netlist, with the resistor bodies still kept, gave +0.69 % at tt and -1.30 % at ff_hot (runs build/lead/cm_tt and build/lead/cm_ff_hot), against +0.72 % and -1.29 % on Magic's full extraction of the same layout (doc/notes/core-layout.md). Each corner took about two minutes. `signoff/core.toml` simulates the reduced netlist as well, so both configurations run one netlist of the core.

The whole-circuit held and small-signal decks start their operating point from the schematic core's solution, as the core match decks do (`spice.schematic_start`).
