# Master against slave on the extracted core

## Problem

Bench `core_match` on the extracted core (run build/lead/core3, `signoff run signoff/core.toml`, with tune_bias feeding IREF through its filter resistor, a change since taken out) gave the master against the slave integrator's unity-gain frequency as -0.57 % at tt, -2.84 % at ff_hot and +0.05 % at ss_hot, against a limit of 2 %. At ss_cold and ff_cold the transient deck's operating point failed, and so did its second run from a node set of its own transient op solution, so those corners gave no figure.

In the clean-clone CI run of the design as committed it gave -0.57 % at tt and +0.10 % at ss_hot. The transient deck's operating point failed at ss_cold and ff_cold, and the small-signal deck's at ff_hot, each also from a node set.

## Cause

The extraction puts 675 fF of wiring on each of X1P and X1N against 478 fF on S1P and S1N, because the master's nodes also run to the limiter and the comparator. That slows the master against the slave. The schematic's 120 fF less floor on the master (cload in `circuits/core.sp`) cancels the device loads of the limiter and comparator, not this wiring. On the schematic, bench `master` gave -1.34 % at ff_hot, where each 120 fF of cload moved every corner by about +0.77 %.

## Fix

The slave's nodes now carry the master's wiring. The cell `slave_floor` holds a Metal1 comb a side over the substrate on S1P and S1N, sized so that the extracted slave nodes carry the geometric mean of the master nodes' wiring (698.7 against 698.9 fF, `core-layout.md`). The comb is wiring, so LVS and the schematic stay as they were, and it does not move with the capacitor corner, as the master's wiring does not. The schematic's cload still cancels the limiter's and the comparator's device loads.

## Figures

Bench `core_match` on the extracted core with the comb, code 6 and VTUNE held at VDD/2, each corner run alone with `signoff sim signoff/core.toml core_match --corner NAME`:

| Corner | Error with the comb | Run |
|---|---|---|
| tt | +0.72 % | build/layout-runs/final-tt |
| ss_cold | +0.71 % | build/layout-runs/start-ss_cold |
| ff_hot | -1.29 % | build/layout-runs/final-ff_hot |
| ss_hot | +1.10 % | build/layout-runs/final-ss_hot |
| ff_cold | +0.09 % | build/layout-runs/start-ff_cold |

The matching layout without the comb gave -0.45 % at tt (run build/layout-runs/step1-tt). The comb moved tt by +1.17 %, close to the +1.2 % that 0.77 % per 120 fF predicts for 188 fF. The five figures span -1.29 % to +1.10 %, nearly centred on zero, so a full balance of the wiring also leaves the most margin.
