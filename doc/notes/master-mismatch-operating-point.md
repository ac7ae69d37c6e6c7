# Master mismatch samples without a bias

## Design

Bench `master_matching` runs the deck of bench `master` at each of 16 seeded mismatch samples at tt. It drops the deck's includes of the leaf cells, which come from the sample's netlist, and reads the deck's log. A sample whose operating point failed is refused.

## Problem

In 11 of the 16 samples the operating point at the DC supply fails (gmin and source stepping) and ngspice goes on from a transient op. The bench's proof shows the bias off, with VCM at 0.10 V and IBIAS at 2.3 nA against 0.65 V and 8.8 uA in the samples that converge. The limiter of the last commit fails in the same way at samples 1, 2 and 3 (run `build/master/mm_head`), and which samples converge moves between limiter versions, so the limiter is not the cause. The zero-current state is the bias block's, in circuits/tune_bias.sp, which is another helper's file. Bench `matching` refuses 7 of its samples for what is likely the same reason.

## Results

Bench `master_matching` on the schematic, run `build/master/mm2`, samples 5, 12, 13, 14 and 16, which converged.

| Figure | Worst over the samples | Limit |
|---|---|---|
| Amplitude | 111.9 to 160.7 mVpp | 100 to 170 mVpp |
| Drift in 5 us | -0.023 % | within 2 % |
| Start | 3.5 us | at most 10 us |
| Common mode | 56.4 mV | at most 10 mV |
| Error against the slave integrator | +1.80 % | within 1 % |

Each sample took about 53 s of one thread, so 16 samples take about 14 CPU minutes. The error with mismatch is the mismatch between the master's and the slave's integrators, and the common mode follows the cells' CMFB as in the note on the master's common mode.

## Enable low and a supply sweep, without the limiter's rest state

Bench `master` was given its own EN source, low in the operating point, and bench `master_matching` a second try from a node set at the end of a DC sweep of VDD up to the corner's supply, both on the extracted core (run build/lead/mm17, tt, 16 samples). Without a rest state of node 1 in the limiter, the master's DC loop holds node 1 near zero, where the comparator's hysteresis makes the operating point bistable, and 10 of the first 13 samples failed their operating point, against 6 of 16 with EN following the supply (run build/lead/mm16). Both changes were taken out. The limiter's rest state that makes them work moved the extracted core_match error to -3.30 % at ff_hot and -2.05 % at ff_cold, so it is not in the design yet.
